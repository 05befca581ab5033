v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSP
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=selb}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSN
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=selb}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {select inverter and its copy are equal
and stiff: a gate bounce on a weak
select line showed as a pulse-width
difference between the selections} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MTP
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=selb}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=selt}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MTN
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=selt}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
T {selt copies sel so that each
gate line of a TG is held by an
equal inverter} 460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAN
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=selb}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MAP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 0 {name=l21 lab=a}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=selt}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=y}
C {lab_pin.sym} 20 150 0 0 {name=l24 lab=vdd}
T {two fingers put y on the shared
drain, which halves its junction;
P at twice N for equal rise and fall} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MBN
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=selt}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MBP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 0 {name=l29 lab=b}
C {lab_pin.sym} 380 150 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 420 180 0 0 {name=l31 lab=y}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=vdd}
T {exact copy of the a gate for
equal delay on both paths} 460 20 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=sel}
C {opin.sym} -300 -340 0 0 {name=p4 lab=y}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
