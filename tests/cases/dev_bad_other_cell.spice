* a netlist of another cell
.subckt dev_buf A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
