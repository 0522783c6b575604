# Known answers and bad inputs for the wake bench's post script (benches/wake_post.tcl): the
# settling times of each release read from a wake.dat written as ngspice's wrdata writes it, the
# longest of them in either place, and files cut short or garbled, in the script's process and as
# signoff starts it.
#
#   tclsh tests/test_wake_post.tcl        (tests/run.py runs it)

package require tcltest 2
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches wake_post.tcl]
source $script
set tmp [file join [tcltest::temporaryDirectory] test_wake_post.[pid]]
file mkdir $tmp
source [file join $here common.tcl]

proc write_file {name text} {
    set path [file join $::tmp $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# wake.dat of a run to STOP seconds, every 10 ns: time, vreg, time, i(viref). In each release's
# window (benches/wake.sp) vreg rises as 1.35 (1 - exp(-t/tau)) and i(viref) as -15u (1 - exp(-t/tau))
# with t from the release, one tau each from RAIL_TAUS and IREF_TAUS (long, short, abort); outside
# the windows both are 0, as in power-down. They settle in tau ln 100 (1 %) and tau ln 50 (2 %).
# A tau of "ring" makes vreg ring round 1.35 V by 5 % with a 0.4 us period, never settling.
proc wake_dat {rail_taus iref_taus {stop 51.5e-6}} {
    set lines {}
    for {set k 0} {$k * 10e-9 <= $stop * (1 + 1e-12)} {incr k} {
        set t [expr {$k * 10e-9}]
        set vreg 0.0
        set iref 0.0
        foreach {start end} {2e-6 17e-6 18e-6 33e-6 36.5e-6 51.5e-6} tau_v $rail_taus tau_i $iref_taus {
            if {$t >= $start && $t <= $end} {
                if {$tau_v eq "ring"} {
                    set vreg [expr {1.35 * (1 + 0.05 * sin(2 * acos(-1.0) * ($t - $start) / 0.4e-6))}]
                } else {
                    set vreg [expr {1.35 * (1 - exp(-($t - $start) / $tau_v))}]
                }
                set iref [expr {-15e-6 * (1 - exp(-($t - $start) / $tau_i))}]
            }
        }
        set time [format %.9e $t]
        lappend lines " $time  [format %.9e $vreg]  $time  [format %.9e $iref]"
    }
    return "[join $lines \n]\n"
}

set ln100 [expr {log(100)}]
set ln50 [expr {log(50)}]
# The longest settling: the abort's rail and the short release's current.
set dat_a [wake_dat {1.0e-6 0.5e-6 1.5e-6} {0.8e-6 1.5e-6 0.4e-6}]
# The same taus moved round: the long release's rail and the abort's current.
set dat_b [wake_dat {1.5e-6 1.0e-6 0.5e-6} {0.4e-6 0.8e-6 1.5e-6}]

# The figures as a dict, checked against {name tau ln} each (tau in us).
proc check {figures want} {
    set result {}
    foreach {name tau ln} $want {
        lappend result $name [near [dict get $figures $name] [expr {$tau * $ln}] 0.02]
    }
    list [dict keys $figures] $result
}

set names {t_rail_long_us t_iref_long_us t_rail_short_us t_iref_short_us t_rail_abort_us t_iref_abort_us t_rail_us t_iref_us}

test figures-1 {each release's settling time, the rail to 1 % and the current to 2 %, and the longest} -body {
    check [wake::figures [write_file a/wake.dat $dat_a]] [list \
        t_rail_long_us 1.0 $ln100 t_iref_long_us 0.8 $ln50 t_rail_short_us 0.5 $ln100 t_iref_short_us 1.5 $ln50 \
        t_rail_abort_us 1.5 $ln100 t_iref_abort_us 0.4 $ln50 t_rail_us 1.5 $ln100 t_iref_us 1.5 $ln50]
} -result [list $names {t_rail_long_us 1 t_iref_long_us 1 t_rail_short_us 1 t_iref_short_us 1 t_rail_abort_us 1 t_iref_abort_us 1 t_rail_us 1 t_iref_us 1}]

test figures-2 {the longest wherever it lies: the first release's rail, the last release's current} -body {
    check [wake::figures [write_file b/wake.dat $dat_b]] [list \
        t_rail_long_us 1.5 $ln100 t_iref_long_us 0.4 $ln50 t_rail_short_us 1.0 $ln100 t_iref_short_us 0.8 $ln50 \
        t_rail_abort_us 0.5 $ln100 t_iref_abort_us 1.5 $ln50 t_rail_us 1.5 $ln100 t_iref_us 1.5 $ln50]
} -result [list $names {t_rail_long_us 1 t_iref_long_us 1 t_rail_short_us 1 t_iref_short_us 1 t_rail_abort_us 1 t_iref_abort_us 1 t_rail_us 1 t_iref_us 1}]

test figures-3 {a file cut short, a half-written line, a word, a missing file: each fails} -body {
    set lines [split [string trimright $dat_a \n] \n]
    set half "[join [lrange $lines 0 end-1] \n]\n[join [lrange [lindex $lines end] 0 1] {  }]\n"
    list [catch {wake::figures [write_file cut/wake.dat [wake_dat {1.0e-6 0.5e-6 1.5e-6} {0.8e-6 1.5e-6 0.4e-6} 45e-6]]} a] \
            [string match "the run ends at 4.5e-05 s, before the window's end 5.15e-05 s" $a] \
        [catch {wake::figures [write_file half/wake.dat $half]} b] [string match "*wake.dat:5151: 2 columns, expected 4" $b] \
        [catch {wake::figures [write_file word/wake.dat [string map {" 1.350000000e+00 " " 1.35O000000e+00 "} $dat_a]]} c] \
            [string match "*: not a number: 1.35O000000e+00" $c] \
        [catch {wake::figures [file join $tmp none wake.dat]} d] [string match "can't read*" $d]
} -result {1 1 1 1 1 1 1 1}

test figures-4 {a rail still ringing at the end of its window fails} -body {
    wake::figures [write_file ring/wake.dat [wake_dat {1.0e-6 0.5e-6 ring} {0.8e-6 1.5e-6 0.4e-6}]]
} -returnCodes error -match glob -result {still outside +-1% of * in the last 0.2 us}

# The script as signoff starts it, on the wake.dat in DIR: {exit_code stdout stderr}.
proc cli {dir} {
    set status 0
    set out [file join $::tmp stdout]
    set err [file join $::tmp stderr]
    try {
        exec env SIGNOFF_DIR=$dir [info nameofexecutable] $::script >$out 2>$err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set handle [open $out r]
    set stdout [read $handle]
    close $handle
    set handle [open $err r]
    set stderr [read $handle]
    close $handle
    list $status $stdout $stderr
}

test cli-1 {the figures as signoff reads them, four significant digits, and exit 0} -body {
    lassign [cli [file join $tmp a]] status out err
    set figures {}
    foreach line [split [string trimright $out \n] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list $status $err [dict keys $figures] [near [dict get $figures t_rail_us] [expr {1.5 * $ln100}] 0.02] \
        [near [dict get $figures t_iref_us] [expr {1.5 * $ln50}] 0.02] \
        [string equal $figures [dict map {name value} [wake::figures [file join $tmp a wake.dat]] {format %.4g $value}]]
} -result [list 0 {} $names 1 1 1]

test cli-2 {a file cut short, or no SIGNOFF_DIR, exits 1 with the reason} -body {
    list [cli [file join $tmp cut]] [cli [file join $tmp half]] \
        [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $script} message] $message
} -result [list {1 {} {wake_post.tcl: the run ends at 4.5e-05 s, before the window's end 5.15e-05 s
}} [list 1 {} "wake_post.tcl: $tmp/half/wake.dat:5151: 2 columns, expected 4\n"] \
    1 {wake_post.tcl: SIGNOFF_DIR is not set: signoff runs this script}]

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $tmp
exit [expr {$failed > 0}]
