magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -7 324 480 734
<< pmos >>
rect 89 388 115 612
rect 191 388 217 612
rect 293 412 319 612
<< nmos >>
rect 89 54 115 202
rect 191 54 217 202
rect 293 54 319 182
<< ndiff >>
rect 21 54 89 202
rect 115 54 191 202
rect 217 54 279 202
rect 279 54 293 182
rect 319 54 387 182
<< pdiff >>
rect 21 388 89 612
rect 115 388 191 612
rect 217 388 279 612
rect 279 412 293 612
rect 319 412 387 612
<< ndc >>
rect 35 78 67 110
rect 35 150 67 182
rect 137 78 169 110
rect 137 150 169 182
rect 239 68 271 100
rect 239 136 271 168
rect 341 68 373 100
rect 341 136 373 168
<< pdc >>
rect 35 410 67 442
rect 35 486 67 518
rect 35 562 67 594
rect 137 410 169 442
rect 137 486 169 518
rect 137 562 169 594
rect 239 426 271 458
rect 239 494 271 526
rect 239 562 271 594
rect 341 426 373 458
rect 341 494 373 526
rect 341 562 373 594
<< poly >>
rect 89 18 115 54
rect 89 202 115 388
rect 89 612 115 648
rect 191 18 217 54
rect 191 202 217 388
rect 191 612 217 648
rect 115 276 255 336
rect 293 18 319 54
rect 293 182 319 412
rect 293 612 319 648
rect 319 276 462 336
<< pc >>
rect 209 290 241 322
rect 416 290 448 322
<< metal1 >>
rect 0 -26 480 26
rect 0 646 480 698
rect 35 26 67 192
rect 239 26 271 178
rect 35 400 67 646
rect 239 416 271 646
rect 123 68 169 604
rect 341 68 373 604
rect 331 68 383 110
rect 209 280 341 332
rect 411 223 453 365
<< labels >>
flabel metal1 411 223 453 365 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 123 68 169 604 0 FreeSans 80 0 0 0 X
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
