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
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 60 -80 60 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 60 100 60 {}
L 4 0 140 0 160 {}
L 4 0 -160 0 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=sp dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=sn dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vsum dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=phi1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=phi1a dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=phi1b dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=phi2b dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
T {inp} -75 -127 0 0 0.15 0.15 {}
T {inn} -75 -107 0 0 0.15 0.15 {}
T {phi1} -75 -67 0 0 0.15 0.15 {}
T {phi1a} -75 -47 0 0 0.15 0.15 {}
T {phi1b} -75 -27 0 0 0.15 0.15 {}
T {phi2b} -75 -7 0 0 0.15 0.15 {}
T {sp} 55 -127 0 0 0.15 0.15 {}
T {sn} 55 -107 0 0 0.15 0.15 {}
T {outp} 45 -67 0 0 0.15 0.15 {}
T {outn} 45 -47 0 0 0.15 0.15 {}
T {vsum} 45 53 0 0 0.15 0.15 {}
T {vdd} -10 -135 0 0 0.15 0.15 {}
T {vss} -10 120 0 0 0.15 0.15 {}
