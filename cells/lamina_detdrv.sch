v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MHEAD
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vsw}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {header wide enough that A and B see one stiff rail; its drop shows as detector offset} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MDEC
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vsw}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
T {decap on the switched rail, about 300 fF, for the same reason} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPA
l=0.13u
w=4.32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=vsw}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 -120 0 0 {name=l11 lab=out_b}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vdd}
T {A drives the clk_out_b filter; four fingers put its on-resistance near 1/20 of R1} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNA
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=out_b}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=in}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPB
l=0.13u
w=4.32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -180 0 0 {name=l17 lab=vsw}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=out_b}
C {lab_pin.sym} 620 -120 0 0 {name=l19 lab=out_t}
C {lab_pin.sym} 620 -150 0 0 {name=l20 lab=vdd}
T {B equals A so both filters see one driver} 640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNB
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 120 0 0 {name=l21 lab=out_t}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=out_b}
C {lab_pin.sym} 620 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MPD
l=0.13u
w=4.32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l26 lab=out_t}
C {lab_pin.sym} 920 -120 0 0 {name=l27 lab=dummy}
C {lab_pin.sym} 920 -150 0 0 {name=l28 lab=vdd}
T {dummy gives B the load that B gives A; on the plain rail, since its input is static while the rail is off} 940 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MND
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 0 {name=l29 lab=dummy}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=out_t}
C {lab_pin.sym} 920 180 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=out_t}
C {opin.sym} -300 -240 0 0 {name=p3 lab=out_b}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=en_b}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
T {P at 1.46 times N, where a 50% clk_out from lamina_outbuf reads within 0.8 mV of 50% at every corner on the detect bench.
The pulse widths that A and B pass follow the clk_out edge, so the ratio must be checked when the output stage changes} 340 100 0 0 0.2 0.2 {}
