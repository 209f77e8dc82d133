* fill1: rails and wells, one site
.subckt fill1 VDD VSS
.ends
