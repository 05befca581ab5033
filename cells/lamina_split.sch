v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {first stage about half an inv_1, so the tap carries a light load} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2
l=0.13u
w=2.1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=t}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
T {drives two NAND inputs and the cross pair at the ring rate} 450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MN2
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 0 {name=l13 lab=t}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP3
l=0.13u
w=0.9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=c}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vdd}
T {one stage against two; width set so that both kinds of doubled cycle match at code 0 and code 8} 50 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=c}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=in}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPX1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=t}
C {lab_pin.sym} 420 130 0 0 {name=l27 lab=c}
C {lab_pin.sym} 420 100 0 0 {name=l28 lab=vdd}
T {cross pair near a third of the drivers, pulls the two crossings together} 450 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNX1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=c}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=t}
C {lab_pin.sym} 420 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPX2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=c}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=t}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNX2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 220 0 0 {name=l37 lab=t}
C {lab_pin.sym} 780 250 0 0 {name=l38 lab=c}
C {lab_pin.sym} 820 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l40 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=t}
C {opin.sym} -400 -560 0 0 {name=p3 lab=c}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
