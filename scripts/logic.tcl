#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval logic {}

proc logic::fail {message} {
    return -code error -errorcode LOGIC "logic: $message"
}

# one summary line with every count, or an error
proc logic::summary {text pattern names what} {
    set lines [regexp -all -inline -line {^summary\M.*$} $text]
    if {[llength $lines] == 0} {
        fail "the $what printed no summary line"
    }
    if {[llength $lines] > 1} {
        fail "the $what printed [llength $lines] summary lines"
    }
    set values [regexp -inline $pattern [string trimright [lindex $lines 0]]]
    if {[llength $values] != [llength $names] + 1} {
        fail "cannot read the $what's summary '[lindex $lines 0]'"
    }
    set figures [dict create]
    foreach name $names value [lrange $values 1 end] {
        dict set figures $name $value
    }
    return $figures
}

proc logic::bench_summary {text} {
    set figures [summary $text \
        {^summary releases (\d+) pulses (\d+) edges (\d+) failures (\d+) latest_accept_ns (\d+\.\d+)$} \
        {releases pulses edges failures latest_accept_ns} bench]
    if {[dict get $figures releases] == 0 || [dict get $figures edges] == 0} {
        fail "the bench checked no release or no edge"
    }
    return $figures
}

proc logic::reset_summary {text} {
    set figures [summary $text {^summary checks (\d+) unknown_outputs (\d+)$} \
        {checks unknown_outputs} "reset test"]
    if {[dict get $figures checks] == 0} {
        fail "the reset test checked nothing"
    }
    return $figures
}

# older copies of icarus may come first on PATH
proc logic::check_icarus {} {
    if {[catch {exec iverilog -V 2>@1} output] && ![string match "Icarus Verilog version*" $output]} {
        fail "iverilog cannot be run: $output"
    }
    if {![regexp {Icarus Verilog version (\d+)\.} $output -> major] || $major < 13} {
        fail "Icarus 13 or later is needed, [auto_execok iverilog] says '[lindex [split $output \n] 0]'"
    }
}

proc logic::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# compile and run one testbench, returning what it printed
proc logic::simulate {name sources directory} {
    foreach source $sources {
        if {![file isfile $source]} {
            fail "$name needs $source, which is missing"
        }
    }
    set image [file join $directory $name.vvp]
    file delete $image
    set includes [lsort -unique [lmap source $sources {string cat -I [file dirname $source]}]]
    set status [catch {exec iverilog -g2012 {*}$includes -o $image {*}$sources 2>@1} output]
    write_text [file join $directory $name.compile.log] $output
    if {$status || ![file isfile $image]} {
        fail "iverilog failed on $name, see $directory/$name.compile.log"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    write_text [file join $directory $name.log] $output
    if {$status} {
        fail "vvp failed on $name, see $directory/$name.log"
    }
    return $output
}

proc logic::main {arguments} {
    set options {
        {model.arg   "model/turret_track.sv"  "the real-number model, from the project root"}
        {netlist.arg "build/rtl/sequencer.v"  "the mapped sequencer, from the project root"}
    }
    array set option [cmdline::getoptions arguments $options "scripts/logic.tcl ?-model FILE? ?-netlist FILE?"]

    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set directory [file join $root build logic]
    }
    file mkdir $directory
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit's cell models cannot be found"
    }
    check_icarus
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set model [file join $root $option(model)]
    set netlist [file join $root $option(netlist)]
    set rtl [file join $root rtl sequencer.sv]
    set tests [file join $root tests logic]

    set logs [dict create]
    dict set logs bench [simulate bench [list $tests/turret_track_tb.sv $model $rtl] $directory]
    dict set logs reset_rtl [simulate reset_rtl \
        [list $tests/sequencer_reset_tb.sv $model $rtl] $directory]
    dict set logs reset_netlist [simulate reset_netlist \
        [list $tests/sequencer_reset_tb.sv $model $netlist \
             $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] $directory]

    dict for {name text} $logs {
        foreach line [regexp -all -inline -line {^(?:miss|unknown output).*$} $text] {
            puts stderr "$name: $line"
        }
    }
    set bench [bench_summary [dict get $logs bench]]
    set reset_rtl [reset_summary [dict get $logs reset_rtl]]
    set reset_netlist [reset_summary [dict get $logs reset_netlist]]

    foreach name {releases pulses edges latest_accept_ns failures} {
        puts "$name = [dict get $bench $name]"
    }
    set rtl_unknown [dict get $reset_rtl unknown_outputs]
    set netlist_unknown [dict get $reset_netlist unknown_outputs]
    puts "unknown_outputs_rtl = $rtl_unknown"
    puts "unknown_outputs_netlist = $netlist_unknown"
    puts "unknown_outputs = [expr {$rtl_unknown + $netlist_unknown}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
