v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {first stage light on the doubler's output NAND, P at 1.67 times N for equal edges} 50 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2
l=0.13u
w=4.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdd}
T {about 2.3 times the first stage, P at 1.64 times N} 450 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2
l=0.13u
w=2.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3
l=0.13u
w=10.4u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=out}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=vdd}
T {last stage for 50 fF; every node settles at the top code, with about 2.3 per stage} 850 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3
l=0.13u
w=6.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=out}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vss}
