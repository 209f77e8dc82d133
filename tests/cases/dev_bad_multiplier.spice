* dev_inv_x1 with a multiplier that is not a whole count
.subckt dev_inv_x1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1.5
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
