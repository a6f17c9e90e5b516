package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model.tcl]

set cases [file join [file dirname [info script]] cases]

proc read_case {name} {
    text::read [file join $::cases $name] "test case"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# figures as the transfer deck prints them, pedestals in uV
proc transfer_figures {offset gain square cube} {
    set figures [dict create]
    set index 1
    foreach level {-0.25 0.0 0.125 0.25} {
        set held [expr {$offset + $gain * $level + $square * $level ** 2 + $cube * $level ** 3}]
        dict set figures input_${index}_v $level
        dict set figures pedestal_${index}_uv [expr {1e6 * ($held - $level)}]
        incr index
    }
    return $figures
}

test model-figures-read "figures are read from a log, lines with more than a number skipped" -body {
    set figures [decks::figures [read_case model_transfer.log]]
    list [dict get $figures pedestal_3_uv] [dict get $figures settle_tau_ns] [dict exists $figures slew]
} -result {-64.1 1.47923 0}

test model-figures-garbled "a garbled figure fails" -body {
    decks::figures [read_case model_garbled.log]
} -returnCodes error -result "decks: figure pedestal_3_uv is not a number: '-6a4.1'"

test model-figure-missing "a figure the run did not print fails" -body {
    model::parameters [decks::figures [read_case model_no_settling.log]] {} {}
} -returnCodes error -match glob -result "model: the track run printed no *"

test model-figure-missing-settling "a missing settling figure fails" -body {
    set track [dict create track_tau_xhigh_rise_ns 0.1 track_tau_xhigh_fall_ns 0.1 \
        track_tau_xmid_rise_ns 0.1 track_tau_xmid_fall_ns 0.1 track_tau_xlow_rise_ns 0.1 track_tau_xlow_fall_ns 0.1]
    model::parameters [decks::figures [read_case model_no_settling.log]] $track {}
} -returnCodes error -result "model: the transfer run printed no settle_tau_ns"

test model-transfer-cubic "a planted cubic is recovered from the four levels" -body {
    set fit [model::transfer_fit [transfer_figures 2e-4 0.9995 -3e-3 4e-4]]
    list [near [dict get $fit offset_v] 2e-4 1e-9] [near [dict get $fit gain] 0.9995 1e-8] \
        [near [dict get $fit square_per_v] -3e-3 1e-7] [near [dict get $fit cube_per_v2] 4e-4 1e-6]
} -result {1 1 1 1}

test model-transfer-twice "twice the cube reads twice, not a factor off" -body {
    set single [dict get [model::transfer_fit [transfer_figures 0 1 0 4e-4]] cube_per_v2]
    set double [dict get [model::transfer_fit [transfer_figures 0 1 0 8e-4]] cube_per_v2]
    near [expr {$double / $single}] 2.0 1e-3
} -result 1

test model-track-fit "rising and falling plates each get their own quadratic in the level" -body {
    # rising tau = 0.1 + 0.02 (u - 0.5) + 0.4 (u - 0.5)^2, falling 1 ps faster with a slope of 0.03
    foreach {direction slope offset} {rise 0.02 0.0 fall 0.03 -0.001} {
        set $direction [list [expr {0.1 + $offset + $slope * 0.125 + 0.4 * 0.125 ** 2}] [expr {0.1 + $offset}] \
            [expr {0.1 + $offset - $slope * 0.125 + 0.4 * 0.125 ** 2}]]
    }
    set track [dict create \
        track_tau_xhigh_rise_ns [lindex $rise 0] track_tau_xmid_rise_ns [lindex $rise 1] track_tau_xlow_rise_ns [lindex $rise 2] \
        track_tau_xlow_fall_ns [lindex $fall 0] track_tau_xmid_fall_ns [lindex $fall 1] track_tau_xhigh_fall_ns [lindex $fall 2]]
    set fit [model::track_fit $track]
    set result {}
    foreach {name expected} {rise_tau_ns 0.1 rise_tau_slope_ns_per_v 0.02 rise_tau_curve_ns_per_v2 0.4
                             fall_tau_ns 0.099 fall_tau_slope_ns_per_v 0.03 fall_tau_curve_ns_per_v2 0.4} {
        lappend result [near [dict get $fit $name] $expected 1e-9]
    }
    set result
} -result {1 1 1 1 1 1}

test model-track-negative "a negative time constant fails" -body {
    set track [dict create track_tau_xhigh_rise_ns 0.1 track_tau_xhigh_fall_ns -0.3 \
        track_tau_xmid_rise_ns 0.1 track_tau_xmid_fall_ns 0.1 track_tau_xlow_rise_ns 0.1 track_tau_xlow_fall_ns 0.1]
    model::track_fit $track
} -returnCodes error -match glob -result "model: the track run gave a time constant of *"

test model-bias-start-order "the slowest bias line sets the start in either order" -body {
    set first [dict create settle_vbp_ns 40 settle_vbpc_ns 60 settle_vbnc_ns 80 settle_vbn_ns 20 settle_vsum_ns 20 settle_window_ns 377.5]
    set second [dict create settle_vbp_ns 80 settle_vbpc_ns 60 settle_vbnc_ns 40 settle_vbn_ns 20 settle_vsum_ns 20 settle_window_ns 377.5]
    list [model::bias_start $first] [model::bias_start $second]
} -result {80 80}

test model-bias-start-late "a line still moving at the last read of the transfer run fails" -body {
    model::bias_start [dict create settle_vbp_ns 40 settle_vbpc_ns 60 settle_vbnc_ns 80 settle_vbn_ns 20 \
        settle_vsum_ns 397.5 settle_window_ns 377.5]
} -returnCodes error -result "model: vsum is still moving at the end of the transfer run"

test model-bias-start-missing "a missing bias line fails" -body {
    model::bias_start [dict create settle_vbp_ns 40 settle_vbpc_ns 60 settle_vbnc_ns 80 settle_vbn_ns 20 settle_window_ns 377.5]
} -returnCodes error -result "model: the transfer run printed no settle_vsum_ns"

# two small decks at once, as the sfdr run overlaps the parameter runs
test model-decks-overlap "decks started together each give their own figures" -setup {
    set directory [makeDirectory model_decks]
} -body {
    set first [model::start_deck [file join $cases model_rc.sp] first $directory ""]
    set second [model::start_deck [file join $cases model_rc_slow.sp] second $directory ""]
    list [dict get [model::finish_deck $second] tau_ns] [dict get [model::finish_deck $first] tau_ns]
} -cleanup {
    removeDirectory model_decks
} -result {2 1}

test model-deck-broken "a deck that ngspice rejects fails" -setup {
    set directory [makeDirectory model_broken]
} -body {
    model::run_deck [file join $cases model_broken.sp] broken $directory ""
} -cleanup {
    removeDirectory model_broken
} -returnCodes error -match glob -result "model: ngspice *broken*"

test model-deck-stopped "a stopped deck leaves no ngspice behind" -setup {
    set directory [makeDirectory model_stopped]
} -body {
    set run [model::start_deck [file join $cases model_rc_long.sp] stopped $directory ""]
    after 200
    set shell [pid [dict get $model::runs($run) channel]]
    set simulator [exec pgrep -P $shell]
    set running [file exists /proc/$simulator]
    model::stop_deck $run
    list $running [file exists /proc/$simulator] [file exists /proc/$shell]
} -cleanup {
    removeDirectory model_stopped
} -result {1 0 0}

test model-deck-cpu "every deck leaves its cpu seconds" -setup {
    set directory [makeDirectory model_cpu]
} -body {
    set run [model::start_deck [file join $cases model_rc.sp] timed $directory ""]
    model::finish_deck $run
    string is double -strict [model::cpu_seconds $run]
} -cleanup {
    removeDirectory model_cpu
} -result 1

test model-decks-one-at-a-time "with one job the second deck waits for the first" -setup {
    set directory [makeDirectory model_jobs]
    set model::jobs 1
} -body {
    set first [model::start_deck [file join $cases model_rc_slow.sp] first $directory ""]
    set second [model::start_deck [file join $cases model_rc.sp] second $directory ""]
    set waited [dict get $model::runs($second) state]
    list $waited [dict get [model::finish_deck $second] tau_ns] [dict get [model::finish_deck $first] tau_ns]
} -cleanup {
    set model::jobs 0
    removeDirectory model_jobs
} -result {waiting 1 2}

test model-agreement-tolerance "the transistor sfdr of the agreement run comes after the corner's options" -body {
    set settings [dict create reltol 1e-6 vntol 1e-9]
    set deck [decks::deck_text "title\n.tran 1n 10n" [model::agreement_includes ".include header.spice" $settings]]
    lrange [split $deck \n] 0 3
} -result {title {.include header.spice} {.options reltol=1e-6 vntol=1e-9} {.tran 1n 10n}}

test model-fit-tolerance "the parameter decks run at the reference's tolerance by default" -body {
    model::fit_includes ".include header.spice" [model::settings]
} -result ".include header.spice\n.options reltol=1e-6 vntol=1e-9"

test model-settings-default "the reference runs at reltol 1e-6, vntol 1e-9 and 80 ps by default" -body {
    set settings [model::settings]
    list [dict get $settings reltol] [dict get $settings vntol] [dict get $settings step_ps]
} -result {1e-6 1e-9 80}

test model-settings-environment "settings come from the environment" -setup {
    set ::env(MODEL_RELTOL) 1e-7
    set ::env(MODEL_STEP_PS) 40
} -body {
    set settings [model::settings]
    list [dict get $settings reltol] [dict get $settings step_ps]
} -cleanup {
    unset ::env(MODEL_RELTOL) ::env(MODEL_STEP_PS)
} -result {1e-7 40}

test model-settings-garbled "a setting that is not a number fails" -setup {
    set ::env(MODEL_VNTOL) 1n
} -body {
    model::settings
} -cleanup {
    unset ::env(MODEL_VNTOL)
} -returnCodes error -result "model: MODEL_VNTOL must be a positive number, not '1n'"

test model-part-step "the parts take the step they are given" -setup {
    set directory [makeDirectory model_step]
    set benches [file join $directory benches]
    file mkdir [file join $benches model]
    set channel [open [file join $benches model sfdr_part.sp] w]
    puts $channel "part step\n.param period=40n amplitude=0.125 step=80p\n.param part=0 count=16\n.end"
    close $channel
    set model::jobs 1
} -body {
    set runs [model::start_parts $benches $directory "" 40]
    foreach run $runs {
        model::stop_deck $run
    }
    set channel [open [file join $directory part3 sfdr_part.sp] r]
    set text [read $channel]
    close $channel
    regexp -inline -all -line {^\.param.*$} $text
} -cleanup {
    set model::jobs 0
    removeDirectory model_step
} -result {{.param period=40n amplitude=0.125 step=40p} {.param part=3 count=16}}

# the noise seed is the hash of its name, as in the logic bench
test model-noise-seed "the model's noise seed comes from its name" -setup {
    set directory [makeDirectory model_seed]
} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set binary [file join $directory seed.vvp]
    exec iverilog -g2012 "-DTURRET_TRACK_VIEW=\"[file join $root model turret_track_tt.svh]\"" -o $binary \
        [file join $cases model_seed_tb.sv] [file join $root model turret_track.sv] [file join $root rtl sequencer.sv]
    set seeds {}
    foreach name {"held sample noise" "another name"} {
        set value 0
        foreach character [split $name ""] {
            set value [expr {($value * 31 + [scan $character %c]) & 0xffffffff}]
        }
        lappend seeds [expr {$value >= 0x80000000 ? $value - 0x100000000 : $value}]
    }
    set printed [lindex [split [exec vvp -n $binary] \n] 0]
    expr {$printed eq $seeds}
} -cleanup {
    removeDirectory model_seed
} -result 1

test model-view-text "the view names its generator and rounds every figure" -body {
    set parameters [dict create gain 0.99948812 offset_v -0.0 square_per_v 1.5e-6 cube_per_v2 -1.2049e-5 \
        rise_tau_ns 0.097370 rise_tau_slope_ns_per_v 0.015376 rise_tau_curve_ns_per_v2 0.0043136 \
        fall_tau_ns 0.098438 fall_tau_slope_ns_per_v 0.016770 fall_tau_curve_ns_per_v2 0.0039648 \
        settle_tau_ns 1.49132 slew_v_per_ns 0.431928 noise_uvrms 213.04 bias_start_ns 80.05 \
        output_cm_per_vdd 0.415824 input_cm_v 0.5 track_delay_ns 2.3269 sample_delay_ns 0.3818 hold_delay_ns 2.3617]
    set lines [split [model::view_text tt $parameters] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 8] [lindex $lines 13] [llength $lines]
} -result [list "// generated by scripts/model.tcl at tt; do not edit" "localparam real gain = 0.999488;" \
    "localparam real offset_v = 0.000e+00;" "localparam real fall_tau_ns = 0.0984;" \
    "localparam real noise_uvrms = 213.0;" 21]

test model-view-missing "a view without every parameter fails" -body {
    model::view_text tt [dict create gain 1.0]
} -returnCodes error -result "model: no value for the view parameter offset_v"

cleanupTests
