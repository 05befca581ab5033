* lamina_garbled, extracted by Magic
.subckt lamina_garbled in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1.1u as=0.3p ps=2.3u w=0.5u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.2p pd=1.7u as==0.05p ps=0.9u w=0.7u l=0.13u pre_layout=0
Cw0 in out 3.3e-16
.ends lamina_garbled
