magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 288 734
<< pmos >>
rect 89 388 115 612
<< nmos >>
rect 89 54 115 202
<< ndiff >>
rect 21 54 89 202
rect 115 54 183 202
<< pdiff >>
rect 21 388 89 612
rect 115 388 183 612
<< ndc >>
rect 35 78 67 110
rect 35 150 67 182
rect 137 78 169 110
rect 137 150 169 182
<< pdc >>
rect 35 410 67 442
rect 35 486 67 518
rect 35 562 67 594
rect 137 410 169 442
rect 137 486 169 518
rect 137 562 169 594
<< poly >>
rect 89 18 115 54
rect 89 202 115 388
rect 89 612 115 648
rect 115 314 270 374
<< pc >>
rect 224 328 256 360
<< metal1 >>
rect 0 -26 288 26
rect 0 646 288 698
rect 137 26 169 192
rect 137 400 169 646
rect 27 68 69 281
rect 27 318 69 604
rect 27 318 261 350
rect 219 318 261 370
<< labels >>
flabel metal1 27 68 69 281 0 FreeSans 80 0 0 0 Y
port 1 nsew signal output
flabel metal1 0 646 288 698 0 FreeSans 80 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal1 0 -26 288 26 0 FreeSans 80 0 0 0 VSS
port 3 nsew ground bidirectional
flabel metal1 219 326 261 362 0 FreeSans 80 0 0 0 hi
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 288 672
string MASKHINTS_PSD 0 324 288 672
<< end >>
