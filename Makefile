SHELL    := /bin/bash
CELLS    := sampler ota cmfb bias clkgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := build/layout/ota.gds build/layout/cmfb.gds
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl layout rules model-view function flow test tcltest signoff plots crossings convergence clean

all: netlist rtl layout model-view function

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# these schematics are typed out by their own scripts
xschem/clkgen.sch xschem/clkgen.sym &: xschem/clkgen.tcl
	tclsh xschem/clkgen.tcl

xschem/ota.sch xschem/ota.sym &: xschem/ota.tcl xschem/schematic.tcl
	tclsh xschem/ota.tcl

xschem/cmfb.sch xschem/cmfb.sym &: xschem/cmfb.tcl xschem/schematic.tcl
	tclsh xschem/cmfb.tcl

layout: $(LAYOUTS) build/merged/ota.spice

# the ota's equal fingers merged into m copies of one instance for the whole-circuit benches, which spend
# most of their time evaluating transistors
build/merged/ota.spice: build/layout/ota.gds build/xschem/ota.spice scripts/merge_fingers.tcl
	signoff extract signoff/ota.toml ota
	tclsh scripts/merge_fingers.tcl -input build/extracted/ota.spice -output $@

# magic exits 0 after an error in its script, so the log is searched and the GDS must be new
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@! grep -q '^Error' build/layout/$*.log || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $<"; exit 1; }

# the project's own measurement of LU.b and the wide-metal spacing on the drawn cells
rules: $(LAYOUTS)
	tclsh scripts/rules.tcl $(LAYOUTS)

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.v scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl

# typical parameters of the model from the block decks, without the sfdr runs, for the rebuilt check
# of signoff. signoff sim exits 1 here because the view-only run prints no sfdr_delta_db, so success
# is the new view, which the script writes only after every parameter run has passed
model-view: netlist rtl layout
	@rm -rf build/model
	-MODEL_VIEW_ONLY=build/model/turret_track_tt.svh \
	  signoff sim signoff/turret_track.toml model --corner tt -j 1 --samples 0 --out build/model/run
	@test -s build/model/turret_track_tt.svh || { echo "the model run wrote no view, see build/model/run"; exit 1; }

# main job: the whole circuit at the typical corner
function: netlist rtl
	signoff sim signoff/turret_track.toml function --corner tt

# the sequencer through the stock OpenROAD flow, as the flow bench runs it
flow:
	tclsh scripts/flow.tcl

test: netlist rtl layout rules model-view tcltest signoff

tcltest: layout
	tclsh tests/all.tcl

# the configurations run side by side, since the two blocks' take minutes beside the whole
# circuit's half hour; they start while the model's view is built, which only the whole circuit's
# rebuilt check needs
signoff: $(CONFIGS:signoff/%.toml=build/%.signoff.log)

build/turret_track.signoff.log: model-view

build/%.signoff.log: netlist rtl layout
	signoff run signoff/$*.toml 2>&1 | tee $@; exit $${PIPESTATUS[0]}

# datasheet plots from the last sign-off run and make crossings
RUNS := build/signoff/turret_track/spec
WAKE_BENCHES := wake wake_mid wake_late wake_edge

plots:
	@mkdir -p build/plots doc/plots
	tclsh scripts/plot_spectrum.tcl -file $(RUNS)/sfdr/tt/samples.txt \
	  -title "sfdr bench at tt, extracted OTA and CMFB" -output build/plots/sfdr_spectrum.svg
	sort -s -n -k1,1 $(WAKE_BENCHES:%=$(RUNS)/%/tt/wake_samples.txt) > build/plots/wake_samples.txt
	tclsh scripts/plot_wake.tcl -file build/plots/wake_samples.txt \
	  -title "wake benches at tt, extracted OTA and CMFB, +FS and -FS, four release phases" -output build/plots/wake.svg
	tclsh scripts/datasheet_curves.tcl -runs $(RUNS) -crossings build/crossings -output build/plots
	tclsh scripts/plot_curves.tcl -file build/plots/sfdr_frequency.txt \
	  -title "sfdr against input frequency, sfdr bench and make crossings, extracted OTA and CMFB" \
	  -xlabel "input frequency (MHz)" -ylabel "SFDR (dB)" -output build/plots/sfdr_frequency.svg
	tclsh scripts/plot_curves.tcl -file build/plots/sfdr_common_mode.txt \
	  -title "sfdr against input common mode, 11.33 MHz, extracted OTA and CMFB" \
	  -xlabel "input common mode (V)" -ylabel "SFDR (dB)" -output build/plots/sfdr_common_mode.svg
	tclsh scripts/plot_curves.tcl -file build/plots/pedestal_reference.txt -points simulated \
	  -title "pedestal of a plain NMOS switch, reference bench at tt" \
	  -xlabel "input (V)" -ylabel "pedestal (mV)" -output build/plots/pedestal_reference.svg
	for plot in sfdr_spectrum wake sfdr_frequency sfdr_common_mode pedestal_reference; do \
	  convert build/plots/$$plot.svg doc/plots/$$plot.png; done
	for cell in $(LAYOUTS:build/layout/%.gds=%); do \
	  klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png -rd width=420; done

# crossings of the ranges and an input-frequency sweep, outside CI: make -j4 crossings, then read
# build/crossings/*.log
CROSS_CORNERS := ss_cold_bcs ff_hot_low ff_cold_high ss_hot_bcs
CROSS_BENCHES := stability noise startup pedestal power_down function
CROSS_RUNS    := $(foreach corner,$(CROSS_CORNERS),$(CROSS_BENCHES:%=build/crossings/%-$(corner).log)) \
                 $(foreach corner,ss_cold ff_hot,$(foreach vcm,0.45 0.55,\
                   build/crossings/sfdr-$(corner)-vcm$(vcm).log build/crossings/pedestal-$(corner)-vcm$(vcm).log)) \
                 build/crossings/sfdr-ss_cold_bcs-vcm0.55.log \
                 $(foreach corner,tt ss_cold,$(foreach cycles,5 13 21,build/crossings/sfdr-$(corner)-cycles$(cycles).log))

crossings: $(CROSS_RUNS)
	@grep -h -E '^row |^[a-z_]+ [a-z_0-9.=]+: ' $^ | tee build/crossings/summary.txt

build/crossings/%.log: netlist rtl layout
	@mkdir -p build/crossings
	@set -- $(subst -, ,$*); bench=$$1; corner=$$2; \
	  at=$${3:+--at $$(echo $$3 | sed -E 's/^([a-z]+)(.*)$$/\1=\2/')}; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner -j 1 --samples 0 $$at \
	    --out build/crossings/$* > $@ 2>&1 || { echo "crossing run $* failed"; exit 1; }

# the model bench's transistor sfdr at tt over reltol, vntol and step, outside CI: make
# convergence, then read build/convergence/summary.txt. A run is named reltol_vntol_step in ps, and
# a fit row adds the parameter decks' reltol and vntol and writes only the view, whose model sfdr
# comes from model_terms.tcl. Reltol 1e-8 at 10 ps is left out, because it did not end within the
# bench's 30 minutes at 6c1ed0c, while the two steps at 1e-7 already agree
CONVERGENCE_RUNS := 1e-5_1e-6_80 1e-6_1e-9_80 1e-6_1e-9_40 1e-6_1e-9_20 1e-7_1e-9_40 1e-7_1e-9_20
CONVERGENCE_FITS := 1e-6_1e-9_80_1e-4_1e-6 1e-6_1e-9_80_1e-6_1e-9 1e-6_1e-9_80_1e-7_1e-9

# ngspice runs at once in each model bench
MODEL_JOBS       ?= 2

convergence: $(CONVERGENCE_RUNS:%=build/convergence/%.log) $(CONVERGENCE_FITS:%=build/convergence/%.log)
	@{ echo "run reltol vntol step_ps fit_reltol fit_vntol transistor_sfdr_db model_sfdr_db sfdr_delta_db transistor_cpu_s fit_cpu_s"; \
	  for run in $(CONVERGENCE_RUNS) $(CONVERGENCE_FITS); do \
	    line=$$run; \
	    for name in setting_reltol setting_vntol setting_step_ps setting_fit_reltol setting_fit_vntol \
	        transistor_sfdr_db model_sfdr_db sfdr_delta_db transistor_cpu_s fit_cpu_s; do \
	      value=$$(sed -n -E "s/^.*\<$$name ?= ?([-+.0-9eE]+).*$$/\1/p" build/convergence/$$run.log | tail -1); \
	      line="$$line $${value:--}"; \
	    done; \
	    echo $$line; \
	  done; } | column -t | tee build/convergence/summary.txt
	@tclsh scripts/model_terms.tcl -directory build/convergence/terms | tee build/convergence/terms.txt

# signoff sim exits 1 after a view-only run, which prints no agreement, so each run is judged by
# what it printed
build/convergence/%.log: | netlist rtl layout
	@mkdir -p build/convergence
	@set -- $(subst _, ,$*); rm -rf build/convergence/$*; view=; \
	  if [ -n "$$4" ]; then view=build/convergence/$*/turret_track_tt.svh; fi; \
	  MODEL_RELTOL=$$1 MODEL_VNTOL=$$2 MODEL_STEP_PS=$$3 MODEL_FIT_RELTOL=$$4 MODEL_FIT_VNTOL=$$5 \
	  MODEL_JOBS=$(MODEL_JOBS) MODEL_VIEW_ONLY=$$view \
	    signoff sim convergence/convergence.toml model --corner tt -j 1 --samples 0 \
	    --out build/convergence/$*/run > $@.part 2>&1; \
	  if [ -n "$$view" ]; then \
	    test -s $$view && tclsh scripts/model_terms.tcl -view $$view -directory build/convergence/$*/terms >> $@.part; \
	  else \
	    grep -Eq 'sfdr_delta_db ?= ?[0-9]' $@.part; \
	  fi || { echo "convergence run $* failed, see $@.part"; exit 1; }; \
	  mv $@.part $@

clean:
	rm -rf build
