* dev_inv_x1 with the NMOS W and L swapped
.subckt dev_inv_x1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.13u l=0.74u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends dev_inv_x1
