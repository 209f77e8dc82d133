magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 864 734
<< pmos >>
rect 58 488 118 514
rect 646 408 672 612
rect 748 388 774 612
rect 404 552 570 612
<< nmos >>
rect 58 122 118 148
rect 238 54 264 262
rect 340 54 366 262
rect 442 54 468 262
rect 544 54 570 262
rect 646 54 672 262
rect 748 54 774 190
<< ndiff >>
rect 58 54 118 122
rect 58 148 118 216
rect 170 54 238 262
rect 366 54 442 262
rect 570 54 646 262
rect 264 54 340 262
rect 468 54 544 262
rect 672 54 718 262
rect 718 54 748 190
rect 774 54 842 190
<< pdiff >>
rect 58 420 118 488
rect 58 514 118 582
rect 336 552 404 612
rect 570 408 646 498
rect 584 498 646 552
rect 570 552 646 612
rect 672 408 748 612
rect 686 388 748 408
rect 774 388 842 612
<< ndc >>
rect 72 68 104 100
rect 72 170 104 202
rect 184 68 216 100
rect 184 136 216 168
rect 388 68 420 100
rect 388 136 420 168
rect 592 68 624 100
rect 592 136 624 168
rect 286 140 318 172
rect 286 208 318 240
rect 490 140 522 172
rect 490 208 522 240
rect 694 68 726 100
rect 694 136 726 168
rect 796 68 828 100
rect 796 136 828 168
<< pdc >>
rect 72 434 104 466
rect 72 536 104 568
rect 350 566 382 598
rect 592 430 624 462
rect 592 566 624 598
rect 694 498 726 530
rect 694 566 726 598
rect 796 430 828 462
rect 796 498 828 530
rect 796 566 828 598
<< poly >>
rect 18 122 58 148
rect 118 122 154 148
rect 18 488 58 514
rect 118 488 154 514
rect 18 148 44 488
rect 44 290 126 316
rect 126 276 186 336
rect 238 18 264 54
rect 340 18 366 54
rect 442 18 468 54
rect 544 18 570 54
rect 646 18 672 54
rect 238 262 264 276
rect 222 276 282 336
rect 340 262 366 276
rect 318 276 378 336
rect 442 262 468 276
rect 414 276 474 336
rect 544 262 570 276
rect 510 276 570 336
rect 646 262 672 408
rect 646 612 672 648
rect 672 300 706 360
rect 748 18 774 54
rect 748 190 774 388
rect 748 612 774 648
rect 732 204 792 264
rect 404 512 570 552
rect 404 612 570 648
rect 359 512 404 538
rect 299 478 359 538
<< pc >>
rect 140 290 172 322
rect 236 290 268 322
rect 332 290 364 322
rect 428 290 460 322
rect 524 290 556 322
rect 660 314 692 346
rect 746 218 778 250
rect 313 492 345 524
<< metal1 >>
rect 0 -26 864 26
rect 0 646 864 698
rect 72 0 104 110
rect 72 526 104 646
rect 174 68 226 168
rect 378 68 430 168
rect 582 68 634 168
rect 276 140 328 240
rect 480 140 532 240
rect 174 68 634 100
rect 684 68 736 168
rect 694 0 726 68
rect 786 68 838 168
rect 219 280 268 449
rect 315 280 364 449
rect 411 280 460 449
rect 507 280 556 449
rect 140 208 778 240
rect 140 208 172 332
rect 592 208 624 608
rect 660 304 741 356
rect 699 304 741 449
rect 746 208 778 260
rect 340 566 392 646
rect 694 488 726 646
rect 814 68 846 300
rect 795 296 846 608
rect 303 492 355 524
rect 72 160 104 476
rect 104 434 172 466
rect 140 434 172 517
rect 140 485 355 517
<< labels >>
flabel metal1 660 304 741 356 0 FreeSans 80 0 0 0 CLK
port 1 nsew clock input
flabel metal1 507 280 549 449 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 411 280 453 449 0 FreeSans 80 0 0 0 B
port 3 nsew signal input
flabel metal1 315 280 357 449 0 FreeSans 80 0 0 0 C
port 4 nsew signal input
flabel metal1 219 280 261 449 0 FreeSans 80 0 0 0 D
port 5 nsew signal input
flabel metal1 795 296 846 608 0 FreeSans 80 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 646 864 698 0 FreeSans 80 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -26 864 26 0 FreeSans 80 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 400 208 440 240 0 FreeSans 80 0 0 0 dyn
flabel metal1 200 485 240 517 0 FreeSans 80 0 0 0 kg
flabel ndiff 366 180 442 220 0 FreeSans 80 0 0 0 n1
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 864 672
string MASKHINTS_PSD 0 324 864 672
<< end >>
