#!/usr/bin/env tclsh
# The trim search's logic (rtl/trimsearch.sv) in its self-checking bench around the real-number
# model (benches/logic_bench.sv: the model's idac on a model of the iref pin, with the user's sink,
# the consumer's diode and a comparator), under Verilator.
#
#   tclsh benches/logic_bench.tcl
#
# A command bench with no corners (the logic is judged at one corner; its timing corners are the
# flow's): signoff runs it once, in the project's root, with $SIGNOFF_DIR its run folder (else
# build/logic_bench). It builds the bench with Verilator in FOLDER/obj, runs SEARCHES searches from
# a fixed seed over the resistor spread, the temperature ends, the user's current spread, the
# comparator's offset and the pin's start, a third of them with a pd pulse in mid-search, and
# judges each search's line:
# - its code is more than one LSB from the code whose current is nearest the user's sink;
# - it never ended, or ended other than 2 + WAKE_CLOCKS + 8 SETTLE_CLOCKS clocks after its last
#   release (srch rising or pd falling): a pd pulse that did not restart it, or a count that slipped;
# - done or tcode was not 0 at some model step while srch was 0 or pd was 1;
# - done or the code did not stay put while srch stayed 1.
# It prints, as "name = number": failures (the searches that fail any of these), searches,
# pd_pulses, codes_exact (the nearest code found), code_off_by_one, code_off_more (more than one
# LSB), worst_code_error_lsb, late_or_early, reset_errors (searches with any), not_held.
# A failed build or run, or a missing or garbled line, exits 1.

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable seed 20261225
    variable searches 200
    # The Verilator command, as a prefix.
    variable verilator {verilator}
    variable out stdout
}

proc logic_bench::fail {message} {
    return -level 2 -code error -errorcode LOGIC_BENCH $message
}

# A decimal number as the bench prints it, or fail.
proc logic_bench::number {word what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
            || [scan $word %g value] != 1} {
        fail "$what: not a number: [string range $word 0 59]"
    }
    return $value
}

# A whole number within LOW..HIGH, or fail.
proc logic_bench::whole {word what low high} {
    if {![regexp {^[-+]?[0-9]+$} $word] || [scan $word %d value] != 1} {
        fail "$what: not a whole number: [string range $word 0 59]"
    }
    if {$value < $low || $value > $high} {
        fail "$what: $value is outside $low..$high"
    }
    return $value
}

# The bench's output read: a dict with header {wake settle tclk_ns} and records, a list of dicts
# (k i0 temp isink threshold v0 pd_at pd_len code best done_clocks reset_errors held), one for
# each search 0..EXPECTED-1 in order. Lines that start with "- " (Verilator's notes) are skipped;
# any other line that is not a header, a search or the end fails, as do a missing header or end,
# a search out of order and a count other than EXPECTED.
proc logic_bench::parse {text expected} {
    set header {}
    set records {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {- *} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            bench {
                if {$header ne {} || [llength $words] != 4} {
                    fail "a second or garbled header: $line"
                }
                lassign $words - wake settle tclk
                set header [dict create wake [whole $wake "WAKE_CLOCKS" 1 1000000] \
                    settle [whole $settle "SETTLE_CLOCKS" 1 1000000] \
                    tclk_ns [number $tclk "the clock period"]]
            }
            search {
                if {$header eq {} || $ended} {
                    fail "a search outside the header and the end: $line"
                }
                if {[llength $words] != 14} {
                    fail "a search line with [expr {[llength $words] - 1}] fields, not 13: $line"
                }
                lassign $words - k i0 temp isink threshold v0 pd_at pd_len code best done_clocks \
                    reset_errors held
                set k [whole $k "search number" 0 1000000]
                if {$k != [llength $records]} {
                    fail "search $k out of order (expected [llength $records])"
                }
                lappend records [dict create k $k i0 [number $i0 "I0"] \
                    temp [number $temp "temperature"] isink [number $isink "sink"] \
                    threshold [number $threshold "threshold"] v0 [number $v0 "pin start"] \
                    pd_at [number $pd_at "pd pulse"] pd_len [number $pd_len "pd length"] \
                    code [whole $code "code" 0 255] best [whole $best "best code" 0 255] \
                    done_clocks [number $done_clocks "clocks to done"] \
                    reset_errors [whole $reset_errors "reset errors" 0 1000000000] \
                    held [whole $held "held" 0 1]]
            }
            end {
                if {$header eq {} || $ended || [llength $words] != 2} {
                    fail "a garbled or misplaced end: $line"
                }
                set ended 1
                set count [whole [lindex $words 1] "the end's count" 0 1000000]
                if {$count != [llength $records]} {
                    fail "the end counts $count searches, the output holds [llength $records]"
                }
            }
            default {
                fail "not a line of the bench: [string range $line 0 79]"
            }
        }
    }
    if {$header eq {}} {
        fail "no header line"
    }
    if {!$ended} {
        fail "no end line: the run stopped early"
    }
    if {[llength $records] != $expected} {
        fail "[llength $records] searches, not $expected"
    }
    dict create header $header records $records
}

# The figures of a parsed output, as a dict in print order.
proc logic_bench::judge {parsed} {
    set header [dict get $parsed header]
    # The release synchroniser's two clocks, the wake and eight bits: done comes this many clocks
    # after the last release, less the release's phase within a clock.
    set whole_search [expr {2 + [dict get $header wake] + 8 * [dict get $header settle]}]
    set failures 0
    set pulses 0
    set exact 0
    set off_one 0
    set off_more 0
    set worst 0
    set timing 0
    set reset 0
    set not_held 0
    foreach record [dict get $parsed records] {
        set error [expr {abs([dict get $record code] - [dict get $record best])}]
        set clocks [dict get $record done_clocks]
        set bad 0
        if {[dict get $record pd_at] >= 0} {
            incr pulses
        }
        if {$error > $worst} {
            set worst $error
        }
        if {$error == 0} {
            incr exact
        } elseif {$error == 1} {
            incr off_one
        } else {
            incr off_more
            set bad 1
        }
        if {$clocks <= $whole_search - 1 || $clocks > $whole_search} {
            incr timing
            set bad 1
        }
        if {[dict get $record reset_errors] > 0} {
            incr reset
            set bad 1
        }
        if {![dict get $record held]} {
            incr not_held
            set bad 1
        }
        incr failures $bad
    }
    dict create failures $failures searches [llength [dict get $parsed records]] \
        pd_pulses $pulses codes_exact $exact code_off_by_one $off_one code_off_more $off_more \
        worst_code_error_lsb $worst late_or_early $timing reset_errors $reset not_held $not_held
}

# Build the bench in FOLDER/obj and run it: returns its output.
proc logic_bench::run_bench {folder} {
    variable root
    variable verilator
    variable seed
    variable searches
    set obj [file join $folder obj]
    set log [file join $folder verilator.log]
    if {[catch {
        exec {*}$verilator --binary --build-jobs 1 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
            --top-module tb_logic_bench -Mdir $obj -o Vtb_logic_bench \
            [file join $root rtl trimsearch.sv] [file join $root model alnrailref.sv] \
            [file join $root benches logic_bench.sv] >& $log
    } message]} {
        fail "the bench's build failed ($message); see $log"
    }
    set binary [file join $obj Vtb_logic_bench]
    if {![file executable $binary]} {
        fail "the build made no $binary; see $log"
    }
    if {[catch {exec $binary +seed=$seed +searches=$searches 2>@1} text]} {
        fail "the bench's run failed: [string range $text 0 400]"
    }
    set handle [open [file join $folder bench.log] w]
    puts -nonewline $handle $text
    close $handle
    return $text
}

proc logic_bench::main {} {
    variable root
    variable searches
    variable out
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic_bench]
    }
    file mkdir $folder
    set figures [judge [parse [run_bench $folder] $searches]]
    dict for {name value} $figures {
        puts $out "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
