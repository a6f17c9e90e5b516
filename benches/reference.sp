reference: plain top-plate single nmos switch

* five copies at inputs across and beyond the full scale
.param wsw=10u lsw=0.13u chld=1p step=10p
.param cox='3.9*8.854e-12/(2.2404e-9*sg13g2_lv_nmos_toxo)'
* overlap capacitance per width from the model's lov and toxov, 0.45 fF/um at tt
.param cov='3.9*8.854e-12*2.9423e-8/(2.2404e-9*sg13g2_lv_nmos_toxovo)'
* the overlap term is the gate's swing below Vin + Vtn, after the channel is gone, shared
* between the overlap capacitance and the hold capacitor
* threshold current into each drain source, which reads negative
.param ith='-1e-7*wsw/lsw'

vdd vdd 0 {vdd}
vclk clksrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rclk clksrc gate 50

.subckt refcell vin gate hold vss
xsw hold gate vin vss sg13_lv_nmos w={wsw} l={lsw} ng=1
* 16 units as in the track-and-hold, 1 pF
xc1 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc2 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc3 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc4 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc5 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc6 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc7 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc8 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc9 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc10 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc11 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc12 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc13 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc14 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc15 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
xc16 hold vss cap_cmim w=6.4e-6 l=6.4e-6 mm_ok=1
.ends

vin1 src1 0 0.3
rin1 src1 in1 50
xref1 in1 gate hold1 0 refcell
vin2 src2 0 0.4
rin2 src2 in2 50
xref2 in2 gate hold2 0 refcell
vin3 src3 0 0.5
rin3 src3 in3 50
xref3 in3 gate hold3 0 refcell
vin4 src4 0 0.6
rin4 src4 in4 50
xref4 in4 gate hold4 0 refcell
vin5 src5 0 0.7
rin5 src5 in5 50
xref5 in5 gate hold5 0 refcell

* threshold at each input level, 100 nA x W/L at 50 mV drain-source, on a slow gate ramp
vgt gt 0 pwl(0 0 40n 0 1u 1.4)
vd1 d1 0 0.35
xt1 d1 gt st1 0 sg13_lv_nmos w={wsw} l={lsw} ng=1
vs1 st1 0 0.3
vd2 d2 0 0.45
xt2 d2 gt st2 0 sg13_lv_nmos w={wsw} l={lsw} ng=1
vs2 st2 0 0.4
vd3 d3 0 0.55
xt3 d3 gt st3 0 sg13_lv_nmos w={wsw} l={lsw} ng=1
vs3 st3 0 0.5
vd4 d4 0 0.65
xt4 d4 gt st4 0 sg13_lv_nmos w={wsw} l={lsw} ng=1
vs4 st4 0 0.6
vd5 d5 0 0.75
xt5 d5 gt st5 0 sg13_lv_nmos w={wsw} l={lsw} ng=1
vs5 st5 0 0.7

.options method=gear reltol=1e-4
.tran {step} 1u

.meas tran held1 avg v(hold1) from=35n to=40n
.meas tran vtn1 find par('v(gt)-0.3') when i(vd1)=ith
.meas tran held2 avg v(hold2) from=35n to=40n
.meas tran vtn2 find par('v(gt)-0.4') when i(vd2)=ith
.meas tran held3 avg v(hold3) from=35n to=40n
.meas tran vtn3 find par('v(gt)-0.5') when i(vd3)=ith
.meas tran held4 avg v(hold4) from=35n to=40n
.meas tran vtn4 find par('v(gt)-0.6') when i(vd4)=ith
.meas tran held5 avg v(hold5) from=35n to=40n
.meas tran vtn5 find par('v(gt)-0.7') when i(vd5)=ith

.meas tran pedestal_300mv_mv param='1000*(held1-0.3)'
.meas tran formula_300mv_mv param='-1000*cox*wsw*lsw*(vdd-vtn1-0.3)/(2*chld)'
.meas tran overlap_300mv_mv param='-1000*cov*wsw*(0.3+vtn1)/(chld+cov*wsw)'
.meas tran pedestal_400mv_mv param='1000*(held2-0.4)'
.meas tran formula_400mv_mv param='-1000*cox*wsw*lsw*(vdd-vtn2-0.4)/(2*chld)'
.meas tran overlap_400mv_mv param='-1000*cov*wsw*(0.4+vtn2)/(chld+cov*wsw)'
.meas tran pedestal_mv param='1000*(held3-0.5)'
.meas tran formula_mv param='-1000*cox*wsw*lsw*(vdd-vtn3-0.5)/(2*chld)'
.meas tran overlap_mv param='-1000*cov*wsw*(0.5+vtn3)/(chld+cov*wsw)'
.meas tran pedestal_600mv_mv param='1000*(held4-0.6)'
.meas tran formula_600mv_mv param='-1000*cox*wsw*lsw*(vdd-vtn4-0.6)/(2*chld)'
.meas tran overlap_600mv_mv param='-1000*cov*wsw*(0.6+vtn4)/(chld+cov*wsw)'
.meas tran pedestal_700mv_mv param='1000*(held5-0.7)'
.meas tran formula_700mv_mv param='-1000*cox*wsw*lsw*(vdd-vtn5-0.7)/(2*chld)'
.meas tran overlap_700mv_mv param='-1000*cov*wsw*(0.7+vtn5)/(chld+cov*wsw)'

.end
