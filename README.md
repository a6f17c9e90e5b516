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

Every figure below comes from the last CI run, `.ci/run` in a clean clone, whose
`signoff run signoff/turret_track.toml` ended with SIGNOFF OPEN. The netlists are the schematics of
the five blocks in xschem/ with the sequencer mapped to sg13g2_stdcell, so every figure is from the
schematic. No figure comes from an extracted layout or from the model yet. Rows that are not met
or not built stand in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| function_typical, function: largest held-sample error | <= 5 mV | 0.68 | 1.00 | 0.80 | 0.58 | function |
| hold_settling: error after a full-scale step | <= 0.5 mV | 0.00006 | 0.054 | 0.045 | 0.019 | settle |
| sfdr: 29 cycles in 64 samples, 11.33 MHz | >= 58 dB | 86.8 | 68.6 | 78.6 | 94.7 | sfdr |
| sfdr_mismatch: five fixed seeds at tt | >= 58 dB | 85.9 to 87.3 | | | | sfdr |
| sfdr_typical (stretch) | >= 66 dB | 86.8 | | | | sfdr |
| pedestal_spread: -FS, 0 and +FS | <= 1 mV | 0.35 | 0.47 | 0.51 | 0.33 | pedestal |
| wake: release to the first settled sample | <= 240 ns | 199 | 199 | 199 | 199 | wake |
| power_down_current | <= 5 uA | | | | 0.53 | power_down |
| active_current | <= 1.6 mA | 0.74 | | | | active |
| noise at 85 C, estimate from .noise and kT/(beta Cs) | <= 300 uV | 264 | 256 | 256 | 274 | noise |
| stability: differential phase margin | >= 60 deg | 70.9 | 70.7 | 71.9 | 70.0 | stability |
| cm_stability: common-mode phase margin | >= 45 deg | 83.4 | 81.6 | 82.9 | 83.8 | stability |
| startup: bias within 1 % | <= 100 ns | 50.9 | 54.2 | 58.7 | 46.6 | startup |
| offset (stretch): 3 sigma of 20 fixed seeds | +-4 mV | 4.66, unmet | | | | offset |
| reference_pedestal (stretch, printed): plain switch at 0.5 V | none | -7.92 | -6.39 | -6.41 | -9.90 | reference |
| valid_unsettled (project): unsettled samples flagged valid | 0 | 0 | 0 | 0 | 0 | wake |
| wake_stress (project): boosted devices over the wake-up | <= 1.5 V | 1.40 | 1.41 | 1.34 | 1.48 | wake |
| function_stress (project): boosted devices in operation | <= 1.5 V | 1.35 | 1.41 | 1.31 | 1.45 | function |
| advance (project): bottom plate ahead of the input switch | >= 0.3 ns | 0.62 | 0.71 | 0.86 | 0.56 | pedestal |
| model_agreement, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | pending, not built | | | | |

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, Magic, netgen, KLayout, Yosys with
read_slang, ngspice 45, tclsh with tcllib, and `signoff`, the project's sign-off command, which
runs the benches at every corner and holds each figure to the specification. Only a run that ends
with SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN has every failure on the pending
list.

```
make          # netlists, the sequencer, the drawn OTA and CMFB, and the function bench at tt
make test     # layout rule script, tcltest suite and signoff run on every configuration in signoff/
```

CI runs `.ci/run`, which installs what it uses and calls `make test`. `make plots` redraws the
datasheet plots in doc/plots from the last sign-off run, with ImageMagick's convert and KLayout.
`make -j4 crossings` runs the crossings of the supply, temperature and passive ranges outside CI
and collects their rows in build/crossings/summary.txt.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (sampler, ota, cmfb, bias, clkgen) and the scripts that type out the generated ones |
| layout/ | Magic Tcl scripts that draw the OTA and the CMFB |
| spice/ | top level turret_track.spice |
| rtl/ | wake-up sequencer |
| benches/ | ngspice decks, one per bench |
| scripts/ | SFDR, stability and centroid measurements, the rule script, sequencer synthesis and its SPICE netlister, plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners |
| tests/ | tcltest suite, its cases and the planted faults |
| doc/ | datasheet, design review, design failures and plots |
