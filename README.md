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

Every figure below comes from `signoff run signoff/turret_track.toml` on the transistor netlists
of the five schematics in xschem/ and the sequencer mapped to sg13g2_stdcell, with no extracted
layout and no model. The rows marked pending stand in signoff/pending with their reasons.

RESULTS_TABLE

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, Yosys with read_slang, ngspice 45,
tclsh with tcllib, and `signoff`, the project's sign-off command, which runs the benches at every
corner and holds each figure to the specification. Only a run that ends with SIGNOFF PASS is
signed off. A run that ends with SIGNOFF OPEN has every failure on the pending list.

```
make          # netlists, the sequencer and the function bench at tt
make test     # tcltest suite and signoff run on every configuration in signoff/
```

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (sampler, ota, cmfb, bias, clkgen) and the scripts that type out the generated ones |
| spice/ | top level turret_track.spice |
| rtl/ | wake-up sequencer |
| benches/ | ngspice decks, one per bench |
| scripts/ | SFDR measurement, sequencer synthesis and its SPICE netlister |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest suite and its cases |
| doc/ | datasheet, design review, design failures |
