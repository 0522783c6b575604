ALNRAILREF bg_start: the bandgap alone, with its real loads, from a 100 us supply ramp, a short power-down and a forced collapse
* The bandgap, the power-down control and the loads that the macro puts on the bandgap are in
* bg_block.cir (shared with bg_states).
* vin ramps from 0 to {vdd} in 100 us with pd low; pd is high from 130 to 131 us, then released.
* At 155 us a bench device (pfet_01v8 W=2 L=1, its gate driven from vin to 0 and back through
* 1 kohm with 10 ns edges) pulls the core's mirror gates pg to vin for 1 us: every core current stops
* and vbg falls towards 0 while pd stays low [R4.9]. The start-up must bring the core back alone.
* Printed: vbg_ramp_v (at 129 us), vbg_repd_v (at 149 us, 18 us after the re-release), under the
* locked name vbg_v the one of those two further from 0.6 V [R2.1]; vbg_kill_v (at 175 us, 19 us
* after the forcing ends) and vbg_kill_settle_us, the time from the end of the forcing (156.005 us,
* its gate edge's mid-point) to vbg's last entry into +-1% of vbg_kill_v, against the 10 us wake.
* A collapse from which vbg does not come back within 1% prints no vbg_kill_settle_us, so the bench
* fails.
.param vdd=1.8 vdig=1.8
Vsrc vsup 0 pwl(0 0 100u {vdd})
Rsrc vsup vin 0.5
Vpd pd_drv 0 pwl(0 0 130u 0 130.01u {vdig} 131u {vdig} 131.01u 0)
Rpd pd_drv pd 100
.include bg_block.cir
* The forcing: a bench pfet from vin to the core's mirror gates, off (gate at vin) except 155..156 us.
* L=1, not 0.15: at ff, 125 C a short device's off-state leakage into pg (the amplifier's output)
* moved vbg by -15 mV before the forcing began.
Vkill kdrv 0 pwl(0 0 100u {vdd} 155u {vdd} 155.01u 0 156u 0 156.01u {vdd})
Rkill kdrv kg 1k
XMkill xbg.pg kg vin vin sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
save v(vbg)
tran 10n 176u
meas tran vbg_ramp_v find v(vbg) at=129u
meas tran vbg_repd_v find v(vbg) at=149u
let d1 = abs(vbg_ramp_v - 0.6)
let d2 = abs(vbg_repd_v - 0.6)
let vbg_v = vbg_repd_v
if d1 > d2
  let vbg_v = vbg_ramp_v
end
echo "vbg_v = $&vbg_v"
meas tran vbg_kill_v find v(vbg) at=175u
meas tran vbg_kill_min_v min v(vbg) from=155u to=156.005u
* err is vbg's distance from its final value, in parts of it; it falls through 0.01 for the last
* time where vbg enters the 1% band for good. A sentinel that the measure must overwrite.
let err = abs(v(vbg)/vbg_kill_v - 1)
let tset = -1
meas tran tset when err=0.01 fall=last from=156.005u to=175u
if tset < 156.005u
  echo "bg_start: vbg did not settle within 1% after the forced collapse: no vbg_kill_settle_us"
  quit 1
end
let vbg_kill_settle_us = (tset - 156.005u)*1e6
echo "vbg_kill_settle_us = $&vbg_kill_settle_us"
.endc
.end
