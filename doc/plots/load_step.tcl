# A load step of the rail, 0 to 2 to 0 mA with 1 us edges, as benches/load_step.sp (its first two
# steps), at tt, 1.62 V and 125 C, the row load_step_rail's worst point at tt. Writes
# build/datasheet/load_step_tt/step.dat (time, vreg, i(viref), load control).
#   tclsh doc/plots/load_step.tcl
source [file join [file dirname [info script]] common.tcl]

set body {Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 0
Vld ld 0 pwl(0 0 20u 0 21u 2 50u 2 51u 0 80u 0)
Bload vreg 0 I=1m*v(ld)*tanh(v(vreg)/0.1)
.control
save v(vreg) i(viref) v(ld)
tran 5n 80u
wrdata step.dat v(vreg) i(viref) v(ld)
meas tran vend1 find v(vreg) at=49.9u
meas tran vmin1 min v(vreg) from=20u to=50u
meas tran vend2 find v(vreg) at=79.9u
meas tran vmax2 max v(vreg) from=50u to=80u
let rise = 100*(vend1-vmin1)/vend1
let fall = 100*(vmax2-vend2)/vend2
echo "rail_rise_pct = $&rise"
echo "rail_fall_pct = $&fall"
.endc}
start load_step_tt [deck "ALNRAILREF datasheet: load step, tt, 1.62 V, 125 C" tt $body 1.62 125]
wait_all
