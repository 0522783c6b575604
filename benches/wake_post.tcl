#!/usr/bin/env tclsh
# After benches/wake.sp: settling times of the rail (1%) and the reference current (2%).
#
#   tclsh benches/wake_post.tcl
#
# The wake bench's post script: signoff runs it after each run of the deck, in the project's root,
# with $SIGNOFF_DIR. It reads $SIGNOFF_DIR/wake.dat (time, vreg, time, i(viref)) and prints, for
# each release of pd, its own figures, then under the locked names the longest of them. A release
# whose signal has not settled by the end of its window, or a missing or garbled file, fails the
# run (exit 1).

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval wake {
    # {name release end_of_window} in seconds, as benches/wake.sp drives pd.
    variable releases {{long 2e-6 17e-6} {short 18e-6 33e-6} {abort 36.5e-6 51.5e-6}}
    # The settling bands, a fraction of the final value.
    variable rail_band 0.01
    variable iref_band 0.02
}

# The figures of wake.dat at PATH, in microseconds, as a list {name value ...} in print order:
# each release's t_rail_NAME_us and t_iref_NAME_us, then t_rail_us and t_iref_us, the longest.
proc wake::figures {path} {
    variable releases
    variable rail_band
    variable iref_band
    set times {}
    set vreg {}
    set iref {}
    foreach row [measure::read_columns $path 4] {
        lappend times [lindex $row 0]
        lappend vreg [lindex $row 1]
        lappend iref [lindex $row 3]
    }
    set figures {}
    set rail {}
    set current {}
    foreach release $releases {
        lassign $release name start end
        lappend rail [expr {[measure::settle_time $times $vreg $start $end $rail_band] * 1e6}]
        lappend current [expr {[measure::settle_time $times $iref $start $end $iref_band] * 1e6}]
        lappend figures t_rail_${name}_us [lindex $rail end] t_iref_${name}_us [lindex $current end]
    }
    lappend figures t_rail_us [tcl::mathfunc::max {*}$rail] t_iref_us [tcl::mathfunc::max {*}$current]
    return $figures
}

proc wake::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        measure::fail "SIGNOFF_DIR is not set: signoff runs this script"
    }
    foreach {name value} [figures [file join $::env(SIGNOFF_DIR) wake.dat]] {
        puts "$name = [format %.4g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        wake::main
    } trap MEASURE {message} {
        puts stderr "wake_post.tcl: $message"
        exit 1
    }
}
