* buf_x2: X = A, output stage in two fingers
.subckt buf_x2 A X VDD VSS
Mn1 mid A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Mp1 mid A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
Mn2a X mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Mn2b X mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Mp2a X mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Mp2b X mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
