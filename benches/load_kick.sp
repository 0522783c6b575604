ALNRAILREF load_kick: the rail at 2 mA after two load releases, held for 1 us and for 5 us (limit cycles)
* Whole macro from one supply through 0.5 ohm, trim code 128, the rail loaded by the same sink as in
* the other benches, set to 2 mA (1 V for 1 mA). The supply ramps from 0 to {vdd} in 10 us, so the
* run needs no operating point. The load then drops to 0 and returns, with 100 ns edges:
*   at 30 us for 1 us (back at 31.2 us), at 40 us for 5 us (back at 45.1 us); the run ends at 60 us.
* At heavy load and cold the slew boost's large-signal gain grows with p1's gm, and a kick like
* these once left the rail in a 17 MHz cycle of about +-0.2 V in 19 of 60 mismatch samples
* (2 mA, -40 C, 1.98 V; the fast loop block note, and the failure notes, entry 28).
* Printed: kick_swing_mv, the larger peak-to-peak swing of vreg over the two windows that start
* 4.8 us and 6.9 us after the load's return (36 to 39.9 us, 52 to 60 us): a settled rail reads
* under a millivolt there, a cycle hundreds.
.include harness.cir
.param vdd=1.8 vdig=1.8 code=128
Vsrc vsup 0 pwl(0 0 10u {vdd})
Vpd pd_drv 0 0
Vld ld 0 pwl(0 2 30u 2 30.1u 0 31.1u 0 31.2u 2 40u 2 40.1u 0 45u 0 45.1u 2)
Bload vreg 0 I=1m*v(ld)*tanh(v(vreg)/0.1)

.control
save v(vreg)
tran 2n 60u 0 5n
meas tran mid_hi max v(vreg) from=36u to=39.9u
meas tran mid_lo min v(vreg) from=36u to=39.9u
meas tran end_hi max v(vreg) from=52u to=60u
meas tran end_lo min v(vreg) from=52u to=60u
let kick_swing_mv = 1000*(mid_hi - mid_lo)
let late = 1000*(end_hi - end_lo)
if late > kick_swing_mv
  let kick_swing_mv = late
end
echo "kick_swing_mv = $&kick_swing_mv"
.endc
.end
