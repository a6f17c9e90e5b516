* turret_track top level
.include ../build/rtl/sequencer.spice

.subckt turret_track vdd vss inp inn outp outn clk pd iref sample_valid

* wake-up and phases
xsequencer clk pd bias_pd cm_init run sample_valid restart_n vdd vss sequencer
xclkgen clk run phi1 phi1a phi1b phi2 phi2b vdd vss clkgen

* bias
xbias iref bias_pd restart_n vbp vbpc vbnc vbn vcmref vocm vsum vdd vss bias

* signal path
* the summing node that feeds back to outp is the ota's inverting input
xsampler inp inn sp sn outp outn vsum phi1 phi1a phi1b phi2b vdd vss sampler
xota sn sp outp outn vcmfb vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn vcmfb vocm vcmref phi1 phi2 cm_init vdd vss cmfb

.ends turret_track
