package require Tcl 8.6

namespace eval centroid {}

# placed cells of a .mag file: name {x y} of the bounding-box centre in um
proc centroid::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![regexp -line {^magic$} $text]} {
        error "$path is not a Magic layout"
    }
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {double($numerator) / $denominator}]
    }
    # internal units are 10 nm at magscale 1 1 in this kit
    set unit [expr {0.01 * $scale}]

    set placements [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} {
            set name $instance
            set transform {}
        } elseif {$name ne "" && [regexp {^transform (.+)$} $line -> values]} {
            set transform $values
            if {[llength $transform] != 6 || ![string is list $transform]} {
                error "unreadable transform of $name: $line"
            }
        } elseif {$name ne "" && [regexp {^box (.+)$} $line -> values]} {
            if {[llength $transform] != 6 || [llength $values] != 4} {
                error "use $name has no readable transform or box"
            }
            lassign $transform a b c d e f
            lassign $values x1 y1 x2 y2
            foreach value [concat $transform $values] {
                if {![string is double -strict $value]} {
                    error "unreadable number in use $name: $value"
                }
            }
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            dict set placements $name [list \
                [expr {($a * $x + $b * $y + $c) * $unit}] \
                [expr {($d * $x + $e * $y + $f) * $unit}]]
            set name ""
        }
    }
    if {$name ne ""} {
        error "use $name ends without a box"
    }
    return $placements
}

# the pair's rows, bottom first, each a string of A, B, D (dummy) and X (other) from left to right
proc centroid::pair_rows {placements first second {tolerance 0.05}} {
    set levels {}
    dict for {name position} $placements {
        if {[string match ${first}_* $name] || [string match ${second}_* $name]} {
            lappend levels [lindex $position 1]
        }
    }
    if {[llength $levels] == 0} {
        error "no units of $first or $second"
    }

    set rows {}
    foreach level [lsort -real -unique $levels] {
        if {[llength $rows] > 0 && abs($level - [lindex $rows end]) < $tolerance} continue
        lappend rows $level
    }

    set result {}
    foreach level $rows {
        set members {}
        set low Inf
        set high -Inf
        dict for {name position} $placements {
            lassign $position x y
            if {abs($y - $level) >= $tolerance} continue
            if {[string match ${first}_* $name] || [string match ${second}_* $name]} {
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
            }
        }
        dict for {name position} $placements {
            lassign $position x y
            if {abs($y - $level) >= $tolerance} continue
            if {$x < $low - 5.0 || $x > $high + 5.0} continue
            if {[string match ${first}_* $name]} {
                set letter A
            } elseif {[string match ${second}_* $name]} {
                set letter B
            } elseif {[string match D_* $name]} {
                set letter D
            } else {
                set letter X
            }
            lappend members [list $x $letter]
        }
        set row ""
        foreach member [lsort -real -index 0 $members] {
            append row [lindex $member 1]
        }
        lappend result $row
    }
    return $result
}

# centre of each device's units, and their distance in x and y
proc centroid::offset {placements first second} {
    foreach device [list $first $second] {
        set count 0
        set sx 0.0
        set sy 0.0
        dict for {name position} $placements {
            if {![string match ${device}_* $name]} continue
            lassign $position x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            incr count
        }
        if {$count == 0} {
            error "no units of $device"
        }
        set centre($device) [list [expr {$sx / $count}] [expr {$sy / $count}]]
    }
    lassign $centre($first) x1 y1
    lassign $centre($second) x2 y2
    list [expr {$x1 - $x2}] [expr {$y1 - $y2}]
}

# a row is ABBA or BAAB, repeated, between two dummies
proc centroid::row_ok {row} {
    regexp {^D((ABBA)+|(BAAB)+)D$} $row
}
