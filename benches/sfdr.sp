sfdr: 64 coherent samples of a full-scale sine of an odd number of cycles, 29 by default

.include spice/turret_track.spice

.param period=40n cycles=29 fin='cycles/(64*period)' amplitude=0.125 vcm=0.5 step=40p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock and release through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdsrc pd 50

vinp insrcp 0 sin({vcm} {amplitude} {fin})
vinn insrcn 0 sin({vcm} {-amplitude} {fin})
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.save v(outp) v(outn) v(sample_valid) v(vdd)
.tran {step} 2.71u

* the record starts at the first sample a consumer accepts
.control
run
let half = mean(v(vdd)) / 2
let vout = v(outp) - v(outn)
meas tran valid_time when v(sample_valid)=half rise=1
* sample_valid rises at a falling edge, and a consumer first sees it at the next rising edge
let edge = 20e-9 + 40e-9 * floor((valid_time - 20e-9) / 40e-9) + 40e-9

shell rm -f samples.txt
let k = 0
while k < 64
  let read = edge + k * 40e-9 - 0.2e-9
  meas tran held find vout at=$&read
  echo "$&k $&held" >> samples.txt
  let k = k + 1
end
.endc

.end
