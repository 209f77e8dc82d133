* Isdor test case for tests/kit.test, written for the project: a stand-in for dom_and2_x1
* whose CLK pin is a plain 2 fF, so its charge over a swing of VDD is 2 fF times VDD.
.subckt dom_and2_x1 CLK A B Y VDD VSS
Cclock CLK VSS 2f
Rout Y VSS 1meg
.ends
