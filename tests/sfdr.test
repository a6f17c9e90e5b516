package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts sfdr.tcl]

set cases [file join [file dirname [info script]] cases]

# coherent record: tones as {bin amplitude phase}
proc record {count tones} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach tone $tones {
            lassign $tone bin amplitude phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend values $value
    }
    return $values
}

proc dbc {level} {expr {0.25 * pow(10, -$level / 20.0)}}

# 3 x 29 = 87 folds to bin 23 of 64
test sfdr-planted-third "a third harmonic at -60 dBc reads 60 dB" -body {
    set value [sfdr::sfdr_db [record 64 [list {29 0.25 0.3} [list 23 [dbc 60] 1.1]]]]
    expr {abs($value - 60.0) < 0.1}
} -result 1

test sfdr-twice-amplitude "twice the harmonic moves the figure by 6.02 dB" -body {
    set single [sfdr::sfdr_db [record 64 [list {29 0.25 0.3} [list 23 [dbc 60] 1.1]]]]
    set double [sfdr::sfdr_db [record 64 [list {29 0.25 0.3} [list 23 [expr {2 * [dbc 60]}] 1.1]]]]
    expr {abs($single - $double - 20 * log10(2)) < 0.05}
} -result 1

test sfdr-every-bin "the spur is found in whichever bin it lands" -body {
    set missed {}
    for {set bin 1} {$bin < 32} {incr bin} {
        if {$bin == 29} continue
        set value [sfdr::sfdr_db [record 64 [list {29 0.25 0.0} [list $bin [dbc 70] 0.7]]]]
        if {abs($value - 70.0) > 0.1} {lappend missed $bin}
    }
    set missed
} -result {}

# a cosine at nyquist keeps its whole amplitude in every sample, 3 dB above a sine
test sfdr-nyquist-bin "a spur at nyquist is weighed by its mean square" -body {
    set pi [expr {acos(-1)}]
    set value [sfdr::sfdr_db [record 64 [list {29 0.25 0.0} [list 32 [dbc 70] [expr {$pi / 2}]]]]]
    expr {abs($value - (70.0 - 10 * log10(2))) < 0.1}
} -result 1

test sfdr-two-spurs-order "the larger of two unequal spurs sets the figure in either order" -body {
    set first [sfdr::sfdr_db [record 64 [list {29 0.25 0.0} [list 5 [dbc 72] 0.2] [list 20 [dbc 65] 0.9]]]]
    set second [sfdr::sfdr_db [record 64 [list {29 0.25 0.0} [list 5 [dbc 65] 0.2] [list 20 [dbc 72] 0.9]]]]
    list [expr {abs($first - 65.0) < 0.1}] [expr {abs($second - 65.0) < 0.1}]
} -result {1 1}

test sfdr-fundamental-largest "a fundamental in a low bin is still the largest tone" -body {
    set value [sfdr::sfdr_db [record 64 [list {3 0.25 0.0} [list 29 [dbc 58] 0.4]]]]
    expr {abs($value - 58.0) < 0.1}
} -result 1

test sfdr-missing-file "a missing sample file fails" -body {
    sfdr::read_samples [file join $cases no_such_samples.txt] 64
} -returnCodes error -result "sfdr: no sample file [file join $cases no_such_samples.txt]"

test sfdr-short-file "a short sample file fails" -body {
    sfdr::read_samples [file join $cases sfdr_short.txt] 64
} -returnCodes error -match glob -result "*holds 10 samples, expected 64"

test sfdr-garbled-file "a garbled line fails" -body {
    sfdr::read_samples [file join $cases sfdr_garbled.txt] 64
} -returnCodes error -match glob -result "*line 4 is not 'index value'*"

test sfdr-reordered-file "an out-of-order index fails" -body {
    sfdr::read_samples [file join $cases sfdr_reordered.txt] 4
} -returnCodes error -match glob -result "*has index 3, expected 2"

test sfdr-command-line "the script prints the figure for the sign-off log" -body {
    set file [makeFile {} sfdr_samples.txt]
    set channel [open $file w]
    set index 0
    foreach value [record 64 [list {29 0.25 0.3} [list 23 [dbc 60] 1.1]]] {
        puts $channel "$index $value"
        incr index
    }
    close $channel
    exec [info nameofexecutable] [file join [file dirname [info script]] .. scripts sfdr.tcl] -file $file
} -match regexp -result {^sfdr_db = 60\.0[0-9]+$}

cleanupTests
