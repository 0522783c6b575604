* fastloop design deck: x's lower edge at ss, -40 C, vin 1.62 V, 2 mA (n2's edge), and p1's
* headroom at ss, 1.62 V, 2 mA, -40 C and 125 C with vreg forced to 1.4175 V (rail high, R2.4).
* vset comes from an ideal servo (bench only) that puts vreg on the target at the operating point.
* Margins, each from BSIM's vdsat at the operating point:
*   lo   = x - Vdsat(n2)              x's lower edge (n2 leaves saturation)
*   hi   = vin - Vdsat(MPx) - x       x's upper edge (the mirror output MPx leaves saturation)
*   p3   = vreg - f - Vdsat(p3)       p3's own margin (its drain f is the fold diode's Vgs)
*   p1   = vin - vreg - Vdsat(p1)     p1's headroom
* Run from a scratch folder whose .spiceinit holds `set ngbehavior=hsa`, after `make netlists`:
*   ngspice -b WORKTREE/benches/blocks/fastloop_window_ss.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/xschem/fastloop.spice
.param vtgt=1.35
Vsup vsrc 0 1.8
Rsup vsrc vin 0.5
Ib vin ib 2u
Vpd pd_v 0 0
Vpdb pdb_v vin 0
Eset vset 0 vol='0.4 + 1000*(vtgt - v(vreg))'
X1 vin 0 pd_v pdb_v ib vset vreg fastloop
Il vreg 0 0
.control
set num_threads=1
echo "WIN corner temp vin load vreg x f vsg1 vdsat_n2 vdsat_px vdsat_p3 vdsat_p1 lo hi p3 p1"
alterparam vtgt = 1.35
reset
option temp = -40
alter vsup dc = 1.62
alter il dc = 2m
op
let vsg1 = v(vin) - v(x1.x)
let vd2 = @m.x1.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vdx = @m.x1.xmpx.msky130_fd_pr__pfet_01v8[vdsat]
let vd3 = @m.x1.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vd1 = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_hvt[vdsat]
let mlo = v(x1.x) - vd2
let mhi = v(vin) - vdx - v(x1.x)
let m3 = v(vreg) - v(x1.f) - vd3
let m1 = v(vin) - v(vreg) - vd1
echo "WIN ss -40 1.62 2m $&v(vreg) $&v(x1.x) $&v(x1.f) $&vsg1 $&vd2 $&vdx $&vd3 $&vd1 $&mlo $&mhi $&m3 $&m1"
alterparam vtgt = 1.4175
reset
option temp = -40
alter vsup dc = 1.62
alter il dc = 2m
op
let vsg1 = v(vin) - v(x1.x)
let vd2 = @m.x1.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vdx = @m.x1.xmpx.msky130_fd_pr__pfet_01v8[vdsat]
let vd3 = @m.x1.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vd1 = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_hvt[vdsat]
let mlo = v(x1.x) - vd2
let mhi = v(vin) - vdx - v(x1.x)
let m3 = v(vreg) - v(x1.f) - vd3
let m1 = v(vin) - v(vreg) - vd1
echo "WIN ss -40 1.62 2m $&v(vreg) $&v(x1.x) $&v(x1.f) $&vsg1 $&vd2 $&vdx $&vd3 $&vd1 $&mlo $&mhi $&m3 $&m1"
alterparam vtgt = 1.4175
reset
option temp = 125
alter vsup dc = 1.62
alter il dc = 2m
op
let vsg1 = v(vin) - v(x1.x)
let vd2 = @m.x1.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vdx = @m.x1.xmpx.msky130_fd_pr__pfet_01v8[vdsat]
let vd3 = @m.x1.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vd1 = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_hvt[vdsat]
let mlo = v(x1.x) - vd2
let mhi = v(vin) - vdx - v(x1.x)
let m3 = v(vreg) - v(x1.f) - vd3
let m1 = v(vin) - v(vreg) - vd1
echo "WIN ss 125 1.62 2m $&v(vreg) $&v(x1.x) $&v(x1.f) $&vsg1 $&vd2 $&vdx $&vd3 $&vd1 $&mlo $&mhi $&m3 $&m1"
alterparam vtgt = 1.35
reset
option temp = 125
alter vsup dc = 1.62
alter il dc = 2m
op
let vsg1 = v(vin) - v(x1.x)
let vd2 = @m.x1.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vdx = @m.x1.xmpx.msky130_fd_pr__pfet_01v8[vdsat]
let vd3 = @m.x1.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vd1 = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_hvt[vdsat]
let mlo = v(x1.x) - vd2
let mhi = v(vin) - vdx - v(x1.x)
let m3 = v(vreg) - v(x1.f) - vd3
let m1 = v(vin) - v(vreg) - vd1
echo "WIN ss 125 1.62 2m $&v(vreg) $&v(x1.x) $&v(x1.f) $&vsg1 $&vd2 $&vdx $&vd3 $&vd1 $&mlo $&mhi $&m3 $&m1"
.endc
.end
