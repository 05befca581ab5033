v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
T {in} -72 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out_t dir=out}
T {out_t} 72 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=out_b dir=out}
T {out_b} 72 14 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en_b dir=in}
T {en_b} -72 14 0 0 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
T {vdd} -28 -66 0 1 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {vss} 12 54 0 1 0.15 0.15 {}
