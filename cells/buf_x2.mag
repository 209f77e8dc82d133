magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 480 734
<< pmos >>
rect 89 386 115 610
rect 191 386 217 610
rect 293 386 319 610
<< nmos >>
rect 89 54 115 202
rect 191 54 217 202
rect 293 54 319 202
<< ndiff >>
rect 21 54 89 202
rect 115 54 191 202
rect 217 54 293 202
rect 319 54 387 202
<< pdiff >>
rect 21 386 89 610
rect 115 386 191 610
rect 217 386 293 610
rect 319 386 387 610
<< ndc >>
rect 35 72 67 104
rect 35 140 67 172
rect 137 72 169 104
rect 137 140 169 172
rect 239 72 271 104
rect 239 140 271 172
rect 341 72 373 104
rect 341 140 373 172
<< pdc >>
rect 35 404 67 436
rect 35 472 67 504
rect 35 540 67 572
rect 137 404 169 436
rect 137 472 169 504
rect 137 540 169 572
rect 239 404 271 436
rect 239 472 271 504
rect 239 540 271 572
rect 341 404 373 436
rect 341 472 373 504
rect 341 540 373 572
<< poly >>
rect 89 18 115 54
rect 89 202 115 386
rect 89 610 115 646
rect 191 18 217 54
rect 191 202 217 386
rect 191 610 217 646
rect 293 18 319 54
rect 293 202 319 386
rect 293 610 319 646
rect 115 276 191 336
rect 217 276 255 336
rect 195 276 209 290
rect 319 276 462 336
<< pc >>
rect 209 290 241 322
rect 416 290 448 322
<< metal1 >>
rect 0 -26 480 26
rect 0 646 480 698
rect 31 26 71 182
rect 31 394 71 646
rect 235 26 275 182
rect 235 394 275 646
rect 115 62 173 610
rect 341 62 373 582
rect 209 280 373 332
rect 411 62 453 610
<< labels >>
flabel metal1 411 62 453 610 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 115 62 173 610 0 FreeSans 80 0 0 0 X
port 2 nsew signal output
flabel metal1 0 646 480 698 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -26 480 26 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 480 672
string MASKHINTS_PSD 0 324 480 672
<< end >>
