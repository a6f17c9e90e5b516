sfdr: one part of 64 coherent samples of a full-scale sine of an odd number of cycles, 29 by default

.include spice/turret_track.spice

.param period=40n cycles=29 fin='cycles/(64*period)' amplitude=0.125 vcm=0.5 step=40p
.param part=0 count=64 warm=0

* the sine is advanced so that the first kept sample meets the input of sample part*count of the
* whole record, and the warm-up samples thrown away before it meet that record's own inputs
.param shift='(part*count - warm)*period' phase='360*fin*shift' stop='140n + (warm + count - 1)*period + 1n'
.csparam part={part}
.csparam count={count}
.csparam warm={warm}

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock and release through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdsrc pd 50

vinp insrcp 0 sin({vcm} {amplitude} {fin} 0 0 {phase})
vinn insrcn 0 sin({vcm} {-amplitude} {fin} 0 0 {phase})
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.save v(outp) v(outn) v(sample_valid) v(vdd)
.tran {step} {stop}

* the record starts at the first sample a consumer accepts, and its samples are written under their
* index in the whole record
.control
run
let half = mean(v(vdd)) / 2
let vout = v(outp) - v(outn)
meas tran valid_time when v(sample_valid)=half rise=1
* sample_valid rises at a falling edge, and a consumer first sees it at the next rising edge
let edge = 20e-9 + 40e-9 * floor((valid_time - 20e-9) / 40e-9) + 40e-9
let stop_time = time[length(time) - 1]
let last_read = edge + (warm + count - 1) * 40e-9 - 0.2e-9
if last_read > stop_time
  echo "sfdr: the run ends at $&stop_time s, before the last sample at $&last_read s"
  quit 1
end

shell rm -f part.txt
let first = part * count
let k = 0
while k < count
  let read = edge + (warm + k) * 40e-9 - 0.2e-9
  let index = first + k
  meas tran held find vout at=$&read
  echo "$&index $&held" >> part.txt
  let k = k + 1
end
.endc

.end
