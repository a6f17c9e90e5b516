package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts logic.tcl]
set cases [file join $here cases]
source $script

proc case {name} {
    text::read [file join $::cases $name] "test case"
}

test logic-bench-figures "every count of the bench summary is read under its own name" -body {
    logic::bench_summary [case logic_bench.log]
} -result {releases 150 pulses 30 edges 1017 failures 2 latest_accept_ns 159.997}

test logic-bench-no-summary "a bench log without its summary line fails" -body {
    logic::bench_summary [case logic_bench_no_summary.log]
} -returnCodes error -match glob -result {*printed no summary line*}

test logic-bench-garbled "a garbled failure count fails" -body {
    logic::bench_summary [case logic_bench_garbled.log]
} -returnCodes error -match glob -result {*cannot read the bench's summary*}

test logic-bench-cut "a summary line cut short fails" -body {
    logic::bench_summary [case logic_bench_cut.log]
} -returnCodes error -match glob -result {*cannot read the bench's summary*}

test logic-bench-empty "a bench that checked no edge fails rather than passing with no failures" -body {
    logic::bench_summary [case logic_bench_empty.log]
} -returnCodes error -match glob -result {*checked no release or no edge*}

test logic-reset-figures "the reset summary gives its checks and unknown outputs" -body {
    logic::reset_summary [case logic_reset.log]
} -result {checks 14 unknown_outputs 2}

test logic-reset-twice "two summary lines in one log fail" -body {
    logic::reset_summary [case logic_reset_twice.log]
} -returnCodes error -match glob -result {*printed 2 summary lines*}

test logic-reset-garbled "a garbled unknown count fails" -body {
    logic::reset_summary [case logic_reset_garbled.log]
} -returnCodes error -match glob -result {*cannot read the reset test's summary*}

test logic-missing-model "a missing model stops the run with an error" -body {
    set status [catch {exec tclsh $script -model [file join $cases no_such_model.sv] 2>@1} output]
    list $status [string match "*needs *no_such_model.sv, which is missing*" $output]
} -result {1 1}

cleanupTests
