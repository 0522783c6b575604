# Known answers and bad inputs for the settling time and the worst-of pick of benches/measure.tcl
# (the loop gain's measurements are tested in tests/test_loop.tcl).
#
#   tclsh tests/test_measure.tcl        (tests/run.py runs it)

package require tcltest 2
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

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

cleanupTests
