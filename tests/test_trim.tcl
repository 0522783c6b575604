# Known answers and bad inputs for the trim bench (benches/trim.tcl): its control block, its
# reading of ngspice's "point" lines, its choice of code and drift, and the whole run with a
# stand-in for ngspice, in the script's process and as signoff starts it.
#
#   tclsh tests/test_trim.tcl        (tests/run.py runs it)

package require tcltest 2
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches trim.tcl]
set tmp [file join [tcltest::temporaryDirectory] test_trim.[pid]]
file mkdir $tmp
source [file join $here common.tcl]

# The nine "point" lines of one code, as the deck echoes them: AT_TRIM at 27 C 1.8 V, scaled by
# the dict SCALE elsewhere ({temp factor} when BY is temp, {vdd factor} when it is vdd), each with
# its operating point's vbg before it.
proc points {which code at_trim by scale} {
    set text ""
    foreach temp {-40 27 125} {
        foreach vdd {1.62 1.8 1.98} {
            set factor [dict get $scale [set $by]]
            append text "vbg_op_v = 6.001230e-01\n"
            append text "point $which $code $temp $vdd [format %.6e [expr {$at_trim * $factor}]]\n"
        }
    }
    return $text
}

# The search's lines: eight trials, each with its vbg, as the deck echoes them.
proc search {} {
    set text "Circuit: * trim search and drift of iref\n"
    foreach trial {128 192 160 144 136 140 142 141} current {12.8e-6 19.2e-6 16.0e-6 15.4e-6 14.6e-6 14.973e-6 15.2e-6 15.05e-6} {
        append text "vbg_op_v = 5.99870e-01\nsar $trial [format %.6e $current]\n"
    }
    return $text
}

set by_temp {-40 1.03 27 1.0 125 0.94}
set by_vdd {1.62 0.99 1.8 1.0 1.98 1.08}
# A whole log: code 140 (14.973 uA, -6 % at 125 C) and code 141 (15.05 uA).
set good_log "[search][points code 140 14.973e-6 temp $by_temp][points code_hi 141 15.05e-6 temp $by_temp]"

# --- The control block -----------------------------------------------------------------------

test deck-1 {the points ask for both codes at every temperature and supply: 18 operating points} -body {
    set deck [trim::points]
    list [regexp -all {\nop\n} "\n$deck"] [regexp -all {option temp = -40\n} $deck] \
        [regexp -all {alterparam vdd = 1.98\n} $deck] [regexp -all {alterparam code = \$code_hi\n} $deck] \
        [regexp -all {echo "point code \$code 27 1.8 \$&ipoint"} $deck]
} -result {18 6 6 9 1}

test deck-2 {one point's text, whole} -body {
    lindex [regexp -inline {alterparam code = \$code_hi\nalterparam vdd = 1.62\n[^@]*?ipoint"\n} [trim::points]] 0
} -result {alterparam code = $code_hi
alterparam vdd = 1.62
reset
option temp = -40
op
let vbgop = v(xdut.vbg)
echo "vbg_op_v = $&vbgop"
let ipoint = i(viref)
echo "point code_hi $code_hi -40 1.62 $&ipoint"
}

test deck-3 {the search: eight halvings from 128, against 15 uA, then the next code up to 255} -body {
    set control [trim::control]
    list [string range $control 0 9] [regexp -all {\n  op\n} $control] \
        [regexp {\nset bit = 128\nrepeat 8\n} $control] [regexp {\n  if itrial <= 1.5e-05\n    set code = "\$trial"\n} $control] \
        [regexp {\nif next > 255\n  let next = 255\nend\nset code_hi = "\$&next"\nalterparam code = \$code\n} $control] \
        [string range $control end-6 end]
} -result [list "\n.control\n" 1 1 1 1 "\n.endc\n"]

# --- Reading the points and choosing the code ------------------------------------------------

test choose-1 {the code closer to 15 uA, below it, and its drift: -6 % at 125 C} -body {
    lassign [trim::choose [trim::parse $good_log]] code current drift
    list $code [near $current 14.973e-6 1e-15] [near $drift -6.0 1e-3]
} -result {140 1 1}

test choose-2 {in either order, the higher code when it is closer, and a drift of +8 % at 1.98 V} -body {
    lassign [trim::choose [trim::parse "[points code_hi 141 15.01e-6 vdd $by_vdd][points code 140 14.90e-6 vdd $by_vdd]"]] code current drift
    list $code [near $current 15.01e-6 1e-15] [near $drift 8.0 1e-3]
} -result {141 1 1}

test choose-3 {the lower code when the higher is closer in the other direction: sign matters} -body {
    list [lindex [trim::choose [trim::parse "[points code 140 14.99e-6 vdd $by_vdd][points code_hi 141 15.02e-6 vdd $by_vdd]"]] 0] \
        [lindex [trim::choose [trim::parse "[points code 140 14.97e-6 vdd $by_vdd][points code_hi 141 15.02e-6 vdd $by_vdd]"]] 0]
} -result {140 141}

test choose-4 {code 255 twice (the next code is clamped) gives one code of nine points} -body {
    lassign [trim::choose [trim::parse "[points code 255 14.2e-6 temp $by_temp][points code_hi 255 14.2e-6 temp $by_temp]"]] code current drift
    list $code [near $current 14.2e-6 1e-15] [near $drift -6.0 1e-3]
} -result {255 1 1}

test parse-1 {a code's points are keyed by temperature and supply; the search's lines are left out} -body {
    set found [trim::parse $good_log]
    list [dict keys $found] [dict size [dict get $found 140]] [format %.6e [dict get $found 141 {125.0 1.98}]]
} -result {{140 141} 9 1.414700e-05}

test parse-2 {missing points, no point, or a point off the grid fails} -body {
    set lines [split [points code 140 15e-6 temp $by_temp] "\n"]
    set shifted [string map {"point code 140 27 1.62" "point code 140 28 1.62"} [points code 140 15e-6 temp $by_temp]]
    list [catch {trim::parse [join [lrange $lines 0 9] "\n"]} a] $a \
        [catch {trim::parse [search]} b] $b \
        [catch {trim::parse "[points code 140 15e-6 temp $by_temp][join [lrange [split [points code_hi 141 15e-6 temp $by_temp] \n] 0 end-3] \n]"} c] $c \
        [catch {trim::parse $shifted} d] $d
} -result {1 {code 140: 5 of the 9 points} 1 {ngspice printed no trim point} 1 {code 141: 8 of the 9 points} 1 {code 140: no point at 27 C, 1.62 V}}

test parse-3 {a current, a temperature or a code that is not a number, or a code off 0..255, fails} -body {
    lmap {from to} {
        "1.497000e-05\n" "x\n"
        "1.497000e-05\n" "nan\n"
        "point code 140 27 1.8" "point code 140 27C 1.8"
        "point code 140 27 1.8" "point code 1.4e2x 27 1.8"
        "point code 140 27 1.8" "point code 140.5 27 1.8"
        "point code 140 27 1.8" "point code 256 27 1.8"
    } {
        set text [string map [list $from $to] [points code 140 14.97e-6 temp $::by_temp]]
        list [expr {$text ne [points code 140 14.97e-6 temp $::by_temp]}] [catch {trim::parse $text}] $::errorCode
    }
} -result {{1 1 MEASURE} {1 1 MEASURE} {1 1 MEASURE} {1 1 MEASURE} {1 1 MEASURE} {1 1 MEASURE}}

# --- The whole run, with a stand-in for ngspice ------------------------------------------------

# A stand-in for ngspice: it checks that it was given a deck that ends in .end, prints LOG and
# exits with CODE.
proc fake {log {code 0}} {
    set n [incr ::fakes]
    set logfile [write_file prepared$n.log $log]
    write_file fake$n.tcl [string map [list @LOG@ $logfile @CODE@ $code] {
        set handle [open [lindex $argv end] r]
        set deck [read $handle]
        close $handle
        if {![string match "*\n.end\n" $deck]} { exit 9 }
        set handle [open {@LOG@} r]
        puts -nonewline [read $handle]
        close $handle
        exit @CODE@
    }]
}

# trim::run in a fresh folder with the stand-in; {folder {code current drift}}, or it fails.
proc fake_run {log {code 0}} {
    set dir [file join $::tmp run[incr ::runs]]
    file mkdir $dir
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_NETLIST) [write_file netlist.spice "* leaf blocks\n.subckt idac a b\n.ends\n"]
    set ::env(SIGNOFF_HEADER) [write_file header.spice "* header\n"]
    set measure::ngspice [list [info nameofexecutable] [fake $log $code]]
    try {
        list $dir [trim::run]
    } finally {
        set measure::ngspice {ngspice -b}
    }
}

test run-1 {the whole run: the deck holds the netlist, the macro, the header and the control block} -body {
    lassign [fake_run $good_log] dir result
    lassign $result code current drift
    set deck [read_file [file join $dir trim.sp]]
    list $code [near $current 14.973e-6 1e-15] [near $drift -6.0 1e-3] \
        [expr {$deck eq "* trim search and drift of iref\n* leaf blocks\n.subckt idac a b\n.ends\n\n.include $root/benches/static.cir\n.include $tmp/header.spice\n[trim::control]\n.end\n"}] \
        [expr {[read_file [file join $dir trim.log]] eq $good_log}]
} -result {140 1 1 1 1}

test run-2 {an exit code, an ngspice error, vbg off its running state, a log cut short: each fails} -body {
    set cut [string range $good_log 0 [string first "point code_hi 141 125" $good_log]-1]
    list [catch {fake_run $good_log 1} a] [string match "ngspice failed: exit code 1; see *trim.log" $a] \
        [catch {fake_run "${good_log}Error: no such vector viref\n"} b] [string match "ngspice failed: Error: no such vector viref; see *" $b] \
        [catch {fake_run "[string map {"vbg_op_v = 5.99870e-01\nsar 160" "vbg_op_v = 1.15000e-01\nsar 160"} $good_log]"} c] \
            [string match "*vbg = 0.115 V*not the bandgap's running state" $c] \
        [catch {fake_run $cut} d] $d \
        [catch {fake_run [string map {"sar 128 " "vbg_op_v = garbled\nsar 128 "} $good_log]} e] [string match "vbg_op_v is not a number*" $e]
} -result {1 1 1 1 1 1 1 {code 141: 6 of the 9 points} 1 1}

test run-3 {no netlist, or signoff's variables not set, fails} -body {
    set ::env(SIGNOFF_NETLIST) [file join $tmp no_such_netlist.spice]
    set ::env(SIGNOFF_DIR) $tmp
    set ::env(SIGNOFF_HEADER) [file join $tmp header.spice]
    list [catch {trim::run} a] [string match "can't read the netlist:*" $a] \
        [catch {unset ::env(SIGNOFF_DIR); trim::run} b] $b
} -result {1 1 1 {SIGNOFF_DIR is not set: signoff runs this script}}

# The script as signoff starts it, with an ngspice on PATH that prints a prepared log:
# {exit_code stdout stderr}.
proc cli {log {code 0}} {
    set bin [file join $::tmp bin]
    file mkdir $bin
    set ngspice [write_file bin/ngspice "#!/bin/sh\nexec '[info nameofexecutable]' '[fake $log $code]' \"\$@\"\n"]
    file attributes $ngspice -permissions 0755
    set dir [file join $::tmp cli[incr ::runs]]
    file mkdir $dir
    set env [list SIGNOFF_DIR=$dir SIGNOFF_NETLIST=[write_file netlist.spice "* leaf blocks\n"] \
                 SIGNOFF_HEADER=[write_file header.spice "* header\n"] PATH=$bin:$::env(PATH)]
    set status 0
    set out [file join $dir stdout]
    set err [file join $dir stderr]
    try {
        exec env {*}$env [info nameofexecutable] [file join $::root benches trim.tcl] >$out 2>$err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trim [read_file $out]] [string trim [read_file $err]]
}

test cli-1 {the figures as signoff reads them, and exit 0} -body {
    cli $good_log
} -result [list 0 "trim_code = 140\niref_ua = 14.973\ndrift_pct = -6" ""]

test cli-2 {a log with an ngspice error, an exit code or a log cut short exits 1 with the reason} -body {
    set cut [string range $good_log 0 [string first "point code 140 27 1.8" $good_log]-1]
    lmap {log code} [list "${good_log}Error: no such vector viref\n" 0 $good_log 134 $cut 0] {
        lassign [cli $log $code] status out message
        list $status $out [regsub {; see .*} $message {}]
    }
} -result {{1 {} {trim.tcl: ngspice failed: Error: no such vector viref}} {1 {} {trim.tcl: ngspice failed: exit code 134}} {1 {} {trim.tcl: code 140: 4 of the 9 points}}}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $tmp
exit [expr {$failed > 0}]
