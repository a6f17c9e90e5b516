#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

source [file join [file dirname [file normalize [info script]]] decks.tcl]
source [file join [file dirname [file normalize [info script]]] sfdr.tcl]

namespace eval sfdr_parts {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc sfdr_parts::fail {message} {
    return -code error -errorcode SFDR_PARTS "sfdr_parts: $message"
}

# one part's deck: its place in the record, its length, its warm-up samples and any parameter that
# signoff sets for the run (--at vcm=0.45 gives SIGNOFF_VCM)
proc sfdr_parts::part_deck {deck part count warm environment} {
    set lines {}
    set placed 0
    foreach line [split $deck \n] {
        if {[regexp {^\.param\s} $line]} {
            set words {}
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> name value]} {
                    set key SIGNOFF_[string toupper $name]
                    switch -- $name {
                        part  {set value $part; incr placed}
                        count {set value $count; incr placed}
                        warm  {set value $warm; incr placed}
                        default {
                            if {[dict exists $environment $key] && [dict get $environment $key] ne ""} {
                                set value [dict get $environment $key]
                            }
                        }
                    }
                    set word $name=$value
                }
                lappend words $word
            }
            set line ".param [join $words]"
        }
        lappend lines $line
    }
    if {$placed != 3} {
        fail "the part deck has no .param line with part, count and warm"
    }
    return [join $lines \n]
}

# the first part starts where the whole record starts
proc sfdr_parts::part_warm {part warm} {
    expr {$part == 0 ? 0 : $warm}
}

# the samples of every part in index order, written where the plots and the sfdr script read them
proc sfdr_parts::merge {folders path} {
    set lines {}
    foreach folder $folders {
        lappend lines [string trim [text::read [file join $folder part.txt] "samples of [file tail $folder]"]]
    }
    decks::write_text $path "[join $lines \n]\n"
    return $path
}

# The first part starts at the first sample a consumer accepts, as the whole record does. Every
# later part throws away two samples after its own wake-up, with the sine advanced so that each kept
# sample and the one before it see the inputs of the whole record.
proc sfdr_parts::main {arguments} {
    variable root
    set options {
        {parts.arg    2   "runs side by side"}
        {samples.arg  64  "samples in the whole record"}
        {warm.arg     2   "samples thrown away after the wake-up of every part but the first"}
        {jobs.arg     0   "runs at once, default all parts"}
        {deck.arg     ""  "part deck, default benches/sfdr.sp"}
    }
    array set option [cmdline::getoptions arguments $options "scripts/sfdr_parts.tcl ?options?"]
    if {$option(deck) eq ""} {
        set option(deck) [file join $root benches sfdr.sp]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set, so this runs only under signoff"
    }
    if {$option(parts) < 1 || $option(samples) % $option(parts) != 0} {
        fail "$option(samples) samples do not split into $option(parts) equal parts"
    }
    set count [expr {$option(samples) / $option(parts)}]
    set directory [file normalize $::env(SIGNOFF_DIR)]
    set includes [decks::signoff_includes]
    set deck [text::read $option(deck) "part deck"]
    set environment [array get ::env SIGNOFF_*]

    set jobs [expr {$option(jobs) > 0 ? $option(jobs) : $option(parts)}]
    set folders {}
    for {set first 0} {$first < $option(parts)} {incr first $jobs} {
        set runs {}
        try {
            for {set part $first} {$part < min($first + $jobs, $option(parts))} {incr part} {
                set folder [file join $directory part$part]
                file mkdir $folder
                file delete [file join $folder part.txt]
                set text [part_deck $deck $part $count [part_warm $part $option(warm)] $environment]
                lappend runs [decks::start_text $text sfdr_part $folder $includes]
                lappend folders $folder
            }
        } on error {message options} {
            foreach run $runs {
                decks::stop_deck $run
            }
            return -options $options $message
        }
        decks::finish_all $runs
    }

    set values [sfdr::read_samples [merge $folders [file join $directory samples.txt]] $option(samples)]
    puts [format "sfdr_db = %.3f" [sfdr::sfdr_db $values]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sfdr_parts::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
