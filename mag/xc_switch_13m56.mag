magic
tech sky130A
magscale 1 2
timestamp 1798203985
<< checkpaint >>
rect -2009 -2210 3961 7090
<< dnwell >>
rect -409 -610 2361 5490
<< nwell >>
rect -529 2440 2481 5610
rect -529 -330 -129 2440
rect 2081 -330 2481 2440
rect -529 -730 2481 -330
<< pwell >>
rect -129 -330 2081 2440
<< pmoslvt >>
rect 29 2880 99 4880
rect 157 2880 227 4880
rect 285 2880 355 4880
rect 413 2880 483 4880
rect 541 2880 611 4880
rect 669 2880 739 4880
rect 797 2880 867 4880
rect 925 2880 995 4880
rect 1053 2880 1123 4880
rect 1181 2880 1251 4880
<< nmoslvt >>
rect 29 0 99 2000
rect 157 0 227 2000
rect 285 0 355 2000
rect 413 0 483 2000
rect 541 0 611 2000
rect 669 0 739 2000
rect 797 0 867 2000
rect 925 0 995 2000
rect 1053 0 1123 2000
rect 1181 0 1251 2000
rect 1309 0 1379 2000
rect 1437 0 1507 2000
rect 1565 0 1635 2000
rect 1693 0 1763 2000
<< ndiff >>
rect -29 1988 29 2000
rect -29 12 -17 1988
rect 17 12 29 1988
rect -29 0 29 12
rect 99 1988 157 2000
rect 99 12 111 1988
rect 145 12 157 1988
rect 99 0 157 12
rect 227 1988 285 2000
rect 227 12 239 1988
rect 273 12 285 1988
rect 227 0 285 12
rect 355 1988 413 2000
rect 355 12 367 1988
rect 401 12 413 1988
rect 355 0 413 12
rect 483 1988 541 2000
rect 483 12 495 1988
rect 529 12 541 1988
rect 483 0 541 12
rect 611 1988 669 2000
rect 611 12 623 1988
rect 657 12 669 1988
rect 611 0 669 12
rect 739 1988 797 2000
rect 739 12 751 1988
rect 785 12 797 1988
rect 739 0 797 12
rect 867 1988 925 2000
rect 867 12 879 1988
rect 913 12 925 1988
rect 867 0 925 12
rect 995 1988 1053 2000
rect 995 12 1007 1988
rect 1041 12 1053 1988
rect 995 0 1053 12
rect 1123 1988 1181 2000
rect 1123 12 1135 1988
rect 1169 12 1181 1988
rect 1123 0 1181 12
rect 1251 1988 1309 2000
rect 1251 12 1263 1988
rect 1297 12 1309 1988
rect 1251 0 1309 12
rect 1379 1988 1437 2000
rect 1379 12 1391 1988
rect 1425 12 1437 1988
rect 1379 0 1437 12
rect 1507 1988 1565 2000
rect 1507 12 1519 1988
rect 1553 12 1565 1988
rect 1507 0 1565 12
rect 1635 1988 1693 2000
rect 1635 12 1647 1988
rect 1681 12 1693 1988
rect 1635 0 1693 12
rect 1763 1988 1821 2000
rect 1763 12 1775 1988
rect 1809 12 1821 1988
rect 1763 0 1821 12
<< pdiff >>
rect -29 4868 29 4880
rect -29 2892 -17 4868
rect 17 2892 29 4868
rect -29 2880 29 2892
rect 99 4868 157 4880
rect 99 2892 111 4868
rect 145 2892 157 4868
rect 99 2880 157 2892
rect 227 4868 285 4880
rect 227 2892 239 4868
rect 273 2892 285 4868
rect 227 2880 285 2892
rect 355 4868 413 4880
rect 355 2892 367 4868
rect 401 2892 413 4868
rect 355 2880 413 2892
rect 483 4868 541 4880
rect 483 2892 495 4868
rect 529 2892 541 4868
rect 483 2880 541 2892
rect 611 4868 669 4880
rect 611 2892 623 4868
rect 657 2892 669 4868
rect 611 2880 669 2892
rect 739 4868 797 4880
rect 739 2892 751 4868
rect 785 2892 797 4868
rect 739 2880 797 2892
rect 867 4868 925 4880
rect 867 2892 879 4868
rect 913 2892 925 4868
rect 867 2880 925 2892
rect 995 4868 1053 4880
rect 995 2892 1007 4868
rect 1041 2892 1053 4868
rect 995 2880 1053 2892
rect 1123 4868 1181 4880
rect 1123 2892 1135 4868
rect 1169 2892 1181 4868
rect 1123 2880 1181 2892
rect 1251 4868 1309 4880
rect 1251 2892 1263 4868
rect 1297 2892 1309 4868
rect 1251 2880 1309 2892
<< ndiffc >>
rect -17 12 17 1988
rect 111 12 145 1988
rect 239 12 273 1988
rect 367 12 401 1988
rect 495 12 529 1988
rect 623 12 657 1988
rect 751 12 785 1988
rect 879 12 913 1988
rect 1007 12 1041 1988
rect 1135 12 1169 1988
rect 1263 12 1297 1988
rect 1391 12 1425 1988
rect 1519 12 1553 1988
rect 1647 12 1681 1988
rect 1775 12 1809 1988
<< pdiffc >>
rect -17 2892 17 4868
rect 111 2892 145 4868
rect 239 2892 273 4868
rect 367 2892 401 4868
rect 495 2892 529 4868
rect 623 2892 657 4868
rect 751 2892 785 4868
rect 879 2892 913 4868
rect 1007 2892 1041 4868
rect 1135 2892 1169 4868
rect 1263 2892 1297 4868
<< psubdiff >>
rect -749 5806 2701 5830
rect -749 5797 -716 5806
rect -682 5797 2634 5806
rect 2668 5797 2701 5806
rect -749 5763 -725 5797
rect 2677 5763 2701 5797
rect -749 -883 -716 5763
rect -682 5730 2634 5763
rect -682 -850 -649 5730
rect -29 -203 1821 -170
rect -29 -237 -5 -203
rect 1797 -237 1821 -203
rect -29 -270 1821 -237
rect 2601 -850 2634 5730
rect -682 -883 2634 -850
rect 2668 -883 2701 5763
rect -749 -917 -725 -883
rect 2677 -917 2701 -883
rect -749 -926 -716 -917
rect -682 -926 2634 -917
rect 2668 -926 2701 -917
rect -749 -950 2701 -926
<< nsubdiff >>
rect -379 5436 2331 5460
rect -379 5427 -346 5436
rect -312 5427 2264 5436
rect 2298 5427 2331 5436
rect -379 5393 -355 5427
rect 2307 5393 2331 5427
rect -379 -513 -346 5393
rect -312 5360 2264 5393
rect -312 -480 -279 5360
rect -29 5117 1309 5150
rect -29 5083 -5 5117
rect 1285 5083 1309 5117
rect -29 5050 1309 5083
rect 2231 -480 2264 5360
rect -312 -513 2264 -480
rect 2298 -513 2331 5393
rect -379 -547 -355 -513
rect 2307 -547 2331 -513
rect -379 -556 -346 -547
rect -312 -556 2264 -547
rect 2298 -556 2331 -547
rect -379 -580 2331 -556
<< psubdiffcont >>
rect -716 5797 -682 5806
rect 2634 5797 2668 5806
rect -725 5763 2677 5797
rect -716 -883 -682 5763
rect -5 -237 1797 -203
rect 2634 -883 2668 5763
rect -725 -917 2677 -883
rect -716 -926 -682 -917
rect 2634 -926 2668 -917
<< nsubdiffcont >>
rect -346 5427 -312 5436
rect 2264 5427 2298 5436
rect -355 5393 2307 5427
rect -346 -513 -312 5393
rect -5 5083 1285 5117
rect 2264 -513 2298 5393
rect -355 -547 2307 -513
rect -346 -556 -312 -547
rect 2264 -556 2298 -547
<< poly >>
rect 29 4987 99 5003
rect 29 4953 47 4987
rect 81 4953 99 4987
rect 29 4880 99 4953
rect 1181 4987 1251 5003
rect 1181 4953 1199 4987
rect 1233 4953 1251 4987
rect 157 4880 227 4906
rect 285 4880 355 4906
rect 413 4880 483 4906
rect 541 4880 611 4906
rect 669 4880 739 4906
rect 797 4880 867 4906
rect 925 4880 995 4906
rect 1053 4880 1123 4906
rect 1181 4880 1251 4953
rect 29 2854 99 2880
rect 157 2800 227 2880
rect 285 2800 355 2880
rect 413 2800 483 2880
rect 541 2800 611 2880
rect 93 2772 611 2800
rect 93 2738 111 2772
rect 145 2738 611 2772
rect 93 2710 611 2738
rect 669 2800 739 2880
rect 797 2800 867 2880
rect 925 2800 995 2880
rect 1053 2800 1123 2880
rect 1181 2854 1251 2880
rect 669 2772 1187 2800
rect 669 2738 1135 2772
rect 1169 2738 1187 2772
rect 669 2710 1187 2738
rect 93 2142 867 2170
rect 93 2108 111 2142
rect 145 2108 867 2142
rect 93 2080 867 2108
rect 29 2000 99 2026
rect 157 2000 227 2080
rect 285 2000 355 2080
rect 413 2000 483 2080
rect 541 2000 611 2080
rect 669 2000 739 2080
rect 797 2000 867 2080
rect 925 2142 1699 2170
rect 925 2108 1647 2142
rect 1681 2108 1699 2142
rect 925 2080 1699 2108
rect 925 2000 995 2080
rect 1053 2000 1123 2080
rect 1181 2000 1251 2080
rect 1309 2000 1379 2080
rect 1437 2000 1507 2080
rect 1565 2000 1635 2080
rect 1693 2000 1763 2026
rect 29 -73 99 0
rect 157 -26 227 0
rect 285 -26 355 0
rect 413 -26 483 0
rect 541 -26 611 0
rect 669 -26 739 0
rect 797 -26 867 0
rect 925 -26 995 0
rect 1053 -26 1123 0
rect 1181 -26 1251 0
rect 1309 -26 1379 0
rect 1437 -26 1507 0
rect 1565 -26 1635 0
rect 29 -107 47 -73
rect 81 -107 99 -73
rect 29 -123 99 -107
rect 1693 -73 1763 0
rect 1693 -107 1711 -73
rect 1745 -107 1763 -73
rect 1693 -123 1763 -107
<< polycont >>
rect 47 4953 81 4987
rect 1199 4953 1233 4987
rect 111 2738 145 2772
rect 1135 2738 1169 2772
rect 111 2108 145 2142
rect 1647 2108 1681 2142
rect 47 -107 81 -73
rect 1711 -107 1745 -73
<< locali >>
rect -749 5806 2701 5830
rect -749 5797 -716 5806
rect -682 5797 2634 5806
rect 2668 5797 2701 5806
rect -749 5763 -725 5797
rect 2677 5763 2701 5797
rect -749 -883 -716 5763
rect -682 5730 2634 5763
rect -682 -850 -649 5730
rect -379 5436 2331 5460
rect -379 5427 -346 5436
rect -312 5427 2264 5436
rect 2298 5427 2331 5436
rect -379 5393 -355 5427
rect 2307 5393 2331 5427
rect -379 -513 -346 5393
rect -312 5360 2264 5393
rect -312 -480 -279 5360
rect -29 5117 1309 5150
rect -29 5083 -5 5117
rect 1285 5083 1309 5117
rect -29 5050 1309 5083
rect 47 4987 81 5003
rect 47 4937 81 4953
rect 1199 4987 1233 5003
rect 1199 4937 1233 4953
rect -17 4868 17 4884
rect -17 2876 17 2892
rect 111 4868 145 4884
rect 111 2876 145 2892
rect 239 4868 273 4884
rect 239 2876 273 2892
rect 367 4868 401 4884
rect 367 2876 401 2892
rect 495 4868 529 4884
rect 495 2876 529 2892
rect 623 4868 657 4884
rect 623 2876 657 2892
rect 751 4868 785 4884
rect 751 2876 785 2892
rect 879 4868 913 4884
rect 879 2876 913 2892
rect 1007 4868 1041 4884
rect 1007 2876 1041 2892
rect 1135 4868 1169 4884
rect 1135 2876 1169 2892
rect 1263 4868 1297 4884
rect 1263 2876 1297 2892
rect 111 2772 145 2788
rect 111 2722 145 2738
rect 1135 2772 1169 2788
rect 1135 2722 1169 2738
rect 111 2142 145 2158
rect 111 2092 145 2108
rect 1647 2142 1681 2158
rect 1647 2092 1681 2108
rect -17 1988 17 2004
rect -17 -4 17 12
rect 111 1988 145 2004
rect 111 -4 145 12
rect 239 1988 273 2004
rect 239 -4 273 12
rect 367 1988 401 2004
rect 367 -4 401 12
rect 495 1988 529 2004
rect 495 -4 529 12
rect 623 1988 657 2004
rect 623 -4 657 12
rect 751 1988 785 2004
rect 751 -4 785 12
rect 879 1988 913 2004
rect 879 -4 913 12
rect 1007 1988 1041 2004
rect 1007 -4 1041 12
rect 1135 1988 1169 2004
rect 1135 -4 1169 12
rect 1263 1988 1297 2004
rect 1263 -4 1297 12
rect 1391 1988 1425 2004
rect 1391 -4 1425 12
rect 1519 1988 1553 2004
rect 1519 -4 1553 12
rect 1647 1988 1681 2004
rect 1647 -4 1681 12
rect 1775 1988 1809 2004
rect 1775 -4 1809 12
rect 47 -73 81 -57
rect 47 -123 81 -107
rect 1711 -73 1745 -57
rect 1711 -123 1745 -107
rect -29 -203 1821 -170
rect -29 -237 -5 -203
rect 1797 -237 1821 -203
rect -29 -270 1821 -237
rect 2231 -480 2264 5360
rect -312 -513 2264 -480
rect 2298 -513 2331 5393
rect -379 -547 -355 -513
rect 2307 -547 2331 -513
rect -379 -556 -346 -547
rect -312 -556 2264 -547
rect 2298 -556 2331 -547
rect -379 -580 2331 -556
rect 2601 -850 2634 5730
rect -682 -883 2634 -850
rect 2668 -883 2701 5763
rect -749 -917 -725 -883
rect 2677 -917 2701 -883
rect -749 -926 -716 -917
rect -682 -926 2634 -917
rect 2668 -926 2701 -917
rect -749 -950 2701 -926
<< viali >>
rect -716 5797 -682 5806
rect 2634 5797 2668 5806
rect -725 5763 2677 5797
rect -716 -883 -682 5763
rect -346 5427 -312 5436
rect 2264 5427 2298 5436
rect -355 5393 2307 5427
rect -346 -513 -312 5393
rect -5 5083 1285 5117
rect 47 4953 81 4987
rect 1199 4953 1233 4987
rect -17 2900 17 4860
rect 111 2900 145 4860
rect 239 2900 273 4860
rect 367 2900 401 4860
rect 495 2900 529 4860
rect 623 2900 657 4860
rect 751 2900 785 4860
rect 879 2900 913 4860
rect 1007 2900 1041 4860
rect 1135 2900 1169 4860
rect 1263 2900 1297 4860
rect 111 2738 145 2772
rect 1135 2738 1169 2772
rect 111 2108 145 2142
rect 1647 2108 1681 2142
rect -17 20 17 1980
rect 111 20 145 1980
rect 239 20 273 1980
rect 367 20 401 1980
rect 495 20 529 1980
rect 623 20 657 1980
rect 751 20 785 1980
rect 879 20 913 1980
rect 1007 20 1041 1980
rect 1135 20 1169 1980
rect 1263 20 1297 1980
rect 1391 20 1425 1980
rect 1519 20 1553 1980
rect 1647 20 1681 1980
rect 1775 20 1809 1980
rect 47 -107 81 -73
rect 1711 -107 1745 -73
rect -5 -237 1797 -203
rect 2264 -513 2298 5393
rect -355 -547 2307 -513
rect -346 -556 -312 -547
rect 2264 -556 2298 -547
rect 2634 -883 2668 5763
rect -725 -917 2677 -883
rect -716 -926 -682 -917
rect 2634 -926 2668 -917
<< metal1 >>
rect -749 5806 2701 5830
rect -749 5797 -716 5806
rect -682 5797 2634 5806
rect 2668 5797 2701 5806
rect -749 5763 -725 5797
rect 2677 5763 2701 5797
rect -749 -883 -716 5763
rect -682 5730 2634 5763
rect -682 -850 -649 5730
rect -379 5436 2331 5460
rect -379 5427 -346 5436
rect -312 5427 2264 5436
rect 2298 5427 2331 5436
rect -379 5393 -355 5427
rect 2307 5393 2331 5427
rect -379 -513 -346 5393
rect -312 5360 2264 5393
rect -312 5150 -279 5360
rect 2231 5150 2264 5360
rect -312 5117 2264 5150
rect -312 5083 -5 5117
rect 1285 5083 2264 5117
rect -312 5050 2264 5083
rect -312 -480 -279 5050
rect -26 4987 154 5050
rect -26 4953 47 4987
rect 81 4953 154 4987
rect -26 4860 154 4953
rect -26 2900 -17 4860
rect 17 2900 26 4860
rect -26 2888 26 2900
rect 102 2900 111 4860
rect 145 2900 154 4860
rect 102 2888 154 2900
rect 230 4860 282 4872
rect 230 2900 239 4860
rect 273 2900 282 4860
rect 102 2772 154 2784
rect 102 2738 111 2772
rect 145 2738 154 2772
rect 102 2466 154 2738
rect 230 2626 282 2900
rect 358 4860 410 5050
rect 358 2900 367 4860
rect 401 2900 410 4860
rect 358 2888 410 2900
rect 486 4860 538 4872
rect 486 2900 495 4860
rect 529 2900 538 4860
rect 230 2568 282 2574
rect 486 2626 538 2900
rect 614 4860 666 5050
rect 614 2900 623 4860
rect 657 2900 666 4860
rect 614 2888 666 2900
rect 742 4860 794 4872
rect 742 2900 751 4860
rect 785 2900 794 4860
rect 486 2568 538 2574
rect 102 2142 154 2414
rect 742 2466 794 2900
rect 870 4860 922 5050
rect 1126 4987 1306 5050
rect 1126 4953 1199 4987
rect 1233 4953 1306 4987
rect 870 2900 879 4860
rect 913 2900 922 4860
rect 870 2888 922 2900
rect 998 4860 1050 4872
rect 998 2900 1007 4860
rect 1041 2900 1050 4860
rect 742 2408 794 2414
rect 998 2466 1050 2900
rect 1126 4860 1306 4953
rect 1126 2900 1135 4860
rect 1169 2900 1178 4860
rect 1126 2888 1178 2900
rect 1254 2900 1263 4860
rect 1297 2900 1306 4860
rect 1254 2888 1306 2900
rect 1126 2772 1178 2784
rect 1126 2738 1135 2772
rect 1169 2738 1178 2772
rect 1126 2626 1178 2738
rect 1126 2568 1178 2574
rect 1895 2626 1947 2632
rect 102 2108 111 2142
rect 145 2108 154 2142
rect 102 2096 154 2108
rect 230 2306 282 2312
rect -26 1980 26 1992
rect -26 20 -17 1980
rect 17 20 26 1980
rect 102 1980 154 1992
rect 102 20 111 1980
rect 145 20 154 1980
rect -26 -73 154 20
rect 230 1980 282 2254
rect 486 2306 538 2312
rect 230 20 239 1980
rect 273 20 282 1980
rect 230 8 282 20
rect 358 1980 410 1992
rect 358 20 367 1980
rect 401 20 410 1980
rect -26 -107 47 -73
rect 81 -107 154 -73
rect -26 -170 154 -107
rect 358 -170 410 20
rect 486 1980 538 2254
rect 742 2306 794 2312
rect 486 20 495 1980
rect 529 20 538 1980
rect 486 8 538 20
rect 614 1980 666 1992
rect 614 20 623 1980
rect 657 20 666 1980
rect 614 -170 666 20
rect 742 1980 794 2254
rect 742 20 751 1980
rect 785 20 794 1980
rect 742 8 794 20
rect 870 1980 922 1992
rect 870 20 879 1980
rect 913 20 922 1980
rect 870 -170 922 20
rect 998 1980 1050 2414
rect 1254 2466 1306 2472
rect 998 20 1007 1980
rect 1041 20 1050 1980
rect 998 8 1050 20
rect 1126 1980 1178 1992
rect 1126 20 1135 1980
rect 1169 20 1178 1980
rect 1126 -170 1178 20
rect 1254 1980 1306 2414
rect 1510 2466 1562 2472
rect 1254 20 1263 1980
rect 1297 20 1306 1980
rect 1254 8 1306 20
rect 1382 1980 1434 1992
rect 1382 20 1391 1980
rect 1425 20 1434 1980
rect 1382 -170 1434 20
rect 1510 1980 1562 2414
rect 1638 2306 1690 2312
rect 1638 2142 1690 2254
rect 1895 2306 1947 2574
rect 1895 2248 1947 2254
rect 1638 2108 1647 2142
rect 1681 2108 1690 2142
rect 1638 2096 1690 2108
rect 1510 20 1519 1980
rect 1553 20 1562 1980
rect 1510 8 1562 20
rect 1638 1980 1690 1992
rect 1638 20 1647 1980
rect 1681 20 1690 1980
rect 1766 1980 1818 1992
rect 1766 20 1775 1980
rect 1809 20 1818 1980
rect 1638 -73 1818 20
rect 1638 -107 1711 -73
rect 1745 -107 1818 -73
rect 1638 -170 1818 -107
rect -29 -203 1821 -170
rect -29 -237 -5 -203
rect 1797 -237 1821 -203
rect -29 -270 1821 -237
rect 2231 -480 2264 5050
rect -312 -513 2264 -480
rect 2298 -513 2331 5393
rect -379 -547 -355 -513
rect 2307 -547 2331 -513
rect -379 -556 -346 -547
rect -312 -556 2264 -547
rect 2298 -556 2331 -547
rect -379 -580 2331 -556
rect 2601 -850 2634 5730
rect -682 -883 2634 -850
rect 2668 -883 2701 5763
rect -749 -917 -725 -883
rect 2677 -917 2701 -883
rect -749 -926 -716 -917
rect -682 -926 2634 -917
rect 2668 -926 2701 -917
rect -749 -950 2701 -926
<< via1 >>
rect 230 2574 282 2626
rect 486 2574 538 2626
rect 102 2414 154 2466
rect 742 2414 794 2466
rect 1126 2574 1178 2626
rect 1895 2574 1947 2626
rect 998 2414 1050 2466
rect 230 2254 282 2306
rect 486 2254 538 2306
rect 742 2254 794 2306
rect 1254 2414 1306 2466
rect 1510 2414 1562 2466
rect 1638 2254 1690 2306
rect 1895 2254 1947 2306
<< metal2 >>
rect -29 2626 1981 2640
rect -29 2574 230 2626
rect 282 2574 486 2626
rect 538 2574 1126 2626
rect 1178 2574 1895 2626
rect 1947 2574 1981 2626
rect -29 2560 1981 2574
rect -29 2466 1801 2480
rect -29 2414 102 2466
rect 154 2414 742 2466
rect 794 2414 998 2466
rect 1050 2414 1254 2466
rect 1306 2414 1510 2466
rect 1562 2414 1801 2466
rect -29 2400 1801 2414
rect -29 2306 1981 2320
rect -29 2254 230 2306
rect 282 2254 486 2306
rect 538 2254 742 2306
rect 794 2254 1638 2306
rect 1690 2254 1895 2306
rect 1947 2254 1981 2306
rect -29 2240 1981 2254
<< labels >>
rlabel metal1 11 -270 91 -170 0 in
port 1 nsew
rlabel metal1 11 5050 91 5150 0 out
port 2 nsew
rlabel metal2 11 2240 91 2320 0 a
port 3 nsew
rlabel metal2 11 2400 91 2480 0 b
port 4 nsew
rlabel metal1 -749 -750 -649 -650 0 vss
port 5 nsew
<< properties >>
string generated_by layout/xc_switch.tcl
<< end >>
