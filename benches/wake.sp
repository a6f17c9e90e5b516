wake: full-scale dc input of either sign, power-down released at four phases of the clock

.include spice/turret_track.spice

.param period=40n step=160p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}

* one clock, edges from 20 ns on, 0.5 ns ramps
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})

* releases through 50 ohm, pd at half swing at 21.25 ns (1 ns after an edge), 40.25 ns (mid-period),
* 59.75 ns (0.5 ns before an edge) and 100.05 ns (0.2 ns before an edge)
vpda pdsrca 0 pwl(0 {vdd} 21n {vdd} 21.5n 0)
vpdb pdsrcb 0 pwl(0 {vdd} 40n {vdd} 40.5n 0)
vpdc pdsrcc 0 pwl(0 {vdd} 59.5n {vdd} 60n 0)
vpdd pdsrcd 0 pwl(0 {vdd} 99.8n {vdd} 100.3n 0)

* +fs and -fs dc inputs
vinhp inhp 0 0.625
vinhn inhn 0 0.375

* one copy for each phase and sign: clock, release and inputs each through 50 ohm
.subckt copy pdsrc clksrc inhp inhn refsupply vdd outp outn valid
rclk clksrc clk 50
rpd pdsrc pd 50
rinp inhp inp 50
rinn inhn inn 50
iiref refsupply iref 10u
xdut vdd 0 inp inn outp outn clk pd iref valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.ends

x1 pdsrca clksrc inhp inhn refsupply vdd outp1 outn1 valid1 copy
x2 pdsrcb clksrc inhp inhn refsupply vdd outp2 outn2 valid2 copy
x3 pdsrcc clksrc inhp inhn refsupply vdd outp3 outn3 valid3 copy
x4 pdsrcd clksrc inhp inhn refsupply vdd outp4 outn4 valid4 copy
x5 pdsrca clksrc inhn inhp refsupply vdd outp5 outn5 valid5 copy
x6 pdsrcb clksrc inhn inhp refsupply vdd outp6 outn6 valid6 copy
x7 pdsrcc clksrc inhn inhp refsupply vdd outp7 outn7 valid7 copy
x8 pdsrcd clksrc inhn inhp refsupply vdd outp8 outn8 valid8 copy

.save v(vdd) v(pdsrca) v(pdsrcb) v(pdsrcc) v(pdsrcd)
+ v(outp1) v(outn1) v(valid1) v(outp2) v(outn2) v(valid2) v(outp3) v(outn3) v(valid3)
+ v(outp4) v(outn4) v(valid4) v(outp5) v(outn5) v(valid5) v(outp6) v(outn6) v(valid6)
+ v(outp7) v(outn7) v(valid7) v(outp8) v(outn8) v(valid8)
* boosted and bootstrapped nodes of every copy, for the stress and junction figures
+ v(x1.inp) v(x1.inn) v(x1.xdut.phi2b) v(x1.xdut.xsampler.ap) v(x1.xdut.xsampler.an) v(x1.xdut.xclkgen.boost2_top) v(x1.xdut.xclkgen.boost2_gate) v(x1.xdut.xclkgen.boost2_foot)
+ v(x1.xdut.xsampler.gatep) v(x1.xdut.xsampler.topp) v(x1.xdut.xsampler.bottomp) v(x1.xdut.xsampler.passp) v(x1.xdut.xsampler.stackp) v(x1.xdut.xsampler.gaten) v(x1.xdut.xsampler.topn) v(x1.xdut.xsampler.bottomn) v(x1.xdut.xsampler.passn) v(x1.xdut.xsampler.stackn)
+ v(x2.inp) v(x2.inn) v(x2.xdut.phi2b) v(x2.xdut.xsampler.ap) v(x2.xdut.xsampler.an) v(x2.xdut.xclkgen.boost2_top) v(x2.xdut.xclkgen.boost2_gate) v(x2.xdut.xclkgen.boost2_foot)
+ v(x2.xdut.xsampler.gatep) v(x2.xdut.xsampler.topp) v(x2.xdut.xsampler.bottomp) v(x2.xdut.xsampler.passp) v(x2.xdut.xsampler.stackp) v(x2.xdut.xsampler.gaten) v(x2.xdut.xsampler.topn) v(x2.xdut.xsampler.bottomn) v(x2.xdut.xsampler.passn) v(x2.xdut.xsampler.stackn)
+ v(x3.inp) v(x3.inn) v(x3.xdut.phi2b) v(x3.xdut.xsampler.ap) v(x3.xdut.xsampler.an) v(x3.xdut.xclkgen.boost2_top) v(x3.xdut.xclkgen.boost2_gate) v(x3.xdut.xclkgen.boost2_foot)
+ v(x3.xdut.xsampler.gatep) v(x3.xdut.xsampler.topp) v(x3.xdut.xsampler.bottomp) v(x3.xdut.xsampler.passp) v(x3.xdut.xsampler.stackp) v(x3.xdut.xsampler.gaten) v(x3.xdut.xsampler.topn) v(x3.xdut.xsampler.bottomn) v(x3.xdut.xsampler.passn) v(x3.xdut.xsampler.stackn)
+ v(x4.inp) v(x4.inn) v(x4.xdut.phi2b) v(x4.xdut.xsampler.ap) v(x4.xdut.xsampler.an) v(x4.xdut.xclkgen.boost2_top) v(x4.xdut.xclkgen.boost2_gate) v(x4.xdut.xclkgen.boost2_foot)
+ v(x4.xdut.xsampler.gatep) v(x4.xdut.xsampler.topp) v(x4.xdut.xsampler.bottomp) v(x4.xdut.xsampler.passp) v(x4.xdut.xsampler.stackp) v(x4.xdut.xsampler.gaten) v(x4.xdut.xsampler.topn) v(x4.xdut.xsampler.bottomn) v(x4.xdut.xsampler.passn) v(x4.xdut.xsampler.stackn)
+ v(x5.inp) v(x5.inn) v(x5.xdut.phi2b) v(x5.xdut.xsampler.ap) v(x5.xdut.xsampler.an) v(x5.xdut.xclkgen.boost2_top) v(x5.xdut.xclkgen.boost2_gate) v(x5.xdut.xclkgen.boost2_foot)
+ v(x5.xdut.xsampler.gatep) v(x5.xdut.xsampler.topp) v(x5.xdut.xsampler.bottomp) v(x5.xdut.xsampler.passp) v(x5.xdut.xsampler.stackp) v(x5.xdut.xsampler.gaten) v(x5.xdut.xsampler.topn) v(x5.xdut.xsampler.bottomn) v(x5.xdut.xsampler.passn) v(x5.xdut.xsampler.stackn)
+ v(x6.inp) v(x6.inn) v(x6.xdut.phi2b) v(x6.xdut.xsampler.ap) v(x6.xdut.xsampler.an) v(x6.xdut.xclkgen.boost2_top) v(x6.xdut.xclkgen.boost2_gate) v(x6.xdut.xclkgen.boost2_foot)
+ v(x6.xdut.xsampler.gatep) v(x6.xdut.xsampler.topp) v(x6.xdut.xsampler.bottomp) v(x6.xdut.xsampler.passp) v(x6.xdut.xsampler.stackp) v(x6.xdut.xsampler.gaten) v(x6.xdut.xsampler.topn) v(x6.xdut.xsampler.bottomn) v(x6.xdut.xsampler.passn) v(x6.xdut.xsampler.stackn)
+ v(x7.inp) v(x7.inn) v(x7.xdut.phi2b) v(x7.xdut.xsampler.ap) v(x7.xdut.xsampler.an) v(x7.xdut.xclkgen.boost2_top) v(x7.xdut.xclkgen.boost2_gate) v(x7.xdut.xclkgen.boost2_foot)
+ v(x7.xdut.xsampler.gatep) v(x7.xdut.xsampler.topp) v(x7.xdut.xsampler.bottomp) v(x7.xdut.xsampler.passp) v(x7.xdut.xsampler.stackp) v(x7.xdut.xsampler.gaten) v(x7.xdut.xsampler.topn) v(x7.xdut.xsampler.bottomn) v(x7.xdut.xsampler.passn) v(x7.xdut.xsampler.stackn)
+ v(x8.inp) v(x8.inn) v(x8.xdut.phi2b) v(x8.xdut.xsampler.ap) v(x8.xdut.xsampler.an) v(x8.xdut.xclkgen.boost2_top) v(x8.xdut.xclkgen.boost2_gate) v(x8.xdut.xclkgen.boost2_foot)
+ v(x8.xdut.xsampler.gatep) v(x8.xdut.xsampler.topp) v(x8.xdut.xsampler.bottomp) v(x8.xdut.xsampler.passp) v(x8.xdut.xsampler.stackp) v(x8.xdut.xsampler.gaten) v(x8.xdut.xsampler.topn) v(x8.xdut.xsampler.bottomn) v(x8.xdut.xsampler.passn) v(x8.xdut.xsampler.stackn)
.tran {step} 421n

* samples are read 0.2 ns before each rising edge, where a consumer latches outp, outn and
* sample_valid together; steady state is the last sample of the run
.control
run
define larger(a, b) (a + b + abs(a - b)) / 2
let half = mean(v(vdd)) / 2
let first_edge = 20e-9
let last_read = 420e-9 - 0.2e-9
meas tran release_a when v(pdsrca)=half fall=1
meas tran release_b when v(pdsrcb)=half fall=1
meas tran release_c when v(pdsrcc)=half fall=1
meas tran release_d when v(pdsrcd)=half fall=1
compose release values $&release_a $&release_b $&release_c $&release_d

shell rm -f wake_samples.txt
let wake = 0
let consumer_wake = 0
let unsettled = 0

foreach dut 1 2 3 4 5 6 7 8
  let index = $dut - 1 - 4 * floor(($dut - 1) / 4)
  let released = release[index]
  let vout = v(outp$dut) - v(outn$dut)
  meas tran steady find vout at=$&last_read > /dev/null

  * first read after release, then every later sample: settled_from is the edge after
  * the last sample more than 1 mV off, accepted the first edge with the flag high
  let read = first_edge + 40e-9 * ceil((released - first_edge) / 40e-9) - 0.2e-9
  let settled_from = read + 0.2e-9
  let accepted = 0
  while read <= last_read
    meas tran held find vout at=$&read > /dev/null
    meas tran flag find v(valid$dut) at=$&read > /dev/null
    let edge = read + 0.2e-9
    let off = abs(held - steady) gt 1e-3
    if off
      let settled_from = edge + 40e-9
    end
    if flag > half
      if accepted = 0
        let accepted = edge
      end
      if off
        let unsettled = unsettled + 1
      end
    end
    let since = 1e9 * (edge - released)
    let miss = 1000 * (held - steady)
    echo "$dut $&since $&miss" >> wake_samples.txt
    let read = read + 40e-9
  end

  let delay = 1e9 * (settled_from - released)
  let wake = larger(wake, delay)
  if accepted = 0
    echo "wake: copy $dut never raised sample_valid"
    let consumer_wake = 1e6
  else
    let delay = 1e9 * (accepted - released)
    let consumer_wake = larger(consumer_wake, delay)
  end
end

* largest terminal voltage of a boosted switch or booster device, and largest forward bias of a
* p+ region over its n-well, over every copy's wake-up; the same pairs as the function bench
let stress = 0
let plate = -1
let bootstrap = -1
let driver = -1
foreach dut 1 2 3 4 5 6 7 8
  let phi2b = v(x{$dut}.xdut.phi2b)
  let top2 = v(x{$dut}.xdut.xclkgen.boost2_top)
  let gate2 = v(x{$dut}.xdut.xclkgen.boost2_gate)
  let foot2 = v(x{$dut}.xdut.xclkgen.boost2_foot)
  let stress = larger(stress, vecmax(abs(phi2b - v(outp$dut))))
  let stress = larger(stress, vecmax(abs(phi2b - v(outn$dut))))
  let stress = larger(stress, vecmax(abs(phi2b - v(x{$dut}.xdut.xsampler.ap))))
  let stress = larger(stress, vecmax(abs(phi2b - v(x{$dut}.xdut.xsampler.an))))
  let stress = larger(stress, vecmax(abs(top2 - gate2)))
  let stress = larger(stress, vecmax(abs(phi2b - gate2)))
  let stress = larger(stress, vecmax(abs(top2 - phi2b)))
  let stress = larger(stress, vecmax(abs(top2 - v(vdd))))
  let stress = larger(stress, vecmax(abs(phi2b - v(vdd))))
  let stress = larger(stress, vecmax(abs(phi2b - foot2)))
  let plate = larger(plate, vecmax(v(vdd) - top2))
  let plate = larger(plate, vecmax(phi2b - top2))
  let driver = larger(driver, vecmax(gate2 - v(vdd)))
  foreach side p n
    let gate = v(x{$dut}.xdut.xsampler.gate{$side})
    let top = v(x{$dut}.xdut.xsampler.top{$side})
    let bottom = v(x{$dut}.xdut.xsampler.bottom{$side})
    let pass = v(x{$dut}.xdut.xsampler.pass{$side})
    let stress = larger(stress, vecmax(abs(gate - v(x{$dut}.in{$side}))))
    let stress = larger(stress, vecmax(abs(gate - v(x{$dut}.xdut.xsampler.a{$side}))))
    let stress = larger(stress, vecmax(abs(gate - bottom)))
    let stress = larger(stress, vecmax(abs(gate - top)))
    let stress = larger(stress, vecmax(abs(gate - v(vdd))))
    let stress = larger(stress, vecmax(abs(gate - v(x{$dut}.xdut.xsampler.stack{$side}))))
    let stress = larger(stress, vecmax(abs(gate - pass)))
    let stress = larger(stress, vecmax(abs(top - v(vdd))))
    let stress = larger(stress, vecmax(abs(top - pass)))
    let stress = larger(stress, vecmax(abs(pass - bottom)))
    let bootstrap = larger(bootstrap, vecmax(v(vdd) - top))
    let bootstrap = larger(bootstrap, vecmax(gate - top))
    let driver = larger(driver, vecmax(pass - v(vdd)))
  end
end
let junction = larger(larger(plate, bootstrap), driver)

echo "wake_ns = $&wake"
echo "consumer_wake_ns = $&consumer_wake"
echo "valid_unsettled = $&unsettled"
echo "stress_v = $&stress"
echo "junction_v = $&junction"
echo "junction_phi2b_plate_v = $&plate"
echo "junction_bootstrap_plate_v = $&bootstrap"
echo "junction_vdd_well_v = $&driver"
.endc

.end
