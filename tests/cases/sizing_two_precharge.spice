* Test case: sizing_gate.spice with the precharge device X3 repeated as X9
* dom_and2_x1, extracted by Magic
.subckt dom_and2_x1 CLK A B Y VDD VSS
X0 VSS dyn kg VSS sg13_lv_nmos ad=61.5f pd=0.71u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 Y dyn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=61.5f ps=0.71u w=0.3u l=0.13u pre_layout=0
X2 VDD kg dyn VDD sg13_lv_pmos ad=0.102p pd=1.28u as=87.99999f ps=0.88u w=0.3u l=0.83u pre_layout=0
X3 dyn CLK VDD VDD sg13_lv_pmos ad=87.99999f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X9 dyn CLK VDD VDD sg13_lv_pmos ad=87.99999f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 Y dyn VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2009p ps=1.53u w=1.12u l=0.13u pre_layout=0
X5 dyn A n1 VSS sg13_lv_nmos ad=0.3536p pd=2.76u as=93.59999f ps=1.22u w=1.04u l=0.13u pre_layout=0
X6 n1 B n2 VSS sg13_lv_nmos ad=93.59999f pd=1.22u as=0.1976p ps=1.42u w=1.04u l=0.13u pre_layout=0
X7 n2 CLK VSS VSS sg13_lv_nmos ad=0.1976p pd=1.42u as=0.3536p ps=2.76u w=1.04u l=0.13u pre_layout=0
X8 VDD dyn kg VDD sg13_lv_pmos ad=0.2009p pd=1.53u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 A B 1.0226e-16
Cw1 A VDD 3.36e-18
.ends dom_and2_x1
