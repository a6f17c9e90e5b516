#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

namespace eval datasheet {}

proc datasheet::read_file {path} {
    if {![file readable $path]} {
        error "datasheet_curves: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# "name = value" lines of an ngspice log, the value as printed
proc datasheet::printed {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "datasheet_curves: no figure $name"
    }
    return $value
}

# pedestal of the plain switch against its input: measured, charge formula, formula with overlap
proc datasheet::pedestal {log} {
    set text [read_file $log]
    set lines {}
    foreach millivolts {300 400 500 600 700} {
        set suffix [expr {$millivolts == 500 ? "" : "_${millivolts}mv"}]
        set volts [expr {$millivolts / 1000.0}]
        set measured [printed $text "pedestal${suffix}_mv"]
        set formula [printed $text "formula${suffix}_mv"]
        set overlap [printed $text "overlap${suffix}_mv"]
        lappend lines "simulated $volts $measured"
        lappend lines "channel_charge_formula $volts $formula"
        lappend lines "formula_with_overlap $volts [expr {$formula + $overlap}]"
    }
    return $lines
}

# sfdr of sign-off rows at the default stimulus, from values.csv
proc datasheet::signoff_sfdr {values corner} {
    foreach line [split [read_file $values] \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "sfdr" && [lindex $fields 1] eq $corner} {
            return [lindex $fields 2]
        }
    }
    error "datasheet_curves: no sfdr row at $corner in $values"
}

# sfdr of a crossing run, from the summary line that signoff sim prints
proc datasheet::crossing_sfdr {log} {
    set text [read_file $log]
    if {![regexp -line {^sfdr \S+ [^:]*:.*sfdr_db=([-0-9.eE+]+)} $text -> value]} {
        error "datasheet_curves: no sfdr figure in $log"
    }
    return $value
}

# sfdr against input frequency and against input common mode, one series a corner
proc datasheet::sfdr {values crossings} {
    set period_ns 40.0
    set against_frequency {}
    set against_common_mode {}
    foreach corner {tt ss_cold ff_hot} {
        set default [signoff_sfdr $values $corner]
        if {$corner ne "ff_hot"} {
            lappend against_frequency [list $corner 29 $default]
            foreach cycles {5 13 21} {
                lappend against_frequency \
                    [list $corner $cycles [crossing_sfdr [file join $crossings sfdr-$corner-cycles$cycles.log]]]
            }
        }
        if {$corner ne "tt"} {
            lappend against_common_mode [list $corner 0.5 $default]
            foreach common_mode {0.45 0.55} {
                lappend against_common_mode \
                    [list $corner $common_mode [crossing_sfdr [file join $crossings sfdr-$corner-vcm$common_mode.log]]]
            }
        }
    }

    set lines {}
    foreach point $against_frequency {
        lassign $point corner cycles value
        set megahertz [expr {1e3 * $cycles / (64 * $period_ns)}]
        lappend lines [format "%s %.4f %s" $corner $megahertz $value]
    }
    set frequency_lines $lines
    set lines {}
    foreach point $against_common_mode {
        lappend lines [join $point]
    }
    list $frequency_lines $lines
}

proc datasheet::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options {
        {runs.arg      "build/signoff/turret_track/spec"  "spec folder of a sign-off run"}
        {crossings.arg "build/crossings"                  "folder of make crossings"}
        {output.arg    "build/plots"                      "folder for the data files"}
    }
    set usage "scripts/datasheet_curves.tcl ?options?"
    if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
        puts stderr $message
        exit 1
    }
    file mkdir $option(output)
    if {[catch {
        datasheet::write_lines [file join $option(output) pedestal_reference.txt] \
            [datasheet::pedestal [file join $option(runs) reference tt run.log]]
        lassign [datasheet::sfdr [file join $option(runs) values.csv] $option(crossings)] frequency common_mode
        datasheet::write_lines [file join $option(output) sfdr_frequency.txt] $frequency
        datasheet::write_lines [file join $option(output) sfdr_common_mode.txt] $common_mode
    } message]} {
        puts stderr $message
        exit 1
    }
}
