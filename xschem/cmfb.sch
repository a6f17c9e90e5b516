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
T {sensing capacitors} 40 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -780 0 0 {name=Ccp model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 100 -810 0 1 {name=l1 lab=vcmfb}
C {devices/lab_pin.sym} 100 -750 0 1 {name=l2 lab=outp}
T {100 fF, bottom plate on the output} 40 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -780 0 0 {name=Ccn model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 400 -810 0 1 {name=l3 lab=vcmfb}
C {devices/lab_pin.sym} 400 -750 0 1 {name=l4 lab=outn}
T {100 fF, bottom plate on the output} 340 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -780 0 0 {name=Cwc model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 -810 0 1 {name=l5 lab=vcmfb}
C {devices/lab_pin.sym} 700 -750 0 1 {name=l6 lab=vss}
T {vcmfb wiring to the cm sink gates} 640 -735 0 0 0.2 0.2 {}
T {set a: charged on phi1, shared on phi2} 40 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -560 0 0 {name=Crap model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 100 -590 0 1 {name=l7 lab=tap}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l8 lab=bap}
T {50 fF} 40 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 -360 0 0 {name=Cbap model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 -390 0 1 {name=l9 lab=bap}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l10 lab=vss}
T {bottom plate} 40 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=Msoap l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l11 lab=bap}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l12 lab=phi2}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l14 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 340 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -560 0 0 {name=Msfap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l15 lab=tap}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l16 lab=phi2}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l17 lab=vcmfb}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l18 lab=vss}
T {near minimum to keep charge off vcmfb} 640 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -560 0 0 {name=Msmap l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l19 lab=bap}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l20 lab=phi1}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l21 lab=vocm}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l22 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 940 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -560 0 0 {name=Msrap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l23 lab=tap}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l24 lab=phi1}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l25 lab=vcmref}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l26 lab=vss}
T {near minimum, low charge on the top plate} 1240 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -360 0 0 {name=Mimap l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l27 lab=bap}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l28 lab=cm_init}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l29 lab=vocm}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l30 lab=vss}
T {preset to vocm} 940 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -360 0 0 {name=Mirap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l31 lab=tap}
C {devices/lab_pin.sym} 1280 -360 0 0 {name=l32 lab=cm_init}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l33 lab=vcmref}
C {devices/lab_pin.sym} 1320 -360 0 1 {name=l34 lab=vss}
T {preset to vcmref} 1240 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -560 0 0 {name=Cran model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 1600 -590 0 1 {name=l35 lab=tan}
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l36 lab=ban}
T {50 fF} 1540 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -360 0 0 {name=Cban model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -390 0 1 {name=l37 lab=ban}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -560 0 0 {name=Msoan l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l39 lab=ban}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l40 lab=phi2}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=l42 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 1840 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -560 0 0 {name=Msfan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l43 lab=tan}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l44 lab=phi2}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l45 lab=vcmfb}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l46 lab=vss}
T {near minimum to keep charge off vcmfb} 2140 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -560 0 0 {name=Msman l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -590 0 1 {name=l47 lab=ban}
C {devices/lab_pin.sym} 2480 -560 0 0 {name=l48 lab=phi1}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=l49 lab=vocm}
C {devices/lab_pin.sym} 2520 -560 0 1 {name=l50 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 2440 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -560 0 0 {name=Msran l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -590 0 1 {name=l51 lab=tan}
C {devices/lab_pin.sym} 2780 -560 0 0 {name=l52 lab=phi1}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l53 lab=vcmref}
C {devices/lab_pin.sym} 2820 -560 0 1 {name=l54 lab=vss}
T {near minimum, low charge on the top plate} 2740 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -360 0 0 {name=Miman l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -390 0 1 {name=l55 lab=ban}
C {devices/lab_pin.sym} 2480 -360 0 0 {name=l56 lab=cm_init}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l57 lab=vocm}
C {devices/lab_pin.sym} 2520 -360 0 1 {name=l58 lab=vss}
T {preset to vocm} 2440 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -360 0 0 {name=Miran l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -390 0 1 {name=l59 lab=tan}
C {devices/lab_pin.sym} 2780 -360 0 0 {name=l60 lab=cm_init}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l61 lab=vcmref}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l62 lab=vss}
T {preset to vcmref} 2740 -315 0 0 0.2 0.2 {}
T {set b: charged on phi2, shared on phi1} 40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -40 0 0 {name=Crbp model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l63 lab=tbp}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l64 lab=bbp}
T {50 fF} 40 5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 160 0 0 {name=Cbbp model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 130 0 1 {name=l65 lab=bbp}
C {devices/lab_pin.sym} 100 190 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=Msobp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l67 lab=bbp}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l68 lab=phi1}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l70 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 340 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=Msfbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l71 lab=tbp}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l72 lab=phi1}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l73 lab=vcmfb}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l74 lab=vss}
T {near minimum to keep charge off vcmfb} 640 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=Msmbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l75 lab=bbp}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l76 lab=phi2}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l77 lab=vocm}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l78 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 940 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -40 0 0 {name=Msrbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l79 lab=tbp}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l80 lab=phi2}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l81 lab=vcmref}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l82 lab=vss}
T {near minimum, low charge on the top plate} 1240 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=Mimbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l83 lab=bbp}
C {devices/lab_pin.sym} 980 160 0 0 {name=l84 lab=cm_init}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l85 lab=vocm}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l86 lab=vss}
T {preset to vocm} 940 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=Mirbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l87 lab=tbp}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l88 lab=cm_init}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l89 lab=vcmref}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l90 lab=vss}
T {preset to vcmref} 1240 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -40 0 0 {name=Crbn model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l91 lab=tbn}
C {devices/lab_pin.sym} 1600 -10 0 1 {name=l92 lab=bbn}
T {50 fF} 1540 5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 160 0 0 {name=Cbbn model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l93 lab=bbn}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -40 0 0 {name=Msobn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l95 lab=bbn}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l96 lab=phi1}
C {devices/lab_pin.sym} 1920 -10 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l98 lab=vss}
T {output side, under 2 ns with 50 fF at 0.6 V and ss_cold} 1840 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -40 0 0 {name=Msfbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l99 lab=tbn}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l100 lab=phi1}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l101 lab=vcmfb}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l102 lab=vss}
T {near minimum to keep charge off vcmfb} 2140 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -40 0 0 {name=Msmbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l103 lab=bbn}
C {devices/lab_pin.sym} 2480 -40 0 0 {name=l104 lab=phi2}
C {devices/lab_pin.sym} 2520 -10 0 1 {name=l105 lab=vocm}
C {devices/lab_pin.sym} 2520 -40 0 1 {name=l106 lab=vss}
T {vocm at 0.5 V, 1 um is fast enough} 2440 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -40 0 0 {name=Msrbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l107 lab=tbn}
C {devices/lab_pin.sym} 2780 -40 0 0 {name=l108 lab=phi2}
C {devices/lab_pin.sym} 2820 -10 0 1 {name=l109 lab=vcmref}
C {devices/lab_pin.sym} 2820 -40 0 1 {name=l110 lab=vss}
T {near minimum, low charge on the top plate} 2740 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 160 0 0 {name=Mimbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l111 lab=bbn}
C {devices/lab_pin.sym} 2480 160 0 0 {name=l112 lab=cm_init}
C {devices/lab_pin.sym} 2520 190 0 1 {name=l113 lab=vocm}
C {devices/lab_pin.sym} 2520 160 0 1 {name=l114 lab=vss}
T {preset to vocm} 2440 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=Mirbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l115 lab=tbn}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l116 lab=cm_init}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l117 lab=vcmref}
C {devices/lab_pin.sym} 2820 160 0 1 {name=l118 lab=vss}
T {preset to vcmref} 2740 205 0 0 0.2 0.2 {}
T {preset of the sensing capacitors} 40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=Mip l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l119 lab=outp}
C {devices/lab_pin.sym} 80 620 0 0 {name=l120 lab=cm_init}
C {devices/lab_pin.sym} 120 650 0 1 {name=l121 lab=vocm}
C {devices/lab_pin.sym} 120 620 0 1 {name=l122 lab=vss}
T {holds the output at vocm while cm_init is high} 40 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 590 0 1 {name=l123 lab=outn}
C {devices/lab_pin.sym} 380 620 0 0 {name=l124 lab=cm_init}
C {devices/lab_pin.sym} 420 650 0 1 {name=l125 lab=vocm}
C {devices/lab_pin.sym} 420 620 0 1 {name=l126 lab=vss}
T {holds the output at vocm while cm_init is high} 340 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=Mif l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 590 0 1 {name=l127 lab=vcmfb}
C {devices/lab_pin.sym} 680 620 0 0 {name=l128 lab=cm_init}
C {devices/lab_pin.sym} 720 650 0 1 {name=l129 lab=vcmref}
C {devices/lab_pin.sym} 720 620 0 1 {name=l130 lab=vss}
T {sets vcmfb to vcmref, opens once at the end of cm_init} 640 665 0 0 0.2 0.2 {}
T {vdd is not used by the switches, which are all nmos on vdd-level phases} 40 760 0 0 0.2 0.2 {}
