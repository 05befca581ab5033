v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=inp dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=inn dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=clk dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=q dir=out}
B 5 37.5 17.5 42.5 22.5 {name=qb dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.2 0.2 {}
T {@name} -25 -45 0 0 0.2 0.2 {}
