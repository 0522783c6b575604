# Known answers and bad inputs for the real-number model (model/alnrailref.sv, through
# model/tb_unit.sv and model/tb_wake.sv, built with Verilator) and for the model bench's own
# measurements (benches/model.tcl), with a stand-in for ngspice.
#
#   tclsh tests/test_model.tcl        (tests/run.py runs it)

package require tcltest 2
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model.tcl]
set tmp [file join [tcltest::temporaryDirectory] test_model.[pid]]
file mkdir $tmp
source [file join $here common.tcl]

# Build TOP of the model's sources with Verilator into tmp/obj_TOP: the binary's path.
proc build {top} {
    set obj [file join $::tmp obj_$top]
    exec verilator --binary --build-jobs 1 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
        --top-module $top -Mdir $obj -o V$top \
        [file join $::root model alnrailref.sv] [file join $::root model $top.sv] >& [file join $::tmp $top.build.log]
    file join $obj V$top
}

# --- The model's equations (tb_unit) ---------------------------------------------------------

set unit {}
if {[catch {
    set binary [build tb_unit]
    set unit [model::figures [exec $binary]]
} message]} {
    set unit_error $message
}

proc unit {name} {
    if {![dict exists $::unit $name]} {
        error "tb_unit printed no $name: [expr {[info exists ::unit_error] ? $::unit_error : {}}]"
    }
    measure::number [dict get $::unit $name] $name
}

test eq-1 {a first-order settle reads 63.2 % at t = tau and 95.0 % at 3 tau} -body {
    list [near [unit settle_at_tau] [expr {1 - exp(-1)}] 1e-4] [near [unit settle_at_3tau] [expr {1 - exp(-3)}] 1e-4]
} -result {1 1}

test eq-2 {a slew reads SR t (a fall at its own rate); a slew then a lag reads 1 - knee exp(-(t - t_knee)/tau)} -body {
    list [near [unit slew_at_500ns] 0.5 1e-3] [near [unit slew_down_at_500ns] 0.75 1e-3] \
        [near [unit slew_then_lag] [expr {1 - 0.2 * exp(-1)}] 2e-3]
} -result {1 1 1}

test eq-3 {iref = I0 (0.8 + 0.4 code/256): 12, 15, 17.977 uA at codes 0, 128, 255} -body {
    list [near [unit iref_code0_ua] 12.0 1e-3] [near [unit iref_code128_ua] 15.0 1e-3] \
        [near [unit iref_code255_ua] [expr {15 * (0.8 + 0.4 * 255 / 256.0)}] 1e-3]
} -result {1 1 1}

test eq-4 {I0 against temperature, vbg_half and the rail's headroom} -body {
    list [near [unit iref_125c_ua] [expr {15 * (1 + 1e-3 * 98 + 2e-6 * 98 * 98)}] 1e-3] \
        [near [unit iref_vh_ua] 16.5 1e-3] [near [unit iref_headroom_ua] [expr {15 * 5.5 / 12}] 1e-3]
} -result {1 1 1}

test eq-5 {the rail is vset + dv(load): 1.35 V at 0 mA, 1.33 V at 2 mA (10 ohm); x at vin - drop} -body {
    list [near [unit vreg_0ma] 1.35 1e-4] [near [unit vreg_2ma] 1.33 1e-4] [near [unit x_0ma] 1.2 1e-3]
} -result {1 1 1}

test eq-6 {the supply transfer reads its parameters at DC (sign kept, linear in load) and 1 MHz} -body {
    list [near [unit h_dc_0ma] -2e-3 2e-5] [near [unit h_dc_1ma] 0.5e-3 2e-5] [near [unit h_dc_2ma] 3e-3 2e-5] \
        [near [unit h_1m_2ma] 0.1 2e-3]
} -result {1 1 1 1}

test eq-7 {vbg waits for its start delay; pd resets every state, so an aborted start restarts whole} -body {
    list {*}[lmap name {vbg_before_td vreg_in_pd iref_in_pd vbg_in_pd vset_in_pd xdrop_in_pd pg_in_pd} {
            expr {[unit $name] == 0}
        }] [expr {[unit t_first_ns] > 1000}] [near [unit t_abort_ns] [unit t_first_ns] 2] \
        [near [unit vbg_peak_abort] 1.2 1e-3]
} -result {1 1 1 1 1 1 1 1 1 1}

test eq-8 {the start-up's injection after a long power-down and after 1 us of it} -body {
    list [near [unit vbg_peak_long] 1.2 1e-3] [near [unit vbg_peak_short] 0.9 1e-3] \
        [expr {[unit t_short_ns] < [unit t_first_ns] - 100}]
} -result {1 1 1}

# --- The wake bench on the model (tb_wake) ---------------------------------------------------

# A parameter file from tb_unit's values, by name.
proc unit_params {} {
    set p [dict create t_pdctl 5e-9 bg_td_l 0.5e-6 bg_sr_l 2e6 bg_peak_l 1.2 bg_tpk_l 0.6e-6 \
        bg_srf_l 1e6 bg_tau_l 0.3e-6 bg_td_s 0.4e-6 bg_sr_s 2e6 bg_peak_s 0.9 bg_tpk_s 0.45e-6 \
        bg_srf_s 1e6 bg_tau_s 0.2e-6 bg_arm_s 0.5 vbg_f 0.6 vh_tau 0.1e-6 vh_f 0.3 bg_hdc 0 \
        ref_td 0.1e-6 ref_sr 2e6 ref_tau 0.2e-6 ref_gain 2.25 set_td 0.2e-6 set_sr 1e6 \
        set_tau 0.3e-6 set_off 0.55 set_hdc 0 \
        x_td 0 x_sr 1e9 x_tau 1e-9 x_drop0 0.6 x_drop2 0.9 x_on 0.5 rail_td 0 rail_sr 1e9 \
        rail_tau 10e-9 dv0 0.55 dv2 0.53 h_dc0 -2e-3 h_dc2 3e-3 h_1m0 0.05 h_1m2 0.1 amp_td 0.1e-6 \
        pg_sr 1e7 pg_tau 20e-9 pg_drop 0.5 pg_on 0.1 i_td 0 i_sr 100 i_tau 50e-9 i0_27 15e-6 \
        i0_tc1 1e-3 i0_tc2 2e-6 vh_ideal 0.3 vin0 1.8 ref_srd 2e6 set_kick 0]
    for {set k 0} {$k < 13} {incr k} {
        dict set p hreg$k [expr {min(1.0, $k / 9.0)}]
    }
    return $p
}

set wake_binary {}
catch {set wake_binary [build tb_wake]}

proc run_wake_model {params} {
    exec $::wake_binary +params=$params +out=[file join $::tmp model_wake.dat] +vin=1.8 +temp=27 \
        +iload=0 +code=128 2>@1
}

test wake-1 {the model's wake bench runs on a good parameter file: the two starts after 1 us of power-down alike, shorter than the first} -body {
    model::write_params [file join $tmp good.params] [unit_params]
    set found [model::figures [run_wake_model [file join $tmp good.params]]]
    set times [model::wake_times [file join $tmp model_wake.dat] 9 2]
    lassign $times n1 r1 i1 n2 r2 i2 n3 r3 i3
    list $n1 $n2 $n3 [expr {$r2 < $r1 - 0.1e-6}] [near $r2 $r3 5e-9] [near $i2 $i3 5e-9] [expr {$r1 > 1e-6}] \
        [near [model::need $found model_iref_code128_ua x] 15.0 1e-3] \
        [near [model::need $found model_psrr_dc_2ma_db x] [expr {20 * log10(3e-3)}] 0.05] \
        [near [model::need $found model_psrr_1mhz_2ma_db x] -20 0.2]
} -result {long short abort 1 1 1 1 1 1 1}

test wake-2 {a missing, unknown, repeated or garbled parameter stops the model's run} -body {
    set good [read_file [file join $tmp good.params]]
    set cases [list \
        [regsub -line {^bg_tau_l .*$} $good {}] \
        "$good\nbogus 1\n" \
        "$good\nbg_tau_l 1e-6\n" \
        [regsub -line {^bg_tau_l .*$} $good {bg_tau_l x1}] \
        [regsub -line {^bg_tau_l .*$} $good {bg_tau_l}]]
    set k 0
    lmap text $cases {
        catch {run_wake_model [write_file bad[incr k].params $text]}
    }
} -result {1 1 1 1 1}

test wake-3 {no parameter file: the run fails} -body {
    catch {run_wake_model [file join $tmp nothing.params]}
} -result 1

# --- The bench's measurements ----------------------------------------------------------------

# A response of alnrailref_settle's equation, sampled every STEP: {times values}.
proc settle_wave {y0 a td sr tau step stop} {
    set times {}
    set values {}
    set knee [expr {$sr * $tau}]
    set t_knee [expr {$knee >= $a ? 0.0 : ($a - $knee) / $sr}]
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        set s [expr {$t - $td}]
        if {$s <= 0} {
            set e $a
        } elseif {$knee >= $a} {
            set e [expr {$a * exp(-$s / $tau)}]
        } elseif {$s < $t_knee} {
            set e [expr {$a - $sr * $s}]
        } else {
            set e [expr {$knee * exp(-($s - $t_knee) / $tau)}]
        }
        lappend values [expr {$y0 + ($a - $e) * ($a > 0 ? 1 : 1)}]
    }
    list $times $values
}

test fit-1 {settle_model: a slew into the band, a slew then a lag, a lag alone} -body {
    list [near [model::settle_model 0 1e6 0 1.0 0.01] 0.99e-6 1e-12] \
        [near [model::settle_model 0.5e-6 1e6 0.2e-6 1.0 0.01] [expr {0.5e-6 + 0.8e-6 + 0.2e-6 * log(20)}] 1e-12] \
        [near [model::settle_model 0 1e9 1e-6 1.0 0.01] [expr {1e-6 * log(100)}] 1e-12]
} -result {1 1 1}

test fit-2 {step_fit recovers the start, slew and lag of a known response} -body {
    lassign [settle_wave 0.0 1.0 0.5e-6 1e6 0.2e-6 5e-9 8e-6] times values
    set fit [model::step_fit $times $values 0.0 8e-6 0.01]
    list [near [dict get $fit td] 0.5e-6 5e-9] [near [expr {[dict get $fit sr] / 1e6}] 1 0.01] \
        [near [expr {[dict get $fit tau] / 0.2e-6}] 1 0.02] [near [dict get $fit final] 1.0 1e-6] \
        [near [dict get $fit settle] [expr {0.5e-6 + 0.8e-6 + 0.2e-6 * log(20)}] 1e-8]
} -result {1 1 1 1 1}

test fit-3 {a falling response (x leaving vin) is fitted as well; a pure lag settles where it does} -body {
    lassign [settle_wave 0.0 1.0 0.0 1e12 1e-6 5e-9 10e-6] times values
    set falling [lmap v $values {expr {1.8 - 0.7 * $v}}]
    set fit [model::step_fit $times $falling 0.0 10e-6 0.02]
    set band [expr {0.02 * (1.8 - 0.7)}]
    list [near [dict get $fit final] 1.1 1e-4] \
        [near [model::settle_model [dict get $fit td] [dict get $fit sr] [dict get $fit tau] 0.7 $band] [dict get $fit settle] 1e-9] \
        [near [dict get $fit settle] [expr {1e-6 * log(0.7 / $band)}] 1e-8]
} -result {1 1 1}

test fit-4 {a signal that does not move, or never reaches 60 %, has no fit} -body {
    lassign [settle_wave 0.0 1.0 0.0 1e6 0.2e-6 5e-9 8e-6] times values
    set flat [lmap v $values {expr {0.6}}]
    list [catch {model::step_fit $times $flat 0.0 8e-6 0.01} a] [string match "*does not move*" $a] \
        [catch {model::first_crossing $times $values 0 8e-6 1.5} b] [string match "*never reaches*" $b] \
        [catch {model::value_at $times $values 9e-6} c] [string match "no sample*" $c]
} -result {1 1 1 1 1 1}

test fit-5 {first_crossing and value_at interpolate, final_value is the tail's mean} -body {
    set times {0 1 2 3 4}
    set values {0 0 2 4 4}
    list [model::first_crossing $times $values 0 4 1.0] [model::value_at $times $values 2.5] \
        [model::final_value $times $values 4 1.5] [model::first_crossing $times {4 4 2 0 0} 0 4 1.0]
} -result {1.5 3.0 4.0 2.5}

test fit-6 {bandgap_fit reads the injection's rise, peak and release, then the settling} -body {
    # Rise at 2 V/us from 0.5 us to a 1.2 V peak at 1.1 us, then the slew-and-lag return to 0.6 V.
    lassign [settle_wave 0.0 0.6 0.0 1e6 0.1e-6 5e-9 9e-6] t_fall v_fall
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend times $t
        if {$t < 0.5e-6} {
            lappend values 0.0
        } elseif {$t < 1.1e-6} {
            lappend values [expr {2e6 * ($t - 0.5e-6)}]
        } else {
            lappend values [expr {1.2 - [model::value_at $t_fall $v_fall [expr {$t - 1.1e-6}]]}]
        }
    }
    set fit [model::bandgap_fit $times $values 0.0 10e-6 0.01]
    list [near [dict get $fit td] 0.5e-6 1e-8] [near [expr {[dict get $fit sr] / 2e6}] 1 0.01] \
        [near [dict get $fit peak] 1.2 1e-3] [near [dict get $fit tpk] 0.6e-6 1e-8] \
        [near [expr {[dict get $fit srf] / 1e6}] 1 0.02] [near [expr {[dict get $fit tau] / 0.1e-6}] 1 0.03]
} -result {1 1 1 1 1 1}

test fit-7 {driven_fit recovers the slew, start and lag of an element driven by a ramp} -body {
    set times {}
    set input {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend times $t
        lappend input [expr {min(1.0, 0.5e6 * $t)}]
    }
    set output [model::driven_response $times $input 0.0 0.0 0.3e-6 0.4e6 0.5e-6]
    set fit [model::driven_fit $times $input $output 0.0 10e-6 0.01]
    list [near [dict get $fit td] 0.3e-6 0.03e-6] [near [expr {[dict get $fit tau] / 0.5e-6}] 1 0.1] \
        [near [dict get $fit settle] [measure::settle_time $times $output 0.0 10e-6 0.01] 1e-12]
} -result {1 1 1}

test err-1 {the error is (model - transistors) / transistors, sign kept; a zero time fails} -body {
    list [near [model::error_pct 5.5e-6 5e-6] 10 1e-9] [near [model::error_pct 4.5e-6 5e-6] -10 1e-9] \
        [catch {model::error_pct 1e-6 0}]
} -result {1 1 1}

test fig-1 {figures: a missing or garbled figure fails when it is needed} -body {
    set found [model::figures "Circuit\nbg_dc_re = -1.5e-05\nbad = 0x12\n reltol = 0.001 \n"]
    list [near [model::need $found bg_dc_re x] -1.5e-5 1e-12] [catch {model::need $found bad x} a] [string match "*not a number*" $a] \
        [catch {model::need $found absent x} b] [string match "x printed no absent" $b]
} -result {1 1 1 1 1}

# A wake file (time, rail, iref) in which each release settles after its own known time.
proc wake_file {name columns} {
    set lines {}
    for {set k 0} {$k <= 10300} {incr k} {
        set t [expr {$k * 5e-9}]
        set rail 1.35
        set iref 15e-6
        foreach {start t_r t_i} {2e-6 5e-6 6e-6 18e-6 4e-6 5e-6 36.5e-6 4.5e-6 7e-6} {
            if {$t >= $start && $t < $start + 15e-6} {
                set s [expr {$t - $start}]
                set rail [expr {$s < $t_r ? 1.2 : 1.35}]
                set iref [expr {$s < $t_i ? 10e-6 : 15e-6}]
            }
        }
        if {$columns == 4} {
            lappend lines "[format %.6e $t] $rail [format %.6e $t] $iref"
        } else {
            lappend lines "[format %.6e $t] $rail $iref"
        }
    }
    write_file $name "[join $lines \n]\n"
}

test wake-4 {wake_times reads each release's settling, from either file's columns} -body {
    set a [model::wake_times [wake_file w4.dat 4] 4 3]
    set b [model::wake_times [wake_file w3.dat 3] 3 2]
    list [lmap v $a {expr {[string is double $v] ? round($v * 1e8) : $v}}] [expr {$a eq $b}]
} -result {{long 500 600 short 400 500 abort 450 700} 1}

test wake-5 {a missing or garbled wake file fails} -body {
    set good [read_file [wake_file w5.dat 4]]
    list [catch {model::wake_times [file join $tmp none.dat] 4 3} a] [string match "can't read*" $a] \
        [catch {model::wake_times [write_file g.dat [string map {1.35 1.3x5} $good]] 4 3} b] [string match "*not a number*" $b] \
        [catch {model::wake_times [write_file c.dat [string range $good 0 20000]] 4 3} c]
} -result {1 1 1 1 1}

# The transistors' wake deck through a stand-in for ngspice that copies a prepared wake.dat.
proc fake_wake {dat log {code 0}} {
    set dir [file join $::tmp run[incr ::runs]]
    file mkdir $dir
    set fake [write_file fake$::runs.tcl [string map [list @DAT@ $dat @LOG@ $log @CODE@ $code] {
        if {[file exists {@DAT@}]} { file copy -force {@DAT@} wake.dat }
        puts -nonewline {@LOG@}
        exit @CODE@
    }]]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_NETLIST) [file join $::here cases flat_core.spice]
    set ::env(SIGNOFF_HEADER) [write_file header.spice "* header\n"]
    set measure::ngspice [list [info nameofexecutable] $fake]
    try {
        model::run_wake $dir
        model::wake_times [file join $dir wake.dat] 4 3
    } finally {
        set measure::ngspice {ngspice -b}
    }
}

test run-1 {the wake deck is benches/wake.sp with this run's netlist and header; its figures come out} -body {
    set times [fake_wake [wake_file w6.dat 4] "Circuit: wake\n"]
    set deck [read_file [file join $tmp run$runs wake.sp]]
    list [lindex $times 0] [expr {round([lindex $times 1] * 1e8)}] \
        [string match "*\n.include $env(SIGNOFF_NETLIST)\n*" $deck] \
        [string match "*\n.include $root/benches/harness.cir\n*" $deck] \
        [string match "*\nVpd pd_drv 0 pwl(*\n.include $env(SIGNOFF_HEADER)\n.control\n*tran 5n 51.5u\n*.endc\n.end\n" $deck]
} -result {long 500 1 1 1}

test run-2 {an ngspice error, an exit code or a missing wake.dat fails} -body {
    set dat [wake_file w7.dat 4]
    list [catch {fake_wake $dat "Error: no such vector\n"} a] [string match "ngspice failed: Error*" $a] \
        [catch {fake_wake $dat "" 1} b] [string match "ngspice failed: exit code 1*" $b] \
        [catch {fake_wake [file join $tmp none.dat] ""} c] [string match "can't read*wake.dat*" $c]
} -result {1 1 1 1 1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $tmp
exit [expr {$failed > 0}]
