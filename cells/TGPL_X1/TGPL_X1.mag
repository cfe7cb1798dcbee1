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
rect 1120 78 1146 154
rect 1222 78 1248 154
rect 1324 78 1350 154
rect 1534 93 1594 123
rect 1682 93 1742 123
rect 1932 93 1992 123
<< pmos >>
rect 130 722 156 908
rect 340 878 366 908
rect 454 878 480 908
rect 568 878 594 908
rect 682 878 708 908
rect 892 846 918 908
rect 1120 832 1146 908
rect 1222 832 1248 908
rect 1324 832 1350 908
rect 1528 848 1588 908
rect 1664 848 1724 908
rect 1902 848 1962 908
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
rect 1052 140 1120 154
rect 950 124 1010 138
rect 950 123 964 124
rect 882 93 910 123
rect 936 93 964 123
rect 882 92 896 93
rect 836 78 896 92
rect 950 92 964 93
rect 996 92 1010 124
rect 950 78 1010 92
rect 1052 92 1066 140
rect 1098 92 1120 140
rect 1052 78 1120 92
rect 1146 140 1222 154
rect 1146 92 1168 140
rect 1200 92 1222 140
rect 1146 78 1222 92
rect 1248 140 1324 154
rect 1248 92 1270 140
rect 1302 92 1324 140
rect 1248 78 1324 92
rect 1350 140 1418 154
rect 1350 92 1372 140
rect 1404 92 1418 140
rect 1350 78 1418 92
rect 1460 124 1520 138
rect 1460 92 1474 124
rect 1506 123 1520 124
rect 1608 124 1668 138
rect 1608 123 1622 124
rect 1506 93 1534 123
rect 1594 93 1622 123
rect 1506 92 1520 93
rect 1460 78 1520 92
rect 1608 92 1622 93
rect 1654 123 1668 124
rect 1756 124 1816 138
rect 1756 123 1770 124
rect 1654 93 1682 123
rect 1742 93 1770 123
rect 1654 92 1668 93
rect 1608 78 1668 92
rect 1756 92 1770 93
rect 1802 92 1816 124
rect 1756 78 1816 92
rect 1858 124 1918 138
rect 1858 92 1872 124
rect 1904 123 1918 124
rect 2006 124 2066 138
rect 2006 123 2020 124
rect 1904 93 1932 123
rect 1992 93 2020 123
rect 1904 92 1918 93
rect 1858 78 1918 92
rect 2006 92 2020 93
rect 2052 92 2066 124
rect 2006 78 2066 92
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
rect 824 894 892 908
rect 824 860 838 894
rect 870 860 892 894
rect 824 846 892 860
rect 918 894 986 908
rect 918 860 940 894
rect 972 860 986 894
rect 918 846 986 860
rect 1052 894 1120 908
rect 1052 846 1066 894
rect 1098 846 1120 894
rect 1052 832 1120 846
rect 1146 894 1222 908
rect 1146 846 1168 894
rect 1200 846 1222 894
rect 1146 832 1222 846
rect 1248 894 1324 908
rect 1248 846 1270 894
rect 1302 846 1324 894
rect 1248 832 1324 846
rect 1350 894 1418 908
rect 1350 846 1372 894
rect 1404 846 1418 894
rect 1460 894 1528 908
rect 1460 862 1474 894
rect 1506 862 1528 894
rect 1460 848 1528 862
rect 1588 894 1664 908
rect 1588 862 1610 894
rect 1642 862 1664 894
rect 1588 848 1664 862
rect 1724 894 1792 908
rect 1724 862 1746 894
rect 1778 862 1792 894
rect 1724 848 1792 862
rect 1834 894 1902 908
rect 1834 862 1848 894
rect 1880 862 1902 894
rect 1834 848 1902 862
rect 1962 894 2030 908
rect 1962 862 1984 894
rect 2016 862 2030 894
rect 1962 848 2030 862
rect 1350 832 1418 846
<< ndiffc >>
rect 76 92 108 156
rect 178 92 210 156
rect 394 92 426 124
rect 508 92 540 124
rect 622 92 654 124
rect 736 92 768 124
rect 850 92 882 124
rect 964 92 996 124
rect 1066 92 1098 140
rect 1168 92 1200 140
rect 1270 92 1302 140
rect 1372 92 1404 140
rect 1474 92 1506 124
rect 1622 92 1654 124
rect 1770 92 1802 124
rect 1872 92 1904 124
rect 2020 92 2052 124
<< pdiffc >>
rect 76 736 108 894
rect 178 736 210 894
rect 280 877 312 909
rect 394 877 426 909
rect 508 877 540 909
rect 622 877 654 909
rect 736 877 768 909
rect 838 860 870 894
rect 940 860 972 894
rect 1066 846 1098 894
rect 1168 846 1200 894
rect 1270 846 1302 894
rect 1372 846 1404 894
rect 1474 862 1506 894
rect 1610 862 1642 894
rect 1746 862 1778 894
rect 1848 862 1880 894
rect 1984 862 2016 894
<< poly >>
rect 130 908 156 944
rect 340 908 366 944
rect 130 282 156 722
rect 340 282 366 878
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
rect 113 268 173 282
rect 113 236 127 268
rect 159 236 173 268
rect 113 222 173 236
rect 323 268 383 282
rect 323 236 337 268
rect 369 236 383 268
rect 323 222 383 236
rect 130 170 156 222
rect 454 123 480 474
rect 568 366 594 878
rect 682 908 708 944
rect 682 450 708 878
rect 892 908 918 944
rect 1120 908 1146 944
rect 1222 908 1248 944
rect 1324 908 1350 944
rect 1528 908 1588 944
rect 1664 908 1724 944
rect 1902 908 1962 944
rect 779 688 839 702
rect 779 656 793 688
rect 825 656 839 688
rect 779 642 839 656
rect 665 436 725 450
rect 665 404 679 436
rect 711 404 725 436
rect 665 390 725 404
rect 551 352 611 366
rect 551 320 565 352
rect 597 320 611 352
rect 551 306 611 320
rect 130 42 156 78
rect 454 57 480 93
rect 568 123 594 306
rect 568 57 594 93
rect 682 123 708 390
rect 682 57 708 93
rect 796 123 822 642
rect 892 534 918 846
rect 875 520 935 534
rect 875 488 889 520
rect 921 488 935 520
rect 875 474 935 488
rect 1120 282 1146 832
rect 1222 534 1248 832
rect 1205 520 1265 534
rect 1205 488 1219 520
rect 1251 488 1265 520
rect 1205 474 1265 488
rect 893 268 953 282
rect 893 236 907 268
rect 939 236 953 268
rect 893 222 953 236
rect 1103 268 1163 282
rect 1103 236 1117 268
rect 1149 236 1163 268
rect 1103 222 1163 236
rect 796 57 822 93
rect 910 123 936 222
rect 1120 154 1146 222
rect 1222 154 1248 474
rect 1324 450 1350 832
rect 1307 436 1367 450
rect 1307 404 1321 436
rect 1353 404 1367 436
rect 1307 390 1367 404
rect 1324 154 1350 390
rect 1528 366 1588 848
rect 1664 450 1724 848
rect 1664 436 1742 450
rect 1664 404 1678 436
rect 1728 404 1742 436
rect 1664 390 1742 404
rect 1528 352 1594 366
rect 1528 320 1542 352
rect 1580 320 1594 352
rect 1528 306 1594 320
rect 910 57 936 93
rect 1534 123 1594 306
rect 1120 42 1146 78
rect 1222 42 1248 78
rect 1324 42 1350 78
rect 1534 57 1594 93
rect 1682 123 1742 390
rect 1902 282 1962 848
rect 1902 268 1992 282
rect 1902 236 1916 268
rect 1978 236 1992 268
rect 1902 222 1992 236
rect 1682 57 1742 93
rect 1932 123 1992 222
rect 1932 57 1992 93
<< polycont >>
rect 451 656 483 688
rect 451 488 483 520
rect 127 236 159 268
rect 337 236 369 268
rect 793 656 825 688
rect 679 404 711 436
rect 565 320 597 352
rect 889 488 921 520
rect 1219 488 1251 520
rect 907 236 939 268
rect 1117 236 1149 268
rect 1321 404 1353 436
rect 1678 404 1728 436
rect 1542 320 1580 352
rect 1916 236 1978 268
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
rect 930 894 982 960
rect 723 845 781 857
rect 825 882 838 894
rect 870 882 883 894
rect 825 842 834 882
rect 874 842 883 882
rect 930 860 940 894
rect 972 860 982 894
rect 1056 894 1108 960
rect 1260 894 1312 960
rect 1600 894 1652 960
rect 1974 894 2026 960
rect 1056 846 1066 894
rect 1098 846 1108 894
rect 1158 888 1168 894
rect 1155 876 1168 888
rect 1200 888 1210 894
rect 1200 876 1213 888
rect 825 830 883 842
rect 1155 836 1164 876
rect 1204 836 1213 876
rect 1260 846 1270 894
rect 1302 846 1312 894
rect 1362 888 1372 894
rect 1359 876 1372 888
rect 1404 888 1414 894
rect 1404 876 1417 888
rect 1155 824 1213 836
rect 1359 836 1368 876
rect 1408 836 1417 876
rect 1359 824 1417 836
rect 1461 882 1474 894
rect 1506 882 1519 894
rect 1461 842 1470 882
rect 1510 842 1519 882
rect 1600 862 1610 894
rect 1642 862 1652 894
rect 1733 882 1746 894
rect 1778 882 1791 894
rect 1461 830 1519 842
rect 1733 842 1742 882
rect 1782 842 1791 882
rect 1733 830 1791 842
rect 1835 882 1848 894
rect 1880 882 1893 894
rect 1835 842 1844 882
rect 1884 842 1893 882
rect 1974 862 1984 894
rect 2016 862 2026 894
rect 1835 830 1893 842
rect 495 776 883 777
rect 495 736 504 776
rect 544 736 732 776
rect 772 736 834 776
rect 874 736 883 776
rect 495 735 883 736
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
rect 438 520 934 525
rect 438 488 451 520
rect 483 488 889 520
rect 921 488 934 520
rect 438 483 934 488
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
rect 1665 440 1917 441
rect 1665 436 1844 440
rect 1665 404 1678 436
rect 1728 404 1844 436
rect 1665 400 1844 404
rect 1908 400 1917 440
rect 1665 399 1917 400
rect 49 356 139 357
rect 49 316 72 356
rect 112 316 139 356
rect 49 315 139 316
rect 552 356 1417 357
rect 552 352 1368 356
rect 552 320 565 352
rect 597 320 1368 352
rect 552 316 1368 320
rect 1408 316 1417 356
rect 552 315 1417 316
rect 1529 356 1815 357
rect 1529 352 1742 356
rect 1529 320 1542 352
rect 1580 320 1742 352
rect 1529 316 1742 320
rect 1806 316 1815 356
rect 1529 315 1815 316
rect 114 272 952 273
rect 114 268 618 272
rect 114 236 127 268
rect 159 236 337 268
rect 369 236 618 268
rect 114 232 618 236
rect 658 268 952 272
rect 658 236 907 268
rect 939 236 952 268
rect 658 232 952 236
rect 114 231 952 232
rect 1104 268 1991 273
rect 1104 236 1117 268
rect 1149 236 1916 268
rect 1978 236 1991 268
rect 1104 231 1991 236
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
rect 1053 150 1111 162
rect 1053 110 1062 150
rect 1102 110 1111 150
rect 1053 98 1066 110
rect 1056 92 1066 98
rect 1098 98 1111 110
rect 1155 140 1213 162
rect 1359 150 1417 162
rect 1155 98 1168 140
rect 1098 92 1108 98
rect 1158 92 1168 98
rect 1200 98 1213 140
rect 1200 92 1210 98
rect 1260 92 1270 140
rect 1302 92 1312 140
rect 1359 110 1368 150
rect 1408 110 1417 150
rect 1359 98 1372 110
rect 1362 92 1372 98
rect 1404 98 1417 110
rect 1461 144 1519 156
rect 1461 104 1470 144
rect 1510 104 1519 144
rect 1757 144 1815 156
rect 1404 92 1414 98
rect 1461 92 1474 104
rect 1506 92 1519 104
rect 1612 92 1622 124
rect 1654 92 1664 124
rect 1757 104 1766 144
rect 1806 104 1815 144
rect 1757 92 1770 104
rect 1802 92 1815 104
rect 1859 144 1917 156
rect 1859 104 1868 144
rect 1908 104 1917 144
rect 1859 92 1872 104
rect 1904 92 1917 104
rect 2010 92 2020 124
rect 2052 92 2062 124
rect 384 48 436 92
rect 840 48 892 92
rect 1260 48 1312 92
rect 1612 48 1664 92
rect 2010 48 2062 92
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
rect 834 860 838 882
rect 838 860 870 882
rect 870 860 874 882
rect 834 842 874 860
rect 1164 846 1168 876
rect 1168 846 1200 876
rect 1200 846 1204 876
rect 1164 836 1204 846
rect 1368 846 1372 876
rect 1372 846 1404 876
rect 1404 846 1408 876
rect 1368 836 1408 846
rect 1470 862 1474 882
rect 1474 862 1506 882
rect 1506 862 1510 882
rect 1470 842 1510 862
rect 1742 862 1746 882
rect 1746 862 1778 882
rect 1778 862 1782 882
rect 1742 842 1782 862
rect 1844 862 1848 882
rect 1848 862 1880 882
rect 1880 862 1884 882
rect 1844 842 1884 862
rect 504 736 544 776
rect 732 736 772 776
rect 834 736 874 776
rect 276 652 316 692
rect 960 652 1000 692
rect 1470 484 1510 524
rect 1062 400 1102 440
rect 1164 400 1204 440
rect 1844 400 1908 440
rect 72 316 112 356
rect 1368 316 1408 356
rect 1742 316 1806 356
rect 618 232 658 272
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
rect 1062 140 1102 150
rect 1062 110 1066 140
rect 1066 110 1098 140
rect 1098 110 1102 140
rect 1368 140 1408 150
rect 1368 110 1372 140
rect 1372 110 1404 140
rect 1404 110 1408 140
rect 1470 124 1510 144
rect 1470 104 1474 124
rect 1474 104 1506 124
rect 1506 104 1510 124
rect 1766 124 1806 144
rect 1766 104 1770 124
rect 1770 104 1802 124
rect 1802 104 1806 124
rect 1868 124 1908 144
rect 1868 104 1872 124
rect 1872 104 1904 124
rect 1904 104 1908 124
<< metal2 >>
rect 267 857 276 897
rect 316 857 325 897
rect 609 857 618 897
rect 658 857 667 897
rect 723 857 732 897
rect 772 857 781 897
rect 63 726 72 766
rect 112 726 121 766
rect 72 356 112 726
rect 276 692 316 857
rect 495 736 504 776
rect 544 736 553 776
rect 267 652 276 692
rect 316 652 325 692
rect 63 316 72 356
rect 112 316 121 356
rect 72 166 112 316
rect 63 126 72 166
rect 112 126 121 166
rect 504 144 544 736
rect 618 272 658 857
rect 732 776 772 857
rect 825 842 834 882
rect 874 842 883 882
rect 834 776 874 842
rect 1155 836 1164 876
rect 1204 836 1213 876
rect 1359 836 1368 876
rect 1408 836 1417 876
rect 1461 842 1470 882
rect 1510 842 1519 882
rect 1733 842 1742 882
rect 1782 842 1791 882
rect 1835 842 1844 882
rect 1884 842 1893 882
rect 723 736 732 776
rect 772 736 781 776
rect 825 736 834 776
rect 874 736 883 776
rect 951 652 960 692
rect 1000 652 1009 692
rect 609 232 618 272
rect 658 232 667 272
rect 618 144 658 232
rect 960 144 1000 652
rect 1164 440 1204 836
rect 1053 400 1062 440
rect 1102 400 1111 440
rect 1155 400 1164 440
rect 1204 400 1213 440
rect 1062 150 1102 400
rect 1368 356 1408 836
rect 1470 524 1510 842
rect 1461 484 1470 524
rect 1510 484 1519 524
rect 1359 316 1368 356
rect 1408 316 1417 356
rect 1368 150 1408 316
rect 495 104 504 144
rect 544 104 553 144
rect 609 104 618 144
rect 658 104 667 144
rect 951 104 960 144
rect 1000 104 1009 144
rect 1053 110 1062 150
rect 1102 110 1111 150
rect 1359 110 1368 150
rect 1408 110 1417 150
rect 1470 144 1510 484
rect 1742 356 1782 842
rect 1844 440 1884 842
rect 1835 400 1844 440
rect 1908 400 1917 440
rect 1733 316 1742 356
rect 1806 316 1815 356
rect 1766 144 1806 316
rect 1868 144 1908 400
rect 1461 104 1470 144
rect 1510 104 1519 144
rect 1757 104 1766 144
rect 1806 104 1815 144
rect 1859 104 1868 144
rect 1908 104 1917 144
<< labels >>
rlabel metal1 576 504 576 504 0 D
port 1 nsew signal input
rlabel metal1 1632 252 1632 252 0 CK
port 2 nsew clock input
rlabel via1 96 336 96 336 0 Q
port 3 nsew signal output
rlabel metal1 1056 1008 1056 1008 0 VDD
port 4 nsew power bidirectional
rlabel metal1 1056 0 1056 0 0 VSS
port 5 nsew ground bidirectional
rlabel polycont 143 252 143 252 0 X
rlabel polycont 581 336 581 336 0 CP
rlabel polycont 695 420 695 420 0 CPN
<< properties >>
string FIXED_BBOX 0 0 2112 1008
string LEFclass CORE
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 504 2112 960
<< end >>
