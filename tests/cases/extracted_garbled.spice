* a MOS line cut short
.subckt block D G S B
X0 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 D G sg13_lv_nmos ad=0.38p pd=2.38u w=2u l=0.13u
.ends block
