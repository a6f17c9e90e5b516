#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

# held-sample error after release, one trace per release phase, log scale, written as svg
proc read_wake {path} {
    if {![file readable $path]} {
        error "plot_wake: no sample file $path"
    }
    set channel [open $path r]
    set traces [dict create]
    foreach line [split [string trim [read $channel]] \n] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]] ||
                ![string is double -strict [lindex $line 2]]} {
            close $channel
            error "plot_wake: $path has a line that is not 'copy time error': $line"
        }
        lassign $line copy time miss
        dict lappend traces $copy [list $time $miss]
    }
    close $channel
    return $traces
}

proc plot_wake {traces title labels} {
    set width 640
    set height 400
    set left 70
    set right 20
    set top 56
    set bottom 50
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set time_span 440.0
    set decade_low -6
    set decade_high 3
    set colours {#1f4e9a #b5412a #3f8f3f #8a5a00 #6a3d9a #1a8a8a #c0307a #555555}

    set to_x {apply {{time left plot_width time_span} {expr {$left + $plot_width * $time / $time_span}}}}
    set to_y {apply {{miss top plot_height low high} {
        set magnitude [expr {max(abs($miss), pow(10, $low))}]
        expr {$top + $plot_height * ($high - log10($magnitude)) / ($high - $low)}
    }}}

    set svg [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">"]
    lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend svg "<text x=\"[expr {$width / 2}]\" y=\"24\" font-family=\"DejaVu Sans\" font-size=\"14\" text-anchor=\"middle\">$title</text>"

    # decades and the 1 mV and 240 ns limits
    for {set decade $decade_low} {$decade <= $decade_high} {incr decade} {
        set y [{*}$to_y [expr {pow(10, $decade)}] $top $plot_height $decade_low $decade_high]
        set colour [expr {$decade == 0 ? "black" : "lightgray"}]
        lappend svg "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $plot_width}]\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"1\"/>"
        lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" font-family=\"DejaVu Sans\" font-size=\"11\" text-anchor=\"end\">1e$decade</text>"
    }
    set x [{*}$to_x 240 $left $plot_width $time_span]
    lappend svg "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top + $plot_height}]\" stroke=\"#000000\" stroke-width=\"1\"/>"
    for {set time 0} {$time <= $time_span} {incr time 80} {
        set x [{*}$to_x $time $left $plot_width $time_span]
        lappend svg "<text x=\"$x\" y=\"[expr {$top + $plot_height + 16}]\" font-family=\"DejaVu Sans\" font-size=\"11\" text-anchor=\"middle\">$time</text>"
    }

    set index 0
    dict for {copy points} $traces {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set previous {}
        foreach point $points {
            lassign $point time miss
            set x [{*}$to_x $time $left $plot_width $time_span]
            set y [{*}$to_y $miss $top $plot_height $decade_low $decade_high]
            if {$previous ne ""} {
                lassign $previous x0 y0
                lappend svg "<line x1=\"$x0\" y1=\"$y0\" x2=\"$x\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
            }
            lappend svg "<circle cx=\"$x\" cy=\"$y\" r=\"3\" fill=\"$colour\"/>"
            set previous [list $x $y]
        }
        set label [lindex $labels $index]
        set y [expr {$top + 16 + 16 * $index}]
        lappend svg "<text x=\"[expr {$left + $plot_width - 10}]\" y=\"$y\" font-family=\"DejaVu Sans\" font-size=\"11\" text-anchor=\"end\" fill=\"$colour\">$label</text>"
        incr index
    }

    lappend svg "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$height - 12}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"middle\">time from pd release to the edge that reads the sample (ns)</text>"
    lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$top - 10}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"start\">|sample - steady| (mV), floor 1 nV</text>"
    lappend svg "</svg>"
    return [join $svg \n]
}

set options {
    {file.arg   ""  "wake_samples.txt of a wake run"}
    {title.arg  "first samples after power-down release"  "plot title"}
    {output.arg ""  "svg file to write"}
}
set usage "scripts/plot_wake.tcl -file wake_samples.txt -output plot.svg ?options?"
if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
    puts stderr $message
    exit 1
}
if {$option(file) eq "" || $option(output) eq ""} {
    puts stderr $usage
    exit 1
}
set labels {
    "+FS, 1 ns after an edge" "+FS, mid-period" "+FS, 0.5 ns before an edge" "+FS, 0.2 ns before an edge"
    "-FS, 1 ns after an edge" "-FS, mid-period" "-FS, 0.5 ns before an edge" "-FS, 0.2 ns before an edge"
}
if {[catch {read_wake $option(file)} traces]} {
    puts stderr $traces
    exit 1
}
set channel [open $option(output) w]
puts $channel [plot_wake $traces $option(title) $labels]
close $channel
