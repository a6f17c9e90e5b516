wake: full-scale dc input, power-down released just after a rising edge, mid-period and just before an edge

.include spice/turret_track.spice

.param period=40n

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref1 refsupply iref1 10u
iiref2 refsupply iref2 10u
iiref3 refsupply iref3 10u

* one clock, three releases, each through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk1 clksrc clk1 50
rclk2 clksrc clk2 50
rclk3 clksrc clk3 50
vpd1 pdsrc1 0 pwl(0 {vdd} 61n {vdd} 61.5n 0)
vpd2 pdsrc2 0 pwl(0 {vdd} 80n {vdd} 80.5n 0)
vpd3 pdsrc3 0 pwl(0 {vdd} 99.5n {vdd} 100n 0)
rpd1 pdsrc1 pd1 50
rpd2 pdsrc2 pd2 50
rpd3 pdsrc3 pd3 50

* +fs dc input, one source pair through 50 ohm per copy
vinp insrcp 0 0.625
vinn insrcn 0 0.375
rinp1 insrcp inp1 50
rinn1 insrcn inn1 50
rinp2 insrcp inp2 50
rinn2 insrcn inn2 50
rinp3 insrcp inp3 50
rinn3 insrcn inn3 50

xdut1 vdd 0 inp1 inn1 outp1 outn1 clk1 pd1 iref1 valid1 turret_track
xdut2 vdd 0 inp2 inn2 outp2 outn2 clk2 pd2 iref2 valid2 turret_track
xdut3 vdd 0 inp3 inn3 outp3 outn3 clk3 pd3 iref3 valid3 turret_track
cloadp1 outp1 0 0.5p
cloadn1 outn1 0 0.5p
cloadp2 outp2 0 0.5p
cloadn2 outn2 0 0.5p
cloadp3 outp3 0 0.5p
cloadn3 outn3 0 0.5p

.save v(vdd)
+ v(inp1) v(inn1) v(outp1) v(outn1) v(valid1) v(xdut1.phi1b) v(xdut1.phi2b) v(xdut1.xsampler.ap) v(xdut1.xsampler.an)
+ v(xdut1.xclkgen.boost1_top) v(xdut1.xclkgen.boost1_gate) v(xdut1.xclkgen.boost1_foot)
+ v(xdut1.xclkgen.boost2_top) v(xdut1.xclkgen.boost2_gate) v(xdut1.xclkgen.boost2_foot)
+ v(inp2) v(inn2) v(outp2) v(outn2) v(valid2) v(xdut2.phi1b) v(xdut2.phi2b) v(xdut2.xsampler.ap) v(xdut2.xsampler.an)
+ v(xdut2.xclkgen.boost1_top) v(xdut2.xclkgen.boost1_gate) v(xdut2.xclkgen.boost1_foot)
+ v(xdut2.xclkgen.boost2_top) v(xdut2.xclkgen.boost2_gate) v(xdut2.xclkgen.boost2_foot)
+ v(inp3) v(inn3) v(outp3) v(outn3) v(valid3) v(xdut3.phi1b) v(xdut3.phi2b) v(xdut3.xsampler.ap) v(xdut3.xsampler.an)
+ v(xdut3.xclkgen.boost1_top) v(xdut3.xclkgen.boost1_gate) v(xdut3.xclkgen.boost1_foot)
+ v(xdut3.xclkgen.boost2_top) v(xdut3.xclkgen.boost2_gate) v(xdut3.xclkgen.boost2_foot)
.tran 20p 621n

* sample_valid marks the first good sample, so count every later sample that is more than 1 mV off
.control
run
let half = mean(v(vdd)) / 2
compose release values 61e-9 80e-9 99.5e-9
shell rm -f wake_samples.txt
let wake = 0
let unsettled = 0
let stress = 0

foreach dut 1 2 3
  let index = $dut - 1
  let released = release[index]
  let vout = v(outp$dut) - v(outn$dut)
  meas tran steady find vout at=619.8e-9
  meas tran valid_time when v(valid$dut)=half rise=1
  let edge = 20e-9 + 40e-9 * floor((valid_time - 20e-9) / 40e-9)
  let delay = 1e9 * (edge - released)
  if delay > wake
    let wake = delay
  end

  * every sample from release on, counted from the one that raises sample_valid
  let read = 20e-9 + 40e-9 * ceil((released - 20e-9) / 40e-9) - 0.2e-9
  while read < 620e-9
    meas tran held find vout at=$&read
    if read >= edge - 1e-9
      if abs(held - steady) > 1e-3
        let unsettled = unsettled + 1
      end
    end
    let since = 1e9 * (read + 0.2e-9 - released)
    let miss = 1000 * (held - steady)
    echo "$dut $&since $&miss" >> wake_samples.txt
    let read = read + 40e-9
  end

  * largest terminal voltage of a boosted switch or booster device
  let across = vecmax(abs(v(xdut{$dut}.phi1b) - v(inp$dut)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi1b) - v(inn$dut)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi1b) - v(xdut{$dut}.xsampler.ap)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi1b) - v(xdut{$dut}.xsampler.an)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi2b) - v(outp$dut)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi2b) - v(outn$dut)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi2b) - v(xdut{$dut}.xsampler.ap)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi2b) - v(xdut{$dut}.xsampler.an)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.xclkgen.boost1_top) - v(xdut{$dut}.xclkgen.boost1_gate)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi1b) - v(xdut{$dut}.xclkgen.boost1_gate)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.xclkgen.boost1_top) - v(xdut{$dut}.phi1b)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.xclkgen.boost1_top) - v(vdd)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi1b) - v(vdd)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi1b) - v(xdut{$dut}.xclkgen.boost1_foot)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.xclkgen.boost2_top) - v(xdut{$dut}.xclkgen.boost2_gate)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi2b) - v(xdut{$dut}.xclkgen.boost2_gate)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.xclkgen.boost2_top) - v(xdut{$dut}.phi2b)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.xclkgen.boost2_top) - v(vdd)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi2b) - v(vdd)))
  let stress = (stress + across + abs(stress - across)) / 2
  let across = vecmax(abs(v(xdut{$dut}.phi2b) - v(xdut{$dut}.xclkgen.boost2_foot)))
  let stress = (stress + across + abs(stress - across)) / 2
end

echo "wake_ns = $&wake"
echo "valid_unsettled = $&unsettled"
echo "stress_v = $&stress"
.endc

.end
