v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -180 60 -180 60 180 -60 180 -60 -180 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=in dir=in}
T {in} -72 -166 0 0 0.15 0.15 {}
B 5 77.5 -162.5 82.5 -157.5 {name=mid dir=out}
T {mid} 72 -166 0 1 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=out dir=out}
T {out} 72 -146 0 1 0.15 0.15 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=b0 dir=in}
T {b0} -72 -146 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=b1 dir=in}
T {b1} -72 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=b2 dir=in}
T {b2} -72 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=b3 dir=in}
T {b3} -72 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=bb0 dir=in}
T {bb0} -72 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bb1 dir=in}
T {bb1} -72 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bb2 dir=in}
T {bb2} -72 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bb3 dir=in}
T {bb3} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t0 dir=in}
T {t0} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t1 dir=in}
T {t1} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t2 dir=in}
T {t2} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=th dir=in}
T {th} -72 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t0b dir=in}
T {t0b} -72 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=t1b dir=in}
T {t1b} -72 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=t2b dir=in}
T {t2b} -72 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=thb dir=in}
T {thb} -72 154 0 0 0.15 0.15 {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=vdd dir=inout}
T {vdd} -28 -206 0 1 0.15 0.15 {}
B 5 17.5 197.5 22.5 202.5 {name=vss dir=inout}
T {vss} 12 194 0 1 0.15 0.15 {}
