settle: full-scale steps, holds at 280 ns and 460 ns stretched to four times

.include spice/turret_track.spice

.param step=80p

* supplies and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* clock with two 80 ns holds, through 50 ohm
vclk clksrc 0 pwl(0n 0 20n 0 20.5n {vdd} 40n {vdd} 40.5n 0 60n 0 60.5n {vdd} 80n {vdd} 80.5n 0
+ 100n 0 100.5n {vdd} 120n {vdd} 120.5n 0 140n 0 140.5n {vdd} 160n {vdd} 160.5n 0
+ 180n 0 180.5n {vdd} 200n {vdd} 200.5n 0 220n 0 220.5n {vdd} 240n {vdd} 240.5n 0
+ 260n 0 260.5n {vdd} 280n {vdd} 280.5n 0 360n 0 360.5n {vdd} 380n {vdd} 380.5n 0
+ 400n 0 400.5n {vdd} 420n {vdd} 420.5n 0 440n 0 440.5n {vdd} 460n {vdd} 460.5n 0
+ 540n 0 540.5n {vdd} 560n {vdd} 560.5n 0 580n 0 580.5n {vdd})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdsrc pd 50

* input steps between -fs and +fs in the middle of every hold, +fs at 280 ns and -fs at 460 ns
vinp insrcp 0 pwl(0n 0.375 10n 0.375 10.5n 0.625 50n 0.625 50.5n 0.375 90n 0.375 90.5n 0.625
+ 130n 0.625 130.5n 0.375 170n 0.375 170.5n 0.625 210n 0.625 210.5n 0.375 250n 0.375 250.5n 0.625
+ 290n 0.625 290.5n 0.375 390n 0.375 390.5n 0.625 430n 0.625 430.5n 0.375 470n 0.375 470.5n 0.625
+ 570n 0.625 570.5n 0.375)
vinn insrcn 0 pwl(0n 0.625 10n 0.625 10.5n 0.375 50n 0.375 50.5n 0.625 90n 0.625 90.5n 0.375
+ 130n 0.375 130.5n 0.625 170n 0.625 170.5n 0.375 210n 0.375 210.5n 0.625 250n 0.625 250.5n 0.375
+ 290n 0.375 290.5n 0.625 390n 0.625 390.5n 0.375 430n 0.375 430.5n 0.625 470n 0.625 470.5n 0.375
+ 570n 0.375 570.5n 0.625)
rinp insrcp inp 50
rinn insrcn inn 50

xdut vdd 0 inp inn outp outn clk pd iref sample_valid turret_track
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.save v(outp) v(outn)
.tran {step} 541n

* each stretched hold read at its normal end and at its stretched end
.meas tran high_normal find par('v(outp)-v(outn)') at=299.8n
.meas tran high_long find par('v(outp)-v(outn)') at=359.8n
.meas tran low_normal find par('v(outp)-v(outn)') at=479.8n
.meas tran low_long find par('v(outp)-v(outn)') at=539.8n
.meas tran error_high_mv param='1000*abs(high_normal-high_long)'
.meas tran error_low_mv param='1000*abs(low_normal-low_long)'
.meas tran error_mv param='max(error_high_mv,error_low_mv)'

.end
