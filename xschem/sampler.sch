v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input switches} 40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=Minp l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l1 lab=ap}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l2 lab=gatep}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l3 lab=inp}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l4 lab=vss}
T {gate from its own bootstrap, 20 um with vgs near vdd keeps tracking below -75 dBc at ss_cold} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Minn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l5 lab=an}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l6 lab=gaten}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l7 lab=inn}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l8 lab=vss}
T {bottom-plate switches} 340 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=Mbpp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l9 lab=sp}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l10 lab=phi1a}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l11 lab=vsum}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l12 lab=vss}
T {node at vsum = 0.2 V, 10 um gives about 130 ohm with the gate at vdd; wider only loads the summing node} 340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Mbpn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=sn}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=phi1a}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=vsum}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=vss}
T {flip switches} 640 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -440 0 0 {name=Mflp l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l18 lab=phi2b}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l19 lab=ap}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l20 lab=vss}
T {inside the hold loop, 16 um puts its pole with Cs near 2 GHz} 640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=Mfln l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l22 lab=phi2b}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l23 lab=an}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l24 lab=vss}
T {output reset} 940 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -440 0 0 {name=Mrst l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l26 lab=phi1}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l28 lab=vss}
T {shorts the outputs in track, 8 um clears 0.25 V in under 1 ns} 940 -520 0 0 0.2 0.2 {}
T {sampling capacitors} 40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -80 0 0 {name=Csp[15:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 100 -110 0 1 {name=l29 lab=sp}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l30 lab=ap}
T {16 units of 62.5 fF give Cs = 1.0 pF, top plate on the summing node} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -80 0 0 {name=Csn[15:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 400 -110 0 1 {name=l31 lab=sn}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l32 lab=an}
T {estimated parasitics} 640 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 -80 0 0 {name=Cbpp model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l33 lab=ap}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 -80 0 0 {name=Cbpn model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 780 -110 0 1 {name=l35 lab=an}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l36 lab=vss}
T {mim bottom plate on metal5, 16 x 58 um2 at 7.1 aF/um2 plus fringe and feed} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -80 0 0 {name=Cwsp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l37 lab=sp}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 -80 0 0 {name=Cwsn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l39 lab=sn}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l40 lab=vss}
T {summing-node wiring to the ota, about 60 um of metal2 and vias} 900 -150 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -720 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -690 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 40 -660 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} 40 -630 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} 240 -720 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} 240 -690 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 240 -660 0 0 {name=p7 lab=vsum}
C {devices/ipin.sym} 440 -720 0 0 {name=p8 lab=phi1}
C {devices/ipin.sym} 440 -690 0 0 {name=p9 lab=phi1a}
C {devices/ipin.sym} 440 -660 0 0 {name=p10 lab=phi1b}
C {devices/ipin.sym} 440 -630 0 0 {name=p11 lab=phi2b}
C {devices/iopin.sym} 640 -720 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} 640 -690 0 0 {name=p13 lab=vss}
T {bootstrap of the inp switch} 40 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1000 0 0 {name=Moffp_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l101 lab=offp}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l102 lab=phi1b}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l104 lab=vss}
T {local inverse of the late track phase, one per side so the two bootstraps see the same edge} 40 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -870 0 0 {name=Moffp_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -840 0 1 {name=l105 lab=offp}
C {devices/lab_pin.sym} 80 -870 0 0 {name=l106 lab=phi1b}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -1000 0 0 {name=Mbotp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -1030 0 1 {name=l109 lab=bottomp}
C {devices/lab_pin.sym} 340 -1000 0 0 {name=l110 lab=gatep}
C {devices/lab_pin.sym} 380 -970 0 1 {name=l111 lab=inp}
C {devices/lab_pin.sym} 380 -1000 0 1 {name=l112 lab=vss}
T {puts the input on the bottom plate in track, 3 um charges the plate and its 6 fF within 0.2 ns} 300 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -870 0 0 {name=Mgndp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -900 0 1 {name=l113 lab=bottomp}
C {devices/lab_pin.sym} 340 -870 0 0 {name=l114 lab=groundp}
C {devices/lab_pin.sym} 380 -840 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 380 -870 0 1 {name=l116 lab=vss}
T {grounds the bottom plate in hold, 2 um grounds it before the precharge device reconnects the top plate, released late so the plate never floats below ground while the gate charges from the top plate} 300 -825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1000 0 0 {name=Mprep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -970 0 1 {name=l117 lab=topp}
C {devices/lab_pin.sym} 600 -1000 0 0 {name=l118 lab=gatep}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 640 -1000 0 1 {name=l120 lab=topp}
T {recharges the top plate to vdd in hold within 2 ns. Its gate is the switch gate, so it is off in track, and its well is the top plate, so its drain never rises above the well} 560 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -870 0 0 {name=Mpassp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -840 0 1 {name=l121 lab=gatep}
C {devices/lab_pin.sym} 600 -870 0 0 {name=l122 lab=passp}
C {devices/lab_pin.sym} 640 -900 0 1 {name=l123 lab=topp}
C {devices/lab_pin.sym} 640 -870 0 1 {name=l124 lab=topp}
T {connects the top plate to the switch gate in track, well on the plate, 2 um charges the 45 fF gate node in about 0.1 ns} 560 -825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -1000 0 0 {name=Mstartp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -1030 0 1 {name=l125 lab=passp}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l126 lab=phi1b}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l127 lab=bottomp}
C {devices/lab_pin.sym} 900 -1000 0 1 {name=l128 lab=vss}
T {pulls the pass gate to the bottom plate, so the pass vgs is the stored vdd and never the boosted level} 820 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -870 0 0 {name=Mstopp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -840 0 1 {name=l129 lab=passp}
C {devices/lab_pin.sym} 860 -870 0 0 {name=l130 lab=phi1b}
C {devices/lab_pin.sym} 900 -900 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 900 -870 0 1 {name=l132 lab=vdd}
T {parks the pass gate at vdd in hold, 1 um opens the pass device within 0.1 ns} 820 -825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -1000 0 0 {name=Mcascp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1030 0 1 {name=l133 lab=gatep}
C {devices/lab_pin.sym} 1120 -1000 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1160 -970 0 1 {name=l135 lab=stackp}
C {devices/lab_pin.sym} 1160 -1000 0 1 {name=l136 lab=vss}
T {stacked pull-down of the switch gate, this device takes the boosted drain, 4 um discharges the gate in about 0.2 ns} 1080 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -870 0 0 {name=Mfootp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l137 lab=stackp}
C {devices/lab_pin.sym} 1120 -870 0 0 {name=l138 lab=offp}
C {devices/lab_pin.sym} 1160 -840 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1160 -870 0 1 {name=l140 lab=vss}
T {lower half of the pull-down, its delay after phi1a sets advance_ns} 1080 -825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -1000 0 0 {name=Cbootp model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 1400 -1030 0 1 {name=l141 lab=topp}
C {devices/lab_pin.sym} 1400 -970 0 1 {name=l142 lab=bottomp}
T {about 0.5 pF, ten times the 45 fF gate node, so vgs stays within about 10% of vdd over the input range, and the top plate falls less than 0.2 V below vdd when it first charges the gate} 1340 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -1000 0 0 {name=Cbotparp model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -1030 0 1 {name=l143 lab=bottomp}
C {devices/lab_pin.sym} 1660 -970 0 1 {name=l144 lab=vss}
T {mim bottom plate on metal5, 20 x 20 um2 at 7.1 aF/um2 plus fringe and feed, on the driven plate so it loads the input and not the boost} 1600 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -870 0 0 {name=Ctopparp model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -900 0 1 {name=l145 lab=topp}
C {devices/lab_pin.sym} 1660 -840 0 1 {name=l146 lab=vss}
T {top plate wiring and the two pmos wells} 1600 -825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1920 -1000 0 0 {name=Cgatep model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1030 0 1 {name=l147 lab=gatep}
C {devices/lab_pin.sym} 1920 -970 0 1 {name=l148 lab=vss}
T {gate route to the switch} 1860 -955 0 0 0.15 0.15 {}
T {bootstrap of the inn switch} 40 -1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1300 0 0 {name=Moffn_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -1330 0 1 {name=l149 lab=offn}
C {devices/lab_pin.sym} 80 -1300 0 0 {name=l150 lab=phi1b}
C {devices/lab_pin.sym} 120 -1270 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 120 -1300 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1170 0 0 {name=Moffn_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -1140 0 1 {name=l153 lab=offn}
C {devices/lab_pin.sym} 80 -1170 0 0 {name=l154 lab=phi1b}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 120 -1170 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -1300 0 0 {name=Mbotn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -1330 0 1 {name=l157 lab=bottomn}
C {devices/lab_pin.sym} 340 -1300 0 0 {name=l158 lab=gaten}
C {devices/lab_pin.sym} 380 -1270 0 1 {name=l159 lab=inn}
C {devices/lab_pin.sym} 380 -1300 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -1170 0 0 {name=Mgndn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -1200 0 1 {name=l161 lab=bottomn}
C {devices/lab_pin.sym} 340 -1170 0 0 {name=l162 lab=groundn}
C {devices/lab_pin.sym} 380 -1140 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 380 -1170 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1300 0 0 {name=Mpren l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -1270 0 1 {name=l165 lab=topn}
C {devices/lab_pin.sym} 600 -1300 0 0 {name=l166 lab=gaten}
C {devices/lab_pin.sym} 640 -1330 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 640 -1300 0 1 {name=l168 lab=topn}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1170 0 0 {name=Mpassn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -1140 0 1 {name=l169 lab=gaten}
C {devices/lab_pin.sym} 600 -1170 0 0 {name=l170 lab=passn}
C {devices/lab_pin.sym} 640 -1200 0 1 {name=l171 lab=topn}
C {devices/lab_pin.sym} 640 -1170 0 1 {name=l172 lab=topn}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -1300 0 0 {name=Mstartn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -1330 0 1 {name=l173 lab=passn}
C {devices/lab_pin.sym} 860 -1300 0 0 {name=l174 lab=phi1b}
C {devices/lab_pin.sym} 900 -1270 0 1 {name=l175 lab=bottomn}
C {devices/lab_pin.sym} 900 -1300 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1170 0 0 {name=Mstopn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -1140 0 1 {name=l177 lab=passn}
C {devices/lab_pin.sym} 860 -1170 0 0 {name=l178 lab=phi1b}
C {devices/lab_pin.sym} 900 -1200 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 900 -1170 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -1300 0 0 {name=Mcascn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1330 0 1 {name=l181 lab=gaten}
C {devices/lab_pin.sym} 1120 -1300 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1160 -1270 0 1 {name=l183 lab=stackn}
C {devices/lab_pin.sym} 1160 -1300 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -1170 0 0 {name=Mfootn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1200 0 1 {name=l185 lab=stackn}
C {devices/lab_pin.sym} 1120 -1170 0 0 {name=l186 lab=offn}
C {devices/lab_pin.sym} 1160 -1140 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1160 -1170 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -1300 0 0 {name=Cbootn model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 1400 -1330 0 1 {name=l189 lab=topn}
C {devices/lab_pin.sym} 1400 -1270 0 1 {name=l190 lab=bottomn}
C {sg13g2_pr/cap_cpara.sym} 1660 -1300 0 0 {name=Cbotparn model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -1330 0 1 {name=l191 lab=bottomn}
C {devices/lab_pin.sym} 1660 -1270 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 -1170 0 0 {name=Ctopparn model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -1200 0 1 {name=l193 lab=topn}
C {devices/lab_pin.sym} 1660 -1140 0 1 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 -1300 0 0 {name=Cgaten model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1330 0 1 {name=l195 lab=gaten}
C {devices/lab_pin.sym} 1920 -1270 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -1000 0 0 {name=Mreleasep_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1030 0 1 {name=l301 lab=releasep}
C {devices/lab_pin.sym} 2160 -1000 0 0 {name=l302 lab=offp}
C {devices/lab_pin.sym} 2200 -970 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 2200 -1000 0 1 {name=l304 lab=vss}
T {weak long pmos delays the release of the bottom plate by about 0.3 ns, the grounding edge stays fast} 2120 -955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -870 0 0 {name=Mreleasep_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -840 0 1 {name=l305 lab=releasep}
C {devices/lab_pin.sym} 2160 -870 0 0 {name=l306 lab=offp}
C {devices/lab_pin.sym} 2200 -900 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 2200 -870 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -1000 0 0 {name=Mgroundp_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1030 0 1 {name=l309 lab=groundp}
C {devices/lab_pin.sym} 2420 -1000 0 0 {name=l310 lab=releasep}
C {devices/lab_pin.sym} 2460 -970 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2460 -1000 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -870 0 0 {name=Mgroundp_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -840 0 1 {name=l313 lab=groundp}
C {devices/lab_pin.sym} 2420 -870 0 0 {name=l314 lab=releasep}
C {devices/lab_pin.sym} 2460 -900 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 2460 -870 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -1300 0 0 {name=Mreleasen_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1330 0 1 {name=l317 lab=releasen}
C {devices/lab_pin.sym} 2160 -1300 0 0 {name=l318 lab=offn}
C {devices/lab_pin.sym} 2200 -1270 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2200 -1300 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -1170 0 0 {name=Mreleasen_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1140 0 1 {name=l321 lab=releasen}
C {devices/lab_pin.sym} 2160 -1170 0 0 {name=l322 lab=offn}
C {devices/lab_pin.sym} 2200 -1200 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 2200 -1170 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -1300 0 0 {name=Mgroundn_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1330 0 1 {name=l325 lab=groundn}
C {devices/lab_pin.sym} 2420 -1300 0 0 {name=l326 lab=releasen}
C {devices/lab_pin.sym} 2460 -1270 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 2460 -1300 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -1170 0 0 {name=Mgroundn_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1140 0 1 {name=l329 lab=groundn}
C {devices/lab_pin.sym} 2420 -1170 0 0 {name=l330 lab=releasen}
C {devices/lab_pin.sym} 2460 -1200 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 2460 -1170 0 1 {name=l332 lab=vdd}
