.. Written by make ladder (kapode/ladder.py) from its runs; do not edit.

Ladder run of commit 1bac0ad: each part of the edge pattern on the extracted edge at each corner and rung, 8 runs at a time on one thread each. Wall and core seconds and the largest resident set are those of each ngspice run. The finest rung, ``finest`` (trtol 1, 0.02 ns limit, reltol 0.001), is the reference. The cheapest rung that matches it at every corner in both parts is ``t1_s4`` (trtol 1, 0.4 ns limit, reltol 0.001). 34 of the 54 runs were kept from an earlier invocation of the same decks, with the usage measured then.

.. list-table::
   :header-rows: 1

   * - Rung
     - Part
     - Corner
     - Wall s
     - Core s
     - GB
     - ``reads``
     - ``ack_gap_ns``
     - ``grant_gap_ns``
     - ``latch_gap_ns``
     - ``addr_setup_ns``
     - ``sweep_sibling_ns``
     - ``sweep_other_ns``
     - Matches the finest
   * - finest
     - edgepattern
     - tt
     - 871
     - 871
     - 1.97
     - 17
     - 3.9476
     - 0.3037
     - 0.2619
     - 0.6998
     - -
     - -
     - reference
   * - finest
     - edgepattern
     - ss_cold
     - 1162
     - 1161
     - 1.98
     - 17
     - 5.3643
     - 0.4233
     - 0.3445
     - 0.8962
     - -
     - -
     - reference
   * - finest
     - edgepattern
     - ff_hot
     - 745
     - 740
     - 1.95
     - 17
     - 3.1378
     - 0.2297
     - 0.2124
     - 0.5511
     - -
     - -
     - reference
   * - finest
     - edgesweep
     - tt
     - 1314
     - 1312
     - 1.99
     - 26
     - 4.3007
     - 0.3714
     - 0.2624
     - 0.7315
     - -0.2000
     - 0.0000
     - reference
   * - finest
     - edgesweep
     - ss_cold
     - 1736
     - 1733
     - 2.03
     - 26
     - 5.8318
     - 0.5213
     - 0.3454
     - 0.9437
     - 0.0000
     - 0.2000
     - reference
   * - finest
     - edgesweep
     - ff_hot
     - 1111
     - 1107
     - 1.97
     - 26
     - 3.4266
     - 0.2827
     - 0.2137
     - 0.5768
     - -0.2000
     - 0.0000
     - reference
   * - t1
     - edgepattern
     - tt
     - 428
     - 428
     - 1.93
     - 17
     - 3.9535
     - 0.3083
     - 0.2640
     - 0.6943
     - -
     - -
     - yes
   * - t1
     - edgepattern
     - ss_cold
     - 505
     - 505
     - 1.93
     - 17
     - 5.3657
     - 0.4298
     - 0.3479
     - 0.8826
     - -
     - -
     - yes
   * - t1
     - edgepattern
     - ff_hot
     - 442
     - 442
     - 1.93
     - 17
     - 3.1405
     - 0.2281
     - 0.2152
     - 0.5444
     - -
     - -
     - yes
   * - t1
     - edgesweep
     - tt
     - 660
     - 660
     - 1.94
     - 26
     - 4.3067
     - 0.3721
     - 0.2635
     - 0.7180
     - -0.2000
     - 0.0000
     - yes
   * - t1
     - edgesweep
     - ss_cold
     - 838
     - 838
     - 1.94
     - 26
     - 5.8329
     - 0.5210
     - 0.3492
     - 0.9173
     - 0.0000
     - 0.2000
     - yes
   * - t1
     - edgesweep
     - ff_hot
     - 637
     - 636
     - 1.94
     - 26
     - 3.4341
     - 0.2833
     - 0.2147
     - 0.5680
     - -0.2000
     - 0.0000
     - yes
   * - t1_s05
     - edgepattern
     - tt
     - 520
     - 520
     - 1.94
     - 17
     - 3.9545
     - 0.3048
     - 0.2644
     - 0.6920
     - -
     - -
     - yes
   * - t1_s05
     - edgepattern
     - ss_cold
     - 636
     - 636
     - 1.94
     - 17
     - 5.3700
     - 0.4234
     - 0.3464
     - 0.8882
     - -
     - -
     - yes
   * - t1_s05
     - edgepattern
     - ff_hot
     - 414
     - 414
     - 1.93
     - 17
     - 3.1433
     - 0.2294
     - 0.2158
     - 0.5428
     - -
     - -
     - yes
   * - t1_s05
     - edgesweep
     - tt
     - 765
     - 765
     - 1.94
     - 26
     - 4.3063
     - 0.3714
     - 0.2637
     - 0.7209
     - -0.2000
     - 0.0000
     - yes
   * - t1_s05
     - edgesweep
     - ss_cold
     - 950
     - 950
     - 1.95
     - 26
     - 5.8360
     - 0.5218
     - 0.3471
     - 0.9355
     - 0.0000
     - 0.2000
     - yes
   * - t1_s05
     - edgesweep
     - ff_hot
     - 683
     - 682
     - 1.94
     - 26
     - 3.4332
     - 0.2839
     - 0.2160
     - 0.5668
     - -0.2000
     - 0.0000
     - yes
   * - t1_s2
     - edgepattern
     - tt
     - 404
     - 403
     - 1.93
     - 17
     - 3.9538
     - 0.3080
     - 0.2632
     - 0.6922
     - -
     - -
     - yes
   * - t1_s2
     - edgepattern
     - ss_cold
     - 479
     - 478
     - 1.93
     - 17
     - 5.3696
     - 0.4281
     - 0.3481
     - 0.8837
     - -
     - -
     - yes
   * - t1_s2
     - edgepattern
     - ff_hot
     - 373
     - 369
     - 1.93
     - 17
     - 3.1417
     - 0.2299
     - 0.2148
     - 0.5464
     - -
     - -
     - yes
   * - t1_s2
     - edgesweep
     - tt
     - 626
     - 624
     - 1.94
     - 26
     - 4.3055
     - 0.3718
     - 0.2644
     - 0.7163
     - -0.2000
     - 0.0000
     - yes
   * - t1_s2
     - edgesweep
     - ss_cold
     - 707
     - 703
     - 1.94
     - 26
     - 5.8285
     - 0.5207
     - 0.3481
     - 0.9220
     - 0.0000
     - 0.2000
     - yes
   * - t1_s2
     - edgesweep
     - ff_hot
     - 554
     - 552
     - 1.93
     - 26
     - 3.4345
     - 0.2834
     - 0.2154
     - 0.5672
     - -0.2000
     - 0.0000
     - yes
   * - t1_s4
     - edgepattern
     - tt
     - 376
     - 373
     - 1.93
     - 17
     - 3.9525
     - 0.3056
     - 0.2646
     - 0.6894
     - -
     - -
     - yes
   * - t1_s4
     - edgepattern
     - ss_cold
     - 408
     - 406
     - 1.93
     - 17
     - 5.3648
     - 0.4275
     - 0.3478
     - 0.8855
     - -
     - -
     - yes
   * - t1_s4
     - edgepattern
     - ff_hot
     - 345
     - 343
     - 1.93
     - 17
     - 3.1415
     - 0.2281
     - 0.2155
     - 0.5465
     - -
     - -
     - yes
   * - t1_s4
     - edgesweep
     - tt
     - 593
     - 591
     - 1.93
     - 26
     - 4.3058
     - 0.3720
     - 0.2635
     - 0.7160
     - -0.2000
     - 0.0000
     - yes
   * - t1_s4
     - edgesweep
     - ss_cold
     - 657
     - 657
     - 1.94
     - 26
     - 5.8354
     - 0.5210
     - 0.3479
     - 0.9159
     - 0.0000
     - 0.2000
     - yes
   * - t1_s4
     - edgesweep
     - ff_hot
     - 533
     - 533
     - 1.93
     - 26
     - 3.4344
     - 0.2842
     - 0.2158
     - 0.5676
     - -0.2000
     - 0.0000
     - yes
   * - t3
     - edgepattern
     - tt
     - 300
     - 300
     - 1.93
     - 17
     - 3.9709
     - 0.3042
     - 0.2661
     - 0.6581
     - -
     - -
     - no
   * - t3
     - edgepattern
     - ss_cold
     - 331
     - 330
     - 1.93
     - 17
     - 5.3801
     - 0.4391
     - 0.3551
     - 0.8518
     - -
     - -
     - yes
   * - t3
     - edgepattern
     - ff_hot
     - 240
     - 240
     - 1.93
     - 17
     - 3.1653
     - 0.2323
     - 0.2262
     - 0.5036
     - -
     - -
     - no
   * - t3
     - edgesweep
     - tt
     - 415
     - 415
     - 1.93
     - 26
     - 4.3181
     - 0.3687
     - 0.2706
     - 0.6882
     - -0.2000
     - 0.0000
     - no
   * - t3
     - edgesweep
     - ss_cold
     - 524
     - 524
     - 1.94
     - 26
     - 5.8476
     - 0.5207
     - 0.3527
     - 0.9009
     - 0.0000
     - 0.2000
     - yes
   * - t3
     - edgesweep
     - ff_hot
     - 368
     - 368
     - 1.93
     - 26
     - 3.4507
     - 0.2793
     - 0.2184
     - 0.5259
     - -0.2000
     - 0.0000
     - no
   * - t3_r3
     - edgepattern
     - tt
     - 236
     - 235
     - 1.93
     - 17
     - 3.9752
     - 0.3127
     - 0.2749
     - 0.6675
     - -
     - -
     - yes
   * - t3_r3
     - edgepattern
     - ss_cold
     - 309
     - 309
     - 1.93
     - 17
     - 5.3807
     - 0.4221
     - 0.3485
     - 0.8559
     - -
     - -
     - yes
   * - t3_r3
     - edgepattern
     - ff_hot
     - 185
     - 184
     - 1.93
     - 17
     - 3.1795
     - 0.2317
     - 0.2417
     - 0.5019
     - -
     - -
     - no
   * - t3_r3
     - edgesweep
     - tt
     - 380
     - 379
     - 1.93
     - 26
     - 4.3237
     - 0.3708
     - 0.2790
     - 0.6900
     - -0.2000
     - 0.0000
     - no
   * - t3_r3
     - edgesweep
     - ss_cold
     - 472
     - 472
     - 1.94
     - 26
     - 5.8562
     - 0.5162
     - 0.3655
     - 0.8995
     - 0.0000
     - 0.2000
     - no
   * - t3_r3
     - edgesweep
     - ff_hot
     - 319
     - 319
     - 1.93
     - 26
     - 3.4555
     - 0.2717
     - 0.2358
     - 0.5308
     - -0.2000
     - 0.0000
     - no
   * - t7
     - edgepattern
     - tt
     - 249
     - 249
     - 1.93
     - 17
     - 3.9771
     - 0.3149
     - 0.2796
     - 0.6681
     - -
     - -
     - no
   * - t7
     - edgepattern
     - ss_cold
     - 335
     - 335
     - 1.93
     - 17
     - 5.3956
     - 0.4188
     - 0.3507
     - 0.8571
     - -
     - -
     - yes
   * - t7
     - edgepattern
     - ff_hot
     - 215
     - 215
     - 1.93
     - 17
     - 3.1781
     - 0.2353
     - 0.2410
     - 0.5116
     - -
     - -
     - no
   * - t7
     - edgesweep
     - tt
     - 389
     - 388
     - 1.93
     - 26
     - 4.3230
     - 0.3674
     - 0.2728
     - 0.6902
     - -0.2000
     - 0.0000
     - no
   * - t7
     - edgesweep
     - ss_cold
     - 481
     - 481
     - 1.94
     - 26
     - 5.8461
     - 0.5296
     - 0.3523
     - 0.8996
     - 0.0000
     - 0.2000
     - yes
   * - t7
     - edgesweep
     - ff_hot
     - 308
     - 308
     - 1.93
     - 26
     - 3.4558
     - 0.2758
     - 0.2422
     - 0.5275
     - -0.2000
     - 0.0000
     - no
   * - t7_r3
     - edgepattern
     - tt
     - 227
     - 227
     - 1.93
     - 17
     - 3.9753
     - 0.3153
     - 0.2751
     - 0.6663
     - -
     - -
     - no
   * - t7_r3
     - edgepattern
     - ss_cold
     - 272
     - 272
     - 1.93
     - 17
     - 5.3807
     - 0.4221
     - 0.3500
     - 0.8564
     - -
     - -
     - yes
   * - t7_r3
     - edgepattern
     - ff_hot
     - 180
     - 180
     - 1.93
     - 17
     - 3.1794
     - 0.2316
     - 0.2419
     - 0.5016
     - -
     - -
     - no
   * - t7_r3
     - edgesweep
     - tt
     - 328
     - 328
     - 1.93
     - 26
     - 4.3267
     - 0.3741
     - 0.2788
     - 0.6903
     - -0.2000
     - 0.0000
     - no
   * - t7_r3
     - edgesweep
     - ss_cold
     - 443
     - 442
     - 1.94
     - 26
     - 5.8587
     - 0.5294
     - 0.3547
     - 0.9028
     - 0.0000
     - 0.2000
     - yes
   * - t7_r3
     - edgesweep
     - ff_hot
     - 261
     - 261
     - 1.93
     - 26
     - 3.4566
     - 0.2752
     - 0.2423
     - 0.5257
     - -0.2000
     - 0.0000
     - no

- ``t1`` (trtol 1, 0.1 ns limit, reltol 0.001): matches at every corner in both parts
- ``t1_s05`` (trtol 1, 0.05 ns limit, reltol 0.001): matches at every corner in both parts
- ``t1_s2`` (trtol 1, 0.2 ns limit, reltol 0.001): matches at every corner in both parts
- ``t1_s4`` (trtol 1, 0.4 ns limit, reltol 0.001): matches at every corner in both parts
- ``t3`` (trtol 3, 0.1 ns limit, reltol 0.001): edgepattern at tt: addr_setup_ns is 0.6581 ns against 0.6998 ns, more than 35 ps apart; edgesweep at tt: addr_setup_ns is 0.6882 ns against 0.7315 ns, more than 37 ps apart; edgepattern at ff_hot: addr_setup_ns is 0.5036 ns against 0.5511 ns, more than 28 ps apart; edgepattern at ff_hot: latch_gap_ns is 0.2262 ns against 0.2124 ns, more than 11 ps apart
- ``t3_r3`` (trtol 3, 0.1 ns limit, reltol 0.003): edgesweep at tt: addr_setup_ns is 0.6900 ns against 0.7315 ns, more than 37 ps apart; edgesweep at tt: latch_gap_ns is 0.2790 ns against 0.2624 ns, more than 13 ps apart; edgesweep at ss_cold: latch_gap_ns is 0.3655 ns against 0.3454 ns, more than 17 ps apart; edgepattern at ff_hot: addr_setup_ns is 0.5019 ns against 0.5511 ns, more than 28 ps apart
- ``t7`` (trtol 7, 0.1 ns limit, reltol 0.001): edgepattern at tt: latch_gap_ns is 0.2796 ns against 0.2619 ns, more than 13 ps apart; edgesweep at tt: addr_setup_ns is 0.6902 ns against 0.7315 ns, more than 37 ps apart; edgepattern at ff_hot: addr_setup_ns is 0.5116 ns against 0.5511 ns, more than 28 ps apart; edgepattern at ff_hot: latch_gap_ns is 0.2410 ns against 0.2124 ns, more than 11 ps apart
- ``t7_r3`` (trtol 7, 0.1 ns limit, reltol 0.003): edgepattern at tt: latch_gap_ns is 0.2751 ns against 0.2619 ns, more than 13 ps apart; edgesweep at tt: addr_setup_ns is 0.6903 ns against 0.7315 ns, more than 37 ps apart; edgesweep at tt: latch_gap_ns is 0.2788 ns against 0.2624 ns, more than 13 ps apart; edgepattern at ff_hot: addr_setup_ns is 0.5016 ns against 0.5511 ns, more than 28 ps apart
