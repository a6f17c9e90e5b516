pedestal: held output less input at dc inputs of -fs, 0 and +fs

.include spice/turret_track.spice

.param period=40n vcm=0.5 step=160p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock and release through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdsrc pd 50

* -fs, 0 and +fs, each for three samples, stepped in the middle of a hold
vinp insrcp 0 pwl(0 {vcm-0.125} 250n {vcm-0.125} 250.5n {vcm} 370n {vcm} 370.5n {vcm+0.125})
vinn insrcn 0 pwl(0 {vcm+0.125} 250n {vcm+0.125} 250.5n {vcm} 370n {vcm} 370.5n {vcm-0.125})
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* thresholds of the bottom-plate switch at vsum and of the input switch at +fs, on a slow gate ramp
* threshold currents are 100 nA x W/L, read negative at the drain sources
vramp ramp 0 pwl(0 0 510n 1.4)
vbottomdrain bottomdrain 0 0.25
vbottomsource bottomsource 0 0.2
xbottom bottomdrain ramp bottomsource 0 sg13_lv_nmos w=10u l=0.13u ng=2
vinputdrain inputdrain 0 {vcm+0.175}
vinputsource inputsource 0 {vcm+0.125}
xinput inputdrain ramp inputsource 0 sg13_lv_nmos w=20u l=0.13u ng=4

.save v(inp) v(inn) v(outp) v(outn) v(ramp) v(inputsource) i(vbottomdrain) i(vinputdrain)
+ v(xdut.phi1a) v(xdut.xsampler.gatep)
.tran {step} 510n

.control
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let bottom_gate = v(ramp) - 0.2
let input_gate = v(ramp) - v(inputsource)
meas tran vtn_bottom find bottom_gate when i(vbottomdrain)=-7.6923e-6
meas tran vtn_input find input_gate when i(vinputdrain)=-15.385e-6

* each input is read just before the falling edge that samples it
meas tran low_held find vout at=259.8n
meas tran low_input find vin at=239.8n
meas tran zero_held find vout at=379.8n
meas tran zero_input find vin at=359.8n
meas tran high_held find vout at=499.8n
meas tran high_input find vin at=479.8n
let low = 1000 * (low_held - low_input)
let zero = 1000 * (zero_held - zero_input)
let high = 1000 * (high_held - high_input)
let largest = low
let smallest = low
if zero > largest
  let largest = zero
end
if high > largest
  let largest = high
end
if zero < smallest
  let smallest = zero
end
if high < smallest
  let smallest = high
end
let spread = largest - smallest

* turn-off crossings of the +fs sample, taken at 480 ns
let bottom_level = 0.2 + vtn_bottom
let input_level = mean(v(inputsource)) + vtn_input
meas tran bottom_off when v(xdut.phi1a)=$&bottom_level fall=1 td=470n
meas tran input_off when v(xdut.xsampler.gatep)=$&input_level fall=1 td=470n
let advance = 1e9 * (input_off - bottom_off)

echo "pedestal_low_mv = $&low"
echo "pedestal_zero_mv = $&zero"
echo "pedestal_high_mv = $&high"
echo "spread_mv = $&spread"
echo "advance_ns = $&advance"
.endc

.end
