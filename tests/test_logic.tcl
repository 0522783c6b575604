# Known answers and bad inputs for the trim search's benches: the logic bench's reading and
# counting of its searches (benches/logic_bench.tcl), the reset test's reading of its runs and its
# count of unknown outputs on a logic with a register left out of reset (benches/logic_reset.tcl,
# with Icarus), and the flow script's reading of its timing and routing reports (benches/flow.tcl).
#
#   tclsh tests/test_logic.tcl        (tests/run.py runs it)

package require tcltest 2
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches logic_bench.tcl]
source [file join $root benches logic_reset.tcl]
source [file join $root benches flow.tcl]
set tmp [file join [tcltest::temporaryDirectory] test_logic.[pid]]
file mkdir $tmp
source [file join $here common.tcl]

# One search line: code, best, clocks to done, reset errors, held; a pd pulse when PD_AT >= 0.
proc line {k code best {clocks 2059.5} {reset 0} {held 1} {pd_at -1.000}} {
    format "search %d 1.486700e-05 27.0 1.500000e-05 0.2200 0.3000 %s 5.000 %d %d %s %d %d" \
        $k $pd_at $code $best $clocks $reset $held
}

# A whole output: the header (wake 10, settle 256: done 2060 clocks after the release), LINES,
# Verilator's closing notes, and the end with the count of LINES.
proc output {lines {count {}}} {
    if {$count eq {}} {
        set count [llength $lines]
    }
    set text "bench 10 256 1000.000\n"
    foreach one $lines {
        append text $one \n
    }
    append text "end $count\n- benches/logic_bench.sv:250: Verilog \$finish\n"
    append text "- S i m u l a t i o n   R e p o r t: Verilator 5.046\n"
}

# The values of NAMES in the dict F, in that order.
proc pick {f args} {
    lmap name $args {dict get $f $name}
}

proc figures {lines} {
    logic_bench::judge [logic_bench::parse [output $lines] [llength $lines]]
}

# --- The logic bench's counts ------------------------------------------------------------------

test bench-1 {searches on the nearest code, or one off either way, pass; their counts} -body {
    set f [figures [list [line 0 100 100] [line 1 101 100] [line 2 99 100 2059.9 0 1 300.0] \
        [line 3 7 7 2059.01]]]
    pick $f failures searches pd_pulses codes_exact code_off_by_one worst_code_error_lsb
} -result {0 4 1 2 2 1}

test bench-2 {two LSB off fails, in either direction, and the worst error keeps the larger} -body {
    set f [figures [list [line 0 102 100] [line 1 95 100] [line 2 100 100]]]
    list [dict get $f failures] [dict get $f code_off_more] [dict get $f worst_code_error_lsb]
} -result {2 2 5}

test bench-3 {the worst error in the other order} -body {
    set f [figures [list [line 0 95 100] [line 1 102 100]]]
    dict get $f worst_code_error_lsb
} -result 5

test bench-4 {done a clock early, a clock late, or never: each fails on its timing} -body {
    set f [figures [list [line 0 10 10 2059.0] [line 1 10 10 2060.5] [line 2 10 10 -1.000] \
        [line 3 10 10 2060.0]]]
    list [dict get $f failures] [dict get $f late_or_early]
} -result {3 3}

test bench-5 {a search that was not restarted by its pd pulse (done too soon after it) fails} -body {
    set f [figures [list [line 0 10 10 1500.2 0 1 600.0]]]
    list [dict get $f failures] [dict get $f late_or_early] [dict get $f pd_pulses]
} -result {1 1 1}

test bench-6 {outputs not 0 in reset, or not held after done: each search counted once} -body {
    set f [figures [list [line 0 10 10 2059.5 3 1] [line 1 10 10 2059.5 0 0] \
        [line 2 12 10 2059.5 1 0] [line 3 10 10]]]
    pick $f failures reset_errors not_held code_off_more
} -result {3 2 2 1}

test bench-7 {the figures in print order, failures first} -body {
    dict keys [figures [list [line 0 1 1]]]
} -result {failures searches pd_pulses codes_exact code_off_by_one code_off_more worst_code_error_lsb late_or_early reset_errors not_held}

test bench-8 {the whole-search time follows the header's counts} -body {
    set text [string map {"bench 10 256" "bench 12 100"} [output [list [line 0 5 5 813.5]]]]
    dict get [logic_bench::judge [logic_bench::parse $text 1]] failures
} -result 0

# --- The logic bench's bad inputs --------------------------------------------------------------

test bad-1 {no output at all} -body {
    logic_bench::parse "" 1
} -returnCodes error -result {no header line}

test bad-2 {a run cut short: no end line} -body {
    logic_bench::parse "bench 10 256 1000.000\n[line 0 5 5]\n" 1
} -returnCodes error -result {no end line: the run stopped early}

test bad-3 {fewer searches than asked} -body {
    logic_bench::parse [output [list [line 0 5 5]]] 2
} -returnCodes error -result {1 searches, not 2}

test bad-4 {the end's count disagrees with the lines} -body {
    logic_bench::parse [output [list [line 0 5 5]] 2] 1
} -returnCodes error -result {the end counts 2 searches, the output holds 1}

test bad-5 {a search out of order} -body {
    logic_bench::parse [output [list [line 0 5 5] [line 2 5 5]]] 2
} -returnCodes error -result {search 2 out of order (expected 1)}

test bad-6 {a garbled number} -body {
    logic_bench::parse [output [list [string map {2059.5 2059.5x} [line 0 5 5]]]] 1
} -returnCodes error -result {clocks to done: not a number: 2059.5x}

test bad-7 {a code outside 0..255} -body {
    logic_bench::parse [output [list [line 0 256 5]]] 1
} -returnCodes error -result {code: 256 is outside 0..255}

test bad-8 {a field missing} -body {
    logic_bench::parse [output [list [regsub { 1$} [line 0 5 5] ""]]] 1
} -returnCodes error -result {a search line with 12 fields, not 13: search 0 1.486700e-05 27.0 1.500000e-05 0.2200 0.3000 -1.000 5.000 5 5 2059.5 0}

test bad-9 {a stray line (an error message of the run)} -body {
    logic_bench::parse [string map {"end 1" "logic_bench: no +seed=N\nend 1"} \
        [output [list [line 0 5 5]]]] 1
} -returnCodes error -result {not a line of the bench: logic_bench: no +seed=N}

test bad-10 {a search before the header} -body {
    logic_bench::parse "[line 0 5 5]\n[output {}]" 0
} -returnCodes error -result "a search outside the header and the end: [line 0 5 5]"

test bad-11 {a failed build fails the bench} -body {
    set logic_bench::verilator [list sh -c {echo broken; exit 1} --]
    file mkdir [file join $tmp build]
    logic_bench::run_bench [file join $tmp build]
} -cleanup {
    set logic_bench::verilator verilator
} -returnCodes error -match glob -result {the bench's build failed (*}

# --- The reset test ----------------------------------------------------------------------------

test reset-1 {a run's figures} -body {
    logic_reset::parse "samples = 5223\nunknown_outputs = 4\ndone_seen = 2\nend\nx.sv:100: \$finish called at 5 (1ps)\n"
} -result {samples 5223 unknown_outputs 4 done_seen 2}

test reset-2 {a run cut short} -body {
    logic_reset::parse "samples = 5223\nunknown_outputs = 0\n"
} -returnCodes error -result {no end line: the run stopped early}

test reset-3 {a figure missing} -body {
    logic_reset::parse "samples = 5223\ndone_seen = 2\nend\n"
} -returnCodes error -result {no unknown_outputs}

test reset-4 {a garbled figure} -body {
    logic_reset::parse "samples = 5223\nunknown_outputs = x\ndone_seen = 2\nend\n"
} -returnCodes error -result {not a line of the reset test: unknown_outputs = x}

test reset-5 {a test that never saw its searches end did not run through} -body {
    logic_reset::parse "samples = 5223\nunknown_outputs = 0\ndone_seen = 1\nend\n"
} -returnCodes error -result {1 searches ended, not 2: the test did not run through}

# The logic with tcode left out of reset: its 8 bits are unknown from the start until the MSB's
# trial (2 + 10 clocks after the release), so the reset test must count them.
test reset-6 {a register left out of reset is counted, on the RTL and on the netlist} -body {
    set text [read_file [file join $root rtl trimsearch.sv]]
    set broken [string map {"      tcode <= 8'h00;\n" ""} $text]
    if {$broken eq $text} {
        error "the reset of tcode was not found in rtl/trimsearch.sv"
    }
    set logic_reset::rtl [write_file trimsearch_noreset.sv $broken]
    set env_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) [file join $tmp reset]
    set logic_reset::out [open [file join $tmp reset.out] w]
    logic_reset::main
    close $logic_reset::out
    set got [read_file [file join $tmp reset.out]]
    list [regexp {unknown_outputs_rtl = ([0-9]+)} $got -> rtl_unknown] [expr {$rtl_unknown >= 8 * 16}] \
        [regexp {unknown_outputs_netlist = ([0-9]+)} $got -> net_unknown] [expr {$net_unknown >= 8 * 16}]
} -cleanup {
    set logic_reset::rtl [file join $root rtl trimsearch.sv]
    set logic_reset::out stdout
    if {$env_dir eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $env_dir
    }
} -result {1 1 1 1}

# --- The flow script's figures -------------------------------------------------------------------

# A timing report: setup and hold slack at the three corners (ns), instances, die, antenna nets.
proc sta {sc_max sc_min sh_max sh_min f_max f_min {antenna 0}} {
    set text "OpenROAD 26Q2\n\[INFO ORD-0030\] Using 1 thread(s).\n"
    append text "slack slow_cold max $sc_max\nslack slow_cold min $sc_min\n"
    append text "slack slow_hot max $sh_max\nslack slow_hot min $sh_min\n"
    append text "slack fast max $f_max\nslack fast min $f_min\n"
    append text "instances 486\ndie 80.0 80.0\n\[INFO ANT-0002\] Found $antenna net violations.\n"
    append text "antenna_nets $antenna\n"
}
set route_json "{\n  \"detailedroute__route__drc_errors__iter:0\": 35,\n  \"detailedroute__route__drc_errors\": 2,\n  \"x\": 1\n}"

test flow-1 {the worse of setup and hold at each corner; slow is the worse of cold and hot} -body {
    set f [flow::figures [sta 797.7 0.87 797.8 0.83 799.1 0.093] $route_json]
    pick $f slack_slow_ns slack_fast_ns route_drc route_violations cells die_area_um2
} -result {0.83 0.093 2 2 486 6400.0}

test flow-2 {the slow corner's worse in the other order, and a setup slack below the hold} -body {
    set f [flow::figures [sta 0.41 0.87 797.8 0.95 -0.2 0.093] $route_json]
    pick $f slack_slow_ns slack_fast_ns
} -result {0.41 -0.2}

test flow-3 {antenna nets count as routing violations} -body {
    set f [flow::figures [sta 1 1 1 1 1 1 3] $route_json]
    pick $f route_violations antenna_nets
} -result {5 3}

test flow-4 {a corner's slack missing} -body {
    flow::figures [string map {"slack fast min 1\n" ""} [sta 1 1 1 1 1 1]] $route_json
} -returnCodes error -result {no min slack at fast in the timing report}

test flow-5 {a garbled slack} -body {
    flow::figures [sta 1 1 1 1 1 INF] $route_json
} -returnCodes error -result {slack at fast (min) is not a number: INF}

test flow-6 {the router's count missing (only its iterations)} -body {
    flow::figures [sta 1 1 1 1 1 1] "{\"detailedroute__route__drc_errors__iter:0\": 35}"
} -returnCodes error -result {no count of violations in the detailed router's metrics}

test flow-7 {no antenna count} -body {
    flow::figures [string map {"antenna_nets 0\n" ""} [sta 1 1 1 1 1 1]] $route_json
} -returnCodes error -result {no antenna in the timing report}

test flow-8 {a report that is not there} -body {
    flow::slurp [file join $tmp none.log]
} -returnCodes error -match glob -result {no */none.log}

cleanupTests
file delete -force $tmp
