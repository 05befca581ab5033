v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
B 5 -52.5 -32.5 -47.5 -27.5 {name=a dir=in}
B 5 -52.5 -12.5 -47.5 -7.5 {name=a_b dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=b dir=in}
B 5 -52.5 27.5 -47.5 32.5 {name=b_b dir=in}
B 5 47.5 -32.5 52.5 -27.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -35 -5 0 0 0.2 0.2 {}
