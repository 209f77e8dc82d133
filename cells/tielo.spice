* tielo: Y = 0 through an NMOS whose gate the PMOS diode holds high, so no gate sees VDD directly
.subckt tielo Y VDD VSS
Mp hi hi VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Mn Y hi VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
