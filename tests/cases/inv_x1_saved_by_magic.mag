magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797923742
<< nwell >>
rect 0 324 288 734
<< nmos >>
rect 92 54 118 202
<< pmos >>
rect 92 386 118 610
<< ndiff >>
rect 24 172 92 202
rect 24 140 38 172
rect 70 140 92 172
rect 24 104 92 140
rect 24 72 38 104
rect 70 72 92 104
rect 24 54 92 72
rect 118 172 186 202
rect 118 140 140 172
rect 172 140 186 172
rect 118 104 186 140
rect 118 72 140 104
rect 172 72 186 104
rect 118 54 186 72
<< pdiff >>
rect 24 572 92 610
rect 24 540 38 572
rect 70 540 92 572
rect 24 504 92 540
rect 24 472 38 504
rect 70 472 92 504
rect 24 436 92 472
rect 24 404 38 436
rect 70 404 92 436
rect 24 386 92 404
rect 118 572 186 610
rect 118 540 140 572
rect 172 540 186 572
rect 118 504 186 540
rect 118 472 140 504
rect 172 472 186 504
rect 118 436 186 472
rect 118 404 140 436
rect 172 404 186 436
rect 118 386 186 404
<< ndiffc >>
rect 38 140 70 172
rect 38 72 70 104
rect 140 140 172 172
rect 140 72 172 104
<< pdiffc >>
rect 38 540 70 572
rect 38 472 70 504
rect 38 404 70 436
rect 140 540 172 572
rect 140 472 172 504
rect 140 404 172 436
<< poly >>
rect 92 610 118 646
rect 92 340 118 386
rect 92 326 270 340
rect 92 294 224 326
rect 256 294 270 326
rect 92 280 270 294
rect 92 202 118 280
rect 92 18 118 54
<< polycont >>
rect 224 294 256 326
<< metal1 >>
rect 0 646 288 698
rect 34 572 74 646
rect 34 540 38 572
rect 70 540 74 572
rect 34 504 74 540
rect 34 472 38 504
rect 70 472 74 504
rect 34 436 74 472
rect 34 404 38 436
rect 70 404 74 436
rect 34 394 74 404
rect 115 572 173 610
rect 115 540 140 572
rect 172 540 173 572
rect 115 504 173 540
rect 115 472 140 504
rect 172 472 173 504
rect 115 436 173 472
rect 115 404 140 436
rect 172 404 173 436
rect 34 172 74 182
rect 34 140 38 172
rect 70 140 74 172
rect 34 104 74 140
rect 34 72 38 104
rect 70 72 74 104
rect 34 26 74 72
rect 115 172 173 404
rect 115 140 140 172
rect 172 140 173 172
rect 115 104 173 140
rect 115 72 140 104
rect 172 72 173 104
rect 115 62 173 72
rect 211 326 269 610
rect 211 294 224 326
rect 256 294 269 326
rect 211 62 269 294
rect 0 -26 288 26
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
string FIXED_BBOX 0 0 288 672
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 324 288 672
<< end >>
