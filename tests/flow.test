package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts flow.tcl]

set cases [file join [file dirname [info script]] cases]

proc case {name} {
    text::read [file join $::cases $name] "test case"
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

# timing reports

test flow-timing-slow "both worst slacks are read from a slow-corner report" -body {
    flow::timing_slacks [case flow_timing_slow.rpt]
} -result {setup 0.631 hold 0.292}

test flow-timing-negative "a negative hold slack keeps its sign" -body {
    dict get [flow::timing_slacks [case flow_timing_fast.rpt]] hold
} -result -0.089

test flow-timing-no-hold "a report without the hold figure fails" -body {
    failure {flow::timing_slacks [case flow_timing_no_hold.rpt]}
} -result {flow: found no worst hold slack}

test flow-timing-infinite "an infinite slack from an untimed design fails" -body {
    failure {flow::timing_slacks [case flow_timing_infinite.rpt]}
} -result {flow: unreadable worst setup slack: INF}

test flow-timing-unconstrained "unconstrained endpoints fail the corner" -body {
    failure {flow::timing_slacks [case flow_timing_unconstrained.rpt]}
} -result {flow: 4 unconstrained endpoints}

test flow-timing-empty "an empty report fails" -body {
    failure {flow::timing_slacks ""}
} -result {flow: found no worst setup slack}

# router reports

test flow-route-clean "a clean route after a violating iteration reads 0" -body {
    flow::route_violations "" [case flow_route_clean.log]
} -result 0

test flow-route-short "every listed violation is counted" -body {
    flow::route_violations [case flow_route_short.rpt] [case flow_route_short.log]
} -result 10

test flow-route-disagree "a list that disagrees with the log fails" -body {
    failure {flow::route_violations [case flow_route_short.rpt] [case flow_route_clean.log]}
} -result {flow: the router's report lists 10 violations but its log counts 0}

test flow-route-stopped "a log that stops before the end of routing fails" -body {
    failure {flow::route_violations "" [case flow_route_stopped.log]}
} -result {flow: the router log does not reach the end of detailed routing}

test flow-route-no-count "a log without a violation count fails" -body {
    failure {flow::route_violations "" [case flow_route_no_count.log]}
} -result {flow: found no violation count in the router log}

test flow-route-missing "a missing router report fails" -body {
    failure {flow::read_text [file join $cases flow_route_none.rpt] "router report"}
} -match glob -result {flow: router report not found: *flow_route_none.rpt}

cleanupTests
