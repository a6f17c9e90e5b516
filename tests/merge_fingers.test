package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts merge_fingers.tcl]

set cases [file join [file dirname [info script]] cases]
set netlist [text::read [file join $cases merge_fingers.spice] "case"]

proc merged_lines {text} {
    lrange [split [string trim [fingers::merge $text]] \n] 3 end
}

test fingers-merge "two equal fingers, one with drain and source exchanged, become one instance of two" -body {
    lindex [merged_lines $netlist] 0
} -result {X0 out in vss vss sg13_lv_nmos w=2u l=0.13u m=2 ad=0.6p as=0.4p pd=3.2u ps=2.8u pre_layout=0}

test fingers-keep "other diffusions, lengths, the other type and every other line stay apart" -body {
    lrange [merged_lines $netlist] 1 end
} -result {{X3 out in vdd vdd sg13_lv_pmos w=4u l=0.13u m=1 ad=0.5p as=0.5p pd=3u ps=3u pre_layout=0} {X4 out in vss vss sg13_lv_nmos w=2u l=0.5u m=1 ad=0.6p as=0.4p pd=3.2u ps=2.8u pre_layout=0} {X6 out in vss vss sg13_lv_nmos w=2u l=0.13u m=1 ad=0.6p as=0p pd=3.2u ps=0u pre_layout=0} {X5 out vss cap_cmim l=5u w=5u} {C1 out vss 1.5e-15} {.ends amp}}

test fingers-reversed "with the fingers in the other order the instance takes the first name and the same terminals" -body {
    set lines [split $netlist \n]
    set swapped [join [concat [lrange $lines 0 1] [list [lindex $lines 3] [lindex $lines 2]] [lrange $lines 4 end]] \n]
    lindex [merged_lines $swapped] 0
} -result {X1 out in vss vss sg13_lv_nmos w=2u l=0.13u m=2 ad=0.6p as=0.4p pd=3.2u ps=2.8u pre_layout=0}

test fingers-dummy "a device with every terminal on one net is dropped" -body {
    lsearch -glob [merged_lines $netlist] {X2 *}
} -result -1

test fingers-header "the title and the subckt line come first" -body {
    lrange [split [fingers::merge $netlist] \n] 0 1
} -result {{* amp, extracted by Magic} {.subckt amp in out vdd vss}}

test fingers-values "engineering suffixes and plain numbers are read" -body {
    list [fingers::value 0.4p] [fingers::value 2u] [fingers::value 0] [fingers::value 1.5e-15]
} -result {4e-13 2e-6 0.0 1.5e-15}

test fingers-garbled "an unreadable parameter fails" -body {
    fingers::merge [string map {w=4u w=4uu} $netlist]
} -returnCodes error -match glob -result {*unreadable number '4uu'*}

test fingers-no-width "a device without its width fails" -body {
    fingers::merge [string map {{w=4u } {}} $netlist]
} -returnCodes error -match glob -result {*X3 has no w*}

test fingers-no-ends "a netlist cut before its .ends fails" -body {
    fingers::merge [string map {.ends {}} $netlist]
} -returnCodes error -match glob -result {*has no .ends*}

test fingers-missing "a missing netlist fails" -body {
    fingers::main [list -input [file join $cases no_such_netlist.spice] -output [file join [temporaryDirectory] merged.spice]]
} -returnCodes error -match glob -result {*extracted netlist not found*}

cleanupTests
