#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

source [file join [file dirname [info script]] sfdr.tcl]

# bar chart of the held-sample spectrum in dBc, written as svg
proc plot_spectrum {values title {rate_mhz 25.0}} {
    set powers [sfdr::bin_powers $values]
    set fundamental [tcl::mathfunc::max {*}$powers]
    set floor -140.0

    set width 640
    set height 360
    set left 60
    set right 20
    set top 56
    set bottom 50
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set count [llength $powers]
    set pitch [expr {double($plot_width) / $count}]

    set svg [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">"]
    lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend svg "<text x=\"[expr {$width / 2}]\" y=\"24\" font-family=\"DejaVu Sans\" font-size=\"14\" text-anchor=\"middle\">$title</text>"

    # grid every 20 dB
    for {set level 0} {$level >= $floor} {set level [expr {$level - 20}]} {
        set y [expr {$top + $plot_height * $level / $floor}]
        lappend svg "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $plot_width}]\" y2=\"$y\" stroke=\"lightgray\" stroke-width=\"1\"/>"
        lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" font-family=\"DejaVu Sans\" font-size=\"11\" text-anchor=\"end\">[format %.0f $level]</text>"
    }

    set bin 1
    foreach power $powers {
        set level [expr {$power > 0 ? 10.0 * log10($power / $fundamental) : $floor}]
        if {$level < $floor} {set level $floor}
        set x [expr {$left + ($bin - 0.5) * $pitch}]
        set y [expr {$top + $plot_height * $level / $floor}]
        set bar [expr {0.6 * $pitch}]
        lappend svg "<rect x=\"[expr {$x - $bar / 2}]\" y=\"$y\" width=\"$bar\" height=\"[expr {$top + $plot_height - $y}]\" fill=\"#1f4e9a\"/>"
        incr bin
    }

    # frequency ticks every 2 MHz, bin k lies at k fs/64
    set bin_mhz [expr {$rate_mhz / $count / 2.0}]
    for {set mhz 0} {$mhz <= $rate_mhz / 2.0} {incr mhz 2} {
        set x [expr {$left + ($mhz / $bin_mhz - 0.5) * $pitch}]
        if {$x < $left} {set x $left}
        lappend svg "<line x1=\"$x\" y1=\"[expr {$top + $plot_height}]\" x2=\"$x\" y2=\"[expr {$top + $plot_height + 4}]\" stroke=\"black\" stroke-width=\"1\"/>"
        lappend svg "<text x=\"$x\" y=\"[expr {$top + $plot_height + 16}]\" font-family=\"DejaVu Sans\" font-size=\"11\" text-anchor=\"middle\">$mhz</text>"
    }

    # axis names are set level, because the png converter drops rotated text
    lappend svg "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$height - 12}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"middle\">frequency (MHz), 25 MS/s, 64 samples</text>"
    lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$top - 10}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"end\">dBc</text>"
    lappend svg "</svg>"
    return [join $svg \n]
}

set options {
    {file.arg    ""  "samples file"}
    {samples.arg 64  "number of coherent samples"}
    {title.arg   "held-sample spectrum"  "plot title"}
    {output.arg  ""  "svg file to write"}
}
set usage "scripts/plot_spectrum.tcl -file samples.txt -output plot.svg ?options?"
if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
    puts stderr $message
    exit 1
}
if {$option(file) eq "" || $option(output) eq ""} {
    puts stderr $usage
    exit 1
}
set values [sfdr::read_samples $option(file) $option(samples)]
set channel [open $option(output) w]
puts $channel [plot_spectrum $values $option(title)]
close $channel
