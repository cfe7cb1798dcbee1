magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -2200 -2200 4792 3208
<< nwell >>
rect 0 504 2592 1056
<< nmos >>
rect 130 78 156 172
rect 232 78 258 172
rect 442 93 468 123
rect 556 93 582 123
rect 670 93 696 123
rect 880 78 906 138
rect 982 78 1008 138
rect 1186 78 1212 138
rect 1288 78 1314 138
rect 1600 78 1626 172
rect 1702 78 1728 172
rect 1804 78 1830 172
rect 2014 93 2074 123
rect 2162 93 2222 123
rect 2412 93 2472 123
<< pmos >>
rect 130 784 156 908
rect 232 784 258 908
rect 334 784 360 908
rect 652 878 678 908
rect 766 878 792 908
rect 880 878 906 908
rect 1090 788 1116 908
rect 1294 788 1320 908
rect 1396 788 1422 908
rect 1600 814 1626 908
rect 1702 814 1728 908
rect 1804 814 1830 908
rect 2008 848 2068 908
rect 2144 848 2204 908
rect 2382 848 2442 908
<< ndiff >>
rect 62 158 130 172
rect 62 92 76 158
rect 108 92 130 158
rect 62 78 130 92
rect 156 158 232 172
rect 156 92 178 158
rect 210 92 232 158
rect 156 78 232 92
rect 258 158 326 172
rect 258 92 280 158
rect 312 92 326 158
rect 258 78 326 92
rect 368 124 428 138
rect 368 92 382 124
rect 414 123 428 124
rect 482 124 542 138
rect 482 123 496 124
rect 414 93 442 123
rect 468 93 496 123
rect 414 92 428 93
rect 368 78 428 92
rect 482 92 496 93
rect 528 123 542 124
rect 596 124 656 138
rect 596 123 610 124
rect 528 93 556 123
rect 582 93 610 123
rect 528 92 542 93
rect 482 78 542 92
rect 596 92 610 93
rect 642 123 656 124
rect 1532 158 1600 172
rect 710 124 770 138
rect 710 123 724 124
rect 642 93 670 123
rect 696 93 724 123
rect 642 92 656 93
rect 596 78 656 92
rect 710 92 724 93
rect 756 92 770 124
rect 710 78 770 92
rect 812 124 880 138
rect 812 92 826 124
rect 858 92 880 124
rect 812 78 880 92
rect 906 124 982 138
rect 906 92 928 124
rect 960 92 982 124
rect 906 78 982 92
rect 1008 124 1076 138
rect 1008 92 1030 124
rect 1062 92 1076 124
rect 1008 78 1076 92
rect 1118 124 1186 138
rect 1118 92 1132 124
rect 1164 92 1186 124
rect 1118 78 1186 92
rect 1212 124 1288 138
rect 1212 92 1234 124
rect 1266 92 1288 124
rect 1212 78 1288 92
rect 1314 124 1382 138
rect 1314 92 1336 124
rect 1368 92 1382 124
rect 1314 78 1382 92
rect 1532 92 1546 158
rect 1578 92 1600 158
rect 1532 78 1600 92
rect 1626 158 1702 172
rect 1626 92 1648 158
rect 1680 92 1702 158
rect 1626 78 1702 92
rect 1728 158 1804 172
rect 1728 92 1750 158
rect 1782 92 1804 158
rect 1728 78 1804 92
rect 1830 158 1898 172
rect 1830 92 1852 158
rect 1884 92 1898 158
rect 1830 78 1898 92
rect 1940 124 2000 138
rect 1940 92 1954 124
rect 1986 123 2000 124
rect 2088 124 2148 138
rect 2088 123 2102 124
rect 1986 93 2014 123
rect 2074 93 2102 123
rect 1986 92 2000 93
rect 1940 78 2000 92
rect 2088 92 2102 93
rect 2134 123 2148 124
rect 2236 124 2296 138
rect 2236 123 2250 124
rect 2134 93 2162 123
rect 2222 93 2250 123
rect 2134 92 2148 93
rect 2088 78 2148 92
rect 2236 92 2250 93
rect 2282 92 2296 124
rect 2236 78 2296 92
rect 2338 124 2398 138
rect 2338 92 2352 124
rect 2384 123 2398 124
rect 2486 124 2546 138
rect 2486 123 2500 124
rect 2384 93 2412 123
rect 2472 93 2500 123
rect 2384 92 2398 93
rect 2338 78 2398 92
rect 2486 92 2500 93
rect 2532 92 2546 124
rect 2486 78 2546 92
<< pdiff >>
rect 578 909 638 923
rect 62 894 130 908
rect 62 798 76 894
rect 108 798 130 894
rect 62 784 130 798
rect 156 894 232 908
rect 156 798 178 894
rect 210 798 232 894
rect 156 784 232 798
rect 258 894 334 908
rect 258 798 280 894
rect 312 798 334 894
rect 258 784 334 798
rect 360 894 428 908
rect 360 798 382 894
rect 414 798 428 894
rect 578 877 592 909
rect 624 908 638 909
rect 692 909 752 923
rect 692 908 706 909
rect 624 878 652 908
rect 678 878 706 908
rect 624 877 638 878
rect 578 863 638 877
rect 360 784 428 798
rect 692 877 706 878
rect 738 908 752 909
rect 806 909 866 923
rect 806 908 820 909
rect 738 878 766 908
rect 792 878 820 908
rect 738 877 752 878
rect 692 863 752 877
rect 806 877 820 878
rect 852 908 866 909
rect 920 909 980 923
rect 920 908 934 909
rect 852 878 880 908
rect 906 878 934 908
rect 852 877 866 878
rect 806 863 866 877
rect 920 877 934 878
rect 966 877 980 909
rect 920 863 980 877
rect 1022 894 1090 908
rect 1022 802 1036 894
rect 1068 802 1090 894
rect 1022 788 1090 802
rect 1116 894 1184 908
rect 1116 802 1138 894
rect 1170 802 1184 894
rect 1116 788 1184 802
rect 1226 894 1294 908
rect 1226 802 1240 894
rect 1272 802 1294 894
rect 1226 788 1294 802
rect 1320 894 1396 908
rect 1320 802 1342 894
rect 1374 802 1396 894
rect 1320 788 1396 802
rect 1422 894 1490 908
rect 1422 802 1444 894
rect 1476 802 1490 894
rect 1532 894 1600 908
rect 1532 828 1546 894
rect 1578 828 1600 894
rect 1532 814 1600 828
rect 1626 894 1702 908
rect 1626 828 1648 894
rect 1680 828 1702 894
rect 1626 814 1702 828
rect 1728 894 1804 908
rect 1728 828 1750 894
rect 1782 828 1804 894
rect 1728 814 1804 828
rect 1830 894 1898 908
rect 1830 828 1852 894
rect 1884 828 1898 894
rect 1940 894 2008 908
rect 1940 862 1954 894
rect 1986 862 2008 894
rect 1940 848 2008 862
rect 2068 894 2144 908
rect 2068 862 2090 894
rect 2122 862 2144 894
rect 2068 848 2144 862
rect 2204 894 2272 908
rect 2204 862 2226 894
rect 2258 862 2272 894
rect 2204 848 2272 862
rect 2314 894 2382 908
rect 2314 862 2328 894
rect 2360 862 2382 894
rect 2314 848 2382 862
rect 2442 894 2510 908
rect 2442 862 2464 894
rect 2496 862 2510 894
rect 2442 848 2510 862
rect 1830 814 1898 828
rect 1422 788 1490 802
<< ndiffc >>
rect 76 92 108 158
rect 178 92 210 158
rect 280 92 312 158
rect 382 92 414 124
rect 496 92 528 124
rect 610 92 642 124
rect 724 92 756 124
rect 826 92 858 124
rect 928 92 960 124
rect 1030 92 1062 124
rect 1132 92 1164 124
rect 1234 92 1266 124
rect 1336 92 1368 124
rect 1546 92 1578 158
rect 1648 92 1680 158
rect 1750 92 1782 158
rect 1852 92 1884 158
rect 1954 92 1986 124
rect 2102 92 2134 124
rect 2250 92 2282 124
rect 2352 92 2384 124
rect 2500 92 2532 124
<< pdiffc >>
rect 76 798 108 894
rect 178 798 210 894
rect 280 798 312 894
rect 382 798 414 894
rect 592 877 624 909
rect 706 877 738 909
rect 820 877 852 909
rect 934 877 966 909
rect 1036 802 1068 894
rect 1138 802 1170 894
rect 1240 802 1272 894
rect 1342 802 1374 894
rect 1444 802 1476 894
rect 1546 828 1578 894
rect 1648 828 1680 894
rect 1750 828 1782 894
rect 1852 828 1884 894
rect 1954 862 1986 894
rect 2090 862 2122 894
rect 2226 862 2258 894
rect 2328 862 2360 894
rect 2464 862 2496 894
<< poly >>
rect 130 908 156 944
rect 232 908 258 944
rect 334 908 360 944
rect 652 908 678 944
rect 130 702 156 784
rect 232 702 258 784
rect 334 702 360 784
rect 652 702 678 878
rect 766 908 792 944
rect 113 688 173 702
rect 113 656 127 688
rect 159 656 173 688
rect 113 642 173 656
rect 215 688 275 702
rect 215 656 229 688
rect 261 656 275 688
rect 215 642 275 656
rect 317 688 377 702
rect 317 656 331 688
rect 363 656 377 688
rect 317 642 377 656
rect 425 688 485 702
rect 425 656 439 688
rect 471 656 485 688
rect 425 642 485 656
rect 635 688 695 702
rect 635 656 649 688
rect 681 656 695 688
rect 635 642 695 656
rect 130 172 156 642
rect 232 172 258 642
rect 442 123 468 642
rect 766 366 792 878
rect 880 908 906 944
rect 880 366 906 878
rect 1090 908 1116 944
rect 1294 908 1320 944
rect 1396 908 1422 944
rect 1600 908 1626 944
rect 1702 908 1728 944
rect 1804 908 1830 944
rect 2008 908 2068 944
rect 2144 908 2204 944
rect 2382 908 2442 944
rect 539 352 599 366
rect 539 320 553 352
rect 585 320 599 352
rect 539 306 599 320
rect 749 352 809 366
rect 749 320 763 352
rect 795 320 809 352
rect 749 306 809 320
rect 863 352 923 366
rect 863 320 877 352
rect 909 320 923 352
rect 863 306 923 320
rect 965 352 1025 366
rect 965 320 979 352
rect 1011 320 1025 352
rect 965 306 1025 320
rect 130 42 156 78
rect 232 42 258 78
rect 442 57 468 93
rect 556 123 582 306
rect 653 268 713 282
rect 653 236 667 268
rect 699 236 713 268
rect 653 222 713 236
rect 556 57 582 93
rect 670 123 696 222
rect 880 138 906 306
rect 982 138 1008 306
rect 1090 282 1116 788
rect 1294 450 1320 788
rect 1396 450 1422 788
rect 1600 534 1626 814
rect 1702 618 1728 814
rect 1685 604 1745 618
rect 1685 572 1699 604
rect 1731 572 1745 604
rect 1685 558 1745 572
rect 1583 520 1643 534
rect 1583 488 1597 520
rect 1629 488 1643 520
rect 1583 474 1643 488
rect 1169 436 1229 450
rect 1169 404 1183 436
rect 1215 404 1229 436
rect 1169 390 1229 404
rect 1271 436 1337 450
rect 1271 404 1285 436
rect 1323 404 1337 436
rect 1271 390 1337 404
rect 1379 436 1439 450
rect 1379 404 1393 436
rect 1425 404 1439 436
rect 1379 390 1439 404
rect 1073 268 1133 282
rect 1073 236 1087 268
rect 1119 236 1133 268
rect 1073 222 1133 236
rect 1186 138 1212 390
rect 1288 138 1314 390
rect 1600 172 1626 474
rect 1702 172 1728 558
rect 1804 282 1830 814
rect 2008 282 2068 848
rect 2144 366 2204 848
rect 2382 534 2442 848
rect 2382 520 2472 534
rect 2382 488 2396 520
rect 2458 488 2472 520
rect 2382 474 2472 488
rect 2144 352 2222 366
rect 2144 320 2158 352
rect 2208 320 2222 352
rect 2144 306 2222 320
rect 1787 268 1847 282
rect 1787 236 1801 268
rect 1833 236 1847 268
rect 1787 222 1847 236
rect 2008 268 2074 282
rect 2008 236 2022 268
rect 2060 236 2074 268
rect 2008 222 2074 236
rect 1804 172 1830 222
rect 670 57 696 93
rect 2014 123 2074 222
rect 880 42 906 78
rect 982 42 1008 78
rect 1186 42 1212 78
rect 1288 42 1314 78
rect 1600 42 1626 78
rect 1702 42 1728 78
rect 1804 42 1830 78
rect 2014 57 2074 93
rect 2162 123 2222 306
rect 2162 57 2222 93
rect 2412 123 2472 474
rect 2412 57 2472 93
<< polycont >>
rect 127 656 159 688
rect 229 656 261 688
rect 331 656 363 688
rect 439 656 471 688
rect 649 656 681 688
rect 553 320 585 352
rect 763 320 795 352
rect 877 320 909 352
rect 979 320 1011 352
rect 667 236 699 268
rect 1699 572 1731 604
rect 1597 488 1629 520
rect 1183 404 1215 436
rect 1285 404 1323 436
rect 1393 404 1425 436
rect 1087 236 1119 268
rect 2396 488 2458 520
rect 2158 320 2208 352
rect 1801 236 1833 268
rect 2022 236 2060 268
<< metal1 >>
rect 0 960 2592 1056
rect 168 894 220 960
rect 372 894 424 960
rect 696 909 748 960
rect 66 840 76 894
rect 63 828 76 840
rect 108 840 118 894
rect 108 828 121 840
rect 63 788 72 828
rect 112 788 121 828
rect 168 798 178 894
rect 210 798 220 894
rect 270 840 280 894
rect 267 828 280 840
rect 312 840 322 894
rect 312 828 325 840
rect 63 776 121 788
rect 267 788 276 828
rect 316 788 325 828
rect 372 798 382 894
rect 414 798 424 894
rect 579 897 592 909
rect 624 897 637 909
rect 579 857 588 897
rect 628 857 637 897
rect 696 877 706 909
rect 738 877 748 909
rect 807 877 820 909
rect 852 877 865 909
rect 579 845 637 857
rect 807 845 865 877
rect 921 897 934 909
rect 966 897 979 909
rect 921 857 930 897
rect 970 857 979 897
rect 1332 894 1384 960
rect 1536 894 1588 960
rect 1740 894 1792 960
rect 2080 894 2132 960
rect 2454 894 2506 960
rect 921 845 979 857
rect 1026 844 1036 894
rect 1023 832 1036 844
rect 1068 844 1078 894
rect 1128 844 1138 894
rect 1068 832 1081 844
rect 267 776 325 788
rect 1023 792 1032 832
rect 1072 792 1081 832
rect 1023 780 1081 792
rect 1125 832 1138 844
rect 1170 844 1180 894
rect 1230 844 1240 894
rect 1170 832 1183 844
rect 1125 792 1134 832
rect 1174 792 1183 832
rect 1125 780 1183 792
rect 1227 832 1240 844
rect 1272 844 1282 894
rect 1272 832 1285 844
rect 1227 792 1236 832
rect 1276 792 1285 832
rect 1332 802 1342 894
rect 1374 802 1384 894
rect 1434 844 1444 894
rect 1431 832 1444 844
rect 1476 844 1486 894
rect 1476 832 1489 844
rect 1227 780 1285 792
rect 1431 792 1440 832
rect 1480 792 1489 832
rect 1536 828 1546 894
rect 1578 828 1588 894
rect 1638 870 1648 894
rect 1635 858 1648 870
rect 1680 870 1690 894
rect 1680 858 1693 870
rect 1635 818 1644 858
rect 1684 818 1693 858
rect 1740 828 1750 894
rect 1782 828 1792 894
rect 1842 870 1852 894
rect 1839 858 1852 870
rect 1884 870 1894 894
rect 1941 882 1954 894
rect 1986 882 1999 894
rect 1884 858 1897 870
rect 1635 806 1693 818
rect 1839 818 1848 858
rect 1888 818 1897 858
rect 1941 842 1950 882
rect 1990 842 1999 882
rect 2080 862 2090 894
rect 2122 862 2132 894
rect 2213 882 2226 894
rect 2258 882 2271 894
rect 1941 830 1999 842
rect 2213 842 2222 882
rect 2262 842 2271 882
rect 2213 830 2271 842
rect 2315 882 2328 894
rect 2360 882 2373 894
rect 2315 842 2324 882
rect 2364 842 2373 882
rect 2454 862 2464 894
rect 2496 862 2506 894
rect 2315 830 2373 842
rect 1839 806 1897 818
rect 1431 780 1489 792
rect 114 692 1081 693
rect 114 688 720 692
rect 114 656 127 688
rect 159 656 229 688
rect 261 656 331 688
rect 363 656 439 688
rect 471 656 649 688
rect 681 656 720 688
rect 114 652 720 656
rect 760 652 924 692
rect 970 652 1032 692
rect 1072 652 1081 692
rect 114 651 1081 652
rect 1686 608 1999 609
rect 1686 604 1950 608
rect 1686 572 1699 604
rect 1731 572 1950 604
rect 1686 568 1950 572
rect 1990 568 1999 608
rect 1686 567 1999 568
rect 813 524 1489 525
rect 813 484 822 524
rect 862 484 1026 524
rect 1066 484 1134 524
rect 1174 484 1236 524
rect 1276 484 1440 524
rect 1480 484 1489 524
rect 813 483 1489 484
rect 1584 520 2471 525
rect 1584 488 1597 520
rect 1629 488 2396 520
rect 2458 488 2471 520
rect 1584 483 2471 488
rect 1170 436 2141 441
rect 1170 404 1183 436
rect 1215 404 1285 436
rect 1323 404 1393 436
rect 1425 404 2141 436
rect 1170 399 2141 404
rect 369 356 808 357
rect 369 316 378 356
rect 418 352 588 356
rect 418 320 553 352
rect 585 320 588 352
rect 418 316 588 320
rect 628 352 808 356
rect 628 320 763 352
rect 795 320 808 352
rect 628 316 808 320
rect 369 315 808 316
rect 864 356 1897 357
rect 864 352 1848 356
rect 864 320 877 352
rect 909 320 979 352
rect 1011 320 1848 352
rect 864 316 1848 320
rect 1888 316 1897 356
rect 864 315 1897 316
rect 2145 356 2397 357
rect 2145 352 2324 356
rect 2145 320 2158 352
rect 2208 320 2324 352
rect 2145 316 2324 320
rect 2388 316 2397 356
rect 2145 315 2397 316
rect 63 272 325 273
rect 63 232 72 272
rect 112 232 276 272
rect 316 232 325 272
rect 63 231 325 232
rect 654 272 1846 273
rect 654 268 1542 272
rect 654 236 667 268
rect 699 236 1087 268
rect 1119 236 1542 268
rect 654 232 1542 236
rect 1582 232 1644 272
rect 1684 268 1846 272
rect 1684 236 1801 268
rect 1833 236 1846 268
rect 1684 232 1846 236
rect 654 231 1846 232
rect 2009 272 2295 273
rect 2009 268 2222 272
rect 2009 236 2022 268
rect 2060 236 2222 268
rect 2009 232 2222 236
rect 2286 232 2295 272
rect 2009 231 2295 232
rect 63 168 121 180
rect 63 128 72 168
rect 112 128 121 168
rect 267 168 325 180
rect 63 116 76 128
rect 66 92 76 116
rect 108 116 121 128
rect 108 92 118 116
rect 168 92 178 158
rect 210 92 220 158
rect 267 128 276 168
rect 316 128 325 168
rect 1533 168 1591 180
rect 267 116 280 128
rect 270 92 280 116
rect 312 116 325 128
rect 369 144 427 156
rect 312 92 322 116
rect 369 104 378 144
rect 418 104 427 144
rect 597 124 655 156
rect 369 92 382 104
rect 414 92 427 104
rect 486 92 496 124
rect 528 92 538 124
rect 597 92 610 124
rect 642 92 655 124
rect 711 144 769 156
rect 711 104 720 144
rect 760 104 769 144
rect 711 92 724 104
rect 756 92 769 104
rect 813 144 871 156
rect 813 104 822 144
rect 862 104 871 144
rect 813 92 826 104
rect 858 92 871 104
rect 915 144 973 156
rect 915 104 924 144
rect 964 104 973 144
rect 915 92 928 104
rect 960 92 973 104
rect 1017 144 1075 156
rect 1017 104 1026 144
rect 1066 104 1075 144
rect 1221 144 1279 156
rect 1017 92 1030 104
rect 1062 92 1075 104
rect 1122 92 1132 124
rect 1164 92 1174 124
rect 1221 104 1230 144
rect 1270 104 1279 144
rect 1533 128 1542 168
rect 1582 128 1591 168
rect 1221 92 1234 104
rect 1266 92 1279 104
rect 1326 92 1336 124
rect 1368 92 1378 124
rect 1533 116 1546 128
rect 1536 92 1546 116
rect 1578 116 1591 128
rect 1635 158 1693 180
rect 1839 168 1897 180
rect 1635 116 1648 158
rect 1578 92 1588 116
rect 1638 92 1648 116
rect 1680 116 1693 158
rect 1680 92 1690 116
rect 1740 92 1750 158
rect 1782 92 1792 158
rect 1839 128 1848 168
rect 1888 128 1897 168
rect 1839 116 1852 128
rect 1842 92 1852 116
rect 1884 116 1897 128
rect 1941 144 1999 156
rect 1884 92 1894 116
rect 1941 104 1950 144
rect 1990 104 1999 144
rect 2237 144 2295 156
rect 1941 92 1954 104
rect 1986 92 1999 104
rect 2092 92 2102 124
rect 2134 92 2144 124
rect 2237 104 2246 144
rect 2286 104 2295 144
rect 2237 92 2250 104
rect 2282 92 2295 104
rect 2339 144 2397 156
rect 2339 104 2348 144
rect 2388 104 2397 144
rect 2339 92 2352 104
rect 2384 92 2397 104
rect 2490 92 2500 124
rect 2532 92 2542 124
rect 168 48 220 92
rect 486 48 538 92
rect 1122 48 1174 92
rect 1326 48 1378 92
rect 1740 48 1792 92
rect 2092 48 2144 92
rect 2490 48 2542 92
rect 0 -48 2592 48
<< via1 >>
rect 72 798 76 828
rect 76 798 108 828
rect 108 798 112 828
rect 72 788 112 798
rect 276 798 280 828
rect 280 798 312 828
rect 312 798 316 828
rect 276 788 316 798
rect 588 877 592 897
rect 592 877 624 897
rect 624 877 628 897
rect 588 857 628 877
rect 930 877 934 897
rect 934 877 966 897
rect 966 877 970 897
rect 930 857 970 877
rect 1032 802 1036 832
rect 1036 802 1068 832
rect 1068 802 1072 832
rect 1032 792 1072 802
rect 1134 802 1138 832
rect 1138 802 1170 832
rect 1170 802 1174 832
rect 1134 792 1174 802
rect 1236 802 1240 832
rect 1240 802 1272 832
rect 1272 802 1276 832
rect 1236 792 1276 802
rect 1440 802 1444 832
rect 1444 802 1476 832
rect 1476 802 1480 832
rect 1440 792 1480 802
rect 1644 828 1648 858
rect 1648 828 1680 858
rect 1680 828 1684 858
rect 1644 818 1684 828
rect 1848 828 1852 858
rect 1852 828 1884 858
rect 1884 828 1888 858
rect 1848 818 1888 828
rect 1950 862 1954 882
rect 1954 862 1986 882
rect 1986 862 1990 882
rect 1950 842 1990 862
rect 2222 862 2226 882
rect 2226 862 2258 882
rect 2258 862 2262 882
rect 2222 842 2262 862
rect 2324 862 2328 882
rect 2328 862 2360 882
rect 2360 862 2364 882
rect 2324 842 2364 862
rect 720 652 760 692
rect 924 652 970 692
rect 1032 652 1072 692
rect 1950 568 1990 608
rect 822 484 862 524
rect 1026 484 1066 524
rect 1134 484 1174 524
rect 1236 484 1276 524
rect 1440 484 1480 524
rect 378 316 418 356
rect 588 316 628 356
rect 1848 316 1888 356
rect 2324 316 2388 356
rect 72 232 112 272
rect 276 232 316 272
rect 1542 232 1582 272
rect 1644 232 1684 272
rect 2222 232 2286 272
rect 72 158 112 168
rect 72 128 76 158
rect 76 128 108 158
rect 108 128 112 158
rect 276 158 316 168
rect 276 128 280 158
rect 280 128 312 158
rect 312 128 316 158
rect 378 124 418 144
rect 378 104 382 124
rect 382 104 414 124
rect 414 104 418 124
rect 720 124 760 144
rect 720 104 724 124
rect 724 104 756 124
rect 756 104 760 124
rect 822 124 862 144
rect 822 104 826 124
rect 826 104 858 124
rect 858 104 862 124
rect 924 124 964 144
rect 924 104 928 124
rect 928 104 960 124
rect 960 104 964 124
rect 1026 124 1066 144
rect 1026 104 1030 124
rect 1030 104 1062 124
rect 1062 104 1066 124
rect 1230 124 1270 144
rect 1230 104 1234 124
rect 1234 104 1266 124
rect 1266 104 1270 124
rect 1542 158 1582 168
rect 1542 128 1546 158
rect 1546 128 1578 158
rect 1578 128 1582 158
rect 1848 158 1888 168
rect 1848 128 1852 158
rect 1852 128 1884 158
rect 1884 128 1888 158
rect 1950 124 1990 144
rect 1950 104 1954 124
rect 1954 104 1986 124
rect 1986 104 1990 124
rect 2246 124 2286 144
rect 2246 104 2250 124
rect 2250 104 2282 124
rect 2282 104 2286 124
rect 2348 124 2388 144
rect 2348 104 2352 124
rect 2352 104 2384 124
rect 2384 104 2388 124
<< metal2 >>
rect 579 857 588 897
rect 628 857 637 897
rect 921 857 930 897
rect 970 857 979 897
rect 63 788 72 828
rect 112 788 121 828
rect 267 788 276 828
rect 316 788 325 828
rect 72 272 112 788
rect 276 272 316 788
rect 588 356 628 857
rect 930 692 970 857
rect 1023 792 1032 832
rect 1072 792 1081 832
rect 1125 792 1134 832
rect 1174 792 1183 832
rect 1227 792 1236 832
rect 1276 792 1285 832
rect 1431 792 1440 832
rect 1480 792 1489 832
rect 1635 818 1644 858
rect 1684 818 1693 858
rect 1839 818 1848 858
rect 1888 818 1897 858
rect 1941 842 1950 882
rect 1990 842 1999 882
rect 2213 842 2222 882
rect 2262 842 2271 882
rect 2315 842 2324 882
rect 2364 842 2373 882
rect 1032 692 1072 792
rect 711 652 720 692
rect 760 652 769 692
rect 915 652 924 692
rect 970 652 979 692
rect 1023 652 1032 692
rect 1072 652 1081 692
rect 369 316 378 356
rect 418 316 427 356
rect 579 316 588 356
rect 628 316 637 356
rect 63 232 72 272
rect 112 232 121 272
rect 267 232 276 272
rect 316 232 325 272
rect 72 168 112 232
rect 276 168 316 232
rect 63 128 72 168
rect 112 128 121 168
rect 267 128 276 168
rect 316 128 325 168
rect 378 144 418 316
rect 720 144 760 652
rect 813 484 822 524
rect 862 484 871 524
rect 822 144 862 484
rect 924 144 964 652
rect 1134 524 1174 792
rect 1236 524 1276 792
rect 1440 524 1480 792
rect 1017 484 1026 524
rect 1066 484 1075 524
rect 1125 484 1134 524
rect 1174 484 1236 524
rect 1276 484 1285 524
rect 1431 484 1440 524
rect 1480 484 1489 524
rect 1026 144 1066 484
rect 1230 144 1270 484
rect 1644 272 1684 818
rect 1848 356 1888 818
rect 1950 608 1990 842
rect 1941 568 1950 608
rect 1990 568 1999 608
rect 1839 316 1848 356
rect 1888 316 1897 356
rect 1533 232 1542 272
rect 1582 232 1591 272
rect 1635 232 1644 272
rect 1684 232 1693 272
rect 1542 168 1582 232
rect 1848 168 1888 316
rect 369 104 378 144
rect 418 104 427 144
rect 711 104 720 144
rect 760 104 769 144
rect 813 104 822 144
rect 862 104 871 144
rect 915 104 924 144
rect 964 104 973 144
rect 1017 104 1026 144
rect 1066 104 1075 144
rect 1221 104 1230 144
rect 1270 104 1279 144
rect 1533 128 1542 168
rect 1582 128 1591 168
rect 1839 128 1848 168
rect 1888 128 1897 168
rect 1950 144 1990 568
rect 2222 272 2262 842
rect 2324 356 2364 842
rect 2315 316 2324 356
rect 2388 316 2397 356
rect 2213 232 2222 272
rect 2286 232 2295 272
rect 2246 144 2286 232
rect 2348 144 2388 316
rect 1941 104 1950 144
rect 1990 104 1999 144
rect 2237 104 2246 144
rect 2286 104 2295 144
rect 2339 104 2348 144
rect 2388 104 2397 144
<< labels >>
rlabel metal1 2112 420 2112 420 0 D
port 1 nsew signal input
rlabel metal1 2112 504 2112 504 0 CK
port 2 nsew clock input
rlabel via1 96 252 96 252 0 Q
port 3 nsew signal output
rlabel metal1 1296 1008 1296 1008 0 VDD
port 4 nsew power bidirectional
rlabel metal1 1296 0 1296 0 0 VSS
port 5 nsew ground bidirectional
rlabel polycont 143 672 143 672 0 X
rlabel polycont 893 336 893 336 0 CP
rlabel polycont 683 252 683 252 0 CPN
<< properties >>
string FIXED_BBOX 0 0 2592 1008
string LEFclass CORE
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 504 2592 960
<< end >>
