* cmp_pd: the comparator's current and node states while off (en low) and in power-down, at one corner
* Run: tclsh benches/blocks/cmp_run.tcl pd CORNER (tt, ss_cold, ff_hot), after `make netlists`.
* Bench as cmp_op.sp, the pin held at 0.3 V (above the threshold, so that out would be 1 if the
* comparator were on). Taken from one transient (no operating point decides an off state):
*   0 to 5 us on (en 1, pd 0); 5 us: en falls (search off, bandgap running: its ib copy stays on);
*   25 us: pd rises (pd_v to vin, pdb_v to 0) and the bandgap stops (ib's reference to 0);
*   45 us: en rises again while pd is 1 (power-down must win); end at 60 us.
* Printed for each state at the end of its window: the current from vin into the comparator, the
* current into ib, the pin's current, and every inner node (a defined state is a rail: nb, cs, d1,
* o1 at vss; pb, o2 at vin; out at 0; ib at vin with the bandgap running and at vss in power-down).
Vs vs 0 {vdd}
Rs vs vin 0.5
Vmc vin vinc 0
Vbgr bgr 0 pwl(0 0.6 25u 0.6 25.1u 0)
XRr1 bgr rr 0 sky130_fd_pr__res_high_po W=0.35 L=150.55 mult=1 m=1
XRr2 rr 0 0 sky130_fd_pr__res_high_po W=0.35 L=150.55 mult=1 m=1
Fr ibr 0 Vbgr -1
XMr ibr ibr vin vin sky130_fd_pr__pfet_01v8_lvt L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo ibo ibr vin vin sky130_fd_pr__pfet_01v8_lvt L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmib ibo ib 0
Vpd pd_v 0 pwl(0 0 25u 0 25.001u {vdd})
Vpdb pdb_v 0 pwl(0 {vdd} 25u {vdd} 25.001u 0)
Ven en 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 45u 0 45.001u {vdd})
Vpin pin 0 0.3
X1 vinc 0 pd_v pdb_v en ib pin vth out cmp
Cl out 0 5f
.control
tran 10n 60u
let ivin = 1e6*i(vmc)
let iib = 1e6*i(vmib)
let ipin = 1e6*i(vpin)
meas tran on_vin avg ivin from=3u to=5u
meas tran on_ib avg iib from=3u to=5u
meas tran a_vin avg ivin from=18u to=20u
meas tran a_ib avg iib from=18u to=20u
meas tran a_pin avg ipin from=18u to=20u
meas tran b_vin avg ivin from=38u to=40u
meas tran b_ib avg iib from=38u to=40u
meas tran b_pin avg ipin from=38u to=40u
meas tran c_vin avg ivin from=58u to=60u
meas tran c_ib avg iib from=58u to=60u
meas tran c_pin avg ipin from=58u to=60u
echo "on_i_vin_ua = $&on_vin"
echo "on_i_ib_ua = $&on_ib"
echo "off_i_vin_ua = $&a_vin"
echo "off_i_ib_ua = $&a_ib"
echo "off_i_pin_ua = $&a_pin"
echo "pd_i_vin_ua = $&b_vin"
echo "pd_i_ib_ua = $&b_ib"
echo "pd_i_pin_ua = $&b_pin"
echo "pd_en_high_i_vin_ua = $&c_vin"
echo "pd_en_high_i_ib_ua = $&c_ib"
echo "pd_en_high_i_pin_ua = $&c_pin"
let offmax = abs(a_vin) + abs(a_ib)
let pdmax = abs(b_vin) + abs(b_ib)
if abs(c_vin) + abs(c_ib) > pdmax
  let pdmax = abs(c_vin) + abs(c_ib)
end
echo "off_total_ua = $&offmax"
echo "pd_total_ua = $&pdmax"
foreach tp 20u 40u 60u
  meas tran n1 find v(x1.nb) at=$tp
  meas tran n2 find v(x1.pb) at=$tp
  meas tran n3 find v(x1.cs) at=$tp
  meas tran n4 find v(x1.d1) at=$tp
  meas tran n5 find v(x1.o1) at=$tp
  meas tran n6 find v(x1.o2) at=$tp
  meas tran n7 find v(vth) at=$tp
  meas tran n8 find v(out) at=$tp
  meas tran n9 find v(ib) at=$tp
  meas tran n10 find v(x1.on) at=$tp
  echo "nodes at $tp: nb $&n1 pb $&n2 cs $&n3 d1 $&n4 o1 $&n5 o2 $&n6 vth $&n7 out $&n8 ib $&n9 on $&n10"
end
.endc
.end
