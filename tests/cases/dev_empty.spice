* dev_empty: a row cell with no device
.subckt dev_empty VDD VSS
.ends
