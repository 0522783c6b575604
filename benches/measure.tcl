# Measurements that the ALNRAILREF run scripts (benches/loop.tcl, trim.tcl, wake_post.tcl) make
# from ngspice's output, and the one runner of the whole macro that the command benches share
# (benches/static.cir driving the leaf blocks).
#
#   source benches/measure.tcl
#
# Each procedure takes plain numbers and throws {MEASURE} with a message where its input can't
# give an answer: a missing or garbled file, a loop with no unity-gain crossing, an operating point
# off the bandgap's running state. A measurement that can't be made is never returned as a figure.
# A complex number is a list {re im}.

namespace eval measure {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The bandgap's running state: every operating point's vbg must lie in it.
    variable vbg_running {0.57 0.63}
    # The simulator, as a command prefix; the deck's path is appended.
    variable ngspice {ngspice -b}
    variable rad_to_deg [expr {180.0 / acos(-1.0)}]
}

proc measure::fail {message} {
    return -level 2 -code error -errorcode MEASURE $message
}

# A decimal number as ngspice writes it (no hex, no octal, no nan): its double, or fail.
proc measure::number {word what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
            || [scan $word %g value] != 1} {
        fail "$what: not a number: [string range $word 0 59]"
    }
    if {![finite $value]} {
        fail "$what: not a finite number: $word"
    }
    return $value
}

proc measure::finite {x} {
    if {![string is double -strict $x]} {
        return 0
    }
    if {[catch {expr {abs($x) <= 1.7976931348623157e308}} ok]} {
        return 0
    }
    return $ok
}

# --- Complex arithmetic on {re im}, with the operations in the order of Python's complex type
# (its division is Smith's, scaled by the larger part of the divisor).

proc measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc measure::cneg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    if {abs($br) >= abs($bi)} {
        if {$br == 0} {
            fail "complex division by zero"
        }
        set ratio [expr {$bi / $br}]
        set denom [expr {$br + $bi * $ratio}]
        return [list [expr {($ar + $ai * $ratio) / $denom}] [expr {($ai - $ar * $ratio) / $denom}]]
    }
    set ratio [expr {$br / $bi}]
    set denom [expr {$br * $ratio + $bi}]
    return [list [expr {($ar * $ratio + $ai) / $denom}] [expr {($ai * $ratio - $ar) / $denom}]]
}

proc measure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# The phase in degrees, -180 to 180.
proc measure::cphase_deg {a} {
    variable rad_to_deg
    expr {atan2([lindex $a 1], [lindex $a 0]) * $rad_to_deg}
}

# Round half to even, as Python's round().
proc measure::round_even {x} {
    set r [expr {round($x)}]
    if {abs($x - floor($x) - 0.5) == 0 && $r % 2} {
        set r [expr {$r - ($x > 0 ? 1 : -1)}]
    }
    return $r
}

# Rows of COUNT numbers from ngspice's `wrdata` file. Every line that is not blank must parse.
proc measure::read_columns {path count} {
    if {[catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
    } error]} {
        fail "can't read $path: $error"
    }
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != $count} {
            fail "$path:$number: [llength $words] columns, expected $count"
        }
        set row {}
        foreach word $words {
            lappend row [number $word "$path:$number"]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path holds no data"
    }
    return $rows
}

# The kit's model files for a process (tt ss ff) and a res and cap pairing (nom low high), in the
# order that sign-off's header loads them; a missing file fails.
proc measure::kit_files {process res cap} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set rescap [dict get {nom typical low low high high} $res]
    set capcap [dict get {nom typical low low high high} $cap]
    set files {}
    foreach f [list parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global \
                   models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend files [file join $combined continuous $f.spice]
    }
    lappend files [file join $combined corners $process.spice] \
        [file join $combined corners $process specialized_cells.spice] \
        [file join $combined rescap res_${rescap}__cap_$capcap.spice] \
        [file join $combined rescap res_${rescap}__cap_${capcap}__lin.spice]
    foreach f $files {
        if {![file readable $f]} { fail "missing kit file $f" }
    }
    return $files
}

# Seconds from START until VALUES (sampled at TIMES) stays within TOLERANCE (a fraction) of its
# final value: the mean over the last TAIL seconds before END. The signal must be inside the band
# over that tail; a signal still moving there has no settling time. The crossing back into the
# band after the last sample outside it is found by linear interpolation.
proc measure::settle_time {times values start end tolerance {tail 0.2e-6}} {
    if {[llength $times] != [llength $values]} {
        fail "[llength $times] times against [llength $values] values"
    }
    set window {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $end} {
            lappend window [list $t $v]
        }
    }
    if {[llength $window] < 3} {
        fail "fewer than three samples between [format %g $start] and [format %g $end] s"
    }
    if {[lindex $window end 0] < $end - $tail / 2.0} {
        fail "the run ends at [format %g [lindex $window end 0]] s, before the window's end [format %g $end] s"
    }
    set sum 0.0
    set last {}
    foreach pair $window {
        if {[lindex $pair 0] >= $end - $tail} {
            lappend last [lindex $pair 1]
            set sum [expr {$sum + [lindex $pair 1]}]
        }
    }
    if {![llength $last]} {
        fail "no sample in the last [format %g [expr {$tail * 1e6}]] us before [format %g $end] s"
    }
    set final [expr {$sum / [llength $last]}]
    set band [expr {abs($final) * $tolerance}]
    if {$band == 0} {
        fail "the final value is 0, so a relative band has no width"
    }
    foreach v $last {
        if {abs($v - $final) > $band} {
            fail "still outside +-[format %g [expr {$tolerance * 100}]]% of [format %.4g $final] in the last [format %g [expr {$tail * 1e6}]] us"
        }
    }
    set index -1
    for {set i 0} {$i < [llength $window]} {incr i} {
        if {abs([lindex $window $i 1] - $final) > $band} {
            set index $i
        }
    }
    if {$index < 0} {
        return 0.0
    }
    lassign [lindex $window $index] t0 v0
    lassign [lindex $window [expr {$index + 1}]] t1 v1
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set t_in [expr {$v0 != $v1 ? $t0 + ($t1 - $t0) * ($v0 - $edge) / double($v0 - $v1) : $t1}]
    return [expr {$t_in - $start}]
}

# The value furthest from zero, sign kept: the worst error or drift of a set.
proc measure::worst_by_magnitude {values} {
    if {![llength $values]} {
        fail "no values to pick the worst of"
    }
    set worst [lindex $values 0]
    foreach v $values {
        if {![finite $v]} {
            fail "a value is not finite: $v"
        }
        if {abs($v) > abs($worst)} {
            set worst $v
        }
    }
    return $worst
}

# The worst drift of CURRENTS from the REFERENCE current, in percent of it, sign kept.
proc measure::drift_pct {currents reference} {
    if {![finite $reference] || $reference == 0} {
        fail "the reference current is zero or not finite: $reference"
    }
    set drifts {}
    foreach current $currents {
        if {![finite $current]} {
            fail "a current is not finite: $current"
        }
        lappend drifts [expr {($current - $reference) / double($reference) * 100}]
    }
    return [worst_by_magnitude $drifts]
}

# The trim code whose current lies closest to TARGET, from a dict {code current}; of two codes
# equally close, the lower.
proc measure::closest_code {currents target} {
    if {![dict size $currents]} {
        fail "no codes were measured"
    }
    if {![finite $target]} {
        fail "the target is not finite: $target"
    }
    set best ""
    dict for {code current} $currents {
        if {![string is entier -strict $code]} {
            fail "a trim code is not an integer: $code"
        }
        if {![finite $current]} {
            fail "code $code: its current is not finite: $current"
        }
    }
    foreach code [lsort -integer [dict keys $currents]] {
        set distance [expr {abs([dict get $currents $code] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Loop gain T from Tian's two-injection break (Middlebrook's general formula).
#
# Run 1 injects a series voltage between the driver side d and the load side l of the break:
# vd1 and vl1 are the two sides' voltages. Run 2 injects a unit current into the load side with
# the series source at 0: ip2 is the current through the series source from d to l.
# Tv = -vd1/vl1, Ti = -ip2/(1 + ip2), T = (Tv Ti - 1)/(Tv + Ti + 2), written so that a break at a
# gate (no current into the load side, 1 + ip2 = 0) divides by nothing.
proc measure::tian_loop_gain {vd1 vl1 ip2} {
    if {[lindex $vl1 0] == 0 && [lindex $vl1 1] == 0} {
        fail "the load side of the break did not move under voltage injection"
    }
    set tv [cneg [cdiv $vd1 $vl1]]
    # (-tv ip2 - 1 - ip2) / (tv (1 + ip2) + 2 + ip2)
    set num [csub [csub [cmul [cneg $tv] $ip2] {1.0 0.0}] $ip2]
    set den [cadd [cadd [cmul $tv [cadd {1.0 0.0} $ip2]] {2.0 0.0}] $ip2]
    return [cdiv $num $den]
}

# {phase margin in degrees, unity-gain frequency in Hz} of a loop gain T(f), a list of {re im}.
#
# T is positive and real at low frequency for negative feedback. Where |T| falls through 1 more
# than once, the worst (smallest) margin is returned with its frequency. The phase is unwrapped
# from the lowest frequency, so a lag beyond 180 degrees gives a negative margin.
proc measure::phase_margin {freqs gains} {
    set n [llength $freqs]
    if {$n != [llength $gains] || $n < 2} {
        fail "the loop gain needs at least two frequencies, one gain each"
    }
    foreach f $freqs {
        if {![finite $f]} {
            fail "a frequency is not a finite number: $f"
        }
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            fail "frequencies must rise"
        }
    }
    foreach gain $gains {
        if {[llength $gain] != 2 || ![finite [lindex $gain 0]] || ![finite [lindex $gain 1]]} {
            fail "the loop gain holds a value that is not finite"
        }
    }
    set phases {}
    set last {}
    foreach gain $gains {
        set angle [cphase_deg $gain]
        if {$last ne ""} {
            set angle [expr {$angle + 360 * [round_even [expr {($last - $angle) / 360.0}]]}]
        }
        lappend phases $angle
        set last $angle
    }
    set f0 [lindex $freqs 0]
    set a0 [cabs [lindex $gains 0]]
    if {abs([lindex $phases 0]) > 90} {
        fail "the loop gain's phase at [format %g $f0] Hz is [format %.0f [lindex $phases 0]] deg: not negative feedback"
    }
    if {$a0 <= 1} {
        fail "the loop gain is [format %.3g $a0] at [format %g $f0] Hz: no unity-gain crossing"
    }
    set found {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [cabs [lindex $gains $i]]
        set b [cabs [lindex $gains [expr {$i + 1}]]]
        if {$a >= 1 && 1 > $b} {
            set share [expr {log($a) / (log($a) - log($b))}]
            set fa [lindex $freqs $i]
            set fb [lindex $freqs [expr {$i + 1}]]
            set f [expr {exp(log($fa) + $share * (log($fb) - log($fa)))}]
            set pa [lindex $phases $i]
            set pb [lindex $phases [expr {$i + 1}]]
            set phase [expr {$pa + $share * ($pb - $pa)}]
            lappend found [list [expr {180 + $phase}] $f]
        }
    }
    if {![llength $found]} {
        fail "|T| is still [format %.3g [cabs [lindex $gains end]]] at [format %g [lindex $freqs end]] Hz: no unity-gain crossing in the sweep"
    }
    # The smallest margin; of equal margins, the lowest frequency.
    lassign [lindex [lsort -real -index 0 [lsort -real -index 1 $found]] 0] pm f
    if {$pm < -180 || $pm > 180} {
        # The phase jumped by more than half a turn between two points (a sharp resonance), so the
        # unwrapped margin is ambiguous: no figure rather than a wrong one.
        fail "the unwrapped margin at [format %.4g $f] Hz is [format %.0f $pm] deg: the phase turned past a full circle"
    }
    return [list $pm $f]
}

# The bandgap's vbg at each operating point that a log reports ("vbg_op_v = X" lines).
#
# Every one must lie in the running state, 0.57 to 0.63 V: an operating point that landed in the
# bandgap's zero-current state (or anywhere else) gives no figure, so the bench fails. A log
# with no such line, or with a line that is not a number, fails too.
proc measure::running_vbg {text} {
    variable vbg_running
    lassign $vbg_running low high
    set found [regexp -all -line -inline {^vbg_op_v[ \t]*=[ \t]*(\S+)[ \t]*$} $text]
    if {![llength $found]} {
        fail "the log reports no operating point's vbg (vbg_op_v)"
    }
    set values {}
    foreach {line word} $found {
        if {[catch {number $word vbg_op_v} value]} {
            fail "vbg_op_v is not a number: [string range $word 0 39]"
        }
        if {$value < $low || $value > $high} {
            fail "an operating point has vbg = [format %.4g $value] V, outside $low..$high V: not the bandgap's running state"
        }
        lappend values $value
    }
    return $values
}

# The lines of an ngspice log that make its results worthless.
proc measure::ngspice_errors {text} {
    set errors {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\M} $line] || [regexp {Timestep too small|simulation\(s\) aborted} $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# Run the whole macro (benches/static.cir) on the given leaf netlist, with a control block.
#
# For the command benches: the deck is FOLDER/STEM.sp, its log STEM.log, run in FOLDER. The corner's
# header ($SIGNOFF_HEADER) comes last, so that its parameters win over static.cir's defaults.
# Returns the log's text; an ngspice error or exit code fails.
proc measure::run_macro {folder stem title netlist control} {
    variable root
    if {![info exists ::env(SIGNOFF_HEADER)]} {
        fail "SIGNOFF_HEADER is not set: signoff runs this script"
    }
    set text "* $title\n$netlist\n.include $root/benches/static.cir\n"
    append text ".include $::env(SIGNOFF_HEADER)\n$control\n.end\n"
    run_deck $folder $stem $text
}

# Write the deck TEXT to FOLDER/STEM.sp and run ngspice on it in FOLDER, its output in STEM.log and
# its error stream in STEM.err (apart, so that ngspice's notes do not break the lines of the output).
# Returns the log's text, then the error stream's; an ngspice error or exit code fails.
proc measure::run_deck {folder stem text} {
    variable ngspice
    set deck [file join $folder $stem.sp]
    set log [file join $folder $stem.log]
    set err [file join $folder $stem.err]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    set here [pwd]
    cd $folder
    set code 0
    try {
        exec {*}$ngspice $deck > $log 2> $err
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        set code "killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set code $message
    } finally {
        cd $here
    }
    set text ""
    foreach path [list $log $err] {
        if {[catch {
            set handle [open $path r]
            append text [read $handle]
            close $handle
        } error]} {
            fail "can't read the log $path: $error"
        }
    }
    set errors [ngspice_errors $text]
    if {$code ne "0" || [llength $errors]} {
        if {![llength $errors]} {
            set errors [list "exit code $code"]
        }
        fail "ngspice failed: [lindex $errors 0]; see $log"
    }
    return $text
}
