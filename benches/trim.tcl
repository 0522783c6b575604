#!/usr/bin/env tclsh
# Trim of the reference current, then its drift over temperature and supply.
#
#   tclsh benches/trim.tcl
#
# A command bench: signoff runs it once for each corner and sample, in the project's root, with
# $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. One ngspice run (so one mismatch sample) of
# the whole macro, driven as benches/static.cir drives it, at the header's temperature and supply
# (27 C, 1.8 V for the trim rows):
# 1. a successive approximation over the 8-bit code finds the largest code whose iref is at most
#    15 uA (iref rises with the code);
# 2. that code and the next are each simulated at every pair of -40, 27, 125 C and 1.62, 1.8,
#    1.98 V.
# Every operating point's vbg must be the bandgap's running state (measure::running_vbg), or the
# bench fails. Of the two codes, the one whose current at 27 C and 1.8 V lies closer to 15 uA is
# chosen; it prints trim_code, iref_ua (that current) and drift_pct (the worst drift of that code's
# current over the nine points, sign kept, in percent of iref_ua). A failed simulation, an
# operating point off the running state, or a point missing or garbled in the log exits 1.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    # The target current, as the deck writes it.
    variable target 1.5e-05
    variable temps {-40 27 125}
    variable supplies {1.62 1.8 1.98}
    # The point whose current is the trimmed iref.
    variable trim_point {27 1.8}

    variable control {
.control
* The code and the step are control variables, since each op makes a new plot of vectors.
set code = 0
set bit = 128
repeat 8
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code = $trial
  reset
  op
  let vbgop = v(xdut.vbg)
  echo "vbg_op_v = $&vbgop"
  let itrial = i(viref)
  echo "sar $trial $&itrial"
  if itrial <= @TARGET@
    set code = "$trial"
  end
  let half = $bit / 2
  set bit = "$&half"
end
let next = $code + 1
if next > 255
  let next = 255
end
set code_hi = "$&next"
@POINTS@
.endc
}

    variable point {alterparam code = $@WHICH@
alterparam vdd = @VDD@
reset
option temp = @TEMP@
op
let vbgop = v(xdut.vbg)
echo "vbg_op_v = $&vbgop"
let ipoint = i(viref)
echo "point @WHICH@ $@WHICH@ @TEMP@ @VDD@ $&ipoint"
}
}

# Both codes at each temperature and supply (27 C and 1.8 V among them), as control text.
proc trim::points {} {
    variable temps
    variable supplies
    variable point
    set text ""
    foreach which {code code_hi} {
        foreach temp $temps {
            foreach vdd $supplies {
                append text [string map [list @WHICH@ $which @TEMP@ $temp @VDD@ $vdd] $point]
            }
        }
    }
    return $text
}

# The deck's control block: the search, then the points.
proc trim::control {} {
    variable control
    variable target
    string map [list @TARGET@ $target @POINTS@ [points]] $control
}

# The key of a point in a code's table: {temp vdd} as doubles, so that 27 and 27.0 are one point.
proc trim::key {temp vdd} {
    list [expr {double($temp)}] [expr {double($vdd)}]
}

# A dict {code {{temp vdd} current ...}} from the log's "point" lines; the search's lines are only
# logged. Fails when there is no point, a field is not a number or a code not an integer, or a code
# lacks one of the nine points.
proc trim::parse {text} {
    variable temps
    variable supplies
    set found [dict create]
    foreach {line which code temp vdd current} [regexp -all -line -inline \
            {^point (code|code_hi) (\S+) (\S+) (\S+) (\S+)[ \t]*$} $text] {
        set value [measure::number $code "point $which: the code"]
        if {$value != floor($value) || $value < 0 || $value > 255} {
            measure::fail "point $which: the code $code is not an integer from 0 to 255"
        }
        set code [expr {int($value)}]
        set temp [measure::number $temp "point $which $code: the temperature"]
        set vdd [measure::number $vdd "point $which $code: the supply"]
        set current [measure::number $current "point $which $code $temp $vdd: the current"]
        dict set found $code [key $temp $vdd] $current
    }
    if {![dict size $found]} {
        measure::fail "ngspice printed no trim point"
    }
    set want [expr {[llength $temps] * [llength $supplies]}]
    dict for {code table} $found {
        if {[dict size $table] != $want} {
            measure::fail "code $code: [dict size $table] of the $want points"
        }
        foreach temp $temps {
            foreach vdd $supplies {
                if {![dict exists $table [key $temp $vdd]]} {
                    measure::fail "code $code: no point at $temp C, $vdd V"
                }
            }
        }
    }
    return $found
}

# {code current drift_pct} of the code whose current at 27 C and 1.8 V lies closest to the target.
proc trim::choose {found} {
    variable target
    variable trim_point
    set at_trim [dict create]
    dict for {code table} $found {
        dict set at_trim $code [dict get $table [key {*}$trim_point]]
    }
    set code [measure::closest_code $at_trim $target]
    set current [dict get $at_trim $code]
    list $code $current [measure::drift_pct [dict values [dict get $found $code]] $current]
}

# The bench's work: the run, its checks, and {code current drift_pct}.
proc trim::run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} {
            measure::fail "$name is not set: signoff runs this script"
        }
    }
    if {[catch {open $::env(SIGNOFF_NETLIST) r} handle]} {
        measure::fail "can't read the netlist: $handle"
    }
    set netlist [read $handle]
    close $handle
    set log [measure::run_macro $::env(SIGNOFF_DIR) trim "trim search and drift of iref" $netlist [control]]
    measure::running_vbg $log
    choose [parse $log]
}

proc trim::main {} {
    lassign [run] code current drift
    puts "trim_code = $code"
    puts "iref_ua = [format %.5g [expr {$current * 1e6}]]"
    puts "drift_pct = [format %.4g $drift]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        trim::main
    } trap MEASURE {message} {
        puts stderr "trim.tcl: $message"
        exit 1
    }
}
