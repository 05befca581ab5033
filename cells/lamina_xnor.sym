v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a dir=in}
T {a} -72 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=b dir=in}
T {b} -72 4 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=y dir=out}
T {y} 72 -16 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
T {vdd} -28 -56 0 1 0.15 0.15 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
T {vss} 12 44 0 1 0.15 0.15 {}
