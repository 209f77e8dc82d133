magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 288 734
<< nsubdiff >>
rect 74 372 214 604
<< nsubdiffcont >>
rect 92 422 124 454
rect 92 490 124 522
rect 92 558 124 590
rect 164 422 196 454
rect 164 490 196 522
rect 164 558 196 590
<< psubdiff >>
rect 74 38 214 118
<< metal1 >>
rect 0 -26 288 26
rect 0 646 288 698
rect 82 412 206 646
rect 82 26 206 94
<< labels >>
flabel metal1 0 646 288 698 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -26 288 26 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string LEFclass CORE WELLTAP
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 288 672
string MASKHINTS_PSD 0 324 68 672 220 324 288 672 68 610 220 672
<< end >>
