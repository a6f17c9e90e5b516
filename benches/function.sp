function: whole track-and-hold from power-down release, one period of a full-scale sine at fs/16

.include spice/turret_track.spice

.param period=40n fin='1/(16*period)' amplitude=0.125 vcm=0.5 step=160p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock and release through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdsrc pd 50

* full-scale sine, in phase on each side
vinp insrcp 0 sin({vcm} {amplitude} {fin})
vinn insrcn 0 sin({vcm} {-amplitude} {fin})
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.save v(inp) v(inn) v(outp) v(outn) v(sample_valid) v(vdd)
+ v(xdut.phi1a) v(xdut.phi2b) v(xdut.xsampler.ap) v(xdut.xsampler.an)
+ v(xdut.xclkgen.boost2_top) v(xdut.xclkgen.boost2_gate) v(xdut.xclkgen.boost2_foot)
+ v(xdut.xsampler.gatep) v(xdut.xsampler.topp) v(xdut.xsampler.bottomp) v(xdut.xsampler.passp)
+ v(xdut.xsampler.stackp)
+ v(xdut.xsampler.gaten) v(xdut.xsampler.topn) v(xdut.xsampler.bottomn) v(xdut.xsampler.passn)
+ v(xdut.xsampler.stackn)
.tran {step} 781n

.control
run
define larger(a, b) (a + b + abs(a - b)) / 2
let half = mean(v(vdd)) / 2
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* sample_valid rises at a falling edge of clk
meas tran valid_time when v(sample_valid)=half rise=1
* a consumer latching on the rising edge first sees the flag high at the next rising edge
let edge = 20e-9 + 40e-9 * floor((valid_time - 20e-9) / 40e-9) + 40e-9

let worst = 0
let k = 0
while k < 16
  let read = edge + k * 40e-9 - 0.2e-9
  let window = read - 25e-9
  meas tran sampled when v(xdut.phi1a)=half fall=1 td=$&window
  meas tran held find vout at=$&read
  meas tran applied find vin at=$&sampled
  let miss = abs(held - applied)
  if miss > worst
    let worst = miss
  end
  let k = k + 1
end
let error = 1000 * worst

* largest terminal voltage of a boosted switch or booster device
let stress = 0
let stress = larger(stress, vecmax(abs(v(xdut.phi2b) - v(outp))))
let stress = larger(stress, vecmax(abs(v(xdut.phi2b) - v(outn))))
let stress = larger(stress, vecmax(abs(v(xdut.phi2b) - v(xdut.xsampler.ap))))
let stress = larger(stress, vecmax(abs(v(xdut.phi2b) - v(xdut.xsampler.an))))
let stress = larger(stress, vecmax(abs(v(xdut.xclkgen.boost2_top) - v(xdut.xclkgen.boost2_gate))))
let stress = larger(stress, vecmax(abs(v(xdut.phi2b) - v(xdut.xclkgen.boost2_gate))))
let stress = larger(stress, vecmax(abs(v(xdut.xclkgen.boost2_top) - v(xdut.phi2b))))
let stress = larger(stress, vecmax(abs(v(xdut.xclkgen.boost2_top) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xdut.phi2b) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xdut.phi2b) - v(xdut.xclkgen.boost2_foot))))

* input-switch bootstraps, every device pair that can see the boosted gate or top plate
foreach side p n
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.gate{$side}) - v(in{$side}))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.gate{$side}) - v(xdut.xsampler.a{$side}))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.gate{$side}) - v(xdut.xsampler.bottom{$side}))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.gate{$side}) - v(xdut.xsampler.top{$side}))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.gate{$side}) - v(vdd))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.gate{$side}) - v(xdut.xsampler.stack{$side}))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.gate{$side}) - v(xdut.xsampler.pass{$side}))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.top{$side}) - v(vdd))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.top{$side}) - v(xdut.xsampler.pass{$side}))))
  let stress = larger(stress, vecmax(abs(v(xdut.xsampler.pass{$side}) - v(xdut.xsampler.bottom{$side}))))
end

* forward bias of the p+ regions over their n-wells, positive when forward
* the phi2b booster's pass and precharge devices sit in the plate's well
let plate = vecmax(v(vdd) - v(xdut.xclkgen.boost2_top))
let plate = larger(plate, vecmax(v(xdut.phi2b) - v(xdut.xclkgen.boost2_top)))
let driver = vecmax(v(xdut.xclkgen.boost2_gate) - v(vdd))

* each bootstrap's pass and precharge devices sit in its top plate's well
let bootstrap = vecmax(v(vdd) - v(xdut.xsampler.topp))
foreach side p n
  let bootstrap = larger(bootstrap, vecmax(v(vdd) - v(xdut.xsampler.top{$side})))
  let bootstrap = larger(bootstrap, vecmax(v(xdut.xsampler.gate{$side}) - v(xdut.xsampler.top{$side})))
  let driver = larger(driver, vecmax(v(xdut.xsampler.pass{$side}) - v(vdd)))
end
let junction = larger(larger(plate, bootstrap), driver)

echo "error_mv = $&error"
echo "stress_v = $&stress"
echo "junction_v = $&junction"
echo "junction_phi2b_plate_v = $&plate"
echo "junction_bootstrap_plate_v = $&bootstrap"
echo "junction_vdd_well_v = $&driver"
.endc

.end
