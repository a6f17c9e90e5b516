* amp, extracted by Magic
.subckt amp in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.6p pd=3.2u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 out in vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.6p pd=3.2u as=0.4p ps=2.8u w=2u l=0.5u pre_layout=0
X5 out vss cap_cmim l=5u w=5u
X6 out in vss vss sg13_lv_nmos ad=0.6p pd=3.2u as=0 ps=0 w=2u l=0.13u pre_layout=0
C1 out vss 1.5e-15
.ends amp
