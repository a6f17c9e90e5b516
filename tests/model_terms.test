package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_terms.tcl]

proc record {tones} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < 64} {incr n} {
        set value 0.0
        foreach {bin amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / 64)}]
        }
        lappend values $value
    }
    return $values
}

test model-terms-harmonics "harmonics of 29 cycles in 64 samples fold into their bins" -body {
    lmap bin {6 23 12 17 2} {model_terms::harmonic $bin}
} -result {2 3 4 5 0}

test model-terms-spur "the largest spur is found with its harmonic and level" -body {
    lassign [model_terms::spur [record {29 0.25 23 2.5e-7 5 1e-7}]] bin order level
    list $bin $order [format %.1f $level]
} -result {23 3 -120.0}

test model-terms-mean "a mean takes the rising and falling values alike" -body {
    set view [dict create rise_tau_ns 0.1 fall_tau_ns 0.2 cube_per_v2 1e-4]
    model_terms::apply $view {rise_tau_ns mean fall_tau_ns mean cube_per_v2 0.0}
} -result {rise_tau_ns 0.15000000000000002 fall_tau_ns 0.15000000000000002 cube_per_v2 0.0}

test model-terms-unknown "a parameter the view does not hold fails" -body {
    model_terms::apply [dict create gain 1.0] {cube_per_v2 0.0}
} -returnCodes error -result "model: the view has no parameter cube_per_v2"

test model-terms-view "a view is read back as written" -setup {
    set directory [makeDirectory model_terms_view]
} -body {
    set path [file join $directory view.svh]
    model_terms::write_view $path [dict create gain 0.999493 cube_per_v2 -6.535e-05]
    model_terms::read_view $path
} -cleanup {
    removeDirectory model_terms_view
} -result {gain 0.999493 cube_per_v2 -6.535e-05}

cleanupTests
