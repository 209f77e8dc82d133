* tap: ties NWell to VDD and the substrate to VSS
.subckt tap VDD VSS
.ends
