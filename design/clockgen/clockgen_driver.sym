v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
A 4 -65 0 5 0 360 {}
L 4 -80 0 -70 0 {}
T {drive_b} -56 -6 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {out} 56 -26 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {out_b} 56 14 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
T {driver} -56 -36 0 0 0.2 0.2 {}
T {@name} -5 -62 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=drive_b dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out_b dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
