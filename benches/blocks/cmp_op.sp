* cmp_op: the comparator's threshold, hysteresis, supply current and saturation margins at one corner
* Run: tclsh benches/blocks/cmp_run.tcl op CORNER (tt, ss_cold, ff_hot), after `make netlists`; the
* script puts the corner's models, .temp and the parameters vdd and vdig in front of this deck.
* Bench: vin through 0.5 ohm; ib as the bandgap gives it: vbg = 0.6 V over a copy of its output
* resistor R3 (res_high_po 0.35 x 2 x 150.55 um) sets the current, which a pfet_01v8_lvt 8/20 diode
* and copy (the bandgap's mirror unit, cascode left out) source from vin, so that ib follows the
* resistors' corner as on chip; en and pdb_v at vin, pd_v at 0; the pin driven by a source.
* Printed: vth; the threshold (the pin at which out sits at vdd/2, found by a loop) and its distance
* from vth (systematic offset); the trip points of a fine sweep up and down and their difference as
* the hysteresis; the input range: the highest out with the pin anywhere from 0 V to 5 mV under
* the threshold and the lowest from 5 mV over it to 0.8 V; the current from vin and from ib with the pin 50 mV under
* and over the threshold; the margins vsd - vdsat of the tail MPt, the pair (both sides) and
* vgs - vt of the loads, with the pin at the threshold.
Vs vs 0 {vdd}
Rs vs vin 0.5
Vmc vin vinc 0
Vh vh 0 {vdd/2}
Vbgr bgr 0 0.6
XRr1 bgr rr 0 sky130_fd_pr__res_high_po W=0.35 L=150.55 mult=1 m=1
XRr2 rr 0 0 sky130_fd_pr__res_high_po W=0.35 L=150.55 mult=1 m=1
Fr ibr 0 Vbgr -1
XMr ibr ibr vin vin sky130_fd_pr__pfet_01v8_lvt L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo ibo ibr vin vin sky130_fd_pr__pfet_01v8_lvt L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmib ibo ib 0
Vpd pd_v 0 0
Vpdb pdb_v 0 {vdd}
Ven en 0 {vdd}
* the pin: a set voltage (vk = 0), or (vk = 1) a loop that holds out at vdd/2, which puts the pin on
* the trip point within a few microvolts (the comparator's gain is over 10^4)
Vpset pset 0 0.2
Vk k 0 0
Bpin pin 0 v = (1 - v(k))*v(pset) + v(k)*(v(vth) + 0.1*(v(vh) - v(out))/v(vh))
X1 vinc 0 pd_v pdb_v en ib pin vth out cmp
Cl out 0 5f
.control
op
let h = v(vh)
set half = "$&h"
let t = v(vth)
set vthv = "$&t"
echo "vth_v = $vthv"
alter vk dc = 1
op
let tr = v(pin)
set trip = "$&tr"
let os = 1000*(tr - $vthv)
set os = "$&os"
alter vk dc = 0
* the input range: the pin from 0 V to 0.8 V (the top of the idac's compliance, vreg - 0.55 V)
dc vpset 0 0.8 0.001
let lowside = v(pset) lt ($trip - 0.005)
let highside = v(pset) gt ($trip + 0.005)
let worstlow = vecmax(v(out)*lowside)
let worsthigh = vecmin(v(out)*highside + 10*(1 - highside))
set out0 = "$&worstlow"
set out5 = "$&worsthigh"
* hysteresis: the pin swept up and then down through 4 mV about the trip point, 10 uV steps
let a = $trip - 0.002
let b = $trip + 0.002
set a = "$&a"
set b = "$&b"
dc vpset $a $b 0.00001
meas dc tup when v(out)=$half cross=1
set tripup = "$&tup"
dc vpset $b $a -0.00001
meas dc tdn when v(out)=$half cross=1
set tripdn = "$&tdn"
let hy = 1000*($tripup - $tripdn)
echo "threshold_v = $trip"
echo "offset_sys_mv = $os"
echo "trip_up_v = $tripup"
echo "trip_down_v = $tripdn"
echo "hysteresis_mv = $&hy"
echo "out_max_below_v = $out0"
echo "out_min_above_v = $out5"
if ($out0 > 0.1) | ($out5 < $half*2 - 0.1)
  echo "input_range = FAILED (out is not 0 everywhere 5 mV under the threshold and vin 5 mV over it, pin 0 to 0.8 V)"
else
  echo "input_range = ok"
end
* supply current in both output states
let vlo = $trip - 0.05
alter vpset dc = $&vlo
op
let ilo = 1e6*i(vmc)
let iblo = 1e6*i(vmib)
set ilo_s = "$&ilo"
set iblo_s = "$&iblo"
let vhi = $trip + 0.05
alter vpset dc = $&vhi
op
let ihi = 1e6*i(vmc)
let ibhi = 1e6*i(vmib)
echo "i_vin_low_ua = $ilo_s"
echo "i_ib_low_ua = $iblo_s"
echo "i_vin_high_ua = $&ihi"
echo "i_ib_high_ua = $&ibhi"
let tlo = $ilo_s + $iblo_s
let thi = ihi + ibhi
let tmax = tlo
if thi > tlo
  let tmax = thi
end
echo "i_total_max_ua = $&tmax"
* margins with the pin at the threshold
alter vpset dc = $trip
op
let mt = 1000*(v(vinc) - v(x1.cs) - @m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let mpa = 1000*(v(x1.cs) - v(x1.d1) - @m.x1.xmpin.msky130_fd_pr__pfet_01v8[vdsat])
let mpb = 1000*(v(x1.cs) - v(x1.o1) - @m.x1.xmprf.msky130_fd_pr__pfet_01v8[vdsat])
let mnl = 1000*(v(x1.d1) - @m.x1.xmnda.msky130_fd_pr__nfet_01v8[vth])
echo "margin_tail_mv = $&mt"
echo "margin_pair_pin_mv = $&mpa"
echo "margin_pair_vth_mv = $&mpb"
echo "load_vgs_minus_vt_mv = $&mnl"
echo "nodes at the threshold: cs $&v(x1.cs) d1 $&v(x1.d1) o1 $&v(x1.o1) o2 $&v(x1.o2) pb $&v(x1.pb) nb $&v(x1.nb) ib $&v(ib)"
.endc
.end
