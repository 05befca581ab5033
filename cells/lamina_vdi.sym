v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=in dir=in}
T {in} -72 -86 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=out dir=out}
T {out} 72 -86 0 1 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b0 dir=in}
T {b0} -72 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b1 dir=in}
T {b1} -72 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b2 dir=in}
T {b2} -72 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b3 dir=in}
T {b3} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bb0 dir=in}
T {bb0} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bb1 dir=in}
T {bb1} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bb2 dir=in}
T {bb2} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bb3 dir=in}
T {bb3} -72 74 0 0 0.15 0.15 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
T {vdd} -28 -126 0 1 0.15 0.15 {}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
T {vss} 12 114 0 1 0.15 0.15 {}
