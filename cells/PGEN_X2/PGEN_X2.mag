magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -2200 -2200 5080 3208
<< nwell >>
rect 0 504 2880 1056
<< nmos >>
rect 118 93 178 123
rect 266 93 326 123
rect 516 93 576 123
rect 760 78 786 154
rect 862 78 888 154
rect 1066 78 1092 154
rect 1168 78 1194 154
rect 1378 93 1404 123
rect 1588 78 1614 138
rect 1792 78 1818 158
rect 1894 78 1920 158
rect 1996 78 2022 158
rect 2200 78 2226 158
rect 2302 78 2328 158
rect 2404 78 2430 158
rect 2614 93 2640 123
rect 2728 93 2754 123
<< pmos >>
rect 130 848 190 908
rect 266 848 326 908
rect 516 848 576 908
rect 964 758 990 908
rect 1066 758 1092 908
rect 1270 818 1296 908
rect 1588 788 1614 908
rect 1792 748 1818 908
rect 1894 748 1920 908
rect 1996 748 2022 908
rect 2200 748 2226 908
rect 2302 748 2328 908
rect 2404 748 2430 908
rect 2614 878 2640 908
<< ndiff >>
rect 44 124 104 138
rect 44 92 58 124
rect 90 123 104 124
rect 192 124 252 138
rect 192 123 206 124
rect 90 93 118 123
rect 178 93 206 123
rect 90 92 104 93
rect 44 78 104 92
rect 192 92 206 93
rect 238 123 252 124
rect 340 124 400 138
rect 340 123 354 124
rect 238 93 266 123
rect 326 93 354 123
rect 238 92 252 93
rect 192 78 252 92
rect 340 92 354 93
rect 386 92 400 124
rect 340 78 400 92
rect 442 124 502 138
rect 442 92 456 124
rect 488 123 502 124
rect 692 140 760 154
rect 590 124 650 138
rect 590 123 604 124
rect 488 93 516 123
rect 576 93 604 123
rect 488 92 502 93
rect 442 78 502 92
rect 590 92 604 93
rect 636 92 650 124
rect 590 78 650 92
rect 692 92 706 140
rect 738 92 760 140
rect 692 78 760 92
rect 786 140 862 154
rect 786 92 808 140
rect 840 92 862 140
rect 786 78 862 92
rect 888 140 956 154
rect 888 92 910 140
rect 942 92 956 140
rect 888 78 956 92
rect 998 140 1066 154
rect 998 92 1012 140
rect 1044 92 1066 140
rect 998 78 1066 92
rect 1092 140 1168 154
rect 1092 92 1114 140
rect 1146 92 1168 140
rect 1092 78 1168 92
rect 1194 140 1262 154
rect 1194 92 1216 140
rect 1248 92 1262 140
rect 1194 78 1262 92
rect 1304 124 1364 138
rect 1304 92 1318 124
rect 1350 123 1364 124
rect 1724 144 1792 158
rect 1418 124 1478 138
rect 1418 123 1432 124
rect 1350 93 1378 123
rect 1404 93 1432 123
rect 1350 92 1364 93
rect 1304 78 1364 92
rect 1418 92 1432 93
rect 1464 92 1478 124
rect 1418 78 1478 92
rect 1520 124 1588 138
rect 1520 92 1534 124
rect 1566 92 1588 124
rect 1520 78 1588 92
rect 1614 124 1682 138
rect 1614 92 1636 124
rect 1668 92 1682 124
rect 1614 78 1682 92
rect 1724 92 1738 144
rect 1770 92 1792 144
rect 1724 78 1792 92
rect 1818 144 1894 158
rect 1818 92 1840 144
rect 1872 92 1894 144
rect 1818 78 1894 92
rect 1920 144 1996 158
rect 1920 92 1942 144
rect 1974 92 1996 144
rect 1920 78 1996 92
rect 2022 144 2090 158
rect 2022 92 2044 144
rect 2076 92 2090 144
rect 2022 78 2090 92
rect 2132 144 2200 158
rect 2132 92 2146 144
rect 2178 92 2200 144
rect 2132 78 2200 92
rect 2226 144 2302 158
rect 2226 92 2248 144
rect 2280 92 2302 144
rect 2226 78 2302 92
rect 2328 144 2404 158
rect 2328 92 2350 144
rect 2382 92 2404 144
rect 2328 78 2404 92
rect 2430 144 2498 158
rect 2430 92 2452 144
rect 2484 92 2498 144
rect 2430 78 2498 92
rect 2540 124 2600 138
rect 2540 92 2554 124
rect 2586 123 2600 124
rect 2654 124 2714 138
rect 2654 123 2668 124
rect 2586 93 2614 123
rect 2640 93 2668 123
rect 2586 92 2600 93
rect 2540 78 2600 92
rect 2654 92 2668 93
rect 2700 123 2714 124
rect 2768 124 2828 138
rect 2768 123 2782 124
rect 2700 93 2728 123
rect 2754 93 2782 123
rect 2700 92 2714 93
rect 2654 78 2714 92
rect 2768 92 2782 93
rect 2814 92 2828 124
rect 2768 78 2828 92
<< pdiff >>
rect 2540 909 2600 923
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
rect 448 894 516 908
rect 448 862 462 894
rect 494 862 516 894
rect 448 848 516 862
rect 576 894 644 908
rect 576 862 598 894
rect 630 862 644 894
rect 576 848 644 862
rect 896 894 964 908
rect 896 772 910 894
rect 942 772 964 894
rect 896 758 964 772
rect 990 894 1066 908
rect 990 772 1012 894
rect 1044 772 1066 894
rect 990 758 1066 772
rect 1092 894 1160 908
rect 1092 772 1114 894
rect 1146 772 1160 894
rect 1202 894 1270 908
rect 1202 832 1216 894
rect 1248 832 1270 894
rect 1202 818 1270 832
rect 1296 894 1364 908
rect 1296 832 1318 894
rect 1350 832 1364 894
rect 1296 818 1364 832
rect 1520 894 1588 908
rect 1092 758 1160 772
rect 1520 802 1534 894
rect 1566 802 1588 894
rect 1520 788 1588 802
rect 1614 894 1682 908
rect 1614 802 1636 894
rect 1668 802 1682 894
rect 1614 788 1682 802
rect 1724 894 1792 908
rect 1724 762 1738 894
rect 1770 762 1792 894
rect 1724 748 1792 762
rect 1818 894 1894 908
rect 1818 762 1840 894
rect 1872 762 1894 894
rect 1818 748 1894 762
rect 1920 894 1996 908
rect 1920 762 1942 894
rect 1974 762 1996 894
rect 1920 748 1996 762
rect 2022 894 2090 908
rect 2022 762 2044 894
rect 2076 762 2090 894
rect 2022 748 2090 762
rect 2132 894 2200 908
rect 2132 762 2146 894
rect 2178 762 2200 894
rect 2132 748 2200 762
rect 2226 894 2302 908
rect 2226 762 2248 894
rect 2280 762 2302 894
rect 2226 748 2302 762
rect 2328 894 2404 908
rect 2328 762 2350 894
rect 2382 762 2404 894
rect 2328 748 2404 762
rect 2430 894 2498 908
rect 2430 762 2452 894
rect 2484 762 2498 894
rect 2540 877 2554 909
rect 2586 908 2600 909
rect 2654 909 2714 923
rect 2654 908 2668 909
rect 2586 878 2614 908
rect 2640 878 2668 908
rect 2586 877 2600 878
rect 2540 863 2600 877
rect 2430 748 2498 762
rect 2654 877 2668 878
rect 2700 877 2714 909
rect 2654 863 2714 877
<< ndiffc >>
rect 58 92 90 124
rect 206 92 238 124
rect 354 92 386 124
rect 456 92 488 124
rect 604 92 636 124
rect 706 92 738 140
rect 808 92 840 140
rect 910 92 942 140
rect 1012 92 1044 140
rect 1114 92 1146 140
rect 1216 92 1248 140
rect 1318 92 1350 124
rect 1432 92 1464 124
rect 1534 92 1566 124
rect 1636 92 1668 124
rect 1738 92 1770 144
rect 1840 92 1872 144
rect 1942 92 1974 144
rect 2044 92 2076 144
rect 2146 92 2178 144
rect 2248 92 2280 144
rect 2350 92 2382 144
rect 2452 92 2484 144
rect 2554 92 2586 124
rect 2668 92 2700 124
rect 2782 92 2814 124
<< pdiffc >>
rect 76 862 108 894
rect 212 862 244 894
rect 348 862 380 894
rect 462 862 494 894
rect 598 862 630 894
rect 910 772 942 894
rect 1012 772 1044 894
rect 1114 772 1146 894
rect 1216 832 1248 894
rect 1318 832 1350 894
rect 1534 802 1566 894
rect 1636 802 1668 894
rect 1738 762 1770 894
rect 1840 762 1872 894
rect 1942 762 1974 894
rect 2044 762 2076 894
rect 2146 762 2178 894
rect 2248 762 2280 894
rect 2350 762 2382 894
rect 2452 762 2484 894
rect 2554 877 2586 909
rect 2668 877 2700 909
<< poly >>
rect 130 908 190 944
rect 266 908 326 944
rect 516 908 576 944
rect 964 908 990 944
rect 1066 908 1092 944
rect 1270 908 1296 944
rect 1588 908 1614 944
rect 1792 908 1818 944
rect 1894 908 1920 944
rect 1996 908 2022 944
rect 2200 908 2226 944
rect 2302 908 2328 944
rect 2404 908 2430 944
rect 130 366 190 848
rect 118 352 190 366
rect 118 320 132 352
rect 176 320 190 352
rect 118 306 190 320
rect 118 123 178 306
rect 266 268 326 848
rect 266 236 280 268
rect 312 236 326 268
rect 118 57 178 93
rect 266 123 326 236
rect 516 436 576 848
rect 516 404 530 436
rect 562 404 576 436
rect 266 57 326 93
rect 516 123 576 404
rect 964 282 990 758
rect 1066 366 1092 758
rect 1049 352 1109 366
rect 1049 320 1063 352
rect 1095 320 1109 352
rect 1049 306 1109 320
rect 1151 352 1211 366
rect 1151 320 1165 352
rect 1197 320 1211 352
rect 1151 306 1211 320
rect 743 268 803 282
rect 743 236 757 268
rect 789 236 803 268
rect 743 222 803 236
rect 845 268 905 282
rect 845 236 859 268
rect 891 236 905 268
rect 845 222 905 236
rect 947 268 1007 282
rect 947 236 961 268
rect 993 236 1007 268
rect 947 222 1007 236
rect 760 154 786 222
rect 862 154 888 222
rect 1066 154 1092 306
rect 1168 154 1194 306
rect 1270 282 1296 818
rect 1588 534 1614 788
rect 2614 908 2640 944
rect 1571 520 1631 534
rect 1571 488 1585 520
rect 1617 488 1631 520
rect 1571 474 1631 488
rect 1361 436 1421 450
rect 1361 404 1375 436
rect 1407 404 1421 436
rect 1361 390 1421 404
rect 1253 268 1313 282
rect 1253 236 1267 268
rect 1299 236 1313 268
rect 1253 222 1313 236
rect 516 57 576 93
rect 1378 123 1404 390
rect 1588 138 1614 474
rect 1792 366 1818 748
rect 1894 366 1920 748
rect 1996 366 2022 748
rect 2200 618 2226 748
rect 2302 618 2328 748
rect 2404 618 2430 748
rect 2183 604 2243 618
rect 2183 572 2197 604
rect 2229 572 2243 604
rect 2183 558 2243 572
rect 2285 604 2345 618
rect 2285 572 2299 604
rect 2331 572 2345 604
rect 2285 558 2345 572
rect 2387 604 2447 618
rect 2387 572 2401 604
rect 2433 572 2447 604
rect 2387 558 2447 572
rect 1775 352 1835 366
rect 1775 320 1789 352
rect 1821 320 1835 352
rect 1775 306 1835 320
rect 1877 352 1937 366
rect 1877 320 1891 352
rect 1923 320 1937 352
rect 1877 306 1937 320
rect 1979 352 2039 366
rect 1979 320 1993 352
rect 2025 320 2039 352
rect 1979 306 2039 320
rect 1792 158 1818 306
rect 1894 158 1920 306
rect 1996 158 2022 306
rect 2200 158 2226 558
rect 2302 158 2328 558
rect 2404 158 2430 558
rect 2614 366 2640 878
rect 2711 436 2771 450
rect 2711 404 2725 436
rect 2757 404 2771 436
rect 2711 390 2771 404
rect 2597 352 2657 366
rect 2597 320 2611 352
rect 2643 320 2657 352
rect 2597 306 2657 320
rect 760 42 786 78
rect 862 42 888 78
rect 1066 42 1092 78
rect 1168 42 1194 78
rect 1378 57 1404 93
rect 2614 123 2640 306
rect 1588 42 1614 78
rect 1792 42 1818 78
rect 1894 42 1920 78
rect 1996 42 2022 78
rect 2200 42 2226 78
rect 2302 42 2328 78
rect 2404 42 2430 78
rect 2614 57 2640 93
rect 2728 123 2754 390
rect 2728 57 2754 93
<< polycont >>
rect 132 320 176 352
rect 280 236 312 268
rect 530 404 562 436
rect 1063 320 1095 352
rect 1165 320 1197 352
rect 757 236 789 268
rect 859 236 891 268
rect 961 236 993 268
rect 1585 488 1617 520
rect 1375 404 1407 436
rect 1267 236 1299 268
rect 2197 572 2229 604
rect 2299 572 2331 604
rect 2401 572 2433 604
rect 1789 320 1821 352
rect 1891 320 1923 352
rect 1993 320 2025 352
rect 2725 404 2757 436
rect 2611 320 2643 352
<< metal1 >>
rect 0 960 2880 1056
rect 202 894 254 960
rect 588 894 640 960
rect 1002 894 1054 960
rect 1626 894 1678 960
rect 1830 894 1882 960
rect 2034 894 2086 960
rect 2238 894 2290 960
rect 2442 894 2494 960
rect 2658 909 2710 960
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
rect 449 882 462 894
rect 494 882 507 894
rect 449 842 458 882
rect 498 842 507 882
rect 588 862 598 894
rect 630 862 640 894
rect 449 830 507 842
rect 900 814 910 894
rect 897 802 910 814
rect 942 814 952 894
rect 942 802 955 814
rect 897 762 906 802
rect 946 762 955 802
rect 1002 772 1012 894
rect 1044 772 1054 894
rect 1104 814 1114 894
rect 1101 802 1114 814
rect 1146 814 1156 894
rect 1206 874 1216 894
rect 1203 862 1216 874
rect 1248 874 1258 894
rect 1308 874 1318 894
rect 1248 862 1261 874
rect 1203 822 1212 862
rect 1252 822 1261 862
rect 1146 802 1159 814
rect 1203 810 1261 822
rect 1305 862 1318 874
rect 1350 874 1360 894
rect 1350 862 1363 874
rect 1305 822 1314 862
rect 1354 822 1363 862
rect 1524 844 1534 894
rect 1305 810 1363 822
rect 1521 832 1534 844
rect 1566 844 1576 894
rect 1566 832 1579 844
rect 897 750 955 762
rect 1101 762 1110 802
rect 1150 762 1159 802
rect 1521 792 1530 832
rect 1570 792 1579 832
rect 1626 802 1636 894
rect 1668 802 1678 894
rect 1728 804 1738 894
rect 1521 780 1579 792
rect 1725 792 1738 804
rect 1770 804 1780 894
rect 1770 792 1783 804
rect 1101 750 1159 762
rect 1725 752 1734 792
rect 1774 752 1783 792
rect 1830 762 1840 894
rect 1872 762 1882 894
rect 1932 804 1942 894
rect 1929 792 1942 804
rect 1974 804 1984 894
rect 1974 792 1987 804
rect 1725 740 1783 752
rect 1929 752 1938 792
rect 1978 752 1987 792
rect 2034 762 2044 894
rect 2076 762 2086 894
rect 2136 804 2146 894
rect 2133 792 2146 804
rect 2178 804 2188 894
rect 2178 792 2191 804
rect 1929 740 1987 752
rect 2133 752 2142 792
rect 2182 752 2191 792
rect 2238 762 2248 894
rect 2280 762 2290 894
rect 2340 804 2350 894
rect 2337 792 2350 804
rect 2382 804 2392 894
rect 2382 792 2395 804
rect 2133 740 2191 752
rect 2337 752 2346 792
rect 2386 752 2395 792
rect 2442 762 2452 894
rect 2484 762 2494 894
rect 2541 897 2554 909
rect 2586 897 2599 909
rect 2541 857 2550 897
rect 2590 857 2599 897
rect 2658 877 2668 909
rect 2700 877 2710 909
rect 2541 845 2599 857
rect 2337 740 2395 752
rect 1305 608 2446 609
rect 1305 568 1314 608
rect 1354 568 1428 608
rect 1468 604 2446 608
rect 1468 572 2197 604
rect 2229 572 2299 604
rect 2331 572 2401 604
rect 2433 572 2446 604
rect 1468 568 2446 572
rect 1305 567 2446 568
rect 897 524 1630 525
rect 897 484 906 524
rect 946 484 1110 524
rect 1150 484 1212 524
rect 1252 484 1314 524
rect 1354 520 1630 524
rect 1354 488 1585 520
rect 1617 488 1630 520
rect 1354 484 1630 488
rect 897 483 1630 484
rect 1725 524 1987 525
rect 1725 484 1734 524
rect 1774 484 1938 524
rect 1978 484 1987 524
rect 1725 483 1987 484
rect 335 440 575 441
rect 335 400 344 440
rect 390 436 575 440
rect 390 404 530 436
rect 562 404 575 436
rect 390 400 575 404
rect 335 399 575 400
rect 795 440 1261 441
rect 795 400 804 440
rect 844 400 1008 440
rect 1048 400 1212 440
rect 1252 400 1261 440
rect 795 399 1261 400
rect 1362 440 2770 441
rect 1362 436 2550 440
rect 1362 404 1375 436
rect 1407 404 2550 436
rect 1362 400 2550 404
rect 2590 436 2770 440
rect 2590 404 2725 436
rect 2757 404 2770 436
rect 2590 400 2770 404
rect 1362 399 2770 400
rect 119 352 1210 357
rect 119 320 132 352
rect 176 320 1063 352
rect 1095 320 1165 352
rect 1197 320 1210 352
rect 119 315 1210 320
rect 1521 356 2038 357
rect 1521 316 1530 356
rect 1570 352 2038 356
rect 1570 320 1789 352
rect 1821 320 1891 352
rect 1923 320 1993 352
rect 2025 320 2038 352
rect 1570 316 2038 320
rect 1521 315 2038 316
rect 2133 356 2395 357
rect 2133 316 2142 356
rect 2182 316 2346 356
rect 2386 316 2395 356
rect 2133 315 2395 316
rect 2541 356 2656 357
rect 2541 316 2550 356
rect 2590 352 2656 356
rect 2590 320 2611 352
rect 2643 320 2656 352
rect 2590 316 2656 320
rect 2541 315 2656 316
rect 45 272 325 273
rect 45 232 54 272
rect 112 268 325 272
rect 112 236 280 268
rect 312 236 325 268
rect 112 232 325 236
rect 45 231 325 232
rect 443 272 1006 273
rect 443 232 452 272
rect 498 268 1006 272
rect 498 236 757 268
rect 789 236 859 268
rect 891 236 961 268
rect 993 236 1006 268
rect 498 232 1006 236
rect 443 231 1006 232
rect 1254 272 2827 273
rect 1254 268 2778 272
rect 1254 236 1267 268
rect 1299 236 2778 268
rect 1254 232 2778 236
rect 2818 232 2827 272
rect 1254 231 2827 232
rect 45 144 103 156
rect 45 104 54 144
rect 94 104 103 144
rect 341 144 399 156
rect 45 92 58 104
rect 90 92 103 104
rect 196 92 206 124
rect 238 92 248 124
rect 341 104 350 144
rect 390 104 399 144
rect 341 92 354 104
rect 386 92 399 104
rect 443 144 501 156
rect 443 104 452 144
rect 492 104 501 144
rect 795 150 853 162
rect 443 92 456 104
rect 488 92 501 104
rect 594 92 604 124
rect 636 92 646 124
rect 196 48 248 92
rect 594 48 646 92
rect 696 92 706 140
rect 738 92 748 140
rect 795 110 804 150
rect 844 110 853 150
rect 999 150 1057 162
rect 795 98 808 110
rect 798 92 808 98
rect 840 98 853 110
rect 840 92 850 98
rect 900 92 910 140
rect 942 92 952 140
rect 999 110 1008 150
rect 1048 110 1057 150
rect 999 98 1012 110
rect 1002 92 1012 98
rect 1044 98 1057 110
rect 1101 150 1159 162
rect 1101 110 1110 150
rect 1150 110 1159 150
rect 1101 98 1114 110
rect 1044 92 1054 98
rect 1104 92 1114 98
rect 1146 98 1159 110
rect 1203 150 1261 162
rect 1203 110 1212 150
rect 1252 110 1261 150
rect 1203 98 1216 110
rect 1146 92 1156 98
rect 1206 92 1216 98
rect 1248 98 1261 110
rect 1305 144 1363 156
rect 1305 104 1314 144
rect 1354 104 1363 144
rect 1248 92 1258 98
rect 1305 92 1318 104
rect 1350 92 1363 104
rect 1419 144 1477 156
rect 1419 104 1428 144
rect 1468 104 1477 144
rect 1419 92 1432 104
rect 1464 92 1477 104
rect 1521 144 1579 156
rect 1521 104 1530 144
rect 1570 104 1579 144
rect 1725 154 1783 166
rect 1521 92 1534 104
rect 1566 92 1579 104
rect 1626 92 1636 124
rect 1668 92 1678 124
rect 1725 114 1734 154
rect 1774 114 1783 154
rect 1929 154 1987 166
rect 1725 102 1738 114
rect 1728 92 1738 102
rect 1770 102 1783 114
rect 1770 92 1780 102
rect 1830 92 1840 144
rect 1872 92 1882 144
rect 1929 114 1938 154
rect 1978 114 1987 154
rect 2133 154 2191 166
rect 1929 102 1942 114
rect 1932 92 1942 102
rect 1974 102 1987 114
rect 1974 92 1984 102
rect 2034 92 2044 144
rect 2076 92 2086 144
rect 2133 114 2142 154
rect 2182 114 2191 154
rect 2337 154 2395 166
rect 2133 102 2146 114
rect 2136 92 2146 102
rect 2178 102 2191 114
rect 2178 92 2188 102
rect 2238 92 2248 144
rect 2280 92 2290 144
rect 2337 114 2346 154
rect 2386 114 2395 154
rect 2541 144 2599 156
rect 2337 102 2350 114
rect 2340 92 2350 102
rect 2382 102 2395 114
rect 2382 92 2392 102
rect 2442 92 2452 144
rect 2484 92 2494 144
rect 2541 104 2550 144
rect 2590 104 2599 144
rect 2769 144 2827 156
rect 2541 92 2554 104
rect 2586 92 2599 104
rect 2658 92 2668 124
rect 2700 92 2710 124
rect 2769 104 2778 144
rect 2818 104 2827 144
rect 2769 92 2782 104
rect 2814 92 2827 104
rect 696 48 748 92
rect 900 48 952 92
rect 1626 48 1678 92
rect 1830 48 1882 92
rect 2034 48 2086 92
rect 2238 48 2290 92
rect 2442 48 2494 92
rect 2658 48 2710 92
rect 0 -48 2880 48
<< via1 >>
rect 72 862 76 882
rect 76 862 108 882
rect 108 862 112 882
rect 72 842 112 862
rect 344 862 348 882
rect 348 862 380 882
rect 380 862 384 882
rect 344 842 384 862
rect 458 862 462 882
rect 462 862 494 882
rect 494 862 498 882
rect 458 842 498 862
rect 906 772 910 802
rect 910 772 942 802
rect 942 772 946 802
rect 906 762 946 772
rect 1212 832 1216 862
rect 1216 832 1248 862
rect 1248 832 1252 862
rect 1212 822 1252 832
rect 1314 832 1318 862
rect 1318 832 1350 862
rect 1350 832 1354 862
rect 1314 822 1354 832
rect 1110 772 1114 802
rect 1114 772 1146 802
rect 1146 772 1150 802
rect 1110 762 1150 772
rect 1530 802 1534 832
rect 1534 802 1566 832
rect 1566 802 1570 832
rect 1530 792 1570 802
rect 1734 762 1738 792
rect 1738 762 1770 792
rect 1770 762 1774 792
rect 1734 752 1774 762
rect 1938 762 1942 792
rect 1942 762 1974 792
rect 1974 762 1978 792
rect 1938 752 1978 762
rect 2142 762 2146 792
rect 2146 762 2178 792
rect 2178 762 2182 792
rect 2142 752 2182 762
rect 2346 762 2350 792
rect 2350 762 2382 792
rect 2382 762 2386 792
rect 2346 752 2386 762
rect 2550 877 2554 897
rect 2554 877 2586 897
rect 2586 877 2590 897
rect 2550 857 2590 877
rect 1314 568 1354 608
rect 1428 568 1468 608
rect 906 484 946 524
rect 1110 484 1150 524
rect 1212 484 1252 524
rect 1314 484 1354 524
rect 1734 484 1774 524
rect 1938 484 1978 524
rect 344 400 390 440
rect 804 400 844 440
rect 1008 400 1048 440
rect 1212 400 1252 440
rect 2550 400 2590 440
rect 1530 316 1570 356
rect 2142 316 2182 356
rect 2346 316 2386 356
rect 2550 316 2590 356
rect 54 232 112 272
rect 452 232 498 272
rect 2778 232 2818 272
rect 54 124 94 144
rect 54 104 58 124
rect 58 104 90 124
rect 90 104 94 124
rect 350 124 390 144
rect 350 104 354 124
rect 354 104 386 124
rect 386 104 390 124
rect 452 124 492 144
rect 452 104 456 124
rect 456 104 488 124
rect 488 104 492 124
rect 804 140 844 150
rect 804 110 808 140
rect 808 110 840 140
rect 840 110 844 140
rect 1008 140 1048 150
rect 1008 110 1012 140
rect 1012 110 1044 140
rect 1044 110 1048 140
rect 1110 140 1150 150
rect 1110 110 1114 140
rect 1114 110 1146 140
rect 1146 110 1150 140
rect 1212 140 1252 150
rect 1212 110 1216 140
rect 1216 110 1248 140
rect 1248 110 1252 140
rect 1314 124 1354 144
rect 1314 104 1318 124
rect 1318 104 1350 124
rect 1350 104 1354 124
rect 1428 124 1468 144
rect 1428 104 1432 124
rect 1432 104 1464 124
rect 1464 104 1468 124
rect 1530 124 1570 144
rect 1530 104 1534 124
rect 1534 104 1566 124
rect 1566 104 1570 124
rect 1734 144 1774 154
rect 1734 114 1738 144
rect 1738 114 1770 144
rect 1770 114 1774 144
rect 1938 144 1978 154
rect 1938 114 1942 144
rect 1942 114 1974 144
rect 1974 114 1978 144
rect 2142 144 2182 154
rect 2142 114 2146 144
rect 2146 114 2178 144
rect 2178 114 2182 144
rect 2346 144 2386 154
rect 2346 114 2350 144
rect 2350 114 2382 144
rect 2382 114 2386 144
rect 2550 124 2590 144
rect 2550 104 2554 124
rect 2554 104 2586 124
rect 2586 104 2590 124
rect 2778 124 2818 144
rect 2778 104 2782 124
rect 2782 104 2814 124
rect 2814 104 2818 124
<< metal2 >>
rect 63 842 72 882
rect 112 842 121 882
rect 335 842 344 882
rect 384 842 393 882
rect 449 842 458 882
rect 498 842 507 882
rect 72 272 112 842
rect 344 440 384 842
rect 335 400 344 440
rect 390 400 399 440
rect 45 232 54 272
rect 112 232 121 272
rect 54 144 94 232
rect 350 144 390 400
rect 458 272 498 842
rect 1203 822 1212 862
rect 1252 822 1261 862
rect 1305 822 1314 862
rect 1354 822 1363 862
rect 2541 857 2550 897
rect 2590 857 2599 897
rect 897 762 906 802
rect 946 762 955 802
rect 1101 762 1110 802
rect 1150 762 1159 802
rect 906 524 946 762
rect 1110 524 1150 762
rect 1212 524 1252 822
rect 1314 608 1354 822
rect 1521 792 1530 832
rect 1570 792 1579 832
rect 1305 568 1314 608
rect 1354 568 1363 608
rect 1419 568 1428 608
rect 1468 568 1477 608
rect 897 484 906 524
rect 946 484 955 524
rect 1101 484 1110 524
rect 1150 484 1159 524
rect 1203 484 1212 524
rect 1252 484 1261 524
rect 1305 484 1314 524
rect 1354 484 1363 524
rect 795 400 804 440
rect 844 400 853 440
rect 999 400 1008 440
rect 1048 400 1057 440
rect 443 232 452 272
rect 498 232 507 272
rect 452 144 492 232
rect 804 150 844 400
rect 1008 150 1048 400
rect 1110 150 1150 484
rect 1203 400 1212 440
rect 1252 400 1261 440
rect 1212 150 1252 400
rect 45 104 54 144
rect 94 104 103 144
rect 341 104 350 144
rect 390 104 399 144
rect 443 104 452 144
rect 492 104 501 144
rect 795 110 804 150
rect 844 110 853 150
rect 999 110 1008 150
rect 1048 110 1057 150
rect 1101 110 1110 150
rect 1150 110 1159 150
rect 1203 110 1212 150
rect 1252 110 1261 150
rect 1314 144 1354 484
rect 1428 144 1468 568
rect 1530 356 1570 792
rect 1725 752 1734 792
rect 1774 752 1783 792
rect 1929 752 1938 792
rect 1978 752 1987 792
rect 2133 752 2142 792
rect 2182 752 2191 792
rect 2337 752 2346 792
rect 2386 752 2395 792
rect 1734 524 1774 752
rect 1938 524 1978 752
rect 1725 484 1734 524
rect 1774 484 1783 524
rect 1929 484 1938 524
rect 1978 484 1987 524
rect 1521 316 1530 356
rect 1570 316 1579 356
rect 1530 144 1570 316
rect 1734 154 1774 484
rect 1938 154 1978 484
rect 2142 356 2182 752
rect 2346 356 2386 752
rect 2550 440 2590 857
rect 2541 400 2550 440
rect 2590 400 2599 440
rect 2133 316 2142 356
rect 2182 316 2191 356
rect 2337 316 2346 356
rect 2386 316 2395 356
rect 2541 316 2550 356
rect 2590 316 2599 356
rect 2142 154 2182 316
rect 2346 154 2386 316
rect 1305 104 1314 144
rect 1354 104 1363 144
rect 1419 104 1428 144
rect 1468 104 1477 144
rect 1521 104 1530 144
rect 1570 104 1579 144
rect 1725 114 1734 154
rect 1774 114 1783 154
rect 1929 114 1938 154
rect 1978 114 1987 154
rect 2133 114 2142 154
rect 2182 114 2191 154
rect 2337 114 2346 154
rect 2386 114 2395 154
rect 2550 144 2590 316
rect 2769 232 2778 272
rect 2818 232 2827 272
rect 2778 144 2818 232
rect 2541 104 2550 144
rect 2590 104 2599 144
rect 2769 104 2778 144
rect 2818 104 2827 144
<< labels >>
rlabel metal1 192 336 192 336 0 CK
port 1 nsew clock input
rlabel metal1 2208 336 2208 336 0 CPR
port 2 nsew signal output
rlabel metal1 1824 504 1824 504 0 CPFN
port 3 nsew signal output
rlabel metal1 1440 1008 1440 1008 0 VDD
port 4 nsew power bidirectional
rlabel metal1 1440 0 1440 0 0 VSS
port 5 nsew ground bidirectional
rlabel via1 926 504 926 504 0 WN
rlabel via1 1550 336 1550 336 0 WP
rlabel via1 1334 588 1334 588 0 WD
rlabel via1 472 252 472 252 0 CK3N
<< properties >>
string FIXED_BBOX 0 0 2880 1008
string LEFclass CORE
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 504 2880 960
<< end >>
