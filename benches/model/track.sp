model track: lag of the sampler's input plates behind a ramp at the sine's largest slope

.param vbst = {vdd + 0.4} step=10p slope=8.897e6 read=99.9n

* supply, and vsum and the outputs from the bench
vvdd vdd 0 {vdd}
vsum vsum 0 0.2
voutp outp 0 0.5
voutn outn 0 0.5

* phases, track from 40.3 ns and 80.3 ns, the bottom plate opens at 100 ns
vphi1 phi1 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 40n 0 40.3n {vdd} 60n {vdd} 60.3n 0 80n 0 80.3n {vdd} 100n {vdd} 100.3n 0)
vphi1a phi1a 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 40n 0 40.3n {vdd} 60n {vdd} 60.3n 0 80n 0 80.3n {vdd} 100n {vdd} 100.3n 0)
vphi1b phi1b 0 pwl(0 {vdd} 20.6n {vdd} 20.9n 0 40n 0 40.3n {vdd} 60.6n {vdd} 60.9n 0 80n 0 80.3n {vdd})
vphi2b phi2b 0 pwl(0 0 21.5n 0 21.8n {vbst} 38.7n {vbst} 39n 0 61.5n 0 61.8n {vbst} 78.7n {vbst} 79n 0)

* each copy has one side rising through its level and the other falling through the mirror level,
* both through 50 ohm, and passing those levels at the read
.subckt copy phi1 phi1a phi1b phi2b outp outn vsum vdd level=0.5
vrise rise 0 pwl(0 {level - slope * (read - 70n)} 70n {level - slope * (read - 70n)} 110n {level + slope * (110n - read)})
vfall fall 0 pwl(0 {1 - level + slope * (read - 70n)} 70n {1 - level + slope * (read - 70n)} 110n {1 - level - slope * (110n - read)})
rrise rise inp 50
rfall fall inn 50
xsampler inp inn sp sn outp outn vsum phi1 phi1a phi1b phi2b vdd 0 sampler
.ends

xhigh phi1 phi1a phi1b phi2b outp outn vsum vdd copy level=0.625
xmid phi1 phi1a phi1b phi2b outp outn vsum vdd copy level=0.5
xlow phi1 phi1a phi1b phi2b outp outn vsum vdd copy level=0.375

.save v(xhigh.xsampler.ap) v(xhigh.xsampler.an) v(xmid.xsampler.ap) v(xmid.xsampler.an)
+ v(xlow.xsampler.ap) v(xlow.xsampler.an) v(xhigh.rise) v(xhigh.fall) v(xmid.rise) v(xmid.fall)
+ v(xlow.rise) v(xlow.fall)
.tran {step} 100n

* lag over slope is the tracking time constant at the plate's level, rising and falling
.control
run
let slope = 8.897e6
let read = 99.9e-9
foreach copy xhigh xmid xlow
  meas tran rise find v({$copy}.rise) at=$&read > /dev/null
  meas tran fall find v({$copy}.fall) at=$&read > /dev/null
  meas tran plate_rise find v({$copy}.xsampler.ap) at=$&read > /dev/null
  meas tran plate_fall find v({$copy}.xsampler.an) at=$&read > /dev/null
  let tau_rise = 1e9 * (rise - plate_rise) / slope
  let tau_fall = 1e9 * (plate_fall - fall) / slope
  echo "track_tau_{$copy}_rise_ns = $&tau_rise"
  echo "track_tau_{$copy}_fall_ns = $&tau_fall"
end
.endc

.end
