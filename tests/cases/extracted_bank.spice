* lamina_bank, extracted by Magic
.subckt lamina_bank in out b0 b1 bb0 bb1 vdd vss
X0 out b1 out vss sg13_lv_nmos ad=59f pd=0.74u as=4.1234p ps=52.3u w=0.2u l=1.2u pre_layout=0
X1 out bb1 out vdd sg13_lv_pmos ad=59f pd=0.74u as=0 ps=0 w=0.2u l=1u pre_layout=0
X2 vss in out vss sg13_lv_nmos ad=0.2771p pd=2.31u as=0.15485p ps=1.195u w=0.815u l=0.13u pre_layout=0
X3 out b1 out vss sg13_lv_nmos ad=0.104p pd=1.34u as=0 ps=0 w=0.2u l=1.2u pre_layout=0
X4 out in vdd vdd sg13_lv_pmos ad=0.171p pd=1.28u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X5 out bb1 out vdd sg13_lv_pmos ad=59f pd=0.74u as=0 ps=0 w=0.2u l=1u pre_layout=0
X6 out b0 out vss sg13_lv_nmos ad=59f pd=0.74u as=0 ps=0 w=0.2u l=1.2u pre_layout=0
X7 out in vss vss sg13_lv_nmos ad=0.15485p pd=1.195u as=0.2771p ps=2.31u w=0.815u l=0.13u pre_layout=0
X8 vdd in out vdd sg13_lv_pmos ad=0.306p pd=2.48u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X9 out bb0 out vdd sg13_lv_pmos ad=59f pd=0.74u as=0 ps=0 w=0.2u l=1u pre_layout=0
X10 vss b1 vss vss sg13_lv_nmos ad=0.114p pd=0.98u as=7.0512p ps=60.1u w=0.6u l=1.2u pre_layout=0
X11 vss b1 vss vss sg13_lv_nmos ad=0.114p pd=0.98u as=0 ps=0 w=0.6u l=1.2u pre_layout=0
Cw0 b0 b1 1.49468e-15
Cw1 b0 out 1.25e-16
Cw2 b1 out 2.6421e-16
Cw3 bb0 bb1 1.49667e-15
Cw4 bb0 out 1.1471e-16
Cw5 bb1 out 2.2435e-16
Cw6 in out 5.2121e-16
Cw7 out vdd 1.15189e-15
Cw8 out vss 1.44701e-15
Cw9 b1 vss 1.26173e-15
.ends lamina_bank
