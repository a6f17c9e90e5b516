package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts netlist_spice.tcl]
set cases [file join $here cases]
set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
source $script

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# run the script as a program, returning its exit status and stderr
proc run_script {args} {
    set status 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

set cells [netlist_spice::read_cells $kit]

test kit-port-order {pins come in the order of the kit's subckt lines} -body {
    list [dict get $cells sg13g2_dfrbp_1] [dict get $cells sg13g2_inv_1] [dict get $cells sg13g2_tiehi]
} -result {{Q Q_N CLK D RESET_B VDD VSS} {Y A VDD VSS} {L_HI VDD VSS}}

test small-netlist {a small gate netlist maps to the expected subckt} -body {
    set verilog [netlist_spice::read_text [file join $cases netlist_small.v] netlist]
    netlist_spice::convert $verilog $cells
} -result [read_lines [file join $cases netlist_small.spice]]

test power-names {supply node names can be chosen} -body {
    set verilog [netlist_spice::read_text [file join $cases netlist_small.v] netlist]
    lindex [netlist_spice::convert $verilog $cells avdd agnd] 0
} -result {.subckt small clk rst q hi avdd agnd}

test written-file {the program writes the subckt after one comment line} -setup {
    set output [makeFile {} small.spice]
} -body {
    set result [run_script -netlist [file join $cases netlist_small.v] -output $output]
    list $result [lrange [read_lines $output] 1 end]
} -cleanup {
    removeFile small.spice
} -result [list {0 {}} [read_lines [file join $cases netlist_small.spice]]]

test missing-netlist {a missing netlist fails and names the file} -body {
    run_script -netlist [file join $cases no_such_netlist.v] -output [file join [temporaryDirectory] none.spice]
} -match glob -result {1 {netlist_spice: gate netlist not found: */no_such_netlist.v}}

test missing-cells {a missing cell library fails and names the file} -body {
    run_script -cells [file join $cases no_such_cells.spice] -netlist [file join $cases netlist_small.v] \
        -output [file join [temporaryDirectory] none.spice]
} -match glob -result {1 {netlist_spice: cell library not found: */no_such_cells.spice}}

test unknown-cell {a cell that the kit lacks fails and names the cell} -body {
    run_script -netlist [file join $cases netlist_unknown.v] -output [file join [temporaryDirectory] none.spice]
} -result {1 {netlist_spice: unknown cell sg13g2_inv_9 (instance u1)}}

test assign {a bare assign fails because it would become an ideal short} -body {
    set verilog [netlist_spice::read_text [file join $cases netlist_assign.v] netlist]
    netlist_spice::convert $verilog $cells
} -returnCodes error -result {netlist_spice: assign statement 'assign y = a' has no cell, insert a buffer or tie cell}

test constant-pin {a constant on a pin fails} -body {
    netlist_spice::convert "module c(y); output y; sg13g2_inv_1 u1 (.A(1'h0), .Y(y)); endmodule" $cells
} -returnCodes error -result {netlist_spice: instance u1: constant 1'h0 on pin A, map constants to tie cells}

test missing-pin {a pin left out of the instance fails} -body {
    netlist_spice::convert "module c(a, y); input a; output y; sg13g2_nand2_1 u1 (.A(a), .Y(y)); endmodule" $cells
} -returnCodes error -result {netlist_spice: instance u1 (sg13g2_nand2_1): pin B is not connected}

test extra-pin {a pin the cell does not have fails} -body {
    netlist_spice::convert "module c(a, y); input a; output y; sg13g2_inv_1 u1 (.A(a), .Y(y), .Z(a)); endmodule" $cells
} -returnCodes error -result {netlist_spice: instance u1 (sg13g2_inv_1): cell has no pin Z}

test name-collision {two nets that become one spice name fail} -body {
    netlist_spice::convert "module c(a, y); input a; output y; wire \\n\[0\] ; wire n_0_;\
        sg13g2_inv_1 u1 (.A(a), .Y(\\n\[0\] )); sg13g2_inv_1 u2 (.A(\\n\[0\] ), .Y(n_0_));\
        sg13g2_inv_1 u3 (.A(n_0_), .Y(y)); endmodule" $cells
} -returnCodes error -result {netlist_spice: nets '\n[0]' and 'n_0_' both become n_0_}

cleanupTests
