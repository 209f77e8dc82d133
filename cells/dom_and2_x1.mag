magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 768 734
<< pmos >>
rect 89 408 115 612
rect 191 552 357 612
rect 539 552 565 612
rect 647 388 673 612
<< nmos >>
rect 89 54 115 262
rect 191 54 217 262
rect 253 54 279 262
rect 539 64 565 124
rect 647 64 673 200
<< ndiff >>
rect 21 54 89 262
rect 115 54 191 262
rect 217 54 253 262
rect 279 54 347 262
rect 471 64 539 124
rect 565 64 647 124
rect 579 124 647 200
rect 673 64 741 200
<< pdiff >>
rect 21 408 89 612
rect 115 408 177 552
rect 177 446 183 502
rect 115 552 191 612
rect 357 552 425 612
rect 471 552 539 612
rect 565 552 579 612
rect 579 388 647 612
rect 673 388 741 612
<< ndc >>
rect 35 68 67 100
rect 35 136 67 168
rect 301 100 333 132
rect 301 168 333 200
rect 485 78 517 110
rect 593 78 625 110
rect 593 154 625 186
rect 695 78 727 110
rect 695 154 727 186
<< pdc >>
rect 35 552 67 584
rect 35 422 67 454
rect 137 566 169 598
rect 137 458 169 490
rect 379 566 411 598
rect 485 566 517 598
rect 593 430 625 462
rect 593 498 625 530
rect 593 566 625 598
rect 695 430 727 462
rect 695 498 727 530
rect 695 566 727 598
<< poly >>
rect 89 18 115 54
rect 89 262 115 408
rect 89 612 115 648
rect 29 286 89 346
rect 191 18 217 54
rect 191 262 217 372
rect 191 372 275 432
rect 253 18 279 54
rect 253 262 279 276
rect 253 276 313 336
rect 191 516 357 552
rect 191 612 357 648
rect 297 478 357 516
rect 539 18 565 64
rect 539 124 565 552
rect 539 612 565 648
rect 647 18 673 64
rect 647 200 673 388
rect 647 612 673 648
rect 379 276 439 336
rect 439 290 539 316
rect 565 290 647 316
<< pc >>
rect 43 300 75 332
rect 229 386 261 418
rect 267 290 299 322
rect 311 492 343 524
rect 393 290 425 322
<< metal1 >>
rect 0 -26 768 26
rect 0 646 768 698
rect 35 26 67 178
rect 27 223 75 365
rect 35 412 67 646
rect 137 136 169 608
rect 169 136 425 168
rect 301 90 333 210
rect 393 168 425 332
rect 267 280 357 332
rect 315 307 357 449
rect 219 376 261 533
rect 301 492 485 524
rect 485 68 517 608
rect 369 566 421 646
rect 593 26 625 196
rect 593 420 625 646
rect 695 68 741 608
<< labels >>
flabel metal1 27 223 75 365 0 FreeSans 80 0 0 0 CLK
port 1 nsew clock input
flabel metal1 315 307 357 449 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 219 376 261 533 0 FreeSans 80 0 0 0 B
port 3 nsew signal input
flabel metal1 695 68 741 608 0 FreeSans 80 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 646 768 698 0 FreeSans 80 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -26 768 26 0 FreeSans 80 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal1 137 400 169 440 0 FreeSans 80 0 0 0 dyn
flabel metal1 485 300 517 340 0 FreeSans 80 0 0 0 kg
flabel ndiff 217 180 253 220 0 FreeSans 80 0 0 0 n1
flabel ndiff 115 180 191 220 0 FreeSans 80 0 0 0 n2
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 768 672
string MASKHINTS_PSD 0 324 768 672
<< end >>
