ALNRAILREF supply_step: iref and the rail through 1.62 to 1.98 to 1.62 V supply steps with 1 us edges
* Whole macro through the harness (0.5 ohm from the source, trim code 128, iref into its diode
* load), the rail loaded by the same sink as in the other benches, set to {iload}. The source steps
* across the supply range and back; each level is held for 40 us:
*   the operating point at the corner's supply {vdd}, held to 1 us and taken to 1.62 V by 2 us (not
*   judged), 1.62 V until 20 us, up to 1.98 V by 21 us, down to 1.62 V from 60 us to 61 us; the run
*   ends at 100 us
* Each step is judged over the 40 us window that starts at its edge, against the value that iref
* (or the rail) holds at the end of that window: its settled value at the new supply.
* Printed, in percent of that settled value: iref's largest deviation through the two steps
* (supply_step_iref_pct) and the rail's (supply_step_rail_pct), each step's apart (iref_rise_pct,
* iref_fall_pct, rail_rise_pct, rail_fall_pct), and, in mV, what the reference's inputs do through
* the rising step: the peak-to-peak swing of vbg and vbg_half (the idac's input) over its window.
* No figure (the bench fails) when the operating point has vbg outside 0.57..0.63 V, or when iref or
* the rail still moves at a window's end (more than 0.05 % of iref, or 0.5 mV, over its last 5 us):
* the settled values would be wrong.
.include harness.cir
.param vdd=1.8 vdig=1.8 code=128 iload=0
Vsrc vsup 0 pwl(0 {vdd} 1u {vdd} 2u 1.62 20u 1.62 21u 1.98 60u 1.98 61u 1.62)
Vpd pd_drv 0 0
* The load: a current sink of iload, which a real load circuit stops drawing near 0 V.
Bload vreg 0 I={iload}*tanh(v(vreg)/0.1)

.control
save v(vreg) i(viref) v(xdut.vbg) v(xdut.vbg_half)
tran 5n 100u
* The transient's first point is its operating point (a separate op would solve it twice).
let vbgop = v(xdut.vbg)[0]
echo "vbg_op_v = $&vbgop"
if (vbgop < 0.57) | (vbgop > 0.63)
  echo "supply_step: the operating point has vbg = $&vbgop V, outside 0.57..0.63 V: no figure"
  quit 1
end
let iabs = abs(i(viref))
* Window 1 (the rise) runs from 20 us to 60 us, window 2 (the fall) from 60 us to 100 us.
meas tran i1max max iabs from=20u to=60u
meas tran i1min min iabs from=20u to=60u
meas tran i1end find iabs at=59.9u
meas tran i1late find iabs at=54.9u
meas tran i2max max iabs from=60u to=100u
meas tran i2min min iabs from=60u to=100u
meas tran i2end find iabs at=99.9u
meas tran i2late find iabs at=94.9u
meas tran v1max max v(vreg) from=20u to=60u
meas tran v1min min v(vreg) from=20u to=60u
meas tran v1end find v(vreg) at=59.9u
meas tran v1late find v(vreg) at=54.9u
meas tran v2max max v(vreg) from=60u to=100u
meas tran v2min min v(vreg) from=60u to=100u
meas tran v2end find v(vreg) at=99.9u
meas tran v2late find v(vreg) at=94.9u
meas tran bgmax max v(xdut.vbg) from=20u to=60u
meas tran bgmin min v(xdut.vbg) from=20u to=60u
meas tran bhmax max v(xdut.vbg_half) from=20u to=60u
meas tran bhmin min v(xdut.vbg_half) from=20u to=60u
* Settled at each window's end: over its last 5 us iref moves less than 0.05 % and the rail 0.5 mV.
let di1 = 100*abs(i1end - i1late)/i1end
let di2 = 100*abs(i2end - i2late)/i2end
let dv1 = 1000*abs(v1end - v1late)
let dv2 = 1000*abs(v2end - v2late)
if (di1 > 0.05) | (di2 > 0.05) | (dv1 > 0.5) | (dv2 > 0.5)
  echo "supply_step: not settled at a window's end (iref $&di1 %, $&di2 %; rail $&dv1 mV, $&dv2 mV over 5 us): no figure"
  quit 1
end
* The larger of two numbers a and b is (a + b + |a - b|)/2.
let e1 = 100*((i1max - i1end)+(i1end - i1min)+abs((i1max - i1end)-(i1end - i1min)))/2/i1end
let e2 = 100*((i2max - i2end)+(i2end - i2min)+abs((i2max - i2end)-(i2end - i2min)))/2/i2end
let d1 = 100*((v1max - v1end)+(v1end - v1min)+abs((v1max - v1end)-(v1end - v1min)))/2/v1end
let d2 = 100*((v2max - v2end)+(v2end - v2min)+abs((v2max - v2end)-(v2end - v2min)))/2/v2end
let iref = ((e1)+(e2)+abs((e1)-(e2)))/2
let rail = ((d1)+(d2)+abs((d1)-(d2)))/2
let vbgpp = 1000*(bgmax - bgmin)
let vbhpp = 1000*(bhmax - bhmin)
echo "iref_rise_pct = $&e1"
echo "iref_fall_pct = $&e2"
echo "rail_rise_pct = $&d1"
echo "rail_fall_pct = $&d2"
echo "vbg_rise_swing_mv = $&vbgpp"
echo "vbg_half_rise_swing_mv = $&vbhpp"
echo "supply_step_iref_pct = $&iref"
echo "supply_step_rail_pct = $&rail"
.endc
.end
