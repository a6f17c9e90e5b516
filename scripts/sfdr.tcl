#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline
package require math::fourier

namespace eval sfdr {}

# samples file: one "index value" pair per line, indices 0 .. count-1 in order
proc sfdr::read_samples {path count} {
    if {![file readable $path]} {
        error "sfdr: no sample file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values {}
    set line_number 0
    foreach line [split [string trim $text] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "sfdr: $path line $line_number is not 'index value': $line"
        }
        lassign $line index value
        if {![string is integer -strict $index] || ![string is double -strict $value]} {
            error "sfdr: $path line $line_number is not 'index value': $line"
        }
        if {$index != [llength $values]} {
            error "sfdr: $path line $line_number has index $index, expected [llength $values]"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "sfdr: $path holds [llength $values] samples, expected $count"
    }
    return $values
}

# mean-square power of bins 1 to count/2, coherent record, no window
proc sfdr::bin_powers {values} {
    set count [llength $values]
    set spectrum [math::fourier::dft $values]
    set powers {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set power [expr {($real * $real + $imaginary * $imaginary) / double($count * $count)}]

        # the nyquist bin has no mirror image
        if {2 * $bin != $count} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# fundamental is the largest bin, the spur the largest of all others; dc excluded
proc sfdr::sfdr_db {values} {
    set powers [bin_powers $values]
    set fundamental_bin 0
    set fundamental 0.0
    set index 0
    foreach power $powers {
        if {$power > $fundamental} {
            set fundamental $power
            set fundamental_bin $index
        }
        incr index
    }
    if {$fundamental <= 0.0} {
        error "sfdr: the record holds no signal"
    }

    set spur 0.0
    set index 0
    foreach power $powers {
        if {$index != $fundamental_bin && $power > $spur} {
            set spur $power
        }
        incr index
    }
    if {$spur <= 0.0} {
        error "sfdr: no spur above zero in the record"
    }
    return [expr {10.0 * log10($fundamental / $spur)}]
}

proc sfdr::main {arguments} {
    set directory [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set options {
        {file.arg    ""  "samples file, default SIGNOFF_DIR/samples.txt"}
        {samples.arg 64  "number of coherent samples"}
    }
    set usage "scripts/sfdr.tcl ?options?"
    array set option [cmdline::getoptions arguments $options $usage]
    if {$option(file) eq ""} {
        set option(file) [file join $directory samples.txt]
    }
    set values [read_samples $option(file) $option(samples)]
    puts [format "sfdr_db = %.3f" [sfdr_db $values]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sfdr::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
