#!/usr/bin/env tclsh
# The real-number model of ALNRAILREF (model/alnrailref.sv) against the transistors, at one corner.
#
#   tclsh benches/model.tcl
#
# A command bench: signoff runs it once for each corner, in the project's root, with
# $SIGNOFF_HEADER (models, temperature, parameters), $SIGNOFF_NETLIST (the leaf blocks and the
# extracted core), $SIGNOFF_DIR (this run's folder, where everything is written), $SIGNOFF_VDD and
# $SIGNOFF_TEMP. Nothing is read from another run.
#
# 1. Block simulations at the corner (one ngspice run each, the deck in $SIGNOFF_DIR), each block
#    between ideal sources that stand for its neighbours, released from pd at 1 us and run for the
#    wake bench's 15 us window after each release:
#      bg      pdctl and the bandgap with the macro's loads on it, released after a long
#              power-down, then again after 1 us of it: pd_v's delay; for each release vbg's start
#              delay, rise, the injection's peak and its end, and the settling after it; how far
#              1 us of power-down re-arms the start-up (its mirror gate pg); the filter to vbg_half;
#      bg_ac   the same, running: vbg's transfer from vin at DC;
#      core    the extracted core driven by a replay of bg's first start (vbg, and its bias
#              currents at 2 uA vbg / vbg_f): vref (held at vin while the injection lasts) and
#              vset, each fitted driven by its own input (vbg for vref, the run's vref for vset);
#      core_ac the core running with an ideal vbg: vset's transfer from vin at DC, and the share of
#              a step of p3's source (the rail) that p3's gate puts on vset at 10 MHz;
#      fast    the fast loop after an ideal vset step to the core's vset: x's slew, the share of
#              x's way at which the rail starts, the rail's slew and time constant;
#      fast_ac the same, running, at 0 and 2 mA: vin - x, vreg - vset, and the rail's transfer from
#              vin at DC and 1 MHz with vset held;
#      idac    the idac after an ideal vbg_half step with ideal ib and rail: the mirror gate's
#              start and slew, the drop at which iref starts, iref's slew and time constant;
#      idac_op iref at codes 0, 128 and 255, I0 at -40, 27 and 125 C, and iref against the rail.
#    A settling is fitted by alnrailref_settle's equation (start delay, slew, first-order lag): the
#    slew from the 20 % to 60 % rise, the start from where that slew line leaves the initial
#    value (or, for a block driven by a waveform, the start that puts the fit's 20 % point on the
#    signal's), and the time constant so that the fit settles into the signal's own band (1 % for
#    the rail's chain, 2 % for iref's) when the signal does.
# 2. The parameter file (model.params), the model built with Verilator (obj/), and its run
#    (model/tb_wake.sv): the wake of benches/wake.sp into model_wake.dat, then its static figures.
# 3. The transistors: the deck of benches/wake.sp (wake.dat), an .ac of the whole macro from vin at
#    0 and 2 mA, and its operating points at codes 0, 128 and 255.
# 4. It prints, as "name = number": for each release (long, short, abort) t_rail and t_iref of the
#    model and of the transistors (us) and the model's error in percent, (model - transistors) /
#    transistors; wake_err_pct, the worst of those six errors by magnitude, sign kept; and the
#    model's DC PSRR at 0 and 2 mA, its 1 MHz PSRR at 2 mA and iref at codes 0, 128 and 255 beside
#    the transistors'.
#
# It exits 1 when a simulation, the build, the model's run or a measurement fails.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root $measure::root
    # The releases of benches/wake.sp: name, release, end of window (s).
    variable releases {{long 2e-6 17e-6} {short 18e-6 33e-6} {abort 36.5e-6 51.5e-6}}
    # The block decks release pd at this time, through a 10 ns edge, and end at their own stop.
    variable release 1e-6
    variable edge 10e-9
    # Each block run lasts the wake bench's window after its release: a block that has not settled
    # by then fails the bench.
    variable window 15e-6
    # The Verilator command, as a prefix.
    variable verilator {verilator}
    variable out stdout
}

# --- Measurements on sampled waveforms ------------------------------------------------------

# Columns K of rows (from measure::read_columns) as a list.
proc model::column {rows k} {
    lmap row $rows {lindex $row $k}
}

# The value at time T, by linear interpolation; T must lie inside the samples.
proc model::value_at {times values t} {
    set n [llength $times]
    if {$n < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        measure::fail "no sample around [format %g $t] s"
    }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# The mean of the samples in the last TAIL seconds before END: a settled value, as
# measure::settle_time takes it.
proc model::final_value {times values end {tail 0.2e-6}} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $end - $tail && $t <= $end} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {!$count} {
        measure::fail "no sample in the last $tail s before $end s"
    }
    expr {$sum / $count}
}

# The first time after START at which VALUES reaches LEVEL coming from the side of its value at
# START, by linear interpolation; fails when it never does before END.
proc model::first_crossing {times values start end level} {
    set above {}
    set t_last {}
    set v_last {}
    foreach t $times v $values {
        if {$t < $start} {
            set t_last $t
            set v_last $v
            continue
        }
        if {$t > $end} {
            break
        }
        if {$above eq ""} {
            set v0 [expr {$t_last eq "" ? $v : [value_at $times $values $start]}]
            set above [expr {$v0 >= $level}]
            set t_last $start
            set v_last $v0
        }
        if {($v >= $level) != $above} {
            if {$v == $v_last} {
                return $t
            }
            return [expr {$t_last + ($t - $t_last) * ($level - $v_last) / double($v - $v_last)}]
        }
        set t_last $t
        set v_last $v
    }
    measure::fail "the signal never reaches [format %.6g $level] between [format %g $start] and [format %g $end] s"
}

# Seconds from the start of alnrailref_settle's step response until the distance to the final
# value falls to BAND: a step of size A (> 0), slew rate SR, time constant TAU, start delay TD.
# The lag runs at (u - y) / tau, limited to SR: it slews while A - y exceeds SR TAU.
proc model::settle_model {td sr tau a band} {
    if {$band >= $a} {
        return $td
    }
    set knee [expr {$sr * $tau}]
    if {$knee >= $a} {
        return [expr {$td + $tau * log($a / $band)}]
    }
    if {$band >= $knee} {
        return [expr {$td + ($a - $band) / $sr}]
    }
    expr {$td + ($a - $knee) / $sr + $tau * log($knee / $band)}
}

# Fit alnrailref_settle's equation to a step response: VALUES at TIMES leave their value at
# RELEASE and settle by END; TOL is the settling band as a fraction of the final value (as
# measure::settle_time takes it). Returns a dict: td (start delay), sr (slew rate, > 0), tau, y0
# (the value at RELEASE), final, settle (the signal's own settling time from RELEASE).
proc model::step_fit {times values release end tol} {
    set y0 [value_at $times $values $release]
    set final [final_value $times $values $end]
    set a [expr {abs($final - $y0)}]
    if {$a <= 1e-6 * max(abs($final), abs($y0)) || $a == 0} {
        measure::fail "the signal does not move after [format %g $release] s (from [format %.6g $y0] to [format %.6g $final])"
    }
    set sign [expr {$final > $y0 ? 1.0 : -1.0}]
    set t20 [first_crossing $times $values $release $end [expr {$y0 + 0.2 * $sign * $a}]]
    set t60 [first_crossing $times $values $release $end [expr {$y0 + 0.6 * $sign * $a}]]
    if {$t60 <= $t20} {
        measure::fail "the 60 % point comes no later than the 20 % point"
    }
    set sr [expr {0.4 * $a / ($t60 - $t20)}]
    set td [expr {max(0.0, $t20 - $release - 0.2 * $a / $sr)}]
    set settle [measure::settle_time $times $values $release $end $tol]
    set band [expr {$tol * abs($final)}]
    # The fastest that the fit can settle (no lag at all): a slew into the band.
    set fastest [settle_model $td $sr 0.0 $a $band]
    if {$settle <= $fastest} {
        # The signal settles before its own slew line would: the slew that reaches the band then.
        if {$settle <= $td} {
            set td 0.0
        }
        set sr [expr {($a - min($band, $a)) / max($settle - $td, 1e-12)}]
        return [dict create td $td sr $sr tau 1e-12 y0 $y0 final $final settle $settle]
    }
    set lo 1e-12
    set hi 1e-3
    if {[settle_model $td $sr $hi $a $band] < $settle} {
        measure::fail "the signal settles in [format %.4g $settle] s, beyond a lag of 1 ms"
    }
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[settle_model $td $sr $mid $a $band] < $settle} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    dict create td $td sr $sr tau [expr {sqrt($lo * $hi)}] y0 $y0 final $final settle $settle
}

# Fit the bandgap's start (alnrailref_bandgap) to vbg after a release at RELEASE: vbg rises at the
# slew sr (its 20 % to 60 % of the peak) from the start td toward the injection's peak, which it
# reaches tpk after the start; from there it settles by alnrailref_settle's equation (srf, tau)
# into TOL of its final value. Returns a dict td sr peak tpk srf tau.
proc model::bandgap_fit {times values release end tol} {
    set peak -1e99
    set t_peak $release
    foreach t $times v $values {
        if {$t >= $release && $t <= $end && $v > $peak} {
            set peak $v
            set t_peak $t
        }
    }
    set final [final_value $times $values $end]
    if {$peak <= 0 || $t_peak >= $end - 0.5e-6} {
        measure::fail "vbg has no rise to a peak between [format %g $release] and [format %g $end] s"
    }
    set t20 [first_crossing $times $values $release $end [expr {0.2 * $peak}]]
    set t60 [first_crossing $times $values $release $end [expr {0.6 * $peak}]]
    if {$t60 <= $t20} {
        measure::fail "vbg's 60 % point comes no later than its 20 % point"
    }
    set sr [expr {0.4 * $peak / ($t60 - $t20)}]
    set td [expr {max(0.0, $t20 - $release - 0.2 * $peak / $sr)}]
    if {abs($peak - $final) <= $tol * abs($final)} {
        # No overshoot beyond the band: the rise is the whole start.
        return [dict create td $td sr $sr peak $final tpk [expr {$t_peak - $release - $td}] srf $sr tau 1e-12]
    }
    set fall [step_fit $times $values $t_peak $end $tol]
    dict create td $td sr $sr peak $peak tpk [expr {$t_peak - $release - $td + [dict get $fall td]}] \
        srf [dict get $fall sr] tau [dict get $fall tau]
}

# alnrailref_settle's response, sampled at TIMES, to INPUT (at the same times): held at Y0 until the
# integral of IB (the bias current over its nominal value; 1 when IB is empty) since RELEASE reaches
# TD, then moving toward INPUT at most at the slew rate SR IB rising (SR_DN IB falling; SR when
# empty), with time constant TAU. Where CLAMP
# is given (a list at the same times), the output is the lower of the state and CLAMP (vref at
# most vin), while the state itself moves on.
proc model::driven_response {times input y0 release td sr tau {ib {}} {clamp {}} {sr_dn {}}} {
    if {$sr_dn eq ""} {
        set sr_dn $sr
    }
    set y $y0
    set out {}
    set t_last [lindex $times 0]
    set charge 0.0
    set k 0
    foreach t $times u $input {
        set i [expr {[llength $ib] ? [lindex $ib $k] : 1.0}]
        set dt [expr {$t - $t_last}]
        if {$t > $release} {
            set charge [expr {$charge + $i * $dt}]
        }
        if {$t > $release && $charge >= $td} {
            set step [expr {($u - $y) * (1.0 - exp(-$dt / $tau))}]
            set limit [expr {$sr * $i * $dt}]
            set limit_dn [expr {$sr_dn * $i * $dt}]
            if {$step > $limit} {
                set step $limit
            } elseif {$step < -$limit_dn} {
                set step [expr {-$limit_dn}]
            }
            set y [expr {$y + $step}]
        }
        if {[llength $clamp] && $y > [lindex $clamp $k]} {
            lappend out [lindex $clamp $k]
        } else {
            lappend out $y
        }
        set t_last $t
        incr k
    }
    return $out
}

# Fit alnrailref_settle's equation to OUTPUT driven by INPUT (both sampled at TIMES) after a release
# at RELEASE, with the bias IB and the CLAMP of driven_response: the slew rate from OUTPUT's own
# 20 % to 60 % rise (over the mean bias there), then the start delay that puts the fit's 20 % point
# on OUTPUT's and the time constant that settles the fit into TOL of its final value when OUTPUT
# does; with a CLAMP, also the falling slew sr_dn that lets the fit leave it when OUTPUT does (two
# rounds of the three). Returns a dict td sr tau settle sr_dn.
proc model::driven_fit {times input output release end tol {ib {}} {clamp {}}} {
    set y0 [value_at $times $output $release]
    set final [final_value $times $output $end]
    set a [expr {abs($final - $y0)}]
    if {$a <= 1e-6 * max(abs($final), abs($y0)) || $a == 0} {
        measure::fail "the signal does not move after [format %g $release] s"
    }
    set sign [expr {$final > $y0 ? 1.0 : -1.0}]
    set level20 [expr {$y0 + 0.2 * $sign * $a}]
    set t20 [first_crossing $times $output $release $end $level20]
    set t60 [first_crossing $times $output $release $end [expr {$y0 + 0.6 * $sign * $a}]]
    if {$t60 <= $t20} {
        measure::fail "the 60 % point comes no later than the 20 % point"
    }
    set bias 1.0
    if {[llength $ib]} {
        set bias [expr {([value_at $times $ib $t20] + [value_at $times $ib $t60]) / 2}]
        if {$bias <= 0} {
            measure::fail "no bias current while the signal rises"
        }
    }
    set sr [expr {0.4 * $a / ($t60 - $t20) / $bias}]
    set settle [measure::settle_time $times $output $release $end $tol]
    set td 0.0
    set tau [expr {($t60 - $t20) / 4}]
    set sr_dn $sr
    for {set round 0} {$round < 2} {incr round} {
        # The start delay: the fit's 20 % point on the signal's.
        set lo 0.0
        set hi [expr {$t20 - $release}]
        for {set i 0} {$i < 30} {incr i} {
            set mid [expr {($lo + $hi) / 2}]
            set fit [driven_response $times $input $y0 $release $mid $sr $tau $ib $clamp $sr_dn]
            if {[catch {first_crossing $times $fit $release $end $level20} t]} {
                set t 1e99
            }
            if {$t < $t20} {
                set lo $mid
            } else {
                set hi $mid
            }
        }
        set td [expr {($lo + $hi) / 2}]
        # The time constant: the fit settles when the signal does.
        set lo 1e-10
        set hi 1e-4
        for {set i 0} {$i < 30} {incr i} {
            set mid [expr {sqrt($lo * $hi)}]
            set fit [driven_response $times $input $y0 $release $td $sr $mid $ib $clamp $sr_dn]
            if {[catch {measure::settle_time $times $fit $release $end $tol} t]} {
                set t 1e99
            }
            if {$t < $settle} {
                set lo $mid
            } else {
                set hi $mid
            }
        }
        set tau [expr {sqrt($lo * $hi)}]
        # Where the output was held at its clamp, the falling slew that lets it leave the clamp
        # when OUTPUT does (3 % under the clamp).
        if {[llength $clamp]} {
            set sr_dn [clamp_exit_fit $times $input $output $y0 $release $td $sr $tau $ib $clamp $end]
        }
    }
    dict create td $td sr $sr tau $tau settle $settle sr_dn $sr_dn
}

# The first time after the peak of SIGNAL that it falls 3 % under CLAMP, or "" when it never
# reaches 3 % under it.
proc model::clamp_exit {times signal clamp end} {
    set held 0
    foreach t $times v $signal c $clamp {
        if {$t > $end} {
            break
        }
        if {!$held && $v >= 0.97 * $c} {
            set held 1
        } elseif {$held && $v < 0.97 * $c} {
            return $t
        }
    }
    return ""
}

# The falling slew of driven_response that makes its output leave CLAMP when OUTPUT does; SR when
# OUTPUT never reaches the clamp.
proc model::clamp_exit_fit {times input output y0 release td sr tau ib clamp end} {
    set t_exit [clamp_exit $times $output $clamp $end]
    if {$t_exit eq ""} {
        return $sr
    }
    set lo [expr {$sr * 1e-3}]
    set hi [expr {$sr * 1e3}]
    for {set i 0} {$i < 30} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        set fit [driven_response $times $input $y0 $release $td $sr $tau $ib $clamp $mid]
        set t [clamp_exit $times $fit $clamp $end]
        if {$t eq "" || $t > $t_exit} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    expr {sqrt($lo * $hi)}
}

# An ngspice pwl() that replays VALUES (at TIMES) times SCALE up to STOP, every 20 ns, and holds
# the last value after it.
proc model::replay_pwl {times values stop scale} {
    set points {}
    set next 0.0
    foreach t $times v $values {
        if {$t > $stop} {
            break
        }
        if {$t >= $next} {
            lappend points "[format %.6g $t] [format %.6g [expr {$v * $scale}]]"
            set next [expr {$t + 20e-9}]
        }
    }
    if {[llength $points] < 2} {
        measure::fail "nothing to replay before [format %g $stop] s"
    }
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 8} {
        lappend lines [join [lrange $points $i [expr {$i + 7}]] " "]
    }
    return "pwl([join $lines "\n+ "])"
}

# (model - transistors) / transistors in percent.
proc model::error_pct {model transistors} {
    if {$transistors <= 0} {
        measure::fail "the transistors' time is [format %g $transistors] s: no error in percent of it"
    }
    expr {($model - $transistors) / $transistors * 100.0}
}

# t_rail and t_iref (s) of each release in a waveform file of three columns or more: time, rail,
# then iref in column IREF. Returns {name t_rail t_iref ...}.
proc model::wake_times {path count iref} {
    variable releases
    set rows [measure::read_columns $path $count]
    set times [column $rows 0]
    set rail [column $rows 1]
    set current [column $rows $iref]
    set found {}
    foreach entry $releases {
        lassign $entry name start end
        lappend found $name [measure::settle_time $times $rail $start $end 0.01] \
            [measure::settle_time $times $current $start $end 0.02]
    }
    return $found
}

# "name = word" lines of a text, as a dict of the words (the last of a name wins).
proc model::figures {text} {
    set found {}
    foreach {line key word} [regexp -all -line -inline {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $text] {
        dict set found $key $word
    }
    return $found
}

# The figure NAME of a dict from model::figures as a number, or fail: missing, or not a number.
proc model::need {found name what} {
    if {![dict exists $found $name]} {
        measure::fail "$what printed no $name"
    }
    measure::number [dict get $found $name] "$what: $name"
}

# --- Decks ----------------------------------------------------------------------------------

# Write FOLDER/STEM.sp (the netlist, BODY, the corner's header last so that its parameters win,
# then CONTROL) and run ngspice on it in FOLDER. Returns the log's text; an error fails.
proc model::run_deck {folder stem title body control} {
    set text "* $title\n.include $::env(SIGNOFF_NETLIST)\n$body\n.include $::env(SIGNOFF_HEADER)\n$control\n.end\n"
    measure::run_deck $folder $stem $text
}

# The drive of a block deck: supply through 0.5 ohm, pd_v and pdb_v (vin levels) released at
# model::release through a 10 ns edge, and SOURCES that step with them (name, nodes, value).
proc model::drive {steps} {
    variable release
    variable edge
    set t1 [format %.6g $release]
    set t2 [format %.6g [expr {$release + $edge}]]
    set text ".param vdd=1.8 vdig=1.8 iload=0 code=128\nVsrc vsup 0 dc {vdd}\nRsrc vsup vin 0.5\n"
    append text "Vpd pd_v 0 pwl(0 {vdd} $t1 {vdd} $t2 0)\nVpdb pdb_v 0 pwl(0 0 $t1 0 $t2 {vdd})\n"
    foreach {kind name nodes value} $steps {
        append text "$kind$name $nodes pwl(0 0 $t1 0 $t2 $value)\n"
    }
    return $text
}

# The trim pins at code {code} (vdig levels), as benches/harness.cir drives them.
proc model::trim_pins {} {
    set text ""
    for {set k 0} {$k < 8} {incr k} {
        set lo [expr {1 << $k}]
        set hi [expr {1 << ($k + 1)}]
        append text "Vt$k trim$k 0 {vdig*(floor(code/$lo)-2*floor(code/$hi))}\n"
    }
    return $text
}

# The bandgap's loads in the macro, as benches/bg_block.cir puts them: its four 2 uA outputs into
# diode-connected nfet_01v8 (ib4 through an ammeter), vbg into the bias block's input pair and
# vbg_half into the idac's amplifier.
proc model::bg_loads {} {
    return "Vib4 ib4 ib4m 0
XMl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4 ib4m ib4m 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1 gd vbg gs 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Rgd vin gd 100k
Rgs gs 0 100k
XMg2 0 vbg_half gp vin sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rgp vin gp 100k
"
}

# p3's gate on vset, as core_wake's deck loads it: a copy of the fast loop's MP3 with source and
# well on the rail and drain on the fold diode's level, and vset's estimated wire (40 fF).
proc model::vset_load {} {
    return "Xp3 xp3 vset vr3 vr3 sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=20 ad=2.9 as=3.19 pd=40.58 ps=44.64
Vr3 vr3 0 dc 1.35 ac 0
Vx3 xp3 0 0.65
Cw_vset vset 0 40f
"
}

# The operating point's vbg (the bandgap's running state), for measure::running_vbg.
proc model::vbg_echo {node} {
    return "let vbgop = v($node)\necho \"vbg_op_v = \$&vbgop\"\n"
}

# The rail's transfer from vin at 10 Hz and 1 MHz as "NAME_re/_im" lines, from an .ac of two
# points a decade apart per decade (10 Hz .. 1 MHz).
proc model::transfer_echo {name node ref} {
    return "let hh = v($node)/v($ref)
let hre = real(hh)
let him = imag(hh)
let hdcre = hre\[0\]
let hdcim = him\[0\]
let h1mre = hre\[5\]
let h1mim = him\[5\]
echo \"${name}_dc_re = \$&hdcre\"
echo \"${name}_dc_im = \$&hdcim\"
echo \"${name}_1m_re = \$&h1mre\"
echo \"${name}_1m_im = \$&h1mim\"
"
}

# --- The bench ------------------------------------------------------------------------------

proc model::corner {} {
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            measure::fail "$name is not set: signoff runs this script"
        }
    }
    set vdd [measure::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
    set temp [measure::number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    set iload 0.0
    if {[info exists ::env(SIGNOFF_ILOAD)]} {
        set iload [measure::number $::env(SIGNOFF_ILOAD) SIGNOFF_ILOAD]
    }
    list $vdd $temp $iload
}

# The block simulations and the parameters they give: a dict name -> value (alnrailref_params).
proc model::blocks {folder vdd temp iload} {
    variable release
    variable edge
    variable window
    set stop_block [format %.6g [expr {$release + $window}]]
    set p [dict create vin0 $vdd vh_ideal 0.3]
    set t_rel [expr {$release + $edge / 2}]

    # pdctl and the bandgap, released from a long power-down at RELEASE, powered down again at the
    # end of the window for 1 us (as the wake bench's second release), and released once more.
    set t_short [expr {$release + $window + 1e-6}]
    set pwl {0 {vdig}}
    foreach {t level} [list $release {{vdig}} [expr {$release + $edge}] 0 [expr {$t_short - 1e-6}] 0 \
            [expr {$t_short - 1e-6 + $edge}] {{vdig}} $t_short {{vdig}} [expr {$t_short + $edge}] 0] {
        append pwl " [format %.6g $t] $level"
    }
    set body ".param vdd=1.8 vdig=1.8\nVsrc vsup 0 dc {vdd}\nRsrc vsup vin 0.5\n"
    append body "Vpd pd_drv 0 pwl($pwl)\nRpd pd_drv pd 100\n"
    append body "xpd vin 0 pd pd_v pdb_v pdctl\nxbg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap\n"
    append body [bg_loads]
    set stop [format %.6g [expr {$t_short + $window}]]
    run_deck $folder bg "model block run: pdctl and bandgap released from pd, then after 1 us of pd" $body \
        ".control\nsave v(vbg) v(vbg_half) v(pd_v) v(pd) v(xbg.pg)\ntran 2n $stop 0 5n\nwrdata bg.dat v(vbg) v(vbg_half) v(pd_v) v(pd) v(xbg.pg)\n.endc"
    set rows [measure::read_columns [file join $folder bg.dat] 10]
    set times [column $rows 0]
    set end [lindex $times end]
    set vbg_values [column $rows 1]
    set vh_values [column $rows 3]
    set pd_v [column $rows 5]
    set pd [column $rows 7]
    set pg [column $rows 9]
    set vin_pd [value_at $times $pd_v [expr {$release / 2}]]
    set t_pd [first_crossing $times $pd 0 $end [expr {[value_at $times $pd [expr {$release / 2}]] / 2}]]
    dict set p t_pdctl [expr {max(0.0, [first_crossing $times $pd_v 0 $end [expr {$vin_pd / 2}]] - $t_pd)}]
    set t_short_rel [expr {$t_short + $edge / 2}]
    foreach {tag from to} [list l $t_rel [expr {$t_short - 1e-6}] s $t_short_rel $end] {
        set fit [bandgap_fit $times $vbg_values $from $to 0.01]
        foreach key {td sr peak tpk srf tau} {
            dict set p bg_${key}_$tag [dict get $fit $key]
        }
    }
    dict set p vbg_f [final_value $times $vbg_values $end]
    dict set p vh_f [final_value $times $vh_values $end]
    # The start-up's re-arming: how far 1 us of power-down returns the mirror gate from its running
    # level toward its level after a long power-down.
    set pg_pd [value_at $times $pg [expr {$release / 2}]]
    set pg_run [value_at $times $pg [expr {$t_short - 1e-6 - 0.05e-6}]]
    set pg_end [value_at $times $pg [expr {$t_short - 0.02e-6}]]
    if {abs($pg_pd - $pg_run) < 1e-3} {
        measure::fail "the bandgap's mirror gate does not move in power-down ([format %.4g $pg_pd] V against [format %.4g $pg_run] V running)"
    }
    dict set p bg_arm_s [expr {min(1.0, max(0.0, ($pg_end - $pg_run) / ($pg_pd - $pg_run)))}]
    # The filter from vbg to vbg_half: for a first-order filter of a ramp, the delay of its output
    # behind its input is the time constant; read at the 60 % points of the long release's rise.
    set peak [dict get $p bg_peak_l]
    set t_vbg [first_crossing $times $vbg_values $t_rel $end [expr {0.6 * $peak}]]
    set t_vh [first_crossing $times $vh_values $t_rel $end [expr {0.6 * $peak * [dict get $p vh_f] / [dict get $p vbg_f]}]]
    dict set p vh_tau [expr {max(1e-12, $t_vh - $t_vbg)}]

    # The bandgap running: vbg's transfer from vin.
    set body ".param vdd=1.8 vdig=1.8\nVsrc vsup 0 dc {vdd} ac 1\nRsrc vsup vin 0.5\nVpd pd 0 0\n"
    append body "xpd vin 0 pd pd_v pdb_v pdctl\nxbg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap\n"
    append body [bg_loads]
    set log [run_deck $folder bg_ac "model block run: bandgap, vin to vbg" $body \
        ".control\nop\n[vbg_echo vbg]ac dec 1 10 1meg\n[transfer_echo bg vbg vin].endc"]
    measure::running_vbg $log
    set found [figures $log]
    dict set p bg_hdc [need $found bg_dc_re bg_ac]

    # The core (extracted) driven by ideal sources that replay the bandgap's start after the long
    # power-down above: vbg, and its two bias currents at 2 uA vbg / vbg_f (copies of the core
    # current whose copy into the output resistor is vbg), through the injection's overshoot.
    set replay_end [expr {$t_short - 1e-6 - 0.1e-6}]
    set vbg_f [dict get $p vbg_f]
    set body ".param vdd=1.8 vdig=1.8 iload=0 code=128\nVsrc vsup 0 dc {vdd}\nRsrc vsup vin 0.5\n"
    append body "Vpd pd_v 0 pwl(0 {vdd} [format %.6g $release] {vdd} [format %.6g [expr {$release + $edge}]] 0)\n"
    append body "Vpdb pdb_v 0 pwl(0 0 [format %.6g $release] 0 [format %.6g [expr {$release + $edge}]] {vdd})\n"
    append body "Vbg vbg 0 [replay_pwl $times $vbg_values $replay_end 1.0]\n"
    append body "Iib1 vin ib1 [replay_pwl $times $vbg_values $replay_end [expr {2e-6 / $vbg_f}]]\n"
    append body "Iib2 vin ib2 [replay_pwl $times $vbg_values $replay_end [expr {2e-6 / $vbg_f}]]\n"
    append body "Xc vin 0 pd_v pdb_v vbg ib1 ib2 vref pbias vset core\n[vset_load]"
    run_deck $folder core "model block run: core driven by the bandgap's start" $body \
        ".control\nsave v(vref) v(vset) v(vbg) v(vin)\ntran 2n $stop_block 0 5n\nwrdata core.dat v(vref) v(vset) v(vbg) v(vin)\n.endc"
    set rows [measure::read_columns [file join $folder core.dat] 8]
    set times [column $rows 0]
    set end [lindex $times end]
    set vref_values [column $rows 1]
    set vset_values [column $rows 3]
    set vbg_in [column $rows 5]
    set vin_values [column $rows 7]
    set ib_in [lmap v $vbg_in {expr {max(0.0, $v / $vbg_f)}}]
    set vref_f [final_value $times $vref_values $end]
    set vset_f [final_value $times $vset_values $end]
    set ref_gain [expr {$vref_f / [final_value $times $vbg_in $end]}]
    dict set p ref_gain $ref_gain
    dict set p set_off [expr {$vref_f - $vset_f}]
    # vref = min(vin, the bias loop's drive w), w following ref_gain vbg (alnrailref_core).
    set ref_input [lmap v $vbg_in {expr {$ref_gain * $v}}]
    set ref [driven_fit $times $ref_input $vref_values $t_rel $end 0.01 $ib_in $vin_values]
    foreach {key name} {td ref_td sr ref_sr tau ref_tau sr_dn ref_srd} {
        dict set p $name [dict get $ref $key]
    }
    # vset follows vref less p3r's Vsg (the slow loop), fitted driven by the run's own vref; it is
    # held to the rail's band: 1 % of the rail (vref), not of vset.
    set set_input [lmap v $vref_values {expr {max(0.0, $v - ($vref_f - $vset_f))}}]
    set set [driven_fit $times $set_input $vset_values $t_rel $end [expr {0.01 * $vref_f / abs($vset_f)}] $ib_in]
    foreach {key name} {td set_td sr set_sr tau set_tau} {
        dict set p $name [dict get $set $key]
    }

    # The core running: its levels and vset's transfer from vin.
    set body ".param vdd=1.8 vdig=1.8\nVsrc vsup 0 dc {vdd} ac 1\nRsrc vsup vin 0.5\n"
    append body "Vpd pd_v 0 0\nVpdb pdb_v 0 {vdd}\nVbg vbg 0 0.6\nIib1 vin ib1 2u\nIib2 vin ib2 2u\n"
    append body "Xc vin 0 pd_v pdb_v vbg ib1 ib2 vref pbias vset core\n[vset_load]"
    set log [run_deck $folder core_ac "model block run: core, levels and vin to vset" $body \
        ".control\nop\nlet vr = v(vref)\nlet vs = v(vset)\necho \"core_vref = \$&vr\"\necho \"core_vset = \$&vs\"\nac dec 1 10 1meg\n[transfer_echo set vset vin]alter @vsrc\[acmag\] = 0\nalter @vr3\[acmag\] = 1\nac lin 1 10meg 10meg\nlet kk = real(v(vset))\necho \"core_kick = \$&kk\"\n.endc"]
    set found [figures $log]
    set vset_op [need $found core_vset core_ac]
    dict set p set_hdc [need $found set_dc_re core_ac]
    # p3's gate capacitance: vset's share of a step of p3's source (the rail) at 10 MHz, above the
    # slow loop's reach.
    dict set p set_kick [need $found core_kick core_ac]

    # The fast loop after an ideal vset step to the core's vset, with its bias current; the rail
    # carries the corner's load and the idac's draw at code 128 (11.3 uA and iref's 15 uA).
    set body [drive [list I ib {vin ib} 2u V set {vset 0} [format %.6g $vset_op]]]
    append body "Xf vin 0 pd_v pdb_v ib vset vreg fastloop\nBload vreg 0 I={iload}*tanh(v(vreg)/0.1)\n"
    append body "Bidac vreg 0 I=26.3u*tanh(v(vreg)/0.1)\n"
    run_deck $folder fast "model block run: fast loop after an ideal vset step" $body \
        ".control\nsave v(xf.x) v(vreg) v(vin)\ntran 2n $stop_block 0 5n\nwrdata fast.dat v(xf.x) v(vreg) v(vin)\n.endc"
    set rows [measure::read_columns [file join $folder fast.dat] 6]
    set times [column $rows 0]
    set end [lindex $times end]
    set x_values [column $rows 1]
    set rail_values [column $rows 3]
    set vin_values [column $rows 5]
    set x [step_fit $times $x_values $t_rel $end 0.02]
    set rail_f [final_value $times $rail_values $end]
    set t_on [first_crossing $times $rail_values $t_rel $end [expr {0.05 * $rail_f}]]
    # p1 turns on when x has gone this share of its way (x may slew past its settled value first).
    set x_way [expr {[dict get $x y0] - [dict get $x final]}]
    set x_went [expr {[value_at $times $vin_values $t_on] - [value_at $times $x_values $t_on]}]
    dict set p x_on [expr {min(0.95, max(0.0, $x_went / $x_way))}]
    foreach {key name} {td x_td sr x_sr tau x_tau} {
        dict set p $name [dict get $x $key]
    }
    set rail [step_fit $times $rail_values $t_on $end 0.01]
    foreach {key name} {td rail_td sr rail_sr tau rail_tau} {
        dict set p $name [dict get $rail $key]
    }

    # The fast loop running at 0 and 2 mA: its levels and the rail's transfer from vin.
    set control ".control\n"
    foreach {tag load} {0 0 2 0.002} {
        append control "alterparam iload = $load\nreset\nop\n"
        append control "let dx = v(vin) - v(xf.x)\nlet dv = v(vreg) - v(vset)\n"
        append control "echo \"fast_xdrop$tag = \$&dx\"\necho \"fast_dv$tag = \$&dv\"\n"
        append control "ac dec 1 10 1meg\n[transfer_echo h$tag vreg vin]"
    }
    append control ".endc"
    set body ".param vdd=1.8 vdig=1.8 iload=0\nVsrc vsup 0 dc {vdd} ac 1\nRsrc vsup vin 0.5\n"
    append body "Vpd pd_v 0 0\nVpdb pdb_v 0 {vdd}\nIib vin ib 2u\nVset vset 0 [format %.6g $vset_op]\n"
    append body "Xf vin 0 pd_v pdb_v ib vset vreg fastloop\nBload vreg 0 I={iload}*tanh(v(vreg)/0.1)\n"
    append body "Bidac vreg 0 I=26.3u*tanh(v(vreg)/0.1)\n"
    set log [run_deck $folder fast_ac "model block run: fast loop at 0 and 2 mA, vin to vreg" $body $control]
    set found [figures $log]
    foreach tag {0 2} {
        dict set p x_drop$tag [need $found fast_xdrop$tag fast_ac]
        dict set p dv$tag [need $found fast_dv$tag fast_ac]
        dict set p h_dc$tag [need $found h${tag}_dc_re fast_ac]
        dict set p h_1m$tag [expr {hypot([need $found h${tag}_1m_re fast_ac], [need $found h${tag}_1m_im fast_ac])}]
    }
    set vreg_op [expr {$vset_op + [dict get $p dv0] + ([dict get $p dv2] - [dict get $p dv0]) * min(1.0, $iload / 2e-3)}]

    # The idac after an ideal vbg_half step, with ideal ib and rail, at code 128.
    set body [drive {V bgh {vbg_half 0} 0.3 I ib {vin ib} 2u}]
    append body "Vreg vreg 0 [format %.6g $vreg_op]\n[trim_pins]"
    append body "Xi vin vreg 0 pd_v pdb_v vbg_half ib trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 iref idac\n"
    append body "Viref iref iref_m 0\nXMload iref_m iref_m 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    run_deck $folder idac "model block run: idac after an ideal vbg_half step" $body \
        ".control\nsave v(xi.pg) i(viref)\ntran 2n $stop_block 0 5n\nwrdata idac.dat v(xi.pg) i(viref)\n.endc"
    set rows [measure::read_columns [file join $folder idac.dat] 4]
    set times [column $rows 0]
    set end [lindex $times end]
    set drop [lmap v [column $rows 1] {expr {$vreg_op - $v}}]
    set current [lmap i [column $rows 3] {expr {abs($i)}}]
    set pg [step_fit $times $drop $t_rel $end 0.02]
    dict set p amp_td [dict get $pg td]
    dict set p pg_sr [dict get $pg sr]
    dict set p pg_tau [dict get $pg tau]
    dict set p pg_drop [dict get $pg final]
    set i_f [final_value $times $current $end]
    set t_on [first_crossing $times $current $t_rel $end [expr {0.05 * $i_f}]]
    dict set p pg_on [value_at $times $drop $t_on]
    set fit [step_fit $times $current $t_on $end 0.02]
    foreach {key name} {td i_td sr i_sr tau i_tau} {
        dict set p $name [dict get $fit $key]
    }

    # The idac running: iref at three codes, I0 at three temperatures, iref against the rail.
    set control ".control\n"
    foreach code {0 128 255} {
        append control "alterparam code = $code\nreset\nop\nlet ii = abs(i(viref))\necho \"idac_code$code = \$&ii\"\n"
    }
    foreach {tag t} {m40 -40 27 27 125 125} {
        append control "alterparam code = 128\nreset\noption temp = $t\nop\nlet ii = abs(i(viref))\necho \"idac_temp$tag = \$&ii\"\n"
    }
    append control "alterparam code = 128\nreset\noption temp = $temp\nop\nlet ii = abs(i(viref))\necho \"idac_nominal = \$&ii\"\n"
    append control "dc Vreg 0.3 1.5 0.1\nlet ii = abs(i(viref))\n"
    for {set k 0} {$k < 13} {incr k} {
        append control "let ik = ii\[$k\]\necho \"idac_hreg$k = \$&ik\"\n"
    }
    append control ".endc"
    set body ".param vdd=1.8 vdig=1.8 code=128\nVsrc vsup 0 dc {vdd}\nRsrc vsup vin 0.5\n"
    append body "Vpd pd_v 0 0\nVpdb pdb_v 0 {vdd}\nVbgh vbg_half 0 0.3\nIib vin ib 2u\n"
    append body "Vreg vreg 0 [format %.6g $vreg_op]\n[trim_pins]"
    append body "Xi vin vreg 0 pd_v pdb_v vbg_half ib trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 iref idac\n"
    append body "Viref iref iref_m 0\nXMload iref_m iref_m 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    set log [run_deck $folder idac_op "model block run: idac at three codes, three temperatures, against the rail" $body $control]
    set found [figures $log]
    set i27 [need $found idac_temp27 idac_op]
    set im [need $found idac_tempm40 idac_op]
    set ih [need $found idac_temp125 idac_op]
    # I(T) = i27 (1 + tc1 d + tc2 d^2), d = T - 27, through the three points.
    set dm -67.0
    set dh 98.0
    set rm [expr {$im / $i27 - 1}]
    set rh [expr {$ih / $i27 - 1}]
    set tc2 [expr {($rh / $dh - $rm / $dm) / ($dh - $dm)}]
    set tc1 [expr {$rm / $dm - $tc2 * $dm}]
    dict set p i0_27 $i27
    dict set p i0_tc1 $tc1
    dict set p i0_tc2 $tc2
    set nominal [need $found idac_nominal idac_op]
    for {set k 0} {$k < 13} {incr k} {
        dict set p hreg$k [expr {[need $found idac_hreg$k idac_op] / $nominal}]
    }
    foreach code {0 128 255} {
        dict set p _code$code [need $found idac_code$code idac_op]
    }
    return $p
}

# The parameter file of model/tb_wake.sv: "name value" a line (names starting with _ are the
# bench's own and stay out).
proc model::write_params {path p} {
    set handle [open $path w]
    puts $handle "# ALNRAILREF model parameters from block simulations at this corner (benches/model.tcl)"
    dict for {name value} $p {
        if {[string index $name 0] ne "_"} {
            puts $handle "$name [format %.9g $value]"
        }
    }
    close $handle
}

# Build the model's wake bench with Verilator in FOLDER/obj and run it: returns its output.
proc model::run_model {folder params vdd temp iload} {
    variable root
    variable verilator
    set obj [file join $folder obj]
    set log [file join $folder verilator.log]
    if {[catch {
        exec {*}$verilator --binary --build-jobs 1 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
            --top-module tb_wake -Mdir $obj -o Vtb_wake \
            [file join $root model alnrailref.sv] [file join $root model tb_wake.sv] >& $log
    } message]} {
        measure::fail "the model's build failed ($message); see $log"
    }
    set binary [file join $obj Vtb_wake]
    if {![file executable $binary]} {
        measure::fail "the model's build made no $binary; see $log"
    }
    set wave [file join $folder model_wake.dat]
    if {[catch {
        exec $binary +params=$params +out=$wave +vin=$vdd +temp=$temp +iload=$iload +code=128 2>@1
    } text]} {
        measure::fail "the model's run failed: [string range $text 0 400]"
    }
    return $text
}

# The transistors' wake: the deck of benches/wake.sp with this run's netlist and header.
proc model::run_wake {folder} {
    variable root
    set handle [open [file join $root benches wake.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    set control {}
    set in_control 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.control} $line]} {
            set in_control 1
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file]} {
            set line ".include [file join $root benches $file]"
        }
        if {$in_control} {
            lappend control $line
        } else {
            lappend body $line
        }
    }
    if {![llength $control]} {
        measure::fail "benches/wake.sp has no control block"
    }
    run_deck $folder wake "benches/wake.sp on this corner's netlist and header" [join $body \n] [join $control \n]
}

# The whole macro's rail transfer from vin at 10 Hz and 1 MHz, at load LOAD: {dc_db 1mhz_db}.
proc model::macro_psrr {folder netlist stem load} {
    set control ".param iload=$load
Dp_vbg 0 xdut.vbg dprobe
.model dprobe d (is=1e-30 cjo=0)
.control
set keepopinfo
alter @vsrc\[acmag\] = 1
ac dec 1 10 1meg
let vbgop = -@dp_vbg\[vd\]
echo \"vbg_op_v = \$&vbgop\"
[transfer_echo m vreg vin].endc"
    set log [measure::run_macro $folder $stem "whole macro, vin to vreg at $load A" $netlist $control]
    measure::running_vbg $log
    set found [figures $log]
    set dc [expr {hypot([need $found m_dc_re $stem], [need $found m_dc_im $stem])}]
    set hf [expr {hypot([need $found m_1m_re $stem], [need $found m_1m_im $stem])}]
    list [expr {20 * log10($dc)}] [expr {20 * log10($hf)}]
}

# The whole macro's iref at codes 0, 128 and 255 (A): {code current ...}.
proc model::macro_iref {folder netlist} {
    set control ".control\n"
    foreach code {0 128 255} {
        append control "alterparam code = $code\nreset\nop\n[vbg_echo xdut.vbg]let ii = abs(i(viref))\necho \"macro_code$code = \$&ii\"\n"
    }
    append control ".endc"
    set log [measure::run_macro $folder macro_op "whole macro at codes 0, 128, 255" $netlist $control]
    measure::running_vbg $log
    set found [figures $log]
    set result {}
    foreach code {0 128 255} {
        lappend result $code [need $found macro_code$code macro_op]
    }
    return $result
}

proc model::run {} {
    variable out
    lassign [corner] vdd temp iload
    set folder $::env(SIGNOFF_DIR)
    if {[catch {open $::env(SIGNOFF_NETLIST) r} handle]} {
        measure::fail "can't read the netlist: $handle"
    }
    set netlist [read $handle]
    close $handle

    set p [blocks $folder $vdd $temp $iload]
    set params [file join $folder model.params]
    write_params $params $p
    set model_text [run_model $folder $params $vdd $temp $iload]
    set model_figures [figures $model_text]
    set model_times [wake_times [file join $folder model_wake.dat] 9 2]

    run_wake $folder
    set tr_times [wake_times [file join $folder wake.dat] 4 3]

    set errors {}
    set lines {}
    foreach {name rail current} $model_times {tr_name tr_rail tr_current} $tr_times {
        set e_rail [error_pct $rail $tr_rail]
        set e_iref [error_pct $current $tr_current]
        lappend errors $e_rail $e_iref
        lappend lines "t_rail_${name}_model_us = [format %.4g [expr {$rail * 1e6}]]" \
            "t_rail_${name}_us = [format %.4g [expr {$tr_rail * 1e6}]]" \
            "err_rail_${name}_pct = [format %.4g $e_rail]" \
            "t_iref_${name}_model_us = [format %.4g [expr {$current * 1e6}]]" \
            "t_iref_${name}_us = [format %.4g [expr {$tr_current * 1e6}]]" \
            "err_iref_${name}_pct = [format %.4g $e_iref]"
    }
    lappend lines "wake_err_pct = [format %.4g [measure::worst_by_magnitude $errors]]"

    lassign [macro_psrr $folder $netlist macro_ac0 0] dc0 hf0
    lassign [macro_psrr $folder $netlist macro_ac2 0.002] dc2 hf2
    set codes [macro_iref $folder $netlist]
    foreach {name value} [list \
            model_psrr_dc_0ma_db [need $model_figures model_psrr_dc_0ma_db model] psrr_dc_0ma_db $dc0 \
            model_psrr_dc_2ma_db [need $model_figures model_psrr_dc_2ma_db model] psrr_dc_2ma_db $dc2 \
            model_psrr_1mhz_2ma_db [need $model_figures model_psrr_1mhz_2ma_db model] psrr_1mhz_2ma_db $hf2] {
        lappend lines "$name = [format %.4g $value]"
    }
    foreach {code current} $codes {
        lappend lines "model_iref_code${code}_ua = [format %.5g [need $model_figures model_iref_code${code}_ua model]]" \
            "iref_code${code}_ua = [format %.5g [expr {$current * 1e6}]]"
    }
    foreach line $lines {
        puts $out $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        model::run
    } trap MEASURE {message} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
