v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {e1} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {e2} -56 -26 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {phi1} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {phi2} -56 34 0 0 0.15 0.15 {}
A 4 65 0 5 0 360 {}
L 4 70 0 80 0 {}
T {drive_b} 56 -6 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
T {span} -56 -56 0 0 0.2 0.2 {}
T {@name} -5 -82 0 1 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=e1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=e2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=phi1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=phi2 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=drive_b dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
