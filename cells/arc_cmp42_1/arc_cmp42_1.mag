magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797972542
<< nwell >>
rect -48 350 4656 834
<< nmos >>
rect 110 96 136 244
rect 242 96 268 180
rect 508 96 534 196
rect 610 96 636 196
rect 828 96 854 180
rect 930 96 956 180
rect 1080 96 1106 196
rect 1182 96 1208 196
rect 1318 96 1344 196
rect 1420 96 1446 196
rect 1748 96 1774 196
rect 1850 96 1876 196
rect 1986 96 2012 196
rect 2088 96 2114 196
rect 2354 96 2380 180
rect 2572 96 2598 180
rect 2674 96 2700 180
rect 2824 96 2850 196
rect 2926 96 2952 196
rect 3062 96 3088 196
rect 3164 96 3190 196
rect 3266 96 3292 196
rect 3368 96 3394 196
rect 3634 96 3660 180
rect 3766 96 3792 244
rect 3984 96 4010 196
rect 4086 96 4112 196
rect 4472 96 4498 244
<< pmos >>
rect 110 436 136 660
rect 242 532 268 660
rect 508 520 534 660
rect 610 520 636 660
rect 828 532 854 660
rect 930 532 956 660
rect 1182 600 1208 660
rect 1318 600 1344 660
rect 1850 600 1876 660
rect 1986 600 2012 660
rect 2354 532 2380 660
rect 2572 532 2598 660
rect 2674 532 2700 660
rect 2926 600 2952 660
rect 3062 600 3088 660
rect 3266 520 3292 660
rect 3368 520 3394 660
rect 3634 532 3660 660
rect 3766 436 3792 660
rect 3984 520 4010 660
rect 4086 520 4112 660
rect 4472 436 4498 660
<< ndiff >>
rect 42 220 110 244
rect 42 188 56 220
rect 88 188 110 220
rect 42 152 110 188
rect 42 120 56 152
rect 88 120 110 152
rect 42 96 110 120
rect 136 180 182 244
rect 136 154 242 180
rect 136 122 158 154
rect 190 122 242 154
rect 136 96 242 122
rect 268 154 336 180
rect 268 122 290 154
rect 322 122 336 154
rect 268 96 336 122
rect 392 162 508 196
rect 392 130 406 162
rect 438 130 508 162
rect 392 96 508 130
rect 534 162 610 196
rect 534 130 556 162
rect 588 130 610 162
rect 534 96 610 130
rect 636 162 704 196
rect 1010 180 1080 196
rect 636 130 658 162
rect 690 130 704 162
rect 636 96 704 130
rect 760 154 828 180
rect 760 122 774 154
rect 806 122 828 154
rect 760 96 828 122
rect 854 154 930 180
rect 854 122 876 154
rect 908 122 930 154
rect 854 96 930 122
rect 956 154 1080 180
rect 956 122 978 154
rect 1010 122 1080 154
rect 956 96 1080 122
rect 1106 162 1182 196
rect 1106 130 1128 162
rect 1160 130 1182 162
rect 1106 96 1182 130
rect 1208 162 1318 196
rect 1208 130 1247 162
rect 1279 130 1318 162
rect 1208 96 1318 130
rect 1344 162 1420 196
rect 1344 130 1366 162
rect 1398 130 1420 162
rect 1344 96 1420 130
rect 1446 162 1514 196
rect 1446 130 1468 162
rect 1500 130 1514 162
rect 1446 96 1514 130
rect 1680 162 1748 196
rect 1680 130 1694 162
rect 1726 130 1748 162
rect 1680 96 1748 130
rect 1774 162 1850 196
rect 1774 130 1796 162
rect 1828 130 1850 162
rect 1774 96 1850 130
rect 1876 162 1986 196
rect 1876 130 1915 162
rect 1947 130 1986 162
rect 1876 96 1986 130
rect 2012 162 2088 196
rect 2012 130 2034 162
rect 2066 130 2088 162
rect 2012 96 2088 130
rect 2114 162 2230 196
rect 2754 180 2824 196
rect 2114 130 2184 162
rect 2216 130 2230 162
rect 2114 96 2230 130
rect 2286 154 2354 180
rect 2286 122 2300 154
rect 2332 122 2354 154
rect 2286 96 2354 122
rect 2380 154 2448 180
rect 2380 122 2402 154
rect 2434 122 2448 154
rect 2380 96 2448 122
rect 2504 154 2572 180
rect 2504 122 2518 154
rect 2550 122 2572 154
rect 2504 96 2572 122
rect 2598 154 2674 180
rect 2598 122 2620 154
rect 2652 122 2674 154
rect 2598 96 2674 122
rect 2700 154 2824 180
rect 2700 122 2722 154
rect 2754 122 2824 154
rect 2700 96 2824 122
rect 2850 162 2926 196
rect 2850 130 2872 162
rect 2904 130 2926 162
rect 2850 96 2926 130
rect 2952 162 3062 196
rect 2952 130 2991 162
rect 3023 130 3062 162
rect 2952 96 3062 130
rect 3088 162 3164 196
rect 3088 130 3110 162
rect 3142 130 3164 162
rect 3088 96 3164 130
rect 3190 162 3266 196
rect 3190 130 3212 162
rect 3244 130 3266 162
rect 3190 96 3266 130
rect 3292 162 3368 196
rect 3292 130 3314 162
rect 3346 130 3368 162
rect 3292 96 3368 130
rect 3394 180 3510 196
rect 3714 180 3766 244
rect 3394 154 3634 180
rect 3394 122 3580 154
rect 3612 122 3634 154
rect 3394 96 3634 122
rect 3660 154 3766 180
rect 3660 122 3682 154
rect 3714 122 3766 154
rect 3660 96 3766 122
rect 3792 220 3860 244
rect 3792 188 3814 220
rect 3846 188 3860 220
rect 4404 220 4472 244
rect 3792 152 3860 188
rect 3792 120 3814 152
rect 3846 120 3860 152
rect 3792 96 3860 120
rect 3916 162 3984 196
rect 3916 130 3930 162
rect 3962 130 3984 162
rect 3916 96 3984 130
rect 4010 162 4086 196
rect 4010 130 4032 162
rect 4064 130 4086 162
rect 4010 96 4086 130
rect 4112 162 4348 196
rect 4112 130 4302 162
rect 4334 130 4348 162
rect 4112 96 4348 130
rect 4404 188 4418 220
rect 4450 188 4472 220
rect 4404 152 4472 188
rect 4404 120 4418 152
rect 4450 120 4472 152
rect 4404 96 4472 120
rect 4498 220 4566 244
rect 4498 188 4520 220
rect 4552 188 4566 220
rect 4498 152 4566 188
rect 4498 120 4520 152
rect 4552 120 4566 152
rect 4498 96 4566 120
<< pdiff >>
rect 42 632 110 660
rect 42 600 56 632
rect 88 600 110 632
rect 42 564 110 600
rect 42 532 56 564
rect 88 532 110 564
rect 42 496 110 532
rect 42 464 56 496
rect 88 464 110 496
rect 42 436 110 464
rect 136 612 242 660
rect 136 580 158 612
rect 190 580 242 612
rect 136 532 242 580
rect 268 646 508 660
rect 268 614 290 646
rect 322 614 508 646
rect 268 578 508 614
rect 268 546 290 578
rect 322 546 508 578
rect 268 532 508 546
rect 136 436 182 532
rect 392 520 508 532
rect 534 640 610 660
rect 534 608 556 640
rect 588 608 610 640
rect 534 572 610 608
rect 534 540 556 572
rect 588 540 610 572
rect 534 520 610 540
rect 636 640 704 660
rect 636 608 658 640
rect 690 608 704 640
rect 636 572 704 608
rect 636 540 658 572
rect 690 540 704 572
rect 636 520 704 540
rect 760 646 828 660
rect 760 614 774 646
rect 806 614 828 646
rect 760 578 828 614
rect 760 546 774 578
rect 806 546 828 578
rect 760 532 828 546
rect 854 646 930 660
rect 854 614 876 646
rect 908 614 930 646
rect 854 578 930 614
rect 854 546 876 578
rect 908 546 930 578
rect 854 532 930 546
rect 956 646 1024 660
rect 956 614 978 646
rect 1010 614 1024 646
rect 956 578 1024 614
rect 1114 646 1182 660
rect 1114 614 1128 646
rect 1160 614 1182 646
rect 1114 600 1182 614
rect 1208 646 1318 660
rect 1208 614 1247 646
rect 1279 614 1318 646
rect 1208 600 1318 614
rect 1344 646 1412 660
rect 1344 614 1366 646
rect 1398 614 1412 646
rect 1344 600 1412 614
rect 1782 646 1850 660
rect 1782 614 1796 646
rect 1828 614 1850 646
rect 1782 600 1850 614
rect 1876 646 1986 660
rect 1876 614 1915 646
rect 1947 614 1986 646
rect 1876 600 1986 614
rect 2012 646 2080 660
rect 2012 614 2034 646
rect 2066 614 2080 646
rect 2012 600 2080 614
rect 2286 646 2354 660
rect 2286 614 2300 646
rect 2332 614 2354 646
rect 956 546 978 578
rect 1010 546 1024 578
rect 956 532 1024 546
rect 2286 578 2354 614
rect 2286 546 2300 578
rect 2332 546 2354 578
rect 2286 532 2354 546
rect 2380 646 2448 660
rect 2380 614 2402 646
rect 2434 614 2448 646
rect 2380 578 2448 614
rect 2380 546 2402 578
rect 2434 546 2448 578
rect 2380 532 2448 546
rect 2504 646 2572 660
rect 2504 614 2518 646
rect 2550 614 2572 646
rect 2504 578 2572 614
rect 2504 546 2518 578
rect 2550 546 2572 578
rect 2504 532 2572 546
rect 2598 646 2674 660
rect 2598 614 2620 646
rect 2652 614 2674 646
rect 2598 578 2674 614
rect 2598 546 2620 578
rect 2652 546 2674 578
rect 2598 532 2674 546
rect 2700 646 2768 660
rect 2700 614 2722 646
rect 2754 614 2768 646
rect 2700 578 2768 614
rect 2858 646 2926 660
rect 2858 614 2872 646
rect 2904 614 2926 646
rect 2858 600 2926 614
rect 2952 646 3062 660
rect 2952 614 2991 646
rect 3023 614 3062 646
rect 2952 600 3062 614
rect 3088 646 3156 660
rect 3088 614 3110 646
rect 3142 614 3156 646
rect 3088 600 3156 614
rect 3198 640 3266 660
rect 3198 608 3212 640
rect 3244 608 3266 640
rect 2700 546 2722 578
rect 2754 546 2768 578
rect 2700 532 2768 546
rect 3198 572 3266 608
rect 3198 540 3212 572
rect 3244 540 3266 572
rect 3198 520 3266 540
rect 3292 640 3368 660
rect 3292 608 3314 640
rect 3346 608 3368 640
rect 3292 572 3368 608
rect 3292 540 3314 572
rect 3346 540 3368 572
rect 3292 520 3368 540
rect 3394 640 3510 660
rect 3394 608 3464 640
rect 3496 608 3510 640
rect 3394 572 3510 608
rect 3394 540 3464 572
rect 3496 540 3510 572
rect 3394 520 3510 540
rect 3566 646 3634 660
rect 3566 614 3580 646
rect 3612 614 3634 646
rect 3566 578 3634 614
rect 3566 546 3580 578
rect 3612 546 3634 578
rect 3566 532 3634 546
rect 3660 646 3766 660
rect 3660 614 3682 646
rect 3714 614 3766 646
rect 3660 578 3766 614
rect 3660 546 3682 578
rect 3714 546 3766 578
rect 3660 532 3766 546
rect 3714 436 3766 532
rect 3792 632 3860 660
rect 3792 600 3814 632
rect 3846 600 3860 632
rect 3792 564 3860 600
rect 3792 532 3814 564
rect 3846 532 3860 564
rect 3792 496 3860 532
rect 3916 640 3984 660
rect 3916 608 3930 640
rect 3962 608 3984 640
rect 3916 572 3984 608
rect 3916 540 3930 572
rect 3962 540 3984 572
rect 3916 520 3984 540
rect 4010 640 4086 660
rect 4010 608 4032 640
rect 4064 608 4086 640
rect 4010 572 4086 608
rect 4010 540 4032 572
rect 4064 540 4086 572
rect 4010 520 4086 540
rect 4112 640 4232 660
rect 4112 608 4186 640
rect 4218 608 4232 640
rect 4112 572 4232 608
rect 4112 540 4186 572
rect 4218 540 4232 572
rect 4112 520 4232 540
rect 4404 632 4472 660
rect 4404 600 4418 632
rect 4450 600 4472 632
rect 4404 564 4472 600
rect 4404 532 4418 564
rect 4450 532 4472 564
rect 3792 464 3814 496
rect 3846 464 3860 496
rect 3792 436 3860 464
rect 4404 496 4472 532
rect 4404 464 4418 496
rect 4450 464 4472 496
rect 4404 436 4472 464
rect 4498 632 4566 660
rect 4498 600 4520 632
rect 4552 600 4566 632
rect 4498 564 4566 600
rect 4498 532 4520 564
rect 4552 532 4566 564
rect 4498 496 4566 532
rect 4498 464 4520 496
rect 4552 464 4566 496
rect 4498 436 4566 464
<< ndiffc >>
rect 56 188 88 220
rect 56 120 88 152
rect 158 122 190 154
rect 290 122 322 154
rect 406 130 438 162
rect 556 130 588 162
rect 658 130 690 162
rect 774 122 806 154
rect 876 122 908 154
rect 978 122 1010 154
rect 1128 130 1160 162
rect 1247 130 1279 162
rect 1366 130 1398 162
rect 1468 130 1500 162
rect 1694 130 1726 162
rect 1796 130 1828 162
rect 1915 130 1947 162
rect 2034 130 2066 162
rect 2184 130 2216 162
rect 2300 122 2332 154
rect 2402 122 2434 154
rect 2518 122 2550 154
rect 2620 122 2652 154
rect 2722 122 2754 154
rect 2872 130 2904 162
rect 2991 130 3023 162
rect 3110 130 3142 162
rect 3212 130 3244 162
rect 3314 130 3346 162
rect 3580 122 3612 154
rect 3682 122 3714 154
rect 3814 188 3846 220
rect 3814 120 3846 152
rect 3930 130 3962 162
rect 4032 130 4064 162
rect 4302 130 4334 162
rect 4418 188 4450 220
rect 4418 120 4450 152
rect 4520 188 4552 220
rect 4520 120 4552 152
<< pdiffc >>
rect 56 600 88 632
rect 56 532 88 564
rect 56 464 88 496
rect 158 580 190 612
rect 290 614 322 646
rect 290 546 322 578
rect 556 608 588 640
rect 556 540 588 572
rect 658 608 690 640
rect 658 540 690 572
rect 774 614 806 646
rect 774 546 806 578
rect 876 614 908 646
rect 876 546 908 578
rect 978 614 1010 646
rect 1128 614 1160 646
rect 1247 614 1279 646
rect 1366 614 1398 646
rect 1796 614 1828 646
rect 1915 614 1947 646
rect 2034 614 2066 646
rect 2300 614 2332 646
rect 978 546 1010 578
rect 2300 546 2332 578
rect 2402 614 2434 646
rect 2402 546 2434 578
rect 2518 614 2550 646
rect 2518 546 2550 578
rect 2620 614 2652 646
rect 2620 546 2652 578
rect 2722 614 2754 646
rect 2872 614 2904 646
rect 2991 614 3023 646
rect 3110 614 3142 646
rect 3212 608 3244 640
rect 2722 546 2754 578
rect 3212 540 3244 572
rect 3314 608 3346 640
rect 3314 540 3346 572
rect 3464 608 3496 640
rect 3464 540 3496 572
rect 3580 614 3612 646
rect 3580 546 3612 578
rect 3682 614 3714 646
rect 3682 546 3714 578
rect 3814 600 3846 632
rect 3814 532 3846 564
rect 3930 608 3962 640
rect 3930 540 3962 572
rect 4032 608 4064 640
rect 4032 540 4064 572
rect 4186 608 4218 640
rect 4186 540 4218 572
rect 4418 600 4450 632
rect 4418 532 4450 564
rect 3814 464 3846 496
rect 4418 464 4450 496
rect 4520 600 4552 632
rect 4520 532 4552 564
rect 4520 464 4552 496
<< psubdiff >>
rect 0 16 4608 30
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
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4608 16
rect 0 -30 4608 -16
<< nsubdiff >>
rect 0 772 4608 786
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
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4608 772
rect 0 726 4608 740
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
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
rect 4160 -16 4192 16
rect 4256 -16 4288 16
rect 4352 -16 4384 16
rect 4448 -16 4480 16
rect 4544 -16 4576 16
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
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
rect 3200 740 3232 772
rect 3296 740 3328 772
rect 3392 740 3424 772
rect 3488 740 3520 772
rect 3584 740 3616 772
rect 3680 740 3712 772
rect 3776 740 3808 772
rect 3872 740 3904 772
rect 3968 740 4000 772
rect 4064 740 4096 772
rect 4160 740 4192 772
rect 4256 740 4288 772
rect 4352 740 4384 772
rect 4448 740 4480 772
rect 4544 740 4576 772
<< poly >>
rect 110 660 136 696
rect 242 660 268 696
rect 508 660 534 696
rect 610 660 636 696
rect 828 660 854 696
rect 930 660 956 696
rect 1182 660 1208 696
rect 1318 660 1344 696
rect 1850 660 1876 696
rect 1986 660 2012 696
rect 2354 660 2380 696
rect 2572 660 2598 696
rect 2674 660 2700 696
rect 2926 660 2952 696
rect 3062 660 3088 696
rect 3266 660 3292 696
rect 3368 660 3394 696
rect 3634 660 3660 696
rect 3766 660 3792 696
rect 3984 660 4010 696
rect 4086 660 4112 696
rect 4472 660 4498 696
rect 110 318 136 436
rect 242 400 268 532
rect 1182 564 1208 600
rect 1182 550 1242 564
rect 508 482 534 520
rect 474 468 534 482
rect 474 436 488 468
rect 520 436 534 468
rect 474 422 534 436
rect 208 386 268 400
rect 208 354 222 386
rect 254 354 268 386
rect 208 340 268 354
rect 110 304 170 318
rect 110 272 124 304
rect 156 272 170 304
rect 110 258 170 272
rect 110 244 136 258
rect 242 180 268 340
rect 508 196 534 422
rect 610 482 636 520
rect 828 482 854 532
rect 610 468 670 482
rect 610 436 624 468
rect 656 436 670 468
rect 610 422 670 436
rect 828 468 888 482
rect 828 436 842 468
rect 874 436 888 468
rect 828 422 888 436
rect 610 196 636 422
rect 828 180 854 422
rect 930 318 956 532
rect 1182 518 1196 550
rect 1228 518 1242 550
rect 1182 504 1242 518
rect 1318 482 1344 600
rect 1284 468 1344 482
rect 1284 436 1298 468
rect 1330 436 1344 468
rect 1284 422 1344 436
rect 1850 482 1876 600
rect 1986 564 2012 600
rect 1952 550 2012 564
rect 1952 518 1966 550
rect 1998 518 2012 550
rect 2926 564 2952 600
rect 2926 550 2986 564
rect 1952 504 2012 518
rect 1850 468 1910 482
rect 1850 436 1864 468
rect 1896 436 1910 468
rect 1850 422 1910 436
rect 2354 400 2380 532
rect 2572 482 2598 532
rect 2572 468 2632 482
rect 2572 436 2586 468
rect 2618 436 2632 468
rect 2572 422 2632 436
rect 1182 386 1242 400
rect 1182 354 1196 386
rect 1228 354 1242 386
rect 1182 340 1242 354
rect 1420 386 1480 400
rect 1420 354 1434 386
rect 1466 354 1480 386
rect 1420 340 1480 354
rect 1714 386 1774 400
rect 1714 354 1728 386
rect 1760 354 1774 386
rect 1714 340 1774 354
rect 1952 386 2012 400
rect 1952 354 1966 386
rect 1998 354 2012 386
rect 1952 340 2012 354
rect 896 304 956 318
rect 896 272 910 304
rect 942 272 956 304
rect 896 258 956 272
rect 1046 304 1106 318
rect 1046 272 1060 304
rect 1092 272 1106 304
rect 1046 258 1106 272
rect 930 180 956 258
rect 1080 196 1106 258
rect 1182 196 1208 340
rect 1284 304 1344 318
rect 1284 272 1298 304
rect 1330 272 1344 304
rect 1284 258 1344 272
rect 1318 196 1344 258
rect 1420 196 1446 340
rect 1748 196 1774 340
rect 1850 304 1910 318
rect 1850 272 1864 304
rect 1896 272 1910 304
rect 1850 258 1910 272
rect 1850 196 1876 258
rect 1986 196 2012 340
rect 2354 386 2414 400
rect 2354 354 2368 386
rect 2400 354 2414 386
rect 2354 340 2414 354
rect 2088 304 2148 318
rect 2088 272 2102 304
rect 2134 272 2148 304
rect 2088 258 2148 272
rect 2088 196 2114 258
rect 2354 180 2380 340
rect 2572 180 2598 422
rect 2674 318 2700 532
rect 2926 518 2940 550
rect 2972 518 2986 550
rect 2926 504 2986 518
rect 3062 482 3088 600
rect 3266 482 3292 520
rect 3028 468 3088 482
rect 3028 436 3042 468
rect 3074 436 3088 468
rect 3028 422 3088 436
rect 3232 468 3292 482
rect 3232 436 3246 468
rect 3278 436 3292 468
rect 3232 422 3292 436
rect 2926 386 2986 400
rect 2926 354 2940 386
rect 2972 354 2986 386
rect 2926 340 2986 354
rect 2640 304 2700 318
rect 2640 272 2654 304
rect 2686 272 2700 304
rect 2640 258 2700 272
rect 2790 304 2850 318
rect 2790 272 2804 304
rect 2836 272 2850 304
rect 2790 258 2850 272
rect 2674 180 2700 258
rect 2824 196 2850 258
rect 2926 196 2952 340
rect 3028 304 3088 318
rect 3028 272 3042 304
rect 3074 272 3088 304
rect 3028 258 3088 272
rect 3062 196 3088 258
rect 3164 304 3224 318
rect 3164 272 3178 304
rect 3210 272 3224 304
rect 3164 258 3224 272
rect 3164 196 3190 258
rect 3266 196 3292 422
rect 3368 482 3394 520
rect 3368 468 3428 482
rect 3368 436 3382 468
rect 3414 436 3428 468
rect 3368 422 3428 436
rect 3368 196 3394 422
rect 3634 400 3660 532
rect 3634 386 3694 400
rect 3634 354 3648 386
rect 3680 354 3694 386
rect 3634 340 3694 354
rect 3634 180 3660 340
rect 3766 318 3792 436
rect 3984 318 4010 520
rect 3732 304 3792 318
rect 3732 272 3746 304
rect 3778 272 3792 304
rect 3732 258 3792 272
rect 3950 304 4010 318
rect 3950 272 3964 304
rect 3996 272 4010 304
rect 3950 258 4010 272
rect 3766 244 3792 258
rect 3984 196 4010 258
rect 4086 482 4112 520
rect 4086 468 4146 482
rect 4086 436 4100 468
rect 4132 436 4146 468
rect 4086 422 4146 436
rect 4086 196 4112 422
rect 4472 400 4498 436
rect 4438 386 4498 400
rect 4438 354 4452 386
rect 4484 354 4498 386
rect 4438 340 4498 354
rect 4472 244 4498 340
rect 110 60 136 96
rect 242 60 268 96
rect 508 60 534 96
rect 610 60 636 96
rect 828 60 854 96
rect 930 60 956 96
rect 1080 60 1106 96
rect 1182 60 1208 96
rect 1318 60 1344 96
rect 1420 60 1446 96
rect 1748 60 1774 96
rect 1850 60 1876 96
rect 1986 60 2012 96
rect 2088 60 2114 96
rect 2354 60 2380 96
rect 2572 60 2598 96
rect 2674 60 2700 96
rect 2824 60 2850 96
rect 2926 60 2952 96
rect 3062 60 3088 96
rect 3164 60 3190 96
rect 3266 60 3292 96
rect 3368 60 3394 96
rect 3634 60 3660 96
rect 3766 60 3792 96
rect 3984 60 4010 96
rect 4086 60 4112 96
rect 4472 60 4498 96
<< polycont >>
rect 488 436 520 468
rect 222 354 254 386
rect 124 272 156 304
rect 624 436 656 468
rect 842 436 874 468
rect 1196 518 1228 550
rect 1298 436 1330 468
rect 1966 518 1998 550
rect 1864 436 1896 468
rect 2586 436 2618 468
rect 1196 354 1228 386
rect 1434 354 1466 386
rect 1728 354 1760 386
rect 1966 354 1998 386
rect 910 272 942 304
rect 1060 272 1092 304
rect 1298 272 1330 304
rect 1864 272 1896 304
rect 2368 354 2400 386
rect 2102 272 2134 304
rect 2940 518 2972 550
rect 3042 436 3074 468
rect 3246 436 3278 468
rect 2940 354 2972 386
rect 2654 272 2686 304
rect 2804 272 2836 304
rect 3042 272 3074 304
rect 3178 272 3210 304
rect 3382 436 3414 468
rect 3648 354 3680 386
rect 3746 272 3778 304
rect 3964 272 3996 304
rect 4100 436 4132 468
rect 4452 354 4484 386
<< metal1 >>
rect 0 772 4608 800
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
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4608 772
rect 0 712 4608 740
rect 56 632 88 642
rect 56 564 88 600
rect 158 612 190 712
rect 158 570 190 580
rect 290 646 322 656
rect 290 578 322 614
rect 401 636 443 645
rect 401 596 402 636
rect 442 596 443 636
rect 401 587 443 596
rect 556 640 588 650
rect 658 645 690 650
rect 774 646 806 656
rect 56 496 88 532
rect 56 220 88 464
rect 209 390 254 427
rect 209 350 210 390
rect 250 386 254 390
rect 250 350 254 354
rect 209 341 254 350
rect 290 317 322 546
rect 127 314 169 317
rect 124 308 169 314
rect 124 304 128 308
rect 124 268 128 272
rect 168 268 169 308
rect 124 262 169 268
rect 127 231 169 262
rect 285 308 327 317
rect 285 268 286 308
rect 326 268 327 308
rect 285 259 327 268
rect 56 152 88 188
rect 56 110 88 120
rect 158 154 190 164
rect 158 44 190 122
rect 290 154 322 259
rect 290 112 322 122
rect 406 162 438 587
rect 556 572 588 608
rect 653 640 695 645
rect 653 636 658 640
rect 690 636 695 640
rect 653 596 654 636
rect 694 596 695 636
rect 653 587 695 596
rect 475 478 517 481
rect 475 472 520 478
rect 475 432 476 472
rect 516 468 520 472
rect 516 432 520 436
rect 475 426 520 432
rect 475 395 517 426
rect 556 235 588 540
rect 658 572 690 587
rect 658 530 690 540
rect 774 578 806 614
rect 627 478 669 481
rect 624 472 669 478
rect 624 468 628 472
rect 624 432 628 436
rect 668 432 669 472
rect 624 426 669 432
rect 627 395 669 426
rect 653 308 695 317
rect 653 268 654 308
rect 694 268 695 308
rect 653 259 695 268
rect 551 226 593 235
rect 551 186 552 226
rect 592 186 593 226
rect 551 177 593 186
rect 406 120 438 130
rect 556 162 588 177
rect 556 120 588 130
rect 658 162 690 259
rect 774 154 806 546
rect 876 646 908 712
rect 876 578 908 614
rect 876 536 908 546
rect 978 646 1010 656
rect 978 578 1010 614
rect 842 468 874 478
rect 978 468 1010 546
rect 1128 646 1160 656
rect 1128 481 1160 614
rect 1247 646 1279 712
rect 1247 604 1279 614
rect 1366 646 1398 656
rect 1796 646 1828 656
rect 1366 563 1398 614
rect 1791 636 1796 645
rect 1915 646 1947 712
rect 1828 636 1833 645
rect 1791 596 1792 636
rect 1832 596 1833 636
rect 2034 646 2066 656
rect 1915 604 1947 614
rect 2029 636 2034 645
rect 2300 646 2332 656
rect 2066 636 2071 645
rect 1791 587 1833 596
rect 2029 596 2030 636
rect 2070 596 2071 636
rect 2029 587 2071 596
rect 1196 550 1228 560
rect 1361 554 1403 563
rect 1361 550 1362 554
rect 1228 518 1362 550
rect 1196 508 1228 518
rect 1361 514 1362 518
rect 1402 514 1403 554
rect 1361 505 1403 514
rect 1796 550 1828 587
rect 1966 550 1998 560
rect 1796 518 1966 550
rect 874 436 1010 468
rect 842 426 874 436
rect 876 308 942 316
rect 876 268 889 308
rect 929 304 942 308
rect 929 268 942 272
rect 876 260 942 268
rect 978 235 1010 436
rect 1123 472 1165 481
rect 1123 432 1124 472
rect 1164 468 1165 472
rect 1298 468 1330 478
rect 1164 436 1298 468
rect 1164 432 1165 436
rect 1123 423 1165 432
rect 1298 426 1330 436
rect 1047 314 1089 345
rect 1047 308 1092 314
rect 1047 268 1048 308
rect 1088 304 1092 308
rect 1088 268 1092 272
rect 1047 262 1092 268
rect 1047 259 1089 262
rect 973 226 1015 235
rect 973 186 974 226
rect 1014 186 1015 226
rect 973 177 1015 186
rect 658 120 690 130
rect 769 144 774 153
rect 876 154 908 164
rect 806 144 811 153
rect 769 104 770 144
rect 810 104 811 144
rect 769 95 811 104
rect 876 44 908 122
rect 978 154 1010 177
rect 978 112 1010 122
rect 1128 162 1160 423
rect 1199 396 1241 399
rect 1196 390 1241 396
rect 1196 386 1200 390
rect 1196 350 1200 354
rect 1240 350 1241 390
rect 1196 344 1241 350
rect 1199 313 1241 344
rect 1285 314 1327 317
rect 1285 308 1330 314
rect 1285 268 1286 308
rect 1326 304 1330 308
rect 1326 268 1330 272
rect 1285 262 1330 268
rect 1285 231 1327 262
rect 1128 120 1160 130
rect 1242 162 1284 175
rect 1242 144 1247 162
rect 1279 144 1284 162
rect 1242 104 1243 144
rect 1283 104 1284 144
rect 1366 162 1398 505
rect 1437 396 1479 399
rect 1434 390 1479 396
rect 1434 386 1438 390
rect 1434 350 1438 354
rect 1478 350 1479 390
rect 1434 344 1479 350
rect 1437 313 1479 344
rect 1715 396 1757 399
rect 1715 390 1760 396
rect 1715 350 1716 390
rect 1756 386 1760 390
rect 1756 350 1760 354
rect 1715 344 1760 350
rect 1715 313 1757 344
rect 1463 226 1505 235
rect 1463 186 1464 226
rect 1504 186 1505 226
rect 1463 177 1505 186
rect 1689 226 1731 235
rect 1689 186 1690 226
rect 1730 186 1731 226
rect 1689 177 1731 186
rect 1366 120 1398 130
rect 1468 162 1500 177
rect 1468 120 1500 130
rect 1694 162 1726 177
rect 1694 120 1726 130
rect 1796 162 1828 518
rect 1966 508 1998 518
rect 1864 468 1896 478
rect 2034 468 2066 587
rect 2300 578 2332 614
rect 2295 554 2300 563
rect 2402 646 2434 712
rect 2402 578 2434 614
rect 2332 554 2337 563
rect 2295 514 2296 554
rect 2336 514 2337 554
rect 2402 536 2434 546
rect 2518 646 2550 656
rect 2518 578 2550 614
rect 2295 505 2337 514
rect 1896 436 2066 468
rect 1864 426 1896 436
rect 1953 396 1995 399
rect 1953 390 1998 396
rect 1953 350 1954 390
rect 1994 386 1998 390
rect 1994 350 1998 354
rect 1953 344 1998 350
rect 1867 314 1909 317
rect 1864 308 1909 314
rect 1953 313 1995 344
rect 1864 304 1868 308
rect 1864 268 1868 272
rect 1908 268 1909 308
rect 1864 262 1909 268
rect 1867 231 1909 262
rect 1796 120 1828 130
rect 1910 162 1952 175
rect 1910 144 1915 162
rect 1947 144 1952 162
rect 1242 80 1284 104
rect 1910 104 1911 144
rect 1951 104 1952 144
rect 2034 162 2066 436
rect 2105 314 2147 345
rect 2300 317 2332 505
rect 2371 400 2413 427
rect 2368 390 2434 400
rect 2368 386 2372 390
rect 2368 350 2372 354
rect 2412 350 2434 390
rect 2368 340 2434 350
rect 2102 308 2147 314
rect 2102 304 2106 308
rect 2102 268 2106 272
rect 2146 268 2147 308
rect 2102 262 2147 268
rect 2105 259 2147 262
rect 2295 308 2337 317
rect 2295 268 2296 308
rect 2336 268 2337 308
rect 2295 259 2337 268
rect 2179 226 2221 235
rect 2179 186 2180 226
rect 2220 186 2221 226
rect 2179 177 2221 186
rect 2034 120 2066 130
rect 2184 162 2216 177
rect 2184 120 2216 130
rect 2300 154 2332 259
rect 2300 112 2332 122
rect 2402 154 2434 164
rect 2518 154 2550 546
rect 2620 646 2652 712
rect 2620 578 2652 614
rect 2620 536 2652 546
rect 2722 646 2754 656
rect 2722 578 2754 614
rect 2586 468 2618 478
rect 2722 468 2754 546
rect 2872 646 2904 656
rect 2872 481 2904 614
rect 2991 646 3023 712
rect 2991 604 3023 614
rect 3110 646 3142 656
rect 3212 645 3244 650
rect 2940 550 2972 560
rect 3110 550 3142 614
rect 3207 640 3249 645
rect 3207 636 3212 640
rect 3244 636 3249 640
rect 3207 596 3208 636
rect 3248 596 3249 636
rect 3207 587 3249 596
rect 3314 640 3346 650
rect 2972 518 3142 550
rect 3212 572 3244 587
rect 3212 530 3244 540
rect 3314 572 3346 608
rect 3464 640 3496 650
rect 3580 646 3612 656
rect 3464 572 3496 608
rect 3575 636 3580 645
rect 3682 646 3714 712
rect 3612 636 3617 645
rect 3575 596 3576 636
rect 3616 596 3617 636
rect 3575 587 3617 596
rect 2940 508 2972 518
rect 2618 436 2754 468
rect 2586 426 2618 436
rect 2620 308 2686 316
rect 2620 268 2633 308
rect 2673 304 2686 308
rect 2673 268 2686 272
rect 2620 260 2686 268
rect 2722 235 2754 436
rect 2867 472 2909 481
rect 2867 432 2868 472
rect 2908 468 2909 472
rect 3042 468 3074 478
rect 2908 436 3042 468
rect 2908 432 2909 436
rect 2867 423 2909 432
rect 3042 426 3074 436
rect 2791 314 2833 345
rect 2791 308 2836 314
rect 2791 268 2792 308
rect 2832 304 2836 308
rect 2832 268 2836 272
rect 2791 262 2836 268
rect 2791 259 2833 262
rect 2717 226 2759 235
rect 2717 186 2718 226
rect 2758 186 2759 226
rect 2717 177 2759 186
rect 1910 80 1952 104
rect 2402 44 2434 122
rect 2513 144 2518 153
rect 2620 154 2652 164
rect 2550 144 2555 153
rect 2513 104 2514 144
rect 2554 104 2555 144
rect 2513 95 2555 104
rect 2620 44 2652 122
rect 2722 154 2754 177
rect 2722 112 2754 122
rect 2872 162 2904 423
rect 2943 396 2985 399
rect 2940 390 2985 396
rect 2940 386 2944 390
rect 2940 350 2944 354
rect 2984 350 2985 390
rect 2940 344 2985 350
rect 2943 313 2985 344
rect 3029 314 3071 317
rect 3029 308 3074 314
rect 3029 268 3030 308
rect 3070 304 3074 308
rect 3070 268 3074 272
rect 3029 262 3074 268
rect 3029 231 3071 262
rect 2872 120 2904 130
rect 2986 162 3028 175
rect 2986 144 2991 162
rect 3023 144 3028 162
rect 3110 162 3142 518
rect 3233 478 3275 481
rect 3233 472 3278 478
rect 3233 432 3234 472
rect 3274 468 3278 472
rect 3274 432 3278 436
rect 3233 426 3278 432
rect 3233 395 3275 426
rect 3181 314 3223 317
rect 3178 308 3223 314
rect 3178 304 3182 308
rect 3178 268 3182 272
rect 3222 268 3223 308
rect 3178 262 3223 268
rect 3181 231 3223 262
rect 2986 104 2987 144
rect 3027 104 3028 144
rect 2986 80 3028 104
rect 3105 144 3110 153
rect 3207 162 3249 175
rect 3142 144 3147 153
rect 3105 104 3106 144
rect 3146 104 3147 144
rect 3105 95 3147 104
rect 3207 144 3212 162
rect 3244 144 3249 162
rect 3314 162 3346 540
rect 3382 554 3424 563
rect 3382 514 3383 554
rect 3423 514 3424 554
rect 3382 468 3424 514
rect 3414 436 3424 468
rect 3382 426 3424 436
rect 3464 235 3496 540
rect 3580 578 3612 587
rect 3459 226 3501 235
rect 3459 186 3460 226
rect 3500 186 3501 226
rect 3459 177 3501 186
rect 3207 104 3208 144
rect 3248 104 3249 144
rect 3207 80 3249 104
rect 3309 144 3314 153
rect 3580 154 3612 546
rect 3682 578 3714 614
rect 3682 536 3714 546
rect 3814 632 3846 642
rect 3814 564 3846 600
rect 3814 496 3846 532
rect 3930 640 3962 650
rect 3930 572 3962 608
rect 3930 481 3962 540
rect 4032 640 4064 650
rect 4032 572 4064 608
rect 3648 390 3698 416
rect 3648 386 3652 390
rect 3648 350 3652 354
rect 3692 350 3698 390
rect 3648 340 3698 350
rect 3733 314 3775 317
rect 3733 308 3778 314
rect 3733 268 3734 308
rect 3774 304 3778 308
rect 3774 268 3778 272
rect 3733 262 3778 268
rect 3733 231 3775 262
rect 3814 220 3846 464
rect 3925 472 3967 481
rect 3925 432 3926 472
rect 3966 432 3967 472
rect 3925 423 3967 432
rect 4032 399 4064 540
rect 4100 636 4142 645
rect 4100 596 4101 636
rect 4141 596 4142 636
rect 4100 468 4142 596
rect 4186 640 4218 650
rect 4186 572 4218 608
rect 4181 554 4186 563
rect 4418 632 4450 712
rect 4418 564 4450 600
rect 4218 554 4223 563
rect 4181 514 4182 554
rect 4222 514 4223 554
rect 4181 505 4223 514
rect 4132 436 4142 468
rect 4100 426 4142 436
rect 4027 390 4069 399
rect 4027 350 4028 390
rect 4068 350 4069 390
rect 4027 341 4069 350
rect 3951 314 3993 317
rect 3951 308 3996 314
rect 3951 268 3952 308
rect 3992 304 3996 308
rect 3992 268 3996 272
rect 3951 262 3996 268
rect 3951 231 3993 262
rect 3346 144 3351 153
rect 3309 104 3310 144
rect 3350 104 3351 144
rect 3580 112 3612 122
rect 3682 154 3714 164
rect 3309 95 3351 104
rect 3682 44 3714 122
rect 3814 152 3846 188
rect 3814 110 3846 120
rect 3925 162 3967 175
rect 3925 144 3930 162
rect 3962 144 3967 162
rect 3925 104 3926 144
rect 3966 104 3967 144
rect 4032 162 4064 341
rect 4186 153 4218 505
rect 4418 496 4450 532
rect 4297 472 4339 481
rect 4297 432 4298 472
rect 4338 432 4339 472
rect 4418 454 4450 464
rect 4520 632 4552 642
rect 4520 564 4552 600
rect 4520 496 4552 532
rect 4297 423 4339 432
rect 4302 162 4334 423
rect 4439 396 4481 399
rect 4439 390 4484 396
rect 4439 350 4440 390
rect 4480 386 4484 390
rect 4480 350 4484 354
rect 4439 344 4484 350
rect 4439 313 4481 344
rect 4032 120 4064 130
rect 4181 144 4223 153
rect 3925 80 3967 104
rect 4181 104 4182 144
rect 4222 104 4223 144
rect 4302 120 4334 130
rect 4418 220 4450 230
rect 4418 152 4450 188
rect 4181 95 4223 104
rect 4418 44 4450 120
rect 4520 220 4552 464
rect 4520 152 4552 188
rect 4520 110 4552 120
rect 0 16 4608 44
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
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4608 16
rect 0 -44 4608 -16
<< via1 >>
rect 402 596 442 636
rect 210 386 250 390
rect 210 354 222 386
rect 222 354 250 386
rect 210 350 250 354
rect 128 304 168 308
rect 128 272 156 304
rect 156 272 168 304
rect 128 268 168 272
rect 286 268 326 308
rect 654 608 658 636
rect 658 608 690 636
rect 690 608 694 636
rect 654 596 694 608
rect 476 468 516 472
rect 476 436 488 468
rect 488 436 516 468
rect 476 432 516 436
rect 628 468 668 472
rect 628 436 656 468
rect 656 436 668 468
rect 628 432 668 436
rect 654 268 694 308
rect 552 186 592 226
rect 1792 614 1796 636
rect 1796 614 1828 636
rect 1828 614 1832 636
rect 1792 596 1832 614
rect 2030 614 2034 636
rect 2034 614 2066 636
rect 2066 614 2070 636
rect 2030 596 2070 614
rect 1362 514 1402 554
rect 889 304 929 308
rect 889 272 910 304
rect 910 272 929 304
rect 889 268 929 272
rect 1124 432 1164 472
rect 1048 304 1088 308
rect 1048 272 1060 304
rect 1060 272 1088 304
rect 1048 268 1088 272
rect 974 186 1014 226
rect 770 122 774 144
rect 774 122 806 144
rect 806 122 810 144
rect 770 104 810 122
rect 1200 386 1240 390
rect 1200 354 1228 386
rect 1228 354 1240 386
rect 1200 350 1240 354
rect 1286 304 1326 308
rect 1286 272 1298 304
rect 1298 272 1326 304
rect 1286 268 1326 272
rect 1243 130 1247 144
rect 1247 130 1279 144
rect 1279 130 1283 144
rect 1243 104 1283 130
rect 1438 386 1478 390
rect 1438 354 1466 386
rect 1466 354 1478 386
rect 1438 350 1478 354
rect 1716 386 1756 390
rect 1716 354 1728 386
rect 1728 354 1756 386
rect 1716 350 1756 354
rect 1464 186 1504 226
rect 1690 186 1730 226
rect 2296 546 2300 554
rect 2300 546 2332 554
rect 2332 546 2336 554
rect 2296 514 2336 546
rect 1954 386 1994 390
rect 1954 354 1966 386
rect 1966 354 1994 386
rect 1954 350 1994 354
rect 1868 304 1908 308
rect 1868 272 1896 304
rect 1896 272 1908 304
rect 1868 268 1908 272
rect 1911 130 1915 144
rect 1915 130 1947 144
rect 1947 130 1951 144
rect 1911 104 1951 130
rect 2372 386 2412 390
rect 2372 354 2400 386
rect 2400 354 2412 386
rect 2372 350 2412 354
rect 2106 304 2146 308
rect 2106 272 2134 304
rect 2134 272 2146 304
rect 2106 268 2146 272
rect 2296 268 2336 308
rect 2180 186 2220 226
rect 3208 608 3212 636
rect 3212 608 3244 636
rect 3244 608 3248 636
rect 3208 596 3248 608
rect 3576 614 3580 636
rect 3580 614 3612 636
rect 3612 614 3616 636
rect 3576 596 3616 614
rect 2633 304 2673 308
rect 2633 272 2654 304
rect 2654 272 2673 304
rect 2633 268 2673 272
rect 2868 432 2908 472
rect 2792 304 2832 308
rect 2792 272 2804 304
rect 2804 272 2832 304
rect 2792 268 2832 272
rect 2718 186 2758 226
rect 2514 122 2518 144
rect 2518 122 2550 144
rect 2550 122 2554 144
rect 2514 104 2554 122
rect 2944 386 2984 390
rect 2944 354 2972 386
rect 2972 354 2984 386
rect 2944 350 2984 354
rect 3030 304 3070 308
rect 3030 272 3042 304
rect 3042 272 3070 304
rect 3030 268 3070 272
rect 3234 468 3274 472
rect 3234 436 3246 468
rect 3246 436 3274 468
rect 3234 432 3274 436
rect 3182 304 3222 308
rect 3182 272 3210 304
rect 3210 272 3222 304
rect 3182 268 3222 272
rect 2987 130 2991 144
rect 2991 130 3023 144
rect 3023 130 3027 144
rect 2987 104 3027 130
rect 3106 130 3110 144
rect 3110 130 3142 144
rect 3142 130 3146 144
rect 3106 104 3146 130
rect 3383 514 3423 554
rect 3460 186 3500 226
rect 3208 130 3212 144
rect 3212 130 3244 144
rect 3244 130 3248 144
rect 3208 104 3248 130
rect 3652 386 3692 390
rect 3652 354 3680 386
rect 3680 354 3692 386
rect 3652 350 3692 354
rect 3734 304 3774 308
rect 3734 272 3746 304
rect 3746 272 3774 304
rect 3734 268 3774 272
rect 3926 432 3966 472
rect 4101 596 4141 636
rect 4182 540 4186 554
rect 4186 540 4218 554
rect 4218 540 4222 554
rect 4182 514 4222 540
rect 4028 350 4068 390
rect 3952 304 3992 308
rect 3952 272 3964 304
rect 3964 272 3992 304
rect 3952 268 3992 272
rect 3310 130 3314 144
rect 3314 130 3346 144
rect 3346 130 3350 144
rect 3310 104 3350 130
rect 3926 130 3930 144
rect 3930 130 3962 144
rect 3962 130 3966 144
rect 3926 104 3966 130
rect 4298 432 4338 472
rect 4440 386 4480 390
rect 4440 354 4452 386
rect 4452 354 4480 386
rect 4440 350 4480 354
rect 4182 104 4222 144
<< metal2 >>
rect 1792 678 3081 718
rect 1792 636 1832 678
rect 393 596 402 636
rect 442 596 654 636
rect 694 596 1733 636
rect 1783 596 1792 636
rect 1832 596 1841 636
rect 2021 596 2030 636
rect 2070 596 2999 636
rect 1693 554 1733 596
rect 476 514 1362 554
rect 1402 514 1651 554
rect 1693 514 2296 554
rect 2336 514 2345 554
rect 476 472 516 514
rect 467 432 476 472
rect 516 432 525 472
rect 619 432 628 472
rect 668 432 1124 472
rect 1164 432 1569 472
rect 201 350 210 390
rect 250 350 1200 390
rect 1240 350 1438 390
rect 1478 350 1487 390
rect 1529 308 1569 432
rect 1611 390 1651 514
rect 2959 472 2999 596
rect 3041 554 3081 678
rect 3199 596 3208 636
rect 3248 596 3576 636
rect 3616 596 4101 636
rect 4141 596 4150 636
rect 3041 514 3383 554
rect 3423 514 4182 554
rect 4222 514 4231 554
rect 2197 432 2868 472
rect 2908 432 2917 472
rect 2959 432 3234 472
rect 3274 432 3926 472
rect 3966 432 4298 472
rect 4338 432 4347 472
rect 1611 350 1716 390
rect 1756 350 1954 390
rect 1994 350 2003 390
rect 119 268 128 308
rect 168 268 177 308
rect 277 268 286 308
rect 326 268 654 308
rect 694 268 780 308
rect 820 268 829 308
rect 871 268 889 308
rect 929 268 938 308
rect 991 268 1000 308
rect 1040 268 1048 308
rect 1088 268 1286 308
rect 1326 268 1335 308
rect 1529 268 1868 308
rect 1908 268 2106 308
rect 2146 268 2155 308
rect 128 226 168 268
rect 128 186 552 226
rect 592 186 601 226
rect 871 186 923 268
rect 2197 226 2237 432
rect 2363 350 2372 390
rect 2412 350 2944 390
rect 2984 350 3222 390
rect 3643 350 3652 390
rect 3692 350 3977 390
rect 4019 350 4028 390
rect 4068 350 4440 390
rect 4480 350 4489 390
rect 3182 308 3222 350
rect 3937 308 3977 350
rect 2287 268 2296 308
rect 2336 268 2524 308
rect 2564 268 2573 308
rect 2615 268 2633 308
rect 2673 268 2682 308
rect 2735 268 2744 308
rect 2784 268 2792 308
rect 2832 268 3030 308
rect 3070 268 3079 308
rect 3173 268 3182 308
rect 3222 268 3231 308
rect 3725 268 3734 308
rect 3774 268 3783 308
rect 3937 268 3952 308
rect 3992 268 4001 308
rect 965 186 974 226
rect 1014 186 1464 226
rect 1504 186 1513 226
rect 1681 186 1690 226
rect 1730 186 2180 226
rect 2220 186 2237 226
rect 2615 186 2667 268
rect 2709 186 2718 226
rect 2758 186 3460 226
rect 3500 186 3509 226
rect 3208 144 3248 186
rect 3734 144 3774 268
rect 761 104 770 144
rect 810 104 1243 144
rect 1283 104 1292 144
rect 1902 104 1911 144
rect 1951 104 2333 144
rect 2505 104 2514 144
rect 2554 104 2987 144
rect 3027 104 3036 144
rect 3097 104 3106 144
rect 3146 104 3155 144
rect 3301 104 3310 144
rect 3350 104 3774 144
rect 3917 104 3926 144
rect 3966 104 4182 144
rect 4222 104 4231 144
rect 2293 62 2333 104
rect 3106 62 3146 104
rect 3208 95 3248 104
rect 2293 22 3146 62
<< via2 >>
rect 780 268 820 308
rect 1000 268 1040 308
rect 2524 268 2564 308
rect 2744 268 2784 308
<< metal3 >>
rect 771 268 780 308
rect 820 268 829 308
rect 991 268 1000 308
rect 1040 268 1049 308
rect 2515 268 2524 308
rect 2564 268 2573 308
rect 2735 268 2744 308
rect 2784 268 2793 308
rect 780 62 820 268
rect 1000 62 1040 268
rect 780 22 1040 62
rect 2524 62 2564 268
rect 2744 62 2784 268
rect 2524 22 2784 62
<< labels >>
rlabel metal1 0 712 4608 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 4608 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 209 341 210 427 0 X1
port 3 nsew signal input
rlabel metal2 201 350 1487 390 0 X1
port 3 nsew signal input
rlabel metal1 876 260 889 316 0 X2
port 4 nsew signal input
rlabel metal2 871 186 923 308 0 X2
port 4 nsew signal input
rlabel metal1 2368 340 2372 354 0 X3
port 5 nsew signal input
rlabel metal2 2363 350 3222 390 0 X3
port 5 nsew signal input
rlabel metal1 2620 260 2633 316 0 X4
port 6 nsew signal input
rlabel metal2 2615 186 2667 308 0 X4
port 6 nsew signal input
rlabel metal1 3648 340 3652 354 0 CI
port 7 nsew signal input
rlabel metal2 3643 350 3977 390 0 CI
port 7 nsew signal input
rlabel metal1 56 110 88 642 0 CO
port 8 nsew signal output
rlabel metal1 3814 110 3846 642 0 C
port 9 nsew signal output
rlabel metal1 4520 110 4552 642 0 S
port 10 nsew signal output
<< properties >>
string MASKHINTS_PSD -14 352 4622 720
string FIXED_BBOX 0 0 4608 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
