* dev_inv_x1: Y = !A, the schematic of the device check's inverter case
.subckt dev_inv_x1 A Y VDD VSS
Mn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Mp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
