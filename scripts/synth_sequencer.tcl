set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc stalls on a long TMPDIR or with TERM unset, so both are fixed here
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)]} {set ::env(TERM) dumb}

file mkdir $root/build/rtl

yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten

# map to the kit cells
yosys dfflibmap -liberty $liberty
yosys opt_merge
yosys abc -liberty $liberty
yosys opt_clean

# constants and feedthroughs must become real cells in the transistor netlist
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys insbuf -buf sg13g2_buf_2 A X
yosys opt_clean -purge

yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $root/build/rtl/sequencer.v
