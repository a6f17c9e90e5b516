SHELL    := /bin/bash
CELLS    := sampler ota cmfb bias clkgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl function test tcltest signoff plots clean

all: netlist rtl function

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# these schematics are typed out by their own scripts
xschem/clkgen.sch xschem/clkgen.sym &: xschem/clkgen.tcl
	tclsh xschem/clkgen.tcl

xschem/ota.sch xschem/ota.sym &: xschem/ota.tcl xschem/schematic.tcl
	tclsh xschem/ota.tcl

xschem/cmfb.sch xschem/cmfb.sym &: xschem/cmfb.tcl xschem/schematic.tcl
	tclsh xschem/cmfb.tcl

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.v scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl

# main job: the whole circuit at the typical corner
function: netlist rtl
	signoff sim signoff/turret_track.toml function --corner tt

test: netlist rtl tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlist rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

# datasheet plots from the last sign-off run at tt
RUNS := build/signoff/turret_track/spec

plots:
	@mkdir -p build/plots doc/plots
	tclsh scripts/plot_spectrum.tcl -file $(RUNS)/sfdr/tt/samples.txt \
	  -title "sfdr bench at tt, schematic" -output build/plots/sfdr_spectrum.svg
	tclsh scripts/plot_wake.tcl -file $(RUNS)/wake/tt/wake_samples.txt \
	  -title "wake bench at tt, schematic, +FS dc input" -output build/plots/wake.svg
	convert build/plots/sfdr_spectrum.svg doc/plots/sfdr_spectrum.png
	convert build/plots/wake.svg doc/plots/wake.png

clean:
	rm -rf build
