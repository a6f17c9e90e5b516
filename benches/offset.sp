offset: held differential output at zero input, the first sample that sample_valid qualifies

.include spice/turret_track.spice

.param period=40n step=80p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock and release through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdsrc pd 50

vinp insrcp 0 0.5
vinn insrcn 0 0.5
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.save v(outp) v(outn) v(sample_valid) v(vdd)
.tran {step} 141n

.control
run
let half = mean(v(vdd)) / 2
let vout = v(outp) - v(outn)
meas tran valid_time when v(sample_valid)=half rise=1
let read = 20e-9 + 40e-9 * ceil((valid_time - 20e-9) / 40e-9) - 0.2e-9
meas tran held find vout at=$&read
let offset = 1000 * held
echo "offset_mv = $&offset"
.endc

.end
