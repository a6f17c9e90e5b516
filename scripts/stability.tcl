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

# the ota with each booster loop cut at the cascode gates: every nmos gated by gbp or gbn
# takes its gate from a new port, and gbp, gbn become ports too
proc stability::open_boosters {lines} {
    set header [lindex $lines 0]
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $header -> name ports]} {
        fail "cannot read the subckt line '$header'"
    }
    set opened [list ".subckt ${name}_open [string trim $ports] gbp gbp_gate gbn gbn_gate"]
    set cut [dict create gbp 0 gbn 0]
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
            fail "no nmos gate on $net, so the booster loop cannot be cut"
        }
    }
    return $opened
}

# the stability deck with the opened ota and, after the hold-state op, the booster loops
# measured as the differential loop is: voltage then current injection at the cascode gates.
# the rest of the control section is dropped, because the track-state op of the opened ota
# did not converge at ff and -40 C and its figures come from the plain deck anyway
proc stability::booster_deck {deck} {
    set lines [lrange [split $deck \n] 1 end]
    set out {}
    set replaced 0
    set inserted 0
    set hold 0
    set saved 0
    foreach line $lines {
        if {$inserted && ![regexp -nocase {^\s*\.endc} $line]} {
            continue
        }
        if {[regexp {^xota\s+(.*\S)\s+ota\s*$} $line -> nodes]} {
            set line "xota $nodes gbpd gbpg gbnd gbng ota_open"
            lappend out $line
            lappend out "vbstp gbpg gbpd dc 0 ac 0"
            lappend out "ibstp 0 gbpg dc 0 ac 0"
            lappend out "vbstn gbng gbnd dc 0 ac 0"
            lappend out "ibstn 0 gbng dc 0 ac 0"
            incr replaced
            continue
        }
        if {[regexp {^save\s} $line]} {
            append line " gbpd gbpg gbnd gbng vbstp#branch vbstn#branch"
            incr saved
        }
        lappend out $line
        if {[string trim $line] eq "* hold state"} {
            set hold 1
        } elseif {$hold && !$inserted && [string trim $line] eq "op"} {
            lappend out {*}[booster_control]
            incr inserted
        }
    }
    if {$replaced != 1} {
        fail "the deck has $replaced ota instances named xota, one is needed"
    }
    if {$saved != 1} {
        fail "the deck has $saved save lines in its control section, one is needed"
    }
    if {$inserted != 1} {
        fail "the deck has no op after its '* hold state' line"
    }
    return [join $out \n]
}

proc stability::booster_control {} {
    set lines {}
    foreach side {p n} {
        lappend lines \
            "alter @vbst$side\[acmag\] = 1" \
            "ac dec 40 1k 10g" \
            "let tv = -v(gb${side}d)/v(gb${side}g)" \
            "set vplot = \$curplot" \
            "alter @vbst$side\[acmag\] = 0" \
            "alter @ibst$side\[acmag\] = 1" \
            "ac dec 40 1k 10g" \
            "let iv = vbst$side#branch" \
            "let ti = iv/(1 - iv)" \
            "let tv = {\$vplot}.tv" \
            "let t = (tv*ti - 1)/(tv + ti + 2)" \
            "let tdb = db(t)" \
            "let tph = 180/pi*cph(t)" \
            "meas ac booster_dc_$side find tdb at=1e3" \
            "meas ac booster_unity_$side when tdb=0" \
            "meas ac booster_phase_$side find tph when tdb=0" \
            "let margin = 180 + booster_phase_$side" \
            "let unity = booster_unity_$side/1e6" \
            "echo booster_pm_${side}_deg = \$&margin" \
            "echo booster_unity_${side}_mhz = \$&unity" \
            "echo booster_dc_${side}_db = \$&booster_dc_$side" \
            "alter @ibst$side\[acmag\] = 0"
    }
    return $lines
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
    set boosters [file join $directory boosters.sp]
    write_text $boosters "booster loops of the ota\n$includes\n$opened\n[booster_deck $deck]\n"
    set booster_figures [figures [run_deck $boosters] {^booster_}]
    foreach name {booster_pm_p_deg booster_pm_n_deg} {
        if {![dict exists $booster_figures $name]} {
            fail "the booster deck printed no $name"
        }
    }

    dict for {name value} $loop_figures {
        puts "$name = $value"
    }
    dict for {name value} $booster_figures {
        puts "$name = $value"
    }
    set worst [expr {min([dict get $booster_figures booster_pm_p_deg], [dict get $booster_figures booster_pm_n_deg])}]
    puts "booster_pm_deg = $worst"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stability::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
