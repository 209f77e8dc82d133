magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 288 734
<< pmos >>
rect 92 386 118 610
<< nmos >>
rect 92 54 118 181
<< ndiff >>
rect 24 54 92 181
rect 118 54 186 181
<< pdiff >>
rect 24 386 92 610
rect 118 386 186 610
<< ndc >>
rect 38 68 70 100
rect 140 68 172 100
<< pdc >>
rect 38 404 70 436
rect 38 472 70 504
rect 38 540 70 572
rect 140 404 172 436
rect 140 472 172 504
rect 140 540 172 572
<< poly >>
rect 92 18 118 54
rect 92 181 118 386
rect 92 610 118 646
rect 118 280 210 340
rect 210 280 270 294
rect 210 326 270 340
rect 210 294 224 326
rect 256 294 270 326
<< pc >>
rect 224 294 256 326
<< metal1 >>
rect 0 -26 288 26
rect 0 646 288 698
rect 34 26 74 182
rect 34 394 74 646
rect 115 62 173 610
rect 211 62 269 610
<< labels >>
flabel metal1 211 62 269 610 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 115 62 173 610 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 646 288 698 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -26 288 26 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 288 672
string MASKHINTS_PSD 0 324 288 672
<< end >>
