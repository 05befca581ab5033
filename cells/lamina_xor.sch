v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1A
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {1.2 um per input, fanout about one into level two} 50 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MP1B
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -530 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=b_b}
C {lab_pin.sym} 320 -470 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MN1A1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -380 0 0 {name=l9 lab=x1}
C {lab_pin.sym} -20 -350 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 -320 0 0 {name=l11 lab=x1_s1}
C {lab_pin.sym} 20 -350 0 0 {name=l12 lab=vss}
T {half stacks of 0.8 um with swapped order, so each input sees both positions} 50 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN1A2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 0 {name=l13 lab=x1_s1}
C {lab_pin.sym} -20 -250 0 0 {name=l14 lab=b_b}
C {lab_pin.sym} 20 -220 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -250 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MN1B1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -380 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 280 -350 0 0 {name=l18 lab=b_b}
C {lab_pin.sym} 320 -320 0 0 {name=l19 lab=x1_s2}
C {lab_pin.sym} 320 -350 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MN1B2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 0 {name=l21 lab=x1_s2}
C {lab_pin.sym} 280 -250 0 0 {name=l22 lab=a}
C {lab_pin.sym} 320 -220 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -250 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MP2A
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 -500 0 0 {name=l26 lab=a_b}
C {lab_pin.sym} 820 -470 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 820 -500 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MP2B
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -530 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1080 -500 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1120 -470 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 1120 -500 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=MN2A1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -380 0 0 {name=l33 lab=x2}
C {lab_pin.sym} 780 -350 0 0 {name=l34 lab=a_b}
C {lab_pin.sym} 820 -320 0 0 {name=l35 lab=x2_s1}
C {lab_pin.sym} 820 -350 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MN2A2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -280 0 0 {name=l37 lab=x2_s1}
C {lab_pin.sym} 780 -250 0 0 {name=l38 lab=b}
C {lab_pin.sym} 820 -220 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -250 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -350 0 0 {name=MN2B1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -380 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 1080 -350 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1120 -320 0 0 {name=l43 lab=x2_s2}
C {lab_pin.sym} 1120 -350 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MN2B2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -280 0 0 {name=l45 lab=x2_s2}
C {lab_pin.sym} 1080 -250 0 0 {name=l46 lab=a_b}
C {lab_pin.sym} 1120 -220 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -250 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3A
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 420 30 0 0 {name=l51 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l52 lab=vdd}
T {P of level two sets the rise of y, and so the pulse width} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP3B
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 720 30 0 0 {name=l55 lab=y}
C {lab_pin.sym} 720 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN3A1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 0 {name=l57 lab=y}
C {lab_pin.sym} 380 150 0 0 {name=l58 lab=x1}
C {lab_pin.sym} 420 180 0 0 {name=l59 lab=y_s1}
C {lab_pin.sym} 420 150 0 0 {name=l60 lab=vss}
T {symmetric half stacks make the last NAND the same for either kind of cycle} 450 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN3A2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 220 0 0 {name=l61 lab=y_s1}
C {lab_pin.sym} 380 250 0 0 {name=l62 lab=x2}
C {lab_pin.sym} 420 280 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MN3B1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 120 0 0 {name=l65 lab=y}
C {lab_pin.sym} 680 150 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 720 180 0 0 {name=l67 lab=y_s2}
C {lab_pin.sym} 720 150 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MN3B2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 220 0 0 {name=l69 lab=y_s2}
C {lab_pin.sym} 680 250 0 0 {name=l70 lab=x1}
C {lab_pin.sym} 720 280 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 720 250 0 0 {name=l72 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=a_b}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=b}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=b_b}
C {opin.sym} -400 -520 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
