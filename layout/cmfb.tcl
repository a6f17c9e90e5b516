# lengths in um; a half is drawn by distance from the centre line, with side -1 (p) or +1 (n)

set output build/layout/cmfb.gds
set ports {outp outn vcmfb vocm vcmref phi1 phi2 cm_init vdd vss}

load cmfb -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc side_rect {layer side d1 y1 d2 y2} {
    rect $layer [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2
}

# a via with both metals on a vertical run, 0.26 um wide
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect $upper [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell name x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

proc side_net {net side} {
    if {$net in {out ta tb ba bb}} {
        return $net[expr {$side < 0 ? "p" : "n"}]
    }
    return $net
}

proc bus {net} {
    global track
    if {![dict exists $track $net]} {
        regsub {[pn]$} $net "" net
    }
    return [dict get $track $net]
}

# attachment points on the buses
proc attach {net x} {
    global taps
    dict lappend taps $net $x
}
set taps [dict create]

# tracks
# vcmfb is the first bus under the switches, short and with a wider space to the next
set track [dict create phi1 2.8 phi2 3.4 cm_init 4.0 \
    vcmfb -2.2 vcmref -3.0 vocm -3.6 ta -4.2 tb -4.8 ba -5.4 bb -6.0 out -6.6]
set pitch 1.8
set active_bottom -0.5
set tie_y -7.7
set cap_bottom 5.5

# switches from the centre outwards: slot, name, width, drain, gate, source
# both vcmfb switches sit next to the centre to keep the vcmfb bus short
set switches {
    1  Mi   2.0 out cm_init vocm
    2  Msfb 0.3 tb  phi1    vcmfb
    3  Msfa 0.3 ta  phi2    vcmfb
    4  Mirb 0.3 tb  cm_init vcmref
    5  Msrb 0.3 tb  phi2    vcmref
    6  Mimb 1.0 bb  cm_init vocm
    7  Msmb 1.0 bb  phi2    vocm
    8  Msob 2.0 bb  phi1    out
    9  Mira 0.3 ta  cm_init vcmref
    10 Msra 0.3 ta  phi1    vcmref
    11 Mima 1.0 ba  cm_init vocm
    12 Msma 1.0 ba  phi1    vocm
    13 Msoa 2.0 ba  phi2    out
}

# device cells
# the gate contact is on top only and no vias are drawn in the cells, so every pin is wired here
foreach width {0.3 1.0 2.0} {
    set nmos($width) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l 0.13 nf 1 m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
}
set cap_sense [magic::gencell_makecell sg13g2::cap_cmim w 8.1 l 8.1]
set cap_reference [magic::gencell_makecell sg13g2::cap_cmim w 5.72 l 5.72]

# one switch: gate up to its track, drain and source down to theirs
proc transistor {name d width drain gate source side} {
    global nmos active_bottom track
    set x [expr {$side * $d}]
    set y [expr {$active_bottom + $width / 2.0 + 0.095}]
    place $nmos($width) $name $x $y [expr {$side > 0}]

    set top [expr {$active_bottom + $width}]
    rect m1 [expr {$x - 0.13}] [expr {$top + 0.14}] [expr {$x + 0.13}] [expr {$top + 0.62}]
    via via1 m1 m2 $x [expr {$top + 0.46}]
    set bus [dict get $track $gate]
    rect m2 [expr {$x - 0.13}] [expr {$top + 0.3}] [expr {$x + 0.13}] [expr {$bus + 0.18}]
    via via2 m2 m3 $x $bus
    attach $gate $x

    foreach net [list $drain $source] offset {0.255 -0.255} {
        set xs [expr {$x + $side * $offset}]
        set low [expr {$active_bottom - 0.53}]
        rect m1 [expr {$xs - 0.13}] $low [expr {$xs + 0.13}] [expr {$active_bottom + 0.1}]
        via via1 m1 m2 $xs [expr {$low + 0.18}]
        set bus [bus $net]
        rect m2 [expr {$xs - 0.13}] [expr {$low + 0.18}] [expr {$xs + 0.13}] [expr {$bus - 0.18}]
        via via2 m2 m3 $xs $bus
        attach $net $xs
    }
}

# one capacitor: bottom plate tab and top plate strap down to m4 risers
proc capacitor {cell name inner size bottom top side} {
    global cap_bottom
    set half [expr {$size / 2.0}]
    set centre [expr {$inner + $half}]
    place $cell $name [expr {$side * $centre}] [expr {$cap_bottom + $half}] [expr {$side > 0}]

    # bottom plate: m5 tab below the plate, its via4 kept 0.81 um off the mim (MIM.i)
    set tab [expr {$inner + $size - 1.0}]
    side_rect m5 $side [expr {$tab - 0.5}] [expr {$cap_bottom - 1.6}] [expr {$tab + 0.5}] $cap_bottom
    riser $bottom [expr {$side * $tab}] [expr {$cap_bottom - 1.2}]

    # top plate: topmetal1 strap out past the plate to a topvia1 on its own m5 pad
    set x [expr {$side * $centre}]
    rect m6 [expr {$x - 0.82}] [expr {$cap_bottom - 2.6}] [expr {$x + 0.82}] [expr {$cap_bottom + 1.2}]
    rect m5 [expr {$x - 0.31}] [expr {$cap_bottom - 2.7}] [expr {$x + 0.31}] [expr {$cap_bottom - 1.58}]
    rect via5 [expr {$x - 0.31}] [expr {$cap_bottom - 2.2}] [expr {$x + 0.31}] [expr {$cap_bottom - 1.58}]
    riser $top $x [expr {$cap_bottom - 2.5}]
}

# m4 from a via4 down to the bus of its net
proc riser {net x y} {
    set bus [bus $net]
    rect m4 [expr {$x - 0.15}] [expr {$bus - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$bus - 0.15}] [expr {$x + 0.15}] [expr {$bus + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$bus - 0.1}] [expr {$x + 0.1}] [expr {$bus + 0.1}]
    attach $net $x
}

# both halves, mirrored
foreach side {-1 1} {
    set suffix [expr {$side < 0 ? "p" : "n"}]
    foreach {slot name width drain gate source} $switches {
        transistor $name$suffix [expr {$slot * $pitch}] $width \
            [side_net $drain $side] $gate [side_net $source $side] $side
    }
    capacitor $cap_sense Cc$suffix 0.5 9.3 [side_net out $side] vcmfb $side
    capacitor $cap_reference Crb$suffix 10.8 6.92 [side_net bb $side] [side_net tb $side] $side
    capacitor $cap_reference Cra$suffix 18.72 6.92 [side_net ba $side] [side_net ta $side] $side
}

# vcmfb preset on the centre line
transistor Mif 0 2.0 vcmfb cm_init vcmref -1

# buses on m3, each as long as its attachments
dict for {net points} $taps {
    set y [bus $net]
    set left [tcl::mathfunc::min {*}$points]
    set right [tcl::mathfunc::max {*}$points]
    rect m3 [expr {$left - 0.25}] [expr {$y - 0.15}] [expr {$right + 0.25}] [expr {$y + 0.15}]
    set ends($net) [list $left $right $y]
}

# substrate tie under the buses, within 20 um of every switch (LU.b)
set span [expr {13 * $pitch + 1.0}]
rect psd -$span [expr {$tie_y - 0.25}] $span [expr {$tie_y + 0.25}]
rect m1 -$span [expr {$tie_y - 0.15}] $span [expr {$tie_y + 0.15}]
rect psc [expr {-$span + 0.1}] [expr {$tie_y - 0.08}] [expr {$span - 0.1}] [expr {$tie_y + 0.08}]

# vdd has no device in this cell, so its pin is a bare piece of m3
rect m3 [expr {-$span - 1.0}] 2.65 [expr {-$span}] 2.95
set ends(vdd) [list [expr {-$span - 1.0}] [expr {-$span}] 2.8]
set ends(vss) [list -$span [expr {-$span + 1.0}] $tie_y]

# port labels, in the schematic's order
set index 0
foreach port $ports {
    lassign $ends($port) left right y
    set layer [expr {$port eq "vss" ? "m1" : "m3"}]
    set x [expr {$port eq "outn" ? $right - 0.25 : $left + 0.25}]
    box values [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.15}]] \
        [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.15}]]
    label $port c $layer
    port make [incr index]
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
