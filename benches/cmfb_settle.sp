* cmfb common-mode settling after the preset and after a step at the outputs
.include build/xschem/bias.spice
.include build/xschem/sampler.spice
.include build/xschem/clkgen.spice
.include spice/routes.spice

* supply and bias
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vbiaspd bias_pd 0 0
* the restart string is off (restart_n high), as once sample_valid is up
xbias iref bias_pd vdd vbp vbpc vbnc vbn vcmref vocm vsum vdd 0 bias

* inputs at the common mode through 50 ohm
vinp inps 0 0.5
vinn inns 0 0.5
rinp inps inp 50
rinn inns inn 50

* phases from the clock generator, which holds while clk is low, so that phi2b has the level the
* booster makes at each corner; clock through 50 ohm with 0.5 ns edges, and cm_init high for two
* clocks as after a power-down release
vclk clksrc 0 pulse({vdd} 0 20n 0.5n 0.5n 19.5n 40n)
rclk clksrc clk 50
xclkgen clk vdd phi1 phi1a phi1b phi2 phi2b vdd 0 clkgen
vcminit cm_init 0 pwl(0 {vdd} 80n {vdd} 80.3n 0)

* hold loop
xsampler inp inn sp sn outp outn vsum phi1 phi1a phi1b phi2b vdd 0 sampler
xota sn sp outp outn vcmfb vbp vbpc vbnc vbn vdd 0 ota
xcmfb outp outn vcmfb vocm vcmref phi1 phi2 cm_init vdd 0 cmfb
xroutes outp outn vcmfb vocm vsum 0 routes
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* starting guess for the outputs, without which the operating point at ss_cold fails once the
* route capacitors are in the matrix
.nodeset v(outp)={0.417 * vdd} v(outn)={0.417 * vdd}

* common-mode step: 50 fC into each output early in the hold of the seventh clock
istepp 0 outp pwl(0 0 262n 0 262.1n 50u 263n 50u 263.1n 0)
istepn 0 outn pwl(0 0 262n 0 262.1n 50u 263n 50u 263.1n 0)

.control
set noaskquit
save outp outn vocm vcmfb phi2 phi2b
tran 0.02n 600n

* ends of hold: three clocks after the preset, before the step, three clocks after it, and eight after it
* the error is taken against the settled common mode, and its static offset from vocm is printed apart
let cm = (v(outp) + v(outn))/2
meas tran cm_release find cm at=198.5n > /dev/null
meas tran cm_before find cm at=238.5n > /dev/null
meas tran cm_after find cm at=358.5n > /dev/null
meas tran cm_final find cm at=558.5n > /dev/null
meas tran vocm_final find v(vocm) at=558.5n > /dev/null
meas tran cm_peak max cm from=262n to=280n > /dev/null

let release_mv = 1e3*abs(cm_release - cm_final)
let step_mv = 1e3*(cm_peak - cm_before)
let residue_mv = 1e3*abs(cm_after - cm_final)
let offset_mv = 1e3*(cm_final - vocm_final)

echo step_mv = $&step_mv
echo release_mv = $&release_mv
echo residue_mv = $&residue_mv
echo offset_mv = $&offset_mv
meas tran phi2b_high find v(phi2b) at=238.5n > /dev/null
echo phi2b_high_v = $&phi2b_high
echo error_mv = $&residue_mv
.endc
.end
