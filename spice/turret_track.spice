* turret_track top level
.include ../build/rtl/sequencer.spice
.include routes.spice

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

* routes between the blocks, from the floorplan in the datasheet
xroutes outp outn vcmfb vocm vsum vss routes
* sequencer lines in metal2, 0.1 fF/um: cm_init 100 um to the cmfb, run 40 um to the clock
* generator, bias_pd and restart_n 60 um to the bias cell
xcinit cm_init vss cparasitic C=10f
xcrun run vss cparasitic C=4f
xcbiaspd bias_pd vss cparasitic C=6f
xcrestart restart_n vss cparasitic C=6f

.ends turret_track
