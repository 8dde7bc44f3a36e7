magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797971401
<< nwell >>
rect -48 350 1008 834
<< nmos >>
rect 96 96 122 244
rect 198 96 224 180
rect 416 96 442 196
rect 518 96 544 196
rect 736 96 762 180
rect 838 96 864 180
<< pmos >>
rect 96 436 122 660
rect 198 532 224 660
rect 416 520 442 660
rect 518 520 544 660
rect 736 532 762 660
rect 838 532 864 660
<< ndiff >>
rect 28 220 96 244
rect 28 188 42 220
rect 74 188 96 220
rect 28 152 96 188
rect 28 120 42 152
rect 74 120 96 152
rect 28 96 96 120
rect 122 180 168 244
rect 122 154 198 180
rect 122 122 144 154
rect 176 122 198 154
rect 122 96 198 122
rect 224 154 292 180
rect 224 122 246 154
rect 278 122 292 154
rect 224 96 292 122
rect 348 162 416 196
rect 348 130 362 162
rect 394 130 416 162
rect 348 96 416 130
rect 442 162 518 196
rect 442 130 464 162
rect 496 130 518 162
rect 442 96 518 130
rect 544 180 612 196
rect 544 154 736 180
rect 544 122 682 154
rect 714 122 736 154
rect 544 96 736 122
rect 762 154 838 180
rect 762 122 784 154
rect 816 122 838 154
rect 762 96 838 122
rect 864 154 932 180
rect 864 122 886 154
rect 918 122 932 154
rect 864 96 932 122
<< pdiff >>
rect 28 632 96 660
rect 28 600 42 632
rect 74 600 96 632
rect 28 564 96 600
rect 28 532 42 564
rect 74 532 96 564
rect 28 496 96 532
rect 28 464 42 496
rect 74 464 96 496
rect 28 436 96 464
rect 122 646 198 660
rect 122 614 144 646
rect 176 614 198 646
rect 122 578 198 614
rect 122 546 144 578
rect 176 546 198 578
rect 122 532 198 546
rect 224 646 292 660
rect 224 614 246 646
rect 278 614 292 646
rect 224 578 292 614
rect 224 546 246 578
rect 278 546 292 578
rect 224 532 292 546
rect 348 640 416 660
rect 348 608 362 640
rect 394 608 416 640
rect 348 572 416 608
rect 348 540 362 572
rect 394 540 416 572
rect 122 436 168 532
rect 348 520 416 540
rect 442 640 518 660
rect 442 608 464 640
rect 496 608 518 640
rect 442 572 518 608
rect 442 540 464 572
rect 496 540 518 572
rect 442 520 518 540
rect 544 640 612 660
rect 544 608 566 640
rect 598 608 612 640
rect 544 572 612 608
rect 544 540 566 572
rect 598 540 612 572
rect 544 520 612 540
rect 668 646 736 660
rect 668 614 682 646
rect 714 614 736 646
rect 668 578 736 614
rect 668 546 682 578
rect 714 546 736 578
rect 668 532 736 546
rect 762 646 838 660
rect 762 614 784 646
rect 816 614 838 646
rect 762 578 838 614
rect 762 546 784 578
rect 816 546 838 578
rect 762 532 838 546
rect 864 646 932 660
rect 864 614 886 646
rect 918 614 932 646
rect 864 578 932 614
rect 864 546 886 578
rect 918 546 932 578
rect 864 532 932 546
<< ndiffc >>
rect 42 188 74 220
rect 42 120 74 152
rect 144 122 176 154
rect 246 122 278 154
rect 362 130 394 162
rect 464 130 496 162
rect 682 122 714 154
rect 784 122 816 154
rect 886 122 918 154
<< pdiffc >>
rect 42 600 74 632
rect 42 532 74 564
rect 42 464 74 496
rect 144 614 176 646
rect 144 546 176 578
rect 246 614 278 646
rect 246 546 278 578
rect 362 608 394 640
rect 362 540 394 572
rect 464 608 496 640
rect 464 540 496 572
rect 566 608 598 640
rect 566 540 598 572
rect 682 614 714 646
rect 682 546 714 578
rect 784 614 816 646
rect 784 546 816 578
rect 886 614 918 646
rect 886 546 918 578
<< psubdiff >>
rect 0 16 960 30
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
rect 928 -16 960 16
rect 0 -30 960 -16
<< nsubdiff >>
rect 0 772 960 786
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
rect 928 740 960 772
rect 0 726 960 740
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
<< poly >>
rect 96 660 122 696
rect 198 660 224 696
rect 416 660 442 696
rect 518 660 544 696
rect 736 660 762 696
rect 838 660 864 696
rect 96 318 122 436
rect 198 422 224 532
rect 416 422 442 520
rect 164 408 224 422
rect 164 376 178 408
rect 210 376 224 408
rect 164 362 224 376
rect 382 408 442 422
rect 382 376 396 408
rect 428 376 442 408
rect 382 362 442 376
rect 96 304 156 318
rect 96 272 110 304
rect 142 272 156 304
rect 96 258 156 272
rect 96 244 122 258
rect 198 180 224 362
rect 416 196 442 362
rect 518 422 544 520
rect 736 422 762 532
rect 518 408 578 422
rect 518 376 532 408
rect 564 376 578 408
rect 518 362 578 376
rect 736 408 796 422
rect 736 376 750 408
rect 782 376 796 408
rect 736 362 796 376
rect 518 196 544 362
rect 736 180 762 362
rect 838 318 864 532
rect 804 304 864 318
rect 804 272 818 304
rect 850 272 864 304
rect 804 258 864 272
rect 838 180 864 258
rect 96 60 122 96
rect 198 60 224 96
rect 416 60 442 96
rect 518 60 544 96
rect 736 60 762 96
rect 838 60 864 96
<< polycont >>
rect 178 376 210 408
rect 396 376 428 408
rect 110 272 142 304
rect 532 376 564 408
rect 750 376 782 408
rect 818 272 850 304
<< metal1 >>
rect 0 772 960 800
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
rect 928 740 960 772
rect 0 712 960 740
rect 144 646 176 712
rect 42 632 74 642
rect 42 564 74 600
rect 144 578 176 614
rect 144 536 176 546
rect 246 646 278 656
rect 561 652 603 661
rect 246 578 278 614
rect 362 640 394 650
rect 362 579 394 608
rect 464 640 496 650
rect 42 496 74 532
rect 42 220 74 464
rect 165 418 207 421
rect 165 416 210 418
rect 110 412 210 416
rect 110 372 166 412
rect 206 408 210 412
rect 206 372 210 376
rect 110 368 210 372
rect 165 366 210 368
rect 246 408 278 546
rect 357 572 399 579
rect 357 570 362 572
rect 394 570 399 572
rect 357 530 358 570
rect 398 530 399 570
rect 357 521 399 530
rect 464 572 496 608
rect 561 612 562 652
rect 602 612 603 652
rect 561 608 566 612
rect 598 608 603 612
rect 561 603 603 608
rect 682 646 714 656
rect 396 408 428 418
rect 246 376 396 408
rect 165 363 207 366
rect 113 314 155 317
rect 110 308 155 314
rect 110 304 114 308
rect 110 268 114 272
rect 154 268 155 308
rect 110 262 155 268
rect 113 259 155 262
rect 118 204 150 259
rect 42 152 74 188
rect 42 110 74 120
rect 144 154 176 164
rect 144 44 176 122
rect 246 154 278 376
rect 396 366 428 376
rect 464 317 496 540
rect 566 572 598 603
rect 682 579 714 614
rect 784 646 816 712
rect 566 530 598 540
rect 677 578 719 579
rect 677 570 682 578
rect 714 570 719 578
rect 677 530 678 570
rect 718 530 719 570
rect 784 578 816 614
rect 881 652 923 661
rect 881 612 882 652
rect 922 612 923 652
rect 881 603 923 612
rect 784 536 816 546
rect 886 578 918 603
rect 677 521 719 530
rect 540 421 572 480
rect 535 418 577 421
rect 532 412 577 418
rect 532 408 536 412
rect 532 372 536 376
rect 576 372 577 412
rect 532 366 577 372
rect 535 363 577 366
rect 459 308 501 317
rect 459 268 460 308
rect 500 268 501 308
rect 459 259 501 268
rect 362 175 394 198
rect 246 112 278 122
rect 357 166 399 175
rect 357 126 358 166
rect 398 126 399 166
rect 357 117 399 126
rect 464 162 496 259
rect 464 120 496 130
rect 682 154 714 521
rect 750 408 782 418
rect 886 408 918 546
rect 782 376 918 408
rect 750 366 782 376
rect 818 310 850 314
rect 750 304 850 310
rect 750 272 818 304
rect 750 266 850 272
rect 818 262 850 266
rect 886 175 918 376
rect 881 166 923 175
rect 362 92 394 117
rect 682 112 714 122
rect 784 154 816 164
rect 784 44 816 122
rect 881 126 882 166
rect 922 126 923 166
rect 881 122 886 126
rect 918 122 923 126
rect 881 117 923 122
rect 886 112 918 117
rect 0 16 960 44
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
rect 928 -16 960 16
rect 0 -44 960 -16
<< via1 >>
rect 166 408 206 412
rect 166 376 178 408
rect 178 376 206 408
rect 166 372 206 376
rect 358 540 362 570
rect 362 540 394 570
rect 394 540 398 570
rect 358 530 398 540
rect 562 640 602 652
rect 562 612 566 640
rect 566 612 598 640
rect 598 612 602 640
rect 114 304 154 308
rect 114 272 142 304
rect 142 272 154 304
rect 114 268 154 272
rect 678 546 682 570
rect 682 546 714 570
rect 714 546 718 570
rect 678 530 718 546
rect 882 646 922 652
rect 882 614 886 646
rect 886 614 918 646
rect 918 614 922 646
rect 882 612 922 614
rect 536 408 576 412
rect 536 376 564 408
rect 564 376 576 408
rect 536 372 576 376
rect 460 268 500 308
rect 358 162 398 166
rect 358 130 362 162
rect 362 130 394 162
rect 394 130 398 162
rect 358 126 398 130
rect 882 154 922 166
rect 882 126 886 154
rect 886 126 918 154
rect 918 126 922 154
<< metal2 >>
rect 553 612 562 652
rect 602 612 882 652
rect 922 612 931 652
rect 349 530 358 570
rect 398 530 678 570
rect 718 530 727 570
rect 157 372 166 412
rect 206 372 536 412
rect 576 372 585 412
rect 105 268 114 308
rect 154 268 460 308
rect 500 268 509 308
rect 349 126 358 166
rect 398 126 882 166
rect 922 126 931 166
<< labels >>
rlabel metal1 0 712 960 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 750 266 850 310 0 A
port 3 nsew signal input
rlabel metal1 110 368 166 416 0 B
port 4 nsew signal input
rlabel metal2 157 372 585 412 0 B
port 4 nsew signal input
rlabel metal1 42 120 74 640 0 X
port 5 nsew signal output
<< properties >>
string MASKHINTS_PSD -14 352 974 720
string FIXED_BBOX 0 0 960 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
