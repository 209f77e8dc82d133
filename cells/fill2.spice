* fill2: rails and wells, two sites
.subckt fill2 VDD VSS
.ends
