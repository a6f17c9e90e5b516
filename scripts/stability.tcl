#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval stability {}

proc stability::fail {message} {
    return -code error -errorcode STABILITY "stability: $message"
}

proc stability::read_text {path what} {
    if {[catch {text::read $path $what} content]} {
        fail $content
    }
    return $content
}

proc stability::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one .subckt block, continuation lines joined
proc stability::subckt {netlist name} {
    regsub -all {\n\+} $netlist { } netlist
    set lines {}
    set inside 0
    foreach line [split $netlist \n] {
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                return $lines
            }
        }
    }
    fail "no complete .subckt $name in the netlist"
}

# a cell with loops cut at gates: every nmos gated by one of the nets takes its gate from a new
# port net_gate, and an inner net becomes a port too
proc stability::open_gates {lines nets} {
    set header [lindex $lines 0]
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $header -> name ports]} {
        fail "cannot read the subckt line '$header'"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set opened {}
    set cut [dict create]
    foreach net $nets {
        dict set cut $net 0
        if {$net ni $ports} {
            lappend ports $net
        }
        lappend ports ${net}_gate
    }
    lappend opened ".subckt ${name}_open [join $ports { }]"
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $fields 0]] && [llength $fields] >= 6
                && [string match -nocase *nmos* [lindex $fields 5]]
                && [dict exists $cut [lindex $fields 2]]} {
            set net [lindex $fields 2]
            dict incr cut $net
            lset fields 2 ${net}_gate
            set line [join $fields { }]
        }
        lappend opened $line
    }
    dict for {net count} $cut {
        if {$count == 0} {
            fail "no nmos gate on $net in $name, so its loop cannot be cut"
        }
    }
    return $opened
}

# the ota's booster loops, cut at the cascode gates
proc stability::open_boosters {lines} {
    open_gates $lines {gbp gbn}
}

# the common-mode replica's booster loop, cut at its cascode gate, and its vcmref loop, cut at
# the gate of its diode-connected cm sink
proc stability::open_replica {lines} {
    open_gates $lines {cm_gb vcmref}
}

# each opened cell with the nodes its instance gains, in the order of its added ports, and each
# cut loop with its cell, probe sources, driven and gate sides of the cut, and figures
namespace eval stability {
    variable cut_cells {
        ota {gbpd gbpg gbnd gbng}
        bias {cmgbd cmgbg vcmrefg}
    }
    variable cut_loops {
        {cell ota probe bstp driver gbpd gate gbpg pm booster_pm_p_deg unity booster_unity_p_mhz dc booster_dc_p_db}
        {cell ota probe bstn driver gbnd gate gbng pm booster_pm_n_deg unity booster_unity_n_mhz dc booster_dc_n_db}
        {cell bias probe repb driver cmgbd gate cmgbg pm replica_booster_pm_deg unity replica_booster_unity_mhz dc replica_booster_dc_db}
        {cell bias probe repv driver vcmref gate vcmrefg pm replica_pm_deg unity replica_unity_mhz dc replica_dc_db}
    }
}

# the stability deck with the opened ota and bias and, after the hold-state op, each cut loop
# measured as the differential loop is: voltage then current injection at the gate.
# the rest of the control section is dropped, because the track-state op of the opened ota
# did not converge at ff and -40 C and its figures come from the plain deck anyway
proc stability::cut_deck {deck} {
    variable cut_cells
    variable cut_loops
    set lines [lrange [split $deck \n] 1 end]
    set out {}
    set replaced [dict create]
    dict for {cell added} $cut_cells {
        dict set replaced $cell 0
    }
    set inserted 0
    set hold 0
    set saved 0
    foreach line $lines {
        if {$inserted && ![regexp -nocase {^\s*\.endc} $line]} {
            continue
        }
        set opened 0
        dict for {cell added} $cut_cells {
            if {[regexp "^x$cell\\s+(.*\\S)\\s+$cell\\s*\$" $line -> nodes]} {
                lappend out "x$cell $nodes $added ${cell}_open"
                lappend out {*}[probes [lmap loop $cut_loops {
                    if {[dict get $loop cell] ne $cell} continue
                    set loop
                }]]
                dict incr replaced $cell
                set opened 1
            }
        }
        if {$opened} {
            continue
        }
        if {[regexp {^save\s} $line]} {
            foreach loop $cut_loops {
                append line " [dict get $loop driver] [dict get $loop gate]"
            }
            foreach loop $cut_loops {
                append line " v[dict get $loop probe]#branch"
            }
            incr saved
        }
        lappend out $line
        if {[string trim $line] eq "* hold state"} {
            set hold 1
        } elseif {$hold && !$inserted && [string trim $line] eq "op"} {
            foreach loop $cut_loops {
                lappend out {*}[loop_control $loop]
            }
            incr inserted
        }
    }
    dict for {cell count} $replaced {
        if {$count != 1} {
            fail "the deck has $count $cell instances named x$cell, one is needed"
        }
    }
    if {$saved != 1} {
        fail "the deck has $saved save lines in its control section, one is needed"
    }
    if {$inserted != 1} {
        fail "the deck has no op after its '* hold state' line"
    }
    return [join $out \n]
}

# a 0 V source across each cut and a current source into its gate side
proc stability::probes {loops} {
    set lines {}
    foreach loop $loops {
        dict with loop {
            lappend lines "v$probe $gate $driver dc 0 ac 0" "i$probe 0 $gate dc 0 ac 0"
        }
    }
    return $lines
}

proc stability::loop_control {loop} {
    dict with loop {
        return [list \
            "alter @v$probe\[acmag\] = 1" \
            "ac dec 40 1k 10g" \
            "let tv = -v($driver)/v($gate)" \
            "set vplot = \$curplot" \
            "alter @v$probe\[acmag\] = 0" \
            "alter @i$probe\[acmag\] = 1" \
            "ac dec 40 1k 10g" \
            "let iv = v$probe#branch" \
            "let ti = iv/(1 - iv)" \
            "let tv = {\$vplot}.tv" \
            "let t = (tv*ti - 1)/(tv + ti + 2)" \
            "let tdb = db(t)" \
            "let tph = 180/pi*cph(t)" \
            "meas ac ${probe}_dc find tdb at=1e3" \
            "meas ac ${probe}_unity when tdb=0" \
            "meas ac ${probe}_phase find tph when tdb=0" \
            "let margin = 180 + ${probe}_phase" \
            "let unity = ${probe}_unity/1e6" \
            "echo $pm = \$&margin" \
            "echo $unity = \$&unity" \
            "echo $dc = \$&${probe}_dc" \
            "alter @i$probe\[acmag\] = 0"]
    }
}

# the decks run in the run folder, so an include named from the project root gets its full path
proc stability::rooted_includes {deck root} {
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> keyword path]
                && [file pathtype $path] eq "relative"} {
            set line $keyword[file join $root $path]
        }
        lappend lines $line
    }
    join $lines \n
}

proc stability::run_deck {path} {
    set directory [file dirname $path]
    set log [file rootname $path].log
    if {[catch {exec -ignorestderr sh -c "cd '$directory' && ngspice -b '$path' > '$log' 2>&1"} message]} {
        fail "ngspice failed on $path, see $log"
    }
    set text [read_text $log "ngspice log"]
    if {[regexp -line {^.*(Error|error:|doAnalyses|simulation\(s\) aborted).*$} $text match]} {
        fail "ngspice reported '$match' in $log"
    }
    return $text
}

proc stability::figures {text pattern} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)\s*$} $text] {
        if {[regexp $pattern $name]} {
            if {![string is double -strict $value]} {
                fail "figure $name is not a number: $value"
            }
            lappend found $name $value
        }
    }
    return $found
}

proc stability::main {arguments} {
    set options {
        {deck.arg  "benches/stability.sp"  "the plain stability deck"}
    }
    array set option [cmdline::getoptions arguments $options "scripts/stability.tcl ?-deck FILE?"]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            fail "$name is not set, so this runs only under signoff"
        }
    }
    set deck [rooted_includes [read_text $option(deck) "stability deck"] [pwd]]
    set netlist [read_text $::env(SIGNOFF_NETLIST) "netlist"]
    set directory [file normalize $::env(SIGNOFF_DIR)]
    set includes ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)"
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]

    set loops [file join $directory loops.sp]
    write_text $loops "$title\n$includes\n$body\n"
    set loop_figures [figures [run_deck $loops] {.}]
    if {![dict exists $loop_figures pm_deg]} {
        fail "the stability deck printed no pm_deg"
    }

    set opened [join [open_boosters [subckt $netlist ota]] \n]
    append opened \n[join [open_replica [subckt $netlist bias]] \n]
    set cut [file join $directory cut.sp]
    write_text $cut "booster loops of the ota and loops of the common-mode replica\n$includes\n$opened\n[cut_deck $deck]\n"
    set cut_figures [figures [run_deck $cut] {^(booster|replica)_}]
    variable cut_loops
    foreach loop $cut_loops {
        if {![dict exists $cut_figures [dict get $loop pm]]} {
            fail "the cut-loop deck printed no [dict get $loop pm]"
        }
    }

    dict for {name value} $loop_figures {
        puts "$name = $value"
    }
    dict for {name value} $cut_figures {
        puts "$name = $value"
    }
    set worst [expr {min([dict get $cut_figures booster_pm_p_deg], [dict get $cut_figures booster_pm_n_deg])}]
    puts "booster_pm_deg = $worst"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stability::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
