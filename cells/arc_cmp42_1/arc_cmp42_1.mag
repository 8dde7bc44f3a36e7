magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797988606
<< nwell >>
rect -48 350 4656 834
<< nmos >>
rect 98 96 124 244
rect 230 96 256 180
rect 496 96 522 196
rect 598 96 624 196
rect 816 96 842 180
rect 918 96 944 180
rect 1068 96 1094 196
rect 1170 96 1196 196
rect 1306 96 1332 196
rect 1408 96 1434 196
rect 1736 96 1762 196
rect 1838 96 1864 196
rect 1974 96 2000 196
rect 2076 96 2102 196
rect 2342 96 2368 180
rect 2560 96 2586 180
rect 2662 96 2688 180
rect 2812 96 2838 196
rect 2914 96 2940 196
rect 3074 96 3100 196
rect 3176 96 3202 196
rect 3278 96 3304 196
rect 3380 96 3406 196
rect 3646 96 3672 180
rect 3778 96 3804 244
rect 3996 96 4022 196
rect 4098 96 4124 196
rect 4484 96 4510 244
<< pmos >>
rect 98 436 124 660
rect 230 532 256 660
rect 496 520 522 660
rect 598 520 624 660
rect 816 532 842 660
rect 918 532 944 660
rect 1170 600 1196 660
rect 1306 600 1332 660
rect 1838 600 1864 660
rect 1974 600 2000 660
rect 2342 532 2368 660
rect 2560 532 2586 660
rect 2662 532 2688 660
rect 2914 600 2940 660
rect 3074 600 3100 660
rect 3278 520 3304 660
rect 3380 520 3406 660
rect 3646 532 3672 660
rect 3778 436 3804 660
rect 3996 520 4022 660
rect 4098 520 4124 660
rect 4484 436 4510 660
<< ndiff >>
rect 30 220 98 244
rect 30 188 44 220
rect 76 188 98 220
rect 30 152 98 188
rect 30 120 44 152
rect 76 120 98 152
rect 30 96 98 120
rect 124 180 170 244
rect 124 154 230 180
rect 124 122 146 154
rect 178 122 230 154
rect 124 96 230 122
rect 256 154 324 180
rect 256 122 278 154
rect 310 122 324 154
rect 256 96 324 122
rect 380 162 496 196
rect 380 130 394 162
rect 426 130 496 162
rect 380 96 496 130
rect 522 162 598 196
rect 522 130 544 162
rect 576 130 598 162
rect 522 96 598 130
rect 624 162 692 196
rect 998 180 1068 196
rect 624 130 646 162
rect 678 130 692 162
rect 624 96 692 130
rect 748 154 816 180
rect 748 122 762 154
rect 794 122 816 154
rect 748 96 816 122
rect 842 154 918 180
rect 842 122 864 154
rect 896 122 918 154
rect 842 96 918 122
rect 944 154 1068 180
rect 944 122 966 154
rect 998 122 1068 154
rect 944 96 1068 122
rect 1094 162 1170 196
rect 1094 130 1116 162
rect 1148 130 1170 162
rect 1094 96 1170 130
rect 1196 162 1306 196
rect 1196 130 1235 162
rect 1267 130 1306 162
rect 1196 96 1306 130
rect 1332 162 1408 196
rect 1332 130 1354 162
rect 1386 130 1408 162
rect 1332 96 1408 130
rect 1434 162 1502 196
rect 1434 130 1456 162
rect 1488 130 1502 162
rect 1434 96 1502 130
rect 1668 162 1736 196
rect 1668 130 1682 162
rect 1714 130 1736 162
rect 1668 96 1736 130
rect 1762 162 1838 196
rect 1762 130 1784 162
rect 1816 130 1838 162
rect 1762 96 1838 130
rect 1864 162 1974 196
rect 1864 130 1903 162
rect 1935 130 1974 162
rect 1864 96 1974 130
rect 2000 162 2076 196
rect 2000 130 2022 162
rect 2054 130 2076 162
rect 2000 96 2076 130
rect 2102 162 2218 196
rect 2742 180 2812 196
rect 2102 130 2172 162
rect 2204 130 2218 162
rect 2102 96 2218 130
rect 2274 154 2342 180
rect 2274 122 2288 154
rect 2320 122 2342 154
rect 2274 96 2342 122
rect 2368 154 2436 180
rect 2368 122 2390 154
rect 2422 122 2436 154
rect 2368 96 2436 122
rect 2492 154 2560 180
rect 2492 122 2506 154
rect 2538 122 2560 154
rect 2492 96 2560 122
rect 2586 154 2662 180
rect 2586 122 2608 154
rect 2640 122 2662 154
rect 2586 96 2662 122
rect 2688 154 2812 180
rect 2688 122 2710 154
rect 2742 122 2812 154
rect 2688 96 2812 122
rect 2838 162 2914 196
rect 2838 130 2860 162
rect 2892 130 2914 162
rect 2838 96 2914 130
rect 2940 162 3074 196
rect 2940 130 2979 162
rect 3011 130 3074 162
rect 2940 96 3074 130
rect 3100 162 3176 196
rect 3100 130 3122 162
rect 3154 130 3176 162
rect 3100 96 3176 130
rect 3202 162 3278 196
rect 3202 130 3224 162
rect 3256 130 3278 162
rect 3202 96 3278 130
rect 3304 162 3380 196
rect 3304 130 3326 162
rect 3358 130 3380 162
rect 3304 96 3380 130
rect 3406 180 3522 196
rect 3726 180 3778 244
rect 3406 154 3646 180
rect 3406 122 3592 154
rect 3624 122 3646 154
rect 3406 96 3646 122
rect 3672 154 3778 180
rect 3672 122 3694 154
rect 3726 122 3778 154
rect 3672 96 3778 122
rect 3804 220 3872 244
rect 3804 188 3826 220
rect 3858 188 3872 220
rect 4416 220 4484 244
rect 3804 152 3872 188
rect 3804 120 3826 152
rect 3858 120 3872 152
rect 3804 96 3872 120
rect 3928 162 3996 196
rect 3928 130 3942 162
rect 3974 130 3996 162
rect 3928 96 3996 130
rect 4022 162 4098 196
rect 4022 130 4044 162
rect 4076 130 4098 162
rect 4022 96 4098 130
rect 4124 162 4360 196
rect 4124 130 4314 162
rect 4346 130 4360 162
rect 4124 96 4360 130
rect 4416 188 4430 220
rect 4462 188 4484 220
rect 4416 152 4484 188
rect 4416 120 4430 152
rect 4462 120 4484 152
rect 4416 96 4484 120
rect 4510 220 4578 244
rect 4510 188 4532 220
rect 4564 188 4578 220
rect 4510 152 4578 188
rect 4510 120 4532 152
rect 4564 120 4578 152
rect 4510 96 4578 120
<< pdiff >>
rect 30 632 98 660
rect 30 600 44 632
rect 76 600 98 632
rect 30 564 98 600
rect 30 532 44 564
rect 76 532 98 564
rect 30 496 98 532
rect 30 464 44 496
rect 76 464 98 496
rect 30 436 98 464
rect 124 612 230 660
rect 124 580 146 612
rect 178 580 230 612
rect 124 532 230 580
rect 256 646 496 660
rect 256 614 278 646
rect 310 614 496 646
rect 256 578 496 614
rect 256 546 278 578
rect 310 546 496 578
rect 256 532 496 546
rect 124 436 170 532
rect 380 520 496 532
rect 522 640 598 660
rect 522 608 544 640
rect 576 608 598 640
rect 522 572 598 608
rect 522 540 544 572
rect 576 540 598 572
rect 522 520 598 540
rect 624 640 692 660
rect 624 608 646 640
rect 678 608 692 640
rect 624 572 692 608
rect 624 540 646 572
rect 678 540 692 572
rect 624 520 692 540
rect 748 646 816 660
rect 748 614 762 646
rect 794 614 816 646
rect 748 578 816 614
rect 748 546 762 578
rect 794 546 816 578
rect 748 532 816 546
rect 842 646 918 660
rect 842 614 864 646
rect 896 614 918 646
rect 842 578 918 614
rect 842 546 864 578
rect 896 546 918 578
rect 842 532 918 546
rect 944 646 1012 660
rect 944 614 966 646
rect 998 614 1012 646
rect 944 578 1012 614
rect 1102 646 1170 660
rect 1102 614 1116 646
rect 1148 614 1170 646
rect 1102 600 1170 614
rect 1196 646 1306 660
rect 1196 614 1235 646
rect 1267 614 1306 646
rect 1196 600 1306 614
rect 1332 646 1400 660
rect 1332 614 1354 646
rect 1386 614 1400 646
rect 1332 600 1400 614
rect 1770 646 1838 660
rect 1770 614 1784 646
rect 1816 614 1838 646
rect 1770 600 1838 614
rect 1864 646 1974 660
rect 1864 614 1903 646
rect 1935 614 1974 646
rect 1864 600 1974 614
rect 2000 646 2068 660
rect 2000 614 2022 646
rect 2054 614 2068 646
rect 2000 600 2068 614
rect 2274 646 2342 660
rect 2274 614 2288 646
rect 2320 614 2342 646
rect 944 546 966 578
rect 998 546 1012 578
rect 944 532 1012 546
rect 2274 578 2342 614
rect 2274 546 2288 578
rect 2320 546 2342 578
rect 2274 532 2342 546
rect 2368 646 2436 660
rect 2368 614 2390 646
rect 2422 614 2436 646
rect 2368 578 2436 614
rect 2368 546 2390 578
rect 2422 546 2436 578
rect 2368 532 2436 546
rect 2492 646 2560 660
rect 2492 614 2506 646
rect 2538 614 2560 646
rect 2492 578 2560 614
rect 2492 546 2506 578
rect 2538 546 2560 578
rect 2492 532 2560 546
rect 2586 646 2662 660
rect 2586 614 2608 646
rect 2640 614 2662 646
rect 2586 578 2662 614
rect 2586 546 2608 578
rect 2640 546 2662 578
rect 2586 532 2662 546
rect 2688 646 2756 660
rect 2688 614 2710 646
rect 2742 614 2756 646
rect 2688 578 2756 614
rect 2846 646 2914 660
rect 2846 614 2860 646
rect 2892 614 2914 646
rect 2846 600 2914 614
rect 2940 646 3074 660
rect 2940 614 2979 646
rect 3011 614 3074 646
rect 2940 600 3074 614
rect 3100 646 3168 660
rect 3100 614 3122 646
rect 3154 614 3168 646
rect 3100 600 3168 614
rect 3210 640 3278 660
rect 3210 608 3224 640
rect 3256 608 3278 640
rect 2688 546 2710 578
rect 2742 546 2756 578
rect 2688 532 2756 546
rect 3210 572 3278 608
rect 3210 540 3224 572
rect 3256 540 3278 572
rect 3210 520 3278 540
rect 3304 640 3380 660
rect 3304 608 3326 640
rect 3358 608 3380 640
rect 3304 572 3380 608
rect 3304 540 3326 572
rect 3358 540 3380 572
rect 3304 520 3380 540
rect 3406 640 3522 660
rect 3406 608 3476 640
rect 3508 608 3522 640
rect 3406 572 3522 608
rect 3406 540 3476 572
rect 3508 540 3522 572
rect 3406 520 3522 540
rect 3578 646 3646 660
rect 3578 614 3592 646
rect 3624 614 3646 646
rect 3578 578 3646 614
rect 3578 546 3592 578
rect 3624 546 3646 578
rect 3578 532 3646 546
rect 3672 646 3778 660
rect 3672 614 3694 646
rect 3726 614 3778 646
rect 3672 578 3778 614
rect 3672 546 3694 578
rect 3726 546 3778 578
rect 3672 532 3778 546
rect 3726 436 3778 532
rect 3804 632 3872 660
rect 3804 600 3826 632
rect 3858 600 3872 632
rect 3804 564 3872 600
rect 3804 532 3826 564
rect 3858 532 3872 564
rect 3804 496 3872 532
rect 3928 640 3996 660
rect 3928 608 3942 640
rect 3974 608 3996 640
rect 3928 572 3996 608
rect 3928 540 3942 572
rect 3974 540 3996 572
rect 3928 520 3996 540
rect 4022 640 4098 660
rect 4022 608 4044 640
rect 4076 608 4098 640
rect 4022 572 4098 608
rect 4022 540 4044 572
rect 4076 540 4098 572
rect 4022 520 4098 540
rect 4124 640 4244 660
rect 4124 608 4198 640
rect 4230 608 4244 640
rect 4124 572 4244 608
rect 4124 540 4198 572
rect 4230 540 4244 572
rect 4124 520 4244 540
rect 4416 632 4484 660
rect 4416 600 4430 632
rect 4462 600 4484 632
rect 4416 564 4484 600
rect 4416 532 4430 564
rect 4462 532 4484 564
rect 3804 464 3826 496
rect 3858 464 3872 496
rect 3804 436 3872 464
rect 4416 496 4484 532
rect 4416 464 4430 496
rect 4462 464 4484 496
rect 4416 436 4484 464
rect 4510 632 4578 660
rect 4510 600 4532 632
rect 4564 600 4578 632
rect 4510 564 4578 600
rect 4510 532 4532 564
rect 4564 532 4578 564
rect 4510 496 4578 532
rect 4510 464 4532 496
rect 4564 464 4578 496
rect 4510 436 4578 464
<< ndiffc >>
rect 44 188 76 220
rect 44 120 76 152
rect 146 122 178 154
rect 278 122 310 154
rect 394 130 426 162
rect 544 130 576 162
rect 646 130 678 162
rect 762 122 794 154
rect 864 122 896 154
rect 966 122 998 154
rect 1116 130 1148 162
rect 1235 130 1267 162
rect 1354 130 1386 162
rect 1456 130 1488 162
rect 1682 130 1714 162
rect 1784 130 1816 162
rect 1903 130 1935 162
rect 2022 130 2054 162
rect 2172 130 2204 162
rect 2288 122 2320 154
rect 2390 122 2422 154
rect 2506 122 2538 154
rect 2608 122 2640 154
rect 2710 122 2742 154
rect 2860 130 2892 162
rect 2979 130 3011 162
rect 3122 130 3154 162
rect 3224 130 3256 162
rect 3326 130 3358 162
rect 3592 122 3624 154
rect 3694 122 3726 154
rect 3826 188 3858 220
rect 3826 120 3858 152
rect 3942 130 3974 162
rect 4044 130 4076 162
rect 4314 130 4346 162
rect 4430 188 4462 220
rect 4430 120 4462 152
rect 4532 188 4564 220
rect 4532 120 4564 152
<< pdiffc >>
rect 44 600 76 632
rect 44 532 76 564
rect 44 464 76 496
rect 146 580 178 612
rect 278 614 310 646
rect 278 546 310 578
rect 544 608 576 640
rect 544 540 576 572
rect 646 608 678 640
rect 646 540 678 572
rect 762 614 794 646
rect 762 546 794 578
rect 864 614 896 646
rect 864 546 896 578
rect 966 614 998 646
rect 1116 614 1148 646
rect 1235 614 1267 646
rect 1354 614 1386 646
rect 1784 614 1816 646
rect 1903 614 1935 646
rect 2022 614 2054 646
rect 2288 614 2320 646
rect 966 546 998 578
rect 2288 546 2320 578
rect 2390 614 2422 646
rect 2390 546 2422 578
rect 2506 614 2538 646
rect 2506 546 2538 578
rect 2608 614 2640 646
rect 2608 546 2640 578
rect 2710 614 2742 646
rect 2860 614 2892 646
rect 2979 614 3011 646
rect 3122 614 3154 646
rect 3224 608 3256 640
rect 2710 546 2742 578
rect 3224 540 3256 572
rect 3326 608 3358 640
rect 3326 540 3358 572
rect 3476 608 3508 640
rect 3476 540 3508 572
rect 3592 614 3624 646
rect 3592 546 3624 578
rect 3694 614 3726 646
rect 3694 546 3726 578
rect 3826 600 3858 632
rect 3826 532 3858 564
rect 3942 608 3974 640
rect 3942 540 3974 572
rect 4044 608 4076 640
rect 4044 540 4076 572
rect 4198 608 4230 640
rect 4198 540 4230 572
rect 4430 600 4462 632
rect 4430 532 4462 564
rect 3826 464 3858 496
rect 4430 464 4462 496
rect 4532 600 4564 632
rect 4532 532 4564 564
rect 4532 464 4564 496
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
rect 98 660 124 696
rect 230 660 256 696
rect 496 660 522 696
rect 598 660 624 696
rect 816 660 842 696
rect 918 660 944 696
rect 1170 660 1196 696
rect 1306 660 1332 696
rect 1838 660 1864 696
rect 1974 660 2000 696
rect 2342 660 2368 696
rect 2560 660 2586 696
rect 2662 660 2688 696
rect 2914 660 2940 696
rect 3074 660 3100 696
rect 3278 660 3304 696
rect 3380 660 3406 696
rect 3646 660 3672 696
rect 3778 660 3804 696
rect 3996 660 4022 696
rect 4098 660 4124 696
rect 4484 660 4510 696
rect 98 318 124 436
rect 230 400 256 532
rect 1170 564 1196 600
rect 1170 550 1230 564
rect 496 482 522 520
rect 462 468 522 482
rect 462 436 476 468
rect 508 436 522 468
rect 462 422 522 436
rect 196 386 256 400
rect 196 354 210 386
rect 242 354 256 386
rect 196 340 256 354
rect 98 304 158 318
rect 98 272 112 304
rect 144 272 158 304
rect 98 258 158 272
rect 98 244 124 258
rect 230 180 256 340
rect 496 196 522 422
rect 598 482 624 520
rect 816 482 842 532
rect 598 468 658 482
rect 598 436 612 468
rect 644 436 658 468
rect 598 422 658 436
rect 816 468 876 482
rect 816 436 830 468
rect 862 436 876 468
rect 816 422 876 436
rect 598 196 624 422
rect 816 180 842 422
rect 918 318 944 532
rect 1170 518 1184 550
rect 1216 518 1230 550
rect 1170 504 1230 518
rect 1306 482 1332 600
rect 1272 468 1332 482
rect 1272 436 1286 468
rect 1318 436 1332 468
rect 1272 422 1332 436
rect 1838 482 1864 600
rect 1974 564 2000 600
rect 1940 550 2000 564
rect 1940 518 1954 550
rect 1986 518 2000 550
rect 2914 564 2940 600
rect 2914 550 2974 564
rect 1940 504 2000 518
rect 1838 468 1898 482
rect 1838 436 1852 468
rect 1884 436 1898 468
rect 1838 422 1898 436
rect 2342 400 2368 532
rect 2560 482 2586 532
rect 2560 468 2620 482
rect 2560 436 2574 468
rect 2606 436 2620 468
rect 2560 422 2620 436
rect 1170 386 1230 400
rect 1170 354 1184 386
rect 1216 354 1230 386
rect 1170 340 1230 354
rect 1408 386 1468 400
rect 1408 354 1422 386
rect 1454 354 1468 386
rect 1408 340 1468 354
rect 1702 386 1762 400
rect 1702 354 1716 386
rect 1748 354 1762 386
rect 1702 340 1762 354
rect 1940 386 2000 400
rect 1940 354 1954 386
rect 1986 354 2000 386
rect 1940 340 2000 354
rect 884 304 944 318
rect 884 272 898 304
rect 930 272 944 304
rect 884 258 944 272
rect 1034 304 1094 318
rect 1034 272 1048 304
rect 1080 272 1094 304
rect 1034 258 1094 272
rect 918 180 944 258
rect 1068 196 1094 258
rect 1170 196 1196 340
rect 1272 304 1332 318
rect 1272 272 1286 304
rect 1318 272 1332 304
rect 1272 258 1332 272
rect 1306 196 1332 258
rect 1408 196 1434 340
rect 1736 196 1762 340
rect 1838 304 1898 318
rect 1838 272 1852 304
rect 1884 272 1898 304
rect 1838 258 1898 272
rect 1838 196 1864 258
rect 1974 196 2000 340
rect 2342 386 2402 400
rect 2342 354 2356 386
rect 2388 354 2402 386
rect 2342 340 2402 354
rect 2076 304 2136 318
rect 2076 272 2090 304
rect 2122 272 2136 304
rect 2076 258 2136 272
rect 2076 196 2102 258
rect 2342 180 2368 340
rect 2560 180 2586 422
rect 2662 318 2688 532
rect 2914 518 2928 550
rect 2960 518 2974 550
rect 2914 504 2974 518
rect 3074 482 3100 600
rect 3278 482 3304 520
rect 3040 468 3100 482
rect 3040 436 3054 468
rect 3086 436 3100 468
rect 3040 422 3100 436
rect 3244 468 3304 482
rect 3244 436 3258 468
rect 3290 436 3304 468
rect 3244 422 3304 436
rect 2914 386 2974 400
rect 2914 354 2928 386
rect 2960 354 2974 386
rect 2914 340 2974 354
rect 2628 304 2688 318
rect 2628 272 2642 304
rect 2674 272 2688 304
rect 2628 258 2688 272
rect 2778 304 2838 318
rect 2778 272 2792 304
rect 2824 272 2838 304
rect 2778 258 2838 272
rect 2662 180 2688 258
rect 2812 196 2838 258
rect 2914 196 2940 340
rect 3040 304 3100 318
rect 3040 272 3054 304
rect 3086 272 3100 304
rect 3040 258 3100 272
rect 3074 196 3100 258
rect 3176 304 3236 318
rect 3176 272 3190 304
rect 3222 272 3236 304
rect 3176 258 3236 272
rect 3176 196 3202 258
rect 3278 196 3304 422
rect 3380 482 3406 520
rect 3380 468 3440 482
rect 3380 436 3394 468
rect 3426 436 3440 468
rect 3380 422 3440 436
rect 3380 196 3406 422
rect 3646 400 3672 532
rect 3646 386 3706 400
rect 3646 354 3660 386
rect 3692 354 3706 386
rect 3646 340 3706 354
rect 3646 180 3672 340
rect 3778 318 3804 436
rect 3996 318 4022 520
rect 3744 304 3804 318
rect 3744 272 3758 304
rect 3790 272 3804 304
rect 3744 258 3804 272
rect 3962 304 4022 318
rect 3962 272 3976 304
rect 4008 272 4022 304
rect 3962 258 4022 272
rect 3778 244 3804 258
rect 3996 196 4022 258
rect 4098 482 4124 520
rect 4098 468 4158 482
rect 4098 436 4112 468
rect 4144 436 4158 468
rect 4098 422 4158 436
rect 4098 196 4124 422
rect 4484 400 4510 436
rect 4450 386 4510 400
rect 4450 354 4464 386
rect 4496 354 4510 386
rect 4450 340 4510 354
rect 4484 244 4510 340
rect 98 60 124 96
rect 230 60 256 96
rect 496 60 522 96
rect 598 60 624 96
rect 816 60 842 96
rect 918 60 944 96
rect 1068 60 1094 96
rect 1170 60 1196 96
rect 1306 60 1332 96
rect 1408 60 1434 96
rect 1736 60 1762 96
rect 1838 60 1864 96
rect 1974 60 2000 96
rect 2076 60 2102 96
rect 2342 60 2368 96
rect 2560 60 2586 96
rect 2662 60 2688 96
rect 2812 60 2838 96
rect 2914 60 2940 96
rect 3074 60 3100 96
rect 3176 60 3202 96
rect 3278 60 3304 96
rect 3380 60 3406 96
rect 3646 60 3672 96
rect 3778 60 3804 96
rect 3996 60 4022 96
rect 4098 60 4124 96
rect 4484 60 4510 96
<< polycont >>
rect 476 436 508 468
rect 210 354 242 386
rect 112 272 144 304
rect 612 436 644 468
rect 830 436 862 468
rect 1184 518 1216 550
rect 1286 436 1318 468
rect 1954 518 1986 550
rect 1852 436 1884 468
rect 2574 436 2606 468
rect 1184 354 1216 386
rect 1422 354 1454 386
rect 1716 354 1748 386
rect 1954 354 1986 386
rect 898 272 930 304
rect 1048 272 1080 304
rect 1286 272 1318 304
rect 1852 272 1884 304
rect 2356 354 2388 386
rect 2090 272 2122 304
rect 2928 518 2960 550
rect 3054 436 3086 468
rect 3258 436 3290 468
rect 2928 354 2960 386
rect 2642 272 2674 304
rect 2792 272 2824 304
rect 3054 272 3086 304
rect 3190 272 3222 304
rect 3394 436 3426 468
rect 3660 354 3692 386
rect 3758 272 3790 304
rect 3976 272 4008 304
rect 4112 436 4144 468
rect 4464 354 4496 386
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
rect 44 632 76 642
rect 44 564 76 600
rect 146 612 178 712
rect 146 570 178 580
rect 278 646 310 656
rect 278 578 310 614
rect 389 636 431 645
rect 389 596 390 636
rect 430 596 431 636
rect 389 587 431 596
rect 544 640 576 650
rect 646 645 678 650
rect 762 646 794 656
rect 44 496 76 532
rect 44 220 76 464
rect 197 390 242 427
rect 197 350 198 390
rect 238 386 242 390
rect 238 350 242 354
rect 197 341 242 350
rect 278 317 310 546
rect 115 314 157 317
rect 112 308 157 314
rect 112 304 116 308
rect 112 268 116 272
rect 156 268 157 308
rect 112 262 157 268
rect 115 231 157 262
rect 273 308 315 317
rect 273 268 274 308
rect 314 268 315 308
rect 273 259 315 268
rect 44 152 76 188
rect 44 110 76 120
rect 146 154 178 164
rect 146 44 178 122
rect 278 154 310 259
rect 278 112 310 122
rect 394 162 426 587
rect 544 572 576 608
rect 641 640 683 645
rect 641 636 646 640
rect 678 636 683 640
rect 641 596 642 636
rect 682 596 683 636
rect 641 587 683 596
rect 463 478 505 481
rect 463 472 508 478
rect 463 432 464 472
rect 504 468 508 472
rect 504 432 508 436
rect 463 426 508 432
rect 463 395 505 426
rect 544 235 576 540
rect 646 572 678 587
rect 646 530 678 540
rect 762 578 794 614
rect 615 478 657 481
rect 612 472 657 478
rect 612 468 616 472
rect 612 432 616 436
rect 656 432 657 472
rect 612 426 657 432
rect 615 395 657 426
rect 641 308 683 317
rect 641 268 642 308
rect 682 268 683 308
rect 641 259 683 268
rect 539 226 581 235
rect 539 186 540 226
rect 580 186 581 226
rect 539 177 581 186
rect 394 120 426 130
rect 544 162 576 177
rect 544 120 576 130
rect 646 162 678 259
rect 762 154 794 546
rect 864 646 896 712
rect 864 578 896 614
rect 864 536 896 546
rect 966 646 998 656
rect 966 578 998 614
rect 830 468 862 478
rect 966 468 998 546
rect 1116 646 1148 656
rect 1116 481 1148 614
rect 1235 646 1267 712
rect 1235 604 1267 614
rect 1354 646 1386 656
rect 1784 646 1816 656
rect 1354 563 1386 614
rect 1779 636 1784 645
rect 1903 646 1935 712
rect 1816 636 1821 645
rect 1779 596 1780 636
rect 1820 596 1821 636
rect 2022 646 2054 656
rect 1903 604 1935 614
rect 2017 636 2022 645
rect 2288 646 2320 656
rect 2054 636 2059 645
rect 1779 587 1821 596
rect 2017 596 2018 636
rect 2058 596 2059 636
rect 2017 587 2059 596
rect 1184 550 1216 560
rect 1349 554 1391 563
rect 1349 550 1350 554
rect 1216 518 1350 550
rect 1184 508 1216 518
rect 1349 514 1350 518
rect 1390 514 1391 554
rect 1349 505 1391 514
rect 1784 550 1816 587
rect 1954 550 1986 560
rect 1784 518 1954 550
rect 862 436 998 468
rect 830 426 862 436
rect 864 308 930 316
rect 864 268 877 308
rect 917 304 930 308
rect 917 268 930 272
rect 864 260 930 268
rect 966 235 998 436
rect 1111 472 1153 481
rect 1111 432 1112 472
rect 1152 468 1153 472
rect 1286 468 1318 478
rect 1152 436 1286 468
rect 1152 432 1153 436
rect 1111 423 1153 432
rect 1286 426 1318 436
rect 1035 314 1077 345
rect 1035 308 1080 314
rect 1035 268 1036 308
rect 1076 304 1080 308
rect 1076 268 1080 272
rect 1035 262 1080 268
rect 1035 259 1077 262
rect 961 226 1003 235
rect 961 186 962 226
rect 1002 186 1003 226
rect 961 177 1003 186
rect 646 120 678 130
rect 757 144 762 153
rect 864 154 896 164
rect 794 144 799 153
rect 757 104 758 144
rect 798 104 799 144
rect 757 95 799 104
rect 864 44 896 122
rect 966 154 998 177
rect 966 112 998 122
rect 1116 162 1148 423
rect 1187 396 1229 399
rect 1184 390 1229 396
rect 1184 386 1188 390
rect 1184 350 1188 354
rect 1228 350 1229 390
rect 1184 344 1229 350
rect 1187 313 1229 344
rect 1273 314 1315 317
rect 1273 308 1318 314
rect 1273 268 1274 308
rect 1314 304 1318 308
rect 1314 268 1318 272
rect 1273 262 1318 268
rect 1273 231 1315 262
rect 1116 120 1148 130
rect 1230 162 1272 175
rect 1230 144 1235 162
rect 1267 144 1272 162
rect 1230 104 1231 144
rect 1271 104 1272 144
rect 1354 162 1386 505
rect 1425 396 1467 399
rect 1422 390 1467 396
rect 1422 386 1426 390
rect 1422 350 1426 354
rect 1466 350 1467 390
rect 1422 344 1467 350
rect 1425 313 1467 344
rect 1703 396 1745 399
rect 1703 390 1748 396
rect 1703 350 1704 390
rect 1744 386 1748 390
rect 1744 350 1748 354
rect 1703 344 1748 350
rect 1703 313 1745 344
rect 1451 226 1493 235
rect 1451 186 1452 226
rect 1492 186 1493 226
rect 1451 177 1493 186
rect 1677 226 1719 235
rect 1677 186 1678 226
rect 1718 186 1719 226
rect 1677 177 1719 186
rect 1354 120 1386 130
rect 1456 162 1488 177
rect 1456 120 1488 130
rect 1682 162 1714 177
rect 1682 120 1714 130
rect 1784 162 1816 518
rect 1954 508 1986 518
rect 1852 468 1884 478
rect 2022 468 2054 587
rect 2288 578 2320 614
rect 2283 554 2288 563
rect 2390 646 2422 712
rect 2390 578 2422 614
rect 2320 554 2325 563
rect 2283 514 2284 554
rect 2324 514 2325 554
rect 2390 536 2422 546
rect 2506 646 2538 656
rect 2506 578 2538 614
rect 2283 505 2325 514
rect 1884 436 2054 468
rect 1852 426 1884 436
rect 1941 396 1983 399
rect 1941 390 1986 396
rect 1941 350 1942 390
rect 1982 386 1986 390
rect 1982 350 1986 354
rect 1941 344 1986 350
rect 1855 314 1897 317
rect 1852 308 1897 314
rect 1941 313 1983 344
rect 1852 304 1856 308
rect 1852 268 1856 272
rect 1896 268 1897 308
rect 1852 262 1897 268
rect 1855 231 1897 262
rect 1784 120 1816 130
rect 1898 162 1940 175
rect 1898 144 1903 162
rect 1935 144 1940 162
rect 1230 80 1272 104
rect 1898 104 1899 144
rect 1939 104 1940 144
rect 2022 162 2054 436
rect 2093 314 2135 345
rect 2288 317 2320 505
rect 2359 400 2401 427
rect 2356 390 2422 400
rect 2356 386 2360 390
rect 2356 350 2360 354
rect 2400 350 2422 390
rect 2356 340 2422 350
rect 2090 308 2135 314
rect 2090 304 2094 308
rect 2090 268 2094 272
rect 2134 268 2135 308
rect 2090 262 2135 268
rect 2093 259 2135 262
rect 2283 308 2325 317
rect 2283 268 2284 308
rect 2324 268 2325 308
rect 2283 259 2325 268
rect 2167 226 2209 235
rect 2167 186 2168 226
rect 2208 186 2209 226
rect 2167 177 2209 186
rect 2022 120 2054 130
rect 2172 162 2204 177
rect 2172 120 2204 130
rect 2288 154 2320 259
rect 2288 112 2320 122
rect 2390 154 2422 164
rect 2506 154 2538 546
rect 2608 646 2640 712
rect 2608 578 2640 614
rect 2608 536 2640 546
rect 2710 646 2742 656
rect 2710 578 2742 614
rect 2574 468 2606 478
rect 2710 468 2742 546
rect 2860 646 2892 656
rect 2860 481 2892 614
rect 2979 646 3011 712
rect 2979 604 3011 614
rect 3122 646 3154 656
rect 3224 645 3256 650
rect 2928 550 2960 560
rect 3122 550 3154 614
rect 3219 640 3261 645
rect 3219 636 3224 640
rect 3256 636 3261 640
rect 3219 596 3220 636
rect 3260 596 3261 636
rect 3219 587 3261 596
rect 3326 640 3358 650
rect 2960 518 3154 550
rect 3224 572 3256 587
rect 3224 530 3256 540
rect 3326 572 3358 608
rect 3476 640 3508 650
rect 3592 646 3624 656
rect 3476 572 3508 608
rect 3587 636 3592 645
rect 3694 646 3726 712
rect 3624 636 3629 645
rect 3587 596 3588 636
rect 3628 596 3629 636
rect 3587 587 3629 596
rect 2928 508 2960 518
rect 2606 436 2742 468
rect 2574 426 2606 436
rect 2608 308 2674 316
rect 2608 268 2621 308
rect 2661 304 2674 308
rect 2661 268 2674 272
rect 2608 260 2674 268
rect 2710 235 2742 436
rect 2855 472 2897 481
rect 2855 432 2856 472
rect 2896 468 2897 472
rect 3054 468 3086 478
rect 2896 436 3054 468
rect 2896 432 2897 436
rect 2855 423 2897 432
rect 3054 426 3086 436
rect 2779 314 2821 345
rect 2779 308 2824 314
rect 2779 268 2780 308
rect 2820 304 2824 308
rect 2820 268 2824 272
rect 2779 262 2824 268
rect 2779 259 2821 262
rect 2705 226 2747 235
rect 2705 186 2706 226
rect 2746 186 2747 226
rect 2705 177 2747 186
rect 1898 80 1940 104
rect 2390 44 2422 122
rect 2501 144 2506 153
rect 2608 154 2640 164
rect 2538 144 2543 153
rect 2501 104 2502 144
rect 2542 104 2543 144
rect 2501 95 2543 104
rect 2608 44 2640 122
rect 2710 154 2742 177
rect 2710 112 2742 122
rect 2860 162 2892 423
rect 2931 396 2973 399
rect 2928 390 2973 396
rect 2928 386 2932 390
rect 2928 350 2932 354
rect 2972 350 2973 390
rect 2928 344 2973 350
rect 2931 313 2973 344
rect 3041 314 3083 317
rect 3041 308 3086 314
rect 3041 268 3042 308
rect 3082 304 3086 308
rect 3082 268 3086 272
rect 3041 262 3086 268
rect 3041 231 3083 262
rect 2860 120 2892 130
rect 2974 162 3016 175
rect 2974 144 2979 162
rect 3011 144 3016 162
rect 3122 162 3154 518
rect 3245 478 3287 481
rect 3245 472 3290 478
rect 3245 432 3246 472
rect 3286 468 3290 472
rect 3286 432 3290 436
rect 3245 426 3290 432
rect 3245 395 3287 426
rect 3193 314 3235 317
rect 3190 308 3235 314
rect 3190 304 3194 308
rect 3190 268 3194 272
rect 3234 268 3235 308
rect 3190 262 3235 268
rect 3193 231 3235 262
rect 2974 104 2975 144
rect 3015 104 3016 144
rect 2974 80 3016 104
rect 3117 144 3122 153
rect 3219 162 3261 175
rect 3154 144 3159 153
rect 3117 104 3118 144
rect 3158 104 3159 144
rect 3117 95 3159 104
rect 3219 144 3224 162
rect 3256 144 3261 162
rect 3326 162 3358 540
rect 3394 554 3436 563
rect 3394 514 3395 554
rect 3435 514 3436 554
rect 3394 468 3436 514
rect 3426 436 3436 468
rect 3394 426 3436 436
rect 3476 235 3508 540
rect 3592 578 3624 587
rect 3471 226 3513 235
rect 3471 186 3472 226
rect 3512 186 3513 226
rect 3471 177 3513 186
rect 3219 104 3220 144
rect 3260 104 3261 144
rect 3219 80 3261 104
rect 3321 144 3326 153
rect 3592 154 3624 546
rect 3694 578 3726 614
rect 3694 536 3726 546
rect 3826 632 3858 642
rect 3826 564 3858 600
rect 3826 496 3858 532
rect 3942 640 3974 650
rect 3942 572 3974 608
rect 3942 481 3974 540
rect 4044 640 4076 650
rect 4044 572 4076 608
rect 3660 390 3710 416
rect 3660 386 3664 390
rect 3660 350 3664 354
rect 3704 350 3710 390
rect 3660 340 3710 350
rect 3745 314 3787 317
rect 3745 308 3790 314
rect 3745 268 3746 308
rect 3786 304 3790 308
rect 3786 268 3790 272
rect 3745 262 3790 268
rect 3745 231 3787 262
rect 3826 220 3858 464
rect 3937 472 3979 481
rect 3937 432 3938 472
rect 3978 432 3979 472
rect 3937 423 3979 432
rect 4044 399 4076 540
rect 4112 636 4154 645
rect 4112 596 4113 636
rect 4153 596 4154 636
rect 4112 468 4154 596
rect 4198 640 4230 650
rect 4198 572 4230 608
rect 4193 554 4198 563
rect 4430 632 4462 712
rect 4430 564 4462 600
rect 4230 554 4235 563
rect 4193 514 4194 554
rect 4234 514 4235 554
rect 4193 505 4235 514
rect 4144 436 4154 468
rect 4112 426 4154 436
rect 4039 390 4081 399
rect 4039 350 4040 390
rect 4080 350 4081 390
rect 4039 341 4081 350
rect 3963 314 4005 317
rect 3963 308 4008 314
rect 3963 268 3964 308
rect 4004 304 4008 308
rect 4004 268 4008 272
rect 3963 262 4008 268
rect 3963 231 4005 262
rect 3358 144 3363 153
rect 3321 104 3322 144
rect 3362 104 3363 144
rect 3592 112 3624 122
rect 3694 154 3726 164
rect 3321 95 3363 104
rect 3694 44 3726 122
rect 3826 152 3858 188
rect 3826 110 3858 120
rect 3937 162 3979 175
rect 3937 144 3942 162
rect 3974 144 3979 162
rect 3937 104 3938 144
rect 3978 104 3979 144
rect 4044 162 4076 341
rect 4198 153 4230 505
rect 4430 496 4462 532
rect 4309 472 4351 481
rect 4309 432 4310 472
rect 4350 432 4351 472
rect 4430 454 4462 464
rect 4532 632 4564 642
rect 4532 564 4564 600
rect 4532 496 4564 532
rect 4309 423 4351 432
rect 4314 162 4346 423
rect 4451 396 4493 399
rect 4451 390 4496 396
rect 4451 350 4452 390
rect 4492 386 4496 390
rect 4492 350 4496 354
rect 4451 344 4496 350
rect 4451 313 4493 344
rect 4044 120 4076 130
rect 4193 144 4235 153
rect 3937 80 3979 104
rect 4193 104 4194 144
rect 4234 104 4235 144
rect 4314 120 4346 130
rect 4430 220 4462 230
rect 4430 152 4462 188
rect 4193 95 4235 104
rect 4430 44 4462 120
rect 4532 220 4564 464
rect 4532 152 4564 188
rect 4532 110 4564 120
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
rect 390 596 430 636
rect 198 386 238 390
rect 198 354 210 386
rect 210 354 238 386
rect 198 350 238 354
rect 116 304 156 308
rect 116 272 144 304
rect 144 272 156 304
rect 116 268 156 272
rect 274 268 314 308
rect 642 608 646 636
rect 646 608 678 636
rect 678 608 682 636
rect 642 596 682 608
rect 464 468 504 472
rect 464 436 476 468
rect 476 436 504 468
rect 464 432 504 436
rect 616 468 656 472
rect 616 436 644 468
rect 644 436 656 468
rect 616 432 656 436
rect 642 268 682 308
rect 540 186 580 226
rect 1780 614 1784 636
rect 1784 614 1816 636
rect 1816 614 1820 636
rect 1780 596 1820 614
rect 2018 614 2022 636
rect 2022 614 2054 636
rect 2054 614 2058 636
rect 2018 596 2058 614
rect 1350 514 1390 554
rect 877 304 917 308
rect 877 272 898 304
rect 898 272 917 304
rect 877 268 917 272
rect 1112 432 1152 472
rect 1036 304 1076 308
rect 1036 272 1048 304
rect 1048 272 1076 304
rect 1036 268 1076 272
rect 962 186 1002 226
rect 758 122 762 144
rect 762 122 794 144
rect 794 122 798 144
rect 758 104 798 122
rect 1188 386 1228 390
rect 1188 354 1216 386
rect 1216 354 1228 386
rect 1188 350 1228 354
rect 1274 304 1314 308
rect 1274 272 1286 304
rect 1286 272 1314 304
rect 1274 268 1314 272
rect 1231 130 1235 144
rect 1235 130 1267 144
rect 1267 130 1271 144
rect 1231 104 1271 130
rect 1426 386 1466 390
rect 1426 354 1454 386
rect 1454 354 1466 386
rect 1426 350 1466 354
rect 1704 386 1744 390
rect 1704 354 1716 386
rect 1716 354 1744 386
rect 1704 350 1744 354
rect 1452 186 1492 226
rect 1678 186 1718 226
rect 2284 546 2288 554
rect 2288 546 2320 554
rect 2320 546 2324 554
rect 2284 514 2324 546
rect 1942 386 1982 390
rect 1942 354 1954 386
rect 1954 354 1982 386
rect 1942 350 1982 354
rect 1856 304 1896 308
rect 1856 272 1884 304
rect 1884 272 1896 304
rect 1856 268 1896 272
rect 1899 130 1903 144
rect 1903 130 1935 144
rect 1935 130 1939 144
rect 1899 104 1939 130
rect 2360 386 2400 390
rect 2360 354 2388 386
rect 2388 354 2400 386
rect 2360 350 2400 354
rect 2094 304 2134 308
rect 2094 272 2122 304
rect 2122 272 2134 304
rect 2094 268 2134 272
rect 2284 268 2324 308
rect 2168 186 2208 226
rect 3220 608 3224 636
rect 3224 608 3256 636
rect 3256 608 3260 636
rect 3220 596 3260 608
rect 3588 614 3592 636
rect 3592 614 3624 636
rect 3624 614 3628 636
rect 3588 596 3628 614
rect 2621 304 2661 308
rect 2621 272 2642 304
rect 2642 272 2661 304
rect 2621 268 2661 272
rect 2856 432 2896 472
rect 2780 304 2820 308
rect 2780 272 2792 304
rect 2792 272 2820 304
rect 2780 268 2820 272
rect 2706 186 2746 226
rect 2502 122 2506 144
rect 2506 122 2538 144
rect 2538 122 2542 144
rect 2502 104 2542 122
rect 2932 386 2972 390
rect 2932 354 2960 386
rect 2960 354 2972 386
rect 2932 350 2972 354
rect 3042 304 3082 308
rect 3042 272 3054 304
rect 3054 272 3082 304
rect 3042 268 3082 272
rect 3246 468 3286 472
rect 3246 436 3258 468
rect 3258 436 3286 468
rect 3246 432 3286 436
rect 3194 304 3234 308
rect 3194 272 3222 304
rect 3222 272 3234 304
rect 3194 268 3234 272
rect 2975 130 2979 144
rect 2979 130 3011 144
rect 3011 130 3015 144
rect 2975 104 3015 130
rect 3118 130 3122 144
rect 3122 130 3154 144
rect 3154 130 3158 144
rect 3118 104 3158 130
rect 3395 514 3435 554
rect 3472 186 3512 226
rect 3220 130 3224 144
rect 3224 130 3256 144
rect 3256 130 3260 144
rect 3220 104 3260 130
rect 3664 386 3704 390
rect 3664 354 3692 386
rect 3692 354 3704 386
rect 3664 350 3704 354
rect 3746 304 3786 308
rect 3746 272 3758 304
rect 3758 272 3786 304
rect 3746 268 3786 272
rect 3938 432 3978 472
rect 4113 596 4153 636
rect 4194 540 4198 554
rect 4198 540 4230 554
rect 4230 540 4234 554
rect 4194 514 4234 540
rect 4040 350 4080 390
rect 3964 304 4004 308
rect 3964 272 3976 304
rect 3976 272 4004 304
rect 3964 268 4004 272
rect 3322 130 3326 144
rect 3326 130 3358 144
rect 3358 130 3362 144
rect 3322 104 3362 130
rect 3938 130 3942 144
rect 3942 130 3974 144
rect 3974 130 3978 144
rect 3938 104 3978 130
rect 4310 432 4350 472
rect 4452 386 4492 390
rect 4452 354 4464 386
rect 4464 354 4492 386
rect 4452 350 4492 354
rect 4194 104 4234 144
<< metal2 >>
rect 3029 636 3069 645
rect 381 596 390 636
rect 430 596 642 636
rect 682 596 1721 636
rect 1768 596 1780 636
rect 1820 596 1918 636
rect 2009 596 2018 636
rect 2058 596 2987 636
rect 1681 554 1721 596
rect 464 514 1350 554
rect 1390 514 1639 554
rect 1681 514 2284 554
rect 2324 514 2333 554
rect 464 472 504 514
rect 455 432 464 472
rect 504 432 513 472
rect 607 432 616 472
rect 656 432 1112 472
rect 1152 432 1557 472
rect 189 350 198 390
rect 238 350 1188 390
rect 1228 350 1426 390
rect 1466 350 1475 390
rect 1517 308 1557 432
rect 1599 390 1639 514
rect 2947 472 2987 596
rect 3211 596 3220 636
rect 3260 596 3588 636
rect 3628 596 4113 636
rect 4153 596 4162 636
rect 3029 554 3069 596
rect 3029 514 3395 554
rect 3435 514 4194 554
rect 4234 514 4243 554
rect 2185 432 2856 472
rect 2896 432 2905 472
rect 2947 432 3246 472
rect 3286 432 3938 472
rect 3978 432 4310 472
rect 4350 432 4359 472
rect 1599 350 1704 390
rect 1744 350 1942 390
rect 1982 350 1991 390
rect 107 268 116 308
rect 156 268 165 308
rect 265 268 274 308
rect 314 268 642 308
rect 682 268 768 308
rect 808 268 817 308
rect 859 268 877 308
rect 917 268 926 308
rect 979 268 988 308
rect 1028 268 1036 308
rect 1076 268 1274 308
rect 1314 268 1323 308
rect 1517 268 1856 308
rect 1896 268 2094 308
rect 2134 268 2143 308
rect 116 226 156 268
rect 859 226 911 268
rect 2185 226 2225 432
rect 2351 350 2360 390
rect 2400 350 2932 390
rect 2972 350 3234 390
rect 3655 350 3664 390
rect 3704 350 3989 390
rect 4031 350 4040 390
rect 4080 350 4452 390
rect 4492 350 4501 390
rect 3194 308 3234 350
rect 3949 308 3989 350
rect 2275 268 2284 308
rect 2324 268 2512 308
rect 2552 268 2561 308
rect 2603 268 2621 308
rect 2661 268 2670 308
rect 2723 268 2732 308
rect 2772 268 2780 308
rect 2820 268 3042 308
rect 3082 268 3091 308
rect 3185 268 3194 308
rect 3234 268 3243 308
rect 3582 268 3746 308
rect 3786 268 3795 308
rect 3949 268 3964 308
rect 4004 268 4013 308
rect 2603 226 2655 268
rect 116 186 540 226
rect 580 186 589 226
rect 632 186 911 226
rect 953 186 962 226
rect 1002 186 1452 226
rect 1492 186 1501 226
rect 1669 186 1678 226
rect 1718 186 2168 226
rect 2208 186 2225 226
rect 2267 186 2655 226
rect 2697 186 2706 226
rect 2746 186 3472 226
rect 3512 186 3521 226
rect 3220 144 3260 186
rect 3582 144 3622 268
rect 749 104 758 144
rect 798 104 1231 144
rect 1271 104 1280 144
rect 1844 104 1899 144
rect 1939 104 1994 144
rect 2493 104 2502 144
rect 2542 104 2975 144
rect 3015 104 3024 144
rect 3066 104 3118 144
rect 3158 104 3178 144
rect 3066 92 3178 104
rect 3313 104 3322 144
rect 3362 104 3622 144
rect 3929 104 3938 144
rect 3978 104 4194 144
rect 4234 104 4243 144
rect 3220 95 3260 104
<< via2 >>
rect 1780 596 1820 636
rect 3029 596 3069 636
rect 768 268 808 308
rect 988 268 1028 308
rect 2512 268 2552 308
rect 2732 268 2772 308
rect 1899 104 1939 144
rect 3118 104 3158 144
<< metal3 >>
rect 1771 596 1780 636
rect 1820 596 3029 636
rect 3069 596 3078 636
rect 2512 432 2772 472
rect 2512 308 2552 432
rect 2732 308 2772 432
rect 759 268 768 308
rect 808 268 817 308
rect 979 268 988 308
rect 1028 268 1037 308
rect 2503 268 2512 308
rect 2552 268 2561 308
rect 2723 268 2732 308
rect 2772 268 2781 308
rect 768 144 808 268
rect 988 144 1028 268
rect 768 104 1028 144
rect 1890 104 1899 144
rect 1939 104 3118 144
rect 3158 104 3167 144
<< labels >>
rlabel metal1 0 712 4608 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 4608 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 197 341 198 427 0 X1
port 3 nsew signal input
rlabel metal2 189 350 1475 390 0 X1
port 3 nsew signal input
rlabel metal1 864 260 877 316 0 X2
port 4 nsew signal input
rlabel metal2 859 186 911 308 0 X2
port 4 nsew signal input
rlabel metal2 632 186 859 226 0 X2
port 4 nsew signal input
rlabel metal1 2356 340 2360 354 0 X3
port 5 nsew signal input
rlabel metal2 2351 350 3234 390 0 X3
port 5 nsew signal input
rlabel metal1 2608 260 2621 316 0 X4
port 6 nsew signal input
rlabel metal2 2603 186 2655 308 0 X4
port 6 nsew signal input
rlabel metal2 2267 186 2603 226 0 X4
port 6 nsew signal input
rlabel metal1 3660 340 3664 354 0 CI
port 7 nsew signal input
rlabel metal2 3655 350 3989 390 0 CI
port 7 nsew signal input
rlabel metal1 44 110 76 642 0 CO
port 8 nsew signal output
rlabel metal1 3826 110 3858 642 0 C
port 9 nsew signal output
rlabel metal1 4532 110 4564 642 0 S
port 10 nsew signal output
<< properties >>
string MASKHINTS_PSD -14 352 4622 720
string FIXED_BBOX 0 0 4608 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
