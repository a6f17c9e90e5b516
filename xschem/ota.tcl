#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] schematic.tcl]

namespace eval ota {
    namespace import ::schematic::*
    variable ports {
        inp ipin l inn ipin l outp opin r outn opin r vcmfb ipin l vbp ipin l
        vbpc ipin l vbnc ipin l vbn ipin l vdd iopin t vss iopin b
    }
}

proc ota::build {} {
    heading "input pair and tail" 60 -900
    pmos Mtail {150 -780} tail vbp vdd 288 1 24 \
        "200 uA, 12 um fingers at the density of the branch sources"
    pmos Minp {150 -600} foldn inp tail 153 0.2 8 \
        "short and wide for gm/id near 20, which shrinks the offset from the sinks"
    pmos Minn {600 -600} foldp inn tail 153 0.2 8 \
        "short and wide for gm/id near 20, which shrinks the offset from the sinks"

    heading "pmos branch sources and cascodes" 1050 -900
    pmos Msrcp {1140 -780} srcp vbp vdd 144 1 12 \
        "100 uA at low density, long for output resistance"
    pmos Msrcn {1590 -780} srcn vbp vdd 144 1 12 \
        "100 uA at low density, long for output resistance"
    pmos Mpcp {1140 -600} outp vbpc srcp 180 0.5 18 \
        "wide for a low vsd at the top of the swing, 180 um for gain at ss_hot"
    pmos Mpcn {1590 -600} outn vbpc srcn 180 0.5 18 \
        "wide for a low vsd at the top of the swing, 180 um for gain at ss_hot"

    heading "boosted nmos cascodes" 1050 -480
    nmos Mncp {1140 -380} outp gbp foldp 160 0.3 16 \
        "wide so its gate, the booster output, stays low"
    nmos Mncn {1590 -380} outn gbn foldn 160 0.3 16 \
        "wide so its gate, the booster output, stays low"

    heading "sinks" 1050 -260
    nmos Mskp {1140 -160} foldp vbn vss 90 1.25 6 \
        "fixed 150 uA, with the cm sink 150 um2 for offset"
    nmos Mskn {1590 -160} foldn vbn vss 90 1.25 6 \
        "fixed 150 uA, with the cm sink 150 um2 for offset"
    nmos Mcmp {1140 20} foldp vcmfb vss 30 1.25 2 \
        "cm share of 50 uA at the sink density"
    nmos Mcmn {1590 20} foldn vcmfb vss 30 1.25 2 \
        "cm share of 50 uA at the sink density"

    heading "fold reference" 60 -480
    pmos Mrh {150 -380} rd vbpc vdd 4 0.13 1 \
        "opens in power-down (vbpc high) so the long sink below never sees vdd"
    nmos Mrf {150 -200} rd vbnc ref 30 0.3 3 \
        "cascode finger density, its source is the fold reference"
    nmos Mrs {150 -20} ref vbn vss 15 1.25 1 \
        "one sink finger, 25 uA"

    foreach side {p n} x {2100 3000} {
        heading "booster $side" [expr {$x - 90}] -900
        pmos Mat$side [list $x -780] at$side vbp vdd 36 1 3 \
            "25 uA tail, three source fingers"
        pmos Mad$side [list $x -600] ad$side ref at$side 40 1 2 \
            "weak inversion for gain, small gate load on the fold node"
        pmos Mao$side [list [expr {$x + 450}] -600] gb$side fold$side at$side 40 1 2 \
            "weak inversion for gain, small gate load on the fold node"
        nmos Mmd$side [list $x -380] ad$side ad$side vss 1 0.5 1 \
            "short, its pole was second in the booster loop"
        nmos Mmo$side [list [expr {$x + 450}] -380] gb$side ad$side vss 1 0.5 1 \
            "short, its pole was second in the booster loop"
    }

    heading "compensation" 2100 -260
    cmim Ccop {2190 -160} outp vss 11.5 "0.2 pF sets the hold-loop margin near 70 deg"
    cmim Ccon {2640 -160} outn vss 11.5 "0.2 pF sets the hold-loop margin near 70 deg"
    note "the fold node is held at ref by the boosters, which replace vbnc on the cascode gates" 60 160
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    schematic::main ota $ota::ports ota::build $::argv
}
