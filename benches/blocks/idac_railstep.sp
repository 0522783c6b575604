* idac_railstep: design deck, the bandgap and the current DAC alone, the DAC's supply (the rail) stepped.
* Run from a scratch folder that links build/ and benches/ of the project, with a .spiceinit holding
* set ngbehavior=hsa, set ng_nomodcheck, set num_threads=1:   ngspice -b benches/blocks/idac_railstep.sp
* Finding R4.2: the reference must not follow the rail. vin is a clean 1.8 V source through 0.5 ohm,
* ramped 0 -> 1.8 V in 20 us with pd low (pdctl drives pd_v/pdb_v); vreg is a source through 1 ohm:
* 1.35 V, ramped with vin, then
*   step 1: down by 5 % of 1.35 V (67.5 mV, the load_step_rail allowance) in 1 us at 60 us, back at 90 us;
*   step 2: down to 0.2 V in 1 us at 120 us (a rail collapse as the whole macro's load step gives today),
*           back at 150 us; the run ends at 180 us.
* The macro's loads: ib1..ib3 into nfet_01v8 W=2 L=2 diodes, iref into the harness's nfet_01v8 W=2 L=1
* diode through an ammeter, code 128 (trim7 at 1.8 V through 100 ohm).
* Printed: settled values and largest deviations of iref (percent of its value at the window's end)
* and of vbg and vbg_half (mV) over each step's 30 us window.
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/xschem/bandgap.spice
.include build/xschem/idac.spice
.include build/xschem/pdctl.spice
.param vdd=1.8 vdig=1.8
.temp 27
Vs vs 0 PWL(0 0 20u {vdd})
Rs vs vin 0.5
Vr vr0 0 PWL(0 0 20u 1.35 60u 1.35 61u 1.2825 90u 1.2825 91u 1.35 120u 1.35 121u 0.2 150u 0.2 151u 1.35)
Rr vr0 vreg 1
Vpdi pdi 0 0
Rpd pdi pd 100
Xpdc vin 0 pd pd_v pdb_v pdctl
Xbg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap
Xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vt0 t0 0 0
Vt7 t7 0 {vdig}
Rt0 t0 tlo 100
Rt7 t7 trim7 100
Xidac vin vreg 0 pd_v pdb_v vbg_half ib4 tlo tlo tlo tlo tlo tlo tlo trim7 iref idac
Vam iref nl 0
XMld nl nl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
save v(vbg) v(vbg_half) i(vam) v(vreg) v(xidac.cs) v(xidac.ao) v(xidac.vr) v(ib4) v(xbg.pg) v(xbg.va) v(xbg.vb)
tran 10n 180u
meas tran vbg_set find v(vbg) at=59u
meas tran iref_set find i(vam) at=59u
meas tran i1max max i(vam) from=60u to=90u
meas tran i1min min i(vam) from=60u to=90u
meas tran i1end find i(vam) at=89.9u
meas tran i2max max i(vam) from=90u to=120u
meas tran i2min min i(vam) from=90u to=120u
meas tran i2end find i(vam) at=119.9u
meas tran b1max max v(vbg) from=60u to=120u
meas tran b1min min v(vbg) from=60u to=120u
meas tran h1max max v(vbg_half) from=60u to=120u
meas tran h1min min v(vbg_half) from=60u to=120u
meas tran b2max max v(vbg) from=120u to=180u
meas tran b2min min v(vbg) from=120u to=180u
meas tran i3max max i(vam) from=150u to=180u
meas tran i3min min i(vam) from=150u to=180u
meas tran i3end find i(vam) at=179.9u
meas tran b3end find v(vbg) at=179.9u
let iref_set_ua = iref_set*1e6
let step_down_iref_pct = 100*max(abs(i1max-i1end),abs(i1end-i1min))/i1end
let step_up_iref_pct = 100*max(abs(i2max-i2end),abs(i2end-i2min))/i2end
let step_vbg_mv = 1000*(b1max-b1min)
let step_vbg_half_mv = 1000*(h1max-h1min)
let collapse_vbg_mv = 1000*(b2max-b2min)
let collapse_back_iref_pct = 100*max(abs(i3max-i3end),abs(i3end-i3min))/i3end
print vbg_set iref_set_ua step_down_iref_pct step_up_iref_pct step_vbg_mv step_vbg_half_mv collapse_vbg_mv collapse_back_iref_pct b3end
wrdata railstep.txt v(vbg) v(vbg_half) i(vam) v(vreg) v(xidac.cs) v(xidac.ao) v(xidac.vr) v(ib4) v(xbg.pg)
.endc
.end
