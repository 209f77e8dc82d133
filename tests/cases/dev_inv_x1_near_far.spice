* dev_inv_x1 with no NMOS of the drawn W: X0 is 3 % over it, X2 8 % over it
.subckt dev_inv_x1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.7622u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos w=0.7992u l=0.13u
.ends dev_inv_x1
