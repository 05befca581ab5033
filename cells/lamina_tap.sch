v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {P against the N stack sets the threshold where rising and falling ring cycles come out equal} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPE
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=y}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vdd}
T {as MPA} 450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNA
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
T {signal device at the output end of the stack} 50 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNE
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
T {enable held high on the ring taps, the retimed select on the tracking tap} 50 80 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=en}
C {opin.sym} -400 -560 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
