v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 13 -20.003 -19.997 -17.564 -17.2158 -15.5088 -14.14 -13.8727 -10.8223 -12.6836 -7.3194 -11.9619 -3.69128 -11.72 0 -11.9619 3.69128 -12.6836 7.3194 -13.8727 10.8223 -15.5088 14.14 -17.564 17.2158 -20.003 19.997 {}
P 4 14 -20 -20 -16.3371 -19.8881 -12.6878 -19.5528 -9.06587 -18.9953 -5.48469 -18.2177 -1.95765 -17.223 1.50208 -16.0148 4.88159 -14.5977 8.16829 -12.9769 11.3499 -11.1584 14.4146 -9.14912 17.3509 -6.95649 20.1478 -4.58869 20 0 {}
P 4 14 -20 20 -16.3371 19.8881 -12.6878 19.5528 -9.06587 18.9953 -5.48469 18.2177 -1.95765 17.223 1.50208 16.0148 4.88159 14.5977 8.16829 12.9769 11.3499 11.1584 14.4146 9.14912 17.3509 6.95649 20.1478 4.58869 20 0 {}
A 4 25 0 5 0 360 {}
L 4 30 0 60 0 {}
L 4 -40 -10 -13.5471 -10 {}
T {a} -10.5471 -16 0 0 0.12 0.12 {}
L 4 -40 10 -13.5471 10 {}
T {b} -10.5471 4 0 0 0.12 0.12 {}
L 4 0 -40 0 -19 {}
L 4 0 40 0 19 {}
T {@name} -5 -40 0 1 0.2 0.2 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
