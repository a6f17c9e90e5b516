#!/usr/bin/env tclsh
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
}

proc flow::fail {message} {
    return -code error -errorcode FLOW "flow: $message"
}

proc flow::read_text {path what} {
    if {[catch {text::read $path $what} content]} {
        fail $content
    }
    return $content
}

# reports

proc flow::number {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        fail "found no $what"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        fail "unreadable $what: $value"
    }
    return $value
}

# worst setup and hold slack of one corner, in ns
proc flow::timing_slacks {text} {
    if {[regexp -line {^Warning: There (?:is|are) (\d+) unconstrained endpoints?} $text -> count]} {
        fail "$count unconstrained endpoints"
    }
    dict create \
        setup [number $text {^worst slack max (\S+)\s*$} "worst setup slack"] \
        hold [number $text {^worst slack min (\S+)\s*$} "worst hold slack"]
}

# The router lists one record for each violation and logs a count after every iteration.
# The last count must agree with the list, so that an empty list from a router that
# stopped early is never read as a clean route.
proc flow::route_violations {report log} {
    if {![regexp -line {Complete detail routing} $log]} {
        fail "the router log does not reach the end of detailed routing"
    }
    set logged [number $log {Number of violations = (\d+)\.?\s*$} "violation count in the router log"]
    set listed [regexp -all -line {^violation type:} $report]
    if {$listed != $logged} {
        fail "the router's report lists $listed violations but its log counts $logged"
    }
    return $listed
}

# flow

proc flow::make_variables {work names} {
    variable root
    set targets [lmap name $names {string cat print- $name}]
    if {[catch {exec make -s -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            WORK_HOME=$work {*}$targets 2>@1} output]} {
        fail "the flow's variables could not be read: $output"
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
            fail "the flow gives no $name"
        }
        dict set values $name [string trim $value]
    }
    return $values
}

proc flow::run_flow {work} {
    variable root
    set log [file join $work make.log]
    foreach folder {logs objects reports results timing} {
        file delete -force [file join $work $folder]
    }
    if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            WORK_HOME=$work NUM_CORES=2 >& $log}]} {
        set lines [split [string trimright [read_text $log "flow log"]] \n]
        puts stderr [join [lrange $lines end-20 end] \n]
        fail "the flow stopped, see $log"
    }
}

# One corner is loaded at a time, so that no clock latency mixes the two.
proc flow::time_corner {work corner libraries results} {
    variable root
    set script [file join $work timing $corner.tcl]
    set report [file join $work timing $corner.rpt]
    set channel [open $script w]
    puts $channel "read_db $results/6_final.odb"
    foreach library $libraries {
        puts $channel "read_liberty $library"
    }
    puts $channel [join [list \
        "set sta_preset_clear_arcs_enabled 1" \
        "read_sdc $root/flow/constraint.sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef $results/6_final.spef" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "check_setup -unconstrained_endpoints" \
        "report_checks -path_delay max -group_path_count 20 -format end" \
        "report_checks -path_delay min -group_path_count 20 -format end" \
        "report_checks -path_delay max -fields {slew cap}" \
        "report_checks -path_delay min -fields {slew cap}" \
        "report_worst_slack -max -digits 3" \
        "report_worst_slack -min -digits 3"] \n]
    close $channel
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $report}]} {
        fail "timing at the $corner corner stopped, see $report"
    }
    timing_slacks [read_text $report "timing report"]
}

proc flow::main {} {
    variable root
    variable corners
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }

    # a parent make's -j and -k reach the flow's own make through the environment and break the
    # order of its steps, so the flow always runs with its own settings
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }
    set work [file join $root build flow]
    file mkdir $work
    set variables [make_variables $work {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}]

    run_flow $work

    set results [dict get $variables RESULTS_DIR]
    foreach name {6_final.odb 6_final.spef 6_final.gds} {
        if {![file isfile [file join $results $name]]} {
            fail "the flow left no $name"
        }
    }

    file mkdir [file join $work timing]
    set setup {}
    set hold {}
    foreach corner $corners {
        set libraries [dict get $variables [string toupper $corner]_LIB_FILES]
        set slacks [time_corner $work $corner $libraries $results]
        puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" \
            $corner [dict get $slacks setup] [dict get $slacks hold]]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }

    set report [read_text [file join [dict get $variables REPORTS_DIR] 5_route_drc.rpt] "router report"]
    set log [read_text [file join [dict get $variables LOG_DIR] 5_2_route.log] "router log"]
    set violations [route_violations $report $log]

    puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
    puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
    puts "route_violations = $violations"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
