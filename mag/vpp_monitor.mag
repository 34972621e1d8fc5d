magic
tech sky130A
magscale 1 2
timestamp 1798151685
<< checkpaint >>
rect -1460 -3260 41400 5600
<< dnwell >>
rect 220 -1580 5700 -160
rect 7140 -1580 12620 -160
<< nwell >>
rect 0 2720 8400 4040
rect 100 -440 5820 -40
rect 100 -1300 500 -440
rect 5420 -1300 5820 -440
rect 100 -1700 5820 -1300
rect 7020 -440 12740 -40
rect 7020 -1300 7420 -440
rect 12340 -1300 12740 -440
rect 7020 -1700 12740 -1300
<< pwell >>
rect 500 -1300 5420 -440
rect 7420 -1300 12340 -440
<< mvnmos >>
rect 960 -1120 4960 -640
rect 7880 -1120 11880 -640
rect 21600 -480 25600 0
rect 25720 -480 29720 0
rect 30120 -700 34120 0
rect 34520 -200 34720 0
rect 35120 -84 35920 0
rect 36040 -84 36440 0
rect 36840 -400 37240 0
rect 37640 -84 37840 0
rect 38240 -400 38640 0
<< mvpmos >>
rect 420 2920 2020 3720
rect 2140 2920 3740 3720
rect 4140 2920 4940 3720
rect 5340 2920 6140 3004
rect 6260 2920 6660 3004
rect 7060 2920 7460 3320
rect 7860 2920 7960 3120
rect 8080 2920 8180 3120
<< mvnnmos >>
rect 13140 -200 17140 0
rect 17200 -200 21200 0
<< mvndiff >>
rect 13040 -12 13140 0
rect 13040 -188 13073 -12
rect 13107 -188 13140 -12
rect 860 -652 960 -640
rect 860 -1108 893 -652
rect 927 -1108 960 -652
rect 860 -1120 960 -1108
rect 4960 -652 5060 -640
rect 4960 -1108 4993 -652
rect 5027 -1108 5060 -652
rect 4960 -1120 5060 -1108
rect 13040 -200 13140 -188
rect 17140 -200 17200 0
rect 21200 -12 21300 0
rect 21200 -188 21233 -12
rect 21267 -188 21300 -12
rect 21200 -200 21300 -188
rect 21500 -12 21600 0
rect 7780 -652 7880 -640
rect 7780 -1108 7813 -652
rect 7847 -1108 7880 -652
rect 7780 -1120 7880 -1108
rect 11880 -652 11980 -640
rect 11880 -1108 11913 -652
rect 11947 -1108 11980 -652
rect 11880 -1120 11980 -1108
rect 21500 -468 21533 -12
rect 21567 -468 21600 -12
rect 21500 -480 21600 -468
rect 25600 -12 25720 0
rect 25600 -468 25643 -12
rect 25677 -468 25720 -12
rect 25600 -480 25720 -468
rect 29720 -12 29820 0
rect 29720 -468 29753 -12
rect 29787 -468 29820 -12
rect 29720 -480 29820 -468
rect 30020 -12 30120 0
rect 30020 -688 30053 -12
rect 30087 -688 30120 -12
rect 30020 -700 30120 -688
rect 34120 -12 34220 0
rect 34120 -688 34153 -12
rect 34187 -688 34220 -12
rect 34420 -12 34520 0
rect 34420 -188 34453 -12
rect 34487 -188 34520 -12
rect 34420 -200 34520 -188
rect 34720 -12 34820 0
rect 34720 -188 34753 -12
rect 34787 -188 34820 -12
rect 35020 -12 35120 0
rect 35020 -72 35053 -12
rect 35087 -72 35120 -12
rect 35020 -84 35120 -72
rect 35920 -12 36040 0
rect 35920 -72 35963 -12
rect 35997 -72 36040 -12
rect 35920 -84 36040 -72
rect 36440 -12 36540 0
rect 36440 -72 36473 -12
rect 36507 -72 36540 -12
rect 36440 -84 36540 -72
rect 36740 -12 36840 0
rect 34720 -200 34820 -188
rect 36740 -388 36773 -12
rect 36807 -388 36840 -12
rect 36740 -400 36840 -388
rect 37240 -12 37340 0
rect 37240 -388 37273 -12
rect 37307 -388 37340 -12
rect 37540 -12 37640 0
rect 37540 -72 37573 -12
rect 37607 -72 37640 -12
rect 37540 -84 37640 -72
rect 37840 -12 37940 0
rect 37840 -72 37873 -12
rect 37907 -72 37940 -12
rect 37840 -84 37940 -72
rect 38140 -12 38240 0
rect 37240 -400 37340 -388
rect 38140 -388 38173 -12
rect 38207 -388 38240 -12
rect 38140 -400 38240 -388
rect 38640 -12 38740 0
rect 38640 -388 38673 -12
rect 38707 -388 38740 -12
rect 38640 -400 38740 -388
rect 34120 -700 34220 -688
<< mvpdiff >>
rect 320 3708 420 3720
rect 320 2932 353 3708
rect 387 2932 420 3708
rect 320 2920 420 2932
rect 2020 3708 2140 3720
rect 2020 2932 2063 3708
rect 2097 2932 2140 3708
rect 2020 2920 2140 2932
rect 3740 3708 3840 3720
rect 3740 2932 3773 3708
rect 3807 2932 3840 3708
rect 3740 2920 3840 2932
rect 4040 3708 4140 3720
rect 4040 2932 4073 3708
rect 4107 2932 4140 3708
rect 4040 2920 4140 2932
rect 4940 3708 5040 3720
rect 4940 2932 4973 3708
rect 5007 2932 5040 3708
rect 6960 3308 7060 3320
rect 4940 2920 5040 2932
rect 5240 2992 5340 3004
rect 5240 2932 5273 2992
rect 5307 2932 5340 2992
rect 5240 2920 5340 2932
rect 6140 2992 6260 3004
rect 6140 2932 6183 2992
rect 6217 2932 6260 2992
rect 6140 2920 6260 2932
rect 6660 2992 6760 3004
rect 6660 2932 6693 2992
rect 6727 2932 6760 2992
rect 6660 2920 6760 2932
rect 6960 2932 6993 3308
rect 7027 2932 7060 3308
rect 6960 2920 7060 2932
rect 7460 3308 7560 3320
rect 7460 2932 7493 3308
rect 7527 2932 7560 3308
rect 7460 2920 7560 2932
rect 7760 3108 7860 3120
rect 7760 2932 7793 3108
rect 7827 2932 7860 3108
rect 7760 2920 7860 2932
rect 7960 3108 8080 3120
rect 7960 2932 8003 3108
rect 8037 2932 8080 3108
rect 7960 2920 8080 2932
rect 8180 3108 8280 3120
rect 8180 2932 8213 3108
rect 8247 2932 8280 3108
rect 8180 2920 8280 2932
<< mvndiffc >>
rect 13073 -188 13107 -12
rect 893 -1108 927 -652
rect 4993 -1108 5027 -652
rect 21233 -188 21267 -12
rect 7813 -1108 7847 -652
rect 11913 -1108 11947 -652
rect 21533 -468 21567 -12
rect 25643 -468 25677 -12
rect 29753 -468 29787 -12
rect 30053 -688 30087 -12
rect 34153 -688 34187 -12
rect 34453 -188 34487 -12
rect 34753 -188 34787 -12
rect 35053 -72 35087 -12
rect 35963 -72 35997 -12
rect 36473 -72 36507 -12
rect 36773 -388 36807 -12
rect 37273 -388 37307 -12
rect 37573 -72 37607 -12
rect 37873 -72 37907 -12
rect 38173 -388 38207 -12
rect 38673 -388 38707 -12
<< mvpdiffc >>
rect 353 2932 387 3708
rect 2063 2932 2097 3708
rect 3773 2932 3807 3708
rect 4073 2932 4107 3708
rect 4973 2932 5007 3708
rect 5273 2932 5307 2992
rect 6183 2932 6217 2992
rect 6693 2932 6727 2992
rect 6993 2932 7027 3308
rect 7493 2932 7527 3308
rect 7793 2932 7827 3108
rect 8003 2932 8037 3108
rect 8213 2932 8247 3108
<< mvpsubdiff >>
rect -200 4316 40140 4340
rect -200 4307 -167 4316
rect -133 4307 40073 4316
rect 40107 4307 40140 4316
rect -200 4273 -176 4307
rect 40116 4273 40140 4307
rect -200 -1933 -167 4273
rect -133 4240 40073 4273
rect -133 -1900 -100 4240
rect 680 -664 780 -640
rect 680 -1096 713 -664
rect 747 -1096 780 -664
rect 680 -1120 780 -1096
rect 5140 -664 5240 -640
rect 5140 -1096 5173 -664
rect 5207 -1096 5240 -664
rect 5140 -1120 5240 -1096
rect 7600 -664 7700 -640
rect 7600 -1096 7633 -664
rect 7667 -1096 7700 -664
rect 7600 -1120 7700 -1096
rect 12060 -664 12160 -640
rect 12060 -1096 12093 -664
rect 12127 -1096 12160 -664
rect 12060 -1120 12160 -1096
rect 40040 -1900 40073 4240
rect -133 -1933 40073 -1900
rect 40107 -1933 40140 4273
rect -200 -1967 -176 -1933
rect 40116 -1967 40140 -1933
rect -200 -1976 -167 -1967
rect -133 -1976 40073 -1967
rect 40107 -1976 40140 -1967
rect -200 -2000 40140 -1976
<< mvnsubdiff >>
rect 120 3887 8280 3920
rect 120 3853 144 3887
rect 8256 3853 8280 3887
rect 120 3820 8280 3853
rect 120 3696 220 3720
rect 120 2944 153 3696
rect 187 2944 220 3696
rect 120 2920 220 2944
rect 250 -214 5670 -190
rect 250 -223 283 -214
rect 317 -223 5603 -214
rect 5637 -223 5670 -214
rect 250 -257 274 -223
rect 5646 -257 5670 -223
rect 250 -1483 283 -257
rect 317 -290 5603 -257
rect 317 -1450 350 -290
rect 5570 -1450 5603 -290
rect 317 -1483 5603 -1450
rect 5637 -1483 5670 -257
rect 250 -1517 274 -1483
rect 5646 -1517 5670 -1483
rect 250 -1526 283 -1517
rect 317 -1526 5603 -1517
rect 5637 -1526 5670 -1517
rect 250 -1550 5670 -1526
rect 7170 -214 12590 -190
rect 7170 -223 7203 -214
rect 7237 -223 12523 -214
rect 12557 -223 12590 -214
rect 7170 -257 7194 -223
rect 12566 -257 12590 -223
rect 7170 -1483 7203 -257
rect 7237 -290 12523 -257
rect 7237 -1450 7270 -290
rect 12490 -1450 12523 -290
rect 7237 -1483 12523 -1450
rect 12557 -1483 12590 -257
rect 7170 -1517 7194 -1483
rect 12566 -1517 12590 -1483
rect 7170 -1526 7203 -1517
rect 7237 -1526 12523 -1517
rect 12557 -1526 12590 -1517
rect 7170 -1550 12590 -1526
<< mvpsubdiffcont >>
rect -167 4307 -133 4316
rect 40073 4307 40107 4316
rect -176 4273 40116 4307
rect -167 -1933 -133 4273
rect 713 -1096 747 -664
rect 5173 -1096 5207 -664
rect 7633 -1096 7667 -664
rect 12093 -1096 12127 -664
rect 40073 -1933 40107 4273
rect -176 -1967 40116 -1933
rect -167 -1976 -133 -1967
rect 40073 -1976 40107 -1967
<< mvnsubdiffcont >>
rect 144 3853 8256 3887
rect 153 2944 187 3696
rect 283 -223 317 -214
rect 5603 -223 5637 -214
rect 274 -257 5646 -223
rect 283 -1483 317 -257
rect 5603 -1483 5637 -257
rect 274 -1517 5646 -1483
rect 283 -1526 317 -1517
rect 5603 -1526 5637 -1517
rect 7203 -223 7237 -214
rect 12523 -223 12557 -214
rect 7194 -257 12566 -223
rect 7203 -1483 7237 -257
rect 12523 -1483 12557 -257
rect 7194 -1517 12566 -1483
rect 7203 -1526 7237 -1517
rect 12523 -1526 12557 -1517
<< poly >>
rect 420 3720 2020 3760
rect 2140 3720 3740 3760
rect 4140 3720 4940 3760
rect 7060 3320 7460 3360
rect 5340 3004 6140 3044
rect 6260 3004 6660 3044
rect 7860 3120 7960 3160
rect 8080 3120 8180 3160
rect 420 2830 2020 2920
rect 420 2796 1203 2830
rect 1237 2796 2020 2830
rect 420 2780 2020 2796
rect 2140 2830 3740 2920
rect 2140 2796 2923 2830
rect 2957 2796 3740 2830
rect 2140 2780 3740 2796
rect 4140 2830 4940 2920
rect 4140 2796 4523 2830
rect 4557 2796 4940 2830
rect 4140 2780 4940 2796
rect 5340 2830 6140 2920
rect 5340 2796 5723 2830
rect 5757 2796 6140 2830
rect 5340 2780 6140 2796
rect 6260 2830 6660 2920
rect 6260 2796 6443 2830
rect 6477 2796 6660 2830
rect 6260 2780 6660 2796
rect 7060 2830 7460 2920
rect 7060 2796 7243 2830
rect 7277 2796 7460 2830
rect 7060 2780 7460 2796
rect 7860 2830 7960 2920
rect 7860 2796 7893 2830
rect 7927 2796 7960 2830
rect 7860 2780 7960 2796
rect 8080 2830 8180 2920
rect 8080 2796 8113 2830
rect 8147 2796 8180 2830
rect 8080 2780 8180 2796
rect 13140 124 17140 140
rect 13140 90 15123 124
rect 15157 90 17140 124
rect 13140 0 17140 90
rect 17200 124 21200 140
rect 17200 90 19183 124
rect 19217 90 21200 124
rect 17200 0 21200 90
rect 21600 124 25600 140
rect 21600 90 23583 124
rect 23617 90 25600 124
rect 21600 0 25600 90
rect 25720 124 29720 140
rect 25720 90 27703 124
rect 27737 90 29720 124
rect 25720 0 29720 90
rect 30120 124 34120 140
rect 30120 90 32103 124
rect 32137 90 34120 124
rect 30120 0 34120 90
rect 34520 124 34720 140
rect 34520 90 34603 124
rect 34637 90 34720 124
rect 34520 0 34720 90
rect 35120 124 35920 140
rect 35120 90 35503 124
rect 35537 90 35920 124
rect 35120 0 35920 90
rect 36040 124 36440 140
rect 36040 90 36223 124
rect 36257 90 36440 124
rect 36040 0 36440 90
rect 36840 124 37240 140
rect 36840 90 37023 124
rect 37057 90 37240 124
rect 36840 0 37240 90
rect 37640 124 37840 140
rect 37640 90 37723 124
rect 37757 90 37840 124
rect 37640 0 37840 90
rect 38240 124 38640 140
rect 38240 90 38423 124
rect 38457 90 38640 124
rect 38240 0 38640 90
rect 960 -516 4960 -500
rect 960 -550 2943 -516
rect 2977 -550 4960 -516
rect 960 -640 4960 -550
rect 960 -1160 4960 -1120
rect 13140 -240 17140 -200
rect 17200 -240 21200 -200
rect 7880 -516 11880 -500
rect 7880 -550 9863 -516
rect 9897 -550 11880 -516
rect 7880 -640 11880 -550
rect 7880 -1160 11880 -1120
rect 21600 -520 25600 -480
rect 25720 -520 29720 -480
rect 35120 -124 35920 -84
rect 36040 -124 36440 -84
rect 34520 -240 34720 -200
rect 37640 -124 37840 -84
rect 36840 -440 37240 -400
rect 38240 -440 38640 -400
rect 30120 -740 34120 -700
<< polycont >>
rect 1203 2796 1237 2830
rect 2923 2796 2957 2830
rect 4523 2796 4557 2830
rect 5723 2796 5757 2830
rect 6443 2796 6477 2830
rect 7243 2796 7277 2830
rect 7893 2796 7927 2830
rect 8113 2796 8147 2830
rect 15123 90 15157 124
rect 19183 90 19217 124
rect 23583 90 23617 124
rect 27703 90 27737 124
rect 32103 90 32137 124
rect 34603 90 34637 124
rect 35503 90 35537 124
rect 36223 90 36257 124
rect 37023 90 37057 124
rect 37723 90 37757 124
rect 38423 90 38457 124
rect 2943 -550 2977 -516
rect 9863 -550 9897 -516
<< locali >>
rect -200 4316 40140 4340
rect -200 4307 -167 4316
rect -133 4307 40073 4316
rect 40107 4307 40140 4316
rect -200 4273 -176 4307
rect 40116 4273 40140 4307
rect -200 -1933 -167 4273
rect -133 4240 40073 4273
rect -133 -1900 -100 4240
rect 120 3887 8280 3920
rect 120 3853 144 3887
rect 8256 3853 8280 3887
rect 120 3820 8280 3853
rect 120 3696 220 3720
rect 120 2944 153 3696
rect 187 2944 220 3696
rect 120 2920 220 2944
rect 353 3708 387 3724
rect 353 2916 387 2932
rect 2063 3708 2097 3724
rect 2063 2916 2097 2932
rect 3773 3708 3807 3724
rect 3773 2916 3807 2932
rect 4073 3708 4107 3724
rect 4073 2916 4107 2932
rect 4973 3708 5007 3724
rect 6993 3308 7027 3324
rect 4973 2916 5007 2932
rect 5273 2992 5307 3008
rect 5273 2916 5307 2932
rect 6183 2992 6217 3008
rect 6183 2916 6217 2932
rect 6693 2992 6727 3008
rect 6693 2916 6727 2932
rect 6993 2916 7027 2932
rect 7493 3308 7527 3324
rect 7493 2916 7527 2932
rect 7793 3108 7827 3124
rect 7793 2916 7827 2932
rect 8003 3108 8037 3124
rect 8003 2916 8037 2932
rect 8213 3108 8247 3124
rect 8213 2916 8247 2932
rect 1203 2830 1237 2846
rect 1203 2780 1237 2796
rect 2923 2830 2957 2846
rect 2923 2780 2957 2796
rect 4523 2830 4557 2846
rect 4523 2780 4557 2796
rect 5723 2830 5757 2846
rect 5723 2780 5757 2796
rect 6443 2830 6477 2846
rect 6443 2780 6477 2796
rect 7243 2830 7277 2846
rect 7243 2780 7277 2796
rect 7893 2830 7927 2846
rect 7893 2780 7927 2796
rect 8113 2830 8147 2846
rect 8113 2780 8147 2796
rect 15123 124 15157 140
rect 15123 74 15157 90
rect 19183 124 19217 140
rect 19183 74 19217 90
rect 23583 124 23617 140
rect 23583 74 23617 90
rect 27703 124 27737 140
rect 27703 74 27737 90
rect 32103 124 32137 140
rect 32103 74 32137 90
rect 34603 124 34637 140
rect 34603 74 34637 90
rect 35503 124 35537 140
rect 35503 74 35537 90
rect 36223 124 36257 140
rect 36223 74 36257 90
rect 37023 124 37057 140
rect 37023 74 37057 90
rect 37723 124 37757 140
rect 37723 74 37757 90
rect 38423 124 38457 140
rect 38423 74 38457 90
rect 13073 -12 13107 4
rect 250 -214 5670 -190
rect 250 -223 283 -214
rect 317 -223 5603 -214
rect 5637 -223 5670 -214
rect 250 -257 274 -223
rect 5646 -257 5670 -223
rect 250 -1483 283 -257
rect 317 -290 5603 -257
rect 317 -1450 350 -290
rect 2943 -516 2977 -500
rect 2943 -566 2977 -550
rect 680 -664 780 -640
rect 680 -1096 713 -664
rect 747 -1096 780 -664
rect 680 -1120 780 -1096
rect 893 -652 927 -636
rect 893 -1124 927 -1108
rect 4993 -652 5027 -636
rect 4993 -1124 5027 -1108
rect 5140 -664 5240 -640
rect 5140 -1096 5173 -664
rect 5207 -1096 5240 -664
rect 5140 -1120 5240 -1096
rect 5570 -1450 5603 -290
rect 317 -1483 5603 -1450
rect 5637 -1483 5670 -257
rect 250 -1517 274 -1483
rect 5646 -1517 5670 -1483
rect 250 -1526 283 -1517
rect 317 -1526 5603 -1517
rect 5637 -1526 5670 -1517
rect 250 -1550 5670 -1526
rect 7170 -214 12590 -190
rect 13073 -204 13107 -188
rect 21233 -12 21267 4
rect 21233 -204 21267 -188
rect 21533 -12 21567 4
rect 7170 -223 7203 -214
rect 7237 -223 12523 -214
rect 12557 -223 12590 -214
rect 7170 -257 7194 -223
rect 12566 -257 12590 -223
rect 7170 -1483 7203 -257
rect 7237 -290 12523 -257
rect 7237 -1450 7270 -290
rect 9863 -516 9897 -500
rect 9863 -566 9897 -550
rect 7600 -664 7700 -640
rect 7600 -1096 7633 -664
rect 7667 -1096 7700 -664
rect 7600 -1120 7700 -1096
rect 7813 -652 7847 -636
rect 7813 -1124 7847 -1108
rect 11913 -652 11947 -636
rect 11913 -1124 11947 -1108
rect 12060 -664 12160 -640
rect 12060 -1096 12093 -664
rect 12127 -1096 12160 -664
rect 12060 -1120 12160 -1096
rect 12490 -1450 12523 -290
rect 7237 -1483 12523 -1450
rect 12557 -1483 12590 -257
rect 21533 -484 21567 -468
rect 25643 -12 25677 4
rect 25643 -484 25677 -468
rect 29753 -12 29787 4
rect 29753 -484 29787 -468
rect 30053 -12 30087 4
rect 30053 -704 30087 -688
rect 34153 -12 34187 4
rect 34453 -12 34487 4
rect 34453 -204 34487 -188
rect 34753 -12 34787 4
rect 35053 -12 35087 4
rect 35053 -88 35087 -72
rect 35963 -12 35997 4
rect 35963 -88 35997 -72
rect 36473 -12 36507 4
rect 36473 -88 36507 -72
rect 36773 -12 36807 4
rect 34753 -204 34787 -188
rect 36773 -404 36807 -388
rect 37273 -12 37307 4
rect 37573 -12 37607 4
rect 37573 -88 37607 -72
rect 37873 -12 37907 4
rect 37873 -88 37907 -72
rect 38173 -12 38207 4
rect 37273 -404 37307 -388
rect 38173 -404 38207 -388
rect 38673 -12 38707 4
rect 38673 -404 38707 -388
rect 34153 -704 34187 -688
rect 7170 -1517 7194 -1483
rect 12566 -1517 12590 -1483
rect 7170 -1526 7203 -1517
rect 7237 -1526 12523 -1517
rect 12557 -1526 12590 -1517
rect 7170 -1550 12590 -1526
rect 40040 -1900 40073 4240
rect -133 -1933 40073 -1900
rect 40107 -1933 40140 4273
rect -200 -1967 -176 -1933
rect 40116 -1967 40140 -1933
rect -200 -1976 -167 -1967
rect -133 -1976 40073 -1967
rect 40107 -1976 40140 -1967
rect -200 -2000 40140 -1976
<< viali >>
rect -167 4307 -133 4316
rect 40073 4307 40107 4316
rect -176 4273 40116 4307
rect -167 -1933 -133 4273
rect 153 2944 187 3696
rect 353 2940 387 3700
rect 2063 2940 2097 3700
rect 3773 2940 3807 3700
rect 4073 2940 4107 3700
rect 4973 2940 5007 3700
rect 5273 2940 5307 2984
rect 6183 2940 6217 2984
rect 6693 2940 6727 2984
rect 6993 2940 7027 3300
rect 7493 2940 7527 3300
rect 7793 2940 7827 3100
rect 8003 2940 8037 3100
rect 8213 2940 8247 3100
rect 1203 2796 1237 2830
rect 2923 2796 2957 2830
rect 4523 2796 4557 2830
rect 5723 2796 5757 2830
rect 6443 2796 6477 2830
rect 7243 2796 7277 2830
rect 7893 2796 7927 2830
rect 8113 2796 8147 2830
rect 15123 90 15157 124
rect 19183 90 19217 124
rect 23583 90 23617 124
rect 27703 90 27737 124
rect 32103 90 32137 124
rect 34603 90 34637 124
rect 35503 90 35537 124
rect 36223 90 36257 124
rect 37023 90 37057 124
rect 37723 90 37757 124
rect 38423 90 38457 124
rect 13073 -180 13107 -20
rect 283 -223 317 -214
rect 5603 -223 5637 -214
rect 274 -257 5646 -223
rect 283 -1483 317 -257
rect 2943 -550 2977 -516
rect 713 -1096 747 -664
rect 893 -1100 927 -660
rect 4993 -1100 5027 -660
rect 5173 -1096 5207 -664
rect 5603 -1483 5637 -257
rect 274 -1517 5646 -1483
rect 283 -1526 317 -1517
rect 5603 -1526 5637 -1517
rect 21233 -180 21267 -20
rect 7203 -223 7237 -214
rect 12523 -223 12557 -214
rect 7194 -257 12566 -223
rect 7203 -1483 7237 -257
rect 9863 -550 9897 -516
rect 7633 -1096 7667 -664
rect 7813 -1100 7847 -660
rect 11913 -1100 11947 -660
rect 12093 -1096 12127 -664
rect 12523 -1483 12557 -257
rect 21533 -460 21567 -20
rect 25643 -460 25677 -20
rect 29753 -460 29787 -20
rect 30053 -680 30087 -20
rect 34153 -680 34187 -20
rect 34453 -180 34487 -20
rect 34753 -180 34787 -20
rect 35053 -64 35087 -20
rect 35963 -64 35997 -20
rect 36473 -64 36507 -20
rect 36773 -380 36807 -20
rect 37273 -380 37307 -20
rect 37573 -64 37607 -20
rect 37873 -64 37907 -20
rect 38173 -380 38207 -20
rect 38673 -380 38707 -20
rect 7194 -1517 12566 -1483
rect 7203 -1526 7237 -1517
rect 12523 -1526 12557 -1517
rect 40073 -1933 40107 4273
rect -176 -1967 40116 -1933
rect -167 -1976 -133 -1967
rect 40073 -1976 40107 -1967
<< metal1 >>
rect -200 4316 40140 4340
rect -200 4307 -167 4316
rect -133 4307 40073 4316
rect 40107 4307 40140 4316
rect -200 4273 -176 4307
rect 40116 4273 40140 4307
rect -200 286 -167 4273
rect -133 4240 40073 4273
rect -133 286 -100 4240
rect 120 3696 220 3720
rect 120 2944 153 3696
rect 187 2944 220 3696
rect 120 2920 220 2944
rect 344 3700 396 3712
rect 344 2940 353 3700
rect 387 2940 396 3700
rect 144 2686 196 2920
rect 144 2628 196 2634
rect 344 2526 396 2940
rect 2054 3700 2106 3712
rect 2054 2940 2063 3700
rect 2097 2940 2106 3700
rect 344 2468 396 2474
rect 1194 2830 1246 2842
rect 1194 2796 1203 2830
rect 1237 2796 1246 2830
rect 1194 2526 1246 2796
rect 2054 2686 2106 2940
rect 3764 3700 3816 3712
rect 3764 2940 3773 3700
rect 3807 2940 3816 3700
rect 2054 2628 2106 2634
rect 2914 2830 2966 2842
rect 2914 2796 2923 2830
rect 2957 2796 2966 2830
rect 1194 2468 1246 2474
rect 2914 2526 2966 2796
rect 2914 2468 2966 2474
rect 3764 2366 3816 2940
rect 4064 3700 4116 3712
rect 4064 2940 4073 3700
rect 4107 2940 4116 3700
rect 4064 2686 4116 2940
rect 4964 3700 5016 3712
rect 4964 2940 4973 3700
rect 5007 2940 5016 3700
rect 6984 3300 7036 3312
rect 4064 2628 4116 2634
rect 4514 2830 4566 2842
rect 4514 2796 4523 2830
rect 4557 2796 4566 2830
rect 3764 2308 3816 2314
rect 4514 2366 4566 2796
rect 4964 2686 5016 2940
rect 4964 2628 5016 2634
rect 5264 2984 5316 2996
rect 5264 2940 5273 2984
rect 5307 2940 5316 2984
rect 4514 2308 4566 2314
rect 5264 2046 5316 2940
rect 6174 2984 6226 2996
rect 6174 2940 6183 2984
rect 6217 2940 6226 2984
rect 5714 2830 5766 2842
rect 5714 2796 5723 2830
rect 5757 2796 5766 2830
rect 5714 2366 5766 2796
rect 6174 2686 6226 2940
rect 6684 2984 6736 2996
rect 6684 2940 6693 2984
rect 6727 2940 6736 2984
rect 6174 2628 6226 2634
rect 6434 2830 6486 2842
rect 6434 2796 6443 2830
rect 6477 2796 6486 2830
rect 5714 2308 5766 2314
rect 5264 1988 5316 1994
rect 6434 2046 6486 2796
rect 6684 2206 6736 2940
rect 6984 2940 6993 3300
rect 7027 2940 7036 3300
rect 6984 2686 7036 2940
rect 7484 3300 7536 3312
rect 7484 2940 7493 3300
rect 7527 2940 7536 3300
rect 6984 2628 7036 2634
rect 7234 2830 7286 2842
rect 7234 2796 7243 2830
rect 7277 2796 7286 2830
rect 6684 2148 6736 2154
rect 7234 2206 7286 2796
rect 7484 2686 7536 2940
rect 7484 2628 7536 2634
rect 7784 3100 7836 3112
rect 7784 2940 7793 3100
rect 7827 2940 7836 3100
rect 7234 2148 7286 2154
rect 6434 1988 6486 1994
rect 7784 1886 7836 2940
rect 7994 3100 8046 3112
rect 7994 2940 8003 3100
rect 8037 2940 8046 3100
rect 7884 2830 7936 2842
rect 7884 2796 7893 2830
rect 7927 2796 7936 2830
rect 7884 2206 7936 2796
rect 7994 2686 8046 2940
rect 8204 3100 8256 3112
rect 8204 2940 8213 3100
rect 8247 2940 8256 3100
rect 7994 2628 8046 2634
rect 8104 2830 8156 2842
rect 8104 2796 8113 2830
rect 8147 2796 8156 2830
rect 7884 2148 7936 2154
rect 8104 2206 8156 2796
rect 8104 2148 8156 2154
rect 7784 1828 7836 1834
rect 8204 1886 8256 2940
rect 8204 1828 8256 1834
rect 38914 2686 38966 2692
rect 34594 1726 34646 1732
rect -200 234 -176 286
rect -124 234 -100 286
rect -200 -1933 -167 234
rect -133 -1900 -100 234
rect 274 1566 326 1572
rect 274 -190 326 1514
rect 884 1566 936 1572
rect 704 606 756 612
rect 704 -64 756 554
rect 704 -122 756 -116
rect 884 -64 936 1514
rect 884 -122 936 -116
rect 2934 1566 2986 1572
rect 2934 -64 2986 1514
rect 7194 1566 7246 1572
rect 2934 -122 2986 -116
rect 4984 606 5036 612
rect 4984 -64 5036 554
rect 4984 -122 5036 -116
rect 5164 606 5216 612
rect 5164 -64 5216 554
rect 5164 -122 5216 -116
rect 7194 -190 7246 1514
rect 29744 1246 29796 1252
rect 13064 1086 13116 1092
rect 7624 766 7676 772
rect 7624 -64 7676 714
rect 11904 766 11956 772
rect 7624 -122 7676 -116
rect 7804 606 7856 612
rect 7804 -64 7856 554
rect 7804 -122 7856 -116
rect 9854 606 9906 612
rect 9854 -64 9906 554
rect 9854 -122 9906 -116
rect 11904 -64 11956 714
rect 11904 -122 11956 -116
rect 12084 766 12136 772
rect 12084 -64 12136 714
rect 12084 -122 12136 -116
rect 13064 -20 13116 1034
rect 21524 766 21576 772
rect 15114 286 15166 292
rect 15114 124 15166 234
rect 15114 90 15123 124
rect 15157 90 15166 124
rect 15114 78 15166 90
rect 19174 286 19226 292
rect 19174 124 19226 234
rect 19174 90 19183 124
rect 19217 90 19226 124
rect 19174 78 19226 90
rect 21224 286 21276 292
rect 13064 -180 13073 -20
rect 13107 -180 13116 -20
rect 250 -214 5670 -190
rect 250 -223 283 -214
rect 317 -223 5603 -214
rect 5637 -223 5670 -214
rect 250 -257 274 -223
rect 5646 -257 5670 -223
rect 250 -1483 283 -257
rect 317 -290 5603 -257
rect 317 -1450 350 -290
rect 704 -364 756 -358
rect 704 -640 756 -416
rect 884 -364 936 -358
rect 680 -664 780 -640
rect 680 -1096 713 -664
rect 747 -1096 780 -664
rect 680 -1120 780 -1096
rect 884 -660 936 -416
rect 2934 -364 2986 -358
rect 2934 -516 2986 -416
rect 2934 -550 2943 -516
rect 2977 -550 2986 -516
rect 2934 -562 2986 -550
rect 4984 -364 5036 -358
rect 884 -1100 893 -660
rect 927 -1100 936 -660
rect 884 -1112 936 -1100
rect 4984 -660 5036 -416
rect 5164 -364 5216 -358
rect 5164 -640 5216 -416
rect 4984 -1100 4993 -660
rect 5027 -1100 5036 -660
rect 4984 -1112 5036 -1100
rect 5140 -664 5240 -640
rect 5140 -1096 5173 -664
rect 5207 -1096 5240 -664
rect 5140 -1120 5240 -1096
rect 5570 -1450 5603 -290
rect 317 -1483 5603 -1450
rect 5637 -1483 5670 -257
rect 250 -1517 274 -1483
rect 5646 -1517 5670 -1483
rect 250 -1526 283 -1517
rect 317 -1526 5603 -1517
rect 5637 -1526 5670 -1517
rect 250 -1550 5670 -1526
rect 7170 -214 12590 -190
rect 13064 -192 13116 -180
rect 21224 -20 21276 234
rect 21224 -180 21233 -20
rect 21267 -180 21276 -20
rect 21224 -192 21276 -180
rect 21524 -20 21576 714
rect 23574 766 23626 772
rect 23574 124 23626 714
rect 27694 766 27746 772
rect 23574 90 23583 124
rect 23617 90 23626 124
rect 23574 78 23626 90
rect 25634 286 25686 292
rect 7170 -223 7203 -214
rect 7237 -223 12523 -214
rect 12557 -223 12590 -214
rect 7170 -257 7194 -223
rect 12566 -257 12590 -223
rect 7170 -1483 7203 -257
rect 7237 -290 12523 -257
rect 7237 -1450 7270 -290
rect 7624 -364 7676 -358
rect 7624 -640 7676 -416
rect 7804 -364 7856 -358
rect 7600 -664 7700 -640
rect 7600 -1096 7633 -664
rect 7667 -1096 7700 -664
rect 7600 -1120 7700 -1096
rect 7804 -660 7856 -416
rect 9854 -364 9906 -358
rect 9854 -516 9906 -416
rect 9854 -550 9863 -516
rect 9897 -550 9906 -516
rect 9854 -562 9906 -550
rect 11904 -364 11956 -358
rect 7804 -1100 7813 -660
rect 7847 -1100 7856 -660
rect 7804 -1112 7856 -1100
rect 11904 -660 11956 -416
rect 12084 -364 12136 -358
rect 12084 -640 12136 -416
rect 11904 -1100 11913 -660
rect 11947 -1100 11956 -660
rect 11904 -1112 11956 -1100
rect 12060 -664 12160 -640
rect 12060 -1096 12093 -664
rect 12127 -1096 12160 -664
rect 12060 -1120 12160 -1096
rect 12490 -1450 12523 -290
rect 7237 -1483 12523 -1450
rect 12557 -1483 12590 -257
rect 21524 -460 21533 -20
rect 21567 -460 21576 -20
rect 21524 -472 21576 -460
rect 25634 -20 25686 234
rect 27694 124 27746 714
rect 27694 90 27703 124
rect 27737 90 27746 124
rect 27694 78 27746 90
rect 25634 -460 25643 -20
rect 25677 -460 25686 -20
rect 25634 -472 25686 -460
rect 29744 -20 29796 1194
rect 29744 -460 29753 -20
rect 29787 -460 29796 -20
rect 29744 -472 29796 -460
rect 30044 1246 30096 1252
rect 30044 -20 30096 1194
rect 34144 926 34196 932
rect 32094 766 32146 772
rect 32094 124 32146 714
rect 32094 90 32103 124
rect 32137 90 32146 124
rect 32094 78 32146 90
rect 30044 -680 30053 -20
rect 30087 -680 30096 -20
rect 30044 -692 30096 -680
rect 34144 -20 34196 874
rect 34144 -680 34153 -20
rect 34187 -680 34196 -20
rect 34444 926 34496 932
rect 34444 -20 34496 874
rect 34594 124 34646 1674
rect 35044 1726 35096 1732
rect 34594 90 34603 124
rect 34637 90 34646 124
rect 34594 78 34646 90
rect 34744 286 34796 292
rect 34444 -180 34453 -20
rect 34487 -180 34496 -20
rect 34444 -192 34496 -180
rect 34744 -20 34796 234
rect 34744 -180 34753 -20
rect 34787 -180 34796 -20
rect 35044 -20 35096 1674
rect 36214 1726 36266 1732
rect 35494 1246 35546 1252
rect 35494 124 35546 1194
rect 35494 90 35503 124
rect 35537 90 35546 124
rect 35494 78 35546 90
rect 35954 286 36006 292
rect 35044 -64 35053 -20
rect 35087 -64 35096 -20
rect 35044 -76 35096 -64
rect 35954 -20 36006 234
rect 36214 124 36266 1674
rect 37014 1726 37066 1732
rect 36214 90 36223 124
rect 36257 90 36266 124
rect 36214 78 36266 90
rect 36464 1406 36516 1412
rect 35954 -64 35963 -20
rect 35997 -64 36006 -20
rect 35954 -76 36006 -64
rect 36464 -20 36516 1354
rect 36464 -64 36473 -20
rect 36507 -64 36516 -20
rect 36464 -76 36516 -64
rect 36764 286 36816 292
rect 36764 -20 36816 234
rect 37014 124 37066 1674
rect 38914 1566 38966 2634
rect 38914 1508 38966 1514
rect 39074 2526 39126 2532
rect 37714 1406 37766 1412
rect 37014 90 37023 124
rect 37057 90 37066 124
rect 37014 78 37066 90
rect 37264 286 37316 292
rect 34744 -192 34796 -180
rect 36764 -380 36773 -20
rect 36807 -380 36816 -20
rect 36764 -392 36816 -380
rect 37264 -20 37316 234
rect 37264 -380 37273 -20
rect 37307 -380 37316 -20
rect 37564 286 37616 292
rect 37564 -20 37616 234
rect 37714 124 37766 1354
rect 39074 1086 39126 2474
rect 39234 2366 39286 2372
rect 39234 1246 39286 2314
rect 39554 2206 39606 2212
rect 39394 2046 39446 2052
rect 39394 1726 39446 1994
rect 39394 1668 39446 1674
rect 39554 1406 39606 2154
rect 39554 1348 39606 1354
rect 39714 1886 39766 1892
rect 39234 1188 39286 1194
rect 39074 1028 39126 1034
rect 37714 90 37723 124
rect 37757 90 37766 124
rect 37714 78 37766 90
rect 37864 446 37916 452
rect 37564 -64 37573 -20
rect 37607 -64 37616 -20
rect 37564 -76 37616 -64
rect 37864 -20 37916 394
rect 38414 446 38466 452
rect 37864 -64 37873 -20
rect 37907 -64 37916 -20
rect 37864 -76 37916 -64
rect 38164 286 38216 292
rect 38164 -20 38216 234
rect 38414 124 38466 394
rect 39714 446 39766 1834
rect 39714 388 39766 394
rect 38414 90 38423 124
rect 38457 90 38466 124
rect 38414 78 38466 90
rect 38664 286 38716 292
rect 37264 -392 37316 -380
rect 38164 -380 38173 -20
rect 38207 -380 38216 -20
rect 38164 -392 38216 -380
rect 38664 -20 38716 234
rect 38664 -380 38673 -20
rect 38707 -380 38716 -20
rect 38664 -392 38716 -380
rect 34144 -692 34196 -680
rect 7170 -1517 7194 -1483
rect 12566 -1517 12590 -1483
rect 7170 -1526 7203 -1517
rect 7237 -1526 12523 -1517
rect 12557 -1526 12590 -1517
rect 7170 -1550 12590 -1526
rect 40040 -1900 40073 4240
rect -133 -1933 40073 -1900
rect 40107 -1933 40140 4273
rect -200 -1967 -176 -1933
rect 40116 -1967 40140 -1933
rect -200 -1976 -167 -1967
rect -133 -1976 40073 -1967
rect 40107 -1976 40140 -1967
rect -200 -2000 40140 -1976
<< via1 >>
rect 144 2634 196 2686
rect 344 2474 396 2526
rect 2054 2634 2106 2686
rect 1194 2474 1246 2526
rect 2914 2474 2966 2526
rect 4064 2634 4116 2686
rect 3764 2314 3816 2366
rect 4964 2634 5016 2686
rect 4514 2314 4566 2366
rect 6174 2634 6226 2686
rect 5714 2314 5766 2366
rect 5264 1994 5316 2046
rect 6984 2634 7036 2686
rect 6684 2154 6736 2206
rect 7484 2634 7536 2686
rect 7234 2154 7286 2206
rect 6434 1994 6486 2046
rect 7994 2634 8046 2686
rect 7884 2154 7936 2206
rect 8104 2154 8156 2206
rect 7784 1834 7836 1886
rect 8204 1834 8256 1886
rect 38914 2634 38966 2686
rect 34594 1674 34646 1726
rect -176 234 -167 286
rect -167 234 -133 286
rect -133 234 -124 286
rect 274 1514 326 1566
rect 884 1514 936 1566
rect 704 554 756 606
rect 704 -116 756 -64
rect 884 -116 936 -64
rect 2934 1514 2986 1566
rect 7194 1514 7246 1566
rect 2934 -116 2986 -64
rect 4984 554 5036 606
rect 4984 -116 5036 -64
rect 5164 554 5216 606
rect 5164 -116 5216 -64
rect 29744 1194 29796 1246
rect 13064 1034 13116 1086
rect 7624 714 7676 766
rect 11904 714 11956 766
rect 7624 -116 7676 -64
rect 7804 554 7856 606
rect 7804 -116 7856 -64
rect 9854 554 9906 606
rect 9854 -116 9906 -64
rect 11904 -116 11956 -64
rect 12084 714 12136 766
rect 12084 -116 12136 -64
rect 21524 714 21576 766
rect 15114 234 15166 286
rect 19174 234 19226 286
rect 21224 234 21276 286
rect 704 -416 756 -364
rect 884 -416 936 -364
rect 2934 -416 2986 -364
rect 4984 -416 5036 -364
rect 5164 -416 5216 -364
rect 23574 714 23626 766
rect 27694 714 27746 766
rect 25634 234 25686 286
rect 7624 -416 7676 -364
rect 7804 -416 7856 -364
rect 9854 -416 9906 -364
rect 11904 -416 11956 -364
rect 12084 -416 12136 -364
rect 30044 1194 30096 1246
rect 34144 874 34196 926
rect 32094 714 32146 766
rect 34444 874 34496 926
rect 35044 1674 35096 1726
rect 34744 234 34796 286
rect 36214 1674 36266 1726
rect 35494 1194 35546 1246
rect 35954 234 36006 286
rect 37014 1674 37066 1726
rect 36464 1354 36516 1406
rect 36764 234 36816 286
rect 38914 1514 38966 1566
rect 39074 2474 39126 2526
rect 37714 1354 37766 1406
rect 37264 234 37316 286
rect 37564 234 37616 286
rect 39234 2314 39286 2366
rect 39554 2154 39606 2206
rect 39394 1994 39446 2046
rect 39394 1674 39446 1726
rect 39554 1354 39606 1406
rect 39714 1834 39766 1886
rect 39234 1194 39286 1246
rect 39074 1034 39126 1086
rect 37864 394 37916 446
rect 38414 394 38466 446
rect 38164 234 38216 286
rect 39714 394 39766 446
rect 38664 234 38716 286
<< metal2 >>
rect 100 2686 39840 2700
rect 100 2634 144 2686
rect 196 2634 2054 2686
rect 2106 2634 4064 2686
rect 4116 2634 4964 2686
rect 5016 2634 6174 2686
rect 6226 2634 6984 2686
rect 7036 2634 7484 2686
rect 7536 2634 7994 2686
rect 8046 2634 38914 2686
rect 38966 2634 39840 2686
rect 100 2620 39840 2634
rect 100 2526 39840 2540
rect 100 2474 344 2526
rect 396 2474 1194 2526
rect 1246 2474 2914 2526
rect 2966 2474 39074 2526
rect 39126 2474 39840 2526
rect 100 2460 39840 2474
rect 100 2366 39840 2380
rect 100 2314 3764 2366
rect 3816 2314 4514 2366
rect 4566 2314 5714 2366
rect 5766 2314 39234 2366
rect 39286 2314 39840 2366
rect 100 2300 39840 2314
rect 100 2206 39840 2220
rect 100 2154 6684 2206
rect 6736 2154 7234 2206
rect 7286 2154 7884 2206
rect 7936 2154 8104 2206
rect 8156 2154 39554 2206
rect 39606 2154 39840 2206
rect 100 2140 39840 2154
rect 100 2046 39840 2060
rect 100 1994 5264 2046
rect 5316 1994 6434 2046
rect 6486 1994 39394 2046
rect 39446 1994 39840 2046
rect 100 1980 39840 1994
rect 100 1886 39840 1900
rect 100 1834 7784 1886
rect 7836 1834 8204 1886
rect 8256 1834 39714 1886
rect 39766 1834 39840 1886
rect 100 1820 39840 1834
rect 100 1726 39840 1740
rect 100 1674 34594 1726
rect 34646 1674 35044 1726
rect 35096 1674 36214 1726
rect 36266 1674 37014 1726
rect 37066 1674 39394 1726
rect 39446 1674 39840 1726
rect 100 1660 39840 1674
rect 100 1566 39840 1580
rect 100 1514 274 1566
rect 326 1514 884 1566
rect 936 1514 2934 1566
rect 2986 1514 7194 1566
rect 7246 1514 38914 1566
rect 38966 1514 39840 1566
rect 100 1500 39840 1514
rect 100 1406 39840 1420
rect 100 1354 36464 1406
rect 36516 1354 37714 1406
rect 37766 1354 39554 1406
rect 39606 1354 39840 1406
rect 100 1340 39840 1354
rect 100 1246 39840 1260
rect 100 1194 29744 1246
rect 29796 1194 30044 1246
rect 30096 1194 35494 1246
rect 35546 1194 39234 1246
rect 39286 1194 39840 1246
rect 100 1180 39840 1194
rect 100 1086 39840 1100
rect 100 1034 13064 1086
rect 13116 1034 39074 1086
rect 39126 1034 39840 1086
rect 100 1020 39840 1034
rect 100 926 39840 940
rect 100 874 34144 926
rect 34196 874 34444 926
rect 34496 874 39840 926
rect 100 860 39840 874
rect 100 766 39840 780
rect 100 714 7624 766
rect 7676 714 11904 766
rect 11956 714 12084 766
rect 12136 714 21524 766
rect 21576 714 23574 766
rect 23626 714 27694 766
rect 27746 714 32094 766
rect 32146 714 39840 766
rect 100 700 39840 714
rect 100 606 39840 620
rect 100 554 704 606
rect 756 554 4984 606
rect 5036 554 5164 606
rect 5216 554 7804 606
rect 7856 554 9854 606
rect 9906 554 39840 606
rect 100 540 39840 554
rect 100 446 39840 460
rect 100 394 37864 446
rect 37916 394 38414 446
rect 38466 394 39714 446
rect 39766 394 39840 446
rect 100 380 39840 394
rect -200 286 39840 300
rect -200 234 -176 286
rect -124 234 15114 286
rect 15166 234 19174 286
rect 19226 234 21224 286
rect 21276 234 25634 286
rect 25686 234 34744 286
rect 34796 234 35954 286
rect 36006 234 36764 286
rect 36816 234 37264 286
rect 37316 234 37564 286
rect 37616 234 38164 286
rect 38216 234 38664 286
rect 38716 234 39840 286
rect -200 220 39840 234
rect 700 -64 760 -50
rect 700 -116 704 -64
rect 756 -116 760 -64
rect 700 -364 760 -116
rect 700 -416 704 -364
rect 756 -416 760 -364
rect 700 -430 760 -416
rect 880 -64 940 -50
rect 880 -116 884 -64
rect 936 -116 940 -64
rect 880 -364 940 -116
rect 880 -416 884 -364
rect 936 -416 940 -364
rect 880 -430 940 -416
rect 2930 -64 2990 -50
rect 2930 -116 2934 -64
rect 2986 -116 2990 -64
rect 2930 -364 2990 -116
rect 2930 -416 2934 -364
rect 2986 -416 2990 -364
rect 2930 -430 2990 -416
rect 4980 -64 5040 -50
rect 4980 -116 4984 -64
rect 5036 -116 5040 -64
rect 4980 -364 5040 -116
rect 4980 -416 4984 -364
rect 5036 -416 5040 -364
rect 4980 -430 5040 -416
rect 5160 -64 5220 -50
rect 5160 -116 5164 -64
rect 5216 -116 5220 -64
rect 5160 -364 5220 -116
rect 5160 -416 5164 -364
rect 5216 -416 5220 -364
rect 5160 -430 5220 -416
rect 7620 -64 7680 -50
rect 7620 -116 7624 -64
rect 7676 -116 7680 -64
rect 7620 -364 7680 -116
rect 7620 -416 7624 -364
rect 7676 -416 7680 -364
rect 7620 -430 7680 -416
rect 7800 -64 7860 -50
rect 7800 -116 7804 -64
rect 7856 -116 7860 -64
rect 7800 -364 7860 -116
rect 7800 -416 7804 -364
rect 7856 -416 7860 -364
rect 7800 -430 7860 -416
rect 9850 -64 9910 -50
rect 9850 -116 9854 -64
rect 9906 -116 9910 -64
rect 9850 -364 9910 -116
rect 9850 -416 9854 -364
rect 9906 -416 9910 -364
rect 9850 -430 9910 -416
rect 11900 -64 11960 -50
rect 11900 -116 11904 -64
rect 11956 -116 11960 -64
rect 11900 -364 11960 -116
rect 11900 -416 11904 -364
rect 11956 -416 11960 -364
rect 11900 -430 11960 -416
rect 12080 -64 12140 -50
rect 12080 -116 12084 -64
rect 12136 -116 12140 -64
rect 12080 -364 12140 -116
rect 12080 -416 12084 -364
rect 12136 -416 12140 -364
rect 12080 -430 12140 -416
<< labels >>
rlabel metal2 100 2620 200 2700 0 vpp
port 1 nsew
rlabel metal2 100 1820 200 1900 0 vload
port 2 nsew
rlabel metal1 -200 -1800 -100 -1700 0 vss
port 3 nsew
<< properties >>
string generated_by layout/vpp_monitor.tcl
<< end >>
