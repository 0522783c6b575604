#!/usr/bin/env tclsh
# Loop gain of one feedback loop of the whole macro, by Tian's two-injection break.
#
#   tclsh benches/loop.tcl CELL INSTANCE NET SELECTOR ?SELECTOR ...?
#
#   CELL      the .subckt that holds the loop node (a leaf block, or the flat extracted core)
#   INSTANCE  that cell's instance path in the deck (xdut.xcore.xslow; xdut.xcore once it is flat)
#   NET       the loop node inside CELL
#   SELECTOR  one argument "MODEL PIN ?PIN=NET ...?": the devices of CELL whose model is MODEL
#             (the model or subcircuit name of an M or X line, whole; a library's prefix such as
#             the kit's sky130_fd_pr__ may be left out) and whose terminals d g s b are on every
#             net named; PIN of each is moved off NET. Drain and source are the two ends of one channel, and an extractor
#             may write them either way round in each finger, so a device also matches when the
#             conditions hold with its d and s read the other way round; then its other end is
#             the d or s that moves.
#
# A command bench: signoff runs it once for each corner and sample, in the project's root, with
# $SIGNOFF_HEADER (models, temperature, parameters), $SIGNOFF_NETLIST (the leaf blocks) and
# $SIGNOFF_DIR (this run's folder). In a copy of the netlist it moves the pin of every device that
# a selector picks out (every finger of a device drawn or extracted as several parallel devices)
# off NET onto a new node tian_l, with a 0 V series source from NET to tian_l and a shunt current
# source into tian_l: the break of the loop. It fails when a selector is garbled, picks out no
# device, picks out devices of two models or a device that another selector has moved already, or
# when a picked pin is not on NET, and it says how many devices each selector moved. The whole
# macro, as benches/static.cir drives it, is then simulated twice in .ac (voltage, then current
# injection), and it prints pm_deg and ugf_hz (and dc_gain_db). The product's netlists are not
# changed: only this run's copy.
#
# The devices are found by model and terminal nets, never by instance name (design review,
# finding R4.10), so that the same selectors hold on the extracted core, whose devices Magic
# renames (X0, X1 ...) and whose inner nets are flattened to INSTANCE_NET. On today's leaf blocks
# (signoff/alnrailref.toml):
#   loop_slow  slowamp xdut.xcore.xslow vset  "pfet_01v8_lvt g g=vset s=repl b=repl d=dr"  (MP3r)
#   loop_bias  biasblk xdut.xcore.xbias pbias "pfet_01v8_hvt g g=pbias d=vref"             (MP1b)
# Once the core is the one flat extracted cell core (instance xdut.xcore), they become:
#   loop_slow  core xdut.xcore vset  "pfet_01v8_lvt g g=vset s=xslow_repl b=xslow_repl d=xslow_dr"
#   loop_bias  core xdut.xcore pbias "pfet_01v8_hvt g g=pbias d=vref"
# In loop_bias, d=vref is what keeps slowamp's MP1r out: it is pfet_01v8_hvt with its gate on
# pbias too, but its drain is on xslow_repl. tests/test_loop.tcl holds both on a flat netlist
# (tests/cases/flat_core.spice).

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loop {
    variable pins {d 0 g 1 s 2 b 3}
    variable out stdout
    variable usage "usage: tclsh benches/loop.tcl CELL INSTANCE NET \"MODEL PIN ?PIN=NET ...?\" ?...?
e.g.   tclsh benches/loop.tcl slowamp xdut.xcore.xslow vset \"pfet_01v8_lvt g g=vset s=repl\""
}

# A selector as a dict {model M pin P when {PIN NET ...} text T}, or fail: a selector is one
# model, one pin of d g s b, and conditions PIN=NET on at most one net for each pin.
proc loop::parse_selector {text} {
    variable pins
    set words [regexp -all -inline {\S+} $text]
    set model ""
    set pin ""
    set when {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z])=([^=\s]+)$} $word -> which net]
                    || ![dict exists $pins [string tolower $which]]} {
                measure::fail "selector \"$text\": $word is not a condition PIN=NET with PIN one of d g s b"
            }
            set which [string tolower $which]
            if {[dict exists $when $which]} {
                measure::fail "selector \"$text\": two conditions on pin $which"
            }
            dict set when $which [string tolower $net]
        } elseif {$model eq ""} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $word]} {
                measure::fail "selector \"$text\": $word is not a model name"
            }
            set model [string tolower $word]
        } elseif {$pin eq ""} {
            if {![dict exists $pins [string tolower $word]]} {
                if {[regexp {^[A-Za-z_]} $word] && [string length $word] > 1} {
                    measure::fail "selector \"$text\": two models ($model, $word); a selector names one model, then one pin of d g s b"
                }
                measure::fail "selector \"$text\": $word is not a pin: use d g s b"
            }
            set pin [string tolower $word]
        } else {
            measure::fail "selector \"$text\": $word is neither a condition PIN=NET nor in its place (MODEL PIN PIN=NET ...)"
        }
    }
    if {$model eq "" || $pin eq ""} {
        measure::fail "selector \"$text\": it needs a model and a pin to move, as \"pfet_01v8_lvt g g=vset s=repl\""
    }
    return [dict create model $model pin $pin when $when text $text]
}

# Does MODEL (as written in a device line) answer to the selector's NAME? It does when it is NAME,
# or NAME behind a library's prefix (sky130_fd_pr__NAME): pfet_01v8 is not pfet_01v8_lvt.
proc loop::model_matches {model name} {
    set model [string tolower $model]
    set tail "__$name"
    expr {$model eq $name || [string range $model end-[expr {[string length $tail] - 1}] end] eq $tail}
}

# The positional part of a device line (M or X): {name nodes model spans}, where spans are the
# character ranges of the nodes in the line. Parameters (NAME=VALUE, with or without spaces round
# the =) and inline comments ($ or ;) end it; the last word before the first parameter is that
# parameter's name.
proc loop::device_words {line} {
    set head $line
    if {[regexp -indices {\s[$;]} $head where]} {
        set head [string range $head 0 [lindex $where 0]]
    }
    set eq [string first = $head]
    set spans [regexp -all -indices -inline {\S+} [expr {$eq >= 0 ? [string range $head 0 [expr {$eq - 1}]] : $head}]]
    if {$eq >= 0} {
        set spans [lrange $spans 0 end-1]
    }
    if {[llength $spans] < 3} {
        return {}
    }
    set words {}
    foreach span $spans {
        lappend words [string range $line {*}$span]
    }
    if {[string match -nocase m* [lindex $words 0]]} {
        # M name d g s b model ...: four terminals and the model, whatever follows.
        if {[llength $words] < 6} {
            return {}
        }
        return [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] [lrange $spans 1 4]]
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] [lrange $spans 1 end-1]]
}

# The netlist TEXT with the break inserted in .subckt CELL, and a report of what moved:
# {text {{selector count names} ...}}. Fails unless every selector picked out at least one device,
# all of one model, and every picked pin was on NET.
proc loop::break_loop {text cell net selectors} {
    variable pins
    set net [string tolower $net]
    regsub -all {\n[ \t]*\+} $text { } text
    set lines [split $text "\n"]
    # The cell's body: from its .subckt line to its own .ends, without nested definitions.
    set start -1
    set end -1
    set depth 0
    set body {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        set card ""
        set name ""
        regexp {^\s*(\.\S+)(?:\s+(\S+))?} $line -> card name
        set card [string tolower $card]
        if {$card eq ".subckt" && [string equal -nocase $name $cell]} {
            if {$start >= 0} {
                measure::fail "the netlist has two .subckt $cell"
            }
            set start $i
            set depth 1
            continue
        }
        if {$start < 0 || $end >= 0} {
            continue
        }
        if {$card eq ".subckt"} {
            incr depth
        } elseif {$card eq ".ends"} {
            incr depth -1
            if {$depth == 0} {
                set end $i
            }
        } elseif {$depth == 1} {
            lappend body $i
        }
    }
    if {$start < 0} {
        measure::fail "the netlist has no .subckt $cell"
    }
    if {$end < 0} {
        measure::fail ".subckt $cell has no .ends"
    }
    # Every selector is matched on the lines as they stand; the pins move at the end.
    set moved {}
    set picks {}
    set report {}
    foreach selector $selectors {
        set text [dict get $selector text]
        set pin [dict get $selector pin]
        set when [dict get $selector when]
        set names {}
        set models {}
        foreach i $body {
            set line [lindex $lines $i]
            if {![regexp -nocase {^\s*[mx]} $line]} {
                continue
            }
            set device [device_words $line]
            if {![llength $device]} {
                continue
            }
            lassign $device name nodes model spans
            if {![model_matches $model [dict get $selector model]]} {
                continue
            }
            if {[llength $nodes] != 4} {
                measure::fail "$name in .subckt $cell is a $model with [llength $nodes] terminals, not d g s b"
            }
            set nodes [lmap node $nodes {string tolower $node}]
            # The device as written, then with drain and source the other way round.
            set reading ""
            foreach order {{0 1 2 3} {2 1 0 3}} {
                set ok 1
                dict for {which on} $when {
                    if {[lindex $nodes [lindex $order [dict get $pins $which]]] ne $on} {
                        set ok 0
                    }
                }
                if {$ok} {
                    set reading $order
                    break
                }
            }
            if {$reading eq ""} {
                continue
            }
            set index [lindex $reading [dict get $pins $pin]]
            if {[lindex $nodes $index] ne $net} {
                measure::fail "selector \"$text\" picks out $name, whose pin $pin is on [lindex $nodes $index], not $net"
            }
            if {[dict exists $moved $i,$index]} {
                measure::fail "selector \"$text\" picks out $name's pin $pin, which \"[dict get $moved $i,$index]\" moves already"
            }
            dict set moved $i,$index $text
            lappend picks [list $i {*}[lindex $spans $index]]
            lappend names $name
            if {[string tolower $model] ni $models} {
                lappend models [string tolower $model]
            }
        }
        if {![llength $names]} {
            measure::fail "selector \"$text\" picks out no device in .subckt $cell"
        }
        if {[llength $models] > 1} {
            measure::fail "selector \"$text\" picks out devices of two models ([join $models {, }]): name one in full"
        }
        lappend report [list $text [llength $names] $names]
    }
    # Each pick replaces one terminal's characters; in a line, the later terminals go first.
    foreach pick [lsort -decreasing -integer -index 1 $picks] {
        lassign $pick i first last
        lset lines $i [string replace [lindex $lines $i] $first $last tian_l]
    }
    set probe [list "Vtian $net tian_l dc 0 ac 1" "Itian 0 tian_l dc 0 ac 0"]
    set text "[join [concat [lrange $lines 0 [expr {$end - 1}]] $probe [lrange $lines $end end]] \n]\n"
    return [list $text $report]
}

proc loop::control {instance net} {
    return "
* vbg at the first .ac's own operating point (no separate op, which would solve it once more): a
* diode keeps its junction voltage in its state, and keepopinfo holds that after the .ac. The probe
* is reverse-biased, is=1e-30 A, no capacitance: it loads vbg with the solver's gmin alone.
Dp_vbg 0 xdut.vbg dprobe
.model dprobe d (is=1e-30 cjo=0)
.control
set keepopinfo
ac dec 40 1 10g
* Its vbg must be the bandgap's running state (measure::running_vbg).
let vbgop = -@dp_vbg\[vd\]
echo \"vbg_op_v = \$&vbgop\"
* The series source holds the driver side 1 V (ac) above the load side, so vd1 = vl1 + 1; NET
* itself may be a port of the cell, whose node has the name of the net outside.
let vl1 = v($instance.tian_l)
let vd1 = vl1 + 1
alter @i.$instance.itian\[acmag\] = 1
alter @v.$instance.vtian\[acmag\] = 0
ac dec 40 1 10g
let ip2 = v.$instance.vtian#branch
let vd1r = real(ac1.vd1)
let vd1i = imag(ac1.vd1)
let vl1r = real(ac1.vl1)
let vl1i = imag(ac1.vl1)
let ip2r = real(ip2)
let ip2i = imag(ip2)
wrdata loop.dat vd1r vd1i vl1r vl1i ip2r ip2i
.endc
"
}

# {freqs gains} from loop.dat. wrdata writes the frequency before each vector:
# f re(vd1) f im(vd1) f re(vl1) f im(vl1) f re(ip2) f im(ip2); every f of a row must agree.
proc loop::read_loop_gain {path} {
    set freqs {}
    set gains {}
    foreach row [measure::read_columns $path 12] {
        set f [lindex $row 0]
        foreach k {0 2 4 6 8 10} {
            if {abs([lindex $row $k] - $f) > 1e-6 * $f} {
                measure::fail "$path: the vectors' frequencies disagree"
            }
        }
        set vd1 [list [lindex $row 1] [lindex $row 3]]
        set vl1 [list [lindex $row 5] [lindex $row 7]]
        set ip2 [list [lindex $row 9] [lindex $row 11]]
        lappend freqs $f
        lappend gains [measure::tian_loop_gain $vd1 $vl1 $ip2]
    }
    return [list $freqs $gains]
}

# The bench's work for ARGV (CELL INSTANCE NET SELECTOR ...): the break, the two runs, and
# {pm_deg ugf_hz dc_gain_db}. What each selector moved goes to the channel loop::out.
proc loop::run {argv} {
    variable out
    lassign $argv cell instance net
    set selectors {}
    foreach text [lrange $argv 3 end] {
        lappend selectors [parse_selector $text]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} {
            measure::fail "$name is not set: signoff runs this script"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    if {[catch {open $::env(SIGNOFF_NETLIST) r} handle]} {
        measure::fail "can't read the netlist: $handle"
    }
    set text [read $handle]
    close $handle
    lassign [break_loop $text $cell $net $selectors] netlist report
    foreach entry $report {
        lassign $entry selector count names
        puts $out "loop.tcl: break at $net in $cell: \"$selector\" moved $count device[expr {$count == 1 ? {} : {s}}] ([join $names {, }])"
    }
    set log [measure::run_macro $folder loop "loop gain of $cell ($instance), break at $net" $netlist [control $instance $net]]
    measure::running_vbg $log
    lassign [read_loop_gain [file join $folder loop.dat]] freqs gains
    lassign [measure::phase_margin $freqs $gains] pm ugf
    return [list $pm $ugf [expr {20 * log10([measure::cabs [lindex $gains 0]])}]]
}

proc loop::main {argv} {
    variable usage
    if {[llength $argv] < 4} {
        puts stderr $usage
        exit 2
    }
    lassign [run $argv] pm ugf dc
    puts "pm_deg = [format %.4g $pm]"
    puts "ugf_hz = [format %.4g $ugf]"
    puts "dc_gain_db = [format %.4g $dc]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        loop::main $argv
    } trap MEASURE {message} {
        puts stderr "loop.tcl: $message"
        exit 1
    }
}
