v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -1070 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 40 -1040 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 -1010 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 240 -1100 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} 240 -1070 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} 240 -1040 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} 240 -1010 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} 440 -1100 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} 440 -1070 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 440 -1040 0 0 {name=p11 lab=vss}
T {input pair and tail} 60 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -780 0 0 {name=Mtail l=1u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -750 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 130 -780 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 170 -810 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 170 -780 0 1 {name=l4 lab=vdd}
T {200 uA, 12 um fingers at the density of the branch sources} 90 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -600 0 0 {name=Minp l=0.3u w=68u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -570 0 1 {name=l5 lab=foldn}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 170 -630 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 170 -600 0 1 {name=l8 lab=vdd}
T {20.4 um2 for offset, about 1.5 mS at 100 uA} 90 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=Minn l=0.3u w=68u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l9 lab=foldp}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l12 lab=vdd}
T {20.4 um2 for offset, about 1.5 mS at 100 uA} 540 -555 0 0 0.2 0.2 {}
T {pmos branch sources and cascodes} 1050 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -780 0 0 {name=Msrcp l=1u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -750 0 1 {name=l13 lab=srcp}
C {devices/lab_pin.sym} 1120 -780 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1160 -810 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1160 -780 0 1 {name=l16 lab=vdd}
T {100 uA at low density, long for output resistance} 1080 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 -780 0 0 {name=Msrcn l=1u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1610 -750 0 1 {name=l17 lab=srcn}
C {devices/lab_pin.sym} 1570 -780 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1610 -810 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1610 -780 0 1 {name=l20 lab=vdd}
T {100 uA at low density, long for output resistance} 1530 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -600 0 0 {name=Mpcp l=0.5u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l23 lab=srcp}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l24 lab=vdd}
T {wide for a low vsd at the top of the swing, 180 um for gain at ss_hot} 1080 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 -600 0 0 {name=Mpcn l=0.5u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1610 -570 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 1570 -600 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 1610 -630 0 1 {name=l27 lab=srcn}
C {devices/lab_pin.sym} 1610 -600 0 1 {name=l28 lab=vdd}
T {wide for a low vsd at the top of the swing, 180 um for gain at ss_hot} 1530 -555 0 0 0.2 0.2 {}
T {boosted nmos cascodes} 1050 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -380 0 0 {name=Mncp l=0.3u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l30 lab=gbp}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l31 lab=foldp}
C {devices/lab_pin.sym} 1160 -380 0 1 {name=l32 lab=vss}
T {wide so its gate, the booster output, stays low} 1080 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 -380 0 0 {name=Mncn l=0.3u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1610 -410 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1570 -380 0 0 {name=l34 lab=gbn}
C {devices/lab_pin.sym} 1610 -350 0 1 {name=l35 lab=foldn}
C {devices/lab_pin.sym} 1610 -380 0 1 {name=l36 lab=vss}
T {wide so its gate, the booster output, stays low} 1530 -335 0 0 0.2 0.2 {}
T {sinks} 1050 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -160 0 0 {name=Mskp l=1.25u w=90u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -190 0 1 {name=l37 lab=foldp}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1160 -160 0 1 {name=l40 lab=vss}
T {fixed 150 uA, with the cm sink 150 um2 for offset} 1080 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 -160 0 0 {name=Mskn l=1.25u w=90u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1610 -190 0 1 {name=l41 lab=foldn}
C {devices/lab_pin.sym} 1570 -160 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1610 -130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1610 -160 0 1 {name=l44 lab=vss}
T {fixed 150 uA, with the cm sink 150 um2 for offset} 1530 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 20 0 0 {name=Mcmp l=1.25u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l45 lab=foldp}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l46 lab=vcmfb}
C {devices/lab_pin.sym} 1160 50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1160 20 0 1 {name=l48 lab=vss}
T {cm share of 50 uA at the sink density, so vcmref = vbn} 1080 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 20 0 0 {name=Mcmn l=1.25u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1610 -10 0 1 {name=l49 lab=foldn}
C {devices/lab_pin.sym} 1570 20 0 0 {name=l50 lab=vcmfb}
C {devices/lab_pin.sym} 1610 50 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1610 20 0 1 {name=l52 lab=vss}
T {cm share of 50 uA at the sink density, so vcmref = vbn} 1530 65 0 0 0.2 0.2 {}
T {fold reference} 60 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -380 0 0 {name=Mrh l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -350 0 1 {name=l53 lab=rd}
C {devices/lab_pin.sym} 130 -380 0 0 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 170 -410 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 170 -380 0 1 {name=l56 lab=vdd}
T {opens in power-down (vbpc high) so the long sink below never sees vdd} 90 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=Mrf l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 1 {name=l57 lab=rd}
C {devices/lab_pin.sym} 130 -200 0 0 {name=l58 lab=vbnc}
C {devices/lab_pin.sym} 170 -170 0 1 {name=l59 lab=ref}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l60 lab=vss}
T {cascode finger density, its source is the fold reference} 90 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -20 0 0 {name=Mrs l=1.25u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l61 lab=ref}
C {devices/lab_pin.sym} 130 -20 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 170 10 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 170 -20 0 1 {name=l64 lab=vss}
T {one sink finger, 25 uA} 90 25 0 0 0.2 0.2 {}
T {booster p} 2010 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -780 0 0 {name=Matp l=1u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -750 0 1 {name=l65 lab=atp}
C {devices/lab_pin.sym} 2080 -780 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 2120 -810 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2120 -780 0 1 {name=l68 lab=vdd}
T {25 uA tail, three source fingers} 2040 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=Madp l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l69 lab=adp}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l70 lab=ref}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l71 lab=atp}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l72 lab=vdd}
T {weak inversion for gain, small gate load on the fold node} 2040 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -600 0 0 {name=Maop l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 -570 0 1 {name=l73 lab=gbp}
C {devices/lab_pin.sym} 2530 -600 0 0 {name=l74 lab=foldp}
C {devices/lab_pin.sym} 2570 -630 0 1 {name=l75 lab=atp}
C {devices/lab_pin.sym} 2570 -600 0 1 {name=l76 lab=vdd}
T {weak inversion for gain, small gate load on the fold node} 2490 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -380 0 0 {name=Mmdp l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l77 lab=adp}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l78 lab=adp}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l80 lab=vss}
T {long mirror for booster gain} 2040 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -380 0 0 {name=Mmop l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 -410 0 1 {name=l81 lab=gbp}
C {devices/lab_pin.sym} 2530 -380 0 0 {name=l82 lab=adp}
C {devices/lab_pin.sym} 2570 -350 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2570 -380 0 1 {name=l84 lab=vss}
T {long mirror for booster gain} 2490 -335 0 0 0.2 0.2 {}
T {booster n} 2910 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -780 0 0 {name=Matn l=1u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -750 0 1 {name=l85 lab=atn}
C {devices/lab_pin.sym} 2980 -780 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 3020 -810 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 3020 -780 0 1 {name=l88 lab=vdd}
T {25 uA tail, three source fingers} 2940 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=Madn l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l89 lab=adn}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l90 lab=ref}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l91 lab=atn}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l92 lab=vdd}
T {weak inversion for gain, small gate load on the fold node} 2940 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -600 0 0 {name=Maon l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 -570 0 1 {name=l93 lab=gbn}
C {devices/lab_pin.sym} 3430 -600 0 0 {name=l94 lab=foldn}
C {devices/lab_pin.sym} 3470 -630 0 1 {name=l95 lab=atn}
C {devices/lab_pin.sym} 3470 -600 0 1 {name=l96 lab=vdd}
T {weak inversion for gain, small gate load on the fold node} 3390 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -380 0 0 {name=Mmdn l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -410 0 1 {name=l97 lab=adn}
C {devices/lab_pin.sym} 2980 -380 0 0 {name=l98 lab=adn}
C {devices/lab_pin.sym} 3020 -350 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3020 -380 0 1 {name=l100 lab=vss}
T {long mirror for booster gain} 2940 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -380 0 0 {name=Mmon l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 -410 0 1 {name=l101 lab=gbn}
C {devices/lab_pin.sym} 3430 -380 0 0 {name=l102 lab=adn}
C {devices/lab_pin.sym} 3470 -350 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3470 -380 0 1 {name=l104 lab=vss}
T {long mirror for booster gain} 3390 -335 0 0 0.2 0.2 {}
T {compensation and wire loads} 2100 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2190 -160 0 0 {name=Ccop model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2190 -190 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 2190 -130 0 1 {name=l106 lab=vss}
T {0.2 pF sets the hold-loop margin near 70 deg} 2130 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2640 -160 0 0 {name=Ccon model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2640 -190 0 1 {name=l107 lab=outn}
C {devices/lab_pin.sym} 2640 -130 0 1 {name=l108 lab=vss}
T {0.2 pF sets the hold-loop margin near 70 deg} 2580 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2190 20 0 0 {name=Cwfp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2190 -10 0 1 {name=l109 lab=foldp}
C {devices/lab_pin.sym} 2190 50 0 1 {name=l110 lab=vss}
T {fold node, pair, sink and cascode drains} 2130 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 20 0 0 {name=Cwfn model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2640 -10 0 1 {name=l111 lab=foldn}
C {devices/lab_pin.sym} 2640 50 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3090 20 0 0 {name=Cwop model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 3090 -10 0 1 {name=l113 lab=outp}
C {devices/lab_pin.sym} 3090 50 0 1 {name=l114 lab=vss}
T {output wiring to sampler and cmfb} 3030 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3540 20 0 0 {name=Cwon model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 3540 -10 0 1 {name=l115 lab=outn}
C {devices/lab_pin.sym} 3540 50 0 1 {name=l116 lab=vss}
T {the fold node is held at ref by the boosters, which replace vbnc on the cascode gates} 60 160 0 0 0.2 0.2 {}
