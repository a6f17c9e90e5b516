package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts rules.tcl]

# small gds writer, 1 nm database unit
namespace eval stream {}

proc stream::real8 {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    set bytes [binary format c $exponent]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        append bytes [binary format c [expr {($mantissa >> $shift) & 0xff}]]
    }
    return $bytes
}

proc stream::record {type kind {payload ""}} {
    set length [expr {[string length $payload] + 4}]
    return [binary format Scc $length $type $kind]$payload
}

proc stream::text {value} {
    if {[string length $value] % 2} {
        append value \x00
    }
    return $value
}

proc stream::nm {value} {
    return [expr {round($value * 1000)}]
}

# cells: name followed by its elements
#   box LAYER X1 Y1 X2 Y2, in um
#   sref CELL X Y ?ANGLE? ?FLIP?
proc stream::write {path cells} {
    set date [binary format S12 {126 12 25 0 0 0 126 12 25 0 0 0}]
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 $date] [record 2 6 [text test]]
    append data [record 3 5 [real8 0.001][real8 1e-9]]
    foreach {name elements} $cells {
        append data [record 5 2 $date] [record 6 6 [text $name]]
        foreach element $elements {
            set rest [lassign $element kind]
            switch -- $kind {
                box {
                    lassign $rest layer x1 y1 x2 y2
                    set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {nm $value}]
                    append data [record 8 0] [record 13 2 [binary format S $layer]] \
                        [record 14 2 [binary format S 0]] [record 16 3 [binary format I* $points]] \
                        [record 17 0]
                }
                sref {
                    lassign $rest cell x y angle flip
                    append data [record 10 0] [record 18 6 [text $cell]]
                    append data [record 26 1 [binary format S [expr {$flip eq "flip" ? 0x8000 : 0}]]]
                    if {$angle ne "" && $angle != 0} {
                        append data [record 28 5 [real8 $angle]]
                    }
                    append data [record 16 3 [binary format I2 [list [nm $x] [nm $y]]]] [record 17 0]
                }
            }
        }
        append data [record 7 0]
    }
    append data [record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# kit layers
array set layer {Activ 1 pSD 14 NWell 31 Cont 6 Metal1 8 Metal2 10 Metal3 30 Metal5 67 TopMetal2 134}

# a substrate tie: P+ active with one contact
proc tie {x y {contact 1}} {
    global layer
    set shapes [list [list box $layer(Activ) $x $y [expr {$x + 1}] [expr {$y + 1}]] \
        [list box $layer(pSD) [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]]]
    if {$contact} {
        lappend shapes [list box $layer(Cont) [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]]
    }
    return $shapes
}

proc nplus {x1 y1 x2 y2} {
    global layer
    return [list [list box $layer(Activ) $x1 $y1 $x2 $y2]]
}

# two lines on one layer: a line WIDTH wide and 'length' long at the origin, and a 0.2 um line
# GAP above it over RUN
proc pair {name width gap run {length 5} {other 0.2}} {
    global layer
    set top [expr {$width + $gap}]
    return [list [list box $layer($name) 0 0 $length $width] \
        [list box $layer($name) 0 $top $run [expr {$top + $other}]]]
}

proc run_rules {shapes} {
    return [run_cells [list top $shapes]]
}

proc run_cells {cells} {
    set path [file join [temporaryDirectory] rules_case.gds]
    stream::write $path $cells
    return [call_rules $path]
}

proc call_rules {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc count {rule result} {
    if {![regexp -line "^count [string map {. \\.} $rule] +(\\d+)$" [lindex $result 1] -> value]} {
        return missing
    }
    return $value
}

proc verdict {rule result} {
    return [list [lindex $result 0] [count $rule $result]]
}

# LU.b: the far corner of an N+ box 'reach' from the tie's right edge

proc latchup {reach args} {
    set left [expr {$reach}]
    return [concat [tie 0 0] [nplus $left 0 [expr {$left + 1}] 1] {*}$args]
}

test rules-lu-inside {N+ corner 19.95 um from the tie} -body {
    verdict LU.b [run_rules [latchup 19.95]]
} -result {0 0}

test rules-lu-outside {N+ corner 20.05 um from the tie} -body {
    set result [run_rules [latchup 20.05]]
    regexp {LU.b +N\+ active at \(([-0-9.]+), [-0-9.]+\) um is ([0-9.]+) um} [lindex $result 1] -> x gap
    list {*}[verdict LU.b $result] $x $gap
} -result {1 1 21.050 20.05}

test rules-lu-strip {N+ strip whose near end is close and far end 20.05 um away} -body {
    verdict LU.b [run_rules [concat [tie 0 0] [nplus 2 0 21.05 0.5]]]
} -result {1 1}

test rules-lu-well {N+ inside an n-well is not judged} -body {
    verdict LU.b [run_rules [concat [latchup 25] [list [list box $layer(NWell) 24 -1 27 2]]]]
} -result {0 0}

test rules-lu-no-contact {P+ active without a contact is no tie} -body {
    verdict LU.b [run_rules [concat [tie 0 0 0] [nplus 3 0 4 1]]]
} -result {1 1}

test rules-lu-middle-inside {strip between two ties, its middle 19.9 um from both} -body {
    verdict LU.b [run_rules [concat [tie 0 0] [tie 40.8 0] [nplus 1.5 0.4 40.3 0.6]]]
} -result {0 0}

test rules-lu-middle-outside {strip between two ties, its middle 20.5 um from both} -body {
    verdict LU.b [run_rules [concat [tie 0 0] [tie 42 0] [nplus 1.5 0.4 41.5 0.6]]]
} -result {1 1}

test rules-lu-turned {a tie in a cell placed at 90 degrees} -body {
    verdict LU.b [run_cells [list cell [tie 30 0] top [concat [list {sref cell 0 0 90}] [nplus 0 12 1 13]]]]
} -result {0 0}

test rules-lu-turned-far {the same tie placed unturned is far away} -body {
    verdict LU.b [run_cells [list cell [tie 30 0] top [concat [list {sref cell 0 0 0}] [nplus 0 12 1 13]]]]
} -result {1 1}

test rules-lu-mirrored {a tie in a cell placed mirrored about x} -body {
    verdict LU.b [run_cells [list cell [tie 0 -31] top [concat [list {sref cell 0 0 0 flip}] [nplus 0 12 1 13]]]]
} -result {0 0}

test rules-lu-mirrored-far {the same tie placed unmirrored is far away} -body {
    verdict LU.b [run_cells [list cell [tie 0 -31] top [concat [list {sref cell 0 0 0}] [nplus 0 12 1 13]]]]
} -result {1 1}

# Metal1: 0.22 um beside a line wider than 0.3 um over a run above 1 um

test rules-m1-space-outside {0.21 um beside a 0.31 um line} -body {
    set result [run_rules [pair Metal1 0.31 0.21 5]]
    regexp {M1.e +Metal1 space ([0-9.]+) um} [lindex $result 1] -> gap
    list {*}[verdict M1.e $result] $gap
} -result {1 1 0.210}

test rules-m1-space-inside {0.23 um beside a 0.31 um line} -body {
    verdict M1.e [run_rules [pair Metal1 0.31 0.23 5]]
} -result {0 0}

test rules-m1-width-inside {0.21 um beside a 0.29 um line} -body {
    verdict M1.e [run_rules [pair Metal1 0.29 0.21 5]]
} -result {0 0}

test rules-m1-run-inside {run of 0.99 um} -body {
    verdict M1.e [run_rules [pair Metal1 0.31 0.21 0.99]]
} -result {0 0}

test rules-m1-run-outside {run of 1.01 um} -body {
    verdict M1.e [run_rules [pair Metal1 0.31 0.21 1.01]]
} -result {1 1}

test rules-m1-worst-gap {two gaps to one shape, 0.21 and 0.20 um, in both orders} -body {
    set gaps {}
    foreach order {{0.52 0.51} {0.51 0.52}} {
        lassign $order first second
        set result [run_rules [list [list box 8 0 0 10 0.31] [list box 8 0 $first 3 0.9] [list box 8 3 $second 6 0.9]]]
        regexp {M1.e +Metal1 space ([0-9.]+) um} [lindex $result 1] -> gap
        lappend gaps [count M1.e $result] $gap
    }
    set gaps
} -result {1 0.200 1 0.200}

# Metal2 to Metal5: 0.24 um beside a line wider than 0.39 um

test rules-m2-space-outside {0.23 um beside a 0.40 um line} -body {
    verdict M2.e [run_rules [pair Metal2 0.40 0.23 5]]
} -result {1 1}

test rules-m2-space-inside {0.25 um beside a 0.40 um line} -body {
    verdict M2.e [run_rules [pair Metal2 0.40 0.25 5]]
} -result {0 0}

test rules-m2-width-inside {0.23 um beside a 0.38 um line} -body {
    verdict M2.e [run_rules [pair Metal2 0.38 0.23 5]]
} -result {0 0}

test rules-m5-space-outside {Metal5 is judged by its own rule} -body {
    set result [run_rules [pair Metal5 0.40 0.23 5]]
    list [count M5.e $result] [count M2.e $result]
} -result {1 0}

# 0.6 um where width and run both pass 10 um

test rules-m3-wide-outside {0.5 um beside a 10.1 um plate over 10.5 um} -body {
    set result [run_rules [pair Metal3 10.1 0.5 10.5 12 0.3]]
    list {*}[verdict M3.f $result] [count M3.e $result]
} -result {1 1 0}

test rules-m3-wide-inside {0.65 um beside a 10.1 um plate over 10.5 um} -body {
    verdict M3.f [run_rules [pair Metal3 10.1 0.65 10.5 12 0.3]]
} -result {0 0}

test rules-m3-wide-width {0.5 um beside a 9.9 um plate} -body {
    verdict M3.f [run_rules [pair Metal3 9.9 0.5 10.5 12 0.3]]
} -result {0 0}

test rules-m3-wide-run {0.5 um beside a 10.1 um plate over 9.9 um} -body {
    verdict M3.f [run_rules [pair Metal3 10.1 0.5 9.9 12 0.3]]
} -result {0 0}

# TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um

test rules-tm2-outside {4.9 um beside a 5.1 um line over 55 um} -body {
    verdict TM2.bR [run_rules [pair TopMetal2 5.1 4.9 55 60 2.0]]
} -result {1 1}

test rules-tm2-inside {5.1 um beside a 5.1 um line} -body {
    verdict TM2.bR [run_rules [pair TopMetal2 5.1 5.1 55 60 2.0]]
} -result {0 0}

test rules-tm2-width {4.9 um beside a 4.9 um line} -body {
    verdict TM2.bR [run_rules [pair TopMetal2 4.9 4.9 55 60 2.0]]
} -result {0 0}

test rules-tm2-run-inside {run of 49 um} -body {
    verdict TM2.bR [run_rules [pair TopMetal2 5.1 4.9 49 60 2.0]]
} -result {0 0}

test rules-tm2-run-outside {run of 51 um} -body {
    verdict TM2.bR [run_rules [pair TopMetal2 5.1 4.9 51 60 2.0]]
} -result {1 1}

# inputs that must fail

test rules-missing {a missing layout fails} -body {
    set result [call_rules [file join [temporaryDirectory] no_such_layout.gds]]
    list [lindex $result 0] [string match "*no layout at*" [lindex $result 1]]
} -result {2 1}

test rules-garbled {a garbled layout fails} -body {
    set path [file join [temporaryDirectory] rules_garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel [binary format c* {0 6 7 3 255 1 2 3 4 5 6 7 8 9}]
    close $channel
    lindex [call_rules $path] 0
} -result 2

test rules-cut-short {a layout cut short fails} -body {
    set path [file join [temporaryDirectory] rules_case.gds]
    stream::write $path [list top [latchup 5]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-40]
    close $channel
    lindex [call_rules $path] 0
} -result 2

file delete [file join [temporaryDirectory] rules_case.gds] [file join [temporaryDirectory] rules_garbled.gds]
cleanupTests
