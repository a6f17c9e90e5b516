startup: every bias line, vsum, vocm, vcmfb and the output common mode of the whole circuit after power-down release

.include spice/turret_track.spice

.param period=40n step=20p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock running from the start, release 0.5 ns before an edge, each through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 59.5n {vdd} 60n 0)
rpd pdsrc pd 50

* +fs dc input through 50 ohm
vinp insrcp 0 0.625
vinn insrcn 0 0.375
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* output common mode as a probe node, no load on the outputs
boutcm outcm 0 v=(v(outp)+v(outn))/2

.save v(vdd) v(pdsrc) v(outcm) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn)
+ v(xdut.vcmref) v(xdut.vocm) v(xdut.vsum) v(xdut.vcmfb)
.tran {step} 1.56u

* each line is compared with itself 1 us (25 clocks) later, at the same phase of the clock, so
* the switching ripple cancels; the pmos lines are judged on their distance from vdd
.control
run
let half = mean(v(vdd)) / 2
meas tran release when v(pdsrc)=half fall=1
set released = "$&release"
linearize

let release = $released
let points = length(time)
let dt = time[1] - time[0]
let later_points = floor(1e-6 / dt + 0.5)
let last = points - 1 - later_points
let index = vector(last + 1)
let now_time = time[0,last]
let after_release = now_time gt release
let supply = v(vdd)[0,last]
let latest = release

* the pmos lines are judged on their distance from vdd, which sets their current
let tr_vbp = v(xdut.vbp)
let tr_vbpc = v(xdut.vbpc)
let tr_vbnc = v(xdut.vbnc)
let tr_vbn = v(xdut.vbn)
let tr_vcmref = v(xdut.vcmref)
let tr_vocm = v(xdut.vocm)
let tr_vsum = v(xdut.vsum)
let tr_vcmfb = v(xdut.vcmfb)
let tr_outcm = v(outcm)
let supply_vbp = 1
let supply_vbpc = 1
foreach line vbnc vbn vcmref vocm vsum vcmfb outcm
  let supply_$line = 0
end
foreach line vbp vbpc vbnc vbn vcmref vocm vsum vcmfb outcm
  let from_supply = supply_$line
  let trace = tr_$line
  let now = trace[0,last]
  let later = trace[later_points,points - 1]
  let error = abs(now - later) / abs(later - from_supply * supply)
  let bad = index * (error gt 0.01) * after_release
  let worst = time[vecmax(bad)] + dt
  if worst > latest
    let latest = worst
  end
  let settle = 1e9 * (worst - release)
  echo "settle_{$line}_ns = $&settle"
end

let settle = 1e9 * (latest - release)
echo "settle_ns = $&settle"
.endc

.end
