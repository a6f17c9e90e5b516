#!/usr/bin/env tclsh

package require cmdline

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval netlist_spice {}

proc netlist_spice::fail {message} {
    return -code error -errorcode NETLIST_SPICE "netlist_spice: $message"
}

proc netlist_spice::read_text {path what} {
    if {[catch {text::read $path $what} content]} {
        fail $content
    }
    return $content
}

# cell name -> pin list, in the order of the kit's .subckt lines
proc netlist_spice::read_cells {path} {
    set text [read_text $path "cell library"]
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            set pins [lmap pin [regsub -all {\s+} [string trim $pins] { }] {
                if {[string first = $pin] >= 0} continue
                set pin
            }]
            dict set cells $name [split [join $pins { }] { }]
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt lines in $path"
    }
    return $cells
}

proc netlist_spice::spice_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

proc netlist_spice::parse_connections {body instance} {
    set connections [dict create]
    set rest [string trim $body]
    while {$rest ne ""} {
        if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*,?\s*(.*)$} $rest -> pin net rest]} {
            fail "instance $instance: cannot read connection list near '[string range $rest 0 40]'"
        }
        set net [string trim $net]
        if {[regexp {^[0-9]*'[bhdoBHDO]} $net]} {
            fail "instance $instance: constant $net on pin $pin, map constants to tie cells"
        }
        dict set connections $pin $net
    }
    return $connections
}

# gate-level verilog text -> list of spice lines
proc netlist_spice::convert {verilog cells {power vdd} {ground vss}} {
    regsub -all {/\*.*?\*/} $verilog {} verilog
    regsub -all {//[^\n]*} $verilog {} verilog

    set module ""
    set ports {}
    set instances {}
    set names [dict create]
    foreach statement [split $verilog ";"] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement eq ""} continue
        if {[regexp {^endmodule\s*(.*)$} $statement -> statement]} {
            if {$statement eq ""} continue
        }
        if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> module portlist]} {
            set ports [lmap port [split $portlist ,] {string trim $port}]
            continue
        }
        if {[regexp {^(input|output|inout|wire|reg)\M} $statement]} continue
        if {[regexp {^assign\M} $statement]} {
            fail "assign statement '$statement' has no cell, insert a buffer or tie cell"
        }
        if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} \
                $statement -> cell instance body]} {
            fail "cannot read statement '[string range $statement 0 60]'"
        }
        if {![dict exists $cells $cell]} {
            fail "unknown cell $cell (instance $instance)"
        }
        lappend instances $cell $instance [parse_connections $body $instance]
    }
    if {$module eq ""} {
        fail "no module found"
    }

    set lines [list ".subckt $module [join [lmap port $ports {spice_name $port}] { }] $power $ground"]
    foreach {cell instance connections} $instances {
        set instance [spice_name $instance]
        set nodes {}
        foreach pin [dict get $cells $cell] {
            switch -- $pin {
                VDD {lappend nodes $power}
                VSS {lappend nodes $ground}
                default {
                    if {![dict exists $connections $pin]} {
                        fail "instance $instance ($cell): pin $pin is not connected"
                    }
                    set net [dict get $connections $pin]
                    if {$net eq ""} {
                        lappend nodes open_${instance}_$pin
                    } else {
                        set node [spice_name $net]
                        if {[dict exists $names $node] && [dict get $names $node] ne $net} {
                            fail "nets '[dict get $names $node]' and '$net' both become $node"
                        }
                        dict set names $node $net
                        lappend nodes $node
                    }
                    dict unset connections $pin
                }
            }
        }
        if {[dict size $connections] > 0} {
            fail "instance $instance ($cell): cell has no pin [join [dict keys $connections] {, }]"
        }
        lappend lines "X$instance [join $nodes { }] $cell"
    }
    lappend lines ".ends $module"
    return $lines
}

proc netlist_spice::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set options [list \
        [list netlist.arg [file join $root build rtl sequencer.v] "gate netlist from yosys"] \
        [list cells.arg $kit "spice library of the standard cells"] \
        [list output.arg [file join $root build rtl sequencer.spice] "spice subcircuit to write"] \
        [list power.arg vdd "supply node"] \
        [list ground.arg vss "ground node"]]
    set usage "netlist_spice.tcl ?options?"
    if {[catch {::cmdline::getoptions arguments $options $usage} params]} {
        puts stderr $params
        exit 1
    }
    if {[llength $arguments] > 0} {
        puts stderr "netlist_spice: unexpected arguments: $arguments"
        exit 1
    }

    if {[catch {
        set cells [read_cells [dict get $params cells]]
        set verilog [read_text [dict get $params netlist] "gate netlist"]
        set lines [convert $verilog $cells [dict get $params power] [dict get $params ground]]
    } message]} {
        puts stderr $message
        exit 1
    }

    set output [dict get $params output]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel "* generated by scripts/netlist_spice.tcl from [file tail [dict get $params netlist]]"
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    netlist_spice::main $argv
}
