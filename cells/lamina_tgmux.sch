v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPI1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=sel}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=sb}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=vdd}
T {local select inverters, so both muxes' gates have the same stiffness whatever drives sel} -350 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MNI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -130 0 0 {name=l5 lab=sb}
C {lab_pin.sym} -420 -100 0 0 {name=l6 lab=sel}
C {lab_pin.sym} -380 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MPI2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -120 -300 0 0 {name=l10 lab=sb}
C {lab_pin.sym} -80 -270 0 0 {name=l11 lab=st}
C {lab_pin.sym} -80 -300 0 0 {name=l12 lab=vdd}
T {as MPI1} -50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MNI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -130 0 0 {name=l13 lab=st}
C {lab_pin.sym} -120 -100 0 0 {name=l14 lab=sb}
C {lab_pin.sym} -80 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -80 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MPDA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -420 300 0 0 {name=l18 lab=a}
C {lab_pin.sym} -380 330 0 0 {name=l19 lab=ai}
C {lab_pin.sym} -380 300 0 0 {name=l20 lab=vdd}
T {input inverter at the splitter input's ratio and two thirds of its gate, so the tap's load stays near the one it was sized against and the gate gets a stiff edge} -350 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MNDA
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 470 0 0 {name=l21 lab=ai}
C {lab_pin.sym} -420 500 0 0 {name=l22 lab=a}
C {lab_pin.sym} -380 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -380 500 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MPDB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -120 300 0 0 {name=l26 lab=b}
C {lab_pin.sym} -80 330 0 0 {name=l27 lab=bi}
C {lab_pin.sym} -80 300 0 0 {name=l28 lab=vdd}
T {as MPDA, on the other input} -50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MNDB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 470 0 0 {name=l29 lab=bi}
C {lab_pin.sym} -120 500 0 0 {name=l30 lab=b}
C {lab_pin.sym} -80 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -80 500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 0 {name=l33 lab=yi}
C {lab_pin.sym} 280 -100 0 0 {name=l34 lab=st}
C {lab_pin.sym} 320 -70 0 0 {name=l35 lab=ai}
C {lab_pin.sym} 320 -100 0 0 {name=l36 lab=vss}
T {drives only the output inverter's gates, so it can be small} 350 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPA
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=l37 lab=ai}
C {lab_pin.sym} 280 -300 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 320 -270 0 0 {name=l39 lab=yi}
C {lab_pin.sym} 320 -300 0 0 {name=l40 lab=vdd}
T {as MNA} 350 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 0 {name=l41 lab=yi}
C {lab_pin.sym} 680 -100 0 0 {name=l42 lab=sb}
C {lab_pin.sym} 720 -70 0 0 {name=l43 lab=bi}
C {lab_pin.sym} 720 -100 0 0 {name=l44 lab=vss}
T {the off gate repeats the on one, so yi carries the same drains in both modes} 750 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPB
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l45 lab=bi}
C {lab_pin.sym} 680 -300 0 0 {name=l46 lab=st}
C {lab_pin.sym} 720 -270 0 0 {name=l47 lab=yi}
C {lab_pin.sym} 720 -300 0 0 {name=l48 lab=vdd}
T {as MNB} 750 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPO
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 lab=yi}
C {lab_pin.sym} 1120 -270 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1120 -300 0 0 {name=l52 lab=vdd}
T {output inverter restores the tap's polarity at the splitter; its ratio balances the two kinds of doubled cycle at codes 0 and 8} 1150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MNO
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -130 0 0 {name=l53 lab=y}
C {lab_pin.sym} 1080 -100 0 0 {name=l54 lab=yi}
C {lab_pin.sym} 1120 -70 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l56 lab=vss}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -800 -580 0 0 {name=p2 lab=b}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=sel}
C {opin.sym} -800 -540 0 0 {name=p4 lab=y}
C {iopin.sym} -800 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=vss}
