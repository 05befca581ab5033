* lamina_apart, extracted by Magic
.subckt lamina_apart a b c d vdd vss
X0 a b c vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X1 a b c vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.15u pre_layout=0
X2 a d c vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X3 a b c vss sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X4 a b c vdd sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X5 a b d vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X6 a b c vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X7 a b c vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=1
Cw0 a b 1.0e-15
.ends lamina_apart
