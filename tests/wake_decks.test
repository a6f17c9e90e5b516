package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts text.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set wake_benches {wake wake_mid wake_late wake_edge}

proc deck_params {bench} {
    set deck [text::read [file join $::root benches $bench.sp] "wake deck"]
    if {![regexp -line {^\.param release_start=(\S+) plus_copy=(\S+)$} $deck -> release copy]} {
        error "$bench.sp sets no release_start and plus_copy"
    }
    if {![regexp -line {^\.include benches/wake_copies\.inc$} $deck]} {
        error "$bench.sp does not include benches/wake_copies.inc"
    }
    list $release $copy
}

test wake-decks-phases "the four wake decks release at the four phases, each copy pair once" -body {
    lmap bench $wake_benches {deck_params $bench}
} -result {{21n 1} {40n 2} {59.5n 3} {99.8n 4}}

test wake-decks-configured "every wake deck is a bench whose figures have rows" -body {
    set config [text::read [file join $root signoff turret_track.toml] "configuration"]
    set missing {}
    foreach bench $wake_benches {
        if {![regexp "name = \"$bench\"\ndeck = \"benches/$bench.sp\"" $config]} {
            lappend missing $bench
        }
        foreach figure {wake_ns consumer_wake_ns valid_unsettled stress_v junction_v} {
            if {$bench ne "wake" && ![regexp "figure = \"$bench.$figure\"" $config]} {
                lappend missing $bench.$figure
            }
        }
    }
    set missing
} -result {}

cleanupTests
