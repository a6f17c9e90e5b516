v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down logic} 40 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 0 {name=Mon_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l1 lab=on}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l2 lab=bias_pd}
C {devices/lab_pin.sym} 120 -830 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l4 lab=vdd}
T {drives gates only} 40 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -660 0 0 {name=Mon_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -690 0 1 {name=l5 lab=on}
C {devices/lab_pin.sym} 80 -660 0 0 {name=l6 lab=bias_pd}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -660 0 1 {name=l8 lab=vss}
T {minimum device} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -520 0 0 {name=Mlate_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -490 0 1 {name=l9 lab=pd_late}
C {devices/lab_pin.sym} 80 -520 0 0 {name=l10 lab=on}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -520 0 1 {name=l12 lab=vdd}
T {2 um, recharges the kick capacitors at power-down entry} 40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 0 {name=Mlate_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l13 lab=pd_late}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l14 lab=on}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l16 lab=vss}
T {4 um, delivers the 2 pF of kicks within about 2 ns} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=Mon_late_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l17 lab=on_late}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l18 lab=pd_late}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l20 lab=vdd}
T {holds Ckick_nc at vdd in active} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=Mon_late_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l21 lab=on_late}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l22 lab=pd_late}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l24 lab=vss}
T {minimum device} 40 -60 0 0 0.2 0.2 {}
T {clamps release on bias_pd and on. kicks and charge sharing follow on pd_late and on_late, so no precharge device still conducts when a share switch closes.} 40 40 0 0 0.2 0.2 {}
T {reference} 440 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -800 0 0 {name=Mref l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -830 0 1 {name=l25 lab=iref}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 520 -770 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l28 lab=vss}
T {l=2u halves the mirror error from unequal vds} 440 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -640 0 0 {name=Cref model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 500 -670 0 1 {name=l29 lab=iref}
C {devices/lab_pin.sym} 500 -610 0 1 {name=l30 lab=vss}
T {0.5 pF holds the reference gate while Mmirror leaves triode at release} 440 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -480 0 0 {name=Mmirror l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l31 lab=mirror_out}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l32 lab=iref}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l34 lab=vss}
T {same 2 um fingers as Mref, 2.5 times for 25 uA} 440 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=Mgate_f l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l35 lab=feed_gate}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l36 lab=on}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l37 lab=mirror_out}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l38 lab=vss}
T {short, takes the full vds in power-down} 440 -300 0 0 0.2 0.2 {}
T {the reference stays biased in power-down. only one mirror hangs on it, since every mirror drain that jumps at release kicks the gate, which recovers slowly at 10 uA.} 440 -240 0 0 0.2 0.2 {}
T {pmos diodes and feeds} 840 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=Mdiode_p l=1u w=282u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l42 lab=vdd}
T {24 fingers of the ota tail at 200 uA, so vbp settles well before the preset ends, which the cm replica follows within 0.5 mV. 282 um instead of 288 um makes up for the larger vsd than in the cascoded ota sources} 840 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -660 0 0 {name=Mfeed_n l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l44 lab=feed_gate}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l46 lab=vdd}
T {four copies of Mdiode_f, 100 uA} 840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -520 0 0 {name=Mfeed_nc l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l47 lab=vbnc}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l48 lab=feed_gate}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l50 lab=vdd}
T {copy of Mdiode_f, 25 uA} 840 -480 0 0 0.2 0.2 {}
T {nmos diodes and cascode replicas} 1240 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -800 0 0 {name=Mdiode_n l=1.25u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l58 lab=vss}
T {four 15 um fingers of the 90/1.25 sinks at 100 uA, so vbn settles well before the preset ends} 1240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -520 0 0 {name=Mrep_nc l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l63 lab=vbnc}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l64 lab=vbnc}
C {devices/lab_pin.sym} 1320 -490 0 1 {name=l65 lab=fold_rep}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l66 lab=vss}
T {three 10/0.3 fingers of the reference follower at 8.33 uA each, same body effect} 1240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -380 0 0 {name=Rrep_nc w=1e-6 l=21.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -410 0 1 {name=l67 lab=fold_rep}
C {devices/lab_pin.sym} 1300 -350 0 1 {name=l68 lab=vss}
T {5.6 kohm, puts the ota fold reference at 0.15 V at tt and 0.16 V at ss_hot, low enough that the nmos cascodes keep their gain at the bottom of the swing with the output common mode 45 mV low} 1240 -340 0 0 0.2 0.2 {}
T {pmos cascode replica} 1640 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1700 -800 0 0 {name=Rrep_pc w=4e-6 l=43.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -830 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1700 -770 0 1 {name=l70 lab=source_rep}
T {2.8 kohm leaves 0.3 V across the replica branch source at tt} 1640 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -660 0 0 {name=Mrep_pc l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l71 lab=vbpc}
C {devices/lab_pin.sym} 1680 -660 0 0 {name=l72 lab=vbpc}
C {devices/lab_pin.sym} 1720 -690 0 1 {name=l73 lab=source_rep}
C {devices/lab_pin.sym} 1720 -660 0 1 {name=l74 lab=vdd}
T {twelve 10/0.5 fingers of the pmos cascode at 8.33 uA each, 100 uA slews the 1.8 pF of cascode gates in 15 ns} 1640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -520 0 0 {name=Mgate_pc l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l75 lab=vbpc}
C {devices/lab_pin.sym} 1680 -520 0 0 {name=l76 lab=on}
C {devices/lab_pin.sym} 1720 -490 0 1 {name=l77 lab=sink_pc}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l78 lab=vss}
T {short, keeps the full vds off the long sink} 1640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -380 0 0 {name=Msink_pc l=1.25u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l79 lab=sink_pc}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1720 -380 0 1 {name=l82 lab=vss}
T {four copies of Mdiode_n, 100 uA} 1640 -340 0 0 0.2 0.2 {}
T {power-down clamps} 2040 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=Mclamp_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l83 lab=vbp}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l84 lab=on}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l86 lab=vdd}
T {the line carries no dc in power-down, 2 um is plenty} 2040 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -660 0 0 {name=Mclamp_pc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l87 lab=vbpc}
C {devices/lab_pin.sym} 2080 -660 0 0 {name=l88 lab=on}
C {devices/lab_pin.sym} 2120 -690 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2120 -660 0 1 {name=l90 lab=vdd}
T {as Mclamp_p} 2040 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -520 0 0 {name=Mclamp_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=l92 lab=bias_pd}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l94 lab=vss}
T {short, leaks little from vbn in active} 2040 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -380 0 0 {name=Mclamp_nc l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l95 lab=vbnc}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l96 lab=bias_pd}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l98 lab=vss}
T {as Mclamp_n} 2040 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -240 0 0 {name=Mclamp_cm l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l99 lab=vcmref}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l100 lab=bias_pd}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2120 -240 0 1 {name=l102 lab=vss}
T {as Mclamp_n. the cmfb preset switch is closed in power-down, so this also holds vcmfb and the ota cm sinks off} 2040 -200 0 0 0.2 0.2 {}
T {restart charge} 2440 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -800 0 0 {name=Mcharge_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l103 lab=store_n}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l104 lab=on}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l106 lab=vdd}
T {charges Cstore_n over the whole power-down} 2440 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -660 0 0 {name=Mshare_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -690 0 1 {name=l107 lab=vbn}
C {devices/lab_pin.sym} 2480 -660 0 0 {name=l108 lab=on_late}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l109 lab=store_n}
C {devices/lab_pin.sym} 2520 -660 0 1 {name=l110 lab=vss}
T {shares in about 1 ns, then leaves Cstore_n as a decoupling cap on vbn} 2440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -520 0 0 {name=Cstore_n model=cap_cmim w=17.5e-6 l=17.5e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=17.5e-6 l=17.5e-6 mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2500 -550 0 1 {name=l111 lab=store_n}
C {devices/lab_pin.sym} 2500 -490 0 1 {name=l112 lab=vss}
T {shares with the gates of the ota sinks and the replica and lands vbn near 0.25 V at tt, 60 mV under its level. Mfeed_n takes it the rest of the way} 2440 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -380 0 0 {name=Mcharge_cm l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -350 0 1 {name=l113 lab=store_cm}
C {devices/lab_pin.sym} 2480 -380 0 0 {name=l114 lab=on}
C {devices/lab_pin.sym} 2520 -410 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2520 -380 0 1 {name=l116 lab=vdd}
T {as Mcharge_n} 2440 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -240 0 0 {name=Mshare_cm l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l117 lab=vcmref}
C {devices/lab_pin.sym} 2480 -240 0 0 {name=l118 lab=on_late}
C {devices/lab_pin.sym} 2520 -210 0 1 {name=l119 lab=store_cm}
C {devices/lab_pin.sym} 2520 -240 0 1 {name=l120 lab=vss}
T {half of Mshare_n for the smaller store} 2440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -100 0 0 {name=Cstore_cm model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2500 -130 0 1 {name=l121 lab=store_cm}
C {devices/lab_pin.sym} 2500 -70 0 1 {name=l122 lab=vss}
T {brings vcmref and the preset vcmfb most of the way up before the replica has current} 2440 -60 0 0 0.2 0.2 {}
T {kick and store capacitors are sized against the gate load of the ota and the cm replica and must follow any change of either.} 2440 20 0 0 0.2 0.2 {}
T {restart kicks} 2840 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -800 0 0 {name=Ckick_p model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=43e-6 l=43e-6 mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2900 -830 0 1 {name=l123 lab=vbp}
C {devices/lab_pin.sym} 2900 -770 0 1 {name=l124 lab=pd_late}
T {pulls vbp about 0.5 V below vdd when pd_late falls} 2840 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -660 0 0 {name=Ckick_pc model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=17e-6 l=17e-6 mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2900 -690 0 1 {name=l125 lab=vbpc}
C {devices/lab_pin.sym} 2900 -630 0 1 {name=l126 lab=pd_late}
T {takes vbpc most of the way, Msink_pc finishes it} 2840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -520 0 0 {name=Ckick_nc model=cap_cmim w=6.7e-6 l=6.7e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=6.7e-6 l=6.7e-6 mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2900 -550 0 1 {name=l127 lab=vbnc}
C {devices/lab_pin.sym} 2900 -490 0 1 {name=l128 lab=on_late}
T {lifts vbnc about 0.5 V when on_late rises} 2840 -480 0 0 0.2 0.2 {}
T {a share switch on these lines would pass 0.55 V or more and barely conduct at ss_cold. they get a kick from a logic edge instead.} 2840 -280 0 0 0.2 0.2 {}
T {common-mode divider} 3240 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -800 0 0 {name=Mdiv l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -770 0 1 {name=l129 lab=div_top}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l130 lab=bias_pd}
C {devices/lab_pin.sym} 3320 -830 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3320 -800 0 1 {name=l132 lab=vdd}
T {about 400 ohm, taken out of Rdiv_top} 3240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -660 0 0 {name=Rdiv_top w=1e-6 l=65.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -690 0 1 {name=l133 lab=div_top}
C {devices/lab_pin.sym} 3300 -630 0 1 {name=l134 lab=vocm}
T {17.1 kohm, 40 uA string} 3240 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -520 0 0 {name=Rdiv_mid w=1e-6 l=28.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -550 0 1 {name=l135 lab=vocm}
C {devices/lab_pin.sym} 3300 -490 0 1 {name=l136 lab=vsum}
T {7.5 kohm} 3240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -380 0 0 {name=Rdiv_bot w=1e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -410 0 1 {name=l137 lab=vsum}
C {devices/lab_pin.sym} 3300 -350 0 1 {name=l138 lab=vss}
T {5 kohm, vsum source impedance 4.2 kohm} 3240 -340 0 0 0.2 0.2 {}
T {vocm and vsum are fixed fractions of vdd (0.417 and 0.167), so they move by 25 mV and 10 mV over the supply range.} 3240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -160 0 0 {name=Cocm model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 3300 -190 0 1 {name=l139 lab=vocm}
C {devices/lab_pin.sym} 3300 -130 0 1 {name=l140 lab=vss}
T {1.9 pF keeps the cmfb refresh spikes under 1% of vocm once the restart string is off} 3240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -20 0 0 {name=Csum model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 3300 -50 0 1 {name=l141 lab=vsum}
C {devices/lab_pin.sym} 3300 10 0 1 {name=l142 lab=vss}
T {2.4 pF, charged through the restart string at release} 3240 20 0 0 0.2 0.2 {}
T {estimated wire loads} 3640 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3700 -800 0 0 {name=Cwire_p model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3700 -830 0 1 {name=l143 lab=vbp}
C {devices/lab_pin.sym} 3700 -770 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3780 -800 0 0 {name=Cwire_pc model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3780 -830 0 1 {name=l145 lab=vbpc}
C {devices/lab_pin.sym} 3780 -770 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3860 -800 0 0 {name=Cwire_nc model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3860 -830 0 1 {name=l147 lab=vbnc}
C {devices/lab_pin.sym} 3860 -770 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3940 -800 0 0 {name=Cwire_n model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3940 -830 0 1 {name=l149 lab=vbn}
C {devices/lab_pin.sym} 3940 -770 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4020 -800 0 0 {name=Cwire_cm model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 4020 -830 0 1 {name=l151 lab=vcmref}
C {devices/lab_pin.sym} 4020 -770 0 1 {name=l152 lab=vss}
T {routing to the ota on each line} 3640 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=Mdiode_f l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l153 lab=feed_gate}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l154 lab=feed_gate}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l156 lab=vdd}
T {internal 25 uA diode, keeps the feeds off the heavy vbp line} 840 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -240 0 0 {name=Mcascode_p l=0.3u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l157 lab=sink_top}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l158 lab=vbnc}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l159 lab=sink_p}
C {devices/lab_pin.sym} 1720 -240 0 1 {name=l160 lab=vss}
T {eight copies of Mrep_nc, hold sink_p at 0.2 V like the ota sinks} 1640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=Msink_p l=1.25u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l161 lab=sink_p}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l162 lab=vbn}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l164 lab=vss}
T {eight sink fingers. the ota balances when each finger here carries what a sink finger carries} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=Mclamp_f l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l165 lab=feed_gate}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l166 lab=on}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l168 lab=vdd}
T {as Mclamp_p} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -380 0 0 {name=Ckick_f model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=4e-6 l=4e-6 mm_ok=1 m=@m"}
C {devices/lab_pin.sym} 2900 -410 0 1 {name=l169 lab=feed_gate}
C {devices/lab_pin.sym} 2900 -350 0 1 {name=l170 lab=pd_late}
T {pulls the feed diode most of the way on, sized for the gates of Mfeed_n} 2840 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=Mgate_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l171 lab=vbp}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l172 lab=on}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l173 lab=sink_top}
C {devices/lab_pin.sym} 2120 40 0 1 {name=l174 lab=vss}
T {short switch keeps the full vds off the 240 um cascode, which would leak about 4 uA} 2040 80 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -1100 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 40 -1070 0 0 {name=p2 lab=bias_pd}
C {devices/opin.sym} 240 -1100 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 240 -1070 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} 240 -1040 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} 240 -1010 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} 440 -1100 0 0 {name=p7 lab=vcmref}
C {devices/opin.sym} 440 -1070 0 0 {name=p8 lab=vocm}
C {devices/opin.sym} 440 -1040 0 0 {name=p9 lab=vsum}
C {devices/iopin.sym} 640 -1100 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 640 -1070 0 0 {name=p11 lab=vss}
T {restart divider} 4380 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -800 0 0 {name=Mfast l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4460 -770 0 1 {name=l175 lab=fast_top}
C {devices/lab_pin.sym} 4420 -800 0 0 {name=l176 lab=restart_late_n}
C {devices/lab_pin.sym} 4460 -830 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 4460 -800 0 1 {name=l178 lab=vdd}
T {16 times Mdiv, so the two strings keep one ratio} 4380 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4440 -660 0 0 {name=Rfast_top w=16e-6 l=65.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4440 -690 0 1 {name=l179 lab=fast_top}
C {devices/lab_pin.sym} 4440 -630 0 1 {name=l180 lab=fast_ocm}
T {each resistor 16 times as wide as its partner in the main string} 4380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4440 -520 0 0 {name=Rfast_mid w=16e-6 l=28.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4440 -550 0 1 {name=l181 lab=fast_ocm}
C {devices/lab_pin.sym} 4440 -490 0 1 {name=l182 lab=fast_sum}
C {sg13g2_pr/rppd.sym} 4440 -380 0 0 {name=Rfast_bot w=16e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4440 -410 0 1 {name=l183 lab=fast_sum}
C {devices/lab_pin.sym} 4440 -350 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 -800 0 0 {name=Mtap_ocm l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4860 -830 0 1 {name=l185 lab=vocm}
C {devices/lab_pin.sym} 4820 -800 0 0 {name=l186 lab=restart}
C {devices/lab_pin.sym} 4860 -770 0 1 {name=l187 lab=fast_ocm}
C {devices/lab_pin.sym} 4860 -800 0 1 {name=l188 lab=vss}
T {carries only the ota's common-mode current, both ends sit at one level} 4780 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 -660 0 0 {name=Mtap_sum l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4860 -690 0 1 {name=l189 lab=vsum}
C {devices/lab_pin.sym} 4820 -660 0 0 {name=l190 lab=restart}
C {devices/lab_pin.sym} 4860 -630 0 1 {name=l191 lab=fast_sum}
C {devices/lab_pin.sym} 4860 -660 0 1 {name=l192 lab=vss}
T {the summing nodes' first charge comes from here} 4780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 -520 0 0 {name=Mrestart_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4860 -490 0 1 {name=l193 lab=restart}
C {devices/lab_pin.sym} 4820 -520 0 0 {name=l194 lab=restart_n}
C {devices/lab_pin.sym} 4860 -550 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 4860 -520 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 -380 0 0 {name=Mrestart_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4860 -410 0 1 {name=l197 lab=restart}
C {devices/lab_pin.sym} 4820 -380 0 0 {name=l198 lab=restart_n}
C {devices/lab_pin.sym} 4860 -350 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 4860 -380 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -800 0 0 {name=Mdummy_ocm l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5260 -830 0 1 {name=l201 lab=vocm}
C {devices/lab_pin.sym} 5220 -800 0 0 {name=l202 lab=restart_late_n}
C {devices/lab_pin.sym} 5260 -770 0 1 {name=l203 lab=vocm}
C {devices/lab_pin.sym} 5260 -800 0 1 {name=l204 lab=vss}
T {half of Mtap_ocm, turns on as it turns off and takes back the charge it leaves on vocm} 5180 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -660 0 0 {name=Mdummy_sum l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5260 -690 0 1 {name=l205 lab=vsum}
C {devices/lab_pin.sym} 5220 -660 0 0 {name=l206 lab=restart_late_n}
C {devices/lab_pin.sym} 5260 -630 0 1 {name=l207 lab=vsum}
C {devices/lab_pin.sym} 5260 -660 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -520 0 0 {name=Mrestart_late_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5260 -490 0 1 {name=l209 lab=restart_late_n}
C {devices/lab_pin.sym} 5220 -520 0 0 {name=l210 lab=restart}
C {devices/lab_pin.sym} 5260 -550 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 5260 -520 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -380 0 0 {name=Mrestart_late_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5260 -410 0 1 {name=l213 lab=restart_late_n}
C {devices/lab_pin.sym} 5220 -380 0 0 {name=l214 lab=restart}
C {devices/lab_pin.sym} 5260 -350 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 5260 -380 0 1 {name=l216 lab=vss}
T {The taps open before the string's supply switch, whose gate kick would otherwise reach vocm through them.} 5180 -340 0 0 0.2 0.2 {}
T {From release until sample_valid (restart_n low) vocm and vsum are tied to a string of a sixteenth of the main one's resistance,
460 and 260 ohm. The preset then holds the outputs at vocm against the ota's common-mode current while its bias starts, and vsum
stays up when the summing nodes first connect. The string draws 0.64 mA in that time only. Out of it, the tap switches see no
gate drive and the string falls to vss.} 4380 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -1040 0 0 {name=p12 lab=restart_n}
T {common-mode replica} 5640 -920 0 0 0.3 0.3 {}
T {the cmfb presets vcmfb to vcmref and refreshes from it, so vcmref must be the cm gate level that balances the ota at this corner. the replica is half of one ota side, with its cm sink diode-connected through the boosted cascode, so vcmref settles where the half side balances with its input at vsum and its fold node at the ota fold reference.} 5640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -800 0 0 {name=Mcm_src l=1u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -830 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 5680 -800 0 0 {name=l302 lab=vbp}
C {devices/lab_pin.sym} 5720 -770 0 1 {name=l303 lab=cm_src}
C {devices/lab_pin.sym} 5720 -800 0 1 {name=l304 lab=vdd}
T {half an ota branch source} 5640 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -660 0 0 {name=Mcm_pc l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -690 0 1 {name=l305 lab=cm_src}
C {devices/lab_pin.sym} 5680 -660 0 0 {name=l306 lab=vbpc}
C {devices/lab_pin.sym} 5720 -630 0 1 {name=l307 lab=vcmref}
C {devices/lab_pin.sym} 5720 -660 0 1 {name=l308 lab=vdd}
T {half an ota pmos cascode} 5640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -520 0 0 {name=Mcm_nc l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -550 0 1 {name=l309 lab=vcmref}
C {devices/lab_pin.sym} 5680 -520 0 0 {name=l310 lab=cm_gb}
C {devices/lab_pin.sym} 5720 -490 0 1 {name=l311 lab=cm_fold}
C {devices/lab_pin.sym} 5720 -520 0 1 {name=l312 lab=vss}
T {half an ota nmos cascode, boosted like it} 5640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -380 0 0 {name=Mcm_sink l=1.25u w=45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -410 0 1 {name=l313 lab=cm_fold}
C {devices/lab_pin.sym} 5680 -380 0 0 {name=l314 lab=vbn}
C {devices/lab_pin.sym} 5720 -350 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 5720 -380 0 1 {name=l316 lab=vss}
T {half an ota sink in whole 15 um fingers. a quarter in narrower fingers carried 10 % less at this overdrive} 5640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -240 0 0 {name=Mcm_diode l=1.25u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -270 0 1 {name=l317 lab=cm_fold}
C {devices/lab_pin.sym} 5680 -240 0 0 {name=l318 lab=vcmref}
C {devices/lab_pin.sym} 5720 -210 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 5720 -240 0 1 {name=l320 lab=vss}
T {half an ota cm sink} 5640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -800 0 0 {name=Mcm_tail l=1u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6120 -830 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 6080 -800 0 0 {name=l322 lab=vbp}
C {devices/lab_pin.sym} 6120 -770 0 1 {name=l323 lab=cm_tail}
C {devices/lab_pin.sym} 6120 -800 0 1 {name=l324 lab=vdd}
T {half of one side of the ota tail} 6040 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -660 0 0 {name=Mcm_in l=0.2u w=76.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6120 -690 0 1 {name=l325 lab=cm_tail}
C {devices/lab_pin.sym} 6080 -660 0 0 {name=l326 lab=vsum}
C {devices/lab_pin.sym} 6120 -630 0 1 {name=l327 lab=cm_fold}
C {devices/lab_pin.sym} 6120 -660 0 1 {name=l328 lab=vdd}
T {half an ota input device} 6040 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -520 0 0 {name=Mcm_rh l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6120 -550 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 6080 -520 0 0 {name=l330 lab=vbpc}
C {devices/lab_pin.sym} 6120 -490 0 1 {name=l331 lab=cm_rd}
C {devices/lab_pin.sym} 6120 -520 0 1 {name=l332 lab=vdd}
T {copy of the ota fold reference} 6040 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 -380 0 0 {name=Mcm_rf l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6120 -410 0 1 {name=l333 lab=cm_rd}
C {devices/lab_pin.sym} 6080 -380 0 0 {name=l334 lab=vbnc}
C {devices/lab_pin.sym} 6120 -350 0 1 {name=l335 lab=cm_ref}
C {devices/lab_pin.sym} 6120 -380 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 -240 0 0 {name=Mcm_rs l=1.25u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6120 -270 0 1 {name=l337 lab=cm_ref}
C {devices/lab_pin.sym} 6080 -240 0 0 {name=l338 lab=vbn}
C {devices/lab_pin.sym} 6120 -210 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 6120 -240 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -800 0 0 {name=Mcm_at l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 -830 0 1 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 6480 -800 0 0 {name=l342 lab=feed_gate}
C {devices/lab_pin.sym} 6520 -770 0 1 {name=l343 lab=cm_at}
C {devices/lab_pin.sym} 6520 -800 0 1 {name=l344 lab=vdd}
T {25 uA like the ota booster tail, but from the feed line, which is up before vbp. on vbp the replica cascode came on late and vcmref swung from 0.44 V to 0.13 V} 6440 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -660 0 0 {name=Mcm_ad l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 -690 0 1 {name=l345 lab=cm_at}
C {devices/lab_pin.sym} 6480 -660 0 0 {name=l346 lab=cm_ref}
C {devices/lab_pin.sym} 6520 -630 0 1 {name=l347 lab=cm_ad}
C {devices/lab_pin.sym} 6520 -660 0 1 {name=l348 lab=vdd}
T {the ota booster's tail and mirror with a 10/1 pair, for less gm on the half cascode and a quarter of the gate load on cm_fold. the ota's 40/1 pair left this loop 8.5 deg at ss_cold, because vcmref also feeds cm_fold through the cm sink} 6440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -520 0 0 {name=Mcm_ao l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 -550 0 1 {name=l349 lab=cm_at}
C {devices/lab_pin.sym} 6480 -520 0 0 {name=l350 lab=cm_fold}
C {devices/lab_pin.sym} 6520 -490 0 1 {name=l351 lab=cm_gb}
C {devices/lab_pin.sym} 6520 -520 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 -380 0 0 {name=Mcm_md l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 -410 0 1 {name=l353 lab=cm_ad}
C {devices/lab_pin.sym} 6480 -380 0 0 {name=l354 lab=cm_ad}
C {devices/lab_pin.sym} 6520 -350 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 6520 -380 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 -240 0 0 {name=Mcm_mo l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 -270 0 1 {name=l357 lab=cm_gb}
C {devices/lab_pin.sym} 6480 -240 0 0 {name=l358 lab=cm_ad}
C {devices/lab_pin.sym} 6520 -210 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 6520 -240 0 1 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 -660 0 0 {name=Cwire_cm_gb model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} 3700 -690 0 1 {name=l361 lab=cm_gb}
C {devices/lab_pin.sym} 3700 -630 0 1 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3780 -660 0 0 {name=Cwire_cm_ad model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 3780 -690 0 1 {name=l363 lab=cm_ad}
C {devices/lab_pin.sym} 3780 -630 0 1 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3860 -660 0 0 {name=Cwire_cm_at model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 3860 -690 0 1 {name=l365 lab=cm_at}
C {devices/lab_pin.sym} 3860 -630 0 1 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3940 -660 0 0 {name=Cwire_cm_fold model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 3940 -690 0 1 {name=l367 lab=cm_fold}
C {devices/lab_pin.sym} 3940 -630 0 1 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4020 -660 0 0 {name=Cwire_cm_ref model=cparasitic C=19f spiceprefix=X}
C {devices/lab_pin.sym} 4020 -690 0 1 {name=l369 lab=cm_ref}
C {devices/lab_pin.sym} 4020 -630 0 1 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 -660 0 0 {name=Cwire_cm_src model=cparasitic C=24f spiceprefix=X}
C {devices/lab_pin.sym} 4100 -690 0 1 {name=l371 lab=cm_src}
C {devices/lab_pin.sym} 4100 -630 0 1 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4180 -660 0 0 {name=Cwire_cm_tail model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} 4180 -690 0 1 {name=l373 lab=cm_tail}
C {devices/lab_pin.sym} 4180 -630 0 1 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4260 -660 0 0 {name=Cwire_cm_rd model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 4260 -690 0 1 {name=l375 lab=cm_rd}
C {devices/lab_pin.sym} 4260 -630 0 1 {name=l376 lab=vss}
T {replica inner nodes, from the wiring extracted on the same nodes of the ota} 3640 -600 0 0 0.2 0.2 {}
