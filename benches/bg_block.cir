* ALNRAILREF bandgap block harness, shared by bg_start and bg_states: the bandgap and the power-down
* control (the macro's own blocks) with the loads that the macro puts on the bandgap: its four 2 uA
* outputs into diode-connected nfet_01v8 (as the blocks' bias inputs), vbg into an nfet_01v8_lvt
* gate (the bias block's input pair) and vbg_half into a pfet gate (the current DAC's amplifier).
* A deck that includes it drives vin and pd.
xpd vin 0 pd pd_v pdb_v pdctl
xbg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap
XMl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1 gd vbg gs 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Rgd vin gd 100k
Rgs gs 0 100k
XMg2 0 vbg_half gp vin sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rgp vin gp 100k
