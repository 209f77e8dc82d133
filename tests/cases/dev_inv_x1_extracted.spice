* dev_inv_x1, in the form that signoff extract writes
.subckt dev_inv_x1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u
+ w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 7.855e-17
Cw1 A Y 6.0689e-16
.ends dev_inv_x1
