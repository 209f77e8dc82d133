magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 864 734
<< pmos >>
rect 89 408 115 612
rect 191 552 357 612
rect 641 552 667 612
rect 749 388 775 612
<< nmos >>
rect 147 54 173 262
rect 209 54 235 262
rect 271 54 297 262
rect 333 54 359 262
rect 395 54 421 262
rect 641 64 667 124
rect 749 64 775 200
<< ndiff >>
rect 21 54 147 262
rect 173 54 209 262
rect 235 54 271 262
rect 297 54 333 262
rect 359 54 395 262
rect 421 54 489 262
rect 573 64 641 124
rect 667 64 749 124
rect 681 124 749 200
rect 775 64 843 200
<< pdiff >>
rect 21 408 89 612
rect 115 408 161 552
rect 161 420 183 480
rect 115 552 191 612
rect 357 552 425 612
rect 573 552 641 612
rect 667 552 681 612
rect 681 388 749 612
rect 775 388 843 612
<< ndc >>
rect 35 68 67 100
rect 35 136 67 168
rect 443 100 475 132
rect 443 168 475 200
rect 587 78 619 110
rect 695 78 727 110
rect 695 154 727 186
rect 797 78 829 110
rect 797 154 829 186
<< pdc >>
rect 35 422 67 454
rect 35 552 67 584
rect 137 434 169 466
rect 379 566 411 598
rect 587 566 619 598
rect 695 430 727 462
rect 695 498 727 530
rect 695 566 727 598
rect 797 430 829 462
rect 797 498 829 530
rect 797 566 829 598
<< poly >>
rect 147 18 173 54
rect 147 262 173 276
rect 89 276 173 302
rect 29 276 89 336
rect 89 302 115 408
rect 89 612 115 648
rect 209 18 235 54
rect 209 262 235 338
rect 175 338 235 398
rect 271 18 297 54
rect 271 262 297 400
rect 271 400 331 460
rect 333 18 359 54
rect 333 262 359 338
rect 333 338 367 364
rect 367 338 427 398
rect 395 18 421 54
rect 395 262 421 276
rect 395 276 475 302
rect 475 276 535 336
rect 191 512 357 552
rect 191 612 357 648
rect 357 512 367 538
rect 367 478 427 538
rect 641 18 667 64
rect 641 124 667 552
rect 641 612 667 648
rect 749 18 775 64
rect 749 200 775 388
rect 749 612 775 648
rect 667 290 749 316
rect 503 138 563 198
rect 563 152 641 178
<< pc >>
rect 43 290 75 322
rect 189 352 221 384
rect 285 414 317 446
rect 381 352 413 384
rect 489 290 521 322
rect 381 492 413 524
rect 517 152 549 184
<< metal1 >>
rect 0 -26 864 26
rect 0 646 864 698
rect 35 26 67 178
rect 35 412 67 646
rect 27 223 75 365
rect 117 136 149 466
rect 117 434 179 466
rect 117 136 475 168
rect 443 90 475 210
rect 443 152 549 184
rect 517 142 549 194
rect 219 223 261 365
rect 189 330 261 365
rect 189 365 231 394
rect 211 483 269 609
rect 211 483 317 525
rect 285 404 317 525
rect 381 307 453 449
rect 489 280 549 449
rect 371 492 619 524
rect 587 68 619 608
rect 369 566 421 598
rect 379 566 411 646
rect 695 26 727 196
rect 695 420 727 646
rect 795 68 837 608
<< labels >>
flabel metal1 27 223 75 365 0 FreeSans 80 0 0 0 CLK
port 1 nsew clock input
flabel metal1 489 307 549 449 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 381 307 453 449 0 FreeSans 80 0 0 0 B
port 3 nsew signal input
flabel metal1 211 525 269 609 0 FreeSans 80 0 0 0 C
port 4 nsew signal input
flabel metal1 219 223 261 342 0 FreeSans 80 0 0 0 D
port 5 nsew signal input
flabel metal1 795 68 837 608 0 FreeSans 80 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 646 864 698 0 FreeSans 80 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -26 864 26 0 FreeSans 80 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 117 260 149 300 0 FreeSans 80 0 0 0 dyn
flabel metal1 587 300 619 340 0 FreeSans 80 0 0 0 kg
flabel ndiff 359 180 395 220 0 FreeSans 80 0 0 0 n1
flabel ndiff 297 180 333 220 0 FreeSans 80 0 0 0 n2
flabel ndiff 235 180 271 220 0 FreeSans 80 0 0 0 n3
flabel ndiff 173 180 209 220 0 FreeSans 80 0 0 0 n4
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 864 672
string MASKHINTS_PSD 0 324 864 672
<< end >>
