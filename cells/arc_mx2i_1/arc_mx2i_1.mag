magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798010796
<< nwell >>
rect -48 350 1104 834
<< nmos >>
rect 124 96 150 244
rect 226 96 252 180
rect 484 96 510 196
rect 586 96 612 196
rect 804 96 830 180
rect 906 96 932 180
<< pmos >>
rect 124 436 150 660
rect 226 532 252 660
rect 484 520 510 660
rect 586 520 612 660
rect 804 532 830 660
rect 906 532 932 660
<< ndiff >>
rect 56 220 124 244
rect 56 188 70 220
rect 102 188 124 220
rect 56 152 124 188
rect 56 120 70 152
rect 102 120 124 152
rect 56 96 124 120
rect 150 180 196 244
rect 416 182 484 196
rect 150 154 226 180
rect 150 122 172 154
rect 204 122 226 154
rect 150 96 226 122
rect 252 154 320 180
rect 252 122 274 154
rect 306 122 320 154
rect 252 96 320 122
rect 416 150 430 182
rect 462 150 484 182
rect 416 96 484 150
rect 510 182 586 196
rect 510 150 532 182
rect 564 150 586 182
rect 510 96 586 150
rect 612 180 680 196
rect 612 154 804 180
rect 612 122 750 154
rect 782 122 804 154
rect 612 96 804 122
rect 830 154 906 180
rect 830 122 852 154
rect 884 122 906 154
rect 830 96 906 122
rect 932 154 1000 180
rect 932 122 954 154
rect 986 122 1000 154
rect 932 96 1000 122
<< pdiff >>
rect 56 632 124 660
rect 56 600 70 632
rect 102 600 124 632
rect 56 564 124 600
rect 56 532 70 564
rect 102 532 124 564
rect 56 496 124 532
rect 56 464 70 496
rect 102 464 124 496
rect 56 436 124 464
rect 150 646 226 660
rect 150 614 172 646
rect 204 614 226 646
rect 150 578 226 614
rect 150 546 172 578
rect 204 546 226 578
rect 150 532 226 546
rect 252 646 320 660
rect 252 614 274 646
rect 306 614 320 646
rect 252 578 320 614
rect 252 546 274 578
rect 306 546 320 578
rect 252 532 320 546
rect 416 646 484 660
rect 416 614 430 646
rect 462 614 484 646
rect 150 436 196 532
rect 416 520 484 614
rect 510 566 586 660
rect 510 534 532 566
rect 564 534 586 566
rect 510 520 586 534
rect 612 566 680 660
rect 612 534 634 566
rect 666 534 680 566
rect 612 520 680 534
rect 736 646 804 660
rect 736 614 750 646
rect 782 614 804 646
rect 736 578 804 614
rect 736 546 750 578
rect 782 546 804 578
rect 736 532 804 546
rect 830 646 906 660
rect 830 614 852 646
rect 884 614 906 646
rect 830 578 906 614
rect 830 546 852 578
rect 884 546 906 578
rect 830 532 906 546
rect 932 646 1000 660
rect 932 614 954 646
rect 986 614 1000 646
rect 932 578 1000 614
rect 932 546 954 578
rect 986 546 1000 578
rect 932 532 1000 546
<< ndiffc >>
rect 70 188 102 220
rect 70 120 102 152
rect 172 122 204 154
rect 274 122 306 154
rect 430 150 462 182
rect 532 150 564 182
rect 750 122 782 154
rect 852 122 884 154
rect 954 122 986 154
<< pdiffc >>
rect 70 600 102 632
rect 70 532 102 564
rect 70 464 102 496
rect 172 614 204 646
rect 172 546 204 578
rect 274 614 306 646
rect 274 546 306 578
rect 430 614 462 646
rect 532 534 564 566
rect 634 534 666 566
rect 750 614 782 646
rect 750 546 782 578
rect 852 614 884 646
rect 852 546 884 578
rect 954 614 986 646
rect 954 546 986 578
<< psubdiff >>
rect 0 16 1056 30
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
rect 1024 -16 1056 16
rect 0 -30 1056 -16
<< nsubdiff >>
rect 0 772 1056 786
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
rect 1024 740 1056 772
rect 0 726 1056 740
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
<< poly >>
rect 124 660 150 696
rect 226 660 252 696
rect 484 660 510 696
rect 586 660 612 696
rect 804 660 830 696
rect 906 660 932 696
rect 226 468 252 532
rect 226 442 412 468
rect 124 318 150 436
rect 226 416 252 442
rect 192 402 252 416
rect 192 370 206 402
rect 238 370 252 402
rect 192 356 252 370
rect 124 304 190 318
rect 124 272 144 304
rect 176 272 190 304
rect 124 258 190 272
rect 124 244 150 258
rect 226 180 252 356
rect 288 392 348 406
rect 288 360 302 392
rect 334 360 348 392
rect 288 346 348 360
rect 305 270 331 346
rect 386 332 412 442
rect 484 428 510 520
rect 450 414 510 428
rect 450 382 464 414
rect 496 382 510 414
rect 450 368 510 382
rect 586 332 612 520
rect 708 404 768 418
rect 708 372 722 404
rect 754 372 768 404
rect 708 358 768 372
rect 386 306 612 332
rect 288 256 348 270
rect 288 224 302 256
rect 334 224 348 256
rect 288 210 348 224
rect 439 256 499 270
rect 439 224 453 256
rect 485 240 499 256
rect 485 224 510 240
rect 439 210 510 224
rect 484 196 510 210
rect 586 196 612 306
rect 725 254 751 358
rect 804 272 830 532
rect 906 500 932 532
rect 872 486 932 500
rect 872 454 886 486
rect 918 454 932 486
rect 872 440 932 454
rect 804 258 864 272
rect 708 240 768 254
rect 708 208 722 240
rect 754 208 768 240
rect 708 194 768 208
rect 804 226 818 258
rect 850 226 864 258
rect 804 212 864 226
rect 804 180 830 212
rect 906 180 932 440
rect 124 60 150 96
rect 226 60 252 96
rect 484 60 510 96
rect 586 60 612 96
rect 804 60 830 96
rect 906 60 932 96
<< polycont >>
rect 206 370 238 402
rect 144 272 176 304
rect 302 360 334 392
rect 464 382 496 414
rect 722 372 754 404
rect 302 224 334 256
rect 453 224 485 256
rect 886 454 918 486
rect 722 208 754 240
rect 818 226 850 258
<< metal1 >>
rect 0 772 1056 800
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
rect 1024 740 1056 772
rect 0 712 1056 740
rect 172 646 204 712
rect 70 640 102 642
rect 65 632 107 640
rect 65 600 70 632
rect 102 600 107 632
rect 65 564 107 600
rect 65 532 70 564
rect 102 532 107 564
rect 172 578 204 614
rect 172 536 204 546
rect 274 646 306 656
rect 430 646 782 668
rect 420 614 430 646
rect 462 636 750 646
rect 462 614 472 636
rect 274 578 306 614
rect 750 578 782 614
rect 65 496 107 532
rect 65 464 70 496
rect 102 464 107 496
rect 65 220 107 464
rect 143 402 238 424
rect 143 370 206 402
rect 143 360 238 370
rect 274 392 306 546
rect 522 534 532 566
rect 564 534 574 566
rect 610 534 634 566
rect 666 534 676 566
rect 532 492 564 534
rect 384 460 564 492
rect 274 360 302 392
rect 334 360 344 392
rect 384 324 416 460
rect 144 304 416 324
rect 176 292 416 304
rect 457 414 496 424
rect 457 382 464 414
rect 457 372 496 382
rect 144 262 176 272
rect 457 256 489 372
rect 65 188 70 220
rect 102 188 107 220
rect 65 152 107 188
rect 274 224 302 256
rect 334 224 453 256
rect 485 224 495 256
rect 65 120 70 152
rect 102 120 107 152
rect 172 154 204 164
rect 70 110 102 120
rect 172 44 204 122
rect 274 154 306 224
rect 532 182 564 460
rect 610 336 642 534
rect 750 404 782 546
rect 852 646 884 712
rect 852 578 884 614
rect 852 536 884 546
rect 954 646 986 656
rect 954 578 986 614
rect 818 486 918 496
rect 818 454 886 486
rect 818 438 918 454
rect 712 372 722 404
rect 754 372 782 404
rect 954 336 986 546
rect 610 304 986 336
rect 420 150 430 182
rect 462 150 478 182
rect 522 150 532 182
rect 564 150 574 182
rect 274 112 306 122
rect 446 112 478 150
rect 610 112 642 304
rect 818 258 918 268
rect 712 208 722 240
rect 754 208 782 240
rect 750 154 782 208
rect 850 226 918 258
rect 818 200 918 226
rect 750 112 782 122
rect 852 154 884 164
rect 446 80 642 112
rect 852 44 884 122
rect 954 154 986 304
rect 954 112 986 122
rect 0 16 1056 44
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
rect 1024 -16 1056 16
rect 0 -44 1056 -16
<< labels >>
rlabel metal1 0 712 1056 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1056 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 65 120 107 640 0 X
port 3 nsew signal output
rlabel metal1 143 360 238 424 0 S
port 4 nsew signal input
rlabel metal1 818 200 918 268 0 A1
port 5 nsew signal input
rlabel metal1 818 438 918 496 0 A0
port 6 nsew signal input
<< properties >>
string MASKHINTS_PSD -14 352 1070 720
string FIXED_BBOX 0 0 1056 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
