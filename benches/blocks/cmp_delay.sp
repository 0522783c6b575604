* cmp_delay: the comparator's decision delay at 2 mV and 10 mV of overdrive, at one corner
* Run: tclsh benches/blocks/cmp_run.tcl delay CORNER (tt, ss_cold, ff_hot), after `make netlists`.
* Bench as cmp_op.sp; out loaded by 5 fF (the logic's input and its wire). The trip point is found
* first (DC sweeps of the pin in 1 mV, then 10 uV steps); the pin is then driven from the trip point by
* steps with 1 ns edges, each from 50 mV on the other side, where the comparator has settled:
*   2 us: -50 mV -> +2 mV (rise), 5 us: -> +50 mV, 7 us: -> -2 mV (fall), 10 us: -> -50 mV,
*   12 us: -> +10 mV (rise), 15 us: -> +50 mV, 17 us: -> -10 mV (fall); end at 20 us.
* The delay is from the step to out crossing vdd/2. Printed: the four delays and the worst at each
* overdrive.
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
* pin = trip + step; the trip point is found first by DC sweeps of vtrip (the step is -50 mV at 0)
Vtrip ptr 0 0.2
Vstep pst 0 pwl(0 -50m 2u -50m 2.001u 2m 5u 2m 5.001u 50m 7u 50m 7.001u -2m 10u -2m 10.001u -50m
+ 12u -50m 12.001u 10m 15u 10m 15.001u 50m 17u 50m 17.001u -10m 20u -10m)
Bpin pin 0 v = v(ptr) + v(pst)
X1 vinc 0 pd_v pdb_v en ib pin vth out cmp
Cl out 0 5f
.control
op
let h = v(vh)
set half = "$&h"
* the trip point: a sweep in 1 mV steps, then one in 10 uV steps about its crossing (the pin is
* vtrip - 50 mV in DC)
dc vtrip 0.1 0.5 0.001
meas dc tc when v(out)=$half cross=1
let a = tc - 0.002
let b = tc + 0.002
set a = "$&a"
set b = "$&b"
dc vtrip $a $b 0.00001
meas dc tf when v(out)=$half cross=1
let tr = tf - 0.05
set trip = "$&tr"
echo "trip_v = $trip"
alter vtrip dc = $trip
tran 2n 20u
meas tran tr2 when v(out)=$half rise=1 from=1.9u to=5u
meas tran tf2 when v(out)=$half fall=1 from=6.9u to=10u
meas tran tr10 when v(out)=$half rise=1 from=11.9u to=15u
meas tran tf10 when v(out)=$half fall=1 from=16.9u to=20u
let dr2 = 1e9*(tr2 - 2u)
let df2 = 1e9*(tf2 - 7u)
let dr10 = 1e9*(tr10 - 12u)
let df10 = 1e9*(tf10 - 17u)
let w2 = dr2
if df2 > dr2
  let w2 = df2
end
let w10 = dr10
if df10 > dr10
  let w10 = df10
end
echo "delay_rise_2mv_ns = $&dr2"
echo "delay_fall_2mv_ns = $&df2"
echo "delay_rise_10mv_ns = $&dr10"
echo "delay_fall_10mv_ns = $&df10"
echo "delay_2mv_ns = $&w2"
echo "delay_10mv_ns = $&w10"
.endc
.end
