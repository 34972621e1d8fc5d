magic
tech sky130A
magscale 1 2
timestamp 1798132424
<< checkpaint >>
rect -1560 -3780 16360 5800
<< dnwell >>
rect 120 -2100 2620 -160
<< nwell >>
rect 0 2720 8740 3440
rect 9140 2720 11740 4240
rect 0 -440 2740 -40
rect 0 -1820 400 -440
rect 2340 -1820 2740 -440
rect 9680 -520 13700 200
rect 0 -2220 2740 -1820
<< pwell >>
rect 400 -1820 2340 -440
<< mvnmos >>
rect 680 -1640 1880 -640
rect 3140 -1000 4340 0
rect 4740 -500 5940 0
rect 6060 -500 7260 0
rect 7660 -84 7860 0
rect 7980 -84 8780 0
rect 9180 -84 9380 0
<< mvpmos >>
rect 420 2920 1220 3120
rect 1280 2920 2080 3120
rect 2140 2920 2940 3120
rect 3000 2920 3800 3120
rect 3920 2920 4720 3120
rect 4780 2920 5580 3120
rect 5640 2920 6440 3120
rect 6500 2920 7300 3120
rect 7700 2920 7800 3004
rect 8200 2920 8300 3120
rect 8420 2920 8520 3120
rect 9560 2920 9960 3920
rect 10080 2920 10480 3920
rect 10600 2920 11000 3920
rect 11120 2920 11520 3920
rect 10100 -200 10900 0
rect 10960 -200 11760 0
rect 11820 -200 12620 0
rect 12680 -200 13480 0
<< mvndiff >>
rect 3040 -12 3140 0
rect 580 -652 680 -640
rect 580 -1628 613 -652
rect 647 -1628 680 -652
rect 580 -1640 680 -1628
rect 1880 -652 1980 -640
rect 1880 -1628 1913 -652
rect 1947 -1628 1980 -652
rect 1880 -1640 1980 -1628
rect 3040 -988 3073 -12
rect 3107 -988 3140 -12
rect 3040 -1000 3140 -988
rect 4340 -12 4440 0
rect 4340 -988 4373 -12
rect 4407 -988 4440 -12
rect 4640 -12 4740 0
rect 4640 -488 4673 -12
rect 4707 -488 4740 -12
rect 4640 -500 4740 -488
rect 5940 -12 6060 0
rect 5940 -488 5983 -12
rect 6017 -488 6060 -12
rect 5940 -500 6060 -488
rect 7260 -12 7360 0
rect 7260 -488 7293 -12
rect 7327 -488 7360 -12
rect 7560 -12 7660 0
rect 7560 -72 7593 -12
rect 7627 -72 7660 -12
rect 7560 -84 7660 -72
rect 7860 -12 7980 0
rect 7860 -72 7903 -12
rect 7937 -72 7980 -12
rect 7860 -84 7980 -72
rect 8780 -12 8880 0
rect 8780 -72 8813 -12
rect 8847 -72 8880 -12
rect 8780 -84 8880 -72
rect 9080 -12 9180 0
rect 9080 -72 9113 -12
rect 9147 -72 9180 -12
rect 9080 -84 9180 -72
rect 9380 -12 9480 0
rect 9380 -72 9413 -12
rect 9447 -72 9480 -12
rect 9380 -84 9480 -72
rect 7260 -500 7360 -488
rect 4340 -1000 4440 -988
<< mvpdiff >>
rect 320 3108 420 3120
rect 320 2932 353 3108
rect 387 2932 420 3108
rect 320 2920 420 2932
rect 1220 2920 1280 3120
rect 2080 2920 2140 3120
rect 2940 2920 3000 3120
rect 3800 3108 3920 3120
rect 3800 2932 3843 3108
rect 3877 2932 3920 3108
rect 3800 2920 3920 2932
rect 4720 2920 4780 3120
rect 5580 2920 5640 3120
rect 6440 2920 6500 3120
rect 7300 3108 7400 3120
rect 7300 2932 7333 3108
rect 7367 2932 7400 3108
rect 8100 3108 8200 3120
rect 7300 2920 7400 2932
rect 7600 2992 7700 3004
rect 7600 2932 7633 2992
rect 7667 2932 7700 2992
rect 7600 2920 7700 2932
rect 7800 2992 7900 3004
rect 7800 2932 7833 2992
rect 7867 2932 7900 2992
rect 7800 2920 7900 2932
rect 8100 2932 8133 3108
rect 8167 2932 8200 3108
rect 8100 2920 8200 2932
rect 8300 3108 8420 3120
rect 8300 2932 8343 3108
rect 8377 2932 8420 3108
rect 8300 2920 8420 2932
rect 8520 3108 8620 3120
rect 8520 2932 8553 3108
rect 8587 2932 8620 3108
rect 8520 2920 8620 2932
rect 9460 3908 9560 3920
rect 9460 2932 9493 3908
rect 9527 2932 9560 3908
rect 9460 2920 9560 2932
rect 9960 3908 10080 3920
rect 9960 2932 10003 3908
rect 10037 2932 10080 3908
rect 9960 2920 10080 2932
rect 10480 3908 10600 3920
rect 10480 2932 10523 3908
rect 10557 2932 10600 3908
rect 10480 2920 10600 2932
rect 11000 3908 11120 3920
rect 11000 2932 11043 3908
rect 11077 2932 11120 3908
rect 11000 2920 11120 2932
rect 11520 3908 11620 3920
rect 11520 2932 11553 3908
rect 11587 2932 11620 3908
rect 11520 2920 11620 2932
rect 10000 -12 10100 0
rect 10000 -188 10033 -12
rect 10067 -188 10100 -12
rect 10000 -200 10100 -188
rect 10900 -200 10960 0
rect 11760 -200 11820 0
rect 12620 -200 12680 0
rect 13480 -12 13580 0
rect 13480 -188 13513 -12
rect 13547 -188 13580 -12
rect 13480 -200 13580 -188
<< mvndiffc >>
rect 613 -1628 647 -652
rect 1913 -1628 1947 -652
rect 3073 -988 3107 -12
rect 4373 -988 4407 -12
rect 4673 -488 4707 -12
rect 5983 -488 6017 -12
rect 7293 -488 7327 -12
rect 7593 -72 7627 -12
rect 7903 -72 7937 -12
rect 8813 -72 8847 -12
rect 9113 -72 9147 -12
rect 9413 -72 9447 -12
<< mvpdiffc >>
rect 353 2932 387 3108
rect 3843 2932 3877 3108
rect 7333 2932 7367 3108
rect 7633 2932 7667 2992
rect 7833 2932 7867 2992
rect 8133 2932 8167 3108
rect 8343 2932 8377 3108
rect 8553 2932 8587 3108
rect 9493 2932 9527 3908
rect 10003 2932 10037 3908
rect 10523 2932 10557 3908
rect 11043 2932 11077 3908
rect 11553 2932 11587 3908
rect 10033 -188 10067 -12
rect 13513 -188 13547 -12
<< mvpsubdiff >>
rect -300 4516 15100 4540
rect -300 4507 -267 4516
rect -233 4507 15033 4516
rect 15067 4507 15100 4516
rect -300 4473 -276 4507
rect 15076 4473 15100 4507
rect -300 -2453 -267 4473
rect -233 4440 15033 4473
rect -233 -2420 -200 4440
rect 2060 -664 2160 -640
rect 2060 -1616 2093 -664
rect 2127 -1616 2160 -664
rect 2060 -1640 2160 -1616
rect 15000 -2420 15033 4440
rect -233 -2453 15033 -2420
rect 15067 -2453 15100 4473
rect -300 -2487 -276 -2453
rect 15076 -2487 15100 -2453
rect -300 -2496 -267 -2487
rect -233 -2496 15033 -2487
rect 15067 -2496 15100 -2487
rect -300 -2520 15100 -2496
<< mvnsubdiff >>
rect 9260 4087 11620 4120
rect 9260 4053 9284 4087
rect 11596 4053 11620 4087
rect 9260 4020 11620 4053
rect 9260 3896 9360 3920
rect 120 3287 8620 3320
rect 120 3253 144 3287
rect 8596 3253 8620 3287
rect 120 3220 8620 3253
rect 120 3096 220 3120
rect 120 2944 153 3096
rect 187 2944 220 3096
rect 120 2920 220 2944
rect 9260 2944 9293 3896
rect 9327 2944 9360 3896
rect 9260 2920 9360 2944
rect 150 -214 2590 -190
rect 150 -223 183 -214
rect 217 -223 2523 -214
rect 2557 -223 2590 -214
rect 150 -257 174 -223
rect 2566 -257 2590 -223
rect 150 -2003 183 -257
rect 217 -290 2523 -257
rect 217 -1970 250 -290
rect 2490 -1970 2523 -290
rect 217 -2003 2523 -1970
rect 2557 -2003 2590 -257
rect 9800 -24 9900 0
rect 9800 -176 9833 -24
rect 9867 -176 9900 -24
rect 9800 -200 9900 -176
rect 9800 -333 13580 -300
rect 9800 -367 9824 -333
rect 13556 -367 13580 -333
rect 9800 -400 13580 -367
rect 150 -2037 174 -2003
rect 2566 -2037 2590 -2003
rect 150 -2046 183 -2037
rect 217 -2046 2523 -2037
rect 2557 -2046 2590 -2037
rect 150 -2070 2590 -2046
<< mvpsubdiffcont >>
rect -267 4507 -233 4516
rect 15033 4507 15067 4516
rect -276 4473 15076 4507
rect -267 -2453 -233 4473
rect 2093 -1616 2127 -664
rect 15033 -2453 15067 4473
rect -276 -2487 15076 -2453
rect -267 -2496 -233 -2487
rect 15033 -2496 15067 -2487
<< mvnsubdiffcont >>
rect 9284 4053 11596 4087
rect 144 3253 8596 3287
rect 153 2944 187 3096
rect 9293 2944 9327 3896
rect 183 -223 217 -214
rect 2523 -223 2557 -214
rect 174 -257 2566 -223
rect 183 -2003 217 -257
rect 2523 -2003 2557 -257
rect 9833 -176 9867 -24
rect 9824 -367 13556 -333
rect 174 -2037 2566 -2003
rect 183 -2046 217 -2037
rect 2523 -2046 2557 -2037
<< poly >>
rect 9560 3920 9960 3960
rect 10080 3920 10480 3960
rect 10600 3920 11000 3960
rect 11120 3920 11520 3960
rect 420 3120 1220 3160
rect 1280 3120 2080 3160
rect 2140 3120 2940 3160
rect 3000 3120 3800 3160
rect 3920 3120 4720 3160
rect 4780 3120 5580 3160
rect 5640 3120 6440 3160
rect 6500 3120 7300 3160
rect 8200 3120 8300 3160
rect 8420 3120 8520 3160
rect 7700 3004 7800 3044
rect 420 2830 1220 2920
rect 420 2796 803 2830
rect 837 2796 1220 2830
rect 420 2780 1220 2796
rect 1280 2830 2080 2920
rect 1280 2796 1663 2830
rect 1697 2796 2080 2830
rect 1280 2780 2080 2796
rect 2140 2830 2940 2920
rect 2140 2796 2523 2830
rect 2557 2796 2940 2830
rect 2140 2780 2940 2796
rect 3000 2830 3800 2920
rect 3000 2796 3383 2830
rect 3417 2796 3800 2830
rect 3000 2780 3800 2796
rect 3920 2830 4720 2920
rect 3920 2796 4303 2830
rect 4337 2796 4720 2830
rect 3920 2780 4720 2796
rect 4780 2830 5580 2920
rect 4780 2796 5163 2830
rect 5197 2796 5580 2830
rect 4780 2780 5580 2796
rect 5640 2830 6440 2920
rect 5640 2796 6023 2830
rect 6057 2796 6440 2830
rect 5640 2780 6440 2796
rect 6500 2830 7300 2920
rect 6500 2796 6883 2830
rect 6917 2796 7300 2830
rect 6500 2780 7300 2796
rect 7700 2830 7800 2920
rect 7700 2796 7733 2830
rect 7767 2796 7800 2830
rect 7700 2780 7800 2796
rect 8200 2830 8300 2920
rect 8200 2796 8233 2830
rect 8267 2796 8300 2830
rect 8200 2780 8300 2796
rect 8420 2830 8520 2920
rect 8420 2796 8453 2830
rect 8487 2796 8520 2830
rect 8420 2780 8520 2796
rect 9560 2830 9960 2920
rect 9560 2796 9743 2830
rect 9777 2796 9960 2830
rect 9560 2780 9960 2796
rect 10080 2830 10480 2920
rect 10080 2796 10263 2830
rect 10297 2796 10480 2830
rect 10080 2780 10480 2796
rect 10600 2830 11000 2920
rect 10600 2796 10783 2830
rect 10817 2796 11000 2830
rect 10600 2780 11000 2796
rect 11120 2830 11520 2920
rect 11120 2796 11303 2830
rect 11337 2796 11520 2830
rect 11120 2780 11520 2796
rect 3140 124 4340 140
rect 3140 90 3723 124
rect 3757 90 4340 124
rect 3140 0 4340 90
rect 4740 124 5940 140
rect 4740 90 5323 124
rect 5357 90 5940 124
rect 4740 0 5940 90
rect 6060 124 7260 140
rect 6060 90 6643 124
rect 6677 90 7260 124
rect 6060 0 7260 90
rect 7660 124 7860 140
rect 7660 90 7743 124
rect 7777 90 7860 124
rect 7660 0 7860 90
rect 7980 124 8780 140
rect 7980 90 8363 124
rect 8397 90 8780 124
rect 7980 0 8780 90
rect 9180 124 9380 140
rect 9180 90 9263 124
rect 9297 90 9380 124
rect 9180 0 9380 90
rect 10100 124 10900 140
rect 10100 90 10483 124
rect 10517 90 10900 124
rect 10100 0 10900 90
rect 10960 124 11760 140
rect 10960 90 11343 124
rect 11377 90 11760 124
rect 10960 0 11760 90
rect 11820 124 12620 140
rect 11820 90 12203 124
rect 12237 90 12620 124
rect 11820 0 12620 90
rect 12680 124 13480 140
rect 12680 90 13063 124
rect 13097 90 13480 124
rect 12680 0 13480 90
rect 680 -516 1880 -500
rect 680 -550 1263 -516
rect 1297 -550 1880 -516
rect 680 -640 1880 -550
rect 680 -1680 1880 -1640
rect 7660 -124 7860 -84
rect 7980 -124 8780 -84
rect 9180 -124 9380 -84
rect 10100 -240 10900 -200
rect 10960 -240 11760 -200
rect 11820 -240 12620 -200
rect 12680 -240 13480 -200
rect 4740 -540 5940 -500
rect 6060 -540 7260 -500
rect 3140 -1040 4340 -1000
<< polycont >>
rect 803 2796 837 2830
rect 1663 2796 1697 2830
rect 2523 2796 2557 2830
rect 3383 2796 3417 2830
rect 4303 2796 4337 2830
rect 5163 2796 5197 2830
rect 6023 2796 6057 2830
rect 6883 2796 6917 2830
rect 7733 2796 7767 2830
rect 8233 2796 8267 2830
rect 8453 2796 8487 2830
rect 9743 2796 9777 2830
rect 10263 2796 10297 2830
rect 10783 2796 10817 2830
rect 11303 2796 11337 2830
rect 3723 90 3757 124
rect 5323 90 5357 124
rect 6643 90 6677 124
rect 7743 90 7777 124
rect 8363 90 8397 124
rect 9263 90 9297 124
rect 10483 90 10517 124
rect 11343 90 11377 124
rect 12203 90 12237 124
rect 13063 90 13097 124
rect 1263 -550 1297 -516
<< locali >>
rect -300 4516 15100 4540
rect -300 4507 -267 4516
rect -233 4507 15033 4516
rect 15067 4507 15100 4516
rect -300 4473 -276 4507
rect 15076 4473 15100 4507
rect -300 -2453 -267 4473
rect -233 4440 15033 4473
rect -233 -2420 -200 4440
rect 9260 4087 11620 4120
rect 9260 4053 9284 4087
rect 11596 4053 11620 4087
rect 9260 4020 11620 4053
rect 9260 3896 9360 3920
rect 120 3287 8620 3320
rect 120 3253 144 3287
rect 8596 3253 8620 3287
rect 120 3220 8620 3253
rect 120 3096 220 3120
rect 120 2944 153 3096
rect 187 2944 220 3096
rect 120 2920 220 2944
rect 353 3108 387 3124
rect 353 2916 387 2932
rect 3843 3108 3877 3124
rect 3843 2916 3877 2932
rect 7333 3108 7367 3124
rect 8133 3108 8167 3124
rect 7333 2916 7367 2932
rect 7633 2992 7667 3008
rect 7633 2916 7667 2932
rect 7833 2992 7867 3008
rect 7833 2916 7867 2932
rect 8133 2916 8167 2932
rect 8343 3108 8377 3124
rect 8343 2916 8377 2932
rect 8553 3108 8587 3124
rect 8553 2916 8587 2932
rect 9260 2944 9293 3896
rect 9327 2944 9360 3896
rect 9260 2920 9360 2944
rect 9493 3908 9527 3924
rect 9493 2916 9527 2932
rect 10003 3908 10037 3924
rect 10003 2916 10037 2932
rect 10523 3908 10557 3924
rect 10523 2916 10557 2932
rect 11043 3908 11077 3924
rect 11043 2916 11077 2932
rect 11553 3908 11587 3924
rect 11553 2916 11587 2932
rect 803 2830 837 2846
rect 803 2780 837 2796
rect 1663 2830 1697 2846
rect 1663 2780 1697 2796
rect 2523 2830 2557 2846
rect 2523 2780 2557 2796
rect 3383 2830 3417 2846
rect 3383 2780 3417 2796
rect 4303 2830 4337 2846
rect 4303 2780 4337 2796
rect 5163 2830 5197 2846
rect 5163 2780 5197 2796
rect 6023 2830 6057 2846
rect 6023 2780 6057 2796
rect 6883 2830 6917 2846
rect 6883 2780 6917 2796
rect 7733 2830 7767 2846
rect 7733 2780 7767 2796
rect 8233 2830 8267 2846
rect 8233 2780 8267 2796
rect 8453 2830 8487 2846
rect 8453 2780 8487 2796
rect 9743 2830 9777 2846
rect 9743 2780 9777 2796
rect 10263 2830 10297 2846
rect 10263 2780 10297 2796
rect 10783 2830 10817 2846
rect 10783 2780 10817 2796
rect 11303 2830 11337 2846
rect 11303 2780 11337 2796
rect 3723 124 3757 140
rect 3723 74 3757 90
rect 5323 124 5357 140
rect 5323 74 5357 90
rect 6643 124 6677 140
rect 6643 74 6677 90
rect 7743 124 7777 140
rect 7743 74 7777 90
rect 8363 124 8397 140
rect 8363 74 8397 90
rect 9263 124 9297 140
rect 9263 74 9297 90
rect 10483 124 10517 140
rect 10483 74 10517 90
rect 11343 124 11377 140
rect 11343 74 11377 90
rect 12203 124 12237 140
rect 12203 74 12237 90
rect 13063 124 13097 140
rect 13063 74 13097 90
rect 3073 -12 3107 4
rect 150 -214 2590 -190
rect 150 -223 183 -214
rect 217 -223 2523 -214
rect 2557 -223 2590 -214
rect 150 -257 174 -223
rect 2566 -257 2590 -223
rect 150 -2003 183 -257
rect 217 -290 2523 -257
rect 217 -1970 250 -290
rect 1263 -516 1297 -500
rect 1263 -566 1297 -550
rect 613 -652 647 -636
rect 613 -1644 647 -1628
rect 1913 -652 1947 -636
rect 1913 -1644 1947 -1628
rect 2060 -664 2160 -640
rect 2060 -1616 2093 -664
rect 2127 -1616 2160 -664
rect 2060 -1640 2160 -1616
rect 2490 -1970 2523 -290
rect 217 -2003 2523 -1970
rect 2557 -2003 2590 -257
rect 3073 -1004 3107 -988
rect 4373 -12 4407 4
rect 4673 -12 4707 4
rect 4673 -504 4707 -488
rect 5983 -12 6017 4
rect 5983 -504 6017 -488
rect 7293 -12 7327 4
rect 7593 -12 7627 4
rect 7593 -88 7627 -72
rect 7903 -12 7937 4
rect 7903 -88 7937 -72
rect 8813 -12 8847 4
rect 8813 -88 8847 -72
rect 9113 -12 9147 4
rect 9113 -88 9147 -72
rect 9413 -12 9447 4
rect 9413 -88 9447 -72
rect 9800 -24 9900 0
rect 9800 -176 9833 -24
rect 9867 -176 9900 -24
rect 9800 -200 9900 -176
rect 10033 -12 10067 4
rect 10033 -204 10067 -188
rect 13513 -12 13547 4
rect 13513 -204 13547 -188
rect 9800 -333 13580 -300
rect 9800 -367 9824 -333
rect 13556 -367 13580 -333
rect 9800 -400 13580 -367
rect 7293 -504 7327 -488
rect 4373 -1004 4407 -988
rect 150 -2037 174 -2003
rect 2566 -2037 2590 -2003
rect 150 -2046 183 -2037
rect 217 -2046 2523 -2037
rect 2557 -2046 2590 -2037
rect 150 -2070 2590 -2046
rect 15000 -2420 15033 4440
rect -233 -2453 15033 -2420
rect 15067 -2453 15100 4473
rect -300 -2487 -276 -2453
rect 15076 -2487 15100 -2453
rect -300 -2496 -267 -2487
rect -233 -2496 15033 -2487
rect 15067 -2496 15100 -2487
rect -300 -2520 15100 -2496
<< viali >>
rect -267 4507 -233 4516
rect 15033 4507 15067 4516
rect -276 4473 15076 4507
rect -267 -2453 -233 4473
rect 153 2944 187 3096
rect 353 2940 387 3100
rect 3843 2940 3877 3100
rect 7333 2940 7367 3100
rect 7633 2940 7667 2984
rect 7833 2940 7867 2984
rect 8133 2940 8167 3100
rect 8343 2940 8377 3100
rect 8553 2940 8587 3100
rect 9293 2944 9327 3896
rect 9493 2940 9527 3900
rect 10003 2940 10037 3900
rect 10523 2940 10557 3900
rect 11043 2940 11077 3900
rect 11553 2940 11587 3900
rect 803 2796 837 2830
rect 1663 2796 1697 2830
rect 2523 2796 2557 2830
rect 3383 2796 3417 2830
rect 4303 2796 4337 2830
rect 5163 2796 5197 2830
rect 6023 2796 6057 2830
rect 6883 2796 6917 2830
rect 7733 2796 7767 2830
rect 8233 2796 8267 2830
rect 8453 2796 8487 2830
rect 9743 2796 9777 2830
rect 10263 2796 10297 2830
rect 10783 2796 10817 2830
rect 11303 2796 11337 2830
rect 3723 90 3757 124
rect 5323 90 5357 124
rect 6643 90 6677 124
rect 7743 90 7777 124
rect 8363 90 8397 124
rect 9263 90 9297 124
rect 10483 90 10517 124
rect 11343 90 11377 124
rect 12203 90 12237 124
rect 13063 90 13097 124
rect 183 -223 217 -214
rect 2523 -223 2557 -214
rect 174 -257 2566 -223
rect 183 -2003 217 -257
rect 1263 -550 1297 -516
rect 613 -1620 647 -660
rect 1913 -1620 1947 -660
rect 2093 -1616 2127 -664
rect 2523 -2003 2557 -257
rect 3073 -980 3107 -20
rect 4373 -980 4407 -20
rect 4673 -480 4707 -20
rect 5983 -480 6017 -20
rect 7293 -480 7327 -20
rect 7593 -64 7627 -20
rect 7903 -64 7937 -20
rect 8813 -64 8847 -20
rect 9113 -64 9147 -20
rect 9413 -64 9447 -20
rect 9833 -176 9867 -24
rect 10033 -180 10067 -20
rect 13513 -180 13547 -20
rect 174 -2037 2566 -2003
rect 183 -2046 217 -2037
rect 2523 -2046 2557 -2037
rect 15033 -2453 15067 4473
rect -276 -2487 15076 -2453
rect -267 -2496 -233 -2487
rect 15033 -2496 15067 -2487
<< metal1 >>
rect -300 4516 15100 4540
rect -300 4507 -267 4516
rect -233 4507 15033 4516
rect 15067 4507 15100 4516
rect -300 4473 -276 4507
rect 15076 4473 15100 4507
rect -300 286 -267 4473
rect -233 4440 15033 4473
rect -233 286 -200 4440
rect 9260 3896 9360 3920
rect 120 3096 220 3120
rect 120 2944 153 3096
rect 187 2944 220 3096
rect 120 2920 220 2944
rect 344 3100 396 3112
rect 344 2940 353 3100
rect 387 2940 396 3100
rect 144 2686 196 2920
rect 144 2628 196 2634
rect 344 2526 396 2940
rect 3834 3100 3886 3112
rect 3834 2940 3843 3100
rect 3877 2940 3886 3100
rect 344 2468 396 2474
rect 794 2830 846 2842
rect 794 2796 803 2830
rect 837 2796 846 2830
rect 794 2526 846 2796
rect 794 2468 846 2474
rect 1654 2830 1706 2842
rect 1654 2796 1663 2830
rect 1697 2796 1706 2830
rect 1654 2526 1706 2796
rect 1654 2468 1706 2474
rect 2514 2830 2566 2842
rect 2514 2796 2523 2830
rect 2557 2796 2566 2830
rect 2514 2526 2566 2796
rect 2514 2468 2566 2474
rect 3374 2830 3426 2842
rect 3374 2796 3383 2830
rect 3417 2796 3426 2830
rect 3374 2526 3426 2796
rect 3834 2686 3886 2940
rect 7324 3100 7376 3112
rect 7324 2940 7333 3100
rect 7367 2940 7376 3100
rect 8124 3100 8176 3112
rect 3834 2628 3886 2634
rect 4294 2830 4346 2842
rect 4294 2796 4303 2830
rect 4337 2796 4346 2830
rect 3374 2468 3426 2474
rect 4294 2526 4346 2796
rect 4294 2468 4346 2474
rect 5154 2830 5206 2842
rect 5154 2796 5163 2830
rect 5197 2796 5206 2830
rect 5154 2526 5206 2796
rect 5154 2468 5206 2474
rect 6014 2830 6066 2842
rect 6014 2796 6023 2830
rect 6057 2796 6066 2830
rect 6014 2526 6066 2796
rect 6014 2468 6066 2474
rect 6874 2830 6926 2842
rect 6874 2796 6883 2830
rect 6917 2796 6926 2830
rect 6874 2526 6926 2796
rect 6874 2468 6926 2474
rect 7324 2366 7376 2940
rect 7324 2308 7376 2314
rect 7624 2984 7676 2996
rect 7624 2940 7633 2984
rect 7667 2940 7676 2984
rect 7624 1886 7676 2940
rect 7824 2984 7876 2996
rect 7824 2940 7833 2984
rect 7867 2940 7876 2984
rect 7724 2830 7776 2842
rect 7724 2796 7733 2830
rect 7767 2796 7776 2830
rect 7724 2046 7776 2796
rect 7824 2686 7876 2940
rect 7824 2628 7876 2634
rect 8124 2940 8133 3100
rect 8167 2940 8176 3100
rect 7724 1988 7776 1994
rect 7624 1828 7676 1834
rect 8124 1726 8176 2940
rect 8334 3100 8386 3112
rect 8334 2940 8343 3100
rect 8377 2940 8386 3100
rect 8224 2830 8276 2842
rect 8224 2796 8233 2830
rect 8267 2796 8276 2830
rect 8224 1886 8276 2796
rect 8334 2686 8386 2940
rect 8544 3100 8596 3112
rect 8544 2940 8553 3100
rect 8587 2940 8596 3100
rect 8334 2628 8386 2634
rect 8444 2830 8496 2842
rect 8444 2796 8453 2830
rect 8487 2796 8496 2830
rect 8224 1828 8276 1834
rect 8444 1886 8496 2796
rect 8444 1828 8496 1834
rect 8124 1668 8176 1674
rect 8544 1726 8596 2940
rect 9260 2944 9293 3896
rect 9327 2944 9360 3896
rect 9260 2920 9360 2944
rect 9484 3900 9536 3912
rect 9484 2940 9493 3900
rect 9527 2940 9536 3900
rect 9284 2366 9336 2920
rect 9284 2308 9336 2314
rect 9484 2206 9536 2940
rect 9994 3900 10046 3912
rect 9994 2940 10003 3900
rect 10037 2940 10046 3900
rect 9484 2148 9536 2154
rect 9734 2830 9786 2842
rect 9734 2796 9743 2830
rect 9777 2796 9786 2830
rect 9734 2206 9786 2796
rect 9994 2366 10046 2940
rect 10514 3900 10566 3912
rect 10514 2940 10523 3900
rect 10557 2940 10566 3900
rect 10254 2830 10306 2842
rect 10254 2796 10263 2830
rect 10297 2796 10306 2830
rect 10254 2526 10306 2796
rect 10254 2468 10306 2474
rect 9994 2308 10046 2314
rect 9734 2148 9786 2154
rect 10514 2046 10566 2940
rect 11034 3900 11086 3912
rect 11034 2940 11043 3900
rect 11077 2940 11086 3900
rect 10774 2830 10826 2842
rect 10774 2796 10783 2830
rect 10817 2796 10826 2830
rect 10774 2526 10826 2796
rect 10774 2468 10826 2474
rect 11034 2366 11086 2940
rect 11544 3900 11596 3912
rect 11544 2940 11553 3900
rect 11587 2940 11596 3900
rect 11034 2308 11086 2314
rect 11294 2830 11346 2842
rect 11294 2796 11303 2830
rect 11337 2796 11346 2830
rect 11294 2206 11346 2796
rect 11294 2148 11346 2154
rect 11544 2206 11596 2940
rect 11544 2148 11596 2154
rect 13874 2686 13926 2692
rect 10514 1988 10566 1994
rect 8544 1668 8596 1674
rect 9824 1566 9876 1572
rect -300 234 -276 286
rect -224 234 -200 286
rect -300 -2453 -267 234
rect -233 -2420 -200 234
rect 174 1406 226 1412
rect 174 -190 226 1354
rect 9404 1246 9456 1252
rect 7734 1086 7786 1092
rect 5974 926 6026 932
rect 604 766 656 772
rect 604 -64 656 714
rect 604 -122 656 -116
rect 1254 766 1306 772
rect 1254 -64 1306 714
rect 1254 -122 1306 -116
rect 1904 446 1956 452
rect 1904 -64 1956 394
rect 1904 -122 1956 -116
rect 2084 446 2136 452
rect 2084 -64 2136 394
rect 2084 -122 2136 -116
rect 3064 446 3116 452
rect 3064 -20 3116 394
rect 3714 446 3766 452
rect 3714 124 3766 394
rect 5314 446 5366 452
rect 3714 90 3723 124
rect 3757 90 3766 124
rect 3714 78 3766 90
rect 4364 286 4416 292
rect 150 -214 2590 -190
rect 150 -223 183 -214
rect 217 -223 2523 -214
rect 2557 -223 2590 -214
rect 150 -257 174 -223
rect 2566 -257 2590 -223
rect 150 -2003 183 -257
rect 217 -290 2523 -257
rect 217 -1970 250 -290
rect 604 -364 656 -358
rect 604 -660 656 -416
rect 1254 -364 1306 -358
rect 1254 -516 1306 -416
rect 1254 -550 1263 -516
rect 1297 -550 1306 -516
rect 1254 -562 1306 -550
rect 1904 -364 1956 -358
rect 604 -1620 613 -660
rect 647 -1620 656 -660
rect 604 -1632 656 -1620
rect 1904 -660 1956 -416
rect 2084 -364 2136 -358
rect 2084 -640 2136 -416
rect 1904 -1620 1913 -660
rect 1947 -1620 1956 -660
rect 1904 -1632 1956 -1620
rect 2060 -664 2160 -640
rect 2060 -1616 2093 -664
rect 2127 -1616 2160 -664
rect 2060 -1640 2160 -1616
rect 2490 -1970 2523 -290
rect 217 -2003 2523 -1970
rect 2557 -2003 2590 -257
rect 3064 -980 3073 -20
rect 3107 -980 3116 -20
rect 3064 -992 3116 -980
rect 4364 -20 4416 234
rect 4364 -980 4373 -20
rect 4407 -980 4416 -20
rect 4664 286 4716 292
rect 4664 -20 4716 234
rect 5314 124 5366 394
rect 5314 90 5323 124
rect 5357 90 5366 124
rect 5314 78 5366 90
rect 4664 -480 4673 -20
rect 4707 -480 4716 -20
rect 4664 -492 4716 -480
rect 5974 -20 6026 874
rect 7284 606 7336 612
rect 6634 446 6686 452
rect 6634 124 6686 394
rect 6634 90 6643 124
rect 6677 90 6686 124
rect 6634 78 6686 90
rect 5974 -480 5983 -20
rect 6017 -480 6026 -20
rect 5974 -492 6026 -480
rect 7284 -20 7336 554
rect 7284 -480 7293 -20
rect 7327 -480 7336 -20
rect 7584 606 7636 612
rect 7584 -20 7636 554
rect 7734 124 7786 1034
rect 8804 1086 8856 1092
rect 8354 926 8406 932
rect 7734 90 7743 124
rect 7777 90 7786 124
rect 7734 78 7786 90
rect 7894 286 7946 292
rect 7584 -64 7593 -20
rect 7627 -64 7636 -20
rect 7584 -76 7636 -64
rect 7894 -20 7946 234
rect 8354 124 8406 874
rect 8354 90 8363 124
rect 8397 90 8406 124
rect 8354 78 8406 90
rect 7894 -64 7903 -20
rect 7937 -64 7946 -20
rect 7894 -76 7946 -64
rect 8804 -20 8856 1034
rect 9254 1086 9306 1092
rect 8804 -64 8813 -20
rect 8847 -64 8856 -20
rect 8804 -76 8856 -64
rect 9104 286 9156 292
rect 9104 -20 9156 234
rect 9254 124 9306 1034
rect 9254 90 9263 124
rect 9297 90 9306 124
rect 9254 78 9306 90
rect 9104 -64 9113 -20
rect 9147 -64 9156 -20
rect 9104 -76 9156 -64
rect 9404 -20 9456 1194
rect 9824 0 9876 1514
rect 10024 1566 10076 1572
rect 9404 -64 9413 -20
rect 9447 -64 9456 -20
rect 9404 -76 9456 -64
rect 9800 -24 9900 0
rect 9800 -176 9833 -24
rect 9867 -176 9900 -24
rect 9800 -200 9900 -176
rect 10024 -20 10076 1514
rect 13874 1406 13926 2634
rect 14034 2526 14086 2532
rect 14034 1566 14086 2474
rect 14034 1508 14086 1514
rect 14194 2206 14246 2212
rect 13874 1348 13926 1354
rect 14194 766 14246 2154
rect 14354 2046 14406 2052
rect 14354 926 14406 1994
rect 14514 1886 14566 1892
rect 14514 1086 14566 1834
rect 14674 1726 14726 1732
rect 14674 1246 14726 1674
rect 14674 1188 14726 1194
rect 14514 1028 14566 1034
rect 14354 868 14406 874
rect 14194 708 14246 714
rect 10474 286 10526 292
rect 10474 124 10526 234
rect 10474 90 10483 124
rect 10517 90 10526 124
rect 10474 78 10526 90
rect 11334 286 11386 292
rect 11334 124 11386 234
rect 11334 90 11343 124
rect 11377 90 11386 124
rect 11334 78 11386 90
rect 12194 286 12246 292
rect 12194 124 12246 234
rect 12194 90 12203 124
rect 12237 90 12246 124
rect 12194 78 12246 90
rect 13054 286 13106 292
rect 13054 124 13106 234
rect 13054 90 13063 124
rect 13097 90 13106 124
rect 13054 78 13106 90
rect 13504 286 13556 292
rect 10024 -180 10033 -20
rect 10067 -180 10076 -20
rect 10024 -192 10076 -180
rect 13504 -20 13556 234
rect 13504 -180 13513 -20
rect 13547 -180 13556 -20
rect 13504 -192 13556 -180
rect 7284 -492 7336 -480
rect 4364 -992 4416 -980
rect 150 -2037 174 -2003
rect 2566 -2037 2590 -2003
rect 150 -2046 183 -2037
rect 217 -2046 2523 -2037
rect 2557 -2046 2590 -2037
rect 150 -2070 2590 -2046
rect 15000 -2420 15033 4440
rect -233 -2453 15033 -2420
rect 15067 -2453 15100 4473
rect -300 -2487 -276 -2453
rect 15076 -2487 15100 -2453
rect -300 -2496 -267 -2487
rect -233 -2496 15033 -2487
rect 15067 -2496 15100 -2487
rect -300 -2520 15100 -2496
<< via1 >>
rect 144 2634 196 2686
rect 344 2474 396 2526
rect 794 2474 846 2526
rect 1654 2474 1706 2526
rect 2514 2474 2566 2526
rect 3834 2634 3886 2686
rect 3374 2474 3426 2526
rect 4294 2474 4346 2526
rect 5154 2474 5206 2526
rect 6014 2474 6066 2526
rect 6874 2474 6926 2526
rect 7324 2314 7376 2366
rect 7824 2634 7876 2686
rect 7724 1994 7776 2046
rect 7624 1834 7676 1886
rect 8334 2634 8386 2686
rect 8224 1834 8276 1886
rect 8444 1834 8496 1886
rect 8124 1674 8176 1726
rect 9284 2314 9336 2366
rect 9484 2154 9536 2206
rect 10254 2474 10306 2526
rect 9994 2314 10046 2366
rect 9734 2154 9786 2206
rect 10774 2474 10826 2526
rect 11034 2314 11086 2366
rect 11294 2154 11346 2206
rect 11544 2154 11596 2206
rect 13874 2634 13926 2686
rect 10514 1994 10566 2046
rect 8544 1674 8596 1726
rect 9824 1514 9876 1566
rect -276 234 -267 286
rect -267 234 -233 286
rect -233 234 -224 286
rect 174 1354 226 1406
rect 9404 1194 9456 1246
rect 7734 1034 7786 1086
rect 5974 874 6026 926
rect 604 714 656 766
rect 604 -116 656 -64
rect 1254 714 1306 766
rect 1254 -116 1306 -64
rect 1904 394 1956 446
rect 1904 -116 1956 -64
rect 2084 394 2136 446
rect 2084 -116 2136 -64
rect 3064 394 3116 446
rect 3714 394 3766 446
rect 5314 394 5366 446
rect 4364 234 4416 286
rect 604 -416 656 -364
rect 1254 -416 1306 -364
rect 1904 -416 1956 -364
rect 2084 -416 2136 -364
rect 4664 234 4716 286
rect 7284 554 7336 606
rect 6634 394 6686 446
rect 7584 554 7636 606
rect 8804 1034 8856 1086
rect 8354 874 8406 926
rect 7894 234 7946 286
rect 9254 1034 9306 1086
rect 9104 234 9156 286
rect 10024 1514 10076 1566
rect 14034 2474 14086 2526
rect 14034 1514 14086 1566
rect 14194 2154 14246 2206
rect 13874 1354 13926 1406
rect 14354 1994 14406 2046
rect 14514 1834 14566 1886
rect 14674 1674 14726 1726
rect 14674 1194 14726 1246
rect 14514 1034 14566 1086
rect 14354 874 14406 926
rect 14194 714 14246 766
rect 10474 234 10526 286
rect 11334 234 11386 286
rect 12194 234 12246 286
rect 13054 234 13106 286
rect 13504 234 13556 286
<< metal2 >>
rect 0 2686 14800 2700
rect 0 2634 144 2686
rect 196 2634 3834 2686
rect 3886 2634 7824 2686
rect 7876 2634 8334 2686
rect 8386 2634 13874 2686
rect 13926 2634 14800 2686
rect 0 2620 14800 2634
rect 0 2526 14800 2540
rect 0 2474 344 2526
rect 396 2474 794 2526
rect 846 2474 1654 2526
rect 1706 2474 2514 2526
rect 2566 2474 3374 2526
rect 3426 2474 4294 2526
rect 4346 2474 5154 2526
rect 5206 2474 6014 2526
rect 6066 2474 6874 2526
rect 6926 2474 10254 2526
rect 10306 2474 10774 2526
rect 10826 2474 14034 2526
rect 14086 2474 14800 2526
rect 0 2460 14800 2474
rect 0 2366 14800 2380
rect 0 2314 7324 2366
rect 7376 2314 9284 2366
rect 9336 2314 9994 2366
rect 10046 2314 11034 2366
rect 11086 2314 14800 2366
rect 0 2300 14800 2314
rect 0 2206 14800 2220
rect 0 2154 9484 2206
rect 9536 2154 9734 2206
rect 9786 2154 11294 2206
rect 11346 2154 11544 2206
rect 11596 2154 14194 2206
rect 14246 2154 14800 2206
rect 0 2140 14800 2154
rect 0 2046 14800 2060
rect 0 1994 7724 2046
rect 7776 1994 10514 2046
rect 10566 1994 14354 2046
rect 14406 1994 14800 2046
rect 0 1980 14800 1994
rect 0 1886 14800 1900
rect 0 1834 7624 1886
rect 7676 1834 8224 1886
rect 8276 1834 8444 1886
rect 8496 1834 14514 1886
rect 14566 1834 14800 1886
rect 0 1820 14800 1834
rect 0 1726 14800 1740
rect 0 1674 8124 1726
rect 8176 1674 8544 1726
rect 8596 1674 14674 1726
rect 14726 1674 14800 1726
rect 0 1660 14800 1674
rect 0 1566 14800 1580
rect 0 1514 9824 1566
rect 9876 1514 10024 1566
rect 10076 1514 14034 1566
rect 14086 1514 14800 1566
rect 0 1500 14800 1514
rect 0 1406 14800 1420
rect 0 1354 174 1406
rect 226 1354 13874 1406
rect 13926 1354 14800 1406
rect 0 1340 14800 1354
rect 0 1246 14800 1260
rect 0 1194 9404 1246
rect 9456 1194 14674 1246
rect 14726 1194 14800 1246
rect 0 1180 14800 1194
rect 0 1086 14800 1100
rect 0 1034 7734 1086
rect 7786 1034 8804 1086
rect 8856 1034 9254 1086
rect 9306 1034 14514 1086
rect 14566 1034 14800 1086
rect 0 1020 14800 1034
rect 0 926 14800 940
rect 0 874 5974 926
rect 6026 874 8354 926
rect 8406 874 14354 926
rect 14406 874 14800 926
rect 0 860 14800 874
rect 0 766 14800 780
rect 0 714 604 766
rect 656 714 1254 766
rect 1306 714 14194 766
rect 14246 714 14800 766
rect 0 700 14800 714
rect 0 606 14800 620
rect 0 554 7284 606
rect 7336 554 7584 606
rect 7636 554 14800 606
rect 0 540 14800 554
rect 0 446 14800 460
rect 0 394 1904 446
rect 1956 394 2084 446
rect 2136 394 3064 446
rect 3116 394 3714 446
rect 3766 394 5314 446
rect 5366 394 6634 446
rect 6686 394 14800 446
rect 0 380 14800 394
rect -300 286 14800 300
rect -300 234 -276 286
rect -224 234 4364 286
rect 4416 234 4664 286
rect 4716 234 7894 286
rect 7946 234 9104 286
rect 9156 234 10474 286
rect 10526 234 11334 286
rect 11386 234 12194 286
rect 12246 234 13054 286
rect 13106 234 13504 286
rect 13556 234 14800 286
rect -300 220 14800 234
rect 600 -64 660 -50
rect 600 -116 604 -64
rect 656 -116 660 -64
rect 600 -364 660 -116
rect 600 -416 604 -364
rect 656 -416 660 -364
rect 600 -430 660 -416
rect 1250 -64 1310 -50
rect 1250 -116 1254 -64
rect 1306 -116 1310 -64
rect 1250 -364 1310 -116
rect 1250 -416 1254 -364
rect 1306 -416 1310 -364
rect 1250 -430 1310 -416
rect 1900 -64 1960 -50
rect 1900 -116 1904 -64
rect 1956 -116 1960 -64
rect 1900 -364 1960 -116
rect 1900 -416 1904 -364
rect 1956 -416 1960 -364
rect 1900 -430 1960 -416
rect 2080 -64 2140 -50
rect 2080 -116 2084 -64
rect 2136 -116 2140 -64
rect 2080 -364 2140 -116
rect 2080 -416 2084 -364
rect 2136 -416 2140 -364
rect 2080 -430 2140 -416
<< labels >>
rlabel metal2 0 2620 100 2700 0 vpp
port 1 nsew
rlabel metal2 0 1660 100 1740 0 vload
port 2 nsew
rlabel metal1 -300 -2320 -200 -2220 0 vss
port 3 nsew
<< properties >>
string generated_by layout/vpp_monitor.tcl
<< end >>
