v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1
w=1e-6
l=15.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=mid}
T {4 k, twenty times the driver's on-resistance,
so the driver's level shift stays small; R1 C1 = 3.2 ns} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1
model=cap_cmim
w=23e-6
l=23e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=vss}
T {0.8 pF} 230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2
w=1e-6
l=57.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=out}
T {15 k, R2 C2 = 4.5 ns, so the two poles
together hold the ripple below 3 mV at 1.35 GHz} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=vss}
T {0.3 pF, three times the comparator's
input capacitance} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MS
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=pullup}
T {switch on-resistance near 0.3 k, small
beside RP so the common mode barely moves} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RP
w=1e-6
l=72.1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 270 0 0 {name=l13 lab=pullup}
C {lab_pin.sym} 200 330 0 0 {name=l14 lab=out}
T {RP plus switch equal to R1 + R2, so the
output sits at (1 + duty) / 2 of vdd} 230 280 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -280 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=en_b}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
