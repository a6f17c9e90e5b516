# run from the project root with PDK=ihp-sg13g2:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl

# finger counts
set pair_fingers 8
set pair_unit 2
set tail_fingers 24
set tail_unit 4
set source_fingers 12
set source_unit 3
set pcascode_fingers 18
set pcascode_unit 3
set ncascode_fingers 16
set ncascode_unit 2
set sink_fingers 6
set sink_unit 3
set cmsink_fingers 2
set cmsink_unit 1

# devices: model, finger width, length, drain, gate, source
array set device {
    Mtail  {pmos 12  1    tail  vbp   vdd}
    Minp   {pmos 19.125 0.2 foldn inp  tail}
    Minn   {pmos 19.125 0.2 foldp inn  tail}
    Msrcp  {pmos 12  1    srcp  vbp   vdd}
    Msrcn  {pmos 12  1    srcn  vbp   vdd}
    Mpcp   {pmos 10  0.5  outp  vbpc  srcp}
    Mpcn   {pmos 10  0.5  outn  vbpc  srcn}
    Matp   {pmos 12  1    atp   vbp   vdd}
    Matn   {pmos 12  1    atn   vbp   vdd}
    Madp   {pmos 20  1    adp   ref   atp}
    Madn   {pmos 20  1    adn   ref   atn}
    Maop   {pmos 20  1    gbp   foldp atp}
    Maon   {pmos 20  1    gbn   foldn atn}
    Mrh    {pmos 4   0.13 rd    vbpc  vdd}
    Mncp   {nmos 10  0.3  outp  gbp   foldp}
    Mncn   {nmos 10  0.3  outn  gbn   foldn}
    Mskp   {nmos 15  1.25 foldp vbn   vss}
    Mskn   {nmos 15  1.25 foldn vbn   vss}
    Mcmp   {nmos 15  1.25 foldp vcmfb vss}
    Mcmn   {nmos 15  1.25 foldn vcmfb vss}
    Mrf    {nmos 10  0.3  rd    vbnc  ref}
    Mrs    {nmos 15  1.25 ref   vbn   vss}
    Mmdp   {nmos 1   0.5  adp   adp   vss}
    Mmdn   {nmos 1   0.5  adn   adn   vss}
    Mmop   {nmos 1   0.5  gbp   adp   vss}
    Mmon   {nmos 1   0.5  gbn   adn   vss}
}

# drains on the inner strips of even-finger units, and the nets that get the shortest routes
set inner_drain {Minp Minn Mskp Mskn Mcmp Mcmn}
set sensitive {inp inn foldp foldn outp outn}

# grid
set pitch 0.9
set track 0.3
set unit_gap 0.6
set tap_height 1.0
set margin 0.5

proc on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via {layer x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal2 up to metal5, with landing pads
proc stack {x y} {
    foreach layer {via2 via3 via4} pad {metal3 metal4 metal5} {
        via $layer $x $y
        via $pad $x $y 0.5
    }
}

# one gencell per parameter set
proc cell {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::sg13_lv_$type w $w \
            l $l nf $nf viasrc 0 viadrn 0 viagate 0 botc 0]
    }
    return $cells($key)
}

# strips, gate pad and body of a gencell placed with its origin at x y
proc geometry {w l nf x y} {
    set step [expr {$l + 0.38}]
    set bottom [expr {$y - $w / 2.0 - 0.095}]
    set top [expr {$y + $w / 2.0 - 0.095}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $step}]
    }
    set half [expr {max($l / 2.0 + 0.05, 0.13)}]
    set gates [list [expr {[lindex $strips 0] + $step / 2.0 - $half}] \
        [expr {[lindex $strips end] - $step / 2.0 + $half}]]
    dict create strips $strips gates $gates bottom $bottom top $top
}

# tracks per channel, each with its level and reach
set tracks {}
set row_count 0

proc track_y {channel net} {
    global tracks
    dict get $tracks $channel $net y
}

proc connect {channel net x} {
    global tracks
    dict with tracks $channel $net {
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    }
}

proc channel {name nets base direction} {
    global tracks pitch
    set index 0
    foreach net $nets {
        set y [expr {$base + $direction * ($index + 0.5) * $pitch}]
        dict set tracks $name $net [dict create y $y low 1e9 high -1e9]
        incr index
    }
    expr {$base + $direction * ($index * $pitch)}
}

# a row of units on a common diffusion bottom, supply strips down to the tap below, dummy
# gates up to the tap above
proc row {name type units left y_tap} {
    global device pitch unit_gap tap_height margin row_count unit_count inner_drain sensitive
    set supply [expr {$type eq "pmos" ? "vdd" : "vss"}]

    set drains {}
    set gates {}
    set height 0
    foreach unit $units {
        lassign $unit label nf
        if {$label eq "D"} continue
        lassign $device($label) model w l d g s
        foreach net [list $d $s] {
            if {$net ne $supply && $net ni $drains} {lappend drains $net}
        }
        if {$g ne $supply && $g ni $gates} {lappend gates $g}
    }
    foreach unit $units {
        lassign $unit label nf like
        lassign $device([expr {$label eq "D" ? $like : $label}]) model w
        set height [expr {max($height, $w)}]
    }

    # high-impedance nets take the tracks nearest the devices, p and n in turns from row to row
    # so that neither side always gets the longer strips
    set order [expr {[incr row_count] % 2 ? "-decreasing" : "-increasing"}]
    set quiet {}
    set loud {}
    foreach net $drains {
        if {$net in $sensitive} {lappend loud $net} else {lappend quiet $net}
    }
    set drains [concat $quiet [lsort $order $loud]]
    set quiet {}
    set loud {}
    foreach net $gates {
        if {$net in $sensitive} {lappend loud $net} else {lappend quiet $net}
    }
    set gates [concat [lsort $order $loud] $quiet]

    set bottom_channel [expr {$y_tap + $tap_height + $margin}]
    set diffusion [channel $name.sd $drains $bottom_channel 1]
    set diffusion [expr {$diffusion + $margin}]
    set gate_base [expr {$diffusion + $height + 0.40 + $margin}]
    set gate_top [channel $name.g $gates $gate_base 1]
    set next_tap [expr {$gate_top + $margin}]

    set x $left
    set index 0
    foreach unit $units {
        lassign $unit label nf like
        if {$label eq "D"} {
            lassign $device($like) model w l
            set d $supply; set g $supply; set s $supply
            set instance ${label}_${name}_$index
        } else {
            lassign $device($label) model w l d g s
            if {$label in $inner_drain} {
                lassign [list $s $d] d s
            }
            set instance ${label}_[incr unit_count($label)]
        }
        incr index
        set step [expr {$l + 0.38}]
        set width [expr {$nf * $step + 0.30}]
        set cx [expr {$x + $width / 2.0}]
        set cy [on_grid [expr {$diffusion + $w / 2.0 + 0.095}]]
        set cx [on_grid $cx]
        set gen [cell $type $w $l $nf]
        box values 0 0 0 0
        getcell $gen child 0 0 parent ${cx}um ${cy}um
        identify $instance

        set shape [geometry $w $l $nf $cx $cy]
        set top [dict get $shape top]
        set bottom [dict get $shape bottom]
        # right of the centre line the strips are mirrored
        set k [expr {$cx > 0 ? $nf : 0}]
        foreach sx [dict get $shape strips] {
            set net [expr {$k % 2 == 0 ? $d : $s}]
            incr k [expr {$cx > 0 ? -1 : 1}]
            if {$net eq $supply} {
                rect metal1 [expr {$sx - 0.13}] [expr {$y_tap + 0.1}] [expr {$sx + 0.13}] [expr {$bottom + 0.07}]
            } else {
                set ty [track_y $name.sd $net]
                rect metal1 [expr {$sx - 0.13}] [expr {$ty - 0.15}] [expr {$sx + 0.13}] [expr {$bottom + 0.07}]
                via via1 $sx $ty
                connect $name.sd $net $sx
            }
        }

        lassign [dict get $shape gates] gl gr
        set bar_low [expr {$top + 0.14}]
        rect metal1 $gl $bar_low $gr [expr {$bar_low + 0.26}]
        if {$g eq $supply} {
            rect metal1 [expr {$cx - 0.13}] $bar_low [expr {$cx + 0.13}] [expr {$next_tap + 0.1}]
        } else {
            set ty [track_y $name.g $g]
            rect metal1 [expr {$cx - 0.13}] $bar_low [expr {$cx + 0.13}] [expr {$ty + 0.15}]
            via via1 $cx $ty
            connect $name.g $g $cx
        }
        set x [expr {$x + $width + $unit_gap}]
    }
    return $next_tap
}

# tap strip with its metal2 rail
proc tap {type y left right} {
    global tap_height
    set contact [expr {$type eq "pmos" ? "nsc" : "psc"}]
    set diffusion [expr {$type eq "pmos" ? "nsd" : "psd"}]
    rect $diffusion $left $y $right [expr {$y + $tap_height}]
    rect $contact [expr {$left + 0.07}] [expr {$y + 0.07}] [expr {$right - 0.07}] [expr {$y + $tap_height - 0.07}]
    rect metal1 $left $y $right [expr {$y + $tap_height}]
    rect metal2 $left [expr {$y + 0.2}] $right [expr {$y + $tap_height - 0.2}]
    for {set x [expr {$left + 0.5}]} {$x < $right - 0.3} {set x [expr {$x + 2.0}]} {
        via via1 $x [expr {$y + $tap_height / 2.0}]
    }
}

# unit patterns
proc repeat {text count} {
    string repeat $text $count
}

proc alternating {letters count} {
    string range [string repeat $letters $count] 0 [expr {$count - 1}]
}

# the right half is the left one reflected, so that every device is centred on the row
proc palindrome {half} {
    return $half[string reverse $half]
}

proc sequence {pattern legend} {
    set result {}
    foreach letter [split $pattern ""] {
        lappend result [dict get $legend $letter]
    }
    return $result
}

proc width_of {units} {
    global device unit_gap
    set total 0
    foreach unit $units {
        lassign $unit label nf like
        lassign $device([expr {$label eq "D" ? $like : $label}]) model w l
        set total [expr {$total + $nf * ($l + 0.38) + 0.30 + $unit_gap}]
    }
    expr {$total - $unit_gap}
}

load ota -silent
drc off

set pair_repeat [expr {$pair_fingers / (4 * $pair_unit)}]
set pair_legend [dict create A [list Minp $pair_unit] B [list Minn $pair_unit] \
    D {D 1 Minp}]
set pattern(pair_top) D[repeat ABBA $pair_repeat]D
set pattern(pair_bottom) D[repeat BAAB $pair_repeat]D

set pattern(tail) D[repeat T [expr {$tail_fingers / $tail_unit}]]D
set tail_legend [dict create T [list Mtail $tail_unit] D {D 1 Mtail}]

set pattern(sources) D[repeat ABBA [expr {$source_fingers / $source_unit / 2}]]D
set source_legend [dict create A [list Msrcp $source_unit] B [list Msrcn $source_unit] \
    D {D 1 Msrcp}]

set pattern(pcascodes) D[repeat ABBA [expr {$pcascode_fingers / $pcascode_unit / 2}]]D
set pcascode_legend [dict create A [list Mpcp $pcascode_unit] B [list Mpcn $pcascode_unit] \
    D {D 1 Mpcp}]

set pattern(ncascodes) D[repeat ABBA [expr {$ncascode_fingers / $ncascode_unit / 2}]]D
set ncascode_legend [dict create A [list Mncp $ncascode_unit] B [list Mncn $ncascode_unit] \
    D {D 1 Mncp}]

# the cm sinks at the centre, each device split in two units placed symmetrically
set half [alternating AB [expr {$sink_fingers / $sink_unit}]][alternating CD [expr {$cmsink_fingers / $cmsink_unit}]]
set pattern(sinks) E[palindrome $half]E
set sink_legend [dict create A [list Mskp $sink_unit] B [list Mskn $sink_unit] \
    C [list Mcmp $cmsink_unit] D [list Mcmn $cmsink_unit] E {D 1 Mskp}]

set booster_units [list {Maop 2} {Madp 2} {Matp 3} {Mrh 1} {Matn 3} {Madn 2} {Maon 2}]
set reference_units [list {Mmop 1} {Mmdp 1} {Mrs 1} {Mrf 3} {Mmdn 1} {Mmon 1}]

set plan [list \
    reference nmos $reference_units \
    sinks nmos [sequence $pattern(sinks) $sink_legend] \
    ncascodes nmos [sequence $pattern(ncascodes) $ncascode_legend] \
    pair_bottom pmos [sequence $pattern(pair_bottom) $pair_legend] \
    pair_top pmos [sequence $pattern(pair_top) $pair_legend] \
    tail pmos [sequence $pattern(tail) $tail_legend] \
    boosters pmos $booster_units \
    pcascodes pmos [sequence $pattern(pcascodes) $pcascode_legend] \
    sources pmos [sequence $pattern(sources) $source_legend]]

# rows centred on x = 0
set span 0
foreach {name type units} $plan {
    set span [expr {max($span, [width_of $units])}]
}
set edge [expr {$span / 2.0 + 1.0}]

set taps {}
set y 0
set previous nmos
foreach {name type units} $plan {
    if {$type ne $previous} {
        tap $previous $y [expr {-$edge}] $edge
        lappend taps $previous $y
        set y [expr {$y + $tap_height + 3.0}]
        set nwell_bottom [expr {$y - 0.6}]
        set previous $type
    }
    tap $type $y [expr {-$edge}] $edge
    lappend taps $type $y
    set row_tap($name) $y
    set y [row $name $type $units [expr {-[width_of $units] / 2.0}] $y]
}
tap pmos $y [expr {-$edge}] $edge
lappend taps pmos $y
set nwell_top [expr {$y + $tap_height + 0.6}]
rect nwell [expr {-$edge - 0.6}] $nwell_bottom [expr {$edge + 0.6}] $nwell_top

# columns: net, x offset from the centre line
set column_plan {
    inp -1.2  inn 1.2
    foldp -3.0 foldn 3.0
    outp -4.8 outn 4.8
    tail -6.6 vbp 6.6
    srcp -8.4 srcn 8.4
    gbp -10.2 gbn 10.2
    atp -12.0 atn 12.0
    adp -13.8 adn 13.8
    ref -15.6 rd 15.6
    vbpc -17.4 vbnc 17.4
    vbn -19.2 vcmfb 19.2
}
foreach {net x} $column_plan {
    set reach($net) {}
}
dict for {channel nets} $tracks {
    dict for {net info} $nets {
        if {![info exists reach($net)]} {
            error "net $net in channel $channel has no column"
        }
        set x [dict get $column_plan $net]
        connect $channel $net $x
        lappend reach($net) [track_y $channel $net]
    }
}

# tracks
dict for {channel nets} $tracks {
    dict for {net info} $nets {
        dict with info {
            rect metal2 [expr {$low - 0.3}] [expr {$y - $track / 2.0}] [expr {$high + 0.3}] [expr {$y + $track / 2.0}]
        }
    }
}

# output capacitors beside the narrow pair rows, top plate on metal6 to the column on metal4,
# bottom plate on metal5 down to the highest vss tap
set cap_side 11.5
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
set cap_y [expr {($row_tap(pair_bottom) + $row_tap(tail) + $tap_height) / 2.0}]
set vss_rail -1e9
foreach {type ty} $taps {
    if {$type eq "nmos"} {set vss_rail [expr {max($vss_rail, $ty + $tap_height / 2.0)}]}
}
foreach net {outp outn} sign {-1 1} {
    set cx [expr {$sign * ($edge - 8.0)}]
    box values 0 0 0 0
    getcell $cap child 0 0 parent [on_grid $cx]um [on_grid $cap_y]um
    identify C[string map {out co} $net]
    set column [dict get $column_plan $net]

    set inner [expr {$cx - $sign * 4.0}]
    set strap [expr {$cap_y + $cap_side / 2.0 + 3.0}]
    rect metal6 [expr {$inner - 1.0}] $cap_y [expr {$inner + 1.0}] [expr {$strap + 1.0}]
    via via5 $inner $strap 0.8
    via metal5 $inner $strap 1.4
    via via4 $inner $strap
    rect metal4 [expr {min($inner, $column) - 0.3}] [expr {$strap - 0.3}] \
        [expr {max($inner, $column) + 0.3}] [expr {$strap + 0.3}]
    via via3 $column $strap
    via metal3 $column $strap 0.5
    lappend reach($net) $strap
    set strap_level($net) $strap

    set outer [expr {$sign * ($edge - 2.0)}]
    rect metal5 [expr {$outer - 0.5}] [expr {$vss_rail - 0.5}] [expr {$outer + 0.5}] [expr {$cap_y - 5.0}]
    stack $outer $vss_rail
}

# supply columns at both ends of the rows
foreach {type supply} {pmos vdd nmos vss} {
    set levels {}
    foreach {kind ty} $taps {
        if {$kind eq $type} {lappend levels [expr {$ty + $tap_height / 2.0}]}
    }
    set levels [lsort -real $levels]
    foreach x [list [expr {-$edge + 0.6}] [expr {$edge - 0.6}]] {
        rect metal3 [expr {$x - 0.3}] [expr {[lindex $levels 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $levels end] + 0.3}]
        foreach level $levels {
            via via2 $x $level
        }
    }
    set port_y($supply) [list [expr {$edge - 0.6}] [lindex $levels end]]
}

# signal columns
foreach {net x} $column_plan {
    set levels [lsort -real $reach($net)]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $levels 0] - 0.3}] [expr {$x + 0.15}] [expr {[lindex $levels end] + 0.3}]
    foreach level $levels {
        if {[info exists strap_level($net)] && $level == $strap_level($net)} continue
        via via2 $x $level
    }
    set port_y($net) [list $x [lindex $levels end]]
}

# ports in the schematic's order
set index 0
foreach net {inp inn outp outn vcmfb vbp vbpc vbnc vbn vdd vss} {
    lassign $port_y($net) x level
    box values [on_grid $x]um [on_grid $level]um [on_grid $x]um [on_grid $level]um
    label $net c metal3
    port make [incr index]
}

set root [pwd]
file mkdir build/layout
cd build/layout
save ota
gds write ota.gds
cd $root
quit -noprompt
