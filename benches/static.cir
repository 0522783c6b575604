* ALNRAILREF at its operating point, for the command benches (benches/loop.tcl, benches/trim.tcl).
* Supply at {vdd} through 0.5 ohm, running (pd low), trim code 128, rail loaded by {iload}.
.include harness.cir
.param vdd=1.8 vdig=1.8 code=128 iload=0
Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 0
Bload vreg 0 I={iload}*tanh(v(vreg)/0.1)
