#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval model_terms {
    variable cycles 29
    variable count 64

    # each case sets some view parameters before the model's sfdr run. A rate of 1e6 V/ns takes
    # the slew limit out, and the mean of the rising and falling plates takes out their difference
    variable cases {
        view        {}
        no_cube     {cube_per_v2 0.0}
        no_square   {square_per_v 0.0}
        no_tau_slope {rise_tau_slope_ns_per_v 0.0 fall_tau_slope_ns_per_v 0.0}
        no_tau_curve {rise_tau_curve_ns_per_v2 0.0 fall_tau_curve_ns_per_v2 0.0}
        no_tau_asymmetry {rise_tau_ns mean fall_tau_ns mean
            rise_tau_slope_ns_per_v mean fall_tau_slope_ns_per_v mean
            rise_tau_curve_ns_per_v2 mean fall_tau_curve_ns_per_v2 mean}
        no_slew     {slew_v_per_ns 1e6}
        transfer_only {rise_tau_slope_ns_per_v 0.0 fall_tau_slope_ns_per_v 0.0
            rise_tau_curve_ns_per_v2 0.0 fall_tau_curve_ns_per_v2 0.0
            rise_tau_ns mean fall_tau_ns mean slew_v_per_ns 1e6}
        tracking_only {cube_per_v2 0.0 square_per_v 0.0 slew_v_per_ns 1e6}
    }
}

proc model_terms::read_view {path} {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line \
            {^localparam real ([a-z0-9_]+) = ([^;]+);$} [text::read $path "view"]] {
        dict set values $name $value
    }
    return $values
}

proc model_terms::write_view {path values} {
    set lines [list "// model view with terms taken out by scripts/model_terms.tcl"]
    dict for {name value} $values {
        lappend lines "localparam real $name = $value;"
    }
    decks::write_text $path "[join $lines \n]\n"
}

# "mean" stands for the mean of the rising and falling plates' value
proc model_terms::apply {values changes} {
    set result $values
    foreach {name value} $changes {
        if {![dict exists $values $name]} {
            model::fail "the view has no parameter $name"
        }
        if {$value eq "mean"} {
            regsub {^(rise|fall)_} $name {} stem
            set value [expr {([dict get $values rise_$stem] + [dict get $values fall_$stem]) / 2.0}]
        }
        dict set result $name $value
    }
    return $result
}

# the harmonic that folds into a bin of the coherent record, or 0
proc model_terms::harmonic {bin} {
    variable cycles
    variable count
    for {set order 2} {$order <= 15} {incr order} {
        set folded [expr {($order * $cycles) % $count}]
        if {$folded > $count / 2} {
            set folded [expr {$count - $folded}]
        }
        if {$folded == $bin} {
            return $order
        }
    }
    return 0
}

# largest spur of a record: its bin, the harmonic it holds and its level against the fundamental
proc model_terms::spur {values} {
    set powers [sfdr::bin_powers $values]
    set fundamental [tcl::mathfunc::max {*}$powers]
    set largest 0.0
    set largest_bin 0
    set bin 1
    foreach power $powers {
        if {$power != $fundamental && $power > $largest} {
            set largest $power
            set largest_bin $bin
        }
        incr bin
    }
    return [list $largest_bin [harmonic $largest_bin] [expr {10.0 * log10($largest / $fundamental)}]]
}

proc model_terms::main {arguments} {
    variable cases
    set options {
        {view.arg       "model/turret_track_tt.svh"  "view whose terms are taken out in turn"}
        {directory.arg  "build/model_terms"          "folder for the views and model runs"}
    }
    array set option [cmdline::getoptions arguments $options "scripts/model_terms.tcl ?options?"]
    set values [read_view $option(view)]
    if {[dict size $values] == 0} {
        model::fail "no parameters in $option(view)"
    }
    foreach {name changes} $cases {
        set folder [file normalize [file join $option(directory) $name]]
        file mkdir $folder
        set view [file join $folder turret_track_view.svh]
        write_view $view [apply $values $changes]
        set record [model::run_model $view $folder]
        lassign [spur $record] bin order level
        set sfdr [sfdr::sfdr_db $record]
        puts [format "%s: sfdr_db = %.3f, largest spur in bin %d (harmonic %d) at %.2f dBc" \
            $name $sfdr $bin $order $level]
        if {$name eq "view"} {
            puts [format "model_sfdr_db = %.3f" $sfdr]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_terms::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
