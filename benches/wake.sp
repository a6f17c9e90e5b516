wake: full-scale dc input of either sign, power-down released at four phases of the clock

.include spice/turret_track.spice

.param period=40n step=80p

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
.tran {step} 421n

* samples are read 0.2 ns before each rising edge, where a consumer latches outp, outn and
* sample_valid together; steady state is the last sample of the run
.control
run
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
  let wake = (wake + delay + abs(wake - delay)) / 2
  if accepted = 0
    echo "wake: copy $dut never raised sample_valid"
    let consumer_wake = 1e6
  else
    let delay = 1e9 * (accepted - released)
    let consumer_wake = (consumer_wake + delay + abs(consumer_wake - delay)) / 2
  end
end

echo "wake_ns = $&wake"
echo "consumer_wake_ns = $&consumer_wake"
echo "valid_unsettled = $&unsettled"
.endc

.end
