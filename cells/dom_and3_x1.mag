magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 324 768 734
<< pmos >>
rect 58 454 118 480
rect 279 552 445 612
rect 521 408 547 612
rect 623 388 649 612
<< nmos >>
rect 58 122 118 148
rect 301 54 327 262
rect 363 54 389 262
rect 425 54 451 262
rect 521 54 547 262
rect 623 54 649 190
<< ndiff >>
rect 58 54 118 122
rect 58 148 118 216
rect 233 54 301 262
rect 327 54 363 262
rect 389 54 425 262
rect 451 54 521 262
rect 547 54 623 190
rect 547 190 593 262
rect 649 54 717 190
<< pdiff >>
rect 58 386 118 454
rect 58 480 118 612
rect 118 552 279 612
rect 445 552 521 612
rect 475 408 521 552
rect 547 408 623 612
rect 561 388 623 408
rect 649 388 717 612
<< ndc >>
rect 247 68 279 100
rect 569 68 601 100
rect 671 68 703 100
rect 247 136 279 168
rect 569 136 601 168
rect 671 136 703 168
rect 72 68 104 100
rect 72 170 104 202
<< pdc >>
rect 72 400 104 432
rect 72 566 104 598
rect 140 566 172 598
rect 467 566 499 598
rect 569 498 601 530
rect 671 498 703 530
rect 569 566 601 598
rect 671 566 703 598
<< poly >>
rect 18 122 44 480
rect 18 122 58 148
rect 118 122 154 148
rect 18 454 58 480
rect 118 454 154 480
rect 44 290 126 316
rect 126 276 186 336
rect 301 18 327 54
rect 301 262 327 302
rect 293 276 301 302
rect 233 276 293 336
rect 363 18 389 54
rect 363 262 389 398
rect 329 338 389 398
rect 425 18 451 54
rect 425 262 451 336
rect 425 276 485 336
rect 521 18 547 54
rect 521 262 547 408
rect 521 612 547 648
rect 547 300 581 360
rect 623 18 649 54
rect 623 190 649 388
rect 623 612 649 648
rect 607 204 667 264
rect 279 512 445 552
rect 279 612 445 648
rect 250 512 279 538
rect 190 478 250 538
<< pc >>
rect 140 290 172 322
rect 247 290 279 322
rect 343 352 375 384
rect 439 290 471 322
rect 535 314 567 346
rect 621 218 653 250
rect 204 492 236 524
<< metal1 >>
rect 0 -26 768 26
rect 0 646 768 698
rect 72 0 104 110
rect 559 68 611 168
rect 569 0 601 68
rect 559 498 611 598
rect 569 598 601 672
rect 62 566 182 598
rect 72 598 172 672
rect 40 160 72 524
rect 40 160 104 212
rect 40 390 104 442
rect 40 492 246 524
rect 237 68 289 168
rect 140 136 289 168
rect 140 136 172 437
rect 140 405 298 437
rect 266 430 653 462
rect 467 430 499 608
rect 621 208 653 462
rect 661 68 713 168
rect 661 498 713 598
rect 699 68 741 598
rect 219 223 261 365
rect 219 280 279 332
rect 315 223 357 365
rect 333 342 375 394
rect 411 223 453 365
rect 411 280 471 332
rect 507 223 549 365
rect 507 304 567 356
<< labels >>
flabel metal1 507 223 549 365 0 FreeSans 80 0 0 0 CLK
port 1 nsew clock input
flabel metal1 219 223 261 365 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 315 223 357 365 0 FreeSans 80 0 0 0 B
port 3 nsew signal input
flabel metal1 411 223 453 365 0 FreeSans 80 0 0 0 C
port 4 nsew signal input
flabel metal1 699 68 741 598 0 FreeSans 80 0 0 0 Y
port 5 nsew signal output
flabel metal1 0 646 768 698 0 FreeSans 80 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -26 768 26 0 FreeSans 80 0 0 0 VSS
port 7 nsew ground bidirectional
flabel metal1 140 300 172 340 0 FreeSans 80 0 0 0 dyn
flabel metal1 40 300 72 340 0 FreeSans 80 0 0 0 kg
flabel ndiff 327 180 363 220 0 FreeSans 80 0 0 0 n1
flabel ndiff 389 180 425 220 0 FreeSans 80 0 0 0 n2
flabel ndiff 451 180 521 220 0 FreeSans 80 0 0 0 n3
<< properties >>
string LEFclass CORE
string LEFsite isdor_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 768 672
string MASKHINTS_PSD 0 324 768 672
<< end >>
