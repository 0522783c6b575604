# Runs one of the comparator's design decks at one of the locked corners.
#
#   tclsh benches/blocks/cmp_run.tcl DECK CORNER      (after `make netlists`, from the project's root)
#
# DECK is op, mc, delay, kick or pd (benches/blocks/cmp_DECK.sp); CORNER is tt, ss_cold or ff_hot,
# as the locked limits define them (process, resistors and capacitors, temperature, vin). The deck
# is a plain ngspice deck with no model line: this script writes build/blocks/cmp/DECK_CORNER/run.sp
# with the kit's continuous model files for the corner in sign-off's order, .temp, the parameters
# vdd and vdig, the comparator's netlist (build/xschem/cmp.spice) and the deck's lines (its .end
# dropped), runs ngspice in that folder (run.log) and prints the deck's figures (its lines
# `name = value`). A deck that holds the line `* mismatch: on` runs with the kit's mismatch switch
# on (MC_MM_SWITCH=1); its samples are seeded in the deck. Exits 1 when ngspice fails, prints no
# figure, or a figure reads FAILED.

source [file join [file dirname [file dirname [file normalize [info script]]]] measure.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# corner: process, res, cap, temp, vin
set corners {
    tt      {tt nom nom 27 1.8}
    ss_cold {ss high high -40 1.62}
    ff_hot  {ff low low 125 1.98}
}


if {[llength $argv] != 2 || ![dict exists $corners [lindex $argv 1]]} {
    puts stderr "usage: tclsh benches/blocks/cmp_run.tcl DECK tt|ss_cold|ff_hot"
    exit 2
}
lassign $argv deck corner
lassign [dict get $corners $corner] process res cap temp vdd
set deckfile [file join $root benches blocks cmp_$deck.sp]
set netlist [file join $root build xschem cmp.spice]
foreach f [list $deckfile $netlist] {
    if {![file readable $f]} { puts stderr "missing $f (make netlists?)"; exit 2 }
}

set f [open $deckfile r]
set body [split [read $f] "\n"]
close $f
set mismatch [expr {[lsearch -regexp $body {^\*\s*mismatch:\s*on}] >= 0}]

set lines [list "* comparator design deck cmp_$deck.sp at $corner: $process, res $res, cap $cap, $temp C, vin $vdd V" \
    "* written by benches/blocks/cmp_run.tcl" \
    ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
foreach k [measure::kit_files $process $res $cap] { lappend lines ".include $k" }
lappend lines ".temp $temp" ".param vdd=$vdd vdig=$vdd" ".include $netlist"
set first 1
foreach line $body {
    if {$first} { lappend lines "* deck: $line"; set first 0; continue }
    if {[regexp -nocase {^\s*\.lib\s} $line]} { puts stderr "$deckfile: a .lib line; the models come from this script"; exit 2 }
    if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
    lappend lines $line
}
lappend lines ".end"

set dir [file join $root build blocks cmp ${deck}_$corner]
file delete -force $dir
file mkdir $dir
set f [open [file join $dir run.sp] w]
puts $f [join $lines "\n"]
close $f
set f [open [file join $dir .spiceinit] w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $f

set start [clock milliseconds]
set failed [catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"} err]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set f [open [file join $dir run.log] r]
set log [read $f]
close $f

set figures [regexp -all -inline -line {^[a-z][a-z0-9_]* = .*$} $log]
puts "cmp_$deck at $corner ($process, res $res, cap $cap, $temp C, vin $vdd V): [format %.1f $seconds] s, [file join $dir run.log]"
foreach line $figures { puts "  $line" }
set fallback [regexp -all {Transient op started} $log]
if {$fallback} { puts "  note: $fallback operating point(s) through ngspice's transient fallback" }
if {$failed} { puts "ngspice failed: $err"; exit 1 }
if {![llength $figures]} { puts "no figure in the log"; exit 1 }
if {[lsearch -regexp $figures {FAILED}] >= 0} { exit 1 }
