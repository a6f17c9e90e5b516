package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build]
set log [file join $root build tests.log]
file delete $log

tcltest::configure -testdir [file join $root tests] -tmpdir [file join $root build] \
    -outfile $log {*}$argv
tcltest::runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text

# known misses are signoff/pending rows keyed tests:NAME
set misses {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

set unlisted {}
set listed {}
foreach {match name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
    if {$name in $misses} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
set listed [lsort -unique $listed]
set unlisted [lsort -unique $unlisted]

if {![regexp -line {^all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
    puts stderr "tests: no totals in $log"
    exit 1
}
if {$total == 0 || $skipped > 0} {
    puts stderr "tests: $total run, $skipped skipped; a skipped or empty suite fails"
    exit 1
}
foreach name $listed {
    puts "known miss: $name"
}
puts "tcltest: $passed passed, $failures failed"
if {[llength $unlisted] > 0} {
    puts stderr "tests failed: [join $unlisted {, }]"
    exit 1
}
