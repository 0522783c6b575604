* A flat core as Magic's extraction writes it, typed out for tests/test_loop.tcl: the bias block
* and the slow amplifier in one .subckt core, devices renamed X0 ..., inner nets flattened to
* INSTANCE_NET, a multi-finger device split into parallel devices (one with drain and source
* written the other way round), long lines broken with +, and parasitic capacitors. Not a
* product netlist: only the devices round the two loop nodes (vset, pbias) and a few decoys.
*
*   X0, X4   slowamp's MP3r in two fingers: pfet_01v8_lvt, g vset, s and b xslow_repl, d xslow_dr
*            (X4 written drain-first from xslow_repl)
*   X2, X6   biasblk's MP1b in two fingers: pfet_01v8_hvt, g pbias, d vref, s vin (X6 source-first)
*   X3       slowamp's MP1r: pfet_01v8_hvt, g pbias too, but d on xslow_repl
*   X1, X5   biasblk's mirror MPma, MPmb: pfet_01v8_hvt with g on xbias_pm
*   X9       biasblk's MPpd1: pfet_01v8 (not hvt), d on pbias, g on pdb_v

.subckt core vin vss pd_v pdb_v vbg ib1 ib2 vref pbias vset
X0 xslow_dr vset xslow_repl xslow_repl sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=52.9 as=7.25 ps=52.9 w=50 l=2
X1 xbias_pm xbias_pm vin vin sky130_fd_pr__pfet_01v8_hvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X2 vref pbias vin vin sky130_fd_pr__pfet_01v8_hvt ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=20 l=0.5
X3 xslow_repl pbias vin vin sky130_fd_pr__pfet_01v8_hvt ad=5.8 pd=41.16 as=5.8 ps=41.16 w=40 l=0.5
X4 xslow_repl vset xslow_dr xslow_repl sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=52.9 as=7.25 ps=52.9 w=50 l=2
X5 pbias xbias_pm vin vin sky130_fd_pr__pfet_01v8_hvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X6 vin pbias
+ vref vin sky130_fd_pr__pfet_01v8_hvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=20 l=0.5
X7 xslow_dr xslow_dr vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=1
X8 pbias vbg xbias_sa vss sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=41.16 as=5.8 ps=41.16 w=40 l=1
X9 pbias pdb_v vin vin sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X10 vset xslow_vbp xslow_fb vin sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=16 l=0.5
X11 vset pd_v vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X12 xslow_fb xslow_repl xslow_snb vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=2
X13 vset vss sky130_fd_pr__cap_mim_m3_1 l=70 w=70
X14 xbias_cz pbias vss sky130_fd_pr__res_high_po w=1 l=20
C0 vset vss 2.14f
C1 pbias vin 48.6f
C2 xslow_repl vss 12.3f
.ends
