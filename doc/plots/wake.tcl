# The wake of the rail and of iref after a long power-down: benches/wake.sp's first release (pd
# driven at vdig through 100 ohm, 10 ns edges, released at 2 us), trim code 128, the rail loaded by
# 2 mA, at tt and ss_cold (their own vdd and temperature). Writes build/datasheet/wake_CORNER/wake.dat
# (time, vreg, i(viref)) and prints t_rail (within 1 %) and t_iref (within 2 %) from the release.
#   tclsh doc/plots/wake.tcl
source [file join [file dirname [info script]] common.tcl]

foreach c {tt ss_cold} {
  set body {Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 pwl(0 {vdig} 2u {vdig} 2.01u 0)
Bload vreg 0 I=0.002*tanh(v(vreg)/0.1)
.control
save v(vreg) i(viref)
tran 5n 17u
wrdata wake.dat v(vreg) i(viref)
.endc}
  start wake_$c [deck "ALNRAILREF datasheet: wake of rail and iref, $c, 2 mA" $c $body]
}
wait_all

# Settling time from the release at 2 us: the last time outside the band around the final value.
foreach c {tt ss_cold} {
  set fh [open [file join [datadir wake_$c] wake.dat]]
  set t {}; set v {}; set i {}
  foreach line [split [read $fh] \n] {
    if {[llength $line] < 4} continue
    lappend t [lindex $line 0]; lappend v [lindex $line 1]; lappend i [expr {abs([lindex $line 3])}]
  }
  close $fh
  foreach name {rail iref} vec [list $v $i] tol {0.01 0.02} {
    set fin [lindex $vec end]
    set last 2e-6
    foreach tt $t x $vec { if {abs($x - $fin) > $tol * abs($fin)} { set last $tt } }
    puts [format "wake_%s t_%s = %.3f us (final %.6g)" $c $name [expr {($last - 2e-6) * 1e6}] $fin]
  }
}
