magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -2200 -2200 4312 3208
<< nwell >>
rect 0 504 2112 1056
<< nmos >>
rect 130 78 156 170
rect 454 93 480 123
rect 568 93 594 123
rect 682 93 708 123
rect 796 93 822 123
rect 910 93 936 123
rect 1120 78 1146 138
rect 1222 78 1248 138
rect 1324 78 1350 138
rect 1534 93 1582 123
rect 1670 93 1718 123
rect 1908 93 1956 123
<< pmos >>
rect 130 722 156 908
rect 340 878 366 908
rect 454 878 480 908
rect 568 878 594 908
rect 682 878 708 908
rect 1018 848 1044 908
rect 1120 848 1146 908
rect 1222 848 1248 908
rect 1324 848 1350 908
rect 1528 848 1576 908
rect 1652 848 1700 908
rect 1878 848 1926 908
<< ndiff >>
rect 62 156 130 170
rect 62 92 76 156
rect 108 92 130 156
rect 62 78 130 92
rect 156 156 224 170
rect 156 92 178 156
rect 210 92 224 156
rect 156 78 224 92
rect 380 124 440 138
rect 380 92 394 124
rect 426 123 440 124
rect 494 124 554 138
rect 494 123 508 124
rect 426 93 454 123
rect 480 93 508 123
rect 426 92 440 93
rect 380 78 440 92
rect 494 92 508 93
rect 540 123 554 124
rect 608 124 668 138
rect 608 123 622 124
rect 540 93 568 123
rect 594 93 622 123
rect 540 92 554 93
rect 494 78 554 92
rect 608 92 622 93
rect 654 123 668 124
rect 722 124 782 138
rect 722 123 736 124
rect 654 93 682 123
rect 708 93 736 123
rect 654 92 668 93
rect 608 78 668 92
rect 722 92 736 93
rect 768 123 782 124
rect 836 124 896 138
rect 836 123 850 124
rect 768 93 796 123
rect 822 93 850 123
rect 768 92 782 93
rect 722 78 782 92
rect 836 92 850 93
rect 882 123 896 124
rect 950 124 1010 138
rect 950 123 964 124
rect 882 93 910 123
rect 936 93 964 123
rect 882 92 896 93
rect 836 78 896 92
rect 950 92 964 93
rect 996 92 1010 124
rect 950 78 1010 92
rect 1052 124 1120 138
rect 1052 92 1066 124
rect 1098 92 1120 124
rect 1052 78 1120 92
rect 1146 124 1222 138
rect 1146 92 1168 124
rect 1200 92 1222 124
rect 1146 78 1222 92
rect 1248 124 1324 138
rect 1248 92 1270 124
rect 1302 92 1324 124
rect 1248 78 1324 92
rect 1350 124 1418 138
rect 1350 92 1372 124
rect 1404 92 1418 124
rect 1350 78 1418 92
rect 1460 124 1520 138
rect 1460 92 1474 124
rect 1506 123 1520 124
rect 1596 124 1656 138
rect 1596 123 1610 124
rect 1506 93 1534 123
rect 1582 93 1610 123
rect 1506 92 1520 93
rect 1460 78 1520 92
rect 1596 92 1610 93
rect 1642 123 1656 124
rect 1732 124 1792 138
rect 1732 123 1746 124
rect 1642 93 1670 123
rect 1718 93 1746 123
rect 1642 92 1656 93
rect 1596 78 1656 92
rect 1732 92 1746 93
rect 1778 92 1792 124
rect 1732 78 1792 92
rect 1834 124 1894 138
rect 1834 92 1848 124
rect 1880 123 1894 124
rect 1970 124 2030 138
rect 1970 123 1984 124
rect 1880 93 1908 123
rect 1956 93 1984 123
rect 1880 92 1894 93
rect 1834 78 1894 92
rect 1970 92 1984 93
rect 2016 92 2030 124
rect 1970 78 2030 92
<< pdiff >>
rect 266 909 326 923
rect 62 894 130 908
rect 62 736 76 894
rect 108 736 130 894
rect 62 722 130 736
rect 156 894 224 908
rect 156 736 178 894
rect 210 736 224 894
rect 266 877 280 909
rect 312 908 326 909
rect 380 909 440 923
rect 380 908 394 909
rect 312 878 340 908
rect 366 878 394 908
rect 312 877 326 878
rect 266 863 326 877
rect 156 722 224 736
rect 380 877 394 878
rect 426 908 440 909
rect 494 909 554 923
rect 494 908 508 909
rect 426 878 454 908
rect 480 878 508 908
rect 426 877 440 878
rect 380 863 440 877
rect 494 877 508 878
rect 540 908 554 909
rect 608 909 668 923
rect 608 908 622 909
rect 540 878 568 908
rect 594 878 622 908
rect 540 877 554 878
rect 494 863 554 877
rect 608 877 622 878
rect 654 908 668 909
rect 722 909 782 923
rect 722 908 736 909
rect 654 878 682 908
rect 708 878 736 908
rect 654 877 668 878
rect 608 863 668 877
rect 722 877 736 878
rect 768 877 782 909
rect 722 863 782 877
rect 950 894 1018 908
rect 950 862 964 894
rect 996 862 1018 894
rect 950 848 1018 862
rect 1044 894 1120 908
rect 1044 862 1066 894
rect 1098 862 1120 894
rect 1044 848 1120 862
rect 1146 894 1222 908
rect 1146 862 1168 894
rect 1200 862 1222 894
rect 1146 848 1222 862
rect 1248 894 1324 908
rect 1248 862 1270 894
rect 1302 862 1324 894
rect 1248 848 1324 862
rect 1350 894 1418 908
rect 1350 862 1372 894
rect 1404 862 1418 894
rect 1350 848 1418 862
rect 1460 894 1528 908
rect 1460 862 1474 894
rect 1506 862 1528 894
rect 1460 848 1528 862
rect 1576 894 1652 908
rect 1576 862 1598 894
rect 1630 862 1652 894
rect 1576 848 1652 862
rect 1700 894 1768 908
rect 1700 862 1722 894
rect 1754 862 1768 894
rect 1700 848 1768 862
rect 1810 894 1878 908
rect 1810 862 1824 894
rect 1856 862 1878 894
rect 1810 848 1878 862
rect 1926 894 1994 908
rect 1926 862 1948 894
rect 1980 862 1994 894
rect 1926 848 1994 862
<< ndiffc >>
rect 76 92 108 156
rect 178 92 210 156
rect 394 92 426 124
rect 508 92 540 124
rect 622 92 654 124
rect 736 92 768 124
rect 850 92 882 124
rect 964 92 996 124
rect 1066 92 1098 124
rect 1168 92 1200 124
rect 1270 92 1302 124
rect 1372 92 1404 124
rect 1474 92 1506 124
rect 1610 92 1642 124
rect 1746 92 1778 124
rect 1848 92 1880 124
rect 1984 92 2016 124
<< pdiffc >>
rect 76 736 108 894
rect 178 736 210 894
rect 280 877 312 909
rect 394 877 426 909
rect 508 877 540 909
rect 622 877 654 909
rect 736 877 768 909
rect 964 862 996 894
rect 1066 862 1098 894
rect 1168 862 1200 894
rect 1270 862 1302 894
rect 1372 862 1404 894
rect 1474 862 1506 894
rect 1598 862 1630 894
rect 1722 862 1754 894
rect 1824 862 1856 894
rect 1948 862 1980 894
<< poly >>
rect 130 908 156 944
rect 340 908 366 944
rect 130 366 156 722
rect 340 366 366 878
rect 454 908 480 944
rect 454 702 480 878
rect 568 908 594 944
rect 437 688 497 702
rect 437 656 451 688
rect 483 656 497 688
rect 437 642 497 656
rect 437 520 497 534
rect 437 488 451 520
rect 483 488 497 520
rect 437 474 497 488
rect 113 352 173 366
rect 113 320 127 352
rect 159 320 173 352
rect 113 306 173 320
rect 323 352 383 366
rect 323 320 337 352
rect 369 320 383 352
rect 323 306 383 320
rect 130 170 156 306
rect 454 123 480 474
rect 568 282 594 878
rect 682 908 708 944
rect 682 450 708 878
rect 1018 908 1044 944
rect 1120 908 1146 944
rect 1222 908 1248 944
rect 1324 908 1350 944
rect 1528 908 1576 944
rect 1652 908 1700 944
rect 1878 908 1926 944
rect 779 688 839 702
rect 779 656 793 688
rect 825 656 839 688
rect 779 642 839 656
rect 665 436 725 450
rect 665 404 679 436
rect 711 404 725 436
rect 665 390 725 404
rect 551 268 611 282
rect 551 236 565 268
rect 597 236 611 268
rect 551 222 611 236
rect 130 42 156 78
rect 454 57 480 93
rect 568 123 594 222
rect 568 57 594 93
rect 682 123 708 390
rect 682 57 708 93
rect 796 123 822 642
rect 1018 534 1044 848
rect 1001 520 1061 534
rect 1001 488 1015 520
rect 1047 488 1061 520
rect 1001 474 1061 488
rect 1120 366 1146 848
rect 1222 534 1248 848
rect 1205 520 1265 534
rect 1205 488 1219 520
rect 1251 488 1265 520
rect 1205 474 1265 488
rect 893 352 953 366
rect 893 320 907 352
rect 939 320 953 352
rect 893 306 953 320
rect 1103 352 1163 366
rect 1103 320 1117 352
rect 1149 320 1163 352
rect 1103 306 1163 320
rect 796 57 822 93
rect 910 123 936 306
rect 1120 138 1146 306
rect 1222 138 1248 474
rect 1324 450 1350 848
rect 1307 436 1367 450
rect 1307 404 1321 436
rect 1353 404 1367 436
rect 1307 390 1367 404
rect 1324 138 1350 390
rect 1528 282 1576 848
rect 1652 450 1700 848
rect 1646 436 1724 450
rect 1646 404 1660 436
rect 1710 404 1724 436
rect 1646 390 1724 404
rect 1522 268 1588 282
rect 1522 236 1536 268
rect 1574 236 1588 268
rect 1522 222 1588 236
rect 910 57 936 93
rect 1534 123 1582 222
rect 1120 42 1146 78
rect 1222 42 1248 78
rect 1324 42 1350 78
rect 1534 57 1582 93
rect 1670 123 1718 390
rect 1878 366 1926 848
rect 1872 352 1962 366
rect 1872 320 1886 352
rect 1948 320 1962 352
rect 1872 306 1962 320
rect 1670 57 1718 93
rect 1908 123 1956 306
rect 1908 57 1956 93
<< polycont >>
rect 451 656 483 688
rect 451 488 483 520
rect 127 320 159 352
rect 337 320 369 352
rect 793 656 825 688
rect 679 404 711 436
rect 565 236 597 268
rect 1015 488 1047 520
rect 1219 488 1251 520
rect 907 320 939 352
rect 1117 320 1149 352
rect 1321 404 1353 436
rect 1660 404 1710 436
rect 1536 236 1574 268
rect 1886 320 1948 352
<< metal1 >>
rect 0 960 2112 1056
rect 168 894 220 960
rect 384 909 436 960
rect 66 778 76 894
rect 63 766 76 778
rect 108 778 118 894
rect 108 766 121 778
rect 63 726 72 766
rect 112 726 121 766
rect 168 736 178 894
rect 210 736 220 894
rect 267 897 280 909
rect 312 897 325 909
rect 267 857 276 897
rect 316 857 325 897
rect 384 877 394 909
rect 426 877 436 909
rect 495 877 508 909
rect 540 877 553 909
rect 267 845 325 857
rect 495 845 553 877
rect 609 897 622 909
rect 654 897 667 909
rect 609 857 618 897
rect 658 857 667 897
rect 609 845 667 857
rect 723 897 736 909
rect 768 897 781 909
rect 723 857 732 897
rect 772 857 781 897
rect 1056 894 1108 960
rect 1260 894 1312 960
rect 1588 894 1640 960
rect 1938 894 1990 960
rect 723 845 781 857
rect 951 882 964 894
rect 996 882 1009 894
rect 951 842 960 882
rect 1000 842 1009 882
rect 1056 862 1066 894
rect 1098 862 1108 894
rect 1155 882 1168 894
rect 1200 882 1213 894
rect 951 830 1009 842
rect 1155 842 1164 882
rect 1204 842 1213 882
rect 1260 862 1270 894
rect 1302 862 1312 894
rect 1359 882 1372 894
rect 1404 882 1417 894
rect 1155 830 1213 842
rect 1359 842 1368 882
rect 1408 842 1417 882
rect 1359 830 1417 842
rect 1461 882 1474 894
rect 1506 882 1519 894
rect 1461 842 1470 882
rect 1510 842 1519 882
rect 1588 862 1598 894
rect 1630 862 1640 894
rect 1709 882 1722 894
rect 1754 882 1767 894
rect 1461 830 1519 842
rect 1709 842 1718 882
rect 1758 842 1767 882
rect 1709 830 1767 842
rect 1811 882 1824 894
rect 1856 882 1869 894
rect 1811 842 1820 882
rect 1860 842 1869 882
rect 1938 862 1948 894
rect 1980 862 1990 894
rect 1811 830 1869 842
rect 495 776 1009 777
rect 495 736 504 776
rect 544 736 732 776
rect 772 736 960 776
rect 1000 736 1009 776
rect 495 735 1009 736
rect 63 714 121 726
rect 267 692 1009 693
rect 267 652 276 692
rect 316 688 960 692
rect 316 656 451 688
rect 483 656 793 688
rect 825 656 960 688
rect 316 652 960 656
rect 1000 652 1009 692
rect 267 651 1009 652
rect 438 520 1060 525
rect 438 488 451 520
rect 483 488 1015 520
rect 1047 488 1060 520
rect 438 483 1060 488
rect 1206 524 1519 525
rect 1206 520 1470 524
rect 1206 488 1219 520
rect 1251 488 1470 520
rect 1206 484 1470 488
rect 1510 484 1519 524
rect 1206 483 1519 484
rect 666 440 1366 441
rect 666 436 1062 440
rect 666 404 679 436
rect 711 404 1062 436
rect 666 400 1062 404
rect 1102 400 1164 440
rect 1204 436 1366 440
rect 1204 404 1321 436
rect 1353 404 1366 436
rect 1204 400 1366 404
rect 666 399 1366 400
rect 1647 440 1893 441
rect 1647 436 1820 440
rect 1647 404 1660 436
rect 1710 404 1820 436
rect 1647 400 1820 404
rect 1884 400 1893 440
rect 1647 399 1893 400
rect 114 356 952 357
rect 114 352 618 356
rect 114 320 127 352
rect 159 320 337 352
rect 369 320 618 352
rect 114 316 618 320
rect 658 352 952 356
rect 658 320 907 352
rect 939 320 952 352
rect 658 316 952 320
rect 114 315 952 316
rect 1104 352 1961 357
rect 1104 320 1117 352
rect 1149 320 1886 352
rect 1948 320 1961 352
rect 1104 315 1961 320
rect 49 272 139 273
rect 49 232 72 272
rect 112 232 139 272
rect 49 231 139 232
rect 552 272 1417 273
rect 552 268 1368 272
rect 552 236 565 268
rect 597 236 1368 268
rect 552 232 1368 236
rect 1408 232 1417 272
rect 552 231 1417 232
rect 1523 272 1791 273
rect 1523 268 1718 272
rect 1523 236 1536 268
rect 1574 236 1718 268
rect 1523 232 1718 236
rect 1782 232 1791 272
rect 1523 231 1791 232
rect 63 166 121 178
rect 63 126 72 166
rect 112 126 121 166
rect 63 114 76 126
rect 66 92 76 114
rect 108 114 121 126
rect 108 92 118 114
rect 168 92 178 156
rect 210 92 220 156
rect 495 144 553 156
rect 168 48 220 92
rect 384 92 394 124
rect 426 92 436 124
rect 495 104 504 144
rect 544 104 553 144
rect 495 92 508 104
rect 540 92 553 104
rect 609 144 667 156
rect 609 104 618 144
rect 658 104 667 144
rect 609 92 622 104
rect 654 92 667 104
rect 723 124 781 156
rect 951 144 1009 156
rect 723 92 736 124
rect 768 92 781 124
rect 840 92 850 124
rect 882 92 892 124
rect 951 104 960 144
rect 1000 104 1009 144
rect 951 92 964 104
rect 996 92 1009 104
rect 1053 144 1111 156
rect 1053 104 1062 144
rect 1102 104 1111 144
rect 1053 92 1066 104
rect 1098 92 1111 104
rect 1155 124 1213 156
rect 1359 144 1417 156
rect 1155 92 1168 124
rect 1200 92 1213 124
rect 1260 92 1270 124
rect 1302 92 1312 124
rect 1359 104 1368 144
rect 1408 104 1417 144
rect 1359 92 1372 104
rect 1404 92 1417 104
rect 1461 144 1519 156
rect 1461 104 1470 144
rect 1510 104 1519 144
rect 1733 144 1791 156
rect 1461 92 1474 104
rect 1506 92 1519 104
rect 1600 92 1610 124
rect 1642 92 1652 124
rect 1733 104 1742 144
rect 1782 104 1791 144
rect 1733 92 1746 104
rect 1778 92 1791 104
rect 1835 144 1893 156
rect 1835 104 1844 144
rect 1884 104 1893 144
rect 1835 92 1848 104
rect 1880 92 1893 104
rect 1974 92 1984 124
rect 2016 92 2026 124
rect 384 48 436 92
rect 840 48 892 92
rect 1260 48 1312 92
rect 1600 48 1652 92
rect 1974 48 2026 92
rect 0 -48 2112 48
<< via1 >>
rect 72 736 76 766
rect 76 736 108 766
rect 108 736 112 766
rect 72 726 112 736
rect 276 877 280 897
rect 280 877 312 897
rect 312 877 316 897
rect 276 857 316 877
rect 618 877 622 897
rect 622 877 654 897
rect 654 877 658 897
rect 618 857 658 877
rect 732 877 736 897
rect 736 877 768 897
rect 768 877 772 897
rect 732 857 772 877
rect 960 862 964 882
rect 964 862 996 882
rect 996 862 1000 882
rect 960 842 1000 862
rect 1164 862 1168 882
rect 1168 862 1200 882
rect 1200 862 1204 882
rect 1164 842 1204 862
rect 1368 862 1372 882
rect 1372 862 1404 882
rect 1404 862 1408 882
rect 1368 842 1408 862
rect 1470 862 1474 882
rect 1474 862 1506 882
rect 1506 862 1510 882
rect 1470 842 1510 862
rect 1718 862 1722 882
rect 1722 862 1754 882
rect 1754 862 1758 882
rect 1718 842 1758 862
rect 1820 862 1824 882
rect 1824 862 1856 882
rect 1856 862 1860 882
rect 1820 842 1860 862
rect 504 736 544 776
rect 732 736 772 776
rect 960 736 1000 776
rect 276 652 316 692
rect 960 652 1000 692
rect 1470 484 1510 524
rect 1062 400 1102 440
rect 1164 400 1204 440
rect 1820 400 1884 440
rect 618 316 658 356
rect 72 232 112 272
rect 1368 232 1408 272
rect 1718 232 1782 272
rect 72 156 112 166
rect 72 126 76 156
rect 76 126 108 156
rect 108 126 112 156
rect 504 124 544 144
rect 504 104 508 124
rect 508 104 540 124
rect 540 104 544 124
rect 618 124 658 144
rect 618 104 622 124
rect 622 104 654 124
rect 654 104 658 124
rect 960 124 1000 144
rect 960 104 964 124
rect 964 104 996 124
rect 996 104 1000 124
rect 1062 124 1102 144
rect 1062 104 1066 124
rect 1066 104 1098 124
rect 1098 104 1102 124
rect 1368 124 1408 144
rect 1368 104 1372 124
rect 1372 104 1404 124
rect 1404 104 1408 124
rect 1470 124 1510 144
rect 1470 104 1474 124
rect 1474 104 1506 124
rect 1506 104 1510 124
rect 1742 124 1782 144
rect 1742 104 1746 124
rect 1746 104 1778 124
rect 1778 104 1782 124
rect 1844 124 1884 144
rect 1844 104 1848 124
rect 1848 104 1880 124
rect 1880 104 1884 124
<< metal2 >>
rect 267 857 276 897
rect 316 857 325 897
rect 609 857 618 897
rect 658 857 667 897
rect 723 857 732 897
rect 772 857 781 897
rect 63 726 72 766
rect 112 726 121 766
rect 72 272 112 726
rect 276 692 316 857
rect 495 736 504 776
rect 544 736 553 776
rect 267 652 276 692
rect 316 652 325 692
rect 63 232 72 272
rect 112 232 121 272
rect 72 166 112 232
rect 63 126 72 166
rect 112 126 121 166
rect 504 144 544 736
rect 618 356 658 857
rect 732 776 772 857
rect 951 842 960 882
rect 1000 842 1009 882
rect 1155 842 1164 882
rect 1204 842 1213 882
rect 1359 842 1368 882
rect 1408 842 1417 882
rect 1461 842 1470 882
rect 1510 842 1519 882
rect 1709 842 1718 882
rect 1758 842 1767 882
rect 1811 842 1820 882
rect 1860 842 1869 882
rect 960 776 1000 842
rect 723 736 732 776
rect 772 736 781 776
rect 951 736 960 776
rect 1000 736 1009 776
rect 951 652 960 692
rect 1000 652 1009 692
rect 609 316 618 356
rect 658 316 667 356
rect 618 144 658 316
rect 960 144 1000 652
rect 1164 440 1204 842
rect 1053 400 1062 440
rect 1102 400 1111 440
rect 1155 400 1164 440
rect 1204 400 1213 440
rect 1062 144 1102 400
rect 1368 272 1408 842
rect 1470 524 1510 842
rect 1461 484 1470 524
rect 1510 484 1519 524
rect 1359 232 1368 272
rect 1408 232 1417 272
rect 1368 144 1408 232
rect 1470 144 1510 484
rect 1718 272 1758 842
rect 1820 440 1860 842
rect 1811 400 1820 440
rect 1884 400 1893 440
rect 1709 232 1718 272
rect 1782 232 1791 272
rect 1742 144 1782 232
rect 1844 144 1884 400
rect 495 104 504 144
rect 544 104 553 144
rect 609 104 618 144
rect 658 104 667 144
rect 951 104 960 144
rect 1000 104 1009 144
rect 1053 104 1062 144
rect 1102 104 1111 144
rect 1359 104 1368 144
rect 1408 104 1417 144
rect 1461 104 1470 144
rect 1510 104 1519 144
rect 1733 104 1742 144
rect 1782 104 1791 144
rect 1835 104 1844 144
rect 1884 104 1893 144
<< labels >>
rlabel metal1 864 504 864 504 0 D
port 1 nsew signal input
rlabel metal1 1632 336 1632 336 0 CK
port 2 nsew clock input
rlabel via1 96 252 96 252 0 Q
port 3 nsew signal output
rlabel metal1 1056 1008 1056 1008 0 VDD
port 4 nsew power bidirectional
rlabel metal1 1056 0 1056 0 0 VSS
port 5 nsew ground bidirectional
rlabel polycont 143 336 143 336 0 X
rlabel polycont 581 252 581 252 0 CP
rlabel polycont 695 420 695 420 0 CPN
<< properties >>
string FIXED_BBOX 0 0 2112 1008
string LEFclass CORE
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 504 2112 960
<< end >>
