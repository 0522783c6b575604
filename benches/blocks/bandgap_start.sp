* bandgap_start: design deck, bandgap start-up at tt. Run from the project root: ngspice -b benches/blocks/bandgap_start.sp
* vin: ideal source through 0.5 ohm, ramp 0 -> 1.8 V in 100 us with pd low. pd (0 / 1.8 V, 10 ns edges, 50 ohm)
* enters the project's pdctl block, whose pd_v / pdb_v drive the bandgap (as in the macro).
*   start 1: the 100 us ramp; vbg read at 149 us
*   start 2: pd high 150..151 us (1 us), released at 151 us; vbg read at 169 us
*   start 3: pd high 170..190 us (20 us, a long power-down), released at 190 us; vbg read at 220 us
* Time to 1%: from the pd release (the 50% point of the pd edge) to the last time vbg enters and stays within
* +-1% of its value read at the end of that start. ib1..4 loaded by diode-connected nfet_01v8 W=2 L=2.
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/xschem/bandgap.spice
.include build/xschem/pdctl.spice
.temp 27
Vs vs 0 PWL(0 0 100u 1.8)
Rs vs vin 0.5
Vpdi pdi 0 PWL(0 0 150u 0 150.01u 1.8 151u 1.8 151.01u 0 170u 0 170.01u 1.8 190u 1.8 190.01u 0)
Rpd pdi pd 50
Xpdc vin 0 pd pd_v pdb_v pdctl
Xbg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap
Xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
.control
set num_threads=1
save v(vbg) v(vin) v(pd_v) i(Vs) v(xbg.en) v(xbg.pg)
tran 5n 220u
meas tran vbg_ramp_v find v(vbg) at=149u
meas tran vbg_pd1us_v find v(vbg) at=169u
meas tran vbg_pdlong_v find v(vbg) at=220u
meas tran vbg_pd_v find v(vbg) at=189u
meas tran ipd find i(Vs) at=189u
let ipd_ua = -ipd*1e6
let lo2 = 0.99*vbg_pd1us_v
let hi2 = 1.01*vbg_pd1us_v
let lo3 = 0.99*vbg_pdlong_v
let hi3 = 1.01*vbg_pdlong_v
* last entry into the 1% band: the later of the last rising crossing of lo and the last falling crossing of hi
meas tran tl2 when v(vbg)=lo2 rise=last from=151.005u to=169u
meas tran th2 when v(vbg)=hi2 fall=last from=151.005u to=169u
meas tran tl3 when v(vbg)=lo3 rise=last from=190.005u to=220u
meas tran th3 when v(vbg)=hi3 fall=last from=190.005u to=220u
let t2 = tl2
if th2 > tl2
  let t2 = th2
end
let t3 = tl3
if th3 > tl3
  let t3 = th3
end
let t_pd1us_us = (t2 - 151.005u)*1e6
let t_pdlong_us = (t3 - 190.005u)*1e6
print vbg_ramp_v vbg_pd1us_v vbg_pdlong_v t_pd1us_us t_pdlong_us vbg_pd_v ipd_ua
.endc
.end
