active: supply current at 25 MS/s with a full-scale input near nyquist

.include spice/turret_track.spice

.param period=40n fin='29/(64*period)' amplitude=0.125 vcm=0.5 step=80p

* the reference has its own supply, so it stays out of the figure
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

* six whole periods once sample_valid is up, clock generator and sequencer included
.save i(vdd)
.tran {step} 421n
.meas tran idd_ma avg par('-1e3*i(vdd)') from=180n to=420n

.end
