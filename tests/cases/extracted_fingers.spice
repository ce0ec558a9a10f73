* fingers of one device in both orders, with an edge finger, and devices that must stay apart
.subckt block D G S B
X0 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=3.8e-13 pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 D S G B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X5 D S B rppd l=3.1u w=1u b=0
X6 S G D B sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X8 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 D G 1.5e-15
Cw1 S B 2.5f
.ends block
