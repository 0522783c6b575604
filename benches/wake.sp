ALNRAILREF wake: rail and reference current after power-down is released, three times in one run
* Supply at {vdd} through 0.5 ohm; pd driven at vdig through 100 ohm with 10 ns edges.
* Release 1 at 2 us, after a long power-down (the run starts powered down).
* Release 2 at 18 us, after a 1 us power-down.
* Release 3 at 36.5 us: pd was high from 33 us, released at 34 us, re-asserted 1.5 us into that
* start and held for 1 us.
* Each window lasts 15 us. benches/wake_post.tcl reads wake.dat and prints, for each release, the
* time for vreg to stay within 1% and iref within 2% of their final values, and under the locked
* names t_rail_us and t_iref_us the longest of the three [R2.3].
.include harness.cir
.param vdd=1.8 vdig=1.8 code=128 iload=0
Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 pwl(0 {vdig} 2u {vdig} 2.01u 0 17u 0 17.01u {vdig} 18u {vdig} 18.01u 0
+ 33u 0 33.01u {vdig} 34u {vdig} 34.01u 0 35.5u 0 35.51u {vdig} 36.5u {vdig} 36.51u 0)
Bload vreg 0 I={iload}*tanh(v(vreg)/0.1)
.control
save v(vreg) i(viref)
tran 5n 51.5u
wrdata wake.dat v(vreg) i(viref)
.endc
.end
