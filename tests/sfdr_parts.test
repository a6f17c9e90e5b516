package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts sfdr_parts.tcl]

set cases [file join [file dirname [info script]] cases]
set benches [file join [file dirname [info script]] .. benches]

proc param_lines {deck} {
    lsearch -all -inline -regexp [split $deck \n] {^\.param\s}
}

set small_deck "title\n.param period=40n cycles=29 vcm=0.5 step=40p\n.param part=0 count=64 warm=0\n.tran {step} 1u"

test sfdr-parts-placed "a part gets its index, length and warm-up on the deck's own line" -body {
    param_lines [sfdr_parts::part_deck $small_deck 2 16 2 {}]
} -result {{.param period=40n cycles=29 vcm=0.5 step=40p} {.param part=2 count=16 warm=2}}

test sfdr-parts-at "a parameter set by signoff reaches every part, an empty one does not" -body {
    param_lines [sfdr_parts::part_deck $small_deck 0 16 2 {SIGNOFF_VCM 0.45 SIGNOFF_CYCLES 5 SIGNOFF_STEP ""}]
} -result {{.param period=40n cycles=5 vcm=0.45 step=40p} {.param part=0 count=16 warm=2}}

test sfdr-parts-no-line "a deck without the part line fails" -body {
    sfdr_parts::part_deck "title\n.param period=40n\n.tran 1n 1u" 0 16 2 {}
} -returnCodes error -result "sfdr_parts: the part deck has no .param line with part, count and warm"

test sfdr-parts-bench-deck "the sfdr bench's deck takes the part line" -body {
    set deck [sfdr_parts::part_deck [text::read [file join $benches sfdr.sp] deck] 3 16 2 {}]
    lsearch -inline -regexp [param_lines $deck] {part=}
} -result {.param part=3 count=16 warm=2}

test sfdr-parts-first-warm "only the parts after the first throw samples away" -body {
    lmap part {0 1 3} {sfdr_parts::part_warm $part 2}
} -result {0 2 2}

test sfdr-parts-merge "parts are joined in the order of the record" -setup {
    set directory [makeDirectory sfdr_parts_merge]
    foreach {part text} {0 "0 0.1\n1 0.2" 1 "2 0.3\n3 0.4\n"} {
        file mkdir [file join $directory part$part]
        decks::write_text [file join $directory part$part part.txt] $text
    }
} -body {
    set path [sfdr_parts::merge [list [file join $directory part0] [file join $directory part1]] \
        [file join $directory samples.txt]]
    sfdr::read_samples $path 4
} -cleanup {
    removeDirectory sfdr_parts_merge
} -result {0.1 0.2 0.3 0.4}

test sfdr-parts-missing "a part that wrote no samples fails" -setup {
    set directory [makeDirectory sfdr_parts_missing]
    file mkdir [file join $directory part0]
} -body {
    sfdr_parts::merge [list [file join $directory part0]] [file join $directory samples.txt]
} -cleanup {
    removeDirectory sfdr_parts_missing
} -returnCodes error -match glob -result "samples of part0 not found: *"

test decks-overlap "decks started together each give their own figures" -setup {
    set directory [makeDirectory decks_overlap]
} -body {
    set first [decks::start_deck [file join $cases model_rc.sp] first $directory ""]
    set second [decks::start_deck [file join $cases model_rc_slow.sp] second $directory ""]
    lmap figures [decks::finish_all [list $first $second]] {dict get $figures tau_ns}
} -cleanup {
    removeDirectory decks_overlap
} -result {1 2}

test decks-one-broken "a broken deck fails the set and stops the decks still running" -setup {
    set directory [makeDirectory decks_broken]
} -body {
    set broken [decks::start_deck [file join $cases model_broken.sp] broken $directory ""]
    set long [decks::start_deck [file join $cases model_rc_long.sp] long $directory ""]
    set process [pid [dict get $long channel]]
    set code [catch {decks::finish_all [list $broken $long]} message]
    list $code [string match "decks: ngspice *broken*" $message] [file exists /proc/$process]
} -cleanup {
    removeDirectory decks_broken
} -result {1 1 0}

cleanupTests
