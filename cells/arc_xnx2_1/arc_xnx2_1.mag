magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797975101
<< nwell >>
rect -48 350 1488 834
<< nmos >>
rect 118 96 144 244
rect 220 96 246 244
rect 486 96 512 196
rect 588 96 614 196
rect 724 96 750 196
rect 874 96 900 196
rect 976 96 1002 180
rect 1194 96 1220 180
rect 1296 96 1322 180
<< pmos >>
rect 118 436 144 660
rect 220 436 246 660
rect 588 600 614 660
rect 724 600 750 660
rect 976 532 1002 660
rect 1194 532 1220 660
rect 1296 532 1322 660
<< ndiff >>
rect 50 220 118 244
rect 50 188 64 220
rect 96 188 118 220
rect 50 152 118 188
rect 50 120 64 152
rect 96 120 118 152
rect 50 96 118 120
rect 144 186 220 244
rect 144 154 166 186
rect 198 154 220 186
rect 144 96 220 154
rect 246 220 314 244
rect 246 188 268 220
rect 300 188 314 220
rect 246 152 314 188
rect 246 120 268 152
rect 300 120 314 152
rect 246 96 314 120
rect 370 162 486 196
rect 370 130 384 162
rect 416 130 486 162
rect 370 96 486 130
rect 512 162 588 196
rect 512 130 534 162
rect 566 130 588 162
rect 512 96 588 130
rect 614 162 724 196
rect 614 130 653 162
rect 685 130 724 162
rect 614 96 724 130
rect 750 162 874 196
rect 750 130 772 162
rect 804 130 874 162
rect 750 96 874 130
rect 900 180 946 196
rect 900 154 976 180
rect 900 122 922 154
rect 954 122 976 154
rect 900 96 976 122
rect 1002 154 1070 180
rect 1002 122 1024 154
rect 1056 122 1070 154
rect 1002 96 1070 122
rect 1126 154 1194 180
rect 1126 122 1140 154
rect 1172 122 1194 154
rect 1126 96 1194 122
rect 1220 154 1296 180
rect 1220 122 1242 154
rect 1274 122 1296 154
rect 1220 96 1296 122
rect 1322 154 1390 180
rect 1322 122 1344 154
rect 1376 122 1390 154
rect 1322 96 1390 122
<< pdiff >>
rect 50 632 118 660
rect 50 600 64 632
rect 96 600 118 632
rect 50 564 118 600
rect 50 532 64 564
rect 96 532 118 564
rect 50 496 118 532
rect 50 464 64 496
rect 96 464 118 496
rect 50 436 118 464
rect 144 564 220 660
rect 144 532 166 564
rect 198 532 220 564
rect 144 436 220 532
rect 246 632 314 660
rect 246 600 268 632
rect 300 600 314 632
rect 520 646 588 660
rect 520 614 534 646
rect 566 614 588 646
rect 520 600 588 614
rect 614 646 724 660
rect 614 614 653 646
rect 685 614 724 646
rect 614 600 724 614
rect 750 646 818 660
rect 750 614 772 646
rect 804 614 818 646
rect 750 600 818 614
rect 908 646 976 660
rect 908 614 922 646
rect 954 614 976 646
rect 246 564 314 600
rect 246 532 268 564
rect 300 532 314 564
rect 246 496 314 532
rect 246 464 268 496
rect 300 464 314 496
rect 246 436 314 464
rect 908 578 976 614
rect 908 546 922 578
rect 954 546 976 578
rect 908 532 976 546
rect 1002 646 1070 660
rect 1002 614 1024 646
rect 1056 614 1070 646
rect 1002 578 1070 614
rect 1002 546 1024 578
rect 1056 546 1070 578
rect 1002 532 1070 546
rect 1126 646 1194 660
rect 1126 614 1140 646
rect 1172 614 1194 646
rect 1126 578 1194 614
rect 1126 546 1140 578
rect 1172 546 1194 578
rect 1126 532 1194 546
rect 1220 646 1296 660
rect 1220 614 1242 646
rect 1274 614 1296 646
rect 1220 578 1296 614
rect 1220 546 1242 578
rect 1274 546 1296 578
rect 1220 532 1296 546
rect 1322 646 1390 660
rect 1322 614 1344 646
rect 1376 614 1390 646
rect 1322 578 1390 614
rect 1322 546 1344 578
rect 1376 546 1390 578
rect 1322 532 1390 546
<< ndiffc >>
rect 64 188 96 220
rect 64 120 96 152
rect 166 154 198 186
rect 268 188 300 220
rect 268 120 300 152
rect 384 130 416 162
rect 534 130 566 162
rect 653 130 685 162
rect 772 130 804 162
rect 922 122 954 154
rect 1024 122 1056 154
rect 1140 122 1172 154
rect 1242 122 1274 154
rect 1344 122 1376 154
<< pdiffc >>
rect 64 600 96 632
rect 64 532 96 564
rect 64 464 96 496
rect 166 532 198 564
rect 268 600 300 632
rect 534 614 566 646
rect 653 614 685 646
rect 772 614 804 646
rect 922 614 954 646
rect 268 532 300 564
rect 268 464 300 496
rect 922 546 954 578
rect 1024 614 1056 646
rect 1024 546 1056 578
rect 1140 614 1172 646
rect 1140 546 1172 578
rect 1242 614 1274 646
rect 1242 546 1274 578
rect 1344 614 1376 646
rect 1344 546 1376 578
<< psubdiff >>
rect 0 16 1440 30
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
rect 1408 -16 1440 16
rect 0 -30 1440 -16
<< nsubdiff >>
rect 0 772 1440 786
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
rect 1408 740 1440 772
rect 0 726 1440 740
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
<< poly >>
rect 118 660 144 696
rect 220 660 246 696
rect 588 660 614 696
rect 724 660 750 696
rect 976 660 1002 696
rect 1194 660 1220 696
rect 1296 660 1322 696
rect 588 530 614 600
rect 588 516 648 530
rect 588 484 602 516
rect 634 484 648 516
rect 588 470 648 484
rect 724 450 750 600
rect 690 436 750 450
rect 118 318 144 436
rect 220 422 246 436
rect 186 408 246 422
rect 186 376 200 408
rect 232 376 246 408
rect 690 404 704 436
rect 736 404 750 436
rect 690 390 750 404
rect 186 362 246 376
rect 976 362 1002 532
rect 118 304 178 318
rect 118 272 132 304
rect 164 272 178 304
rect 118 258 178 272
rect 118 244 144 258
rect 220 244 246 362
rect 588 348 648 362
rect 588 316 602 348
rect 634 316 648 348
rect 588 302 648 316
rect 840 348 900 362
rect 840 316 854 348
rect 886 316 900 348
rect 840 302 900 316
rect 452 264 512 278
rect 452 232 466 264
rect 498 232 512 264
rect 452 218 512 232
rect 486 196 512 218
rect 588 196 614 302
rect 690 264 750 278
rect 690 232 704 264
rect 736 232 750 264
rect 690 218 750 232
rect 724 196 750 218
rect 874 196 900 302
rect 976 348 1036 362
rect 976 316 990 348
rect 1022 316 1036 348
rect 976 302 1036 316
rect 976 180 1002 302
rect 1194 278 1220 532
rect 1296 446 1322 532
rect 1262 432 1322 446
rect 1262 400 1276 432
rect 1308 400 1322 432
rect 1262 386 1322 400
rect 1194 264 1254 278
rect 1194 232 1208 264
rect 1240 232 1254 264
rect 1194 218 1254 232
rect 1194 180 1220 218
rect 1296 180 1322 386
rect 118 60 144 96
rect 220 60 246 96
rect 486 60 512 96
rect 588 60 614 96
rect 724 60 750 96
rect 874 60 900 96
rect 976 60 1002 96
rect 1194 60 1220 96
rect 1296 60 1322 96
<< polycont >>
rect 602 484 634 516
rect 200 376 232 408
rect 704 404 736 436
rect 132 272 164 304
rect 602 316 634 348
rect 854 316 886 348
rect 466 232 498 264
rect 704 232 736 264
rect 990 316 1022 348
rect 1276 400 1308 432
rect 1208 232 1240 264
<< metal1 >>
rect 0 772 1440 800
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
rect 1408 740 1440 772
rect 0 712 1440 740
rect 64 632 96 642
rect 64 564 96 600
rect 64 496 96 532
rect 166 564 198 712
rect 534 646 566 656
rect 166 522 198 532
rect 268 632 300 642
rect 534 613 566 614
rect 653 646 685 712
rect 268 564 300 600
rect 529 604 571 613
rect 653 604 685 614
rect 772 646 804 656
rect 529 564 530 604
rect 570 564 571 604
rect 529 555 571 564
rect 64 220 96 464
rect 268 496 300 532
rect 162 418 229 421
rect 162 412 232 418
rect 162 372 188 412
rect 228 408 232 412
rect 228 372 232 376
rect 162 366 232 372
rect 162 363 229 366
rect 135 314 202 317
rect 132 308 202 314
rect 132 304 136 308
rect 132 268 136 272
rect 176 268 202 308
rect 132 262 202 268
rect 135 259 202 262
rect 268 220 300 464
rect 379 436 421 445
rect 379 396 380 436
rect 420 396 421 436
rect 379 387 421 396
rect 534 436 566 555
rect 772 529 804 614
rect 922 646 954 656
rect 922 613 954 614
rect 1024 646 1056 712
rect 917 604 959 613
rect 917 564 918 604
rect 958 564 959 604
rect 917 555 922 564
rect 954 555 959 564
rect 1024 578 1056 614
rect 602 516 634 526
rect 767 520 809 529
rect 767 516 768 520
rect 634 484 768 516
rect 602 474 634 484
rect 767 480 768 484
rect 808 480 809 520
rect 767 471 809 480
rect 704 436 736 446
rect 534 404 704 436
rect 64 152 96 188
rect 64 110 96 120
rect 166 186 198 196
rect 166 44 198 154
rect 268 152 300 188
rect 384 162 416 387
rect 453 274 495 305
rect 453 268 498 274
rect 453 228 454 268
rect 494 264 498 268
rect 494 228 498 232
rect 453 222 498 228
rect 453 219 495 222
rect 384 120 416 130
rect 534 162 566 404
rect 704 394 736 404
rect 605 358 647 361
rect 602 352 647 358
rect 602 348 606 352
rect 602 312 606 316
rect 646 312 647 352
rect 602 306 647 312
rect 605 260 647 306
rect 691 274 733 305
rect 691 268 736 274
rect 691 228 692 268
rect 732 264 736 268
rect 732 228 736 232
rect 691 222 736 228
rect 691 219 733 222
rect 534 120 566 130
rect 648 166 690 175
rect 648 126 649 166
rect 689 126 690 166
rect 268 110 300 120
rect 648 80 690 126
rect 772 162 804 471
rect 922 445 954 546
rect 1024 536 1056 546
rect 1140 646 1172 656
rect 1140 578 1172 614
rect 1011 450 1069 480
rect 917 436 959 445
rect 917 396 918 436
rect 958 396 959 436
rect 917 387 959 396
rect 1011 410 1020 450
rect 1060 410 1069 450
rect 841 358 883 361
rect 841 352 886 358
rect 841 312 842 352
rect 882 348 886 352
rect 882 312 886 316
rect 841 306 886 312
rect 841 260 883 306
rect 772 120 804 130
rect 922 154 954 387
rect 1011 362 1069 410
rect 990 348 1069 362
rect 1140 361 1172 546
rect 1242 646 1274 712
rect 1242 578 1274 614
rect 1242 536 1274 546
rect 1344 646 1376 656
rect 1344 578 1376 614
rect 1263 442 1305 480
rect 1263 436 1308 442
rect 1263 396 1264 436
rect 1304 432 1308 436
rect 1304 396 1308 400
rect 1263 390 1308 396
rect 1263 387 1305 390
rect 1022 316 1069 348
rect 990 302 1069 316
rect 1135 352 1177 361
rect 1135 312 1136 352
rect 1176 312 1177 352
rect 1135 303 1177 312
rect 922 112 954 122
rect 1024 154 1056 164
rect 1024 44 1056 122
rect 1140 154 1172 303
rect 1211 274 1253 277
rect 1208 272 1253 274
rect 1208 268 1274 272
rect 1208 264 1212 268
rect 1208 228 1212 232
rect 1252 228 1274 268
rect 1208 224 1274 228
rect 1208 222 1253 224
rect 1211 219 1253 222
rect 1344 175 1376 546
rect 1339 166 1381 175
rect 1140 112 1172 122
rect 1242 154 1274 164
rect 1242 44 1274 122
rect 1339 126 1340 166
rect 1380 126 1381 166
rect 1339 122 1344 126
rect 1376 122 1381 126
rect 1339 117 1381 122
rect 1344 112 1376 117
rect 0 16 1440 44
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
rect 1408 -16 1440 16
rect 0 -44 1440 -16
<< via1 >>
rect 530 564 570 604
rect 188 408 228 412
rect 188 376 200 408
rect 200 376 228 408
rect 188 372 228 376
rect 136 304 176 308
rect 136 272 164 304
rect 164 272 176 304
rect 136 268 176 272
rect 380 396 420 436
rect 918 578 958 604
rect 918 564 922 578
rect 922 564 954 578
rect 954 564 958 578
rect 768 480 808 520
rect 454 264 494 268
rect 454 232 466 264
rect 466 232 494 264
rect 454 228 494 232
rect 606 348 646 352
rect 606 316 634 348
rect 634 316 646 348
rect 606 312 646 316
rect 692 264 732 268
rect 692 232 704 264
rect 704 232 732 264
rect 692 228 732 232
rect 649 162 689 166
rect 649 130 653 162
rect 653 130 685 162
rect 685 130 689 162
rect 649 126 689 130
rect 918 396 958 436
rect 1020 410 1060 450
rect 842 348 882 352
rect 842 316 854 348
rect 854 316 882 348
rect 842 312 882 316
rect 1264 432 1304 436
rect 1264 400 1276 432
rect 1276 400 1304 432
rect 1264 396 1304 400
rect 1136 312 1176 352
rect 1212 264 1252 268
rect 1212 232 1240 264
rect 1240 232 1252 264
rect 1212 228 1252 232
rect 1340 154 1380 166
rect 1340 126 1344 154
rect 1344 126 1376 154
rect 1376 126 1380 154
<< metal2 >>
rect 60 604 100 613
rect 1264 604 1304 613
rect 51 564 530 604
rect 570 564 579 604
rect 909 564 918 604
rect 958 564 1313 604
rect 60 308 100 564
rect 179 480 768 520
rect 808 480 817 520
rect 188 412 228 480
rect 1020 450 1069 522
rect 371 396 380 436
rect 420 396 918 436
rect 958 396 967 436
rect 1060 410 1069 450
rect 1264 436 1304 564
rect 1020 394 1069 410
rect 1255 396 1264 436
rect 1304 396 1313 436
rect 1264 387 1304 396
rect 188 363 228 372
rect 597 312 606 352
rect 646 312 842 352
rect 882 312 1136 352
rect 1176 312 1185 352
rect 51 268 136 308
rect 176 268 185 308
rect 60 259 100 268
rect 445 228 454 268
rect 494 228 692 268
rect 732 228 1212 268
rect 1252 228 1261 268
rect 640 126 649 166
rect 689 126 1340 166
rect 1380 126 1389 166
<< labels >>
rlabel metal1 0 712 1440 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1440 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 1208 224 1212 232 0 A
port 3 nsew signal input
rlabel metal2 445 228 1261 268 0 A
port 3 nsew signal input
rlabel metal1 1011 302 1069 398 0 B
port 4 nsew signal input
rlabel metal2 1020 394 1069 522 0 B
port 4 nsew signal input
rlabel metal1 268 120 300 640 0 X
port 5 nsew signal output
rlabel metal1 64 120 96 640 0 XN
port 6 nsew signal output
<< properties >>
string MASKHINTS_PSD -14 352 1454 720
string FIXED_BBOX 0 0 1440 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
