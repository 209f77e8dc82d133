* dev_inv_x1 with the NMOS listed as m=2, two devices where the layout holds one
.subckt dev_inv_x1 A Y VDD VSS
Mn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2
Mp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
