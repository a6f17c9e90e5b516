#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] schematic.tcl]

namespace eval cmfb {
    namespace import ::schematic::*
    variable ports {
        outp iopin l outn iopin l vcmfb opin r vocm ipin l vcmref ipin l
        phi1 ipin l phi2 ipin l cm_init ipin l vdd iopin t vss iopin b
    }
}

proc cmfb::build {} {
    heading "sensing capacitors" 60 -900
    cmim Ccp {150 -780} vcmfb outp 8.1 "100 fF, bottom plate on the output"
    cmim Ccn {600 -780} vcmfb outn 8.1 "100 fF, bottom plate on the output"

    foreach tag {a b} charge {phi1 phi2} share {phi2 phi1} y {-560 -40} {
        heading "set $tag: charged on $charge, shared on $share" 60 [expr {$y - 100}]
        foreach side {p n} output {outp outn} x {150 2400} {
            set top t$tag$side
            set bottom b$tag$side
            set lower [expr {$y + 200}]
            cmim Cr$tag$side [list $x $y] $top $bottom 5.72 "50 fF"
            nmos Mso$tag$side [list [expr {$x + 450}] $y] $bottom $share $output 2 0.13 1 \
                "output side, under 2 ns with 50 fF at 0.6 V and ss_cold"
            nmos Msf$tag$side [list [expr {$x + 900}] $y] $top $share vcmfb 0.3 0.13 1 \
                "near minimum to keep charge off vcmfb"
            nmos Msm$tag$side [list [expr {$x + 1350}] $y] $bottom $charge vocm 1 0.13 1 \
                "vocm at 0.5 V, 1 um is fast enough"
            nmos Msr$tag$side [list [expr {$x + 1800}] $y] $top $charge vcmref 0.3 0.13 1 \
                "near minimum, low charge on the top plate"
            nmos Mim$tag$side [list [expr {$x + 1350}] $lower] $bottom cm_init vocm 1 0.13 1 \
                "preset to vocm"
            nmos Mir$tag$side [list [expr {$x + 1800}] $lower] $top cm_init vcmref 0.3 0.13 1 \
                "preset to vcmref"
        }
    }

    heading "preset of the sensing capacitors" 60 500
    nmos Mip {150 620} outp cm_init vocm 2 0.13 1 \
        "holds the output at vocm while cm_init is high"
    nmos Min {600 620} outn cm_init vocm 2 0.13 1 \
        "holds the output at vocm while cm_init is high"
    nmos Mif {1050 620} vcmfb cm_init vcmref 2 0.13 1 \
        "sets vcmfb to vcmref, opens once at the end of cm_init"
    note "vdd is not used by the switches, which are all nmos on vdd-level phases" 60 760
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    schematic::main cmfb $cmfb::ports cmfb::build $::argv
}
