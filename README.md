# turret-track

turret-track is a fully differential flip-around track-and-hold for the monitor ADC of an
optical-link receiver, on IHP SG13G2 low-voltage devices at 1.2 V. It samples at 25 MS/s with a
0.5 V peak-to-peak differential full scale, uses bottom-plate sampling with an advanced clock
phase, and delivers a settled first sample within six clocks of power-down release. The design is
described in doc/datasheet.rst.

```
                 iref                      pd        clk
                   |                        |         |
                +--v---+  vbp vbpc     +----v------+  |
                | bias |--vbnc vbn --+ | sequencer |<-+
                +------+  vcmref     | +-----------+  |
                   | vocm vsum       |   | run    | sample_valid
                   |                 |   v        |
                   |                 | +--------+ |
                   |                 | | clkgen |<+
                   |                 | +--------+
                   |                 |   | phi1 phi1a phi1b phi2 phi2b
   inp, inn     +--v------+  sp, sn  +-v-v--+
   ------------>| sampler |--------->| ota  |-----+---------> outp, outn
                +---------+<---------+------+     |
                     ^      outp, outn  ^ vcmfb   |
                     |               +--+---+     |
                     +---------------| cmfb |<----+
                                     +------+
```

## Results

The figures below come from the CI run at 0a4db9b, `.ci/run` in a clean clone with an empty
HOME, which took 2432 s on 8 cores and printed 169 passed, 0 failed. Its `signoff run` gave
SIGNOFF PASS on signoff/ota.toml and signoff/cmfb.toml and SIGNOFF OPEN on
signoff/turret_track.toml, where the start-up row at ss_cold is the only failure and stands in
signoff/pending. The analog rows simulate the whole circuit with the OTA and the CMFB extracted
from their drawn layouts and the sampler, bias, clock generator and sequencer (mapped to
sg13g2_stdcell) from their schematics, with estimated routes between the blocks. The model row
compares the real-number model with those transistors, the logic rows run the model and the
sequencer's RTL in Icarus, and the flow rows time the routed sequencer. The commits after 0a4db9b
change the documents, the pending list and a line of .ci/run that prints its CPU time.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| function_typical, function: largest held-sample error | <= 5 mV | 0.52 | 0.65 | 0.71 | 0.45 | function |
| hold_settling: error after a full-scale step | <= 0.5 mV | 0.0003 | 0.036 | 0.0038 | 0.0027 | settle |
| sfdr: 29 cycles in 64 samples, 11.33 MHz | >= 58 dB | 97.5 | 86.2 | 105.0 | 97.3 | sfdr |
| sfdr_mismatch: five fixed seeds at tt | >= 58 dB | 99.7 to 105.6 | | | | sfdr |
| sfdr_typical (stretch) | >= 66 dB | 97.5 | | | | sfdr |
| pedestal_spread: -FS, 0 and +FS | <= 1 mV | 0.26 | 0.28 | 0.32 | 0.33 | pedestal |
| wake: release to the end of the first settled hold, four release phases | <= 240 ns | 159.95 | 159.95 | 159.95 | 159.95 | wake, wake_mid, wake_late, wake_edge |
| power_down_current | <= 5 uA | | | | 0.83 | power_down |
| active_current | <= 1.6 mA | 1.17 | | | | active |
| noise at 85 C, estimate from .noise and kT/(beta Cs) | <= 300 uV | 234 | 226 | 226 | 245 | noise |
| stability: differential phase margin | >= 60 deg | 67.5 | 66.1 | 68.9 | 67.6 | stability |
| cm_stability: common-mode phase margin | >= 45 deg | 83.0 | 81.1 | 82.7 | 83.5 | stability |
| startup: bias, vocm, vsum, vcmfb and output common mode within 1 % | <= 100 ns | 40.05 | 100.05, unmet | 40.05 | 40.05 | startup |
| model_agreement: model SFDR less transistor SFDR, magnitude | <= 3 dB | 1.80 | | | | model |
| logic_bench: failed checks of the sequencer's testbench | 0 | 0 | | | | logic |
| logic_reset: unknown outputs after reset, RTL and netlist | 0 | 0 | | | | logic |
| flow_setup: worst setup slack, slow and fast corners, 5 % derate | >= 0 ns | 0.514 | | | | flow |
| flow_hold: worst hold slack, slow and fast corners, 5 % derate | >= 0 ns | 0.124 | | | | flow |
| flow_route: violations after detailed routing | 0 | 0 | | | | flow |
| offset (stretch): 3 sigma about the mean of 20 fixed seeds | +-4 mV | 3.25 | | | | offset |
| reference_pedestal (stretch, printed): plain switch at 0.5 V | none | -7.92 | -6.39 | -6.41 | -9.90 | reference |
| consumer_wake and its three phase rows (project): first sample a consumer accepts | <= 240 ns | 159.95 | 159.95 | 159.95 | 159.95 | wake benches |
| valid_unsettled and its three phase rows (project): unsettled samples flagged valid | 0 | 0 | 0 | 0 | 0 | wake benches |
| pedestal_mismatch (project): five fixed seeds at tt | <= 1 mV | 0.252 to 0.260 | | | | pedestal |
| wake_stress and its three phase rows (project): boosted devices over the wake-up | <= 1.5 V | 1.25 | 1.45 | 1.25 | 1.29 | wake benches |
| function_stress (project): boosted devices in operation | <= 1.5 V | 1.25 | 1.45 | 1.24 | 1.29 | function |
| wake_junction and its three phase rows (project): junction forward bias in the phi2b booster and the input bootstraps over the wake-up | <= 0.3 V | 0.21 | 0.24 | 0.19 | 0.22 | wake benches |
| function_junction (project): junction forward bias in the phi2b booster and the input bootstraps in operation | <= 0.3 V | 0.21 | 0.24 | 0.19 | 0.22 | function |
| advance (project): bottom plate ahead of the input switch | >= 0.3 ns | 0.48 | 0.58 | 0.69 | 0.43 | pedestal |
| booster_stability (project): gain-boost loop phase margin of the OTA | >= 45 deg | 52.8 | 50.6 | 55.9 | 55.4 | stability |
| replica_booster_stability (project): gain-boost loop phase margin of the common-mode replica | >= 45 deg | 60.9 | 57.2 | 63.5 | 76.2 | stability |
| replica_stability (project): vcmref loop phase margin of the common-mode replica | >= 45 deg | 82.2 | 88.1 | 85.0 | 82.3 | stability |
| ota_gain (ota configuration, OTA alone): open-loop gain over the output swing at the settled common mode and +-45 mV | >= 66 dB | 70.3 | 71.8 | 66.9 | 67.9 | ota_gain |
| cmfb_settle (cmfb configuration): common-mode settling | <= 1 mV | 0.010 | 0.184 | 0.188 | 0.028 | cmfb_settle |

The crossings of the ranges, an input-frequency sweep and the convergence of the model's
transistor reference, run by `make crossings` and `make convergence` outside CI, are recorded in
the datasheet.

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, Magic, netgen, KLayout, Yosys with
read_slang, ngspice 45, Icarus Verilog 13, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME`, tclsh with tcllib, and `signoff`, the project's sign-off command, which runs the
benches at every corner and holds each figure to the specification. Only a run that ends with
SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN has every failure on the pending
list.

```
make          # netlists, the sequencer, the drawn OTA and CMFB, the model's typical view and the function bench at tt
make test     # layout rule script, tcltest suite and signoff run on every configuration in signoff/
```

CI runs `.ci/run`, which installs what it uses and calls `make test`. The real-number model
model/turret_track.sv runs in Icarus Verilog 13 (`iverilog -g2012`), which takes real-valued
ports. Its typical parameters, model/turret_track_tt.svh, are generated by `make model-view` from
block runs at tt and compared with a fresh build in every sign-off run. `make flow` takes the
sequencer through the OpenROAD flow as the flow bench does. `make plots` redraws the datasheet
plots in doc/plots from the last sign-off run and the crossing runs, with ImageMagick's convert
and KLayout. `make -j4 crossings` runs the crossings of the supply, temperature and passive
ranges and an input-frequency sweep of the SFDR outside CI, and collects their rows in
build/crossings/summary.txt. `make convergence` runs the model bench's transistor reference at tt
over the simulator's reltol, vntol and time step outside CI, and writes each figure and its CPU
to build/convergence/summary.txt.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (sampler, ota, cmfb, bias, clkgen) and the scripts that type out the generated ones |
| layout/ | Magic Tcl scripts that draw the OTA and the CMFB |
| spice/ | top level turret_track.spice and the estimated routes between the blocks |
| rtl/ | wake-up sequencer |
| model/ | real-number model and its generated typical parameters |
| benches/ | ngspice decks, one per bench (the four wake benches share an include), and the model's block decks and testbench |
| flow/ | OpenROAD flow configuration and constraints of the sequencer |
| scripts/ | SFDR and its parts, stability, centroid, model, finger merge and flow scripts, the rule script, sequencer synthesis and its SPICE netlister, plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners |
| convergence/ | configuration of the model reference's convergence runs |
| tests/ | tcltest suite, its cases, the sequencer's testbench and reset test, and the planted faults |
| doc/ | datasheet, design review, design failures and plots |
