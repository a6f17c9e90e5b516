package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts plot_curves.tcl]

set cases [file join [file dirname [info script]] cases]

test curves-series "two series keep their points in file order" -body {
    set series [curves::read_series [file join $cases curves_points.txt]]
    list [dict keys $series] [dict get $series formula]
} -result {{measured formula} {{0.3 -4.57} {0.5 -2.37}}}

test curves-garbled "a value that is not a number fails with its line" -body {
    curves::read_series [file join $cases curves_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not 'series x y'*}

test curves-empty "a file of comments alone fails" -body {
    curves::read_series [file join $cases curves_empty.txt]
} -returnCodes error -match glob -result {*holds no points}

test curves-missing "a missing file fails" -body {
    curves::read_series [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no data file*}

test curves-axis "an axis widens to round steps" -body {
    curves::axis -8.87 -2.37
} -result {-10.0 -2.0 2.0}

test curves-svg "every point of every series is drawn" -body {
    set series [curves::read_series [file join $cases curves_points.txt]]
    set svg [curves::svg $series title x y {measured points formula lines}]
    regexp -all {<circle } $svg
} -result 4

cleanupTests
