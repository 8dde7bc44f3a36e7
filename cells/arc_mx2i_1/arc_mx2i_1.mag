magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798008908
<< nwell >>
rect -48 350 1296 834
<< nmos >>
rect 134 96 160 244
rect 236 96 262 180
rect 570 96 596 196
rect 672 96 698 196
rect 986 96 1012 180
rect 1088 96 1114 180
<< pmos >>
rect 134 436 160 660
rect 236 532 262 660
rect 570 520 596 660
rect 672 520 698 660
rect 986 532 1012 660
rect 1088 532 1114 660
<< ndiff >>
rect 66 220 134 244
rect 66 188 80 220
rect 112 188 134 220
rect 66 152 134 188
rect 66 120 80 152
rect 112 120 134 152
rect 66 96 134 120
rect 160 180 206 244
rect 502 182 570 196
rect 160 154 236 180
rect 160 122 182 154
rect 214 122 236 154
rect 160 96 236 122
rect 262 154 426 180
rect 262 122 380 154
rect 412 122 426 154
rect 262 96 426 122
rect 502 150 516 182
rect 548 150 570 182
rect 502 96 570 150
rect 596 182 672 196
rect 596 150 618 182
rect 650 150 672 182
rect 596 96 672 150
rect 698 180 766 196
rect 698 154 986 180
rect 698 122 836 154
rect 868 122 986 154
rect 698 96 986 122
rect 1012 154 1088 180
rect 1012 122 1034 154
rect 1066 122 1088 154
rect 1012 96 1088 122
rect 1114 154 1182 180
rect 1114 122 1136 154
rect 1168 122 1182 154
rect 1114 96 1182 122
<< pdiff >>
rect 66 632 134 660
rect 66 600 80 632
rect 112 600 134 632
rect 66 564 134 600
rect 66 532 80 564
rect 112 532 134 564
rect 66 496 134 532
rect 66 464 80 496
rect 112 464 134 496
rect 66 436 134 464
rect 160 646 236 660
rect 160 614 182 646
rect 214 614 236 646
rect 160 578 236 614
rect 160 546 182 578
rect 214 546 236 578
rect 160 532 236 546
rect 262 646 426 660
rect 262 614 380 646
rect 412 614 426 646
rect 262 578 426 614
rect 262 546 380 578
rect 412 546 426 578
rect 262 532 426 546
rect 502 646 570 660
rect 502 614 516 646
rect 548 614 570 646
rect 160 436 206 532
rect 502 520 570 614
rect 596 566 672 660
rect 596 534 618 566
rect 650 534 672 566
rect 596 520 672 534
rect 698 566 766 660
rect 698 534 720 566
rect 752 534 766 566
rect 698 520 766 534
rect 822 646 986 660
rect 822 614 836 646
rect 868 614 986 646
rect 822 578 986 614
rect 822 546 836 578
rect 868 546 986 578
rect 822 532 986 546
rect 1012 646 1088 660
rect 1012 614 1034 646
rect 1066 614 1088 646
rect 1012 578 1088 614
rect 1012 546 1034 578
rect 1066 546 1088 578
rect 1012 532 1088 546
rect 1114 646 1182 660
rect 1114 614 1136 646
rect 1168 614 1182 646
rect 1114 578 1182 614
rect 1114 546 1136 578
rect 1168 546 1182 578
rect 1114 532 1182 546
<< ndiffc >>
rect 80 188 112 220
rect 80 120 112 152
rect 182 122 214 154
rect 380 122 412 154
rect 516 150 548 182
rect 618 150 650 182
rect 836 122 868 154
rect 1034 122 1066 154
rect 1136 122 1168 154
<< pdiffc >>
rect 80 600 112 632
rect 80 532 112 564
rect 80 464 112 496
rect 182 614 214 646
rect 182 546 214 578
rect 380 614 412 646
rect 380 546 412 578
rect 516 614 548 646
rect 618 534 650 566
rect 720 534 752 566
rect 836 614 868 646
rect 836 546 868 578
rect 1034 614 1066 646
rect 1034 546 1066 578
rect 1136 614 1168 646
rect 1136 546 1168 578
<< psubdiff >>
rect 0 16 1248 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -30 1248 -16
<< nsubdiff >>
rect 0 772 1248 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 726 1248 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
<< poly >>
rect 134 660 160 696
rect 236 660 262 696
rect 570 660 596 696
rect 672 660 698 696
rect 986 660 1012 696
rect 1088 660 1114 696
rect 134 370 160 436
rect 134 356 200 370
rect 134 324 154 356
rect 186 324 200 356
rect 134 310 200 324
rect 236 332 262 532
rect 298 492 358 506
rect 298 460 312 492
rect 344 489 358 492
rect 434 492 494 506
rect 434 489 448 492
rect 344 463 448 489
rect 344 460 358 463
rect 298 446 358 460
rect 434 460 448 463
rect 480 460 494 492
rect 434 446 494 460
rect 570 428 596 520
rect 536 414 596 428
rect 536 382 550 414
rect 582 382 596 414
rect 536 368 596 382
rect 672 332 698 520
rect 134 244 160 310
rect 236 306 698 332
rect 734 356 794 370
rect 734 324 748 356
rect 780 353 794 356
rect 890 356 950 370
rect 890 353 904 356
rect 780 327 904 353
rect 780 324 794 327
rect 734 310 794 324
rect 890 324 904 327
rect 936 324 950 356
rect 890 310 950 324
rect 236 270 262 306
rect 231 256 291 270
rect 231 224 245 256
rect 277 224 291 256
rect 231 210 291 224
rect 525 256 585 270
rect 525 224 539 256
rect 571 240 585 256
rect 571 224 596 240
rect 525 210 596 224
rect 236 180 262 210
rect 570 196 596 210
rect 672 196 698 306
rect 986 270 1012 532
rect 1088 456 1114 532
rect 1054 442 1114 456
rect 1054 410 1068 442
rect 1100 410 1114 442
rect 1054 396 1114 410
rect 986 256 1046 270
rect 986 224 1000 256
rect 1032 224 1046 256
rect 986 210 1046 224
rect 986 180 1012 210
rect 1088 180 1114 396
rect 134 60 160 96
rect 236 60 262 96
rect 570 60 596 96
rect 672 60 698 96
rect 986 60 1012 96
rect 1088 60 1114 96
<< polycont >>
rect 154 324 186 356
rect 312 460 344 492
rect 448 460 480 492
rect 550 382 582 414
rect 748 324 780 356
rect 904 324 936 356
rect 245 224 277 256
rect 539 224 571 256
rect 1068 410 1100 442
rect 1000 224 1032 256
<< metal1 >>
rect 0 772 1248 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 712 1248 740
rect 182 646 214 712
rect 80 640 112 642
rect 75 632 117 640
rect 75 600 80 632
rect 112 600 117 632
rect 75 564 117 600
rect 75 532 80 564
rect 112 532 117 564
rect 182 578 214 614
rect 182 536 214 546
rect 380 646 412 656
rect 516 646 868 668
rect 506 614 516 646
rect 548 636 836 646
rect 548 614 558 636
rect 380 578 412 614
rect 836 578 868 614
rect 75 496 117 532
rect 75 464 80 496
rect 112 464 117 496
rect 312 492 344 502
rect 75 220 117 464
rect 182 460 312 492
rect 182 366 214 460
rect 312 450 344 460
rect 154 356 214 366
rect 186 324 214 356
rect 154 314 186 324
rect 75 188 80 220
rect 112 188 117 220
rect 153 256 309 278
rect 153 224 245 256
rect 277 224 309 256
rect 153 210 309 224
rect 380 256 412 546
rect 608 534 618 566
rect 650 534 660 566
rect 696 534 720 566
rect 752 534 762 566
rect 448 492 480 502
rect 618 492 650 534
rect 480 460 650 492
rect 448 450 480 460
rect 543 414 582 424
rect 543 382 550 414
rect 543 372 582 382
rect 543 256 575 372
rect 380 224 539 256
rect 571 224 581 256
rect 75 152 117 188
rect 75 120 80 152
rect 112 120 117 152
rect 182 154 214 164
rect 80 110 112 120
rect 182 44 214 122
rect 380 154 412 224
rect 618 182 650 460
rect 696 366 728 534
rect 696 356 780 366
rect 696 324 748 356
rect 696 314 780 324
rect 506 150 516 182
rect 548 150 564 182
rect 608 150 618 182
rect 650 150 660 182
rect 380 112 412 122
rect 532 112 564 150
rect 696 112 728 314
rect 836 154 868 546
rect 1034 646 1066 712
rect 1034 578 1066 614
rect 1034 536 1066 546
rect 1136 646 1168 656
rect 1136 578 1168 614
rect 1020 442 1100 490
rect 1020 410 1068 442
rect 1020 392 1100 410
rect 904 356 936 366
rect 1136 356 1168 546
rect 936 324 1168 356
rect 904 314 936 324
rect 973 256 1079 288
rect 973 224 1000 256
rect 1032 224 1079 256
rect 973 200 1079 224
rect 836 112 868 122
rect 1034 154 1066 164
rect 532 80 728 112
rect 1034 44 1066 122
rect 1136 154 1168 324
rect 1136 112 1168 122
rect 0 16 1248 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -44 1248 -16
<< labels >>
rlabel metal1 0 712 1248 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1248 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 75 120 117 640 0 X
port 3 nsew signal output
rlabel metal1 153 210 309 278 0 S
port 4 nsew signal input
rlabel metal1 973 200 1079 288 0 A1
port 5 nsew signal input
rlabel metal1 1020 392 1100 490 0 A0
port 6 nsew signal input
<< properties >>
string MASKHINTS_PSD -14 352 1262 720
string FIXED_BBOX 0 0 1248 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
