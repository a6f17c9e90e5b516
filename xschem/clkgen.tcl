#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] schematic.tcl]

namespace eval clkgen {
    namespace import ::schematic::*
    variable ports {
        clk ipin l run ipin l phi1 opin r phi1a opin r phi1b opin r
        phi2 opin r phi2b opin r vdd iopin t vss iopin b
    }
}

# gates

proc clkgen::inv {out in comment args} {
    set size [dict merge {wn 0.5 wp 1.0 ln 0.13 lp 0.13 ngn 1 ngp 1} $args]
    nmos M${out}_n [next] $out $in vss [dict get $size wn] [dict get $size ln] [dict get $size ngn] $comment
    pmos M${out}_p [next] $out $in vdd [dict get $size wp] [dict get $size lp] [dict get $size ngp] $comment
}

proc clkgen::nand2 {out a b comment} {
    set stack ${out}_stack
    nmos M${out}_na [next] $out $a $stack 0.8 0.13 1 $comment
    nmos M${out}_nb [next] $stack $b vss 0.8 0.13 1 $comment
    pmos M${out}_pa [next] $out $a vdd 1.0 0.13 1 $comment
    pmos M${out}_pb [next] $out $b vdd 1.0 0.13 1 $comment
}

proc clkgen::nor2 {out a b comment} {
    set stack ${out}_stack
    pmos M${out}_pa [next] $stack $a vdd 2.0 0.13 1 $comment
    pmos M${out}_pb [next] $out $b $stack 2.0 0.13 1 $comment
    nmos M${out}_na [next] $out $a vss 0.5 0.13 1 $comment
    nmos M${out}_nb [next] $out $b vss 0.5 0.13 1 $comment
}

# out = not((a1 or a2) and b)
proc clkgen::oai21 {out a1 a2 b comment} {
    set nstack ${out}_nstack
    set pstack ${out}_pstack
    nmos M${out}_na1 [next] $out $a1 $nstack 0.8 0.13 1 $comment
    nmos M${out}_na2 [next] $out $a2 $nstack 0.8 0.13 1 $comment
    nmos M${out}_nb [next] $nstack $b vss 0.8 0.13 1 $comment
    pmos M${out}_pa1 [next] $pstack $a1 vdd 1.6 0.13 1 $comment
    pmos M${out}_pa2 [next] $out $a2 $pstack 1.6 0.13 1 $comment
    pmos M${out}_pb [next] $out $b vdd 0.8 0.13 1 $comment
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
    inv ${tag}_late1 $phase_n "holds the kick up until the output is down"
    inv ${tag}_late2 ${tag}_late1 "holds the kick up until the output is down"
    inv $late ${tag}_late2 "holds the kick up until the output is down"
    nor2 $pull $phase ${tag}_late1 "pull-down gate, off at once when the phase starts and on once the pass gate is parked"

    pmos M${tag}_gup [next] $gate $phase vdd 1.0 0.13 1 \
        "parks the pass gate at vdd as the phase ends, so the gate never floats and the plate keeps its charge while the output falls"
    pmos M${tag}_gdown [next] vss $phase_n $gate 1.0 0.13 1 \
        "pmos pull-down stops the pass gate near vtp, which keeps the pass vgs under 1.5 V at ff_hot"
    pmos M${tag}_pass [next] $out $gate $top 6.0 0.13 2 \
        "connects the boosted plate to the switch gates, well on the plate" $top
    pmos M${tag}_pre [next] $top $kick vdd 4.0 0.13 2 \
        "well on the plate, gated by the kick, so it holds the plate at vdd while the output charges and while the kick falls, and clips a boost above vtp at ff_hot" $top
    nmos M${tag}_casc [next] $out vdd $foot 4.0 0.13 2 \
        "stacked pull-down, this device takes the boosted drain"
    nmos M${tag}_foot [next] $foot $pull vss 4.0 0.13 2 \
        "lower half of the pull-down, clears the output as the pass gate parks and before the kick falls, so the output never stands above the plate"

    inv ${tag}_k1 $phase "start of the kick delay"
    inv ${tag}_k2 ${tag}_k1 "long pmos delays the kick until the output has charged to vdd" \
        wn 0.5 wp 0.3 lp 0.5
    nand2 ${tag}_kn $late ${tag}_k2 "kick falls once the output is down"
    inv $kick ${tag}_kn "fast rise for the boost. The plate follows a falling kick until the precharge device turns on, so a weak long nmos lets the kick fall over about 4 ns and the plate stays within 0.3 V of vdd" \
        wn 0.3 wp 6.0 ln 0.5 ngn 1 ngp 2

    cmim C$tag [next] $top $kick $cap_side \
        "bootstrap capacitor, about twice the load of $load"
    cpara C${tag}_plate [next] $kick 4f "mim bottom plate to substrate"
    cpara C${tag}_top [next] $top 5f "plate wiring and the wells of the pass and precharge devices"
    cpara C${tag}_wire [next] $out $wire "route to $load"
}

# device table

proc clkgen::build {} {
    grid 40 -800 700 170 8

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
    inv phi1b_n late1 "predriver" wn 0.5 wp 1.0
    inv phi1b phi1b_n "late track phase to the two input-switch bootstraps, each about 5 um of gate" \
        wn 1.0 wp 2.0

    booster boost2 n2 phi2b 10.8 20f "the 2 x 16/0.13 um flip switches"

    group "phase wiring"
    cpara Cwire_phi1a [next] phi1a 20f "route to the bottom-plate switches"
    cpara Cwire_phi1 [next] phi1 20f "route to the reset and cmfb switches"
    cpara Cwire_phi2 [next] phi2 15f "route to the cmfb switches"
    cpara Cwire_phi1b [next] phi1b 20f "route to the input-switch bootstraps"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    schematic::main clkgen $clkgen::ports clkgen::build $::argv
}
