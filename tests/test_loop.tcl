# Known answers and bad inputs for the loop-gain bench (benches/loop.tcl) and the measurements it
# takes from benches/measure.tcl: Tian's loop gain, the phase margin, the break on a flat extracted
# netlist (tests/cases/flat_core.spice) and on a hierarchical one, loop.dat and the log.
#
#   tclsh tests/test_loop.tcl        (tests/run.py runs it)

package require tcltest 2
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches loop.tcl]
set tmp [file join [tcltest::temporaryDirectory] test_loop.[pid]]
file mkdir $tmp
source [file join $here common.tcl]

# --- Helpers -------------------------------------------------------------------------------

proc c {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc polar {magnitude degrees} {
    set r [expr {acos(-1.0) / 180 * $degrees}]
    list [expr {$magnitude * cos($r)}] [expr {$magnitude * sin($r)}]
}

# The probe readings of a loop whose driver is -h v_l behind zd, loading zl (derived by hand).
# Run 1 (unit series voltage, d minus l): v_l = -zl/D, v_d = v_l + 1. Run 2 (unit current into l):
# the current from d to l is -zl (1 + h)/D, with D = zl (1 + h) + zd. A gate break is zl = inf.
proc tian_runs {h zd zl} {
    if {$zl eq "inf"} {
        set vl1 [measure::cneg [measure::cdiv [c 1] [measure::cadd [c 1] $h]]]
        return [list [measure::cadd $vl1 [c 1]] $vl1 [c -1]]
    }
    set d [measure::cadd [measure::cmul $zl [measure::cadd [c 1] $h]] $zd]
    set vl1 [measure::cneg [measure::cdiv $zl $d]]
    set ip2 [measure::cneg [measure::cdiv [measure::cmul $zl [measure::cadd [c 1] $h]] $d]]
    list [measure::cadd $vl1 [c 1]] $vl1 $ip2
}

# A two-pole loop a / ((1 + jf/f1)(1 + jf/f2)) at 40 points a decade from 1 Hz to 10 GHz, as the
# bench sweeps it: {freqs gains}.
proc two_pole {a f1 f2} {
    set freqs {}
    set gains {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10 ** ($k / 40.0)}]
        lappend freqs $f
        lappend gains [measure::cdiv [c $a] [measure::cmul [c 1 [expr {$f / $f1}]] [c 1 [expr {$f / $f2}]]]]
    }
    list $freqs $gains
}

# The exact crossing of that loop, by bisection: {ugf pm}.
proc exact_crossing {a f1 f2} {
    set lo 1.0
    set hi 1e10
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {$a / hypot(1, $mid / $f1) / hypot(1, $mid / $f2) > 1} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    list $lo [expr {180 - (atan($lo / $f1) + atan($lo / $f2)) * 180 / acos(-1.0)}]
}

proc selectors {args} {
    lmap text $args {loop::parse_selector $text}
}

# The break's text and report for CELL, NET and selector texts.
proc brk {text cell net args} {
    loop::break_loop $text $cell $net [selectors {*}$args]
}

# The device line of NAME in a netlist text, with its continuations joined.
proc device_line {text name} {
    regsub -all {\n[ \t]*\+} $text { } text
    foreach line [split $text "\n"] {
        if {[lindex [regexp -inline {^\S+} $line] 0] eq $name} {
            return [regsub -all {\s+} [string trim $line] { }]
        }
    }
    return ""
}

set flat [read_file [file join $here cases flat_core.spice]]
# The selectors that loop_slow and loop_bias take once the core is one flat extracted cell (the
# header of benches/loop.tcl).
set flat_slow "pfet_01v8_lvt g g=vset s=xslow_repl b=xslow_repl d=xslow_dr"
set flat_bias "pfet_01v8_hvt g g=pbias d=vref"

# --- Tian's loop gain ------------------------------------------------------------------------

test tian-1 {finite impedances give the return ratio h zl / (zd + zl)} -body {
    set h [polar 500 [expr {-0.7 * 180 / acos(-1.0)}]]
    set zd [c 1000 300]
    set zl [c 2000 -800]
    set t [measure::tian_loop_gain {*}[tian_runs $h $zd $zl]]
    set want [measure::cdiv [measure::cmul $h $zl] [measure::cadd $zd $zl]]
    expr {[measure::cabs [measure::csub $t $want]] <= 1e-9 * [measure::cabs $t]}
} -result 1

test tian-2 {a known answer in numbers: h = 100, zd = 1 k, zl = 3 k gives T = 75} -body {
    lassign [measure::tian_loop_gain {*}[tian_runs [c 100] [c 1000] [c 3000]]] re im
    list [near $re 75 1e-9] [near $im 0 1e-9]
} -result {1 1}

test tian-3 {a gate break gives the driver's gain} -body {
    set h [polar 40 [expr {-1.2 * 180 / acos(-1.0)}]]
    set t [measure::tian_loop_gain {*}[tian_runs $h [c 500] inf]]
    expr {[measure::cabs [measure::csub $t $h]] <= 1e-9}
} -result 1

test tian-4 {the sign of the series source and the sides of the break matter} -body {
    lassign [tian_runs [c 100] [c 1000] [c 3000]] vd1 vl1 ip2
    set right [measure::tian_loop_gain $vd1 $vl1 $ip2]
    set reversed [measure::tian_loop_gain $vd1 $vl1 [measure::cneg $ip2]]
    set swapped [measure::tian_loop_gain $vl1 $vd1 $ip2]
    list [near [lindex $right 0] 75 1e-6] \
        [expr {[measure::cabs [measure::csub $reversed $right]] > 10}] \
        [expr {[measure::cabs [measure::csub $swapped $right]] > 10}]
} -result {1 1 1}

test tian-5 {a dead load side fails} -body {
    measure::tian_loop_gain [c 1] [c 0] [c -1]
} -returnCodes error -match glob -result {*did not move*}

# --- Phase margin ----------------------------------------------------------------------------

test pm-1 {a one-pole loop: 1000 at 1 kHz crosses at 1 MHz with 90.06 deg} -body {
    lassign [measure::phase_margin {*}[two_pole 1000 1e3 1e12]] pm ugf
    list [near $pm 90.057 0.05] [near [expr {$ugf / 999999.5}] 1 0.001]
} -result {1 1}

test pm-2 {a two-pole loop: 1000, 1 kHz, 1 MHz gives 51.90 deg at 786.2 kHz} -body {
    lassign [measure::phase_margin {*}[two_pole 1000 1e3 1e6]] pm ugf
    list [near $pm 51.900 0.3] [near [expr {$ugf / 786150.9}] 1 0.01]
} -result {1 1}

test pm-3 {two-pole loops against their exact crossings} -body {
    set result {}
    foreach {a f1 f2} {1000 1e3 1e6 300 1e4 2e5 750 1e3 1e6} {
        lassign [exact_crossing $a $f1 $f2] f_exact pm_exact
        lassign [measure::phase_margin {*}[two_pole $a $f1 $f2]] pm ugf
        lappend result [near $pm $pm_exact 0.3] [near [expr {$ugf / $f_exact}] 1 0.01]
    }
    set result
} -result {1 1 1 1 1 1}

test pm-4 {twice the gain is caught: 38.7 deg at 1.25 MHz, outside the tolerances above} -body {
    lassign [measure::phase_margin {*}[two_pole 2000 1e3 1e6]] pm ugf
    list [near $pm 38.714 0.3] [near [expr {$ugf / 1249620.8}] 1 0.01] \
        [expr {abs($pm - 51.9) > 0.3}] [expr {abs($ugf / 786150.9 - 1) > 0.01}]
} -result {1 1 1 1}

test pm-5 {a swapped sign is caught: -T is positive feedback, conj(T) leads past a half turn} -body {
    lassign [two_pole 1000 1e3 1e6] freqs gains
    list [catch {measure::phase_margin $freqs [lmap g $gains {measure::cneg $g}]} a] \
        [string match *negative* $a] \
        [catch {measure::phase_margin $freqs [lmap g $gains {list [lindex $g 0] [expr {-[lindex $g 1]}]}]}]
} -result {1 1 1}

test pm-6 {the loop gain through Tian's break: T = 0.75 h for zd = 1 k, zl = 3 k} -body {
    lassign [two_pole 1000 1e3 1e6] freqs hs
    set gains [lmap h $hs {measure::tian_loop_gain {*}[tian_runs $h [c 1000] [c 3000]]}]
    lassign [measure::phase_margin $freqs $gains] pm ugf
    list [near $pm 57.734 0.3] [near [expr {$ugf / 633551.1}] 1 0.01]
} -result {1 1}

test pm-7 {a lag past 180 deg gives a negative margin} -body {
    lassign [two_pole 1e4 1e3 1e4] freqs gains
    set gains [lmap f $freqs g $gains {
        set p [c 1 [expr {$f / 1e5}]]
        measure::cdiv $g [measure::cmul $p $p]
    }]
    expr {[lindex [measure::phase_margin $freqs $gains] 0] < 0}
} -result 1

test pm-8 {the worst crossing, in either order} -body {
    set freqs {1e3 1e4 1e5 1e6 1e7 1e8}
    proc crossings {first second} {
        list [polar 10 -10] [polar 1.001 -$first] [polar 0.999 -$first] \
            [polar 1.001 -$second] [polar 0.999 -$second] [polar 0.1 -170]
    }
    lassign [measure::phase_margin $freqs [crossings 100 150]] pm1 ugf1
    lassign [measure::phase_margin $freqs [crossings 150 100]] pm2 ugf2
    list [near $pm1 30 0.1] [expr {$ugf1 > 1e6}] [near $pm2 30 0.1] [expr {$ugf2 < 1e5}]
} -result {1 1 1 1}

test pm-9 {a margin past a full turn fails} -body {
    measure::phase_margin {1e3 1e4 1e5 1e6} [list [c 10] [polar 5 170] [polar 2 340] [polar 0.5 350]]
} -returnCodes error -match glob -result {*full circle*}

test pm-10 {no crossing fails, below 1 and above 1} -body {
    list [catch {measure::phase_margin {1 10 100} [list [c 0.5] [c 0.4] [c 0.3]]}] \
        [catch {measure::phase_margin {1 10 100} [list [c 50] [c 40] [c 30]]}]
} -result {1 1}

test pm-11 {garbled gains and frequencies fail} -body {
    list [catch {measure::phase_margin {1 10 100} [list [c 50] {NaN 0} [c 0.5]]}] \
        [catch {measure::phase_margin {10 1 100} [list [c 50] [c 5] [c 0.5]]}] \
        [catch {measure::phase_margin {1 10} [list [c 50] [c 5] [c 0.5]]}] \
        [catch {measure::phase_margin {1 10 100} [list [c 50] {x 0} [c 0.5]]}]
} -result {1 1 1 1}

# --- The break on the flat extracted core ------------------------------------------------------

test flat-1 {loop_slow's selector on the flat core moves the gate of both of MP3r's fingers} -body {
    lassign [brk $flat core vset $flat_slow] text report
    list $report [device_line $text X0] [device_line $text X4]
} -result [list [list [list $flat_slow 2 {X0 X4}]] \
    {X0 xslow_dr tian_l xslow_repl xslow_repl sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=52.9 as=7.25 ps=52.9 w=50 l=2} \
    {X4 xslow_repl tian_l xslow_dr xslow_repl sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=52.9 as=7.25 ps=52.9 w=50 l=2}]

test flat-2 {loop_bias's selector moves both of MP1b's fingers and leaves MP1r, on pbias too} -body {
    lassign [brk $flat core pbias $flat_bias] text report
    list $report [device_line $text X2] [device_line $text X6] [device_line $text X3]
} -result [list [list [list $flat_bias 2 {X2 X6}]] \
    {X2 vref tian_l vin vin sky130_fd_pr__pfet_01v8_hvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=20 l=0.5} \
    {X6 vin tian_l vref vin sky130_fd_pr__pfet_01v8_hvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=20 l=0.5} \
    {X3 xslow_repl pbias vin vin sky130_fd_pr__pfet_01v8_hvt ad=5.8 pd=41.16 as=5.8 ps=41.16 w=40 l=0.5}]

test flat-3 {without d=vref the bias selector takes MP1r as well: the d condition separates them} -body {
    lindex [brk $flat core pbias "pfet_01v8_hvt g g=pbias"] 1
} -result {{{pfet_01v8_hvt g g=pbias} 3 {X2 X3 X6}}}

test flat-4 {only the moved pins change; the probe sits inside core, before its .ends} -body {
    lassign [brk $flat core vset $flat_slow] text
    set before [split [string map {"\n+" " "} $flat] "\n"]
    set after [split $text "\n"]
    set changed {}
    foreach line $before {
        if {$line ni $after} {
            lappend changed [lindex $line 0]
        }
    }
    set ends [lsearch $after .ends]
    list $changed [lrange $after [expr {$ends - 2}] $ends]
} -result {{X0 X4} {{Vtian vset tian_l dc 0 ac 1} {Itian 0 tian_l dc 0 ac 0} .ends}}

test flat-5 {a drain break moves the end on the net, whichever way round a finger is written} -body {
    lassign [brk $flat core xslow_dr "pfet_01v8_lvt d g=vset d=xslow_dr"] text report
    list [lindex $report 0 1] [lrange [device_line $text X0] 0 4] [lrange [device_line $text X4] 0 4]
} -result {2 {X0 tian_l vset xslow_repl xslow_repl} {X4 xslow_repl vset tian_l xslow_repl}}

test flat-6 {the model's full name works too, and the kit's prefix is the only part left out} -body {
    list [lindex [brk $flat core vset "sky130_fd_pr__pfet_01v8_lvt g g=vset s=xslow_repl"] 1 0 1] \
        [catch {brk $flat core vset "fet_01v8_lvt g g=vset"} error] $error
} -result {2 1 {selector "fet_01v8_lvt g g=vset" picks out no device in .subckt core}}

test flat-7 {a model's name is whole: pfet_01v8 is not pfet_01v8_hvt} -body {
    brk $flat core pbias "pfet_01v8 g g=pbias"
} -returnCodes error -result {selector "pfet_01v8 g g=pbias" picks out no device in .subckt core}

test flat-8 {no match fails} -body {
    brk $flat core vset "pfet_01v8_lvt g g=vset s=xbias_pm"
} -returnCodes error -match glob -result {*picks out no device in .subckt core}

test flat-9 {a pin that is not on NET fails} -body {
    brk $flat core vset "pfet_01v8_lvt d g=vset s=xslow_repl"
} -returnCodes error -result {selector "pfet_01v8_lvt d g=vset s=xslow_repl" picks out X0, whose pin d is on xslow_dr, not vset}

test flat-10 {two selectors on one pin fail; two pins of one device do not} -body {
    list [catch {brk $flat core vset $flat_slow "pfet_01v8_lvt g g=vset"} error] $error \
        [lindex [brk $flat core xslow_dr "nfet_01v8 d d=xslow_dr g=xslow_dr" "nfet_01v8 g d=xslow_dr g=xslow_dr"] 1]
} -result [list 1 "selector \"pfet_01v8_lvt g g=vset\" picks out X0's pin g, which \"$flat_slow\" moves already" \
    {{{nfet_01v8 d d=xslow_dr g=xslow_dr} 1 X7} {{nfet_01v8 g d=xslow_dr g=xslow_dr} 1 X7}}]

test flat-11 {a model with other than four terminals fails} -body {
    brk $flat core vset "cap_mim_m3_1 d"
} -returnCodes error -result {X13 in .subckt core is a sky130_fd_pr__cap_mim_m3_1 with 2 terminals, not d g s b}

test flat-12 {the cell is missing} -body {
    brk $flat slowamp vset "pfet_01v8_lvt g g=vset"
} -returnCodes error -result {the netlist has no .subckt slowamp}

# --- The break on hierarchical leaf blocks, as today's netlists ----------------------------------

set leaves {* cells
.subckt other a b
XMP1 a x b b sky130_fd_pr__pfet_01v8_hvt L=1 W=1
.ends
.subckt fastloop vin vss x vreg
XMP1 vreg x vin vin sky130_fd_pr__pfet_01v8_hvt L=0.5 W=1800 nf=180 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMPs ld x vin vin sky130_fd_pr__pfet_01v8_hvt L = 0.5 W = 1.2
XMP3 x vset vreg vreg sky130_fd_pr__pfet_01v8 L=1 W=20
M5 x ib vss vss nshort W=8 L=1 $ the bias sink
.ends
.subckt two a g s
XM1 a g s s sky130_fd_pr__pfet_01v8_hvt L=1 W=1
M2 a g s s pfet_01v8_hvt L=1 W=1
.ends
}

test leaf-1 {moves only the picked pin of the picked device of the named cell} -body {
    lassign [brk $leaves fastloop x "pfet_01v8_hvt g g=x d=vreg"] text report
    set body [string range $text [string first ".subckt fastloop" $text] end]
    list $report \
        [string match "*\nXMP1 vreg tian_l vin vin sky130_fd_pr__pfet_01v8_hvt L=0.5 W=1800 nf=180 ad='int((nf+1)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1\n*" $text] \
        [string match "*\nXMPs ld x vin vin *" $text] [string match "*\nXMP1 a x b b *" $text] \
        [expr {[string first "Vtian x tian_l" $body] < [string first .ends $body]}] \
        [string match "*\nItian 0 tian_l dc 0 ac 0\n.ends\n.subckt two*" $text]
} -result {{{{pfet_01v8_hvt g g=x d=vreg} 1 XMP1}} 1 1 1 1 1}

test leaf-2 {a plain M device, parameters with spaces round = and an inline comment} -body {
    list [lindex [brk $leaves fastloop x "nshort d g=ib"] 1] \
        [lindex [brk $leaves fastloop x "pfet_01v8_hvt g g=x d=ld"] 1]
} -result {{{{nshort d g=ib} 1 M5}} {{{pfet_01v8_hvt g g=x d=ld} 1 XMPs}}}

test leaf-3 {several selectors, each with its count} -body {
    lindex [brk $leaves fastloop x "pfet_01v8_hvt g g=x d=vreg" "pfet_01v8 d g=vset" "nshort d s=vss"] 1
} -result {{{pfet_01v8_hvt g g=x d=vreg} 1 XMP1} {{pfet_01v8 d g=vset} 1 XMP3} {{nshort d s=vss} 1 M5}}

test leaf-4 {devices of two models picked by one selector fail} -body {
    brk $leaves two g "pfet_01v8_hvt g"
} -returnCodes error -result {selector "pfet_01v8_hvt g" picks out devices of two models (sky130_fd_pr__pfet_01v8_hvt, pfet_01v8_hvt): name one in full}

test leaf-5 {the pin to move on another net, a missing cell, a cell without .ends} -body {
    list [catch {brk $leaves fastloop x "pfet_01v8_hvt d g=x d=vreg"} a] $a \
        [catch {brk $leaves slowamp x "pfet_01v8_hvt g"} b] $b \
        [catch {brk ".subckt fastloop a\nXMP1 a x b b p\n" fastloop x "p g"} c] $c
} -result {1 {selector "pfet_01v8_hvt d g=x d=vreg" picks out XMP1, whose pin d is on vreg, not x} 1 {the netlist has no .subckt slowamp} 1 {.subckt fastloop has no .ends}}

test leaf-6 {a cell defined twice fails} -body {
    brk "$leaves.subckt other a b\n.ends\n" other x "pfet_01v8_hvt g"
} -returnCodes error -result {the netlist has two .subckt other}

# --- Garbled selectors -----------------------------------------------------------------------

test selector-1 {a selector reads as a model, a pin and conditions} -body {
    loop::parse_selector "PFET_01V8_LVT G g=VSET s=xslow_repl"
} -result {model pfet_01v8_lvt pin g when {g vset s xslow_repl} text {PFET_01V8_LVT G g=VSET s=xslow_repl}}

test selector-2 {garbled selectors fail, each with its own message} -body {
    lmap text {
        ""
        "pfet_01v8_lvt"
        "pfet_01v8_lvt x"
        "pfet_01v8_lvt pfet_01v8_hvt g"
        "pfet_01v8_lvt g g="
        "pfet_01v8_lvt g q=vset"
        "pfet_01v8_lvt g g=vset g=pbias"
        "pfet_01v8_lvt g g=vset extra"
        "MP3r:g"
        "g=vset pfet_01v8_lvt"
        "pfet_01v8_lvt g g==vset"
    } {
        list [catch {loop::parse_selector $text} message] [regexp {^selector "} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test selector-3 {two models in one selector are named as such} -body {
    loop::parse_selector "pfet_01v8_lvt pfet_01v8_hvt g"
} -returnCodes error -match glob -result {*two models (pfet_01v8_lvt, pfet_01v8_hvt)*}

# --- loop.dat, the log and the whole run -------------------------------------------------------

# loop.dat as ngspice's wrdata writes it for a loop of gain T(f) = h zl / (zd + zl), h two-pole.
proc loop_dat {a f1 f2 {zd 1000} {zl 3000}} {
    set lines {}
    lassign [two_pole $a $f1 $f2] freqs hs
    foreach f $freqs h $hs {
        lassign [tian_runs $h [c $zd] [c $zl]] vd1 vl1 ip2
        set row {}
        foreach value [concat $vd1 $vl1 $ip2] {
            lappend row [format %.8e $f] [format %.15e $value]
        }
        lappend lines " [join $row {  }]"
    }
    return "[join $lines \n]\n"
}

test dat-1 {loop.dat gives the loop gain at each frequency} -body {
    lassign [loop::read_loop_gain [write_file loop.dat [loop_dat 1000 1e3 1e6]]] freqs gains
    lassign [measure::phase_margin $freqs $gains] pm ugf
    list [llength $freqs] [near $pm 57.734 0.3] [near [expr {$ugf / 633551.1}] 1 0.01] \
        [near [measure::cabs [lindex $gains 0]] 750 0.01]
} -result {401 1 1 1}

test dat-2 {a missing, empty or garbled loop.dat fails} -body {
    set good [loop_dat 1000 1e3 1e6]
    set short [join [lrange [split $good \n] 0 2] \n]
    list [catch {loop::read_loop_gain [file join $tmp nothing.dat]} a] [string match "can't read*" $a] \
        [catch {loop::read_loop_gain [write_file empty.dat "\n\n"]} b] [string match "*holds no data" $b] \
        [catch {loop::read_loop_gain [write_file cut.dat "$short\n 1e3 2e3\n"]} c] [string match "*:4: 2 columns, expected 12" $c] \
        [catch {loop::read_loop_gain [write_file word.dat [string map {e+00 e+x0} $good]]} d] [string match "*not a number*" $d] \
        [catch {loop::read_loop_gain [write_file nan.dat [regsub {^ (\S+)  \S+} $good { \1  nan}]]} e] [string match "*not a number*" $e]
} -result {1 1 1 1 1 1 1 1 1 1}

test dat-3 {frequencies that disagree within a row fail} -body {
    set good [loop_dat 1000 1e3 1e6]
    loop::read_loop_gain [write_file skew.dat [regsub {^( \S+  \S+  )(\S+)} $good {\1 2.0e+00}]]
} -returnCodes error -match glob -result {*frequencies disagree}

test log-1 {every operating point's vbg must be the running state} -body {
    list [measure::running_vbg "Circuit: x\nvbg_op_v = 5.99690e-01\nnoise\nvbg_op_v = 0.6012\n"] \
        [lmap bad {0.115 0.3 0.5699 0.6301 0.64 -0.6} {
            expr {[catch {measure::running_vbg "vbg_op_v = 0.6\nvbg_op_v = $bad\n"}]
                  && [catch {measure::running_vbg "vbg_op_v = $bad\nvbg_op_v = 0.6\n"}]}
        }] \
        [lmap text {"" "vreg = 1.35\n" "vbg_op_v = nan(x)\n" "vbg_op_v = \n" "vbg_op_v = 0x1\n"} {
            catch {measure::running_vbg $text}
        }]
} -result {{0.59969 0.6012} {1 1 1 1 1 1} {1 1 1 1 1}}

test log-2 {ngspice's errors are found and clean logs pass} -body {
    list [llength [measure::ngspice_errors "Circuit: * x\nDoing analysis at TEMP = 27\nError: no such vector v(a)\ntran simulation(s) aborted\n"]] \
        [llength [measure::ngspice_errors "Circuit: * x\nNo. of Data Rows : 81\nerror_pct = 1\nErrors = 0\n"]] \
        [llength [measure::ngspice_errors "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"]]
} -result {2 0 1}

# The whole run with a stand-in for ngspice that copies a prepared loop.dat and prints a log.
proc fake_run {dat log {code 0}} {
    set dir [file join $::tmp run[incr ::runs]]
    file mkdir $dir
    if {$dat ne ""} {
        write_file prepared$::runs.dat $dat
    }
    set fake [write_file fake$::runs.tcl [string map [list @DAT@ [file join $::tmp prepared$::runs.dat] @LOG@ $log @CODE@ $code] {
        if {[file exists {@DAT@}]} { file copy -force {@DAT@} loop.dat }
        puts -nonewline {@LOG@}
        exit @CODE@
    }]]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_NETLIST) [file join $::here cases flat_core.spice]
    set ::env(SIGNOFF_HEADER) [write_file header.spice "* header\n"]
    set measure::ngspice [list [info nameofexecutable] $fake]
    set loop::out [open [file join $dir report.txt] w]
    try {
        loop::run [list core xdut.xcore vset $::flat_slow]
    } finally {
        close $loop::out
        set loop::out stdout
        set measure::ngspice {ngspice -b}
    }
}

test run-1 {the whole run: the deck holds the break and the control block, the figures come out} -body {
    lassign [fake_run [loop_dat 1000 1e3 1e6] "Circuit: loop\nvbg_op_v = 6.0012e-01\n"] pm ugf dc
    set dir [file join $tmp run$runs]
    set deck [read_file [file join $dir loop.sp]]
    list [near $pm 57.734 0.3] [near [expr {$ugf / 633551.1}] 1 0.01] [near $dc [expr {20 * log10(750)}] 0.001] \
        [string match "*\nX0 xslow_dr tian_l xslow_repl *" $deck] \
        [string match "*\nVtian vset tian_l dc 0 ac 1\nItian 0 tian_l dc 0 ac 0\n.ends\n*" $deck] \
        [string match "*\n.include $root/benches/static.cir\n.include $env(SIGNOFF_HEADER)\n*" $deck] \
        [string match "*alter @i.xdut.xcore.itian\\\[acmag\\\] = 1\n*let ip2 = v.xdut.xcore.vtian#branch\n*.endc\n\n.end\n" $deck] \
        [read_file [file join $dir report.txt]]
} -result [list 1 1 1 1 1 1 1 "loop.tcl: break at vset in core: \"$flat_slow\" moved 2 devices (X0, X4)\n"]

test run-2 {a missing loop.dat, an ngspice error, an exit code or vbg off its state fails} -body {
    set dat [loop_dat 1000 1e3 1e6]
    list [catch {fake_run "" "vbg_op_v = 0.6\n"} a] [string match "can't read*loop.dat*" $a] \
        [catch {fake_run $dat "vbg_op_v = 0.6\nError: no such vector\n"} b] [string match "ngspice failed: Error: no such vector; see *" $b] \
        [catch {fake_run $dat "vbg_op_v = 0.6\n" 1} c] [string match "ngspice failed: exit code 1; see *" $c] \
        [catch {fake_run $dat "vbg_op_v = 0.115\n"} d] [string match "*not the bandgap's running state" $d]
} -result {1 1 1 1 1 1 1 1}

test cli-1 {the script exits non-zero with a clear message: usage, garbled selector, missing cell} -body {
    set script [file join $root benches loop.tcl]
    set ::env(SIGNOFF_NETLIST) [file join $here cases flat_core.spice]
    set ::env(SIGNOFF_DIR) $tmp
    set ::env(SIGNOFF_HEADER) [file join $tmp header.spice]
    lmap args [list {} [list core xdut.xcore vset MP3r:g] [list slowamp xdut.xcore.xslow vset $flat_slow]] {
        list [catch {exec [info nameofexecutable] $script {*}$args 2>@1} message] [lindex [split $message \n] 0]
    }
} -result {{1 {usage: tclsh benches/loop.tcl CELL INSTANCE NET "MODEL PIN ?PIN=NET ...?" ?...?}} {1 {loop.tcl: selector "MP3r:g": MP3r:g is not a model name}} {1 {loop.tcl: the netlist has no .subckt slowamp}}}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $tmp
exit [expr {$failed > 0}]
