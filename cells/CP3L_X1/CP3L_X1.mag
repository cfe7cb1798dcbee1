magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -2200 -2200 5752 3208
<< nwell >>
rect 0 504 3552 1056
<< nmos >>
rect 130 93 190 123
rect 278 93 338 123
rect 528 93 588 123
rect 676 93 736 123
rect 920 78 946 138
rect 1022 78 1048 138
rect 1334 93 1360 123
rect 1448 93 1474 123
rect 1664 93 1690 123
rect 1874 78 1900 138
rect 1976 78 2002 138
rect 2078 78 2104 138
rect 2288 93 2314 123
rect 2402 93 2428 123
rect 2612 78 2638 148
rect 2714 78 2740 148
rect 3134 93 3160 123
rect 3350 93 3410 123
<< pmos >>
rect 130 848 190 908
rect 266 848 326 908
rect 528 848 588 908
rect 664 848 724 908
rect 920 788 946 908
rect 1022 788 1048 908
rect 1124 788 1150 908
rect 1334 878 1360 908
rect 1562 848 1588 908
rect 1664 848 1690 908
rect 1874 848 1900 908
rect 1976 848 2002 908
rect 2498 878 2524 908
rect 2612 878 2638 908
rect 2822 770 2848 908
rect 2924 770 2950 908
rect 3134 878 3160 908
rect 3350 878 3410 908
<< ndiff >>
rect 56 124 116 138
rect 56 92 70 124
rect 102 123 116 124
rect 204 124 264 138
rect 204 123 218 124
rect 102 93 130 123
rect 190 93 218 123
rect 102 92 116 93
rect 56 78 116 92
rect 204 92 218 93
rect 250 123 264 124
rect 352 124 412 138
rect 352 123 366 124
rect 250 93 278 123
rect 338 93 366 123
rect 250 92 264 93
rect 204 78 264 92
rect 352 92 366 93
rect 398 92 412 124
rect 352 78 412 92
rect 454 124 514 138
rect 454 92 468 124
rect 500 123 514 124
rect 602 124 662 138
rect 602 123 616 124
rect 500 93 528 123
rect 588 93 616 123
rect 500 92 514 93
rect 454 78 514 92
rect 602 92 616 93
rect 648 123 662 124
rect 750 124 810 138
rect 750 123 764 124
rect 648 93 676 123
rect 736 93 764 123
rect 648 92 662 93
rect 602 78 662 92
rect 750 92 764 93
rect 796 92 810 124
rect 750 78 810 92
rect 852 124 920 138
rect 852 92 866 124
rect 898 92 920 124
rect 852 78 920 92
rect 946 124 1022 138
rect 946 92 968 124
rect 1000 92 1022 124
rect 946 78 1022 92
rect 1048 124 1116 138
rect 1048 92 1070 124
rect 1102 92 1116 124
rect 1048 78 1116 92
rect 1260 124 1320 138
rect 1260 92 1274 124
rect 1306 123 1320 124
rect 1374 124 1434 138
rect 1374 123 1388 124
rect 1306 93 1334 123
rect 1360 93 1388 123
rect 1306 92 1320 93
rect 1260 78 1320 92
rect 1374 92 1388 93
rect 1420 123 1434 124
rect 1488 124 1548 138
rect 1488 123 1502 124
rect 1420 93 1448 123
rect 1474 93 1502 123
rect 1420 92 1434 93
rect 1374 78 1434 92
rect 1488 92 1502 93
rect 1534 92 1548 124
rect 1488 78 1548 92
rect 1590 124 1650 138
rect 1590 92 1604 124
rect 1636 123 1650 124
rect 1704 124 1764 138
rect 1704 123 1718 124
rect 1636 93 1664 123
rect 1690 93 1718 123
rect 1636 92 1650 93
rect 1590 78 1650 92
rect 1704 92 1718 93
rect 1750 92 1764 124
rect 1704 78 1764 92
rect 1806 124 1874 138
rect 1806 92 1820 124
rect 1852 92 1874 124
rect 1806 78 1874 92
rect 1900 124 1976 138
rect 1900 92 1922 124
rect 1954 92 1976 124
rect 1900 78 1976 92
rect 2002 124 2078 138
rect 2002 92 2024 124
rect 2056 92 2078 124
rect 2002 78 2078 92
rect 2104 124 2172 138
rect 2104 92 2126 124
rect 2158 92 2172 124
rect 2104 78 2172 92
rect 2214 124 2274 138
rect 2214 92 2228 124
rect 2260 123 2274 124
rect 2328 124 2388 138
rect 2328 123 2342 124
rect 2260 93 2288 123
rect 2314 93 2342 123
rect 2260 92 2274 93
rect 2214 78 2274 92
rect 2328 92 2342 93
rect 2374 123 2388 124
rect 2442 124 2502 138
rect 2442 123 2456 124
rect 2374 93 2402 123
rect 2428 93 2456 123
rect 2374 92 2388 93
rect 2328 78 2388 92
rect 2442 92 2456 93
rect 2488 92 2502 124
rect 2442 78 2502 92
rect 2544 134 2612 148
rect 2544 92 2558 134
rect 2590 92 2612 134
rect 2544 78 2612 92
rect 2638 134 2714 148
rect 2638 92 2660 134
rect 2692 92 2714 134
rect 2638 78 2714 92
rect 2740 134 2808 148
rect 2740 92 2762 134
rect 2794 92 2808 134
rect 2740 78 2808 92
rect 3060 124 3120 138
rect 3060 92 3074 124
rect 3106 123 3120 124
rect 3174 124 3234 138
rect 3174 123 3188 124
rect 3106 93 3134 123
rect 3160 93 3188 123
rect 3106 92 3120 93
rect 3060 78 3120 92
rect 3174 92 3188 93
rect 3220 92 3234 124
rect 3174 78 3234 92
rect 3276 124 3336 138
rect 3276 92 3290 124
rect 3322 123 3336 124
rect 3424 124 3484 138
rect 3424 123 3438 124
rect 3322 93 3350 123
rect 3410 93 3438 123
rect 3322 92 3336 93
rect 3276 78 3336 92
rect 3424 92 3438 93
rect 3470 92 3484 124
rect 3424 78 3484 92
<< pdiff >>
rect 1260 909 1320 923
rect 62 894 130 908
rect 62 862 76 894
rect 108 862 130 894
rect 62 848 130 862
rect 190 894 266 908
rect 190 862 212 894
rect 244 862 266 894
rect 190 848 266 862
rect 326 894 394 908
rect 326 862 348 894
rect 380 862 394 894
rect 326 848 394 862
rect 460 894 528 908
rect 460 862 474 894
rect 506 862 528 894
rect 460 848 528 862
rect 588 894 664 908
rect 588 862 610 894
rect 642 862 664 894
rect 588 848 664 862
rect 724 894 792 908
rect 724 862 746 894
rect 778 862 792 894
rect 724 848 792 862
rect 852 894 920 908
rect 852 802 866 894
rect 898 802 920 894
rect 852 788 920 802
rect 946 894 1022 908
rect 946 802 968 894
rect 1000 802 1022 894
rect 946 788 1022 802
rect 1048 894 1124 908
rect 1048 802 1070 894
rect 1102 802 1124 894
rect 1048 788 1124 802
rect 1150 894 1218 908
rect 1150 802 1172 894
rect 1204 802 1218 894
rect 1260 877 1274 909
rect 1306 908 1320 909
rect 1374 909 1434 923
rect 1374 908 1388 909
rect 1306 878 1334 908
rect 1360 878 1388 908
rect 1306 877 1320 878
rect 1260 863 1320 877
rect 1150 788 1218 802
rect 1374 877 1388 878
rect 1420 877 1434 909
rect 2424 909 2484 923
rect 1374 863 1434 877
rect 1494 894 1562 908
rect 1494 862 1508 894
rect 1540 862 1562 894
rect 1494 848 1562 862
rect 1588 894 1664 908
rect 1588 862 1610 894
rect 1642 862 1664 894
rect 1588 848 1664 862
rect 1690 894 1758 908
rect 1690 862 1712 894
rect 1744 862 1758 894
rect 1690 848 1758 862
rect 1806 894 1874 908
rect 1806 862 1820 894
rect 1852 862 1874 894
rect 1806 848 1874 862
rect 1900 894 1976 908
rect 1900 862 1922 894
rect 1954 862 1976 894
rect 1900 848 1976 862
rect 2002 894 2070 908
rect 2002 862 2024 894
rect 2056 862 2070 894
rect 2424 877 2438 909
rect 2470 908 2484 909
rect 2538 909 2598 923
rect 2538 908 2552 909
rect 2470 878 2498 908
rect 2524 878 2552 908
rect 2470 877 2484 878
rect 2424 863 2484 877
rect 2002 848 2070 862
rect 2538 877 2552 878
rect 2584 908 2598 909
rect 2652 909 2712 923
rect 2652 908 2666 909
rect 2584 878 2612 908
rect 2638 878 2666 908
rect 2584 877 2598 878
rect 2538 863 2598 877
rect 2652 877 2666 878
rect 2698 877 2712 909
rect 3060 909 3120 923
rect 2652 863 2712 877
rect 2754 894 2822 908
rect 2754 784 2768 894
rect 2800 784 2822 894
rect 2754 770 2822 784
rect 2848 894 2924 908
rect 2848 784 2870 894
rect 2902 784 2924 894
rect 2848 770 2924 784
rect 2950 894 3018 908
rect 2950 784 2972 894
rect 3004 784 3018 894
rect 3060 877 3074 909
rect 3106 908 3120 909
rect 3174 909 3234 923
rect 3174 908 3188 909
rect 3106 878 3134 908
rect 3160 878 3188 908
rect 3106 877 3120 878
rect 3060 863 3120 877
rect 2950 770 3018 784
rect 3174 877 3188 878
rect 3220 877 3234 909
rect 3174 863 3234 877
rect 3276 909 3336 923
rect 3276 877 3290 909
rect 3322 908 3336 909
rect 3424 909 3484 923
rect 3424 908 3438 909
rect 3322 878 3350 908
rect 3410 878 3438 908
rect 3322 877 3336 878
rect 3276 863 3336 877
rect 3424 877 3438 878
rect 3470 877 3484 909
rect 3424 863 3484 877
<< ndiffc >>
rect 70 92 102 124
rect 218 92 250 124
rect 366 92 398 124
rect 468 92 500 124
rect 616 92 648 124
rect 764 92 796 124
rect 866 92 898 124
rect 968 92 1000 124
rect 1070 92 1102 124
rect 1274 92 1306 124
rect 1388 92 1420 124
rect 1502 92 1534 124
rect 1604 92 1636 124
rect 1718 92 1750 124
rect 1820 92 1852 124
rect 1922 92 1954 124
rect 2024 92 2056 124
rect 2126 92 2158 124
rect 2228 92 2260 124
rect 2342 92 2374 124
rect 2456 92 2488 124
rect 2558 92 2590 134
rect 2660 92 2692 134
rect 2762 92 2794 134
rect 3074 92 3106 124
rect 3188 92 3220 124
rect 3290 92 3322 124
rect 3438 92 3470 124
<< pdiffc >>
rect 76 862 108 894
rect 212 862 244 894
rect 348 862 380 894
rect 474 862 506 894
rect 610 862 642 894
rect 746 862 778 894
rect 866 802 898 894
rect 968 802 1000 894
rect 1070 802 1102 894
rect 1172 802 1204 894
rect 1274 877 1306 909
rect 1388 877 1420 909
rect 1508 862 1540 894
rect 1610 862 1642 894
rect 1712 862 1744 894
rect 1820 862 1852 894
rect 1922 862 1954 894
rect 2024 862 2056 894
rect 2438 877 2470 909
rect 2552 877 2584 909
rect 2666 877 2698 909
rect 2768 784 2800 894
rect 2870 784 2902 894
rect 2972 784 3004 894
rect 3074 877 3106 909
rect 3188 877 3220 909
rect 3290 877 3322 909
rect 3438 877 3470 909
<< poly >>
rect 130 908 190 944
rect 266 908 326 944
rect 528 908 588 944
rect 664 908 724 944
rect 920 908 946 944
rect 1022 908 1048 944
rect 1124 908 1150 944
rect 130 352 190 848
rect 130 320 144 352
rect 176 320 190 352
rect 130 123 190 320
rect 266 282 326 848
rect 528 436 588 848
rect 664 534 724 848
rect 1334 908 1360 944
rect 664 520 736 534
rect 664 488 678 520
rect 722 488 736 520
rect 664 474 736 488
rect 528 404 542 436
rect 574 404 588 436
rect 266 268 338 282
rect 266 236 280 268
rect 324 236 338 268
rect 266 222 338 236
rect 130 57 190 93
rect 278 123 338 222
rect 278 57 338 93
rect 528 123 588 404
rect 528 57 588 93
rect 676 123 736 474
rect 920 450 946 788
rect 903 436 963 450
rect 903 404 917 436
rect 949 404 963 436
rect 903 390 963 404
rect 920 138 946 390
rect 1022 282 1048 788
rect 1124 282 1150 788
rect 1334 618 1360 878
rect 1562 908 1588 944
rect 1664 908 1690 944
rect 1874 908 1900 944
rect 1976 908 2002 944
rect 2498 908 2524 944
rect 1562 618 1588 848
rect 1664 786 1690 848
rect 1647 772 1707 786
rect 1647 740 1661 772
rect 1693 740 1707 772
rect 1647 726 1707 740
rect 1317 604 1377 618
rect 1317 572 1331 604
rect 1363 572 1377 604
rect 1317 558 1377 572
rect 1431 604 1491 618
rect 1431 572 1445 604
rect 1477 572 1491 604
rect 1431 558 1491 572
rect 1545 604 1605 618
rect 1545 572 1559 604
rect 1591 572 1605 604
rect 1545 558 1605 572
rect 1005 268 1065 282
rect 1005 236 1019 268
rect 1051 236 1065 268
rect 1005 222 1065 236
rect 1107 268 1167 282
rect 1107 236 1121 268
rect 1153 236 1167 268
rect 1107 222 1167 236
rect 1022 138 1048 222
rect 676 57 736 93
rect 1334 123 1360 558
rect 920 42 946 78
rect 1022 42 1048 78
rect 1334 57 1360 93
rect 1448 123 1474 558
rect 1448 57 1474 93
rect 1664 123 1690 726
rect 1874 534 1900 848
rect 1857 520 1917 534
rect 1857 488 1871 520
rect 1903 488 1917 520
rect 1857 474 1917 488
rect 1874 138 1900 474
rect 1976 366 2002 848
rect 2385 436 2445 450
rect 2385 404 2399 436
rect 2431 404 2445 436
rect 2385 390 2445 404
rect 1959 352 2019 366
rect 1959 320 1973 352
rect 2005 320 2019 352
rect 1959 306 2019 320
rect 2271 352 2331 366
rect 2271 320 2285 352
rect 2317 320 2331 352
rect 2271 306 2331 320
rect 1976 138 2002 306
rect 2061 268 2121 282
rect 2061 236 2075 268
rect 2107 236 2121 268
rect 2061 222 2121 236
rect 2078 138 2104 222
rect 1664 57 1690 93
rect 2288 123 2314 306
rect 1874 42 1900 78
rect 1976 42 2002 78
rect 2078 42 2104 78
rect 2288 57 2314 93
rect 2402 123 2428 390
rect 2498 366 2524 878
rect 2612 908 2638 944
rect 2612 702 2638 878
rect 2822 908 2848 944
rect 2924 908 2950 944
rect 3134 908 3160 944
rect 2595 688 2655 702
rect 2595 656 2609 688
rect 2641 656 2655 688
rect 2595 642 2655 656
rect 2697 688 2757 702
rect 2697 656 2711 688
rect 2743 656 2757 688
rect 2697 642 2757 656
rect 2481 352 2541 366
rect 2481 320 2495 352
rect 2527 320 2541 352
rect 2481 306 2541 320
rect 2612 148 2638 642
rect 2714 148 2740 642
rect 2822 450 2848 770
rect 2924 450 2950 770
rect 3134 534 3160 878
rect 3350 908 3410 944
rect 3117 520 3177 534
rect 3117 488 3131 520
rect 3163 488 3177 520
rect 3117 474 3177 488
rect 2805 436 2865 450
rect 2805 404 2819 436
rect 2851 404 2865 436
rect 2805 390 2865 404
rect 2907 436 2967 450
rect 2907 404 2921 436
rect 2953 404 2967 436
rect 2907 390 2967 404
rect 2402 57 2428 93
rect 3134 123 3160 474
rect 3350 352 3410 878
rect 3350 320 3364 352
rect 3396 320 3410 352
rect 2612 42 2638 78
rect 2714 42 2740 78
rect 3134 57 3160 93
rect 3350 123 3410 320
rect 3350 57 3410 93
<< polycont >>
rect 144 320 176 352
rect 678 488 722 520
rect 542 404 574 436
rect 280 236 324 268
rect 917 404 949 436
rect 1661 740 1693 772
rect 1331 572 1363 604
rect 1445 572 1477 604
rect 1559 572 1591 604
rect 1019 236 1051 268
rect 1121 236 1153 268
rect 1871 488 1903 520
rect 2399 404 2431 436
rect 1973 320 2005 352
rect 2285 320 2317 352
rect 2075 236 2107 268
rect 2609 656 2641 688
rect 2711 656 2743 688
rect 2495 320 2527 352
rect 3131 488 3163 520
rect 2819 404 2851 436
rect 2921 404 2953 436
rect 3364 320 3396 352
<< metal1 >>
rect 0 960 3552 1056
rect 202 894 254 960
rect 600 894 652 960
rect 856 894 908 960
rect 1264 909 1316 960
rect 63 882 76 894
rect 108 882 121 894
rect 63 842 72 882
rect 112 842 121 882
rect 202 862 212 894
rect 244 862 254 894
rect 335 882 348 894
rect 380 882 393 894
rect 63 830 121 842
rect 335 842 344 882
rect 384 842 393 882
rect 335 830 393 842
rect 461 882 474 894
rect 506 882 519 894
rect 461 842 470 882
rect 510 842 519 882
rect 600 862 610 894
rect 642 862 652 894
rect 733 882 746 894
rect 778 882 791 894
rect 461 830 519 842
rect 733 842 742 882
rect 782 842 791 882
rect 733 830 791 842
rect 856 802 866 894
rect 898 802 908 894
rect 958 844 968 894
rect 955 802 968 844
rect 1000 844 1010 894
rect 1060 844 1070 894
rect 1000 802 1013 844
rect 955 780 1013 802
rect 1057 802 1070 844
rect 1102 844 1112 894
rect 1162 844 1172 894
rect 1102 802 1115 844
rect 1057 780 1115 802
rect 1159 832 1172 844
rect 1204 844 1214 894
rect 1264 877 1274 909
rect 1306 877 1316 909
rect 1375 897 1388 909
rect 1420 897 1433 909
rect 1375 857 1384 897
rect 1424 857 1433 897
rect 1702 894 1754 960
rect 1375 845 1433 857
rect 1495 882 1508 894
rect 1540 882 1553 894
rect 1204 832 1217 844
rect 1159 792 1168 832
rect 1208 792 1217 832
rect 1495 842 1504 882
rect 1544 842 1553 882
rect 1495 830 1553 842
rect 1597 862 1610 894
rect 1642 862 1655 894
rect 1702 862 1712 894
rect 1744 862 1754 894
rect 1810 894 1862 960
rect 2014 894 2066 960
rect 1810 862 1820 894
rect 1852 862 1862 894
rect 1909 882 1922 894
rect 1954 882 1967 894
rect 1597 830 1655 862
rect 1909 842 1918 882
rect 1958 842 1967 882
rect 2014 862 2024 894
rect 2056 862 2066 894
rect 2428 909 2480 960
rect 2428 877 2438 909
rect 2470 877 2480 909
rect 2539 877 2552 909
rect 2584 877 2597 909
rect 2539 845 2597 877
rect 2653 897 2666 909
rect 2698 897 2711 909
rect 2653 857 2662 897
rect 2702 857 2711 897
rect 2860 894 2912 960
rect 3178 909 3230 960
rect 3061 897 3074 909
rect 3106 897 3119 909
rect 2653 845 2711 857
rect 1909 830 1967 842
rect 2758 826 2768 894
rect 1159 780 1217 792
rect 2755 814 2768 826
rect 2800 826 2810 894
rect 2800 814 2813 826
rect 1648 776 2171 777
rect 1648 772 1918 776
rect 1648 740 1661 772
rect 1693 740 1918 772
rect 1648 736 1918 740
rect 1958 736 2122 776
rect 2162 736 2171 776
rect 2755 774 2764 814
rect 2804 774 2813 814
rect 2860 784 2870 894
rect 2902 784 2912 894
rect 2962 826 2972 894
rect 2959 814 2972 826
rect 3004 826 3014 894
rect 3061 857 3070 897
rect 3110 857 3119 897
rect 3178 877 3188 909
rect 3220 877 3230 909
rect 3280 909 3332 960
rect 3280 877 3290 909
rect 3322 877 3332 909
rect 3425 897 3438 909
rect 3470 897 3483 909
rect 3061 845 3119 857
rect 3425 857 3434 897
rect 3474 857 3483 897
rect 3425 845 3483 857
rect 3004 814 3017 826
rect 2755 762 2813 774
rect 2959 774 2968 814
rect 3008 774 3017 814
rect 2959 762 3017 774
rect 1648 735 2171 736
rect 1495 692 2756 693
rect 1495 652 1504 692
rect 1544 688 2756 692
rect 1544 656 2609 688
rect 2641 656 2711 688
rect 2743 656 2756 688
rect 1544 652 2756 656
rect 1495 651 2756 652
rect 955 608 1376 609
rect 955 568 964 608
rect 1004 568 1168 608
rect 1208 604 1376 608
rect 1208 572 1331 604
rect 1363 572 1376 604
rect 1208 568 1376 572
rect 955 567 1376 568
rect 1432 604 1757 609
rect 1432 572 1445 604
rect 1477 572 1559 604
rect 1591 572 1757 604
rect 1432 567 1757 572
rect 455 524 1916 525
rect 455 484 464 524
rect 510 520 1916 524
rect 510 488 678 520
rect 722 488 1871 520
rect 1903 488 1916 520
rect 510 484 1916 488
rect 455 483 1916 484
rect 2443 524 3176 525
rect 2443 484 2452 524
rect 2492 484 2554 524
rect 2594 484 2662 524
rect 2702 484 2764 524
rect 2804 484 2968 524
rect 3008 520 3176 524
rect 3008 488 3131 520
rect 3163 488 3176 520
rect 3008 484 3176 488
rect 2443 483 3176 484
rect 335 440 587 441
rect 335 400 344 440
rect 402 436 587 440
rect 402 404 542 436
rect 574 404 587 436
rect 402 400 587 404
rect 335 399 587 400
rect 733 440 962 441
rect 733 400 742 440
rect 800 436 962 440
rect 800 404 917 436
rect 949 404 962 436
rect 800 400 962 404
rect 733 399 962 400
rect 1375 440 2966 441
rect 1375 400 1384 440
rect 1424 400 1498 440
rect 1538 436 2966 440
rect 1538 404 2399 436
rect 2431 404 2819 436
rect 2851 404 2921 436
rect 2953 404 2966 436
rect 1538 400 2966 404
rect 1375 399 2966 400
rect 131 352 2018 357
rect 131 320 144 352
rect 176 320 1973 352
rect 2005 320 2018 352
rect 131 315 2018 320
rect 2272 356 3409 357
rect 2272 352 3070 356
rect 2272 320 2285 352
rect 2317 320 2495 352
rect 2527 320 3070 352
rect 2272 316 3070 320
rect 3110 352 3409 356
rect 3110 320 3364 352
rect 3396 320 3409 352
rect 3110 316 3409 320
rect 2272 315 3409 316
rect 57 272 1064 273
rect 57 232 66 272
rect 112 268 1064 272
rect 112 236 280 268
rect 324 236 1019 268
rect 1051 236 1064 268
rect 112 232 1064 236
rect 57 231 1064 232
rect 1108 272 3483 273
rect 1108 268 3434 272
rect 1108 236 1121 268
rect 1153 236 2075 268
rect 2107 236 3434 268
rect 1108 232 3434 236
rect 3474 232 3483 272
rect 1108 231 3483 232
rect 57 144 115 156
rect 57 104 66 144
rect 106 104 115 144
rect 353 144 411 156
rect 57 92 70 104
rect 102 92 115 104
rect 208 92 218 124
rect 250 92 260 124
rect 353 104 362 144
rect 402 104 411 144
rect 353 92 366 104
rect 398 92 411 104
rect 455 144 513 156
rect 455 104 464 144
rect 504 104 513 144
rect 751 144 809 156
rect 455 92 468 104
rect 500 92 513 104
rect 606 92 616 124
rect 648 92 658 124
rect 751 104 760 144
rect 800 104 809 144
rect 955 144 1013 156
rect 751 92 764 104
rect 796 92 809 104
rect 856 92 866 124
rect 898 92 908 124
rect 955 104 964 144
rect 1004 104 1013 144
rect 1375 124 1433 156
rect 955 92 968 104
rect 1000 92 1013 104
rect 1060 92 1070 124
rect 1102 92 1112 124
rect 208 48 260 92
rect 606 48 658 92
rect 856 48 908 92
rect 1060 48 1112 92
rect 1264 92 1274 124
rect 1306 92 1316 124
rect 1375 92 1388 124
rect 1420 92 1433 124
rect 1489 144 1547 156
rect 1489 104 1498 144
rect 1538 104 1547 144
rect 1489 92 1502 104
rect 1534 92 1547 104
rect 1591 144 1649 156
rect 1591 104 1600 144
rect 1640 104 1649 144
rect 1909 124 1967 156
rect 1591 92 1604 104
rect 1636 92 1649 104
rect 1708 92 1718 124
rect 1750 92 1760 124
rect 1264 48 1316 92
rect 1708 48 1760 92
rect 1810 92 1820 124
rect 1852 92 1862 124
rect 1909 92 1922 124
rect 1954 92 1967 124
rect 2011 124 2069 156
rect 2011 92 2024 124
rect 2056 92 2069 124
rect 2113 144 2171 156
rect 2113 104 2122 144
rect 2162 104 2171 144
rect 2329 124 2387 156
rect 2113 92 2126 104
rect 2158 92 2171 104
rect 2218 92 2228 124
rect 2260 92 2270 124
rect 2329 92 2342 124
rect 2374 92 2387 124
rect 2443 144 2501 156
rect 2443 104 2452 144
rect 2492 104 2501 144
rect 2443 92 2456 104
rect 2488 92 2501 104
rect 2545 144 2603 156
rect 2545 104 2554 144
rect 2594 104 2603 144
rect 2749 144 2807 156
rect 2545 92 2558 104
rect 2590 92 2603 104
rect 2650 92 2660 134
rect 2692 92 2702 134
rect 2749 104 2758 144
rect 2798 104 2807 144
rect 2749 92 2762 104
rect 2794 92 2807 104
rect 3061 144 3119 156
rect 3061 104 3070 144
rect 3110 104 3119 144
rect 3425 144 3483 156
rect 3061 92 3074 104
rect 3106 92 3119 104
rect 3178 92 3188 124
rect 3220 92 3230 124
rect 1810 48 1862 92
rect 2218 48 2270 92
rect 2650 48 2702 92
rect 3178 48 3230 92
rect 3280 92 3290 124
rect 3322 92 3332 124
rect 3425 104 3434 144
rect 3474 104 3483 144
rect 3425 92 3438 104
rect 3470 92 3483 104
rect 3280 48 3332 92
rect 0 -48 3552 48
<< via1 >>
rect 72 862 76 882
rect 76 862 108 882
rect 108 862 112 882
rect 72 842 112 862
rect 344 862 348 882
rect 348 862 380 882
rect 380 862 384 882
rect 344 842 384 862
rect 470 862 474 882
rect 474 862 506 882
rect 506 862 510 882
rect 470 842 510 862
rect 742 862 746 882
rect 746 862 778 882
rect 778 862 782 882
rect 742 842 782 862
rect 1384 877 1388 897
rect 1388 877 1420 897
rect 1420 877 1424 897
rect 1384 857 1424 877
rect 1168 802 1172 832
rect 1172 802 1204 832
rect 1204 802 1208 832
rect 1168 792 1208 802
rect 1504 862 1508 882
rect 1508 862 1540 882
rect 1540 862 1544 882
rect 1504 842 1544 862
rect 1918 862 1922 882
rect 1922 862 1954 882
rect 1954 862 1958 882
rect 1918 842 1958 862
rect 2662 877 2666 897
rect 2666 877 2698 897
rect 2698 877 2702 897
rect 2662 857 2702 877
rect 1918 736 1958 776
rect 2122 736 2162 776
rect 2764 784 2768 814
rect 2768 784 2800 814
rect 2800 784 2804 814
rect 2764 774 2804 784
rect 3070 877 3074 897
rect 3074 877 3106 897
rect 3106 877 3110 897
rect 3070 857 3110 877
rect 3434 877 3438 897
rect 3438 877 3470 897
rect 3470 877 3474 897
rect 3434 857 3474 877
rect 2968 784 2972 814
rect 2972 784 3004 814
rect 3004 784 3008 814
rect 2968 774 3008 784
rect 1504 652 1544 692
rect 964 568 1004 608
rect 1168 568 1208 608
rect 464 484 510 524
rect 2452 484 2492 524
rect 2554 484 2594 524
rect 2662 484 2702 524
rect 2764 484 2804 524
rect 2968 484 3008 524
rect 344 400 402 440
rect 742 400 800 440
rect 1384 400 1424 440
rect 1498 400 1538 440
rect 3070 316 3110 356
rect 66 232 112 272
rect 3434 232 3474 272
rect 66 124 106 144
rect 66 104 70 124
rect 70 104 102 124
rect 102 104 106 124
rect 362 124 402 144
rect 362 104 366 124
rect 366 104 398 124
rect 398 104 402 124
rect 464 124 504 144
rect 464 104 468 124
rect 468 104 500 124
rect 500 104 504 124
rect 760 124 800 144
rect 760 104 764 124
rect 764 104 796 124
rect 796 104 800 124
rect 964 124 1004 144
rect 964 104 968 124
rect 968 104 1000 124
rect 1000 104 1004 124
rect 1498 124 1538 144
rect 1498 104 1502 124
rect 1502 104 1534 124
rect 1534 104 1538 124
rect 1600 124 1640 144
rect 1600 104 1604 124
rect 1604 104 1636 124
rect 1636 104 1640 124
rect 2122 124 2162 144
rect 2122 104 2126 124
rect 2126 104 2158 124
rect 2158 104 2162 124
rect 2452 124 2492 144
rect 2452 104 2456 124
rect 2456 104 2488 124
rect 2488 104 2492 124
rect 2554 134 2594 144
rect 2554 104 2558 134
rect 2558 104 2590 134
rect 2590 104 2594 134
rect 2758 134 2798 144
rect 2758 104 2762 134
rect 2762 104 2794 134
rect 2794 104 2798 134
rect 3070 124 3110 144
rect 3070 104 3074 124
rect 3074 104 3106 124
rect 3106 104 3110 124
rect 3434 124 3474 144
rect 3434 104 3438 124
rect 3438 104 3470 124
rect 3470 104 3474 124
<< metal2 >>
rect 63 842 72 882
rect 112 842 121 882
rect 335 842 344 882
rect 384 842 393 882
rect 461 842 470 882
rect 510 842 519 882
rect 733 842 742 882
rect 782 842 791 882
rect 1375 857 1384 897
rect 1424 857 1433 897
rect 72 272 112 842
rect 344 440 384 842
rect 470 524 510 842
rect 455 484 464 524
rect 510 484 519 524
rect 335 400 344 440
rect 402 400 411 440
rect 57 232 66 272
rect 112 232 121 272
rect 66 144 106 232
rect 362 144 402 400
rect 464 144 504 484
rect 742 440 782 842
rect 1159 792 1168 832
rect 1208 792 1217 832
rect 1168 608 1208 792
rect 955 568 964 608
rect 1004 568 1013 608
rect 1159 568 1168 608
rect 1208 568 1217 608
rect 733 400 742 440
rect 800 400 809 440
rect 760 144 800 400
rect 964 144 1004 568
rect 1384 440 1424 857
rect 1495 842 1504 882
rect 1544 842 1553 882
rect 1909 842 1918 882
rect 1958 842 1967 882
rect 2653 857 2662 897
rect 2702 857 2711 897
rect 3061 857 3070 897
rect 3110 857 3119 897
rect 3425 857 3434 897
rect 3474 857 3483 897
rect 1504 692 1544 842
rect 1918 776 1958 842
rect 1909 736 1918 776
rect 1958 736 1967 776
rect 2113 736 2122 776
rect 2162 736 2171 776
rect 1495 652 1504 692
rect 1544 652 1649 692
rect 1375 400 1384 440
rect 1424 400 1433 440
rect 1489 400 1498 440
rect 1538 400 1547 440
rect 1498 144 1538 400
rect 1600 144 1640 652
rect 2122 144 2162 736
rect 2662 524 2702 857
rect 2755 774 2764 814
rect 2804 774 2813 814
rect 2959 774 2968 814
rect 3008 774 3017 814
rect 2764 524 2804 774
rect 2968 524 3008 774
rect 2443 484 2452 524
rect 2492 484 2501 524
rect 2545 484 2554 524
rect 2594 484 2603 524
rect 2653 484 2662 524
rect 2702 484 2764 524
rect 2804 484 2813 524
rect 2959 484 2968 524
rect 3008 484 3017 524
rect 2452 144 2492 484
rect 2554 144 2594 484
rect 2758 144 2798 484
rect 3070 356 3110 857
rect 3061 316 3070 356
rect 3110 316 3119 356
rect 3070 144 3110 316
rect 3434 272 3474 857
rect 3425 232 3434 272
rect 3474 232 3483 272
rect 3434 144 3474 232
rect 57 104 66 144
rect 106 104 115 144
rect 353 104 362 144
rect 402 104 411 144
rect 455 104 464 144
rect 504 104 513 144
rect 751 104 760 144
rect 800 104 809 144
rect 955 104 964 144
rect 1004 104 1013 144
rect 1489 104 1498 144
rect 1538 104 1547 144
rect 1591 104 1600 144
rect 1640 104 1649 144
rect 2113 104 2122 144
rect 2162 104 2171 144
rect 2443 104 2452 144
rect 2492 104 2501 144
rect 2545 104 2554 144
rect 2594 104 2603 144
rect 2749 104 2758 144
rect 2798 104 2807 144
rect 3061 104 3070 144
rect 3110 104 3119 144
rect 3425 104 3434 144
rect 3474 104 3483 144
<< labels >>
rlabel metal1 1728 588 1728 588 0 D
port 1 nsew signal input
rlabel metal1 192 336 192 336 0 CK
port 2 nsew clock input
rlabel via1 2688 504 2688 504 0 Q
port 3 nsew signal output
rlabel metal1 1776 1008 1776 1008 0 VDD
port 4 nsew power bidirectional
rlabel metal1 1776 0 1776 0 0 VSS
port 5 nsew ground bidirectional
rlabel via1 984 588 984 588 0 CPR
rlabel polycont 1677 756 1677 756 0 CPFN
rlabel via1 1524 672 1524 672 0 R
rlabel via1 1404 420 1404 420 0 S
rlabel polycont 1137 252 1137 252 0 QD
rlabel polycont 2301 336 2301 336 0 QND
<< properties >>
string FIXED_BBOX 0 0 3552 1008
string LEFclass CORE
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 504 3552 960
<< end >>
