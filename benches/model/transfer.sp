model transfer: held output at four dc inputs, the hold settling and phases at +FS, and the bias restart

.include spice/turret_track.spice

.param period=40n vcm=0.5 step=80p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock and release through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdsrc pd 50

* -FS, 0, +FS/2 and +FS, each for two samples, stepped in the middle of a hold
vinp insrcp 0 pwl(0 {vcm-0.125} 170n {vcm-0.125} 170.5n {vcm} 250n {vcm} 250.5n {vcm+0.0625}
+ 330n {vcm+0.0625} 330.5n {vcm+0.125})
vinn insrcn 0 pwl(0 {vcm+0.125} 170n {vcm+0.125} 170.5n {vcm} 250n {vcm} 250.5n {vcm-0.0625}
+ 330n {vcm-0.0625} 330.5n {vcm-0.125})
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.save v(vdd) v(clk) v(pd) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1) v(xdut.phi1a) v(xdut.phi2)
+ v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn) v(xdut.vsum)
.tran {step} 420n

.control
run
let half = mean(v(vdd)) / 2
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* each level is read at its second sample, its input just before the falling edge that took it.
* the pedestal is printed in uV because echo gives six digits, too few for the held value
let index = 1
foreach read 179.8e-9 259.8e-9 339.8e-9 419.8e-9
  let sampled = $read - 20e-9
  meas tran held find vout at=$read > /dev/null
  meas tran applied find vin at=$&sampled > /dev/null
  let pedestal = 1e6 * (held - applied)
  echo "input_{$&index}_v = $&applied"
  echo "pedestal_{$&index}_uv = $&pedestal"
  let index = index + 1
end
meas tran outp_final find v(outp) at=419.8n > /dev/null
meas tran outn_final find v(outn) at=419.8n > /dev/null
let common = (outp_final + outn_final) / 2 / mean(v(vdd))
echo "output_cm_per_vdd = $&common"

* phases of the last period against the clock at the pins of the blocks
meas tran clock_rise when v(clk)=half rise=1 from=375n
meas tran phi1_rise when v(xdut.phi1)=half rise=1 from=375n
meas tran clock_fall when v(clk)=half fall=1 from=395n
meas tran phi1a_fall when v(xdut.phi1a)=half fall=1 from=395n
meas tran phi2_rise when v(xdut.phi2)=half rise=1 from=395n
let track_delay = 1e9 * (phi1_rise - clock_rise)
let sample_delay = 1e9 * (phi1a_fall - clock_fall)
let hold_delay = 1e9 * (phi2_rise - clock_fall)
echo "track_delay_ns = $&track_delay"
echo "sample_delay_ns = $&sample_delay"
echo "hold_delay_ns = $&hold_delay"

* hold settling of the last +FS sample, which starts from the shorted outputs
meas tran final find vout at=419.8n > /dev/null
let slope = deriv(vout)
meas tran slew max slope from=400n to=410n
let error = abs(vout - final)
meas tran coarse when error=10e-3 fall=last from=400n to=419.8n
meas tran fine when error=0.1e-3 fall=last from=400n to=419.8n
let slew_rate = 1e-9 * slew
let settle_tau = 1e9 * (fine - coarse) / ln(100)
echo "slew_v_per_ns = $&slew_rate"
echo "settle_tau_ns = $&settle_tau"

* bias restart after the release at 2.5 ns. Each line the ota waits for is read just before every
* clock edge and compared with the same phase of the last period, because vsum ripples with the
* phases; the pmos lines are judged on their distance from vdd, which sets their current
meas tran release when v(pd)=half fall=1
let last_read = 379.8e-9
let window = 1e9 * (last_read - release)
echo "settle_window_ns = $&window"
let from_supply_vbp = 1
let from_supply_vbpc = 1
let from_supply_vbnc = 0
let from_supply_vbn = 0
let from_supply_vsum = 0
foreach line vbp vbpc vbnc vbn vsum
  let settled = 19.8e-9
  let read = 19.8e-9
  let index = 0
  while read < last_read + 1e-12
    let reference = 419.8e-9 - 20e-9 * (index - 2 * floor(index / 2))
    meas tran now find v(xdut.$line) at=$&read > /dev/null
    meas tran later find v(xdut.$line) at=$&reference > /dev/null
    meas tran supply find v(vdd) at=$&reference > /dev/null
    let scale = abs(later - from_supply_$line * supply)
    if abs(now - later) > 0.01 * scale
      let settled = read + 20e-9
    end
    let read = read + 20e-9
    let index = index + 1
  end
  let settle = 1e9 * (settled - release)
  echo "settle_{$line}_ns = $&settle"
end
.endc

.end
