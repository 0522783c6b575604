# The rail's supply rejection against frequency: the whole macro's .ac from the supply, as
# benches/reg.sp runs it (trim code 128, the rail loaded by a sink of iload), at the three locked
# corners (their own vdd and temperature) and at 0 and 2 mA. Writes
# build/datasheet/psrr_CORNER_ILOAD/psrr.dat (frequency, vreg/vin in dB) and prints the transfer at
# 10 Hz and 1 MHz of each run.
#   tclsh doc/plots/psrr.tcl
source [file join [file dirname [info script]] common.tcl]

set runs {}
foreach c {tt ss_cold ff_hot} {
  foreach il {0 0.002} {
    set body "Vsrc vsup 0 dc {vdd} ac 1
Vpd pd_drv 0 0
Bload vreg 0 I=$il*tanh(v(vreg)/0.1)
.control
ac dec 20 10 10meg
let psrr = db(v(vreg)/v(vin))
meas ac psrr_dc_db find psrr at=10
meas ac psrr_1mhz_db find psrr at=1e6
wrdata psrr.dat psrr
.endc"
    start psrr_${c}_$il [deck "ALNRAILREF datasheet: PSRR against frequency, $c, $il A" $c $body]
    lappend runs psrr_${c}_$il
  }
}
wait_all
foreach r $runs {
  set fh [open [file join [datadir $r] run.log]]
  set log [read $fh]
  close $fh
  foreach name {psrr_dc_db psrr_1mhz_db} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v]} { puts "$r: no $name"; exit 1 }
    puts "$r $name = $v"
  }
}
