* turret_track hold-loop and common-mode loop stability
.param vbst = {vdd + 0.4}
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

* hold configuration, loop broken at the ota outputs
xsampler inp inn sp sn outp outn vsum phi1 phi1a phi1b phi2b vdd 0 sampler
xota sn sp otap otan vcmfb vbp vbpc vbnc vbn vdd 0 ota
xcmfb outp outn vcmfb vocm vcmref phi1 phi2 cm_init vdd 0 cmfb
vinjp outp otap dc 0 ac 0
vinjn outn otan dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
xroutes outp outn vcmfb vocm vsum 0 routes
cloadp outp 0 0.5p
cloadn outn 0 0.5p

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
save vdd outp outn otap otan sp sn vcmfb vinjp#branch vinjn#branch fphi2b

* phi2b at the end of the fixture's third hold, then the phase sources at that level
tran 0.02n 120n
meas tran phi2b_high find v(fphi2b) at=118.5n > /dev/null
echo phi2b_high_v = $&phi2b_high
alterparam vbst = $&phi2b_high
reset


* end-of-track and end-of-hold levels
tran 0.02n 80n
meas tran tr_sp find v(sp) at=59.8n > /dev/null
meas tran tr_sn find v(sn) at=59.8n > /dev/null
meas tran tr_cmfb find v(vcmfb) at=59.8n > /dev/null
meas tran tr_outp find v(outp) at=59.8n > /dev/null
meas tran tr_outn find v(outn) at=59.8n > /dev/null
meas tran ho_sp find v(sp) at=79.4n > /dev/null
meas tran ho_sn find v(sn) at=79.4n > /dev/null
meas tran ho_cmfb find v(vcmfb) at=79.4n > /dev/null
meas tran ho_outp find v(outp) at=79.4n > /dev/null
meas tran ho_outn find v(outn) at=79.4n > /dev/null
let tr_out = (tr_outp + tr_outn)/2
let ho_out = (ho_outp + ho_outn)/2
let tr_shift = tr_out - tr_cmfb
let ho_shift = ho_out - ho_cmfb
let cm_tran_track = 1e3*tr_out
let cm_tran_hold = 1e3*ho_out
set tr_sp = $&tr_sp
set tr_sn = $&tr_sn
set tr_out = $&tr_out
set tr_shift = $&tr_shift
set ho_sp = $&ho_sp
set ho_sn = $&ho_sn
set ho_out = $&ho_out
set ho_shift = $&ho_shift
set cm_tran_track = $&cm_tran_track
set cm_tran_hold = $&cm_tran_hold
alter rdcsp = 1e6
alter rdcsn = 1e6
alter rdccm = 1e6

* hold state
alter vspdc dc = $ho_sp
alter vsndc dc = $ho_sn
alter voutdc dc = $ho_out
alter vcmshift dc = $ho_shift
op
let cm_op_hold = 1e3*(v(outp) + v(outn))/2
let vdd_track = v(vdd)
let vbst_track = v(vdd) + 0.4
set cm_op_hold = $&cm_op_hold
set vdd_track = $&vdd_track
set vbst_track = $&vbst_track

* differential loop, voltage injection then current injection
* each pair of runs is combined as T = (Tv Ti - 1)/(Tv + Ti + 2)
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
set vplot = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1k 10g
let ratio = abs((v(sp) - v(sn))/(v(outp) - v(outn)))
meas ac beta_10meg find ratio at=10e6 > /dev/null
set beta = $&beta_10meg
let iy = -(vinjp#branch - vinjn#branch)
let ti = -iy/(1 + iy)
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac unity when tdb=0 > /dev/null
meas ac phase find tph when tdb=0 > /dev/null
let margin = 180 + phase
let tau = 1e9/(2*pi*unity)
set pm = $&margin
set tau = $&tau

* common-mode loop in hold
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjn[acphase] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 0
ac dec 40 1k 10g
let tv = -(v(otap) + v(otan))/(v(outp) + v(outn))
set vplot = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 40 1k 10g
let iy = -(vinjp#branch + vinjn#branch)
let ti = -iy/(1 + iy)
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac phase find tph when tdb=0 > /dev/null
let margin = 180 + phase
set cm_pm_hold = $&margin

* common-mode loop in track
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter vphi1 dc = $vdd_track
alter vphi1a dc = $vdd_track
alter vphi1b dc = $vdd_track
alter vphi2 dc = 0
alter vphi2b dc = 0
alter vspdc dc = $tr_sp
alter vsndc dc = $tr_sn
alter voutdc dc = $tr_out
alter vcmshift dc = $tr_shift
op
let cm_op_track = 1e3*(v(outp) + v(outn))/2
set cm_op_track = $&cm_op_track
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 40 1k 10g
let tv = -(v(otap) + v(otan))/(v(outp) + v(outn))
set vplot = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 40 1k 10g
let iy = -(vinjp#branch + vinjn#branch)
let ti = -iy/(1 + iy)
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac phase find tph when tdb=0 > /dev/null
let margin = 180 + phase
set cm_pm_track = $&margin

* figures
echo cm_op_hold_mv = $cm_op_hold
echo cm_tran_hold_mv = $cm_tran_hold
echo cm_op_track_mv = $cm_op_track
echo cm_tran_track_mv = $cm_tran_track
let hold_gap = abs($cm_op_hold - $cm_tran_hold)
let track_gap = abs($cm_op_track - $cm_tran_track)
if hold_gap > 20 or track_gap > 20
  echo the op and transient common modes differ by more than 20 mV, so no margin is printed
else
  let cm_pm = $cm_pm_hold
  if $cm_pm_track < $cm_pm_hold
    let cm_pm = $cm_pm_track
  end
  echo pm_deg = $pm
  echo cm_pm_deg = $&cm_pm
  echo cm_pm_hold_deg = $cm_pm_hold
  echo cm_pm_track_deg = $cm_pm_track
  echo beta = $beta
  echo tau_ns = $tau
end
.endc
.end
