* dev_inv_x1 with no NMOS of the drawn W: X2 is 8 % over it, X0 3 % over it
.subckt dev_inv_x1 A Y VDD VSS
X2 Y A VSS VSS sg13_lv_nmos w=0.7992u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X0 Y A VSS VSS sg13_lv_nmos w=0.7622u l=0.13u
.ends dev_inv_x1
