* lamina_bad_value, extracted by Magic
.subckt lamina_bad_value in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1.1u as=0.3p ps=2.3u w=0.5u l=0.13u pre_layout=0
Cw0 in out 3.3q-16
.ends lamina_bad_value
