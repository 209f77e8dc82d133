* dom_and3_x1: Y = CLK & A & B & C, footed domino with a keeper fed back through kg
.subckt dom_and3_x1 CLK A B C Y VDD VSS
* precharge and keeper
Xpre dyn CLK VDD VDD sg13_lv_pmos w=1.02u l=0.13u
Xkeep dyn kg VDD VDD sg13_lv_pmos w=0.3u l=0.83u
* evaluate stack, A next to dyn, foot at the bottom
Xa dyn A n1 VSS sg13_lv_nmos w=1.04u l=0.13u
Xb n1 B n2 VSS sg13_lv_nmos w=1.04u l=0.13u
Xc n2 C n3 VSS sg13_lv_nmos w=1.04u l=0.13u
Xfoot n3 CLK VSS VSS sg13_lv_nmos w=1.04u l=0.13u
* keeper feedback inverter
Xfbp kg dyn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xfbn kg dyn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output inverter
Xoutp Y dyn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Xoutn Y dyn VSS VSS sg13_lv_nmos w=0.68u l=0.13u
.ends
