* Test case: the dom_and2_x1 netlist of signoff extract at main bfe7f4e, with the keeper line X2 repeated as X9
* dom_and2_x1, extracted by Magic
.subckt dom_and2_x1 CLK A B Y VDD VSS
X0 VSS dyn kg VSS sg13_lv_nmos ad=61.5f pd=0.71u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 Y dyn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=61.5f ps=0.71u w=0.3u l=0.13u pre_layout=0
X2 VDD kg dyn VDD sg13_lv_pmos ad=0.102p pd=1.28u as=87.99999f ps=0.88u w=0.3u l=0.83u pre_layout=0
X9 VDD kg dyn VDD sg13_lv_pmos ad=0.102p pd=1.28u as=87.99999f ps=0.88u w=0.3u l=0.83u pre_layout=0
X3 dyn CLK VDD VDD sg13_lv_pmos ad=87.99999f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 Y dyn VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2009p ps=1.53u w=1.12u l=0.13u pre_layout=0
X5 dyn A n1 VSS sg13_lv_nmos ad=0.3536p pd=2.76u as=93.59999f ps=1.22u w=1.04u l=0.13u pre_layout=0
X6 n1 B n2 VSS sg13_lv_nmos ad=93.59999f pd=1.22u as=0.1976p ps=1.42u w=1.04u l=0.13u pre_layout=0
X7 n2 CLK VSS VSS sg13_lv_nmos ad=0.1976p pd=1.42u as=0.3536p ps=2.76u w=1.04u l=0.13u pre_layout=0
X8 VDD dyn kg VDD sg13_lv_pmos ad=0.2009p pd=1.53u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 A B 1.0226e-16
Cw1 A VDD 3.36e-18
Cw2 A VDD 2.694e-17
Cw3 A VSS 6.17e-18
Cw4 A VSS 5.446e-17
Cw5 A dyn 1.5172e-16
Cw6 A kg 7.528e-17
Cw7 B CLK 3.454e-17
Cw8 B VDD 1.31e-17
Cw9 B VDD 6.19e-17
Cw10 B VSS 6.33e-18
Cw11 B VSS 4.241e-17
Cw12 B dyn 1.463e-16
Cw13 B kg 6.203e-17
Cw14 B n1 1.43e-18
Cw15 CLK VDD 1.949e-17
Cw16 CLK VDD 8.464e-17
Cw17 CLK VSS 4.889e-17
Cw18 CLK VSS 1.3698e-16
Cw19 CLK dyn 9.938e-17
Cw20 CLK kg 8.25e-18
Cw21 VDD VSS 7.59e-18
Cw22 VDD VSS 1.741e-17
Cw23 VDD VSS 1.9146e-16
Cw24 VDD Y 1.313e-17
Cw25 VDD Y 1.4773e-16
Cw26 VDD dyn 1.1579e-16
Cw27 VDD dyn 1.9996e-16
Cw28 VDD kg 1.5911e-16
Cw29 VDD kg 2.6651e-16
Cw30 VSS Y 6.988e-17
Cw31 VSS Y 1.2124e-16
Cw32 VSS dyn 1.4916e-16
Cw33 VSS dyn 3.4403e-16
Cw34 VSS kg 5.187e-17
Cw35 VSS kg 6.095e-17
Cw36 VSS n1 3.42e-18
Cw37 VSS n2 1.05e-17
Cw38 Y dyn 2.864e-17
Cw39 Y kg 5.169e-17
Cw40 dyn kg 1.9739e-16
Cw41 dyn n1 1.209e-17
Cw42 dyn n2 1.843e-17
.ends dom_and2_x1
