v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 140 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=run dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=phi1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=phi1a dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=phi1b dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=phi2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=phi2b dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -30 20 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {clk} -75 -67 0 0 0.15 0.15 {}
T {run} -75 -47 0 0 0.15 0.15 {}
T {phi1} 40 -87 0 0 0.15 0.15 {}
T {phi1a} 40 -67 0 0 0.15 0.15 {}
T {phi1b} 40 -47 0 0 0.15 0.15 {}
T {phi2} 40 -7 0 0 0.15 0.15 {}
T {phi2b} 40 13 0 0 0.15 0.15 {}
T {vdd} -10 -95 0 0 0.15 0.15 {}
T {vss} -10 100 0 0 0.15 0.15 {}
