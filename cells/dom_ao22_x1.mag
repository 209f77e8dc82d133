magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 864 734
<< pmos >>
rect 58 488 118 514
rect 404 552 570 612
rect 646 408 672 612
rect 748 388 774 612
<< nmos >>
rect 58 122 118 148
rect 244 54 270 262
rect 306 54 332 262
rect 408 54 434 262
rect 470 54 496 262
rect 646 54 672 262
rect 748 54 774 190
<< ndiff >>
rect 58 54 118 122
rect 58 148 118 216
rect 176 54 244 262
rect 270 54 306 262
rect 332 54 408 262
rect 434 54 470 262
rect 496 54 646 262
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
rect 190 68 222 100
rect 190 136 222 168
rect 354 140 386 172
rect 354 208 386 240
rect 518 68 550 100
rect 518 136 550 168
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
rect 244 18 270 54
rect 244 262 270 372
rect 210 372 270 432
rect 306 18 332 54
rect 306 262 332 372
rect 306 372 366 432
rect 408 18 434 54
rect 408 262 434 372
rect 402 372 462 432
rect 470 18 496 54
rect 470 262 496 276
rect 470 276 558 302
rect 498 302 558 336
rect 646 18 672 54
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
rect 224 386 256 418
rect 320 386 352 418
rect 416 386 448 418
rect 512 290 544 322
rect 660 314 692 346
rect 746 218 778 250
rect 313 492 345 524
<< metal1 >>
rect 0 -26 864 26
rect 0 646 864 698
rect 72 0 104 110
rect 72 526 104 646
rect 72 160 104 476
rect 104 434 172 466
rect 140 434 172 517
rect 140 485 355 517
rect 303 492 355 524
rect 180 68 232 168
rect 508 68 560 168
rect 180 68 560 100
rect 344 140 396 240
rect 140 208 778 240
rect 140 208 172 332
rect 746 208 778 260
rect 592 208 624 608
rect 684 68 736 168
rect 694 0 726 68
rect 694 488 726 646
rect 340 566 392 646
rect 786 68 838 168
rect 814 68 846 300
rect 795 296 846 608
rect 219 307 261 449
rect 315 307 357 449
rect 411 307 453 449
rect 507 280 549 449
rect 660 304 741 356
rect 699 304 741 449
<< labels >>
flabel metal1 660 304 741 356 0 FreeSans 80 0 0 0 CLK
port 1 nsew clock input
flabel metal1 411 307 453 449 0 FreeSans 80 0 0 0 A1
port 2 nsew signal input
flabel metal1 507 280 549 449 0 FreeSans 80 0 0 0 A2
port 3 nsew signal input
flabel metal1 315 307 357 449 0 FreeSans 80 0 0 0 B1
port 4 nsew signal input
flabel metal1 219 307 261 449 0 FreeSans 80 0 0 0 B2
port 5 nsew signal input
flabel metal1 795 296 846 608 0 FreeSans 80 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 646 864 698 0 FreeSans 80 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -26 864 26 0 FreeSans 80 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 440 208 480 240 0 FreeSans 80 0 0 0 dyn
flabel metal1 200 485 240 517 0 FreeSans 80 0 0 0 kg
flabel ndiff 570 180 640 220 0 FreeSans 80 0 0 0 n1
flabel ndiff 434 180 470 220 0 FreeSans 80 0 0 0 na
flabel ndiff 270 180 306 220 0 FreeSans 80 0 0 0 nb
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 864 672
string MASKHINTS_PSD 0 324 864 672
<< end >>
