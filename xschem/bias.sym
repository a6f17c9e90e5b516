v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=iref dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bias_pd dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=restart_n dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=vbp dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=vbpc dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=vbnc dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=vbn dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vcmref dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vocm dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vsum dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
T {iref} -75 -107 0 0 0.15 0.15 {}
T {bias_pd} -75 -67 0 0 0.15 0.15 {}
T {restart_n} -75 -27 0 0 0.15 0.15 {}
T {vbp} 50 -127 0 0 0.15 0.15 {}
T {vbpc} 45 -107 0 0 0.15 0.15 {}
T {vbnc} 45 -87 0 0 0.15 0.15 {}
T {vbn} 50 -67 0 0 0.15 0.15 {}
T {vcmref} 35 -27 0 0 0.15 0.15 {}
T {vocm} 45 13 0 0 0.15 0.15 {}
T {vsum} 45 33 0 0 0.15 0.15 {}
T {vdd} -10 -135 0 0 0.15 0.15 {}
T {vss} -10 120 0 0 0.15 0.15 {}
