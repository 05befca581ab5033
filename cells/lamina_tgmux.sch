v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MIAP
l=0.13u
w=2.1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=a_n}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {input inverter, so the NAND drives one gate and not the TG} 50 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MIAN
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -480 0 0 {name=l5 lab=a_n}
C {lab_pin.sym} -20 -450 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -420 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -450 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MIBP
l=0.13u
w=2.1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=b}
C {lab_pin.sym} 420 -570 0 0 {name=l11 lab=b_n}
C {lab_pin.sym} 420 -600 0 0 {name=l12 lab=vdd}
T {same as the other input for equal delay} 450 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=MIBN
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -480 0 0 {name=l13 lab=b_n}
C {lab_pin.sym} 380 -450 0 0 {name=l14 lab=b}
C {lab_pin.sym} 420 -420 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -450 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSP
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 20 -270 0 0 {name=l19 lab=selb}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=vdd}
T {select inverter and its copy are equal and stiff, so TG gate kick is the same for both selections} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MSN
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 0 {name=l21 lab=selb}
C {lab_pin.sym} -20 -150 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 20 -120 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MTP
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l26 lab=selb}
C {lab_pin.sym} 420 -270 0 0 {name=l27 lab=selt}
C {lab_pin.sym} 420 -300 0 0 {name=l28 lab=vdd}
T {selt copies sel through an equal inverter} 450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MTN
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 0 {name=l29 lab=selt}
C {lab_pin.sym} 380 -150 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 420 -120 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAN
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=selb}
C {lab_pin.sym} 20 30 0 0 {name=l35 lab=a_n}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=vss}
T {a wider TG adds more drain than it saves in resistance} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MAP
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 0 {name=l37 lab=a_n}
C {lab_pin.sym} -20 150 0 0 {name=l38 lab=selt}
C {lab_pin.sym} 20 180 0 0 {name=l39 lab=y}
C {lab_pin.sym} 20 150 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MBN
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l41 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l42 lab=selt}
C {lab_pin.sym} 420 30 0 0 {name=l43 lab=b_n}
C {lab_pin.sym} 420 0 0 0 {name=l44 lab=vss}
T {exact copy of the a gate} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MBP
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 0 {name=l45 lab=b_n}
C {lab_pin.sym} 380 150 0 0 {name=l46 lab=selb}
C {lab_pin.sym} 420 180 0 0 {name=l47 lab=y}
C {lab_pin.sym} 420 150 0 0 {name=l48 lab=vdd}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=sel}
C {opin.sym} -400 -540 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
