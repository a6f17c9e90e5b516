#!/usr/bin/env tclsh
# tclsh scripts/rules.tcl ?-lyp FILE? ?-top CELL? LAYOUT.gds ...
package require Tcl 8.6
package require cmdline

namespace eval rules {
    variable rule_names {LU.b M1.e M2.e M3.e M4.e M5.e M1.f M2.f M3.f M4.f M5.f TM2.bR}
    variable tie_reach 20.0
    variable resolution 0.01
}

proc rules::fail {message} {
    return -code error -errorcode {RULES UNREADABLE} $message
}

# kit layer map

proc rules::read_layers {lyp} {
    if {![file readable $lyp]} {
        fail "no layer map at $lyp"
    }
    set channel [open $lyp r]
    set text [read $channel]
    close $channel
    set layers [dict create]
    foreach {match name layer datatype} [regexp -all -inline \
            {<name>([A-Za-z0-9]+)\.drawing</name>\s*<source>(\d+)/(\d+)@?\d*</source>} $text] {
        dict set layers $name [list $layer $datatype]
    }
    foreach name {Activ pSD NWell Cont Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        if {![dict exists $layers $name]} {
            fail "layer $name.drawing is not in $lyp"
        }
    }
    return $layers
}

# gds stream

proc rules::real8 {bytes} {
    binary scan $bytes cu1cu7 first digits
    set fraction 0
    foreach digit $digits {
        set fraction [expr {$fraction * 256 + $digit}]
    }
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    return [expr {$sign * $fraction / 2.0**56 * 16.0**$exponent}]
}

# every structure as a list of shapes {layer datatype x1 y1 x2 y2 ...} and references
proc rules::read_gds {path wanted} {
    if {![file exists $path]} {
        fail "no layout at $path"
    }
    if {[catch {open $path rb} channel]} {
        fail "cannot open $path: $channel"
    }
    set data [read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set structures [dict create]
    set units ""
    set ended 0
    set first 1
    set element ""
    while {$offset < $size} {
        if {$offset + 4 > $size || ![binary scan $data "@${offset}Sucucu" length type kind]} {
            fail "$path: record cut short at byte $offset"
        }
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            fail "$path: bad record length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        if {$first} {
            if {$type != 0x00} {
                fail "$path: not a GDS stream (first record type $type)"
            }
            set first 0
        }
        incr offset $length
        switch -- $type {
            3 {
                set units [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            5 { set element "" }
            6 {
                set name [string trimright $body \x00]
                dict set structures $name {shapes {} references {}}
            }
            8 - 45 { set element [dict create kind shape] }
            9 { set element [dict create kind path width 0 pathtype 0] }
            10 { set element [dict create kind sref columns 1 rows 1 flip 0 magnification 1.0 angle 0.0] }
            11 { set element [dict create kind aref columns 1 rows 1 flip 0 magnification 1.0 angle 0.0] }
            12 { set element [dict create kind text] }
            13 { dict set element layer [binary_short $body] }
            14 - 46 { dict set element datatype [binary_short $body] }
            15 { binary scan $body I width; dict set element width $width }
            33 { dict set element pathtype [binary_short $body] }
            16 {
                set count [expr {[string length $body] / 4}]
                binary scan $body I$count points
                dict set element points $points
            }
            18 { dict set element cell [string trimright $body \x00] }
            19 {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $body Su flags
                dict set element flip [expr {($flags & 0x8000) != 0}]
            }
            27 { dict set element magnification [real8 $body] }
            28 { dict set element angle [real8 $body] }
            17 {
                if {![info exists name]} {
                    fail "$path: element outside a structure"
                }
                add_element structures $name $element $wanted $path
                set element ""
            }
        }
    }
    if {!$ended} {
        fail "$path: no end of library record"
    }
    if {$units eq "" || $units <= 0} {
        fail "$path: no units record"
    }
    if {[dict size $structures] == 0} {
        fail "$path: no structure"
    }
    return [list $units $structures]
}

proc rules::binary_short {body} {
    binary scan $body S value
    return $value
}

proc rules::add_element {structuresName name element wanted path} {
    upvar 1 $structuresName structures
    switch -- [dict get $element kind] {
        shape {
            set key [list [dict get $element layer] [dict get $element datatype]]
            if {$key ni $wanted} {
                return
            }
            foreach box [polygon_boxes [dict get $element points] $path $key] {
                dict with structures $name {
                    lappend shapes [list $key {*}$box]
                }
            }
        }
        path {
            set key [list [dict get $element layer] [dict get $element datatype]]
            if {$key ni $wanted} {
                return
            }
            foreach box [path_boxes $element $path $key] {
                dict with structures $name {
                    lappend shapes [list $key {*}$box]
                }
            }
        }
        sref - aref {
            dict with structures $name {
                lappend references $element
            }
        }
    }
}

# rectilinear polygon to boxes, slab by slab
proc rules::polygon_boxes {points path key} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set count [llength $xs]
    if {[lindex $xs 0] == [lindex $xs end] && [lindex $ys 0] == [lindex $ys end]} {
        incr count -1
    }
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $i]
        set x2 [lindex $xs $j]
        set y2 [lindex $ys $j]
        if {$x1 != $x2 && $y1 != $y2} {
            fail "$path: shape on [join $key /] at ($x1, $y1) is not Manhattan"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
    }
    set levels [lsort -integer -unique [lrange $ys 0 [expr {$count - 1}]]]
    set boxes {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set middle [expr {$low + $high}]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {2 * $bottom < $middle && $middle < 2 * $top} {
                lappend crossings $x
            }
        }
        foreach {left right} [lsort -integer $crossings] {
            if {$right > $left} {
                lappend boxes [list $left $low $right $high]
            }
        }
    }
    return $boxes
}

proc rules::path_boxes {element path key} {
    set half [expr {[dict get $element width] / 2}]
    set extension [expr {[dict get $element pathtype] == 2 ? $half : 0}]
    set points [dict get $element points]
    set boxes {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        if {$x1 != $x2 && $y1 != $y2} {
            fail "$path: path on [join $key /] at ($x1, $y1) is not Manhattan"
        }
        if {$x1 == $x2} {
            lappend boxes [list [expr {$x1 - $half}] [expr {min($y1, $y2) - $extension}] \
                [expr {$x1 + $half}] [expr {max($y1, $y2) + $extension}]]
        } else {
            lappend boxes [list [expr {min($x1, $x2) - $extension}] [expr {$y1 - $half}] \
                [expr {max($x1, $x2) + $extension}] [expr {$y1 + $half}]]
        }
    }
    return $boxes
}

# flattening

# transform {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty
proc rules::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s u v
    return [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
        [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
        [expr {$a * $u + $b * $v + $e}] [expr {$c * $u + $d * $v + $f}]]
}

proc rules::placement {reference x y path} {
    set angle [dict get $reference angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        fail "$path: instance of [dict get $reference cell] turned by $angle degrees"
    }
    set magnification [dict get $reference magnification]
    if {$magnification != 1.0} {
        fail "$path: instance of [dict get $reference cell] magnified by $magnification"
    }
    set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    set mirror [expr {[dict get $reference flip] ? -1 : 1}]
    return [list $cosine [expr {-$sine * $mirror}] $sine [expr {$cosine * $mirror}] $x $y]
}

proc rules::flatten {structures top path} {
    set result [dict create]
    set stack [list [list $top {1 0 0 1 0 0} 0]]
    while {[llength $stack] > 0} {
        set stack [lassign $stack item]
        lassign $item name transform depth
        if {$depth > 50} {
            fail "$path: references nested deeper than 50 below $top"
        }
        if {![dict exists $structures $name]} {
            fail "$path: reference to missing structure $name"
        }
        lassign $transform a b c d tx ty
        foreach shape [dict get $structures $name shapes] {
            lassign $shape key x1 y1 x2 y2
            set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
            set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
            set u2 [expr {$a * $x2 + $b * $y2 + $tx}]
            set v2 [expr {$c * $x2 + $d * $y2 + $ty}]
            dict lappend result $key [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
        }
        foreach reference [dict get $structures $name references] {
            set points [dict get $reference points]
            lassign $points x0 y0
            set columns [dict get $reference columns]
            set rows [dict get $reference rows]
            set column_step {0 0}
            set row_step {0 0}
            if {[dict get $reference kind] eq "aref"} {
                lassign $points x0 y0 xc yc xr yr
                set column_step [list [expr {($xc - $x0) / double($columns)}] [expr {($yc - $y0) / double($columns)}]]
                set row_step [list [expr {($xr - $x0) / double($rows)}] [expr {($yr - $y0) / double($rows)}]]
            }
            for {set i 0} {$i < $columns} {incr i} {
                for {set j 0} {$j < $rows} {incr j} {
                    set x [expr {$x0 + $i * [lindex $column_step 0] + $j * [lindex $row_step 0]}]
                    set y [expr {$y0 + $i * [lindex $column_step 1] + $j * [lindex $row_step 1]}]
                    set local [placement $reference $x $y $path]
                    lappend stack [list [dict get $reference cell] \
                        [compose $transform $local] [expr {$depth + 1}]]
                }
            }
        }
    }
    return $result
}

proc rules::top_cell {structures chosen path} {
    if {$chosen ne ""} {
        if {![dict exists $structures $chosen]} {
            fail "$path: no cell $chosen"
        }
        return $chosen
    }
    set used {}
    dict for {name structure} $structures {
        foreach reference [dict get $structure references] {
            lappend used [dict get $reference cell]
        }
    }
    set tops {}
    foreach name [dict keys $structures] {
        if {$name ni $used} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        fail "$path: top cells [join $tops {, }]; name one with -top"
    }
    return [lindex $tops 0]
}

# boxes

proc rules::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc rules::subtract {boxes cutters} {
    foreach cutter $cutters {
        lassign $cutter cx1 cy1 cx2 cy2
        set next {}
        foreach box $boxes {
            if {![overlaps $box $cutter]} {
                lappend next $box
                continue
            }
            lassign $box x1 y1 x2 y2
            if {$y1 < $cy1} { lappend next [list $x1 $y1 $x2 $cy1] }
            if {$cy2 < $y2} { lappend next [list $x1 $cy2 $x2 $y2] }
            set low [expr {max($y1, $cy1)}]
            set high [expr {min($y2, $cy2)}]
            if {$x1 < $cx1} { lappend next [list $x1 $low $cx1 $high] }
            if {$cx2 < $x2} { lappend next [list $cx2 $low $x2 $high] }
        }
        set boxes $next
    }
    return $boxes
}

proc rules::intersect {boxes others} {
    set result {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        foreach other $others {
            if {[overlaps $box $other]} {
                lassign $other u1 v1 u2 v2
                lappend result [list [expr {max($x1, $u1)}] [expr {max($y1, $v1)}] \
                    [expr {min($x2, $u2)}] [expr {min($y2, $v2)}]]
            }
        }
    }
    return $result
}

proc rules::distance {x y box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# LU.b
# a tie is P+ active (Activ under pSD) outside every n-well that holds at least one contact, and
# the distance is taken to that active; N+ active is Activ outside pSD and outside every n-well

proc rules::check_latchup {layers scale report} {
    variable tie_reach
    variable resolution
    set active [dict get $layers Activ]
    set implant [dict get $layers pSD]
    set well [dict get $layers NWell]
    set contacts [dict get $layers Cont]

    set nplus [subtract [subtract $active $implant] $well]
    set ties {}
    foreach piece [subtract [intersect $active $implant] $well] {
        foreach contact $contacts {
            if {[overlaps $piece $contact]} {
                lappend ties $piece
                break
            }
        }
    }

    set reach [expr {$tie_reach / $scale}]
    set step [expr {$resolution / $scale}]
    set count 0
    foreach box $nplus {
        lassign $box x1 y1 x2 y2
        set near {}
        foreach tie $ties {
            lassign $tie u1 v1 u2 v2
            if {$u1 - $x2 <= $reach && $x1 - $u2 <= $reach && $v1 - $y2 <= $reach && $y1 - $v2 <= $reach} {
                lappend near $tie
            }
        }
        set worst [farthest $box $near $reach $step]
        if {$worst ne ""} {
            lassign $worst x y gap
            incr count
            {*}$report LU.b [format "N+ active at (%.3f, %.3f) um is %s from the nearest substrate tie" \
                [expr {$x * $scale}] [expr {$y * $scale}] \
                [expr {$gap eq "none" ? "far" : [format "%.2f um" [expr {$gap * $scale}]]}]]
        }
    }
    return [dict create LU.b $count]
}

proc rules::nearest {x y ties} {
    set best ""
    foreach tie $ties {
        set gap [distance $x $y $tie]
        if {$best eq "" || $gap < $best} {
            set best $gap
        }
    }
    return $best
}

# the farthest uncovered corner of a box, or "" when every point lies within reach
# one tie that covers all four corners covers the box, because distance to a box is convex
proc rules::farthest {box ties reach step} {
    lassign $box x1 y1 x2 y2
    set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
    foreach tie $ties {
        set covered 1
        foreach {x y} $corners {
            if {[distance $x $y $tie] > $reach} {
                set covered 0
                break
            }
        }
        if {$covered} {
            return ""
        }
    }
    set worst ""
    foreach {x y} $corners {
        set gap [nearest $x $y $ties]
        if {$gap eq "" || $gap > $reach} {
            if {$worst eq "" || $gap eq "" || ([lindex $worst 2] ne "none" && $gap > [lindex $worst 2])} {
                set worst [list $x $y [expr {$gap eq "" ? "none" : $gap}]]
            }
        }
    }
    if {$worst ne ""} {
        return $worst
    }
    if {$x2 - $x1 <= $step && $y2 - $y1 <= $step} {
        return ""
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $step && $y2 - $y1 > $step} {
        set parts [list [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]]
    } elseif {$x2 - $x1 > $step} {
        set parts [list [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]]
    } else {
        set parts [list [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]]
    }
    foreach part $parts {
        set found [farthest $part $ties $reach $step]
        if {$found ne ""} {
            return $found
        }
    }
    return ""
}

# wide-metal spacing

# connected pieces of one layer, boxes that touch or overlap share a piece
proc rules::components {boxes} {
    set order [lsort -real -index 0 $boxes]
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $order $i] x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $order $j] u1 v1 u2 v2
            if {$u1 > $x2} {
                break
            }
            if {$v1 <= $y2 && $y1 <= $v2} {
                set a [root parent $i]
                set b [root parent $j]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] [lindex $order $i]
    }
    return [dict values $groups]
}

proc rules::root {parentName i} {
    upvar 1 $parentName parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# the union of boxes cut into slabs across one axis, then joined along it where the slabs agree
proc rules::strips {boxes axis} {
    if {$axis eq "y"} {
        set swapped {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            lappend swapped [list $y1 $x1 $y2 $x2]
        }
        set result {}
        foreach box [strips $swapped x] {
            lassign $box x1 y1 x2 y2
            lappend result [list $y1 $x1 $y2 $x2]
        }
        return $result
    }
    set levels {}
    foreach box $boxes {
        lappend levels [lindex $box 1] [lindex $box 3]
    }
    set levels [lsort -real -unique $levels]
    set waiting [lsort -real -index 1 $boxes]
    set next_box 0
    set active {}
    set open [dict create]
    set result {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        while {$next_box < [llength $waiting] && [lindex $waiting $next_box 1] <= $low} {
            lappend active [lindex $waiting $next_box]
            incr next_box
        }
        set still {}
        set spans {}
        foreach box $active {
            lassign $box x1 y1 x2 y2
            if {$y2 > $low} {
                lappend still $box
                if {$high <= $y2} {
                    lappend spans [list $x1 $x2]
                }
            }
        }
        set active $still
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span left right
            if {[llength $merged] > 0 && $left <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max($right, [lindex $merged end 1])}]
            } else {
                lappend merged [list $left $right]
            }
        }
        set next [dict create]
        foreach span $merged {
            if {[dict exists $open $span]} {
                dict set next $span [dict get $open $span]
                dict unset open $span
            } else {
                dict set next $span $low
            }
        }
        dict for {span start} $open {
            lassign $span left right
            lappend result [list $left $start $right $low]
        }
        set open $next
        set last $high
    }
    dict for {span start} $open {
        lassign $span left right
        lappend result [list $left $start $right $last]
    }
    return $result
}

# each tier: rule, width above which a line is wide, run above which the space applies, space
proc rules::tiers {layer} {
    switch -- $layer {
        Metal1 { return {M1.e 0.3 1.0 0.22 M1.f 10.0 10.0 0.6} }
        Metal2 - Metal3 - Metal4 - Metal5 {
            set n [string index $layer end]
            return [list M$n.e 0.39 1.0 0.24 M$n.f 10.0 10.0 0.6]
        }
        TopMetal2 { return {TM2.bR 5.0 50.0 5.0} }
    }
}

proc rules::check_spacing {layers scale report} {
    set counts [dict create]
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        set tiers [tiers $layer]
        foreach {rule width run space} $tiers {
            dict set counts $rule 0
        }
        set pieces {}
        set owner {}
        set index 0
        foreach group [components [dict get $layers $layer]] {
            foreach strip [concat [strips $group x] [strips $group y]] {
                lappend pieces $strip
                lappend owner $index
            }
            incr index
        }
        # pieces in order of their left edge, searched from the widest reach to the left
        set order [lsort -real -index 0 [lmap piece $pieces index $owner {list {*}$piece $index}]]
        set lefts [lmap piece $order {lindex $piece 0}]
        set widest 0
        foreach piece $order {
            set widest [expr {max($widest, [lindex $piece 2] - [lindex $piece 0])}]
        }
        set smallest [lindex $tiers 1]
        set farthest [expr {max([lindex $tiers 3], [lindex $tiers end]) / $scale}]
        set found [dict create]
        set total [llength $order]
        for {set i 0} {$i < $total} {incr i} {
            lassign [lindex $order $i] x1 y1 x2 y2 mine
            set line [expr {min($x2 - $x1, $y2 - $y1) * $scale}]
            if {$line <= $smallest} {
                continue
            }
            set start [lsearch -sorted -real -bisect $lefts [expr {$x1 - $farthest - $widest}]]
            for {set j [expr {max($start, 0)}]} {$j < $total} {incr j} {
                lassign [lindex $order $j] u1 v1 u2 v2 theirs
                if {$u1 > $x2 + $farthest} {
                    break
                }
                if {$mine == $theirs} {
                    continue
                }
                set overlap_x [expr {(min($x2, $u2) - max($x1, $u1)) * $scale}]
                set overlap_y [expr {(min($y2, $v2) - max($y1, $v1)) * $scale}]
                if {$overlap_x > 0 && $overlap_y < 0} {
                    set along $overlap_x
                    set gap [expr {-$overlap_y}]
                    set x [expr {(max($x1, $u1) + min($x2, $u2)) / 2.0 * $scale}]
                    set y [expr {(min($y2, $v2) + max($y1, $v1)) / 2.0 * $scale}]
                } elseif {$overlap_y > 0 && $overlap_x < 0} {
                    set along $overlap_y
                    set gap [expr {-$overlap_x}]
                    set x [expr {(min($x2, $u2) + max($x1, $u1)) / 2.0 * $scale}]
                    set y [expr {(max($y1, $v1) + min($y2, $v2)) / 2.0 * $scale}]
                } else {
                    continue
                }
                foreach {rule wide long space} $tiers {
                    if {$line > $wide && $along > $long && $gap < $space - 1e-9} {
                        set pair [list $rule {*}[lsort -integer [list $mine $theirs]]]
                        if {![dict exists $found $pair] || $gap < [lindex [dict get $found $pair] 0]} {
                            dict set found $pair [list $gap $x $y $along $line $space]
                        }
                    }
                }
            }
        }
        dict for {pair finding} $found {
            lassign $finding gap x y along line space
            set rule [lindex $pair 0]
            dict incr counts $rule
            {*}$report $rule [format "%s space %.3f um < %.2f um at (%.3f, %.3f) um, run %.2f um beside a line %.2f um wide" \
                $layer $gap $space $x $y $along $line]
        }
    }
    return $counts
}

# one layout

proc rules::check {path lyp top} {
    variable rule_names
    set map [read_layers $lyp]
    set wanted {}
    dict for {name key} $map {
        lappend wanted $key
    }
    lassign [read_gds $path $wanted] scale structures
    set top [top_cell $structures $top $path]
    set flat [flatten $structures $top $path]

    set layers [dict create]
    dict for {name key} $map {
        dict set layers $name [expr {[dict exists $flat $key] ? [dict get $flat $key] : {}}]
    }
    set shapes 0
    dict for {key boxes} $flat {
        incr shapes [llength $boxes]
    }
    puts "$path: cell $top, $shapes boxes on the measured layers"

    set report [list apply {{path rule text} { puts "$rule  $text" }} $path]
    set counts [dict merge [check_latchup $layers $scale $report] [check_spacing $layers $scale $report]]
    set violations 0
    foreach rule $rule_names {
        set count [dict get $counts $rule]
        puts [format "count %-7s %d" $rule $count]
        incr violations $count
    }
    return $violations
}

proc rules::main {arguments} {
    set default [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] \
        ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set options [list [list lyp.arg $default "kit layer properties"] [list top.arg "" "top cell"]]
    set usage "?-lyp FILE? ?-top CELL? LAYOUT.gds ..."
    if {[catch {::cmdline::getoptions arguments $options $usage} settings]} {
        puts stderr $settings
        return 2
    }
    if {[llength $arguments] == 0} {
        puts stderr [::cmdline::usage $options $usage]
        return 2
    }
    set status 0
    foreach path $arguments {
        if {[catch {check $path [dict get $settings lyp] [dict get $settings top]} violations options]} {
            if {[dict get $options -errorcode] ne {RULES UNREADABLE}} {
                puts stderr "$path: [dict get $options -errorinfo]"
            } else {
                puts stderr "$path: $violations"
            }
            set status 2
            continue
        }
        if {$violations > 0 && $status == 0} {
            set status 1
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [rules::main $::argv]
}
