* idac_raildip: design deck, the current DAC alone through fast dips and overshoots of its supply (the rail).
* Run from a scratch folder that links the project's build/ and benches/, with a .spiceinit holding
* set ngbehavior=hsa, set ng_nomodcheck, set num_threads=1:   ngspice -b benches/blocks/idac_raildip.sp
* The corner is the .lib line's section (tt here; for ss and ff run a copy with that line changed).
* Row load_step_iref: iref must hold within 2 % while the rail dips under the 1 us load steps, which
* today dip it by 3..6 % within about 100 ns and let it recover within 1..2 us. Here vreg is a source
* through 1 ohm at 1.35 V that
*   dips by 5 % of 1.35 V (67.5 mV) in 100 ns at 5 us and ramps back in 1 us;
*   overshoots by 5 % in 100 ns at 30 us and ramps back in 1 us; the run ends at 55 us.
* The rest is clean: vin 1.8 V, vbg_half an ideal 0.3 V, ib 2 uA from vin (the bandgap's, which
* moves under 0.3 mV through the macro's steps), code 128 (trim7 at 1.8 V), iref into the harness's
* load (nfet_01v8 W=2 L=1 diode) through an ammeter.
* Printed at -40, 27 and 125 C: iref settled, and its largest deviation in percent of the value at
* the end of each 25 us window (dip_iref_pct, over_iref_pct).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/idac.spice
.param vdig=1.8
Vr vr0 0 PWL(0 1.35 5u 1.35 5.1u 1.2825 6.1u 1.35 30u 1.35 30.1u 1.4175 31.1u 1.35)
Rr vr0 vreg 1
Vin vin 0 1.8
Ib vin ib 2u
Vbg vbg_half 0 0.3
Vpd pd_v 0 0
Vpdb pdb_v 0 1.8
Vt0 tlo 0 0
Vt7 t7 0 {vdig}
Rt7 t7 trim7 100
X1 vin vreg 0 pd_v pdb_v vbg_half ib tlo tlo tlo tlo tlo tlo tlo trim7 iref idac
Vam iref nl 0
XMld nl nl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
save i(vam) v(vreg) v(x1.pg) v(x1.vbc) v(x1.nfx) v(x1.ao) v(x1.vr) v(iref)
foreach t -40 27 125
  option temp=$t
  tran 2n 55u
  meas tran iset find i(vam) at=4.9u
  meas tran i1max max i(vam) from=5u to=30u
  meas tran i1min min i(vam) from=5u to=30u
  meas tran i1end find i(vam) at=29.9u
  meas tran i2max max i(vam) from=30u to=55u
  meas tran i2min min i(vam) from=30u to=55u
  meas tran i2end find i(vam) at=54.9u
  let iset_ua = iset*1e6
* The larger of a and b is (a + b + |a - b|)/2.
  let dip_iref_pct = 100*((i1max-i1end)+(i1end-i1min)+abs((i1max-i1end)-(i1end-i1min)))/2/i1end
  let over_iref_pct = 100*((i2max-i2end)+(i2end-i2min)+abs((i2max-i2end)-(i2end-i2min)))/2/i2end
  echo "temp $t"
  print iset_ua dip_iref_pct over_iref_pct
* A failed meas would leave the last run's value in place: drop every plot before the next run.
  destroy all
end
.endc
.end
