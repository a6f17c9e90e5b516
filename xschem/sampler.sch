v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input switches} 40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=Minp l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l1 lab=ap}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l2 lab=phi1b}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l3 lab=inp}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l4 lab=vss}
T {boosted gate, 20 um keeps tracking below -75 dBc at ss_cold} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Minn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l5 lab=an}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l6 lab=phi1b}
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
C {devices/iopin.sym} 640 -720 0 0 {name=p12 lab=vss}
