* two copies of the whole circuit, +FS and -FS, released together; the deck that includes this
* sets release_start, where pd starts to fall, and plus_copy, the copy number in the sample file

.param period=40n step=160p release_end='release_start + 0.5n' minus_copy='plus_copy + 4'
.csparam plus_copy={plus_copy}
.csparam minus_copy={minus_copy}

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}

* one clock, edges from 20 ns on, 0.5 ns ramps
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})

vpd pdsrc 0 pwl(0 {vdd} {release_start} {vdd} {release_end} 0)

* +fs and -fs dc inputs
vinhp inhp 0 0.625
vinhn inhn 0 0.375

* one copy for each sign: clock, release and inputs each through 50 ohm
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

xplus pdsrc clksrc inhp inhn refsupply vdd outp_plus outn_plus valid_plus copy
xminus pdsrc clksrc inhn inhp refsupply vdd outp_minus outn_minus valid_minus copy

.save v(vdd) v(pdsrc) v(outp_plus) v(outn_plus) v(valid_plus) v(outp_minus) v(outn_minus) v(valid_minus)
* boosted and bootstrapped nodes of both copies, for the stress and junction figures
+ v(xplus.inp) v(xplus.inn) v(xplus.xdut.phi2b) v(xplus.xdut.xsampler.ap) v(xplus.xdut.xsampler.an) v(xplus.xdut.xclkgen.boost2_top) v(xplus.xdut.xclkgen.boost2_gate) v(xplus.xdut.xclkgen.boost2_foot)
+ v(xplus.xdut.xsampler.gatep) v(xplus.xdut.xsampler.topp) v(xplus.xdut.xsampler.bottomp) v(xplus.xdut.xsampler.passp) v(xplus.xdut.xsampler.stackp) v(xplus.xdut.xsampler.gaten) v(xplus.xdut.xsampler.topn) v(xplus.xdut.xsampler.bottomn) v(xplus.xdut.xsampler.passn) v(xplus.xdut.xsampler.stackn)
+ v(xminus.inp) v(xminus.inn) v(xminus.xdut.phi2b) v(xminus.xdut.xsampler.ap) v(xminus.xdut.xsampler.an) v(xminus.xdut.xclkgen.boost2_top) v(xminus.xdut.xclkgen.boost2_gate) v(xminus.xdut.xclkgen.boost2_foot)
+ v(xminus.xdut.xsampler.gatep) v(xminus.xdut.xsampler.topp) v(xminus.xdut.xsampler.bottomp) v(xminus.xdut.xsampler.passp) v(xminus.xdut.xsampler.stackp) v(xminus.xdut.xsampler.gaten) v(xminus.xdut.xsampler.topn) v(xminus.xdut.xsampler.bottomn) v(xminus.xdut.xsampler.passn) v(xminus.xdut.xsampler.stackn)
.tran {step} 421n

* samples are read 0.2 ns before each rising edge, where a consumer latches outp, outn and
* sample_valid together; steady state is the last sample of the run
.control
run
define larger(a, b) (a + b + abs(a - b)) / 2
let half = mean(v(vdd)) / 2
let first_edge = 20e-9
let last_read = 420e-9 - 0.2e-9
meas tran released when v(pdsrc)=half fall=1

shell rm -f wake_samples.txt
let wake = 0
let consumer_wake = 0
let unsettled = 0

foreach side plus minus
  let copy = {$side}_copy
  let vout = v(outp_$side) - v(outn_$side)
  meas tran steady find vout at=$&last_read > /dev/null

  * first read after release, then every later sample: settled_from is the edge after
  * the last sample more than 1 mV off, accepted the first edge with the flag high
  let read = first_edge + 40e-9 * ceil((released - first_edge) / 40e-9) - 0.2e-9
  let settled_from = read + 0.2e-9
  let accepted = 0
  while read <= last_read
    meas tran held find vout at=$&read > /dev/null
    meas tran flag find v(valid_$side) at=$&read > /dev/null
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
    echo "$&copy $&since $&miss" >> wake_samples.txt
    let read = read + 40e-9
  end

  let delay = 1e9 * (settled_from - released)
  let wake = larger(wake, delay)
  if accepted = 0
    echo "wake: copy $&copy never raised sample_valid"
    let consumer_wake = 1e6
  else
    let delay = 1e9 * (accepted - released)
    let consumer_wake = larger(consumer_wake, delay)
  end
end

* largest terminal voltage of a boosted switch or booster device, and largest forward bias of a
* p+ region over its n-well, over both copies' wake-up; the same pairs as the function bench
let stress = 0
let plate = -1
let bootstrap = -1
let driver = -1
foreach side plus minus
  let phi2b = v(x{$side}.xdut.phi2b)
  let top2 = v(x{$side}.xdut.xclkgen.boost2_top)
  let gate2 = v(x{$side}.xdut.xclkgen.boost2_gate)
  let foot2 = v(x{$side}.xdut.xclkgen.boost2_foot)
  let stress = larger(stress, vecmax(abs(phi2b - v(outp_$side))))
  let stress = larger(stress, vecmax(abs(phi2b - v(outn_$side))))
  let stress = larger(stress, vecmax(abs(phi2b - v(x{$side}.xdut.xsampler.ap))))
  let stress = larger(stress, vecmax(abs(phi2b - v(x{$side}.xdut.xsampler.an))))
  let stress = larger(stress, vecmax(abs(top2 - gate2)))
  let stress = larger(stress, vecmax(abs(phi2b - gate2)))
  let stress = larger(stress, vecmax(abs(top2 - phi2b)))
  let stress = larger(stress, vecmax(abs(top2 - v(vdd))))
  let stress = larger(stress, vecmax(abs(phi2b - v(vdd))))
  let stress = larger(stress, vecmax(abs(phi2b - foot2)))
  let plate = larger(plate, vecmax(v(vdd) - top2))
  let plate = larger(plate, vecmax(phi2b - top2))
  let driver = larger(driver, vecmax(gate2 - v(vdd)))
  foreach leg p n
    let gate = v(x{$side}.xdut.xsampler.gate{$leg})
    let top = v(x{$side}.xdut.xsampler.top{$leg})
    let bottom = v(x{$side}.xdut.xsampler.bottom{$leg})
    let pass = v(x{$side}.xdut.xsampler.pass{$leg})
    let stress = larger(stress, vecmax(abs(gate - v(x{$side}.in{$leg}))))
    let stress = larger(stress, vecmax(abs(gate - v(x{$side}.xdut.xsampler.a{$leg}))))
    let stress = larger(stress, vecmax(abs(gate - bottom)))
    let stress = larger(stress, vecmax(abs(gate - top)))
    let stress = larger(stress, vecmax(abs(gate - v(vdd))))
    let stress = larger(stress, vecmax(abs(gate - v(x{$side}.xdut.xsampler.stack{$leg}))))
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
