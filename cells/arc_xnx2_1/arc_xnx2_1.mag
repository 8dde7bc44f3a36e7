magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798015728
<< nwell >>
rect -48 350 1776 834
<< nmos >>
rect 99 96 125 180
rect 201 96 227 180
rect 419 96 445 180
rect 663 96 689 196
rect 765 96 791 196
rect 881 96 907 196
rect 983 96 1009 196
rect 1501 96 1527 244
rect 1603 96 1629 244
<< pmos >>
rect 99 532 125 660
rect 201 532 227 660
rect 419 532 445 660
rect 1085 600 1111 660
rect 1187 600 1213 660
rect 1501 436 1527 660
rect 1603 436 1629 660
<< ndiff >>
rect 1337 220 1501 244
rect 31 154 99 180
rect 31 122 45 154
rect 77 122 99 154
rect 31 96 99 122
rect 125 154 201 180
rect 125 122 147 154
rect 179 122 201 154
rect 125 96 201 122
rect 227 154 295 180
rect 227 122 249 154
rect 281 122 295 154
rect 227 96 295 122
rect 351 154 419 180
rect 351 122 365 154
rect 397 122 419 154
rect 351 96 419 122
rect 445 154 513 180
rect 445 122 467 154
rect 499 122 513 154
rect 445 96 513 122
rect 595 162 663 196
rect 595 130 609 162
rect 641 130 663 162
rect 595 96 663 130
rect 689 162 765 196
rect 689 130 711 162
rect 743 130 765 162
rect 689 96 765 130
rect 791 162 881 196
rect 791 130 827 162
rect 859 130 881 162
rect 791 96 881 130
rect 907 162 983 196
rect 907 130 929 162
rect 961 130 983 162
rect 907 96 983 130
rect 1009 162 1077 196
rect 1009 130 1031 162
rect 1063 130 1077 162
rect 1009 96 1077 130
rect 1337 188 1351 220
rect 1383 188 1501 220
rect 1337 152 1501 188
rect 1337 120 1351 152
rect 1383 120 1501 152
rect 1337 96 1501 120
rect 1527 220 1603 244
rect 1527 188 1549 220
rect 1581 188 1603 220
rect 1527 152 1603 188
rect 1527 120 1549 152
rect 1581 120 1603 152
rect 1527 96 1603 120
rect 1629 220 1697 244
rect 1629 188 1651 220
rect 1683 188 1697 220
rect 1629 152 1697 188
rect 1629 120 1651 152
rect 1683 120 1697 152
rect 1629 96 1697 120
<< pdiff >>
rect 31 646 99 660
rect 31 614 45 646
rect 77 614 99 646
rect 31 578 99 614
rect 31 546 45 578
rect 77 546 99 578
rect 31 532 99 546
rect 125 646 201 660
rect 125 614 147 646
rect 179 614 201 646
rect 125 578 201 614
rect 125 546 147 578
rect 179 546 201 578
rect 125 532 201 546
rect 227 646 295 660
rect 227 614 249 646
rect 281 614 295 646
rect 227 578 295 614
rect 227 546 249 578
rect 281 546 295 578
rect 227 532 295 546
rect 351 612 419 660
rect 351 580 365 612
rect 397 580 419 612
rect 351 532 419 580
rect 445 646 513 660
rect 445 614 467 646
rect 499 614 513 646
rect 445 578 513 614
rect 1017 646 1085 660
rect 1017 614 1031 646
rect 1063 614 1085 646
rect 1017 600 1085 614
rect 1111 646 1187 660
rect 1111 614 1133 646
rect 1165 614 1187 646
rect 1111 600 1187 614
rect 1213 646 1281 660
rect 1213 614 1235 646
rect 1267 614 1281 646
rect 1213 600 1281 614
rect 1337 632 1501 660
rect 1337 600 1351 632
rect 1383 600 1501 632
rect 445 546 467 578
rect 499 546 513 578
rect 445 532 513 546
rect 1337 564 1501 600
rect 1337 532 1351 564
rect 1383 532 1501 564
rect 1337 496 1501 532
rect 1337 464 1351 496
rect 1383 464 1501 496
rect 1337 436 1501 464
rect 1527 632 1603 660
rect 1527 600 1549 632
rect 1581 600 1603 632
rect 1527 564 1603 600
rect 1527 532 1549 564
rect 1581 532 1603 564
rect 1527 496 1603 532
rect 1527 464 1549 496
rect 1581 464 1603 496
rect 1527 436 1603 464
rect 1629 632 1697 660
rect 1629 600 1651 632
rect 1683 600 1697 632
rect 1629 564 1697 600
rect 1629 532 1651 564
rect 1683 532 1697 564
rect 1629 496 1697 532
rect 1629 464 1651 496
rect 1683 464 1697 496
rect 1629 436 1697 464
<< ndiffc >>
rect 45 122 77 154
rect 147 122 179 154
rect 249 122 281 154
rect 365 122 397 154
rect 467 122 499 154
rect 609 130 641 162
rect 711 130 743 162
rect 827 130 859 162
rect 929 130 961 162
rect 1031 130 1063 162
rect 1351 188 1383 220
rect 1351 120 1383 152
rect 1549 188 1581 220
rect 1549 120 1581 152
rect 1651 188 1683 220
rect 1651 120 1683 152
<< pdiffc >>
rect 45 614 77 646
rect 45 546 77 578
rect 147 614 179 646
rect 147 546 179 578
rect 249 614 281 646
rect 249 546 281 578
rect 365 580 397 612
rect 467 614 499 646
rect 1031 614 1063 646
rect 1133 614 1165 646
rect 1235 614 1267 646
rect 1351 600 1383 632
rect 467 546 499 578
rect 1351 532 1383 564
rect 1351 464 1383 496
rect 1549 600 1581 632
rect 1549 532 1581 564
rect 1549 464 1581 496
rect 1651 600 1683 632
rect 1651 532 1683 564
rect 1651 464 1683 496
<< psubdiff >>
rect 0 16 1728 30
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
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1728 16
rect 0 -30 1728 -16
<< nsubdiff >>
rect 0 772 1728 786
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
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1728 772
rect 0 726 1728 740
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
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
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
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
<< poly >>
rect 99 660 125 696
rect 201 660 227 696
rect 419 660 445 696
rect 1085 660 1111 696
rect 1187 660 1213 696
rect 1501 660 1527 696
rect 1603 660 1629 696
rect 527 572 587 586
rect 527 540 541 572
rect 573 566 587 572
rect 745 572 805 586
rect 745 566 759 572
rect 573 540 759 566
rect 791 566 805 572
rect 915 572 975 586
rect 791 540 831 566
rect 99 440 125 532
rect 99 426 159 440
rect 99 394 113 426
rect 145 394 159 426
rect 99 380 159 394
rect 201 422 227 532
rect 419 518 445 532
rect 527 526 587 540
rect 745 526 831 540
rect 915 540 929 572
rect 961 566 975 572
rect 1085 566 1111 600
rect 961 540 1111 566
rect 915 526 975 540
rect 385 504 445 518
rect 385 472 399 504
rect 431 472 445 504
rect 805 490 831 526
rect 385 458 445 472
rect 677 476 737 490
rect 677 456 691 476
rect 481 444 691 456
rect 723 444 737 476
rect 805 464 1009 490
rect 481 430 737 444
rect 481 422 507 430
rect 201 396 507 422
rect 886 414 946 428
rect 99 180 125 380
rect 201 270 227 396
rect 886 394 900 414
rect 543 382 900 394
rect 932 382 946 414
rect 543 368 946 382
rect 543 360 569 368
rect 313 350 569 360
rect 267 336 569 350
rect 267 304 281 336
rect 313 334 569 336
rect 313 304 339 334
rect 663 306 907 332
rect 267 290 327 304
rect 663 298 689 306
rect 167 256 227 270
rect 167 224 181 256
rect 213 224 227 256
rect 385 284 689 298
rect 385 252 399 284
rect 431 272 689 284
rect 431 252 445 272
rect 385 238 445 252
rect 167 210 227 224
rect 201 180 227 210
rect 419 180 445 238
rect 663 196 689 272
rect 745 256 805 270
rect 745 224 759 256
rect 791 224 805 256
rect 745 210 805 224
rect 765 196 791 210
rect 881 196 907 306
rect 983 196 1009 464
rect 1085 298 1111 540
rect 1187 442 1213 600
rect 1153 428 1213 442
rect 1153 396 1167 428
rect 1199 408 1213 428
rect 1501 408 1527 436
rect 1199 396 1527 408
rect 1153 382 1527 396
rect 1221 304 1281 318
rect 1221 298 1235 304
rect 1085 272 1235 298
rect 1267 298 1281 304
rect 1405 304 1465 318
rect 1405 298 1419 304
rect 1267 272 1419 298
rect 1451 272 1465 304
rect 1221 258 1281 272
rect 1405 258 1465 272
rect 1501 244 1527 382
rect 1603 328 1629 436
rect 1569 314 1629 328
rect 1569 282 1583 314
rect 1615 282 1629 314
rect 1569 268 1629 282
rect 1603 244 1629 268
rect 99 60 125 96
rect 201 60 227 96
rect 419 60 445 96
rect 663 60 689 96
rect 765 60 791 96
rect 881 60 907 96
rect 983 60 1009 96
rect 1501 60 1527 96
rect 1603 60 1629 96
<< polycont >>
rect 541 540 573 572
rect 759 540 791 572
rect 113 394 145 426
rect 929 540 961 572
rect 399 472 431 504
rect 691 444 723 476
rect 900 382 932 414
rect 281 304 313 336
rect 181 224 213 256
rect 399 252 431 284
rect 759 224 791 256
rect 1167 396 1199 428
rect 1235 272 1267 304
rect 1419 272 1451 304
rect 1583 282 1615 314
<< metal1 >>
rect 0 772 1728 800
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
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1728 772
rect 0 712 1728 740
rect 45 646 77 656
rect 45 578 77 614
rect 45 256 77 546
rect 147 646 179 712
rect 147 578 179 614
rect 147 536 179 546
rect 249 646 281 656
rect 249 578 281 614
rect 365 612 397 712
rect 365 570 397 580
rect 467 646 499 656
rect 467 578 499 614
rect 609 646 1063 668
rect 609 636 1031 646
rect 113 426 213 440
rect 145 394 213 426
rect 113 380 213 394
rect 249 346 281 546
rect 541 572 573 582
rect 499 546 541 572
rect 467 540 541 546
rect 317 504 431 514
rect 317 472 399 504
rect 317 456 431 472
rect 249 336 313 346
rect 249 304 281 336
rect 249 294 313 304
rect 181 256 213 266
rect 45 224 181 256
rect 45 154 77 224
rect 181 214 213 224
rect 45 112 77 122
rect 147 154 179 164
rect 147 44 179 122
rect 249 154 281 294
rect 389 284 431 456
rect 389 252 399 284
rect 389 242 431 252
rect 249 112 281 122
rect 365 154 397 164
rect 365 44 397 122
rect 467 154 499 540
rect 541 530 573 540
rect 467 112 499 122
rect 609 162 641 636
rect 759 572 791 582
rect 609 120 641 130
rect 691 476 723 486
rect 691 172 723 444
rect 759 256 791 540
rect 759 214 791 224
rect 827 572 961 582
rect 827 540 929 572
rect 827 530 961 540
rect 1031 532 1063 614
rect 1133 646 1165 712
rect 1133 604 1165 614
rect 1235 646 1267 656
rect 691 162 743 172
rect 691 130 711 162
rect 691 120 743 130
rect 827 162 859 530
rect 1031 500 1165 532
rect 900 414 945 424
rect 932 408 945 414
rect 932 382 961 408
rect 900 372 961 382
rect 827 120 859 130
rect 929 162 961 372
rect 929 120 961 130
rect 1031 162 1063 500
rect 1133 438 1165 500
rect 1133 428 1199 438
rect 1133 396 1167 428
rect 1133 386 1199 396
rect 1235 304 1267 614
rect 1235 262 1267 272
rect 1325 632 1383 656
rect 1325 600 1351 632
rect 1325 564 1383 600
rect 1325 532 1351 564
rect 1325 496 1383 532
rect 1325 464 1351 496
rect 1031 120 1063 130
rect 1325 220 1383 464
rect 1549 632 1581 712
rect 1549 564 1581 600
rect 1549 496 1581 532
rect 1549 454 1581 464
rect 1635 632 1693 656
rect 1635 600 1651 632
rect 1683 600 1693 632
rect 1635 564 1693 600
rect 1635 532 1651 564
rect 1683 532 1693 564
rect 1635 496 1693 532
rect 1635 464 1651 496
rect 1683 464 1693 496
rect 1635 360 1693 464
rect 1583 314 1615 324
rect 1419 304 1451 314
rect 1451 282 1583 304
rect 1451 272 1615 282
rect 1419 262 1451 272
rect 1325 188 1351 220
rect 1325 152 1383 188
rect 1325 120 1351 152
rect 1325 110 1383 120
rect 1549 220 1581 230
rect 1549 152 1581 188
rect 1549 44 1581 120
rect 1651 220 1693 360
rect 1683 188 1693 220
rect 1651 152 1693 188
rect 1683 120 1693 152
rect 1651 110 1693 120
rect 0 16 1728 44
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
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1728 16
rect 0 -44 1728 -16
<< labels >>
rlabel metal1 0 712 1728 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1728 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 317 456 431 514 0 A
port 3 nsew signal input
rlabel metal1 113 380 213 440 0 B
port 4 nsew signal input
rlabel metal1 1325 110 1383 656 0 XN
port 5 nsew signal output
rlabel metal1 1635 360 1693 656 0 X
port 6 nsew signal output
rlabel metal1 1133 476 1165 488 0 xi
<< properties >>
string MASKHINTS_PSD -14 352 1742 720
string FIXED_BBOX 0 0 1728 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
