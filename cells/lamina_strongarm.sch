v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 370 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l4 lab=vss}
T {tail switch, wide for a fast integration} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MIP
l=2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 300 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -180 270 0 0 {name=l6 lab=xp}
C {lab_pin.sym} -180 300 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 330 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MIN
l=2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 220 270 0 0 {name=l10 lab=xn}
C {lab_pin.sym} 220 300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 330 0 0 {name=l12 lab=tail}
T {input pair, W L = 8 um2, chosen for 2 mV sigma
of threshold difference; it measures about 5 mV} 250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=MNP
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 150 0 0 {name=l13 lab=on}
C {lab_pin.sym} -180 120 0 0 {name=l14 lab=op}
C {lab_pin.sym} -180 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 180 0 0 {name=l16 lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MNN
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 150 0 0 {name=l17 lab=op}
C {lab_pin.sym} 220 120 0 0 {name=l18 lab=on}
C {lab_pin.sym} 220 150 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 180 0 0 {name=l20 lab=xn}
T {latch NMOS, short for a fast regeneration, so op and on
separate before their common mode falls far} 250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPP
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 0 0 0 {name=l21 lab=on}
C {lab_pin.sym} -180 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -180 30 0 0 {name=l24 lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPN
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=op}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l28 lab=on}
T {latch PMOS, same size as the latch NMOS; a stronger
NMOS side let op and on collapse together at ss 85 C} 250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=MCP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -520 0 0 0 {name=l29 lab=clk}
C {lab_pin.sym} -480 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -480 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -480 30 0 0 {name=l32 lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MCN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 0 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 520 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l36 lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 0 {name=MCXP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -520 200 0 0 {name=l37 lab=clk}
C {lab_pin.sym} -480 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -480 200 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -480 230 0 0 {name=l40 lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MCXN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 200 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 520 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 520 230 0 0 {name=l44 lab=xn}
T {precharge of both outputs and both integration
nodes while clk is low, which clears any memory
of the last decision} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MSP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -200 0 0 {name=l45 lab=sbp}
C {lab_pin.sym} 820 -230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l48 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -200 0 0 {name=MSP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 930 -200 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 970 -230 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 970 -200 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 970 -170 0 0 {name=l52 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MSN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -50 0 0 {name=l53 lab=sbp}
C {lab_pin.sym} 820 -80 0 0 {name=l54 lab=q}
C {lab_pin.sym} 820 -50 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 -20 0 0 {name=l56 lab=sq}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MSN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 100 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 820 70 0 0 {name=l58 lab=sq}
C {lab_pin.sym} 820 100 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 130 0 0 {name=l60 lab=vss}
T {NAND SR latch, set by op falling} 800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MRP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -200 0 0 {name=l61 lab=sbn}
C {lab_pin.sym} 1220 -230 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l64 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -200 0 0 {name=MRP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1330 -200 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1370 -230 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1370 -200 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1370 -170 0 0 {name=l68 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MRN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -50 0 0 {name=l69 lab=sbn}
C {lab_pin.sym} 1220 -80 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1220 -50 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 -20 0 0 {name=l72 lab=rq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MRN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l73 lab=q}
C {lab_pin.sym} 1220 70 0 0 {name=l74 lab=rq}
C {lab_pin.sym} 1220 100 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 130 0 0 {name=l76 lab=vss}
T {reset side, a mirror of the set side so
op and on see equal loads} 1200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MBP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l101 lab=op}
C {lab_pin.sym} 820 270 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l104 lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MBN1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 400 0 0 {name=l105 lab=op}
C {lab_pin.sym} 820 370 0 0 {name=l106 lab=sp}
C {lab_pin.sym} 820 400 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 430 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 300 0 0 {name=MBP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 930 300 0 0 {name=l111 lab=sp}
C {lab_pin.sym} 970 270 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 970 300 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 970 330 0 0 {name=l114 lab=sbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=MBN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 930 400 0 0 {name=l115 lab=sp}
C {lab_pin.sym} 970 370 0 0 {name=l116 lab=sbp}
C {lab_pin.sym} 970 400 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 970 430 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MBP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l121 lab=on}
C {lab_pin.sym} 1220 270 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l124 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MBN3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 400 0 0 {name=l125 lab=on}
C {lab_pin.sym} 1220 370 0 0 {name=l126 lab=sn}
C {lab_pin.sym} 1220 400 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 430 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 300 0 0 {name=MBP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1330 300 0 0 {name=l131 lab=sn}
C {lab_pin.sym} 1370 270 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 1370 300 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1370 330 0 0 {name=l134 lab=sbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 400 0 0 {name=MBN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1330 400 0 0 {name=l135 lab=sn}
C {lab_pin.sym} 1370 370 0 0 {name=l136 lab=sbn}
C {lab_pin.sym} 1370 400 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1370 430 0 0 {name=l138 lab=vss}
T {small buffers between op, on and the SR latch, because the latch
loads its inputs differently in each state and that gave several
millivolts of hysteresis} 800 480 0 0 0.2 0.2 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -260 0 0 {name=p3 lab=clk}
C {opin.sym} -800 -240 0 0 {name=p4 lab=q}
C {opin.sym} -800 -220 0 0 {name=p5 lab=qb}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -180 0 0 {name=p7 lab=vss}
