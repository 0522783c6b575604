ALNRAILREF load_step: the rail and iref through 0 to 2 to 0 mA load steps, 1 us edges then 100 ns edges
* Whole macro from one supply through 0.5 ohm, trim code 128, the rail loaded by the same sink as
* in the other benches (a current that a real load stops drawing near 0 V), its level set by a
* piecewise-linear control voltage (1 V for 1 mA).
*   1 us edges:   0 -> 2 mA at 20 us, 2 -> 0 mA at 50 us
*   100 ns edges: 0 -> 2 mA at 80 us, 2 -> 0 mA at 110 us; the run ends at 140 us
* Each step is judged over the 30 us window that starts at its edge, against the value that the
* rail (or iref) holds at the end of that window: its settled value at the new load.
* Printed, in percent of that settled value: the largest deviation of vreg during the 1 us-edge
* steps (load_step_rail_pct, finding R4.1), of iref during the same steps (load_step_iref_pct,
* finding R4.2) and of vreg during the 100 ns-edge steps (load_step_fast_pct).
* An operating point whose vbg lies outside 0.57..0.63 V prints no figure, so the bench fails.
.include harness.cir
.param vdd=1.8 vdig=1.8 code=128
Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 0
Vld ld 0 pwl(0 0 20u 0 21u 2 50u 2 51u 0 80u 0 80.1u 2 110u 2 110.1u 0)
Bload vreg 0 I=1m*v(ld)*tanh(v(vreg)/0.1)

.control
save v(vreg) i(viref) v(xdut.vbg)
tran 5n 140u
* The transient's first point is its operating point (a separate op would solve it twice).
let vbgop = v(xdut.vbg)[0]
echo "vbg_op_v = $&vbgop"
if (vbgop < 0.57) | (vbgop > 0.63)
  echo "load_step: the operating point has vbg = $&vbgop V, outside 0.57..0.63 V: no figure"
  quit 1
end
* Window k runs from its edge to 30 us later; vend is the settled value at its end.
let iabs = abs(i(viref))
meas tran v1max max v(vreg) from=20u to=50u
meas tran v1min min v(vreg) from=20u to=50u
meas tran v1end find v(vreg) at=49.9u
meas tran v2max max v(vreg) from=50u to=80u
meas tran v2min min v(vreg) from=50u to=80u
meas tran v2end find v(vreg) at=79.9u
meas tran v3max max v(vreg) from=80u to=110u
meas tran v3min min v(vreg) from=80u to=110u
meas tran v3end find v(vreg) at=109.9u
meas tran v4max max v(vreg) from=110u to=140u
meas tran v4min min v(vreg) from=110u to=140u
meas tran v4end find v(vreg) at=139.9u
meas tran i1max max iabs from=20u to=50u
meas tran i1min min iabs from=20u to=50u
meas tran i1end find iabs at=49.9u
meas tran i2max max iabs from=50u to=80u
meas tran i2min min iabs from=50u to=80u
meas tran i2end find iabs at=79.9u
meas tran vbgmin min v(xdut.vbg) from=20u to=80u
meas tran vbgmax max v(xdut.vbg) from=20u to=80u
* The larger of two numbers a and b is (a + b + |a - b|)/2.
let d1 = 100*((v1max - v1end)+(v1end - v1min)+abs((v1max - v1end)-(v1end - v1min)))/2/v1end
let d2 = 100*((v2max - v2end)+(v2end - v2min)+abs((v2max - v2end)-(v2end - v2min)))/2/v2end
let d3 = 100*((v3max - v3end)+(v3end - v3min)+abs((v3max - v3end)-(v3end - v3min)))/2/v3end
let d4 = 100*((v4max - v4end)+(v4end - v4min)+abs((v4max - v4end)-(v4end - v4min)))/2/v4end
let e1 = 100*((i1max - i1end)+(i1end - i1min)+abs((i1max - i1end)-(i1end - i1min)))/2/i1end
let e2 = 100*((i2max - i2end)+(i2end - i2min)+abs((i2max - i2end)-(i2end - i2min)))/2/i2end
let rail = ((d1)+(d2)+abs((d1)-(d2)))/2
let fast = ((d3)+(d4)+abs((d3)-(d4)))/2
let iref = ((e1)+(e2)+abs((e1)-(e2)))/2
let vbgdev = 1000*(vbgmax - vbgmin)
echo "rail_rise_pct = $&d1"
echo "rail_fall_pct = $&d2"
echo "fast_rise_pct = $&d3"
echo "fast_fall_pct = $&d4"
echo "iref_rise_pct = $&e1"
echo "iref_fall_pct = $&e2"
echo "vbg_swing_mv = $&vbgdev"
echo "load_step_rail_pct = $&rail"
echo "load_step_iref_pct = $&iref"
echo "load_step_fast_pct = $&fast"
.endc
.end
