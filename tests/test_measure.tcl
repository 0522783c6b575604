# Known answers, worst-of picks in both orders and bad inputs for benches/measure.tcl: the settling
# time, the worst-of pick, the drift and the trim code's choice, wrdata files, the log's checks and
# the runner of the whole macro, with a stand-in for ngspice (the loop gain's measurements are
# tested in tests/test_loop.tcl, the trim bench's in tests/test_trim.tcl).
#
#   tclsh tests/test_measure.tcl        (tests/run.py runs it)

package require tcltest 2
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]
set tmp [file join [tcltest::temporaryDirectory] test_measure.[pid]]
file mkdir $tmp
source [file join $here common.tcl]

# Samples every STEP seconds from 0 to STOP of the expression BODY in t.
proc sampled {step count body} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr $body]
    }
    list $times $values
}

test settle-1 {a rise 1.35 (1 - exp(-(t - t0)/tau)) settles to 1% in tau ln 100, to 2% in tau ln 50} -body {
    lassign [sampled 10e-9 3001 {$t < 2e-6 ? 0.0 : 1.35 * (1 - exp(-($t - 2e-6) / 1e-6))}] times values
    list [near [expr {[measure::settle_time $times $values 2e-6 30e-6 0.01] / 1e-6}] [expr {log(100)}] 0.02] \
        [near [expr {[measure::settle_time $times $values 2e-6 30e-6 0.02] / 1e-6}] [expr {log(50)}] 0.02]
} -result {1 1}

test settle-2 {a fall from above, 15u (1 + 0.5 exp(-t/2u)), settles to 2% in 2 us ln 25} -body {
    lassign [sampled 10e-9 2001 {15e-6 * (1 + 0.5 * exp(-$t / 2e-6))}] times values
    near [expr {[measure::settle_time $times $values 0 20e-6 0.02] / 2e-6}] [expr {log(25)}] 0.02
} -result 1

test settle-3 {a signal already settled at the start settles in 0} -body {
    lassign [sampled 10e-9 1001 {1.35}] times values
    measure::settle_time $times $values 0 10e-6 0.01
} -result 0.0

test settle-4 {a signal still moving at the window's end, a run that ends early, a zero final value, unequal lists fail} -body {
    lassign [sampled 10e-9 1001 {$t * 1e5}] times ramp
    lassign [sampled 10e-9 101 {1.0}] short ones
    lassign [sampled 10e-9 1001 {0.0}] times2 zeros
    list [catch {measure::settle_time $times $ramp 0 10e-6 0.01} a] [string match "still outside*" $a] \
        [catch {measure::settle_time $short $ones 0 10e-6 0.01} b] [string match "the run ends at*" $b] \
        [catch {measure::settle_time $times2 $zeros 0 10e-6 0.01} c] [string match "*has no width" $c] \
        [catch {measure::settle_time $times [lrange $ramp 1 end] 0 10e-6 0.01}]
} -result {1 1 1 1 1 1 1}

test worst-1 {the value furthest from zero keeps its sign, in either order} -body {
    list [measure::worst_by_magnitude {-6.0 4.5}] [measure::worst_by_magnitude {4.5 -6.0}] \
        [measure::worst_by_magnitude {7.0 -2.0}] [measure::worst_by_magnitude {-2.0 7.0}]
} -result {-6.0 -6.0 7.0 7.0}

test worst-2 {no values, or one not finite, fails} -body {
    list [catch {measure::worst_by_magnitude {}}] [catch {measure::worst_by_magnitude {1.0 nan}}] \
        [catch {measure::worst_by_magnitude {1.0 abc}}]
} -result {1 1 1}

# --- Drift and the trim code's choice --------------------------------------------------------

test drift-1 {the worst drift in percent keeps its sign, in either order} -body {
    lmap {currents reference} {
        {15.45 14.1} 15.0
        {14.1 15.45} 15.0
        {16.05 14.7} 15.0
        {14.7 16.05} 15.0
        {15.45e-6 14.1e-6 15e-6} 15e-6
        {17 14} 15
    } {
        format %.9f [measure::drift_pct $currents $reference]
    }
} -result {-6.000000000 -6.000000000 7.000000000 7.000000000 -6.000000000 13.333333333}

test drift-2 {no currents, a zero or garbled reference, or a current not a number fails} -body {
    lmap {currents reference} {{} 15.0 {15.0} 0 {15.0} 0.0 {15.0} nan {15.0} abc {15.0 abc} 15.0 {15.0 inf} 15.0} {
        list [catch {measure::drift_pct $currents $reference} message] $::errorCode
    }
} -result {{1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE}}

test closest-1 {the code closest to the target, above or below it, in either order} -body {
    list [measure::closest_code {130 15.03e-6 131 15.05e-6 129 14.99e-6} 15e-6] \
        [measure::closest_code {129 14.9e-6 130 15.02e-6} 15e-6] \
        [measure::closest_code {130 15.02e-6 129 14.9e-6} 15e-6] \
        [measure::closest_code {140 14.97e-6 141 15.05e-6} 15e-6] \
        [measure::closest_code {141 15.05e-6 140 14.97e-6} 15e-6] \
        [measure::closest_code {140 14.9e-6 141 15.2e-6} 15e-6]
} -result {129 130 130 140 140 140}

test closest-2 {of two codes equally close, the lower, in either order} -body {
    list [measure::closest_code {141 16 140 14} 15] [measure::closest_code {140 14 141 16} 15]
} -result {140 140}

test closest-3 {no codes, a code not an integer or a current not a number fails} -body {
    lmap currents {{} {x 15e-6} {140.5 15e-6} {140 nan} {140 abc}} {
        list [catch {measure::closest_code $currents 15e-6} message] $::errorCode
    }
} -result {{1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE}}

# --- wrdata files ----------------------------------------------------------------------------

test read-1 {rows of numbers, blank lines and spaces round them left out} -body {
    lmap row [measure::read_columns [write_file two.dat " 1e-6 2.5 \n\n 2e-6 -3.5e+00\n"] 2] {
        lmap value $row {format %g $value}
    }
} -result {{1e-06 2.5} {2e-06 -3.5}}

test read-2 {a garbled line, a wrong count of columns, an empty or a missing file fails} -body {
    list [catch {measure::read_columns [write_file word.dat "1 2\n3 x\n"] 2} a] [string match "*:2: not a number: x" $a] \
        [catch {measure::read_columns [write_file three.dat "1 2 3\n"] 2} b] [string match "*:1: 3 columns, expected 2" $b] \
        [catch {measure::read_columns [write_file cut.dat "1 2\n3\n"] 2} c] [string match "*:2: 1 columns, expected 2" $c] \
        [catch {measure::read_columns [write_file empty.dat ""] 2} d] [string match "*holds no data" $d] \
        [catch {measure::read_columns [write_file nan.dat "1 nan\n"] 2} e] [string match "*not a number: nan" $e] \
        [catch {measure::read_columns [file join $tmp nothing.dat] 2} f] [string match "can't read*" $f]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# --- The log ---------------------------------------------------------------------------------

test log-1 {ngspice's errors are found and clean logs pass} -body {
    list [measure::ngspice_errors "Circuit: * x\nDoing analysis at TEMP = 27\nError: no such vector v(a)\ntran simulation(s) aborted\n"] \
        [measure::ngspice_errors "Circuit: * x\nNo. of Data Rows : 81\nerror_pct = 1\nErrors = 0\n"] \
        [llength [measure::ngspice_errors "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"]] \
        [llength [measure::ngspice_errors "Fatal error: out of memory\n"]]
} -result {{{Error: no such vector v(a)} {tran simulation(s) aborted}} {} 1 1}

test log-2 {every operating point's vbg is read and must be the running state, 0.57 to 0.63 V} -body {
    list [measure::running_vbg "Circuit: x\nvbg_op_v = 5.99690e-01\nnoise\nvbg_op_v = 0.6012\n"] \
        [lmap bad {0.115 0.3 0.5699 0.6301 0.64 -0.6 1.2} {
            expr {[catch {measure::running_vbg "vbg_op_v = 0.6\nvbg_op_v = $bad\n"}]
                  && [catch {measure::running_vbg "vbg_op_v = $bad\nvbg_op_v = 0.6\n"}]}
        }]
} -result {{0.59969 0.6012} {1 1 1 1 1 1 1}}

test log-3 {a log with no vbg, or a vbg not a number, fails} -body {
    lmap text {"" "vreg = 1.35\n" "vbg_op_v = nan(x)\n" "vbg_op_v = \n" "vbg_op_v = 0x1\n"} {
        list [catch {measure::running_vbg $text}] $::errorCode
    }
} -result {{1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE} {1 MEASURE}}

# --- The runner of the whole macro, with a stand-in for ngspice --------------------------------

# Runs measure::run_macro in a fresh folder with a stand-in that prints LOG and exits with CODE;
# returns {folder result}, or fails as the runner does.
proc fake_macro {log {code 0}} {
    set dir [file join $::tmp macro[incr ::runs]]
    file mkdir $dir
    set fake [write_file fake$::runs.tcl [string map [list @LOG@ $log @CODE@ $code] {
        set handle [open [lindex $argv 0] r]
        if {![string match "* title\n*\n.end\n" [read $handle]]} { exit 9 }
        close $handle
        puts -nonewline {@LOG@}
        exit @CODE@
    }]]
    set ::env(SIGNOFF_HEADER) [write_file header.spice "* header\n"]
    set measure::ngspice [list [info nameofexecutable] $fake]
    try {
        list $dir [measure::run_macro $dir deck title "* netlist\nXa a b cell" "\n.control\nop\n.endc\n"]
    } finally {
        set measure::ngspice {ngspice -b}
    }
}

test macro-1 {the deck: title, netlist, the macro, the header last, the control block; the log comes back} -body {
    lassign [fake_macro "Circuit: title\nvbg_op_v = 0.6\n"] dir text
    list [read_file [file join $dir deck.sp]] $text [read_file [file join $dir deck.log]]
} -result [list "* title\n* netlist\nXa a b cell\n.include $root/benches/static.cir\n.include $tmp/header.spice\n\n.control\nop\n.endc\n\n.end\n" \
    "Circuit: title\nvbg_op_v = 0.6\n" "Circuit: title\nvbg_op_v = 0.6\n"]

test macro-2 {an exit code, an error line, a simulator that is not there, no header: each fails} -body {
    list [catch {fake_macro "vbg_op_v = 0.6\n" 1} a] [string match "ngspice failed: exit code 1; see *deck.log" $a] \
        [catch {fake_macro "vbg_op_v = 0.6\nError: no such vector v(x)\n"} b] [string match "ngspice failed: Error: no such vector v(x); see *" $b] \
        [catch {fake_macro "doAnalyses: TRAN:  Timestep too small\n"} c] [string match "ngspice failed: doAnalyses: TRAN:  Timestep too small; see *" $c] \
        [catch {
            set measure::ngspice [file join $tmp no_such_simulator]
            try { measure::run_macro $tmp deck title "" "" } finally { set measure::ngspice {ngspice -b} }
        } d] [string match "ngspice failed: *" $d] $::errorCode \
        [catch {
            unset ::env(SIGNOFF_HEADER)
            measure::run_macro $tmp deck title "" ""
        } e] $e
} -result {1 1 1 1 1 1 1 1 MEASURE 1 {SIGNOFF_HEADER is not set: signoff runs this script}}

test kit-1 {the kit's files at ss with res and cap high: parameters, models, corner and rescap, in order} -body {
    set files [measure::kit_files ss high high]
    list [llength $files] [file tail [lindex $files 0]] [file tail [lindex $files 1]] \
        [file tail [lindex $files 9]] [file tail [lindex $files end-1]] [file tail [lindex $files end]]
} -result {13 parameters_fet_ss.spice parameters_res_high.spice ss.spice res_high__cap_high.spice res_high__cap_high__lin.spice}

test kit-2 {tt with nom takes the typical rescap files; an unknown process or no PDK_ROOT fails} -body {
    set typ [file tail [lindex [measure::kit_files tt nom nom] end]]
    set bad [catch {measure::kit_files nokit nom nom}]
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set none [catch {measure::kit_files tt nom nom}]
    set ::env(PDK_ROOT) $saved
    list $typ $bad $none
} -result {res_typical__cap_typical__lin.spice 1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $tmp
exit [expr {$failed > 0}]
