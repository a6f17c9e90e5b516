package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts centroid.tcl]

set cases [file join $root tests cases]
set layout [file join $root build layout ota.mag]

# the drawn ota's input pair, as placed in the layout that layout/ota.tcl wrote
proc drawn {} {
    centroid::read_mag $::layout
}

proc apart {values tolerance} {
    lassign $values dx dy
    expr {abs($dx) <= $tolerance && abs($dy) <= $tolerance}
}

proc alternate {rows} {
    set swapped [lmap row $rows {string map {A B B A} $row}]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i] ne [lindex $swapped [expr {$i - 1}]]} {
            return 0
        }
    }
    return 1
}

test layout-ota-centroid "the two halves of the input pair share their centroid within 10 nm" -body {
    apart [centroid::offset [drawn] Minp Minn] 0.01
} -result 1

test layout-ota-matched-centroids "every matched pair of the ota shares its centroid within 10 nm" -body {
    set placements [drawn]
    lmap pair {{Msrcp Msrcn} {Mpcp Mpcn} {Mncp Mncn} {Mskp Mskn} {Mcmp Mcmn}} {
        list {*}$pair [apart [centroid::offset $placements {*}$pair] 0.01]
    }
} -result {{Msrcp Msrcn 1} {Mpcp Mpcn 1} {Mncp Mncn 1} {Mskp Mskn 1} {Mcmp Mcmn 1}}

test layout-ota-rows "each row of the pair is ABBA or BAAB between two dummies" -body {
    set rows [centroid::pair_rows [drawn] Minp Minn]
    list [llength $rows] [lmap row $rows {centroid::row_ok $row}]
} -result {2 {1 1}}

test layout-ota-alternate "the second row of the pair is the first with A and B exchanged" -body {
    alternate [centroid::pair_rows [drawn] Minp Minn]
} -result 1

# the same checks on hand-made layouts
test centroid-abba-case "ABBA over BAAB passes every check" -body {
    set placements [centroid::read_mag [file join $cases centroid_abba.mag]]
    set rows [centroid::pair_rows $placements Minp Minn]
    list [apart [centroid::offset $placements Minp Minn] 0.01] $rows [alternate $rows]
} -result {1 {DABBAD DBAABD} 1}

test centroid-aabb-case "AABB in both rows, 2 um apart, moves the centroids 4 um apart" -body {
    set placements [centroid::read_mag [file join $cases centroid_aabb.mag]]
    lassign [centroid::offset $placements Minp Minn] dx dy
    set rows [centroid::pair_rows $placements Minp Minn]
    list [format %.3f $dx] [format %.3f $dy] [lmap row $rows {centroid::row_ok $row}]
} -result {-4.000 0.000 {0 0}}

test centroid-mirrored-case "a mirrored row EABACDBABE puts the two sinks 1.67 units apart" -body {
    set placements [centroid::read_mag [file join $cases centroid_mirrored.mag]]
    lassign [centroid::offset $placements Mskp Mskn] dx dy
    list [format %.3f $dx] [format %.3f $dy]
} -result {-3.333 0.000}

test centroid-same-rows-case "ABBA over ABBA keeps the centroid but does not alternate" -body {
    set placements [centroid::read_mag [file join $cases centroid_abba_twice.mag]]
    list [apart [centroid::offset $placements Minp Minn] 0.01] \
        [alternate [centroid::pair_rows $placements Minp Minn]]
} -result {1 0}

test centroid-reversed-names "exchanging the two devices flips the sign of the offset" -body {
    set placements [centroid::read_mag [file join $cases centroid_aabb.mag]]
    lassign [centroid::offset $placements Minn Minp] dx dy
    format %.3f $dx
} -result 4.000

test centroid-garbled-case "a garbled transform is an error" -body {
    centroid::read_mag [file join $cases centroid_garbled.mag]
} -returnCodes error -match glob -result {unread*}

test centroid-missing-file "a missing layout is an error" -body {
    centroid::read_mag [file join $cases no_such_layout.mag]
} -returnCodes error -match glob -result {couldn't open*}

test centroid-not-magic "a file that is not a Magic layout is an error" -body {
    centroid::read_mag [file join $cases netlist_small.spice]
} -returnCodes error -match glob -result {*not a Magic layout}

test centroid-no-pair "a layout without the pair is an error" -body {
    set placements [centroid::read_mag [file join $cases centroid_abba.mag]]
    centroid::offset $placements Mskp Mskn
} -returnCodes error -result {no units of Mskp}

cleanupTests
