#!/usr/bin/env tclsh
# ALNRAILREF crossings: each block's shortest bench, once, outside sign-off, at the crossings that
# the specification's ranges allow and the locked corners do not pair (the specification, "The
# check"; the architecture, section 5, "Crossings").
#
#   tclsh benches/crossings.tcl ?-j N? ?-only GLOB? ?-table-only?      (make crossings)
#
#   -j N          ngspice runs at once (1 or 2; default 2: the machine is shared)
#   -only GLOB    run only the cases whose name matches GLOB; the table goes to
#                 build/crossings/table.md and doc/corners.md is left alone
#   -table-only   run nothing: judge the run folders already under build/crossings/ and write
#                 the table again
#
# The locked corners pair ss with res and cap high and ff with res and cap low, and sign-off runs
# only locked corners, so this script writes its own run folders, one a case, under
# build/crossings/<case>/<run>/: run.sp (the kit's continuous model files for the process, res
# and cap, as sign-off's header has them, the temperature and the parameters, the leaf netlists
# from build/xschem/ and the bench deck with its includes inlined, then the parameters again,
# since ngspice keeps the last value), .spiceinit, run.log (ngspice's output) and, for wake,
# post.log (benches/wake_post.tcl). It parses the "name = number" figures and judges each against
# its row, read from the locked limits (signoff/alnrailref.limits.toml) or the project's own rows
# (signoff/alnrailref.toml); the idac's own tests are typed in below. A run that is missing,
# crashed, timed out, printed an ngspice error or left a figure out or garbled is FAILED, never met.
# The table goes between the markers of doc/corners.md (the rest of that file is hand-written).
# The exit code is 0 only when every figure is met.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval cross {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable out [file join $root build crossings]
    variable jobs 2
    # A run longer than this is killed and FAILED (the longest, a wake run, takes under a minute).
    variable timeout_s 900
    # The leaf blocks' schematics, and the drawn core (biasblk and slowamp) as its extraction, as
    # sign-off simulates it: build/extracted/core.spice (`signoff extract signoff/core.toml core`,
    # which `make crossings` runs); the decks' include of netlist/core.spice, the core's
    # hierarchical schematic level, is left out of the inlined deck.
    variable blocks {bandgap fastloop idac pdctl}
    variable extracted_core [file join $root build extracted core.spice]
    variable begin_mark "<!-- BEGIN crossings table: written by benches/crossings.tcl (make crossings); edit the script, not this table -->"
    variable end_mark "<!-- END crossings table -->"

    # bench -> deck (from the project's root) and the command run after it, if any
    variable decks {
        reg         {benches/reg.sp {}}
        bg_start    {benches/bg_start.sp {}}
        iq          {benches/iq.sp {}}
        wake        {benches/wake.sp {tclsh benches/wake_post.tcl}}
        pd          {benches/pd.sp {}}
        idac_limits {benches/blocks/idac_limits.sp {}}
    }

    # What each bench's figure is judged against: {figure row ?condition?}. A row name is looked up
    # in the sign-off files; "own:NAME" is one of the tests typed in below (own_tests); "info" is
    # printed and judged by nothing. A condition "iload=X" restricts the figure to that load, as
    # the row's own `at` does.
    variable figures {
        reg {
            {vreg rail}
            {psrr_dc_db psrr_dc}
            {psrr_1mhz_db psrr_1mhz iload=0.002}
            {dropout_v info}
        }
        bg_start {
            {vbg_v startup_bandgap_mismatch}
        }
        iq {
            {iq_ua iq}
        }
        wake {
            {t_rail_us wake_rail}
            {t_iref_us wake_iref}
        }
        pd {
            {ipd_ua ipd_no_junction}
        }
        idac_limits {
            {iref_c0_load_ua info}
            {vout_c0_load_v info}
            {iref_c0_low_ua info}
            {iref_c0_high_ua info}
            {vout_c0_high_v info}
            {shift_c0_pct own:idac_compliance}
            {sat_c0_loop_v own:idac_saturation}
            {verr_c0_mv info}
            {sat_c0_out_v own:idac_saturation}
            {iref_c255_load_ua info}
            {vout_c255_load_v info}
            {iref_c255_low_ua info}
            {iref_c255_high_ua info}
            {vout_c255_high_v info}
            {shift_c255_pct own:idac_compliance}
            {sat_c255_loop_v own:idac_saturation}
            {verr_c255_mv info}
            {sat_c255_out_v own:idac_saturation}
        }
    }

    # The idac's own tests at its limits; no locked row holds the DAC at codes 0 and 255.
    # idac_compliance: the current with the pin at vreg - 0.55 V (the pin table's compliance limit)
    #   within 2% of the current with the pin at 0 V, at the same code; 2% is the tolerance of the
    #   trimmed current (row iref_trimmed, 14.7..15.3 uA), so the pin's range must not move the
    #   current by more than the trim holds it to.
    # idac_saturation: every device of the V-to-I loop and of the output mirror and cascodes has
    #   |vds| at or above its vdsat (the DAC stays in regulation). The loop's error vr - vbg_half is
    #   printed, not judged: its systematic part is the design's (+3.6% at tt, 125 C, which cancels
    #   part of R0's temperature coefficient, as the idac's design note has it); what it does to the
    #   current over temperature is the drift, judged against the row iref_drift (drift_results).
    variable own_tests {
        idac_compliance {min -2 max 2 unit %}
        idac_saturation {min 0 unit V}
    }
}

# ------------------------------------------------------------------------------- the cases

# Every case: a dict of name, kind, process, res, cap, temp, vdd, vdig and runs (a list of
# {bench iload}). iload is in amperes; {} where the bench takes none.
proc cross::cases {} {
    set cases {}
    # Passives against transistors: ss with res and cap low, ff with res and cap high, at both
    # temperature ends and both supply ends; vdig at vin.
    foreach {process rc} {ss low ff high} {
        foreach temp {-40 125} {
            foreach vdd {1.62 1.98} {
                lappend cases [dict create name "${process}_res-${rc}_cap-${rc}_${temp}C_vin$vdd" kind passives \
                    process $process res $rc cap $rc temp $temp vdd $vdd vdig $vdd \
                    runs {{reg 0} {reg 0.002} {bg_start {}} {iq 0} {iq 0.002} {wake 0} {wake 0.002}}]
            }
        }
    }
    # The logic level against the supply: vdig 1.62 V with vin 1.98 V and the reverse, at 27 C, at
    # tt and at ss and ff with the locked pairing of res and cap.
    foreach {process rc} {tt nom ss high ff low} {
        foreach {vdd vdig} {1.98 1.62 1.62 1.98} {
            lappend cases [dict create name "${process}_res-${rc}_cap-${rc}_27C_vin${vdd}_vdig$vdig" kind vdig \
                process $process res $rc cap $rc temp 27 vdd $vdd vdig $vdig \
                runs {{reg 0} {reg 0.002} {pd {}} {wake 0} {wake 0.002}}]
        }
    }
    # The current DAC at codes 0 and 255 with iref at its compliance limit: ss and ff, each with
    # res and cap at both ends (the locked pairing and the crossing), -40 and 125 C, and 27 C as the
    # reference of the drift (drift_results). The rail at its lowest: vin 1.62 V and 2 mA.
    foreach process {ss ff} {
        foreach rc {low high} {
            foreach temp {-40 27 125} {
                lappend cases [dict create name "idac_${process}_res-${rc}_cap-${rc}_${temp}C_vin1.62" kind idac \
                    process $process res $rc cap $rc temp $temp vdd 1.62 vdig 1.62 \
                    runs {{idac_limits 0.002}}]
            }
        }
    }
    return $cases
}

proc cross::run_name {bench iload} {
    if {$iload eq ""} { return $bench }
    return "${bench}_[format %g [expr {$iload * 1e3}]]mA"
}

# ------------------------------------------------------------------------------- the run deck


# A deck's lines with each .include replaced by the included file (paths relative to the file
# that names them), its title turned into a comment and every .end dropped. A .lib line is an
# error: the models come from the header.
proc cross::inline {path {depth 0}} {
    if {$depth > 8} { error "includes nested too deep at $path" }
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set out {}
    set first 1
    foreach line $lines {
        if {$first && $depth == 0} {
            lappend out "* bench: $line"
            set first 0
            continue
        }
        set first 0
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            if {[file normalize $name] eq [file normalize [file join $::cross::root netlist core.spice]]} {
                lappend out "* [file normalize $name] left out: the drawn core's extraction stands for it"
                continue
            }
            lappend out "* from [file normalize $name]"
            lappend out {*}[inline [file normalize $name] [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.lib\s} $line]} {
            error "$path: a .lib line; the models come from the crossing's header"
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend out $line
        }
    }
    return $out
}

proc cross::params_line {case iload} {
    set line ".param vdd=[dict get $case vdd] vdig=[dict get $case vdig]"
    if {$iload ne ""} { append line " iload=$iload" }
    return $line
}

# Writes the run folder of one run of a case; returns its path.
proc cross::write_run {case bench iload} {
    variable root
    variable out
    variable decks
    variable blocks
    set dir [file join $out [dict get $case name] [run_name $bench $iload]]
    file delete -force $dir
    file mkdir $dir
    set kit [measure::kit_files [dict get $case process] [dict get $case res] [dict get $case cap]]
    set deck [file join $root [lindex [dict get $decks $bench] 0]]
    set body [inline $deck]
    set lines [list \
        "* crossing [dict get $case name]: [dict get $case process], res [dict get $case res], cap [dict get $case cap], [dict get $case temp] C, vin [dict get $case vdd] V, vdig [dict get $case vdig] V; [run_name $bench $iload]" \
        "* written by benches/crossings.tcl" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach f $kit { lappend lines ".include $f" }
    lappend lines ".option seed=1" ".temp [dict get $case temp]" [params_line $case $iload]
    variable extracted_core
    foreach b $blocks {
        set n [file join $root build xschem $b.spice]
        if {![file readable $n]} { error "missing netlist $n (make netlists)" }
        lappend lines ".include $n"
    }
    if {![file readable $extracted_core]} {
        error "missing $extracted_core (signoff extract signoff/core.toml core)"
    }
    lappend lines ".include $extracted_core"
    lappend lines {*}$body
    lappend lines "* the crossing's parameters again: ngspice keeps the last value" [params_line $case $iload] ".end"
    set f [open [file join $dir run.sp] w]
    puts $f [join $lines "\n"]
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    return $dir
}

# ------------------------------------------------------------------------------- parsing and judging

# The "name = number" figures of a log: a dict name -> list of values. A line whose value is not a
# finite number is kept as garbled, under the name "garbled:NAME", so that the figure fails.
proc cross::parse_figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} { continue }
        if {[is_number $value]} {
            dict lappend found $name [expr {double($value)}]
        } else {
            dict lappend found garbled:$name $value
        }
    }
    return $found
}

proc cross::is_number {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[regexp -nocase {nan|inf} $text]} { return 0 }
    set v [expr {double($text)}]
    return [expr {$v == $v && abs($v) < 1e300}]
}

# ngspice's own failures in a log (the project's list, measure::ngspice_errors in
# benches/measure.tcl, and a failed measure).
proc cross::log_errors {text} {
    set errors {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y} $line] || [regexp {Timestep too small|simulation\(s\) aborted} $line]
            || [regexp -nocase {\ymeas\w*\y.*\yfailed\y} $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# Judges the values printed under one name against min and max ({} where none).
# Returns {verdict worst note}: verdict is met, missed or FAILED; worst is the value with the least
# margin (or {} when there is none to show).
proc cross::judge {values min max} {
    if {[llength $values] == 0} {
        return {FAILED {} "no figure"}
    }
    if {$min eq "" && $max eq ""} {
        error "a judged figure needs a min or a max"
    }
    set worst {}
    set least {}
    foreach v $values {
        if {![is_number $v]} { return [list FAILED {} "not a number: $v"] }
        set margin Inf
        if {$min ne ""} { set margin [expr {min($margin, $v - $min)}] }
        if {$max ne ""} { set margin [expr {min($margin, $max - $v)}] }
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $v
        }
    }
    # A figure that meets a lone, non-negative max only by being negative is no measurement.
    if {$min eq "" && $max >= 0} {
        foreach v $values {
            if {$v < 0} { return [list FAILED $v "negative against a lone max"] }
        }
    }
    if {$least < 0} { return [list missed $worst ""] }
    return [list met $worst ""]
}

# The [[spec]] rows of the sign-off files: a dict name -> dict {figure min max stretch}.
proc cross::read_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set f [open $path r]
        set text [read $f]
        close $f
        set current ""
        foreach line [split $text "\n"] {
            set line [regsub {\s+#.*$} $line ""]
            if {[regexp {^\s*\[\[?([A-Za-z_.]+)\]\]?\s*$} $line -> table]} {
                if {$current ne ""} { dict set rows [dict get $current name] $current }
                set current [expr {$table eq "spec" ? [dict create name "" figure "" min "" max "" stretch 0 corners {}] : ""}]
                continue
            }
            if {$current eq ""} { continue }
            if {[regexp {^\s*(name|figure)\s*=\s*"([^"]*)"\s*$} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^\s*(min|max)\s*=\s*(\S+)\s*$} $line -> key value]} {
                if {![is_number $value]} { error "$path: $key = $value is not a number" }
                dict set current $key $value
            } elseif {[regexp {^\s*stretch\s*=\s*true\s*$} $line]} {
                dict set current stretch 1
            } elseif {[regexp {^\s*corners\s*=\s*\[([^\]]*)\]\s*$} $line -> list]} {
                dict set current corners [regexp -all -inline {[A-Za-z0-9_]+} $list]
            }
        }
        if {$current ne ""} { dict set rows [dict get $current name] $current }
    }
    return $rows
}

# The limit of a figure: {min max label}. A row that is missing or names another figure is an error.
proc cross::limit_of {rows bench figure row} {
    variable own_tests
    if {[string match own:* $row]} {
        set test [dict get $own_tests [string range $row 4 end]]
        set min [expr {[dict exists $test min] ? [dict get $test min] : ""}]
        set max [expr {[dict exists $test max] ? [dict get $test max] : ""}]
        return [list $min $max "[range_text $min $max] ([string range $row 4 end], this script's own test)"]
    }
    if {![dict exists $rows $row]} { error "row $row is not in the sign-off files" }
    set r [dict get $rows $row]
    if {[dict get $r figure] ne "$bench.$figure"} {
        error "row $row judges [dict get $r figure], not $bench.$figure"
    }
    set min [dict get $r min]
    set max [dict get $r max]
    if {$min eq "" && $max eq ""} { error "row $row has no min or max" }
    set label "[range_text $min $max] ($row"
    if {[dict get $r stretch]} { append label ", stretch" }
    if {[llength [dict get $r corners]]} { append label ", locked at [join [dict get $r corners] {, }]" }
    return [list $min $max "$label)"]
}

proc cross::range_text {min max} {
    if {$min ne "" && $max ne ""} { return "$min..$max" }
    if {$min ne ""} { return ">= $min" }
    return "<= $max"
}

proc cross::read_file {path} {
    if {![file readable $path]} { return "" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Judges one run folder. Returns a list of result dicts {figure value limit verdict note}.
proc cross::judge_run {rows bench iload dir} {
    variable figures
    set status [read_file [file join $dir status]]
    set text [read_file [file join $dir run.log]]
    append text "\n" [read_file [file join $dir post.log]]
    set problem ""
    set status [string trim $status]
    if {$status ne "" && $status ne "ok"} {
        set problem $status
    } elseif {![file exists [file join $dir run.log]]} {
        set problem "no run"
    } elseif {$status eq ""} {
        set problem "no exit status"
    } elseif {[llength [set errors [log_errors $text]]]} {
        set problem "ngspice: [lindex $errors 0]"
    }
    set found [parse_figures $text]
    set results {}
    foreach item [dict get $figures $bench] {
        lassign $item figure row condition
        if {$condition ne ""} {
            regexp {^iload=(.*)$} $condition -> want
            if {$iload eq "" || $iload != $want} { continue }
        }
        set values [expr {[dict exists $found $figure] ? [dict get $found $figure] : {}}]
        if {$row eq "info"} {
            set limit "-"
            set verdict info
            set worst [lindex $values end]
            set note ""
            if {[llength $values] == 0} { set verdict FAILED; set note "no figure" }
        } else {
            if {[catch {limit_of $rows $bench $figure $row} limit]} {
                lappend results [dict create figure $figure value {} limit "-" verdict FAILED note $limit]
                continue
            }
            lassign $limit min max limit
            lassign [judge $values $min $max] verdict worst note
        }
        if {[dict exists $found garbled:$figure]} {
            set verdict FAILED
            set note "garbled: [lindex [dict get $found garbled:$figure] 0]"
        }
        if {$problem ne ""} {
            set verdict FAILED
            set note $problem
        }
        lappend results [dict create figure $figure value $worst limit $limit verdict $verdict note $note]
    }
    return $results
}

# ------------------------------------------------------------------------------- running

proc cross::start {job} {
    variable running
    variable timeout_s
    set dir [dict get $job dir]
    set here [pwd]
    cd $dir
    set failed [catch {open [list | ngspice -b run.sp 2>@1] r} chan]
    cd $here
    if {$failed} {
        set f [open [file join $dir status] w]
        puts $f "ngspice did not start: $chan"
        close $f
        puts "[dict get $job case]/[file tail $dir]: ngspice did not start: $chan"
        return
    }
    fconfigure $chan -blocking 0 -translation auto
    set ::cross::buf($chan) ""
    set ::cross::timer($chan) [after [expr {$timeout_s * 1000}] [list cross::time_out $chan]]
    fileevent $chan readable [list cross::read_more $chan $job]
    incr running
}

proc cross::time_out {chan} {
    set ::cross::timedout($chan) 1
    foreach p [pid $chan] { catch {exec kill $p} }
}

proc cross::read_more {chan job} {
    variable running
    append ::cross::buf($chan) [read $chan]
    if {![eof $chan]} { return }
    after cancel $::cross::timer($chan)
    fconfigure $chan -blocking 1
    set status ok
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "ngspice exit code [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set status "ngspice killed ([lindex $code 2])"
        } else {
            set status "ngspice: $message"
        }
    }
    if {[info exists ::cross::timedout($chan)]} { set status "timed out" }
    set dir [dict get $job dir]
    set f [open [file join $dir run.log] w]
    puts -nonewline $f $::cross::buf($chan)
    close $f
    unset ::cross::buf($chan)
    if {$status eq "ok" && [dict get $job post] ne ""} {
        set status [run_post $job]
    }
    set f [open [file join $dir status] w]
    puts $f $status
    close $f
    puts "[clock format [clock seconds] -format %H:%M:%S] [dict get $job case]/[file tail $dir]: $status"
    incr running -1
    cross::next
}

# The bench's post command, from the project's root with SIGNOFF_DIR set to the run folder.
proc cross::run_post {job} {
    variable root
    set dir [dict get $job dir]
    set ::env(SIGNOFF_DIR) $dir
    set here [pwd]
    cd $root
    set failed [catch {exec {*}[dict get $job post] 2>@1} output options]
    cd $here
    unset ::env(SIGNOFF_DIR)
    set f [open [file join $dir post.log] w]
    puts $f $output
    close $f
    if {$failed} { return "post command failed: [lindex [split $output \n] end]" }
    return ok
}

proc cross::next {} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start $job
    }
    if {$running == 0 && [llength $queue] == 0} { set ::cross::done 1 }
}

proc cross::run_all {cases} {
    variable queue {}
    variable running 0
    variable decks
    foreach case $cases {
        foreach run [dict get $case runs] {
            lassign $run bench iload
            if {[catch {write_run $case $bench $iload} dir]} {
                # The folder holds the reason; the figures of this run will be FAILED.
                set bad [file join $cross::out [dict get $case name] [run_name $bench $iload]]
                file mkdir $bad
                set f [open [file join $bad status] w]
                puts $f "set-up failed: $dir"
                close $f
                puts "[dict get $case name]/[run_name $bench $iload]: set-up failed: $dir"
                continue
            }
            lappend queue [dict create case [dict get $case name] dir $dir post [lindex [dict get $decks $bench] 1]]
        }
    }
    if {[llength $queue] == 0} { return }
    set ::cross::done 0
    next
    if {$running > 0} { vwait ::cross::done }
}

# The drift of codes 0 and 255 over temperature at each process and res/cap pairing of the idac
# cases: the current into the bench's diode load at -40 and 125 C against 27 C, the worst by
# magnitude with its sign, in %, as benches/trim.tcl takes it for the trimmed code; judged against the
# row iref_drift. A run that is missing, failed or left its figure out makes the drift FAILED.
# Returns result dicts as judge_run does, each with its case and run.
proc cross::drift_results {cases rows} {
    variable out
    set groups [dict create]
    foreach case $cases {
        if {[dict get $case kind] ne "idac"} { continue }
        set key "idac_[dict get $case process]_res-[dict get $case res]_cap-[dict get $case cap]_vin[dict get $case vdd]"
        dict set groups $key [dict get $case temp] $case
    }
    set results {}
    dict for {key bytemp} $groups {
        foreach code {0 255} {
            set figure iref_c${code}_load_ua
            set currents [dict create]
            set problem ""
            foreach temp {-40 27 125} {
                if {![dict exists $bytemp $temp]} { set problem "no case at $temp C"; break }
                set case [dict get $bytemp $temp]
                lassign [lindex [dict get $case runs] 0] bench iload
                set dir [file join $out [dict get $case name] [run_name $bench $iload]]
                set status [string trim [read_file [file join $dir status]]]
                set text [read_file [file join $dir run.log]]
                set found [parse_figures $text]
                if {$status ne "ok"} { set problem "$temp C: [expr {$status eq {} ? {no run} : $status}]"; break }
                if {[llength [log_errors $text]]} { set problem "$temp C: ngspice: [lindex [log_errors $text] 0]"; break }
                if {[dict exists $found garbled:$figure] || ![dict exists $found $figure]
                    || [llength [dict get $found $figure]] != 1} {
                    set problem "$temp C: $figure missing or garbled"; break
                }
                dict set currents $temp [lindex [dict get $found $figure] 0]
            }
            set result [dict create case $key run "drift of iref_c${code}_load_ua, -40/27/125 C" \
                            figure drift_c${code}_pct value {} limit "-" verdict FAILED note $problem]
            if {$problem eq "" && [dict get $currents 27] <= 0} {
                dict set result note "the current at 27 C is not positive"
            } elseif {$problem eq ""} {
                set worst {}
                foreach temp {-40 125} {
                    set d [expr {([dict get $currents $temp] / [dict get $currents 27] - 1) * 100}]
                    if {$worst eq "" || abs($d) > abs($worst)} { set worst $d }
                }
                if {[catch {limit_of $rows trim drift_pct iref_drift} limit]} {
                    dict set result note $limit
                } else {
                    lassign $limit min max label
                    lassign [judge [list $worst] $min $max] verdict value note
                    dict set result value $value
                    dict set result limit $label
                    dict set result verdict $verdict
                    dict set result note $note
                }
            }
            lappend results $result
        }
    }
    return $results
}

# ------------------------------------------------------------------------------- the table

proc cross::fmt {value} {
    if {$value eq ""} { return "-" }
    return [format %.4g $value]
}

# The table's lines for the given cases, judged from their run folders, and the counts.
proc cross::table {cases rows command date minutes} {
    variable out
    variable root
    set body {}
    set counts [dict create met 0 missed 0 FAILED 0 info 0]
    set misses {}
    foreach case $cases {
        foreach run [dict get $case runs] {
            lassign $run bench iload
            set name [run_name $bench $iload]
            set dir [file join $out [dict get $case name] $name]
            foreach r [judge_run $rows $bench $iload $dir] {
                dict incr counts [dict get $r verdict]
                set verdict [dict get $r verdict]
                if {[dict get $r note] ne ""} {
                    set note [string map {| /} [dict get $r note]]
                    if {[string length $note] > 90} { set note "[string range $note 0 86]..." }
                    append verdict ": $note"
                }
                set line "| [dict get $case name] | $name | [dict get $r figure] | [fmt [dict get $r value]] | [dict get $r limit] | $verdict |"
                lappend body $line
                if {[dict get $r verdict] in {missed FAILED}} { lappend misses $line }
            }
        }
    }
    foreach r [drift_results $cases $rows] {
        dict incr counts [dict get $r verdict]
        set verdict [dict get $r verdict]
        if {[dict get $r note] ne ""} { append verdict ": [dict get $r note]" }
        set line "| [dict get $r case] | [dict get $r run] | [dict get $r figure] | [fmt [dict get $r value]] | [dict get $r limit] | $verdict |"
        lappend body $line
        if {[dict get $r verdict] in {missed FAILED}} { lappend misses $line }
    }
    set head {}
    lappend head "Run: `$command`, $date, on the extracted core (build/extracted/core.spice) with the other blocks' schematic netlists of build/xschem/ ([format %.1f $minutes] min of runs)."
    lappend head "Each run's folder is build/crossings/CASE/RUN (run.sp, run.log). A case is named"
    lappend head "process_res-X_cap-X_TEMP_vinV(_vdigV); an idac case runs benches/blocks/idac_limits.sp."
    lappend head "Figures are in the units of the limits; a value is the worst that the run printed."
    lappend head ""
    lappend head "Met [dict get $counts met], missed [dict get $counts missed], FAILED [dict get $counts FAILED] (no figure, or a run that did not finish); [dict get $counts info] printed for information."
    lappend head ""
    set header [list "| case | run | figure | value | limit (row) | verdict |" "|---|---|---|---|---|---|"]
    if {[llength $misses]} {
        lappend head "Missed or FAILED:" "" {*}$header {*}$misses "" "Every figure:" ""
    }
    return [list [concat $head $header $body] $counts]
}

# Puts the table between the markers of doc/corners.md, keeping the rest; a file without the
# markers gets them at its end.
proc cross::write_doc {path lines} {
    variable begin_mark
    variable end_mark
    set text [read_file $path]
    set block [join [concat [list $begin_mark ""] $lines [list "" $end_mark]] "\n"]
    set b [string first $begin_mark $text]
    set e [string first $end_mark $text]
    if {$b >= 0 && $e > $b} {
        set text "[string range $text 0 [expr {$b - 1}]]$block[string range $text [expr {$e + [string length $end_mark]}] end]"
    } else {
        if {$text eq ""} { set text "# Corners: the crossings\n" }
        set text "[string trimright $text]\n\n$block\n"
    }
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc cross::main {argv} {
    fconfigure stdout -buffering line
    variable root
    variable out
    variable jobs
    set only ""
    set table_only 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -j { set jobs [lindex $argv [incr i]] }
            -only { set only [lindex $argv [incr i]] }
            -table-only { set table_only 1 }
            default { puts stderr "usage: tclsh benches/crossings.tcl ?-j N? ?-only GLOB? ?-table-only?"; exit 2 }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
        puts stderr "crossings: -j is 1 or 2 (the machine's cores are shared)"
        exit 2
    }
    set rows [read_rows [list [file join $root signoff alnrailref.limits.toml] [file join $root signoff alnrailref.toml]]]
    set cases [cases]
    if {$only ne ""} {
        set cases [lmap c $cases { if {![string match $only [dict get $c name]]} continue; set c }]
        if {[llength $cases] == 0} { puts stderr "crossings: no case matches $only"; exit 2 }
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set t0 [clock milliseconds]
    set minutes_file [file join $out minutes]
    if {$table_only} {
        set minutes [expr {[file readable $minutes_file] ? [string trim [read_file $minutes_file]] : 0}]
    } else {
        if {$only eq ""} { file delete -force $out }
        file mkdir $out
        run_all $cases
        set minutes [expr {([clock milliseconds] - $t0) / 60000.0}]
        if {$only eq ""} {
            set f [open $minutes_file w]; puts $f $minutes; close $f
        }
    }
    set command "make crossings"
    if {$only ne ""} { set command "tclsh benches/crossings.tcl -only $only" }
    lassign [table $cases $rows $command $date $minutes] lines counts
    file mkdir $out
    set f [open [file join $out table.md] w]
    puts $f [join $lines "\n"]
    close $f
    if {$only eq ""} {
        write_doc [file join $root doc corners.md] $lines
        puts "crossings: table written to doc/corners.md"
    } else {
        puts "crossings: table written to build/crossings/table.md"
    }
    puts "crossings: met [dict get $counts met], missed [dict get $counts missed], FAILED [dict get $counts FAILED] in [format %.1f $minutes] min"
    exit [expr {[dict get $counts missed] + [dict get $counts FAILED] == 0 ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cross::main $::argv
}
