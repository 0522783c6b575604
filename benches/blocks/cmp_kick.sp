* cmp_kick: what the comparator puts onto the pin, which holds 5 pF and no other load, at one corner
* Run: tclsh benches/blocks/cmp_run.tcl kick CORNER (tt, ss_cold, ff_hot), after `make netlists`.
* Bench as cmp_op.sp, but the pin is a node of 5 pF: until 1 us an ideal switch (1 ohm / 1e15 ohm,
* no charge of its own) holds it at the trip point less 4 mV (the trip point found first by DC
* sweeps), then it floats.
* 1. Decision: from 2 us a current source of 10 nA (half an LSB at ss_cold) charges the pin, 2 mV/us,
*    through the threshold (out rises about 2 us later). The kick is the step that the decision
*    leaves on the pin: the pin's slope over the microsecond before the crossing and over the
*    microsecond from 0.5 us after it, each line carried to the crossing, and their distance.
* 2. Enable: the current stops at 8 us (the pin then floats above the threshold); en falls at 10 us
*    and rises at 14 us (1 ns edges). The kick is the pin's move across each edge (pin 0.1 us before
*    the edge against 1.5 us after it).
* 3. Start: the time from en's rise at 14 us until vth is within 1 mV of its value at 18 us.
* Printed: kick_decision_mv, kick_en_fall_mv, kick_en_rise_mv (signed), the largest magnitude, and
* vth_settle_after_en_us.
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
Ven en 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
* the hold level: the trip point less 4 mV (the trip point found first by DC sweeps of vtrip)
Vtrip ptr 0 0.2
Vofs pset ptr -0.004
Vhold hold 0 pwl(0 1 1u 1 1.001u 0)
Shold pset pin hold 0 swmod
.model swmod sw vt=0.5 vh=0 ron=1 roff=1e15
Cpin pin 0 5p
Ipin 0 pin pwl(0 0 2u 0 2.001u 10n 8u 10n 8.001u 0)
X1 vinc 0 pd_v pdb_v en ib pin vth out cmp
Cl out 0 5f
.control
op
let h = v(vh)
set half = "$&h"
* the trip point: a sweep in 1 mV steps, then one in 10 uV steps about its crossing (the pin is
* vtrip - 4 mV while held)
dc vtrip 0.05 0.45 0.001
meas dc tc when v(out)=$half cross=1
let a = tc - 0.002
let b = tc + 0.002
set a = "$&a"
set b = "$&b"
dc vtrip $a $b 0.00001
meas dc tf when v(out)=$half cross=1
let tr = tf - 0.004
set trip = "$&tr"
echo "trip_v = $trip"
alter vtrip dc = $trip
tran 5n 18u
meas tran tx when v(out)=$half rise=1 from=2u to=8u
let ta = tx - 1.5u
let tb = tx - 0.5u
let tc = tx + 0.5u
let td = tx + 1.5u
meas tran va find v(pin) at=$&ta
meas tran vb find v(pin) at=$&tb
meas tran vc find v(pin) at=$&tc
meas tran vd find v(pin) at=$&td
let s1 = 1000*(vb - va)
let s2 = 1000*(vd - vc)
let kd = (1000*vc - s2*0.5) - (1000*vb + s1*0.5)
echo "crossing_us = $&tx"
echo "slope_before_mv_per_us = $&s1"
echo "slope_after_mv_per_us = $&s2"
meas tran f0 find v(pin) at=9.9u
meas tran f1 find v(pin) at=11.5u
meas tran r0 find v(pin) at=13.9u
meas tran r1 find v(pin) at=15.5u
let kf = 1000*(f1 - f0)
let kr = 1000*(r1 - r0)
echo "kick_decision_mv = $&kd"
echo "kick_en_fall_mv = $&kf"
echo "kick_en_rise_mv = $&kr"
let km = abs(kd)
if abs(kf) > km
  let km = abs(kf)
end
if abs(kr) > km
  let km = abs(kr)
end
echo "kick_max_abs_mv = $&km"
* the comparator's start: vth within 1 mV of its value at 18 us, from en's rise at 14 us
meas tran vthf find v(vth) at=17.99u
let vthm = vthf - 0.001
meas tran tst when v(vth)=$&vthm rise=1 from=14u
let st = 1e6*(tst - 14u)
echo "vth_settle_after_en_us = $&st"
.endc
.end
