v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1100 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 40 -1070 0 0 {name=p2 lab=outn}
C {devices/opin.sym} 40 -1040 0 0 {name=p3 lab=vcmfb}
C {devices/ipin.sym} 40 -1010 0 0 {name=p4 lab=vocm}
C {devices/ipin.sym} 240 -1100 0 0 {name=p5 lab=vcmref}
C {devices/ipin.sym} 240 -1070 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} 240 -1040 0 0 {name=p7 lab=phi2}
C {devices/ipin.sym} 240 -1010 0 0 {name=p8 lab=cm_init}
C {devices/iopin.sym} 440 -1100 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 440 -1070 0 0 {name=p10 lab=vss}
T {sensing capacitors} 60 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 -780 0 0 {name=Ccp model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 150 -810 0 1 {name=l1 lab=vcmfb}
C {devices/lab_pin.sym} 150 -750 0 1 {name=l2 lab=outp}
T {100 fF, bottom plate on the output} 90 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -780 0 0 {name=Ccn model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 600 -810 0 1 {name=l3 lab=vcmfb}
C {devices/lab_pin.sym} 600 -750 0 1 {name=l4 lab=outn}
T {100 fF, bottom plate on the output} 540 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 -780 0 0 {name=Cwc model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1050 -810 0 1 {name=l5 lab=vcmfb}
C {devices/lab_pin.sym} 1050 -750 0 1 {name=l6 lab=vss}
T {vcmfb wiring to the cm sink gates} 990 -735 0 0 0.2 0.2 {}
T {set a: charged on phi1, shared on phi2} 60 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 -560 0 0 {name=Crap model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 150 -590 0 1 {name=l7 lab=tap}
C {devices/lab_pin.sym} 150 -530 0 1 {name=l8 lab=bap}
T {50 fF} 90 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 -360 0 0 {name=Cbap model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 150 -390 0 1 {name=l9 lab=bap}
C {devices/lab_pin.sym} 150 -330 0 1 {name=l10 lab=vss}
T {bottom plate} 90 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -560 0 0 {name=Msoap l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l11 lab=bap}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l12 lab=phi2}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l14 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 540 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -560 0 0 {name=Msfap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -590 0 1 {name=l15 lab=tap}
C {devices/lab_pin.sym} 1030 -560 0 0 {name=l16 lab=phi2}
C {devices/lab_pin.sym} 1070 -530 0 1 {name=l17 lab=vcmfb}
C {devices/lab_pin.sym} 1070 -560 0 1 {name=l18 lab=vss}
T {near minimum to keep charge off vcmfb} 990 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -560 0 0 {name=Msmap l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l19 lab=bap}
C {devices/lab_pin.sym} 1480 -560 0 0 {name=l20 lab=phi1}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l21 lab=vocm}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l22 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 1440 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -560 0 0 {name=Msrap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -590 0 1 {name=l23 lab=tap}
C {devices/lab_pin.sym} 1930 -560 0 0 {name=l24 lab=phi1}
C {devices/lab_pin.sym} 1970 -530 0 1 {name=l25 lab=vcmref}
C {devices/lab_pin.sym} 1970 -560 0 1 {name=l26 lab=vss}
T {near minimum, low charge on the top plate} 1890 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -360 0 0 {name=Mimap l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l27 lab=bap}
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l28 lab=cm_init}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l29 lab=vocm}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l30 lab=vss}
T {preset to vocm} 1440 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -360 0 0 {name=Mirap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -390 0 1 {name=l31 lab=tap}
C {devices/lab_pin.sym} 1930 -360 0 0 {name=l32 lab=cm_init}
C {devices/lab_pin.sym} 1970 -330 0 1 {name=l33 lab=vcmref}
C {devices/lab_pin.sym} 1970 -360 0 1 {name=l34 lab=vss}
T {preset to vcmref} 1890 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -560 0 0 {name=Cran model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2400 -590 0 1 {name=l35 lab=tan}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l36 lab=ban}
T {50 fF} 2340 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -360 0 0 {name=Cban model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -390 0 1 {name=l37 lab=ban}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -560 0 0 {name=Msoan l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 -590 0 1 {name=l39 lab=ban}
C {devices/lab_pin.sym} 2830 -560 0 0 {name=l40 lab=phi2}
C {devices/lab_pin.sym} 2870 -530 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 2870 -560 0 1 {name=l42 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 2790 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -560 0 0 {name=Msfan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -590 0 1 {name=l43 lab=tan}
C {devices/lab_pin.sym} 3280 -560 0 0 {name=l44 lab=phi2}
C {devices/lab_pin.sym} 3320 -530 0 1 {name=l45 lab=vcmfb}
C {devices/lab_pin.sym} 3320 -560 0 1 {name=l46 lab=vss}
T {near minimum to keep charge off vcmfb} 3240 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -560 0 0 {name=Msman l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 -590 0 1 {name=l47 lab=ban}
C {devices/lab_pin.sym} 3730 -560 0 0 {name=l48 lab=phi1}
C {devices/lab_pin.sym} 3770 -530 0 1 {name=l49 lab=vocm}
C {devices/lab_pin.sym} 3770 -560 0 1 {name=l50 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 3690 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -560 0 0 {name=Msran l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -590 0 1 {name=l51 lab=tan}
C {devices/lab_pin.sym} 4180 -560 0 0 {name=l52 lab=phi1}
C {devices/lab_pin.sym} 4220 -530 0 1 {name=l53 lab=vcmref}
C {devices/lab_pin.sym} 4220 -560 0 1 {name=l54 lab=vss}
T {near minimum, low charge on the top plate} 4140 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -360 0 0 {name=Miman l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 -390 0 1 {name=l55 lab=ban}
C {devices/lab_pin.sym} 3730 -360 0 0 {name=l56 lab=cm_init}
C {devices/lab_pin.sym} 3770 -330 0 1 {name=l57 lab=vocm}
C {devices/lab_pin.sym} 3770 -360 0 1 {name=l58 lab=vss}
T {preset to vocm} 3690 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -360 0 0 {name=Miran l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -390 0 1 {name=l59 lab=tan}
C {devices/lab_pin.sym} 4180 -360 0 0 {name=l60 lab=cm_init}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l61 lab=vcmref}
C {devices/lab_pin.sym} 4220 -360 0 1 {name=l62 lab=vss}
T {preset to vcmref} 4140 -315 0 0 0.2 0.2 {}
T {set b: charged on phi2, shared on phi1} 60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 -40 0 0 {name=Crbp model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 150 -70 0 1 {name=l63 lab=tbp}
C {devices/lab_pin.sym} 150 -10 0 1 {name=l64 lab=bbp}
T {50 fF} 90 5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 160 0 0 {name=Cbbp model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 150 130 0 1 {name=l65 lab=bbp}
C {devices/lab_pin.sym} 150 190 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=Msobp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l67 lab=bbp}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l68 lab=phi1}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l70 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 540 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -40 0 0 {name=Msfbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -70 0 1 {name=l71 lab=tbp}
C {devices/lab_pin.sym} 1030 -40 0 0 {name=l72 lab=phi1}
C {devices/lab_pin.sym} 1070 -10 0 1 {name=l73 lab=vcmfb}
C {devices/lab_pin.sym} 1070 -40 0 1 {name=l74 lab=vss}
T {near minimum to keep charge off vcmfb} 990 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -40 0 0 {name=Msmbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l75 lab=bbp}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l76 lab=phi2}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l77 lab=vocm}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l78 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 1440 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -40 0 0 {name=Msrbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -70 0 1 {name=l79 lab=tbp}
C {devices/lab_pin.sym} 1930 -40 0 0 {name=l80 lab=phi2}
C {devices/lab_pin.sym} 1970 -10 0 1 {name=l81 lab=vcmref}
C {devices/lab_pin.sym} 1970 -40 0 1 {name=l82 lab=vss}
T {near minimum, low charge on the top plate} 1890 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=Mimbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l83 lab=bbp}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l84 lab=cm_init}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l85 lab=vocm}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l86 lab=vss}
T {preset to vocm} 1440 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 160 0 0 {name=Mirbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 130 0 1 {name=l87 lab=tbp}
C {devices/lab_pin.sym} 1930 160 0 0 {name=l88 lab=cm_init}
C {devices/lab_pin.sym} 1970 190 0 1 {name=l89 lab=vcmref}
C {devices/lab_pin.sym} 1970 160 0 1 {name=l90 lab=vss}
T {preset to vcmref} 1890 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -40 0 0 {name=Crbn model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2400 -70 0 1 {name=l91 lab=tbn}
C {devices/lab_pin.sym} 2400 -10 0 1 {name=l92 lab=bbn}
T {50 fF} 2340 5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 160 0 0 {name=Cbbn model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l93 lab=bbn}
C {devices/lab_pin.sym} 2400 190 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -40 0 0 {name=Msobn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 -70 0 1 {name=l95 lab=bbn}
C {devices/lab_pin.sym} 2830 -40 0 0 {name=l96 lab=phi1}
C {devices/lab_pin.sym} 2870 -10 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} 2870 -40 0 1 {name=l98 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 2790 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -40 0 0 {name=Msfbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l99 lab=tbn}
C {devices/lab_pin.sym} 3280 -40 0 0 {name=l100 lab=phi1}
C {devices/lab_pin.sym} 3320 -10 0 1 {name=l101 lab=vcmfb}
C {devices/lab_pin.sym} 3320 -40 0 1 {name=l102 lab=vss}
T {near minimum to keep charge off vcmfb} 3240 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -40 0 0 {name=Msmbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 -70 0 1 {name=l103 lab=bbn}
C {devices/lab_pin.sym} 3730 -40 0 0 {name=l104 lab=phi2}
C {devices/lab_pin.sym} 3770 -10 0 1 {name=l105 lab=vocm}
C {devices/lab_pin.sym} 3770 -40 0 1 {name=l106 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 3690 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -40 0 0 {name=Msrbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -70 0 1 {name=l107 lab=tbn}
C {devices/lab_pin.sym} 4180 -40 0 0 {name=l108 lab=phi2}
C {devices/lab_pin.sym} 4220 -10 0 1 {name=l109 lab=vcmref}
C {devices/lab_pin.sym} 4220 -40 0 1 {name=l110 lab=vss}
T {near minimum, low charge on the top plate} 4140 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 160 0 0 {name=Mimbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 130 0 1 {name=l111 lab=bbn}
C {devices/lab_pin.sym} 3730 160 0 0 {name=l112 lab=cm_init}
C {devices/lab_pin.sym} 3770 190 0 1 {name=l113 lab=vocm}
C {devices/lab_pin.sym} 3770 160 0 1 {name=l114 lab=vss}
T {preset to vocm} 3690 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 160 0 0 {name=Mirbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l115 lab=tbn}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l116 lab=cm_init}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l117 lab=vcmref}
C {devices/lab_pin.sym} 4220 160 0 1 {name=l118 lab=vss}
T {preset to vcmref} 4140 205 0 0 0.2 0.2 {}
T {preset of the sensing capacitors} 60 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 620 0 0 {name=Mip l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 590 0 1 {name=l119 lab=outp}
C {devices/lab_pin.sym} 130 620 0 0 {name=l120 lab=cm_init}
C {devices/lab_pin.sym} 170 650 0 1 {name=l121 lab=vocm}
C {devices/lab_pin.sym} 170 620 0 1 {name=l122 lab=vss}
T {holds the output at vocm while cm_init is high} 90 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 590 0 1 {name=l123 lab=outn}
C {devices/lab_pin.sym} 580 620 0 0 {name=l124 lab=cm_init}
C {devices/lab_pin.sym} 620 650 0 1 {name=l125 lab=vocm}
C {devices/lab_pin.sym} 620 620 0 1 {name=l126 lab=vss}
T {holds the output at vocm while cm_init is high} 540 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 620 0 0 {name=Mif l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 590 0 1 {name=l127 lab=vcmfb}
C {devices/lab_pin.sym} 1030 620 0 0 {name=l128 lab=cm_init}
C {devices/lab_pin.sym} 1070 650 0 1 {name=l129 lab=vcmref}
C {devices/lab_pin.sym} 1070 620 0 1 {name=l130 lab=vss}
T {sets vcmfb to vcmref, opens once at the end of cm_init} 990 665 0 0 0.2 0.2 {}
T {vdd is not used by the switches, which are all nmos on vdd-level phases} 60 760 0 0 0.2 0.2 {}
