magic
tech sky130A
magscale 1 2
timestamp 1798132425
<< checkpaint >>
rect -2009 -2240 3289 4350
<< dnwell >>
rect -409 -640 1689 2750
<< nwell >>
rect -529 2470 1809 2870
rect -529 -360 -129 2470
rect 1409 -360 1809 2470
rect -529 -760 1809 -360
<< pwell >>
rect -129 -360 1409 2470
<< nmoslvt >>
rect 29 140 99 2140
rect 157 140 227 2140
rect 285 140 355 2140
rect 413 140 483 2140
rect 541 140 611 2140
rect 669 140 739 2140
rect 797 140 867 2140
rect 925 140 995 2140
rect 1053 140 1123 2140
rect 1181 140 1251 2140
<< ndiff >>
rect -29 2128 29 2140
rect -29 152 -17 2128
rect 17 152 29 2128
rect -29 140 29 152
rect 99 2128 157 2140
rect 99 152 111 2128
rect 145 152 157 2128
rect 99 140 157 152
rect 227 2128 285 2140
rect 227 152 239 2128
rect 273 152 285 2128
rect 227 140 285 152
rect 355 2128 413 2140
rect 355 152 367 2128
rect 401 152 413 2128
rect 355 140 413 152
rect 483 2128 541 2140
rect 483 152 495 2128
rect 529 152 541 2128
rect 483 140 541 152
rect 611 2128 669 2140
rect 611 152 623 2128
rect 657 152 669 2128
rect 611 140 669 152
rect 739 2128 797 2140
rect 739 152 751 2128
rect 785 152 797 2128
rect 739 140 797 152
rect 867 2128 925 2140
rect 867 152 879 2128
rect 913 152 925 2128
rect 867 140 925 152
rect 995 2128 1053 2140
rect 995 152 1007 2128
rect 1041 152 1053 2128
rect 995 140 1053 152
rect 1123 2128 1181 2140
rect 1123 152 1135 2128
rect 1169 152 1181 2128
rect 1123 140 1181 152
rect 1251 2128 1309 2140
rect 1251 152 1263 2128
rect 1297 152 1309 2128
rect 1251 140 1309 152
<< ndiffc >>
rect -17 152 17 2128
rect 111 152 145 2128
rect 239 152 273 2128
rect 367 152 401 2128
rect 495 152 529 2128
rect 623 152 657 2128
rect 751 152 785 2128
rect 879 152 913 2128
rect 1007 152 1041 2128
rect 1135 152 1169 2128
rect 1263 152 1297 2128
<< psubdiff >>
rect -749 3066 2029 3090
rect -749 3057 -716 3066
rect -682 3057 1962 3066
rect 1996 3057 2029 3066
rect -749 3023 -725 3057
rect 2005 3023 2029 3057
rect -749 -913 -716 3023
rect -682 2990 1962 3023
rect -682 -880 -649 2990
rect -29 2377 1309 2410
rect -29 2343 -5 2377
rect 1285 2343 1309 2377
rect -29 2310 1309 2343
rect 1929 -880 1962 2990
rect -682 -913 1962 -880
rect 1996 -913 2029 3023
rect -749 -947 -725 -913
rect 2005 -947 2029 -913
rect -749 -956 -716 -947
rect -682 -956 1962 -947
rect 1996 -956 2029 -947
rect -749 -980 2029 -956
<< nsubdiff >>
rect -379 2696 1659 2720
rect -379 2687 -346 2696
rect -312 2687 1592 2696
rect 1626 2687 1659 2696
rect -379 2653 -355 2687
rect 1635 2653 1659 2687
rect -379 -543 -346 2653
rect -312 2620 1592 2653
rect -312 -510 -279 2620
rect 1559 -510 1592 2620
rect -312 -543 1592 -510
rect 1626 -543 1659 2653
rect -379 -577 -355 -543
rect 1635 -577 1659 -543
rect -379 -586 -346 -577
rect -312 -586 1592 -577
rect 1626 -586 1659 -577
rect -379 -610 1659 -586
<< psubdiffcont >>
rect -716 3057 -682 3066
rect 1962 3057 1996 3066
rect -725 3023 2005 3057
rect -716 -913 -682 3023
rect -5 2343 1285 2377
rect 1962 -913 1996 3023
rect -725 -947 2005 -913
rect -716 -956 -682 -947
rect 1962 -956 1996 -947
<< nsubdiffcont >>
rect -346 2687 -312 2696
rect 1592 2687 1626 2696
rect -355 2653 1635 2687
rect -346 -543 -312 2653
rect 1592 -543 1626 2653
rect -355 -577 1635 -543
rect -346 -586 -312 -577
rect 1592 -586 1626 -577
<< poly >>
rect 29 2247 99 2263
rect 29 2213 47 2247
rect 81 2213 99 2247
rect 29 2140 99 2213
rect 1181 2247 1251 2263
rect 1181 2213 1199 2247
rect 1233 2213 1251 2247
rect 157 2140 227 2166
rect 285 2140 355 2166
rect 413 2140 483 2166
rect 541 2140 611 2166
rect 669 2140 739 2166
rect 797 2140 867 2166
rect 925 2140 995 2166
rect 1053 2140 1123 2166
rect 1181 2140 1251 2213
rect 29 114 99 140
rect 157 60 227 140
rect 285 60 355 140
rect 413 60 483 140
rect 541 60 611 140
rect 93 32 611 60
rect 93 -2 111 32
rect 145 -2 611 32
rect 93 -30 611 -2
rect 669 60 739 140
rect 797 60 867 140
rect 925 60 995 140
rect 1053 60 1123 140
rect 1181 114 1251 140
rect 669 32 1187 60
rect 669 -2 1135 32
rect 1169 -2 1187 32
rect 669 -30 1187 -2
<< polycont >>
rect 47 2213 81 2247
rect 1199 2213 1233 2247
rect 111 -2 145 32
rect 1135 -2 1169 32
<< locali >>
rect -749 3066 2029 3090
rect -749 3057 -716 3066
rect -682 3057 1962 3066
rect 1996 3057 2029 3066
rect -749 3023 -725 3057
rect 2005 3023 2029 3057
rect -749 -913 -716 3023
rect -682 2990 1962 3023
rect -682 -880 -649 2990
rect -379 2696 1659 2720
rect -379 2687 -346 2696
rect -312 2687 1592 2696
rect 1626 2687 1659 2696
rect -379 2653 -355 2687
rect 1635 2653 1659 2687
rect -379 -543 -346 2653
rect -312 2620 1592 2653
rect -312 -510 -279 2620
rect -29 2377 1309 2410
rect -29 2343 -5 2377
rect 1285 2343 1309 2377
rect -29 2310 1309 2343
rect 47 2247 81 2263
rect 47 2197 81 2213
rect 1199 2247 1233 2263
rect 1199 2197 1233 2213
rect -17 2128 17 2144
rect -17 136 17 152
rect 111 2128 145 2144
rect 111 136 145 152
rect 239 2128 273 2144
rect 239 136 273 152
rect 367 2128 401 2144
rect 367 136 401 152
rect 495 2128 529 2144
rect 495 136 529 152
rect 623 2128 657 2144
rect 623 136 657 152
rect 751 2128 785 2144
rect 751 136 785 152
rect 879 2128 913 2144
rect 879 136 913 152
rect 1007 2128 1041 2144
rect 1007 136 1041 152
rect 1135 2128 1169 2144
rect 1135 136 1169 152
rect 1263 2128 1297 2144
rect 1263 136 1297 152
rect 111 32 145 48
rect 111 -18 145 -2
rect 1135 32 1169 48
rect 1135 -18 1169 -2
rect 1559 -510 1592 2620
rect -312 -543 1592 -510
rect 1626 -543 1659 2653
rect -379 -577 -355 -543
rect 1635 -577 1659 -543
rect -379 -586 -346 -577
rect -312 -586 1592 -577
rect 1626 -586 1659 -577
rect -379 -610 1659 -586
rect 1929 -880 1962 2990
rect -682 -913 1962 -880
rect 1996 -913 2029 3023
rect -749 -947 -725 -913
rect 2005 -947 2029 -913
rect -749 -956 -716 -947
rect -682 -956 1962 -947
rect 1996 -956 2029 -947
rect -749 -980 2029 -956
<< viali >>
rect -716 3057 -682 3066
rect 1962 3057 1996 3066
rect -725 3023 2005 3057
rect -716 -913 -682 3023
rect -346 2687 -312 2696
rect 1592 2687 1626 2696
rect -355 2653 1635 2687
rect -346 -543 -312 2653
rect -5 2343 1285 2377
rect 47 2213 81 2247
rect 1199 2213 1233 2247
rect -17 160 17 2120
rect 111 160 145 2120
rect 239 160 273 2120
rect 367 160 401 2120
rect 495 160 529 2120
rect 623 160 657 2120
rect 751 160 785 2120
rect 879 160 913 2120
rect 1007 160 1041 2120
rect 1135 160 1169 2120
rect 1263 160 1297 2120
rect 111 -2 145 32
rect 1135 -2 1169 32
rect 1592 -543 1626 2653
rect -355 -577 1635 -543
rect -346 -586 -312 -577
rect 1592 -586 1626 -577
rect 1962 -913 1996 3023
rect -725 -947 2005 -913
rect -716 -956 -682 -947
rect 1962 -956 1996 -947
<< metal1 >>
rect -749 3066 2029 3090
rect -749 3057 -716 3066
rect -682 3057 1962 3066
rect 1996 3057 2029 3066
rect -749 3023 -725 3057
rect 2005 3023 2029 3057
rect -749 -913 -716 3023
rect -682 2990 1962 3023
rect -682 -880 -649 2990
rect -379 2696 1659 2720
rect -379 2687 -346 2696
rect -312 2687 1592 2696
rect 1626 2687 1659 2696
rect -379 2653 -355 2687
rect 1635 2653 1659 2687
rect -379 -543 -346 2653
rect -312 2620 1592 2653
rect -312 2410 -279 2620
rect 1559 2410 1592 2620
rect -312 2386 1592 2410
rect -312 2377 166 2386
rect 218 2377 422 2386
rect 474 2377 678 2386
rect 730 2377 934 2386
rect 986 2377 1190 2386
rect 1242 2377 1592 2386
rect -312 2343 -5 2377
rect 1285 2343 1592 2377
rect -312 2334 166 2343
rect 218 2334 422 2343
rect 474 2334 678 2343
rect 730 2334 934 2343
rect 986 2334 1190 2343
rect 1242 2334 1592 2343
rect -312 2310 1592 2334
rect -312 -510 -279 2310
rect -26 2247 154 2310
rect -26 2213 47 2247
rect 81 2213 154 2247
rect -26 2120 154 2213
rect -26 160 -17 2120
rect 17 160 26 2120
rect -26 148 26 160
rect 102 160 111 2120
rect 145 160 154 2120
rect 102 148 154 160
rect 230 2120 282 2132
rect 230 160 239 2120
rect 273 160 282 2120
rect 102 32 154 44
rect 102 -2 111 32
rect 145 -2 154 32
rect 102 -194 154 -2
rect 102 -252 154 -246
rect 230 -194 282 160
rect 358 2120 410 2310
rect 358 160 367 2120
rect 401 160 410 2120
rect 358 148 410 160
rect 486 2120 538 2132
rect 486 160 495 2120
rect 529 160 538 2120
rect 230 -252 282 -246
rect 486 -194 538 160
rect 614 2120 666 2310
rect 614 160 623 2120
rect 657 160 666 2120
rect 614 148 666 160
rect 742 2120 794 2132
rect 742 160 751 2120
rect 785 160 794 2120
rect 486 -252 538 -246
rect 614 -194 666 -188
rect 614 -252 666 -246
rect 742 -194 794 160
rect 870 2120 922 2310
rect 1126 2247 1306 2310
rect 1126 2213 1199 2247
rect 1233 2213 1306 2247
rect 870 160 879 2120
rect 913 160 922 2120
rect 870 148 922 160
rect 998 2120 1050 2132
rect 998 160 1007 2120
rect 1041 160 1050 2120
rect 742 -252 794 -246
rect 998 -194 1050 160
rect 1126 2120 1306 2213
rect 1126 160 1135 2120
rect 1169 160 1178 2120
rect 1126 148 1178 160
rect 1254 160 1263 2120
rect 1297 160 1306 2120
rect 1254 148 1306 160
rect 998 -252 1050 -246
rect 1126 32 1178 44
rect 1126 -2 1135 32
rect 1169 -2 1178 32
rect 1126 -194 1178 -2
rect 1126 -252 1178 -246
rect 1559 -510 1592 2310
rect -312 -543 1592 -510
rect 1626 -543 1659 2653
rect -379 -577 -355 -543
rect 1635 -577 1659 -543
rect -379 -586 -346 -577
rect -312 -586 1592 -577
rect 1626 -586 1659 -577
rect -379 -610 1659 -586
rect 1929 -880 1962 2990
rect -682 -913 1962 -880
rect 1996 -913 2029 3023
rect -749 -947 -725 -913
rect 2005 -947 2029 -913
rect -749 -956 -716 -947
rect -682 -956 1962 -947
rect 1996 -956 2029 -947
rect -749 -980 2029 -956
<< via1 >>
rect 166 2377 218 2386
rect 422 2377 474 2386
rect 678 2377 730 2386
rect 934 2377 986 2386
rect 1190 2377 1242 2386
rect 166 2343 218 2377
rect 422 2343 474 2377
rect 678 2343 730 2377
rect 934 2343 986 2377
rect 1190 2343 1242 2377
rect 166 2334 218 2343
rect 422 2334 474 2343
rect 678 2334 730 2343
rect 934 2334 986 2343
rect 1190 2334 1242 2343
rect 102 -246 154 -194
rect 230 -246 282 -194
rect 486 -246 538 -194
rect 614 -246 666 -194
rect 742 -246 794 -194
rect 998 -246 1050 -194
rect 1126 -246 1178 -194
<< metal2 >>
rect -29 2386 1309 2480
rect -29 2334 166 2386
rect 218 2334 422 2386
rect 474 2334 678 2386
rect 730 2334 934 2386
rect 986 2334 1190 2386
rect 1242 2334 1309 2386
rect -29 2240 1309 2334
rect -29 -194 1309 -180
rect -29 -246 102 -194
rect 154 -246 230 -194
rect 282 -246 486 -194
rect 538 -246 614 -194
rect 666 -246 742 -194
rect 794 -246 998 -194
rect 1050 -246 1126 -194
rect 1178 -246 1309 -194
rect -29 -260 1309 -246
<< labels >>
rlabel metal2 11 -260 91 -180 0 in
port 1 nsew
rlabel metal1 11 2310 91 2410 0 out
port 2 nsew
rlabel metal1 -749 -780 -649 -680 0 vss
port 3 nsew
<< properties >>
string generated_by layout/sd_diode.tcl
<< end >>
