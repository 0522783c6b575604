* cmp_mc: the comparator's input offset and threshold under the kit's mismatch, at one corner
* mismatch: on
* Run: tclsh benches/blocks/cmp_run.tcl mc CORNER (tt, ss_cold, ff_hot), after `make netlists`; the
* line above makes the script switch the kit's mismatch on (MC_MM_SWITCH=1, no process variation:
* the process is the corner's). Samples 1..200, seeded 1..200 (setseed, then reset redraws every
* device's mismatch, the bench's ib mirror and resistors included).
* Bench as cmp_op.sp. In each sample a loop holds out at vdd/2 (the pin is set to vth plus 0.1 V times
* the output's distance from vdd/2, divided by vdd/2): with the comparator's gain over 10^4 the pin
* then sits on the trip point within a few microvolts. Offset = trip point - vth; the threshold is
* the trip point itself (what the pin is compared with).
* Printed: mean and standard deviation of the offset, |mean| + 3 sigma, the largest |offset| seen;
* mean and standard deviation of vth; mean, standard deviation and mean + 3 sigma of the threshold,
* and the highest and lowest seen; samples whose loop did not settle (out further than 0.2 V from
* vdd/2), which must be 0.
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
Bpin pin 0 v = v(vth) + 0.1*(v(vh) - v(out))/v(vh)
X1 vinc 0 pd_v pdb_v en ib pin vth out cmp
Cl out 0 5f
.control
set n = 200
set s1 = 0
set s2 = 0
set t1 = 0
set t2 = 0
set r1 = 0
set r2 = 0
set omax = 0
set thi = 0
set tlo = 10
set bad = 0
let k = 1
while k <= $n
  setseed $&k
  reset
  op
  let os = 1000*(v(pin) - v(vth))
  let vt = v(vth)
  let vtm = 1000*(vt - 0.2)
  let tr = v(pin)
  let trm = 1000*(tr - 0.2)
  let miss = abs(v(out) - v(vh))
  echo "sample $&k: offset_mv $&os vth_v $&vt threshold_v $&tr out_v $&v(out)"
  if miss > 0.2
    let nb = $bad + 1
    set bad = "$&nb"
  end
  let a1 = $s1 + os
  let a2 = $s2 + os*os
  let c1 = $t1 + vtm
  let c2 = $t2 + vtm*vtm
  set s1 = "$&a1"
  set s2 = "$&a2"
  set t1 = "$&c1"
  set t2 = "$&c2"
  let e1 = $r1 + trm
  let e2 = $r2 + trm*trm
  set r1 = "$&e1"
  set r2 = "$&e2"
  if abs(os) > $omax
    let m = abs(os)
    set omax = "$&m"
  end
  if tr > $thi
    set thi = "$&tr"
  end
  if tr < $tlo
    set tlo = "$&tr"
  end
  let k = k + 1
end
let nm1 = $n - 1
let mos = $s1/$n
let sos = sqrt(($s2 - $n*mos*mos)/nm1)
let o3 = abs(mos) + 3*sos
* vth's statistics in mV from 0.2 V (the control variables keep six digits)
let mvtm = $t1/$n
let mvt = 0.2 + mvtm/1000
let svt = sqrt(abs($t2 - $n*mvtm*mvtm)/nm1)
let mtrm = $r1/$n
let mtr = 0.2 + mtrm/1000
let strm = sqrt(abs($r2 - $n*mtrm*mtrm)/nm1)
let tr3 = mtr + 3*strm/1000
echo "samples = $n"
echo "offset_mean_mv = $&mos"
echo "offset_sigma_mv = $&sos"
echo "offset_3sigma_mv = $&o3"
echo "offset_max_abs_mv = $omax"
echo "vth_mean_v = $&mvt"
echo "vth_sigma_mv = $&svt"
echo "threshold_mean_v = $&mtr"
echo "threshold_sigma_mv = $&strm"
echo "threshold_plus_3sigma_v = $&tr3"
echo "threshold_max_v = $thi"
echo "threshold_min_v = $tlo"
echo "samples_not_settled = $bad"
if $bad > 0
  echo "settled = FAILED"
end
.endc
.end
