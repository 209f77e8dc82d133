* tiehi: Y = 1 through a PMOS whose gate the NMOS diode holds low, so no gate sees VSS directly
.subckt tiehi Y VDD VSS
Mn lo lo VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Mp Y lo VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
