#!/usr/bin/env tclsh
# The trim search's logic (rtl/trimsearch.sv) through the kit's stock OpenROAD flow on sky130hd,
# then its timing at the slow and fast corners with a 5 % derate.
#
#   tclsh benches/flow.tcl
#
# A command bench with no corners (it times its own corners): signoff runs it once, in the
# project's root, with $SIGNOFF_DIR its run folder (else build/flow); everything is written there.
# 1. The stock flow ($FLOW_HOME's Makefile, target finish: synthesis to GDS), its configuration
#    written into the run folder (make reads only Makefile syntax there): the constraints of
#    rtl/trimsearch.sdc (a 1 us clock, a 5 % derate); CORNERS = slow fast, the slow one
#    ss, 100 C, 1.60 V and the fast one ff, -40 C, 1.95 V (the kit's Liberty nearest the logic's
#    supply, vin, 1.62 to 1.98 V), with a hold margin, so that the flow repairs both; a small die.
# 2. OpenSTA in OpenROAD on the routed design (6_final.odb with the flow's extracted 6_final.spef)
#    at three corners: ss at -40 C and at 100 C, 1.60 V (the slower of the two is the slow
#    corner's figure: at 1.6 V either can be the slower), and ff at -40 C, 1.95 V; each corner's
#    worst setup and hold slack, the SDC's derate applied.
# It prints, as "name = number": route_violations (the detailed router's DRC violations at its end,
# from its metrics, plus the nets that break the antenna rule), route_drc, antenna_nets; slack_slow_ns and
# slack_fast_ns (the worse of setup and hold at that corner) and each corner's setup and hold
# slack; cells (instances in the routed design, fill and taps included) and die_area_um2.
# A failed step, or a report missing or garbled, exits 1.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    # The kit's Liberty: name of the corner, file
    variable libs {
        slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
        slow_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
        fast      sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
    # Cores that the flow may use (the machine is shared).
    variable cores 2
    variable out stdout
}

proc flow::fail {message} {
    return -level 2 -code error -errorcode FLOW $message
}

proc flow::lib {corner} {
    variable pdk
    variable libs
    file join $pdk sky130A libs.ref sky130_fd_sc_hd lib [dict get $libs $corner]
}

# The flow's configuration (Makefile syntax, as the stock flow reads it).
proc flow::config {folder} {
    variable root
    set text "# Written by benches/flow.tcl for the stock flow: the trim search on sky130hd.\n"
    foreach {name value} [list \
            DESIGN_NAME trimsearch \
            DESIGN_NICKNAME trimsearch \
            PLATFORM sky130hd \
            VERILOG_FILES [file join $root rtl trimsearch.sv] \
            SDC_FILE [file join $root rtl trimsearch.sdc] \
            CORNERS {slow fast} \
            SLOW_LIB_FILES [lib slow_hot] \
            FAST_LIB_FILES [lib fast] \
            HOLD_SLACK_MARGIN 0.1 \
            DIE_AREA {0 0 80 80} \
            CORE_AREA {10 10 70 70} \
            PLACE_DENSITY 0.5] {
        append text "export $name = $value\n"
    }
    set path [file join $folder config.mk]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The timing script for OpenROAD: each corner's worst setup (max) and hold (min) slack, printed as
# "slack CORNER max|min VALUE" in ns, then the instances, the die's size and the antenna count.
proc flow::sta_script {results} {
    variable root
    variable libs
    set text "define_corners [dict keys $libs]\n"
    foreach corner [dict keys $libs] {
        append text "read_liberty -corner $corner [lib $corner]\n"
    }
    append text [string map [list @ODB@ [file join $results 6_final.odb] \
        @SDC@ [file join $root rtl trimsearch.sdc] @SPEF@ [file join $results 6_final.spef] \
        @CORNERS@ [dict keys $libs]] {read_db @ODB@
read_sdc @SDC@
read_spef @SPEF@
set_propagated_clock [all_clocks]
foreach corner {@CORNERS@} {
    foreach way {max min} {
        puts "slack $corner $way [format %.4f [sta::worst_slack -corner $corner -$way]]"
    }
}
set block [ord::get_db_block]
puts "instances [llength [$block getInsts]]"
set die [$block getDieArea]
puts "die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
check_antennas
puts "antenna_nets [ant::antenna_violation_count]"
}]
    return $text
}

# The figures from the timing script's output and the route step's metrics (5_2_route.json):
# a dict.
proc flow::figures {sta_text route_text} {
    set found [dict create]
    foreach line [split $sta_text \n] {
        if {[regexp {^slack (\S+) (max|min) (\S+)$} $line -> corner way value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "slack at $corner ($way) is not a number: $value"
            }
            dict set found $corner $way $value
        } elseif {[regexp {^instances ([0-9]+)$} $line -> count]} {
            dict set found instances $count
        } elseif {[regexp {^die (\S+) (\S+)$} $line -> dx dy]} {
            dict set found die [expr {$dx * $dy}]
        } elseif {[regexp {^antenna_nets ([0-9]+)$} $line -> count]} {
            dict set found antenna $count
        }
    }
    variable libs
    foreach corner [dict keys $libs] {
        foreach way {max min} {
            if {![dict exists $found $corner $way]} {
                fail "no $way slack at $corner in the timing report"
            }
        }
    }
    foreach name {instances die antenna} {
        if {![dict exists $found $name]} {
            fail "no $name in the timing report"
        }
    }
    # The detailed router's count of violations at its end, from the route step's metrics.
    if {![regexp {"detailedroute__route__drc_errors": *([0-9]+)\s*[,\}]} $route_text -> drc]} {
        fail "no count of violations in the detailed router's metrics"
    }
    set worst {}
    foreach corner {slow_cold slow_hot fast} {
        set setup [dict get $found $corner max]
        set hold [dict get $found $corner min]
        dict set worst $corner [expr {min($setup, $hold)}]
    }
    set slow [expr {min([dict get $worst slow_cold], [dict get $worst slow_hot])}]
    dict create route_violations [expr {$drc + [dict get $found antenna]}] route_drc $drc \
        antenna_nets [dict get $found antenna] \
        slack_slow_ns $slow slack_fast_ns [dict get $worst fast] \
        setup_slow_cold_ns [dict get $found slow_cold max] hold_slow_cold_ns [dict get $found slow_cold min] \
        setup_slow_hot_ns [dict get $found slow_hot max] hold_slow_hot_ns [dict get $found slow_hot min] \
        setup_fast_ns [dict get $found fast max] hold_fast_ns [dict get $found fast min] \
        cells [dict get $found instances] die_area_um2 [format %.1f [dict get $found die]]
}

proc flow::slurp {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::main {} {
    variable root
    variable flow_home
    variable cores
    variable out
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    file mkdir $folder
    set config [config $folder]
    set log [file join $folder flow.log]
    set here [pwd]
    cd $folder
    set failed [catch {
        exec make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config WORK_HOME=$folder \
            FLOW_HOME=$flow_home NUM_CORES=$cores finish >& $log
    } message]
    cd $here
    if {$failed} {
        fail "the stock flow failed ($message); see $log"
    }
    set results [file join $folder results sky130hd trimsearch base]
    set logs [file join $folder logs sky130hd trimsearch base]
    set script [file join $folder sta.tcl]
    set handle [open $script w]
    puts -nonewline $handle [sta_script $results]
    close $handle
    set sta_log [file join $folder sta.log]
    if {[catch {exec openroad -no_init -exit -threads 1 $script >& $sta_log} message]} {
        fail "the timing run failed ($message); see $sta_log"
    }
    set figures [figures [slurp $sta_log] [slurp [file join $logs 5_2_route.json]]]
    dict for {name value} $figures {
        puts $out "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
