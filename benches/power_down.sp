power_down: supply current with pd high and the clock stopped low

.include spice/turret_track.spice

.param step=1n

* the reference has its own supply, so it stays out of the figure
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

vclk clksrc 0 0
rclk clksrc clk 50
vpd pdsrc 0 {vdd}
rpd pdsrc pd 50

vinp insrcp 0 0.5
vinn insrcn 0 0.5
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* taken from a transient, because a failed operating point would pass silently
.save i(vdd)
.tran {step} 2u
.meas tran idd_ua avg par('-1e6*i(vdd)') from=1u to=2u

.end
