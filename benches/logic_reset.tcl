#!/usr/bin/env tclsh
# Reset test of the trim search's logic under Icarus: on the RTL (rtl/trimsearch.sv) and on its
# netlist synthesised here by Yosys onto sky130hd cells (typical Liberty, the flow's unused lpflow
# and probe cells left out), simulated with the kit's functional cell models.
#
#   tclsh benches/logic_reset.tcl
#
# A command bench with no corners: signoff runs it once, in the project's root, with $SIGNOFF_DIR
# its run folder (else build/logic_reset). The test bench (benches/logic_reset.sv) starts the logic
# with every register unknown, holds it in reset (srch 0, pd 1, the comparator's output unknown),
# releases it, runs a search, a second one with a pd pulse in its middle, and srch 0 again,
# counting the output bits that are X or Z at each sample. It prints, as "name = number":
# unknown_outputs (both runs together), unknown_outputs_rtl, unknown_outputs_netlist, samples (of
# each run) and cells (the netlist's). A failed build or run, output missing or garbled, or a
# search that never ended (so that the test did not run through) exits 1.

namespace eval logic_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl [file join $root rtl trimsearch.sv]
    variable bench [file join $root benches logic_reset.sv]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable out stdout
}

proc logic_reset::fail {message} {
    return -level 2 -code error -errorcode LOGIC_RESET $message
}

# The figures of one run's output: a dict samples, unknown_outputs, done_seen. Every line is one
# of those three as "name = whole number", Icarus's note on $finish, or the closing "end"; each
# figure comes once, before the end.
proc logic_reset::parse {text} {
    set figures [dict create]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {\$finish called at} $line]} {
            continue
        }
        if {$line eq "end"} {
            set ended 1
            continue
        }
        if {$ended} {
            fail "a line after the end: $line"
        }
        if {![regexp {^(samples|unknown_outputs|done_seen) = ([0-9]+)$} $line -> name value]} {
            fail "not a line of the reset test: [string range $line 0 79]"
        }
        if {[dict exists $figures $name]} {
            fail "$name given twice"
        }
        dict set figures $name [scan $value %d]
    }
    if {!$ended} {
        fail "no end line: the run stopped early"
    }
    foreach name {samples unknown_outputs done_seen} {
        if {![dict exists $figures $name]} {
            fail "no $name"
        }
    }
    if {[dict get $figures samples] < 1} {
        fail "no sample was taken"
    }
    # The test runs two searches to their end; fewer means it did not run through.
    if {[dict get $figures done_seen] != 2} {
        fail "[dict get $figures done_seen] searches ended, not 2: the test did not run through"
    }
    return $figures
}

# Compile SOURCES with Icarus into FOLDER/NAME.vvp and run it: returns its output.
proc logic_reset::simulate {folder name defines sources} {
    set vvp [file join $folder $name.vvp]
    set log [file join $folder $name.iverilog.log]
    if {[catch {exec iverilog -g2012 {*}$defines -o $vvp {*}$sources >& $log} message]} {
        fail "Icarus could not compile the $name test ($message); see $log"
    }
    if {[catch {exec vvp -n $vvp 2>@1} text]} {
        fail "the $name test's run failed: [string range $text 0 400]"
    }
    set handle [open [file join $folder $name.log] w]
    puts -nonewline $handle $text
    close $handle
    return $text
}

# Synthesise the RTL onto sky130hd cells into FOLDER/netlist.v; returns its cell count.
proc logic_reset::synthesise {folder} {
    variable rtl
    variable pdk
    set lib [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set netlist [file join $folder netlist.v]
    set log [file join $folder yosys.log]
    set script "read_verilog -sv $rtl; synth -top trimsearch -flatten;\
        dfflibmap -liberty $lib -dont_use *lpflow*;\
        abc -liberty $lib -dont_use *lpflow* -dont_use *probe*; opt_clean -purge;\
        hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;\
        stat; write_verilog -noattr -noexpr $netlist"
    if {[catch {exec yosys -p $script >& $log} message]} {
        fail "Yosys failed ($message); see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    # The last statistics are the mapped netlist's.
    set counts [regexp -all -inline {\m([0-9]+) +cells\M} $text]
    if {![llength $counts] || [lindex $counts end] < 1} {
        fail "Yosys reported no cells; see $log"
    }
    return [lindex $counts end]
}

proc logic_reset::main {} {
    variable root
    variable rtl
    variable bench
    variable pdk
    variable out
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic_reset]
    }
    file mkdir $folder
    set on_rtl [parse [simulate $folder rtl {} [list $rtl $bench]]]
    set cells [synthesise $folder]
    set models [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
    set on_netlist [parse [simulate $folder netlist {-DFUNCTIONAL -DUNIT_DELAY=#1} [list \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
        [file join $folder netlist.v] $bench]]]
    set rtl_unknown [dict get $on_rtl unknown_outputs]
    set netlist_unknown [dict get $on_netlist unknown_outputs]
    puts $out "unknown_outputs = [expr {$rtl_unknown + $netlist_unknown}]"
    puts $out "unknown_outputs_rtl = $rtl_unknown"
    puts $out "unknown_outputs_netlist = $netlist_unknown"
    puts $out "samples = [dict get $on_rtl samples]"
    puts $out "cells = $cells"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_reset::main} message]} {
        puts stderr "logic_reset: $message"
        exit 1
    }
}
