package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] text.tcl]

# ngspice decks of a command bench, run in the background so that several can share the wall time
namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc decks::fail {message} {
    return -code error -errorcode DECKS "decks: $message"
}

proc decks::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# every "name = value" line of a log; a value that is not a number fails
proc decks::figures {text} {
    set found [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(.*?)\s*$} $text] {
        if {[string match {* *} $value]} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "figure $name is not a number: '$value'"
        }
        dict set found $name $value
    }
    return $found
}

# the corner's header and netlist, and the sequencer's kit cells where the netlist does not carry them
proc decks::signoff_includes {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            fail "$name is not set, so this runs only under signoff"
        }
    }
    set includes ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)"
    set netlist [text::read $::env(SIGNOFF_NETLIST) "netlist"]
    if {![regexp -nocase -line {^\s*\.subckt\s+sg13g2_inv_1\s} $netlist]} {
        if {![info exists ::env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set, so the standard cells of the sequencer cannot be found"
        }
        append includes "\n.include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    }
    return $includes
}

# the deck's title, then the includes, then the rest with the top level made absolute, because the
# decks run in the signoff folder
proc decks::deck_text {deck includes} {
    variable root
    set lines [split $deck \n]
    set body [join [lrange $lines 1 end] \n]
    set top [file join $root spice turret_track.spice]
    regsub -all -line {^\.include\s+spice/turret_track\.spice\s*$} $body ".include $top" body
    return "[lindex $lines 0]\n$includes\n$body\n"
}

proc decks::start_text {deck name directory includes} {
    set path [file join $directory $name.sp]
    write_text $path [deck_text $deck $includes]
    set log [file join $directory $name.log]
    set command "cd '$directory' && exec ngspice -b '$path' > '$log' 2>&1"
    return [dict create path $path log $log channel [open |[list sh -c $command] r]]
}

proc decks::start_deck {source name directory includes} {
    start_text [text::read $source "deck"] $name $directory $includes
}

# the figures of a finished run, which fails on any error that ngspice reported
proc decks::read_log {path log} {
    set text [text::read $log "ngspice log"]
    if {[regexp -line {^.*(Error|error:|doAnalyses|simulation\(s\) aborted).*$} $text match]} {
        fail "ngspice reported '$match' in $log"
    }
    return [figures $text]
}

proc decks::finish_deck {run} {
    set path [dict get $run path]
    set log [dict get $run log]
    if {[catch {close [dict get $run channel]}]} {
        fail "ngspice failed on $path, see $log"
    }
    read_log $path $log
}

proc decks::stop_deck {run} {
    catch {exec kill {*}[pid [dict get $run channel]]}
    catch {close [dict get $run channel]}
}

# wait for every run; on the first failure the others are stopped and the failure is raised
proc decks::finish_all {runs} {
    set results {}
    try {
        foreach run $runs {
            lappend results [finish_deck $run]
        }
    } on error {message options} {
        foreach run [lrange $runs [llength $results] end] {
            stop_deck $run
        }
        return -options $options $message
    }
    return $results
}
