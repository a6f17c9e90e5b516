#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

source [file join [file dirname [file normalize [info script]]] text.tcl]
source [file join [file dirname [file normalize [info script]]] decks.tcl]
source [file join [file dirname [file normalize [info script]]] sfdr.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parts 4

    # ngspice runs of this process, and how many may run at once (0 for all)
    variable runs
    variable next_run 0
    variable waiting {}
    variable active 0
    variable changes 0
    variable jobs 0

    # view parameters in the order written, with the format that rounds each
    variable view_format {
        gain                        %.6f
        offset_v                    %.3e
        square_per_v                %.3e
        cube_per_v2                 %.3e
        rise_tau_ns                 %.4f
        rise_tau_slope_ns_per_v     %.3e
        rise_tau_curve_ns_per_v2    %.3e
        fall_tau_ns                 %.4f
        fall_tau_slope_ns_per_v     %.3e
        fall_tau_curve_ns_per_v2    %.3e
        settle_tau_ns               %.3f
        slew_v_per_ns               %.3f
        noise_uvrms                 %.1f
        bias_start_ns               %.1f
        output_cm_per_vdd           %.4f
        input_cm_v                  %.3f
        track_delay_ns              %.3f
        sample_delay_ns             %.3f
        hold_delay_ns               %.3f
    }
}

proc model::fail {message} {
    return -code error -errorcode MODEL "model: $message"
}

proc model::figure {figures name what} {
    if {![dict exists $figures $name]} {
        fail "the $what run printed no $name"
    }
    return [dict get $figures $name]
}

# solve a small dense system by gaussian elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            fail "the input levels of the transfer run do not fix a cubic"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# held = offset + gain v + square v^2 + cube v^3 through the four levels of the transfer run
proc model::transfer_fit {figures} {
    set matrix {}
    set vector {}
    foreach index {1 2 3 4} {
        set level [figure $figures input_${index}_v transfer]
        lappend matrix [list 1.0 $level [expr {$level * $level}] [expr {$level * $level * $level}]]
        lappend vector [expr {$level + 1e-6 * [figure $figures pedestal_${index}_uv transfer]}]
    }
    lassign [solve $matrix $vector] offset gain square cube
    return [dict create offset_v $offset gain $gain square_per_v $square cube_per_v2 $cube]
}

# quadratic in the level through three points 0.125 V apart, for rising and falling plates apart:
# their difference does not cancel between the two sides and gives a third harmonic of its own
proc model::tau_fit {direction high middle low} {
    foreach value [list $high $middle $low] {
        if {$value <= 0.0} {
            fail "the track run gave a time constant of $value ns"
        }
    }
    set deviation 0.125
    return [dict create \
        ${direction}_tau_ns $middle \
        ${direction}_tau_slope_ns_per_v [expr {($high - $low) / (2.0 * $deviation)}] \
        ${direction}_tau_curve_ns_per_v2 [expr {($high + $low - 2.0 * $middle) / (2.0 * $deviation * $deviation)}]]
}

# each copy passes one level rising and the mirror level falling
proc model::track_fit {figures} {
    set rise [tau_fit rise \
        [figure $figures track_tau_xhigh_rise_ns track] \
        [figure $figures track_tau_xmid_rise_ns track] \
        [figure $figures track_tau_xlow_rise_ns track]]
    set fall [tau_fit fall \
        [figure $figures track_tau_xlow_fall_ns track] \
        [figure $figures track_tau_xmid_fall_ns track] \
        [figure $figures track_tau_xhigh_fall_ns track]]
    return [dict merge $rise $fall [dict create input_cm_v 0.5]]
}

# bias restart time from the transfer run's own power-up: the latest of the ota's bias lines and
# vsum to come within 1% of the same clock phase in the last period. The startup bench reads the
# same lines over 1.56 us, at twice the cpu of all these runs together. Its release lies 0.5 ns
# before a clock edge, so its figure can end one read later
proc model::bias_start {figures} {
    set window [figure $figures settle_window_ns transfer]
    set latest 0.0
    foreach line {vbp vbpc vbnc vbn vsum} {
        set settle [figure $figures settle_${line}_ns transfer]
        if {$settle > $window} {
            fail "$line is still moving at the end of the transfer run"
        }
        set latest [expr {max($latest, $settle)}]
    }
    return $latest
}

proc model::parameters {transfer track noise} {
    set parameters [transfer_fit $transfer]
    set parameters [dict merge $parameters [track_fit $track]]
    foreach name {settle_tau_ns slew_v_per_ns output_cm_per_vdd track_delay_ns sample_delay_ns hold_delay_ns} {
        dict set parameters $name [figure $transfer $name transfer]
    }
    if {[dict get $parameters settle_tau_ns] <= 0.0 || [dict get $parameters slew_v_per_ns] <= 0.0} {
        fail "the transfer run gave no usable settling"
    }
    if {[dict get $parameters hold_delay_ns] <= [dict get $parameters sample_delay_ns]} {
        fail "the hold phase starts before the bottom plate opens"
    }
    dict set parameters bias_start_ns [bias_start $transfer]
    dict set parameters noise_uvrms [figure $noise noise_uvrms noise]
    return $parameters
}

proc model::view_text {corner parameters} {
    variable view_format
    set lines [list "// generated by scripts/model.tcl at $corner; do not edit"]
    foreach {name format} $view_format {
        if {![dict exists $parameters $name]} {
            fail "no value for the view parameter $name"
        }
        set value [format $format [dict get $parameters $name]]

        # a rounded zero keeps no sign, so that a rebuild does not flip it
        if {$value == 0.0} {
            set value [format $format 0.0]
        }
        lappend lines "localparam real $name = $value;"
    }
    return "[join $lines \n]\n"
}

# ngspice runs in the background on the deck, so that the sfdr run can overlap the others
proc model::start_deck {source name directory includes} {
    start_text [text::read $source "deck"] $name $directory $includes
}

# bash times ngspice, so that every run leaves its own cpu seconds beside its log
proc model::start_text {deck name directory includes} {
    variable runs
    variable next_run
    variable waiting
    set path [file join $directory $name.sp]
    decks::write_text $path [decks::deck_text $deck $includes]
    set run [incr next_run]
    set runs($run) [dict create path $path log [file join $directory $name.log] \
        cpu [file join $directory $name.cpu] directory $directory state waiting]
    lappend waiting $run
    launch
    return $run
}

proc model::launch {} {
    variable runs
    variable waiting
    variable active
    variable jobs
    while {[llength $waiting] > 0 && ($jobs == 0 || $active < $jobs)} {
        set waiting [lassign $waiting run]
        dict with runs($run) {
            set command "cd '$directory' && TIMEFORMAT='%3U %3S' && { time ngspice -b '$path' > '$log' 2>&1; } 2> '$cpu'"
        }
        set channel [open |[list bash -c $command] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list model::ended $run]
        dict set runs($run) channel $channel
        dict set runs($run) state running
        incr active
    }
}

proc model::ended {run} {
    variable runs
    variable active
    variable changes
    set channel [dict get $runs($run) channel]
    read $channel
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    dict set runs($run) state [expr {[catch {close $channel}] ? "failed" : "done"}]
    incr active -1
    incr changes
    launch
}

proc model::finish_deck {run} {
    variable runs
    while {[dict get $runs($run) state] in {waiting running}} {
        vwait model::changes
    }
    set path [dict get $runs($run) path]
    set log [dict get $runs($run) log]
    if {[dict get $runs($run) state] ne "done"} {
        fail "ngspice failed on $path, see $log"
    }
    decks::read_log $path $log
}

# user and system seconds of a finished run
proc model::cpu_seconds {run} {
    variable runs
    set path [dict get $runs($run) cpu]
    set times [string trim [text::read $path "cpu time"]]
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]]
            || ![string is double -strict [lindex $times 1]]} {
        fail "no cpu time in $path"
    }
    return [expr {[lindex $times 0] + [lindex $times 1]}]
}

# ngspice is a child of the timing shell, so it is ended by its own id and the shell then exits
proc model::stop_deck {run} {
    variable runs
    variable waiting
    variable active
    switch -- [dict get $runs($run) state] {
        waiting {
            set waiting [lsearch -all -inline -not -exact $waiting $run]
        }
        running {
            set channel [dict get $runs($run) channel]
            set shell [pid $channel]
            if {[catch {exec kill {*}[exec pgrep -P $shell]}]} {
                catch {exec kill $shell}
            }
            fileevent $channel readable {}
            fconfigure $channel -blocking 1
            catch {close $channel}
            incr active -1
        }
    }
    dict set runs($run) state stopped
}

proc model::run_deck {source name directory includes} {
    finish_deck [start_deck $source $name $directory $includes]
}

# settings of the transistor reference and of the parameter decks, from the environment where
# given. Both run at reltol 1e-6 and vntol 1e-9, because the corner's reltol of 1e-4 and
# ngspice's vntol of 1 uV leave the spurs near -110 dBc to the simulator. At 80 ps the reference
# lies 0.6 dB from the 113.2 dB of reltol 1e-7, where halving the step changes nothing. The
# transfer deck's cubic moves by half at the corner's tolerance and not at all from 1e-6 to 1e-7
proc model::settings {} {
    set settings [dict create reltol 1e-6 vntol 1e-9 step_ps 80 fit_reltol 1e-6 fit_vntol 1e-9 jobs 0]
    foreach name [dict keys $settings] {
        set variable MODEL_[string toupper $name]
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            continue
        }
        set value $::env($variable)
        if {$name eq "jobs"} {
            if {![string is integer -strict $value] || $value < 0} {
                fail "$variable must be a count, not '$value'"
            }
        } elseif {![string is double -strict $value] || $value <= 0.0} {
            fail "$variable must be a positive number, not '$value'"
        }
        dict set settings $name $value
    }
    return $settings
}

proc model::tolerance_includes {includes reltol vntol} {
    set options {}
    if {$reltol ne ""} {
        lappend options reltol=$reltol
    }
    if {$vntol ne ""} {
        lappend options vntol=$vntol
    }
    if {[llength $options] == 0} {
        return $includes
    }
    return "$includes\n.options [join $options]"
}

proc model::agreement_includes {includes settings} {
    tolerance_includes $includes [dict get $settings reltol] [dict get $settings vntol]
}

proc model::fit_includes {includes settings} {
    tolerance_includes $includes [dict get $settings fit_reltol] [dict get $settings fit_vntol]
}

# The 64 transistor samples come from four runs of 16 side by side, each after its own wake-up and
# two samples more, with the sine advanced so that each sample and the one before it see the
# inputs of the whole record. These runs are the longest of the bench and four times shorter so.
proc model::start_parts {benches directory includes step_ps} {
    variable parts
    set deck [text::read [file join $benches model sfdr_part.sp] "deck"]
    if {![regsub -line {^(\.param\s.*\s)step=\S+} $deck "\\1step=${step_ps}p" deck]} {
        fail "sfdr_part.sp has no step parameter"
    }
    set runs {}
    for {set part 0} {$part < $parts} {incr part} {
        if {![regsub -line {^\.param part=0 } $deck ".param part=$part " text]} {
            fail "sfdr_part.sp has no '.param part=0' line"
        }
        set folder [file join $directory part$part]
        file mkdir $folder
        lappend runs [start_text $text sfdr_part $folder $includes]
    }
    return $runs
}

proc model::merge_parts {directory} {
    variable parts
    set lines {}
    for {set part 0} {$part < $parts} {incr part} {
        lappend lines [string trim [text::read [file join $directory part$part part.txt] "samples of part $part"]]
    }
    set path [file join $directory samples.txt]
    decks::write_text $path "[join $lines \n]\n"
    return $path
}

proc model::run_model {view directory} {
    variable root
    set binary [file join $directory sfdr_tb.vvp]
    set samples [file join $directory model_samples.txt]
    file delete $samples
    set sources [list \
        [file join $root benches model sfdr_tb.sv] \
        [file join $root model turret_track.sv] \
        [file join $root rtl sequencer.sv]]
    if {[catch {exec -ignorestderr iverilog -g2012 "-DTURRET_TRACK_VIEW=\"$view\"" -o $binary {*}$sources} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec -ignorestderr vvp -n $binary +samples=$samples} message]} {
        fail "the model run failed: $message"
    }
    return [sfdr::read_samples $samples 64]
}

# parameter runs side by side, then the view file of the corner. The noise deck keeps the
# corner's tolerance: its figure comes from .noise at the operating point, and its clock
# generator fixture finds no transient operating point at reltol 1e-6 and vntol 1e-9.
proc model::view {benches directory corner includes fit} {
    set runs [dict create]
    foreach {name source tolerance} [list transfer [file join $benches model transfer.sp] $fit \
            track [file join $benches model track.sp] $fit noise [file join $benches noise.sp] $includes] {
        dict set runs $name [start_deck $source $name $directory $tolerance]
    }
    set figures [dict create]
    try {
        dict for {name run} $runs {
            dict set figures $name [finish_deck $run]
        }
    } on error {message options} {
        dict for {name run} $runs {
            if {![dict exists $figures $name]} {
                stop_deck $run
            }
        }
        return -options $options $message
    }
    set parameters [parameters [dict get $figures transfer] [dict get $figures track] [dict get $figures noise]]
    dict for {name value} $parameters {
        puts "model_$name = $value"
    }
    set cpu 0.0
    dict for {name run} $runs {
        set cpu [expr {$cpu + [cpu_seconds $run]}]
    }
    puts [format "fit_cpu_s = %.1f" $cpu]
    set view [file join $directory turret_track_$corner.svh]
    decks::write_text $view [view_text $corner $parameters]
    return $view
}

proc model::main {arguments} {
    variable root
    variable jobs
    set options {
        {view-only.arg  ""  "write the view to this file and stop before the sfdr runs"}
    }
    array set option [cmdline::getoptions arguments $options "scripts/model.tcl ?-view-only FILE?"]
    if {$option(view-only) eq "" && [info exists ::env(MODEL_VIEW_ONLY)]} {
        set option(view-only) $::env(MODEL_VIEW_ONLY)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            fail "$name is not set, so this runs only under signoff"
        }
    }
    set directory [file normalize $::env(SIGNOFF_DIR)]
    set corner $::env(SIGNOFF_CORNER)
    set settings [settings]
    set jobs [dict get $settings jobs]
    foreach name {reltol vntol step_ps fit_reltol fit_vntol} {
        puts [format "setting_%s = %g" $name [dict get $settings $name]]
    }

    set includes [decks::signoff_includes]

    # the transistor sfdr is by far the longest run, so its parts start first and the parameter
    # runs and the model share their wall time
    set benches [file join $root benches]
    set view_only [expr {$option(view-only) ne ""}]
    if {!$view_only} {
        set transistor [start_parts $benches $directory [agreement_includes $includes $settings] \
            [dict get $settings step_ps]]
    }
    try {
        set view [view $benches $directory $corner $includes [fit_includes $includes $settings]]
        if {$view_only} {
            file mkdir [file dirname $option(view-only)]
            file copy -force $view $option(view-only)
            return
        }

        # the agreement run turns the model's noise off, because the transistor transient is noiseless
        set model_sfdr [sfdr::sfdr_db [run_model $view $directory]]
    } on error {message options} {
        if {!$view_only} {
            foreach run $transistor {
                stop_deck $run
            }
        }
        return -options $options $message
    }
    set cpu 0.0
    try {
        foreach run $transistor {
            finish_deck $run
            set cpu [expr {$cpu + [cpu_seconds $run]}]
        }
    } on error {message options} {
        foreach run $transistor {
            stop_deck $run
        }
        return -options $options $message
    }
    set transistor_sfdr [sfdr::sfdr_db [sfdr::read_samples [merge_parts $directory] 64]]

    puts [format "transistor_cpu_s = %.1f" $cpu]
    puts [format "model_sfdr_db = %.3f" $model_sfdr]
    puts [format "transistor_sfdr_db = %.3f" $transistor_sfdr]
    puts [format "sfdr_delta_db = %.3f" [expr {abs($model_sfdr - $transistor_sfdr)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
