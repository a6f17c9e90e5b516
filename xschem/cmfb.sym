v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 80 -20 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outp dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outn dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vcmfb dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vocm dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcmref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=phi1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=phi2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=cm_init dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {outp} -75 -67 0 0 0.15 0.15 {}
T {outn} -75 -47 0 0 0.15 0.15 {}
T {vcmfb} 30 -67 0 0 0.15 0.15 {}
T {vocm} -75 -27 0 0 0.15 0.15 {}
T {vcmref} -75 -7 0 0 0.15 0.15 {}
T {phi1} -75 13 0 0 0.15 0.15 {}
T {phi2} -75 33 0 0 0.15 0.15 {}
T {cm_init} -75 53 0 0 0.15 0.15 {}
T {vdd} -30 -75 0 0 0.15 0.15 {}
T {vss} -30 60 0 0 0.15 0.15 {}
