#!/usr/bin/env tclsh
package require Tcl 8.6
package require cmdline

namespace eval curves {}

# data file: one "series x y" triple per line, series named without spaces, '#' starts a comment
proc curves::read_series {path} {
    if {![file readable $path]} {
        error "plot_curves: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set series [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            error "plot_curves: $path line $line_number is not 'series x y': $line"
        }
        lassign $line name x y
        dict lappend series $name [list $x $y]
    }
    if {[dict size $series] == 0} {
        error "plot_curves: $path holds no points"
    }
    return $series
}

# axis range widened to whole steps of a round size
proc curves::axis {low high} {
    if {$high - $low < 1e-12} {
        set low [expr {$low - 1.0}]
        set high [expr {$high + 1.0}]
    }
    set raw [expr {($high - $low) / 5.0}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} break
    }
    list [expr {$step * floor($low / $step)}] [expr {$step * ceil($high / $step)}] $step
}

proc curves::svg {series title xlabel ylabel styles} {
    set width 640
    set height 400
    set left 70
    set right 20
    set top 56
    set bottom 50
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set colours {#1f4e9a #b5412a #3f8f3f #8a5a00 #6a3d9a #1a8a8a}
    set font {font-family="DejaVu Sans"}

    set xs {}
    set ys {}
    dict for {name points} $series {
        foreach point $points {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
    }
    lassign [axis [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] x_low x_high x_step
    lassign [axis [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] y_low y_high y_step
    set to_x [list apply {{left span low high x} {expr {$left + $span * ($x - $low) / ($high - $low)}}} \
        $left $plot_width $x_low $x_high]
    set to_y [list apply {{top span low high y} {expr {$top + $span * ($high - $y) / ($high - $low)}}} \
        $top $plot_height $y_low $y_high]

    set svg [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">"]
    lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend svg "<text x=\"[expr {$width / 2}]\" y=\"24\" $font font-size=\"14\" text-anchor=\"middle\">$title</text>"

    # grid and tick labels
    for {set y $y_low} {$y <= $y_high + $y_step / 2} {set y [expr {$y + $y_step}]} {
        set position [{*}$to_y $y]
        lappend svg "<line x1=\"$left\" y1=\"$position\" x2=\"[expr {$left + $plot_width}]\" y2=\"$position\" stroke=\"lightgray\"/>"
        lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$position + 4}]\" $font font-size=\"11\" text-anchor=\"end\">[format %g $y]</text>"
    }
    for {set x $x_low} {$x <= $x_high + $x_step / 2} {set x [expr {$x + $x_step}]} {
        set position [{*}$to_x $x]
        lappend svg "<line x1=\"$position\" y1=\"$top\" x2=\"$position\" y2=\"[expr {$top + $plot_height}]\" stroke=\"lightgray\"/>"
        lappend svg "<text x=\"$position\" y=\"[expr {$top + $plot_height + 16}]\" $font font-size=\"11\" text-anchor=\"middle\">[format %g $x]</text>"
    }
    lappend svg "<rect x=\"$left\" y=\"$top\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"black\"/>"

    # one colour for each series, lines unless the series is listed as points only
    set index 0
    dict for {name points} $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set previous {}
        foreach point [lsort -real -index 0 $points] {
            set x [{*}$to_x [lindex $point 0]]
            set y [{*}$to_y [lindex $point 1]]
            if {$previous ne "" && [dict get $styles $name] ne "points"} {
                lassign $previous x0 y0
                lappend svg "<line x1=\"$x0\" y1=\"$y0\" x2=\"$x\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
            }
            lappend svg "<circle cx=\"$x\" cy=\"$y\" r=\"3.5\" fill=\"$colour\"/>"
            set previous [list $x $y]
        }
        set label [string map {_ " "} $name]
        lappend svg "<text x=\"[expr {$left + $plot_width - 10}]\" y=\"[expr {$top + 16 + 16 * $index}]\" $font font-size=\"11\" text-anchor=\"end\" fill=\"$colour\">$label</text>"
        incr index
    }

    lappend svg "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$height - 12}]\" $font font-size=\"12\" text-anchor=\"middle\">$xlabel</text>"
    lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$top - 10}]\" $font font-size=\"12\" text-anchor=\"start\">$ylabel</text>"
    lappend svg "</svg>"
    return [join $svg \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options {
        {file.arg   ""  "data file of 'series x y' lines"}
        {title.arg  ""  "plot title"}
        {xlabel.arg ""  "x axis label"}
        {ylabel.arg ""  "y axis label"}
        {points.arg ""  "series drawn as points only"}
        {output.arg ""  "svg file to write"}
    }
    set usage "scripts/plot_curves.tcl -file data.txt -output plot.svg ?options?"
    if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
        puts stderr $message
        exit 1
    }
    if {$option(file) eq "" || $option(output) eq ""} {
        puts stderr $usage
        exit 1
    }
    if {[catch {curves::read_series $option(file)} series]} {
        puts stderr $series
        exit 1
    }
    set styles [dict create]
    foreach name [dict keys $series] {
        dict set styles $name [expr {$name in $option(points) ? "points" : "lines"}]
    }
    set channel [open $option(output) w]
    puts $channel [curves::svg $series $option(title) $option(xlabel) $option(ylabel) $styles]
    close $channel
}
