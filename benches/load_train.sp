ALNRAILREF load_train: the rail through nine load pulses of 0 to 2 mA, 1 us edges, 2 us on, 2 us off
* Whole macro from one supply through 0.5 ohm, trim code 128, the rail loaded by the same sink as in
* load_step (a current that a real load stops drawing near 0 V), its level set by a piecewise-linear
* control voltage (1 V for 1 mA). The operating point is taken at 0 mA; the train starts at 20 us:
*   pulse k (k = 0..8) rises from 0 to 2 mA over 20+6k .. 21+6k us, holds 2 mA until 23+6k us,
*   falls to 0 over 23+6k .. 24+6k us and stays off until the next pulse; the last ends at 74 us.
* The load then stays at 0 until the run ends at 104 us. A train like this charges the slew boost's
* lag (ldf) on each pulse; the rail's dip on a late rise shows whether the lag has let go in between
* (the design review, finding R4.13).
* The settled value is the rail at 0 mA at the end of the run (103.9 us), 30 us after the last fall;
* the rail just before the train (19.9 us) must agree with it within 0.5 %, or the run is unsound
* and prints no figure. The load's 2 mA never settles in a 2 us pulse; the rail's settled value at
* 2 mA differs from the 0 mA one by the load regulation (under 0.1 % in load_step's windows).
* Printed, in percent of the settled value: the largest deviation of vreg over 20..104 us
* (load_train_rail_pct), and as diagnostics the deepest dip of the first and of the ninth rise.
* An operating point whose vbg lies outside 0.57..0.63 V prints no figure, so the bench fails.
.include harness.cir
.param vdd=1.8 vdig=1.8 code=128
Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 0
Vld ld 0 pwl(0 0 20u 0 21u 2 23u 2 24u 0 26u 0 27u 2 29u 2 30u 0 32u 0 33u 2 35u 2 36u 0
+ 38u 0 39u 2 41u 2 42u 0 44u 0 45u 2 47u 2 48u 0 50u 0 51u 2 53u 2 54u 0 56u 0 57u 2 59u 2 60u 0
+ 62u 0 63u 2 65u 2 66u 0 68u 0 69u 2 71u 2 72u 0 74u 0)
Bload vreg 0 I=1m*v(ld)*tanh(v(vreg)/0.1)

.control
save v(vreg) v(xdut.vbg)
tran 5n 104u
* The transient's first point is its operating point (a separate op would solve it twice).
let vbgop = v(xdut.vbg)[0]
echo "vbg_op_v = $&vbgop"
if (vbgop < 0.57) | (vbgop > 0.63)
  echo "load_train: the operating point has vbg = $&vbgop V, outside 0.57..0.63 V: no figure"
  quit 1
end
meas tran vpre find v(vreg) at=19.9u
meas tran vend find v(vreg) at=103.9u
meas tran vmax max v(vreg) from=20u to=104u
meas tran vmin min v(vreg) from=20u to=104u
* The first and the ninth rise: from the start of the ramp to the start of the fall.
meas tran r1min min v(vreg) from=20u to=23u
meas tran r9min min v(vreg) from=68u to=71u
let drift = 100*abs(vpre - vend)/vend
echo "train_pre_drift_pct = $&drift"
if drift > 0.5
  echo "load_train: the rail before the train is $&drift % off its settled value: no figure"
  quit 1
end
* The larger of two numbers a and b is (a + b + |a - b|)/2.
let up = vmax - vend
let dnv = vend - vmin
let train = 100*((up)+(dnv)+abs((up)-(dnv)))/2/vend
let rise1 = 100*(vend - r1min)/vend
let rise9 = 100*(vend - r9min)/vend
echo "train_rise1_dip_pct = $&rise1"
echo "train_rise9_dip_pct = $&rise9"
echo "load_train_rail_pct = $&train"
.endc
.end
