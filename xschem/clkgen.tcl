#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

namespace eval clkgen {
    variable groups {}
    variable ports {
        clk ipin run ipin phi1 opin phi1a opin phi1b opin
        phi2 opin phi2b opin vdd iopin vss iopin
    }
}

# device table builders

proc clkgen::group {title} {
    variable groups
    lappend groups [list $title {}]
}

proc clkgen::add {kind name pins params comment} {
    variable groups
    set last [lindex $groups end]
    lset groups end 1 [linsert [lindex $last 1] end [list $kind $name $pins $params $comment]]
}

proc clkgen::nmos {name drain gate source w l ng comment {bulk vss}} {
    add n $name [dict create d $drain g $gate s $source b $bulk] [dict create w $w l $l ng $ng] $comment
}

proc clkgen::pmos {name drain gate source w l ng comment {bulk vdd}} {
    add p $name [dict create d $drain g $gate s $source b $bulk] [dict create w $w l $l ng $ng] $comment
}

proc clkgen::cpara {name node c comment} {
    add c $name [dict create c0 $node c1 vss] [dict create C $c] $comment
}

proc clkgen::cmim {name top bottom side comment} {
    add m $name [dict create c0 $top c1 $bottom] [dict create w $side l $side] $comment
}

# gates

proc clkgen::inv {out in comment args} {
    set size [dict merge {wn 0.5 wp 1.0 ln 0.13 lp 0.13 ngn 1 ngp 1} $args]
    nmos M${out}_n $out $in vss [dict get $size wn] [dict get $size ln] [dict get $size ngn] $comment
    pmos M${out}_p $out $in vdd [dict get $size wp] [dict get $size lp] [dict get $size ngp] $comment
}

proc clkgen::nand2 {out a b comment} {
    set stack ${out}_stack
    nmos M${out}_na $out $a $stack 0.8 0.13 1 $comment
    nmos M${out}_nb $stack $b vss 0.8 0.13 1 $comment
    pmos M${out}_pa $out $a vdd 1.0 0.13 1 $comment
    pmos M${out}_pb $out $b vdd 1.0 0.13 1 $comment
}

proc clkgen::nor2 {out a b comment} {
    set stack ${out}_stack
    pmos M${out}_pa $stack $a vdd 2.0 0.13 1 $comment
    pmos M${out}_pb $out $b $stack 2.0 0.13 1 $comment
    nmos M${out}_na $out $a vss 0.5 0.13 1 $comment
    nmos M${out}_nb $out $b vss 0.5 0.13 1 $comment
}

# out = not((a1 or a2) and b)
proc clkgen::oai21 {out a1 a2 b comment} {
    set nstack ${out}_nstack
    set pstack ${out}_pstack
    nmos M${out}_na1 $out $a1 $nstack 0.8 0.13 1 $comment
    nmos M${out}_na2 $out $a2 $nstack 0.8 0.13 1 $comment
    nmos M${out}_nb $nstack $b vss 0.8 0.13 1 $comment
    pmos M${out}_pa1 $pstack $a1 vdd 1.6 0.13 1 $comment
    pmos M${out}_pa2 $out $a2 $pstack 1.6 0.13 1 $comment
    pmos M${out}_pb $out $b vdd 0.8 0.13 1 $comment
}

# the long devices are the ones that are on in power-down
proc clkgen::fall_delay {out in tag lp ln} {
    set mid ${out}_mid
    inv $mid $in "long pmos sets the $tag delay, short nmos keeps the rising edge fast" \
        wn 0.3 wp 0.3 lp $lp
    inv $out $mid "long nmos sets the $tag delay, it is on in power-down so it sees no vds" \
        wn 0.3 wp 0.6 ln $ln
}

proc clkgen::booster {tag phase out cap_side wire load} {
    set top ${tag}_top
    set gate ${tag}_gate
    set kick ${tag}_kick
    set foot ${tag}_foot
    set phase_n ${tag}_phb
    set late ${tag}_late
    set pull ${tag}_pull

    group "$out booster"
    inv $phase_n $phase "local inverse of the phase request"
    inv ${tag}_late1 $phase_n "holds the pull-down off until the kick has fallen"
    inv ${tag}_late2 ${tag}_late1 "holds the pull-down off until the kick has fallen"
    inv $late ${tag}_late2 "holds the pull-down off until the kick has fallen"
    nor2 $pull $phase $late "pull-down gate, off at once when the phase starts"

    pmos M${tag}_gup $gate $phase vdd 1.0 0.13 1 \
        "parks the pass gate at vdd as the phase ends, before the kick falls, so the gate never floats"
    pmos M${tag}_gdown vss $phase_n $gate 1.0 0.13 1 \
        "pmos pull-down stops the pass gate near vtp, which keeps the pass vgs under 1.5 V at ff_hot"
    pmos M${tag}_pass $out $gate $top 6.0 0.13 2 \
        "connects the boosted plate to the switch gates, well on the plate" $top
    pmos M${tag}_pre $top $out vdd 2.0 0.13 1 \
        "recharges the plate to vdd while the output is low, gated off by the output itself"
    nmos M${tag}_casc $out vdd $foot 4.0 0.13 2 \
        "stacked pull-down, this device takes the boosted drain"
    nmos M${tag}_foot $foot $pull vss 4.0 0.13 2 \
        "lower half of the pull-down, clears the output well inside the gap"

    inv ${tag}_k1 $phase "start of the kick delay"
    inv ${tag}_k2 ${tag}_k1 "long pmos delays the kick until the output has charged to vdd" \
        wn 0.5 wp 0.3 lp 0.5
    nand2 ${tag}_kn $phase ${tag}_k2 "kick falls at once when the phase ends"
    inv $kick ${tag}_kn "drives the bottom plate, the falling kick is the fast edge of the output" \
        wn 3.0 wp 6.0 ngn 2 ngp 2

    cmim C$tag $top $kick $cap_side \
        "bootstrap capacitor, about twice the load of $load for vdd + 0.4 V"
    cpara C${tag}_plate $kick 4f "mim bottom plate to substrate"
    cpara C${tag}_top $top 5f "plate wiring and pass device well"
    cpara C${tag}_wire $out $wire "route to $load"
}

# device table

proc clkgen::build {} {
    group "clock and run inputs"
    inv clk_n clk "input stage sees the slow bench edge"
    inv ck clk_n "sharp internal clock"
    inv ck_n ck "inverse clock, one stage later than ck"
    inv run_1 run "run delay"
    inv run_2 run_1 "long pmos holds run back past the clock edge" wn 0.3 wp 0.3 lp 1.0
    inv run_3 run_2 "run delay"
    inv run_d run_3 "run delay"

    group "enable latches"
    oai21 en1_n ck_n en1 run_d "track enable latch, open while the clock is low"
    inv en1 en1_n "latch feedback"
    oai21 en2_n ck en2 en1 "hold enable latch, open while the clock is high"
    inv en2 en2_n "latch feedback"

    group "phase requests"
    nand2 req1_n ck en1 "track request"
    nand2 req2_n ck_n en2 "hold request"

    group "non-overlap"
    nor2 n1 req1_n fb2 "track phase, waits for the hold family to clear"
    nor2 n2 req2_n fb1 "hold phase, waits for the track family to clear"
    fall_delay late1 n1 advance 0.5 0.5
    fall_delay fb1 late1 gap 2.3 1.5
    fall_delay fb2 n2 gap 2.6 1.5

    group "vdd-level drivers"
    inv phi1a_n n1 "predriver" wn 0.8 wp 1.6
    inv phi1a phi1a_n "bottom-plate gates, 2 x 10/0.13 um, its falling edge is the sampling instant" \
        wn 3.0 wp 6.0 ngn 2 ngp 2
    inv phi1_n late1 "predriver" wn 0.5 wp 1.0
    inv phi1 phi1_n "reset switch 8/0.13 um and cmfb switches" wn 1.5 wp 3.0
    inv phi2_n n2 "predriver" wn 0.5 wp 1.0
    inv phi2 phi2_n "cmfb switches" wn 1.5 wp 3.0

    booster boost1 late1 phi1b 11.6 20f "the 2 x 20/0.13 um input switches"
    booster boost2 n2 phi2b 10.8 20f "the 2 x 16/0.13 um flip switches"

    group "phase wiring"
    cpara Cwire_phi1a phi1a 20f "route to the bottom-plate switches"
    cpara Cwire_phi1 phi1 20f "route to the reset and cmfb switches"
    cpara Cwire_phi2 phi2 15f "route to the cmfb switches"
}

# schematic

proc clkgen::label {x y net flip} {
    variable lines
    variable label_count
    incr label_count
    lappend lines "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$label_count lab=$net}"
}

proc clkgen::schematic {} {
    variable groups
    variable ports
    variable lines {
        "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    }
    variable label_count 0
    lappend lines "T {this schematic is generated by xschem/clkgen.tcl and edits go into that script} 40 -1100 0 0 0.3 0.3 {}"

    set index 0
    foreach {name kind} $ports {
        set x [expr {40 + 200 * ($index / 3)}]
        set y [expr {-1000 + 30 * ($index % 3)}]
        incr index
        lappend lines "C {devices/$kind.sym} $x $y 0 0 {name=p$index lab=$name}"
    }

    set x0 40
    set y0 -800
    set column_width 700
    set row_height 170
    set rows 8
    set slot 0
    foreach entry $groups {
        lassign $entry title members
        if {$slot % $rows != 0} {
            incr slot [expr {$rows - $slot % $rows}]
        }
        set column [expr {$slot / $rows}]
        lappend lines "T {$title} [expr {$x0 + $column * $column_width}] [expr {$y0 - 60}] 0 0 0.3 0.3 {}"
        foreach device $members {
            lassign $device kind name pins params comment
            set column [expr {$slot / $rows}]
            set row [expr {$slot % $rows}]
            set x [expr {$x0 + 60 + $column * $column_width}]
            set y [expr {$y0 + $row * $row_height}]
            switch $kind {
                n - p {
                    set symbol [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                    dict with params {}
                    lappend lines "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {name=$name l=${l}u w=${w}u ng=$ng m=1 model=$symbol spiceprefix=X}"
                    if {$kind eq "n"} {
                        lassign {d s} upper lower
                    } else {
                        lassign {s d} upper lower
                    }
                    label [expr {$x + 20}] [expr {$y - 30}] [dict get $pins $upper] 1
                    label [expr {$x + 20}] [expr {$y + 30}] [dict get $pins $lower] 1
                    label [expr {$x - 20}] $y [dict get $pins g] 0
                    label [expr {$x + 20}] $y [dict get $pins b] 1
                }
                m {
                    dict with params {}
                    lappend lines "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=${w}e-6 l=${l}e-6 m=1 spiceprefix=X\nformat=\"@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m\"}"
                    label $x [expr {$y - 30}] [dict get $pins c0] 1
                    label $x [expr {$y + 30}] [dict get $pins c1] 1
                }
                c {
                    lappend lines "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=[dict get $params C] spiceprefix=X}"
                    label $x [expr {$y - 30}] [dict get $pins c0] 1
                    label $x [expr {$y + 30}] [dict get $pins c1] 1
                }
            }
            lappend lines "T {$comment} [expr {$x + 110}] [expr {$y - 10}] 0 0 0.15 0.15 {}"
            incr slot
        }
    }
    return $lines
}

# symbol

proc clkgen::symbol {} {
    variable ports
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -80 -100 80 -100 {}" "L 4 80 -100 80 120 {}" "L 4 80 120 -80 120 {}" \
        "L 4 -80 120 -80 -100 {}"]

    set place {
        clk {l -60} run {l -40} phi1 {r -80} phi1a {r -60} phi1b {r -40}
        phi2 {r 0} phi2b {r 20} vdd {t 0} vss {b 0}
    }
    set direction {ipin in opin out iopin inout}
    set wires {}
    set boxes {}
    set texts {}
    foreach {name kind} $ports {
        lassign [dict get $place $name] side v
        set low [expr {$v - 2.5}]
        set high [expr {$v + 2.5}]
        set pin "{name=$name dir=[dict get $direction $kind]}"
        switch $side {
            l {
                lappend wires "L 4 -100 $v -80 $v {}"
                lappend boxes "B 5 -102.5 $low -97.5 $high $pin"
                lappend texts "T {$name} -75 [expr {$v - 7}] 0 0 0.15 0.15 {}"
            }
            r {
                lappend wires "L 4 80 $v 100 $v {}"
                lappend boxes "B 5 97.5 $low 102.5 $high $pin"
                lappend texts "T {$name} 40 [expr {$v - 7}] 0 0 0.15 0.15 {}"
            }
            t {
                lappend wires "L 4 $v -120 $v -100 {}"
                lappend boxes "B 5 $low -122.5 $high -117.5 $pin"
                lappend texts "T {$name} [expr {$v - 10}] -95 0 0 0.15 0.15 {}"
            }
            b {
                lappend wires "L 4 $v 120 $v 140 {}"
                lappend boxes "B 5 $low 137.5 $high 142.5 $pin"
                lappend texts "T {$name} [expr {$v - 10}] 100 0 0 0.15 0.15 {}"
            }
        }
    }
    lappend lines {*}$wires {*}$boxes \
        "T {@symname} -30 20 0 0 0.3 0.3 {}" "T {@name} 85 -120 0 0 0.2 0.2 {}" {*}$texts
    # hide=instance keeps the note off the parent schematics
    lappend lines "T {generated by xschem/clkgen.tcl} -80 150 0 0 0.15 0.15 {hide=instance}"
    return $lines
}

proc clkgen::write {path lines} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

proc clkgen::main {arguments} {
    set options [list \
        [list dir.arg [file dirname [file normalize [info script]]] "folder for clkgen.sch and clkgen.sym"]]
    if {[catch {::cmdline::getoptions arguments $options "clkgen.tcl ?options?"} params]} {
        puts stderr $params
        exit 1
    }
    if {[llength $arguments] > 0} {
        puts stderr "clkgen: unexpected arguments: $arguments"
        exit 1
    }

    build
    set dir [dict get $params dir]
    file mkdir $dir
    write [file join $dir clkgen.sch] [schematic]
    write [file join $dir clkgen.sym] [symbol]

    variable groups
    set count 0
    foreach entry $groups {
        incr count [llength [lindex $entry 1]]
    }
    puts "$count devices"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    clkgen::main $::argv
}
