* dom_ao22_x1: Y = CLK & (A1 & A2 | B1 & B2), footed domino with a keeper fed back through kg
.subckt dom_ao22_x1 CLK A1 A2 B1 B2 Y VDD VSS
* precharge and keeper
Xpre dyn CLK VDD VDD sg13_lv_pmos w=1.02u l=0.13u
Xkeep dyn kg VDD VDD sg13_lv_pmos w=0.3u l=0.83u
* evaluate: two series pairs in parallel from dyn to n1, A1 and B1 next to dyn, foot at the bottom
Xa1 dyn A1 na VSS sg13_lv_nmos w=1.04u l=0.13u
Xa2 na A2 n1 VSS sg13_lv_nmos w=1.04u l=0.13u
Xb1 dyn B1 nb VSS sg13_lv_nmos w=1.04u l=0.13u
Xb2 nb B2 n1 VSS sg13_lv_nmos w=1.04u l=0.13u
Xfoot n1 CLK VSS VSS sg13_lv_nmos w=1.04u l=0.13u
* keeper feedback inverter
Xfbp kg dyn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xfbn kg dyn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output inverter
Xoutp Y dyn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Xoutn Y dyn VSS VSS sg13_lv_nmos w=0.68u l=0.13u
.ends
