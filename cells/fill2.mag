magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 192 734
<< metal1 >>
rect 0 -26 192 26
rect 0 646 192 698
<< labels >>
flabel metal1 0 646 192 698 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -26 192 26 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string LEFclass CORE SPACER
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 192 672
string MASKHINTS_PSD 0 324 192 672
<< end >>
