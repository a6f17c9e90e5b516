* turret_track hold-mode output noise
.param vbst = {vdd + 0.4}
.include spice/routes.spice

* supply and bias
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vbiaspd bias_pd 0 0
* the restart string is off (restart_n high), as once sample_valid is up
xbias iref bias_pd vdd vbp vbpc vbnc vbn vcmref vocm vsum vdd 0 bias

* inputs at the common mode through 50 ohm
vinp inps 0 dc 0.5 ac 0
vinn inns 0 0.5
rinp inps inp 50
rinn inns inn 50

* phases
* the dc values give the hold state for op and ac, the pwl runs two clocks for the end-of-phase levels
vphi1 phi1 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 40n 0 40.3n {vdd} 60n {vdd} 60.3n 0)
vphi1a phi1a 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 40n 0 40.3n {vdd} 60n {vdd} 60.3n 0)
vphi1b phi1b 0 dc 0 pwl(0 {vdd} 20.6n {vdd} 20.9n 0 40n 0 40.3n {vdd} 60.6n {vdd} 60.9n 0)
vphi2 phi2 0 dc {vdd} pwl(0 0 21.5n 0 21.8n {vdd} 38.7n {vdd} 39n 0 61.5n 0 61.8n {vdd})
vphi2b phi2b 0 dc {vbst} pwl(0 0 21.5n 0 21.8n {vbst} 38.7n {vbst} 39n 0 61.5n 0 61.8n {vbst})
vcminit cm_init 0 dc 0 pwl(0 {vdd} 4n {vdd} 4.3n 0)

* the clock generator on its own clock, hold while clk is low, with a sampler as its load, gives
* phi2b's level at this corner for the phase sources above
vfclk fclksrc 0 pulse({vdd} 0 20n 0.5n 0.5n 19.5n 40n)
rfclk fclksrc fclk 50
xfclkgen fclk vdd fphi1 fphi1a fphi1b fphi2 fphi2b vdd 0 clkgen
xfsampler fin fin fsp fsn fout fout fsum fphi1 fphi1a fphi1b fphi2b vdd 0 sampler
vfin fin 0 0.5
vfout fout 0 0.5
efsum fsum 0 vsum 0 1

* hold configuration
xsampler inp inn sp sn outp outn vsum phi1 phi1a phi1b phi2b vdd 0 sampler
xota sn sp outp outn vcmfb vbp vbpc vbnc vbn vdd 0 ota
xcmfb outp outn vcmfb vocm vcmref phi1 phi2 cm_init vdd 0 cmfb
xroutes outp outn vcmfb vocm vsum 0 routes
cloadp outp 0 0.5p
cloadn outn 0 0.5p
ibetap 0 outp dc 0 ac 0
ibetan 0 outn dc 0 ac 0 180

* second sampler held in track, Cs from the current its summing nodes return to vsum
xcs csinp csinn cssp cssn csoutp csoutn cssum 0 csphi1a csphi1b 0 vdd 0 sampler
vcsinp csinp 0 dc 0.5 ac 0
vcsinn csinn 0 dc 0.5 ac 0
vcssum cssum 0 0.2
vcsoutp csoutp 0 0.5
vcsoutn csoutn 0 0.5
vcsphi1a csphi1a 0 {vdd}
vcsphi1b csphi1b 0 {vdd}

* temperature from the simulator
btemp tkelvin 0 v=temper+273.15

* dc paths for the floating nodes
* they stay open (1e12 ohm) in the transient and close to 1 Mohm for op and ac, a corner near 150 kHz.
* a fixed target leaves both loops open at dc, where a microvolt on vcmfb moves the output common
* mode by millivolts, so the summing nodes follow the outputs by the capacitive ratio and vcmfb follows
* the output common mode less the level shift the transient left on the sensing capacitors.
rdcsp sp dcsp 1e12 noisy=0
rdcsn sn dcsn 1e12 noisy=0
rdccm vcmfb dccm 1e12 noisy=0
edcsp dcsp 0 vol='v(spdc) + 0.8*(v(outp) - v(outdc))'
edcsn dcsn 0 vol='v(sndc) + 0.8*(v(outn) - v(outdc))'
edccm dccm 0 vol='(v(outp) + v(outn))/2 - v(cmshift)'
vspdc spdc 0 0.2
vsndc sndc 0 0.2
voutdc outdc 0 0.5
vcmshift cmshift 0 0.2

.control
set noaskquit
save vdd outp outn sp sn vcmfb tkelvin xcs.ap xcs.an vcssum#branch fphi2b

* phi2b at the end of the fixture's third hold, then the phase sources at that level
tran 0.02n 120n
meas tran phi2b_high find v(fphi2b) at=118.5n > /dev/null
echo phi2b_high_v = $&phi2b_high
alterparam vbst = $&phi2b_high
reset


* end-of-hold levels
tran 0.02n 80n
meas tran ho_sp find v(sp) at=79.4n > /dev/null
meas tran ho_sn find v(sn) at=79.4n > /dev/null
meas tran ho_cmfb find v(vcmfb) at=79.4n > /dev/null
meas tran ho_outp find v(outp) at=79.4n > /dev/null
meas tran ho_outn find v(outn) at=79.4n > /dev/null
let ho_out = (ho_outp + ho_outn)/2
let ho_shift = ho_out - ho_cmfb
let cm_tran_hold = 1e3*ho_out
set ho_sp = $&ho_sp
set ho_sn = $&ho_sn
set ho_out = $&ho_out
set ho_shift = $&ho_shift
set cm_tran_hold = $&cm_tran_hold

* hold state
alter rdcsp = 1e6
alter rdcsn = 1e6
alter rdccm = 1e6
alter vspdc dc = $ho_sp
alter vsndc dc = $ho_sn
alter voutdc dc = $ho_out
alter vcmshift dc = $ho_shift
op
let cm_op_hold = 1e3*(v(outp) + v(outn))/2
let kelvin = v(tkelvin)
set cm_op_hold = $&cm_op_hold
set kelvin = $&kelvin

* feedback factor and sampling capacitance at 10 MHz
alter @ibetap[acmag] = 1u
alter @ibetan[acmag] = 1u
alter @vcsinp[acmag] = 1
alter @vcsinn[acmag] = 1
ac lin 1 10meg 10meg
let beta = mag((v(sp) - v(sn))/(v(outp) - v(outn)))
let cs = mag(vcssum#branch)/(2*pi*10e6*mag((v(xcs.ap) + v(xcs.an))/2))/2
set beta = $&beta
set cs = $&cs
alter @ibetap[acmag] = 0
alter @ibetan[acmag] = 0
alter @vcsinp[acmag] = 0
alter @vcsinn[acmag] = 0

* ota noise at the outputs
* the save list must be cleared first, otherwise the noise analysis keeps no vectors
delete all
* the integrated noise is the current plot after the analysis, whose number the reset above moves
noise v(outp,outn) vinp dec 20 1k 10g
let ota = onoise_total
set ota = $&ota

* figures
let sampled = sqrt(2*1.380649e-23*$kelvin/($beta*$cs))
let total = sqrt(sampled^2 + $ota^2)
echo cm_op_hold_mv = $cm_op_hold
echo cm_tran_hold_mv = $cm_tran_hold
let hold_gap = abs($cm_op_hold - $cm_tran_hold)
if hold_gap > 20
  echo the op and transient common modes differ by more than 20 mV, so no noise figure is printed
else
  echo noise_uvrms is an estimate from .noise of the hold configuration from 1 kHz to 10 GHz plus the sampled 2 kT/(beta Cs) since ngspice has no periodic noise analysis
  let noise_uvrms = 1e6*total
  let ota_uvrms = 1e6*$ota
  let sampled_uvrms = 1e6*sampled
  let cs_pf = 1e12*$cs
  echo noise_uvrms = $&noise_uvrms
  echo ota_noise_uvrms = $&ota_uvrms
  echo sampled_noise_uvrms = $&sampled_uvrms
  echo cs_pf = $&cs_pf
  echo beta = $beta
  echo temp_k = $kelvin
end
.endc
.end
