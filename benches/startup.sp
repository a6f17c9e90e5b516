startup: every bias line, vsum, vocm, vcmfb and the output common mode of the whole circuit after power-down release

.include spice/turret_track.spice

.param period=40n step=400p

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

* the inner lines under short names for the loop below
evbp vbp 0 xdut.vbp 0 1
evbpc vbpc 0 xdut.vbpc 0 1
evbnc vbnc 0 xdut.vbnc 0 1
evbn vbn 0 xdut.vbn 0 1
evcmref vcmref 0 xdut.vcmref 0 1
evocm vocm 0 xdut.vocm 0 1
evsum vsum 0 xdut.vsum 0 1
evcmfb vcmfb 0 xdut.vcmfb 0 1

.save v(vdd) v(pdsrc) v(outcm) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vcmref) v(vocm) v(vsum) v(vcmfb)
.tran {step} 1.56u

* each line is read just before every clock edge, at the end of each track and hold phase where the
* sampling capacitors and the outputs take their values, and compared with itself at the same instant
* 1 us (25 clocks) later; the pmos lines are judged on their distance from vdd, which sets their current
.control
run
let half = mean(v(vdd)) / 2
meas tran release when v(pdsrc)=half fall=1
let first = 20e-9 + 20e-9 * ceil((release - 20e-9) / 20e-9) - 0.2e-9
let window = release + 440e-9
let latest = first
let from_supply_vbp = 1
let from_supply_vbpc = 1
foreach line vbnc vbn vcmref vocm vsum vcmfb outcm
  let from_supply_$line = 0
end

foreach line vbp vbpc vbnc vbn vcmref vocm vsum vcmfb outcm
  let settled = first
  let read = first
  while read < window
    let later_read = read + 1e-6
    meas tran now find v($line) at=$&read > /dev/null
    meas tran later find v($line) at=$&later_read > /dev/null
    meas tran supply find v(vdd) at=$&later_read > /dev/null
    let scale = abs(later - from_supply_$line * supply)
    if abs(now - later) > 0.01 * scale
      let settled = read + 20e-9
    end
    let read = read + 20e-9
  end
  if settled > latest
    let latest = settled
  end
  let settle = 1e9 * (settled - release)
  echo "settle_{$line}_ns = $&settle"
end

let settle = 1e9 * (latest - release)
echo "settle_ns = $&settle"
.endc

.end
