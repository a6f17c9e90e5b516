#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval fingers {}

proc fingers::fail {message} {
    return -code error -errorcode FINGERS "merge_fingers: $message"
}

# SPICE number with an engineering suffix
proc fingers::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnumk]?)$} $text -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    fail "unreadable number '$text'"
}

# one mos line as a dict, or "" for any other line
proc fingers::device {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6 || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $fields 5]]} {
        return ""
    }
    lassign $fields name d g s b model
    set result [dict create name $name d $d g $g s $s b $b model $model]
    foreach word [lrange $fields 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key text]} {
            fail "unreadable parameter '$word' of $name"
        }
        dict set result $key $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $result $key]} {
            fail "$name has no $key"
        }
        dict set result $key [value [dict get $result $key]]
    }
    return $result
}

# Magic writes one device for each finger. Fingers that are the same in every respect, with
# drain and source and their diffusions in either order, become one instance of the kit's device
# with m set to their count and every other parameter kept (pre_layout=0 drops the model's own
# estimate of the gate fringe, which the extraction holds). The kit passes m to the model's multiplier, so the instance is those
# fingers exactly. Fingers are not summed into a wider device: the model's junction perimeter is
# not linear in the perimeters that Magic gives each finger, and ng would change the model's own
# finger geometry. A dummy with every terminal on one net carries no current and is dropped.
proc fingers::merge {text} {
    set header {}
    set others {}
    set groups [dict create]
    set order {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set inside 1
            lappend header $line
            continue
        }
        if {!$inside} {
            lappend header $line
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set ends $line
            break
        }
        set device [device $line]
        if {$device eq ""} {
            lappend others $line
            continue
        }
        dict with device {}
        if {$d eq $g && $g eq $s && $s eq $b} continue
        if {[string compare $d $s] > 0} {
            lassign [list $s $d $as $ad $ps $pd] d s ad as pd ps
        }
        set extra {}
        dict for {field text} $device {
            if {$field ni {name d g s b model w l ad as pd ps}} {
                lappend extra $field=$text
            }
        }
        set key [list $model $d $g $s $b $w $l $ad $as $pd $ps [lsort $extra]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name count 0]
        }
        dict with groups $key {
            incr count
        }
    }
    if {!$inside} {
        fail "no .subckt in the netlist"
    }
    if {![info exists ends]} {
        fail "the .subckt has no .ends"
    }

    set lines $header
    lappend lines "* parallel fingers merged by scripts/merge_fingers.tcl"
    foreach key $order {
        lassign $key model d g s b w l ad as pd ps extra
        dict with groups $key {
            lappend lines [string trimright [format "%s %s %s %s %s %s w=%.6gu l=%.6gu m=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" \
                $name $d $g $s $b $model [expr {$w * 1e6}] [expr {$l * 1e6}] $count \
                [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}] [join $extra]]]
        }
    }
    lappend lines {*}$others $ends
    return "[join $lines \n]\n"
}

proc fingers::main {arguments} {
    set options {
        {input.arg  ""  "netlist extracted by Magic"}
        {output.arg ""  "merged netlist"}
    }
    array set option [cmdline::getoptions arguments $options "scripts/merge_fingers.tcl -input FILE -output FILE"]
    foreach name {input output} {
        if {$option($name) eq ""} {
            fail "-$name is required"
        }
    }
    if {[catch {text::read $option(input) "extracted netlist"} text]} {
        fail $text
    }
    set merged [merge $text]
    file mkdir [file dirname $option(output)]
    set channel [open $option(output) w]
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fingers::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
