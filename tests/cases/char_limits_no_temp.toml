kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2

[[goal]]
figure = "inv_x1.area_um2"
max = 4.8384
