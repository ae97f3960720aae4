.. Written by make ladder (kapode/ladder.py) from its runs; do not edit.

Ladder run of commit 6e144ce: each part of the edge pattern on the extracted edge at each corner and rung, 6 runs at a time on one thread each. Wall and core seconds and the largest resident set are those of each ngspice run. The finest rung, ``finest`` (trtol 1, 0.02 ns limit, reltol 0.001), is the reference. The cheapest rung that matches it at every corner in both parts is ``t1_s4`` (trtol 1, 0.4 ns limit, reltol 0.001).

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
     - 1036
     - 1032
     - 2.07
     - 17
     - 3.9650
     - 0.2425
     - 0.2683
     - 0.6604
     - -
     - -
     - reference
   * - finest
     - edgepattern
     - ss_cold
     - 1418
     - 1413
     - 2.09
     - 17
     - 5.3245
     - 0.3606
     - 0.3536
     - 0.8484
     - -
     - -
     - reference
   * - finest
     - edgepattern
     - ff_hot
     - 877
     - 874
     - 2.06
     - 17
     - 3.1921
     - 0.1681
     - 0.2183
     - 0.5181
     - -
     - -
     - reference
   * - finest
     - edgesweep
     - tt
     - 1554
     - 1549
     - 2.09
     - 26
     - 3.8070
     - 0.2412
     - 0.2687
     - 0.7130
     - 0.0000
     - 0.2000
     - reference
   * - finest
     - edgesweep
     - ss_cold
     - 2034
     - 2028
     - 2.11
     - 26
     - 5.1124
     - 0.3589
     - 0.3540
     - 0.9179
     - 0.2000
     - 0.4000
     - reference
   * - finest
     - edgesweep
     - ff_hot
     - 1312
     - 1308
     - 2.08
     - 26
     - 3.0579
     - 0.1670
     - 0.2187
     - 0.5602
     - 0.0000
     - 0.2000
     - reference
   * - t1_s4
     - edgepattern
     - tt
     - 504
     - 503
     - 2.04
     - 17
     - 3.9688
     - 0.2430
     - 0.2751
     - 0.6471
     - -
     - -
     - yes
   * - t1_s4
     - edgepattern
     - ss_cold
     - 548
     - 547
     - 2.05
     - 17
     - 5.3208
     - 0.3604
     - 0.3601
     - 0.8361
     - -
     - -
     - yes
   * - t1_s4
     - edgepattern
     - ff_hot
     - 478
     - 478
     - 2.04
     - 17
     - 3.1957
     - 0.1695
     - 0.2245
     - 0.5130
     - -
     - -
     - yes
   * - t1_s4
     - edgesweep
     - tt
     - 803
     - 798
     - 2.05
     - 26
     - 3.8092
     - 0.2417
     - 0.2702
     - 0.7034
     - 0.0000
     - 0.2000
     - yes
   * - t1_s4
     - edgesweep
     - ss_cold
     - 883
     - 880
     - 2.05
     - 26
     - 5.1103
     - 0.3576
     - 0.3567
     - 0.8947
     - 0.4000
     - 0.6000
     - yes
   * - t1_s4
     - edgesweep
     - ff_hot
     - 751
     - 746
     - 2.05
     - 26
     - 3.0592
     - 0.1672
     - 0.2205
     - 0.5481
     - 0.0000
     - 0.2000
     - yes

- ``t1_s4`` (trtol 1, 0.4 ns limit, reltol 0.001): matches at every corner in both parts

.. Written by python -m kapode.handshake --report from its runs; do not edit.

Tile handshake
==============

Ladder run of commit 89cf943: ``benches/handshake.sp`` on the extracted tile and edges at each corner and rung (``python -m kapode.handshake --ladder`` and ``signoff sim -j 6``), one thread a run. Core seconds, memory, accepted time points and Newton iterations are ngspice's own usage of each run. The runs shared the machine with 6 to 10 others, a number that changed as runs ended, so core seconds compare only roughly between rungs. The finest rung is the reference: a rung matches it when the judge passes, the 14 reads come in the same order but for the two meets that one win edge makes (the burst row's columns and the window rows), whose winner may change between rungs as a tie does, and every judged gap is within 10 ps or 5 % of it, whichever is larger.

.. list-table::
   :header-rows: 1

   * - Rung
     - Control
     - Corner
     - Core s
     - GB
     - Time points
     - Iterations
     - reads
     - ``ack_gap_row_ns``
     - ``ack_gap_col_ns``
     - ``grant_gap_ns``
     - ``latch_gap_ns``
     - ``addr_setup_ns``
     - Matches the finest
   * - finest
     - trtol 1, 0.2ns cap
     - tt
     - 1895
     - 1.70
     - 41616
     - 105915
     - 14
     - 2.3415
     - 2.3371
     - 0.2808
     - 0.3208
     - 0.6757
     - reference
   * - finest
     - trtol 1, 0.2ns cap
     - ss_cold
     - 1958
     - 1.71
     - 43322
     - 111170
     - 14
     - 3.0350
     - 3.0250
     - 0.4143
     - 0.4229
     - 0.8943
     - reference
   * - finest
     - trtol 1, 0.2ns cap
     - ff_hot
     - 1786
     - 1.70
     - 38879
     - 98248
     - 14
     - 1.9153
     - 1.9143
     - 0.1988
     - 0.2611
     - 0.5245
     - reference
   * - idle
     - trtol 1, 0.4ns cap, idle rung
     - tt
     - 973
     - 1.66
     - 8624
     - 41567
     - 14
     - 2.3436
     - 2.3374
     - 0.2812
     - 0.3209
     - 0.6739
     - yes
   * - idle
     - trtol 1, 0.4ns cap, idle rung
     - ss_cold
     - 1040
     - 1.66
     - 9796
     - 46705
     - 14
     - 3.0386
     - 3.0255
     - 0.4041
     - 0.4228
     - 0.8834
     - yes
   * - idle
     - trtol 1, 0.4ns cap, idle rung
     - ff_hot
     - 845
     - 1.66
     - 6964
     - 33755
     - 14
     - 1.9145
     - 1.9117
     - 0.1988
     - 0.2610
     - 0.5255
     - yes
   * - t3
     - trtol 3, 0.4ns cap, idle rung
     - tt
     - 368
     - 1.66
     - 5494
     - 27983
     - 14
     - 2.3547
     - 2.3424
     - 0.2869
     - 0.3306
     - 0.6542
     - yes
   * - t3
     - trtol 3, 0.4ns cap, idle rung
     - ss_cold
     - 421
     - 1.66
     - 7287
     - 33508
     - 14
     - 3.0500
     - 3.0292
     - 0.4202
     - 0.4242
     - 0.8925
     - yes
   * - t3
     - trtol 3, 0.4ns cap, idle rung
     - ff_hot
     - 367
     - 1.66
     - 10030
     - 27879
     - 0
     - -
     - -
     - -
     - -
     - -
     - pattern_ok is not 1; other reads or order; no ack_gap_row_ns; no ack_gap_col_ns; no grant_gap_ns; no latch_gap_ns; no addr_setup_ns
   * - bypass
     - trtol 1, 0.4ns cap, bypass, idle rung
     - tt
     - 465
     - 1.66
     - 8822
     - 41150
     - 14
     - 2.3418
     - 2.3369
     - 0.2812
     - 0.3206
     - 0.6743
     - yes
   * - bypass
     - trtol 1, 0.4ns cap, bypass, idle rung
     - ss_cold
     - 557
     - 1.66
     - 10615
     - 47194
     - 14
     - 3.0409
     - 3.0261
     - 0.4046
     - 0.4237
     - 0.8950
     - yes
   * - bypass
     - trtol 1, 0.4ns cap, bypass, idle rung
     - ff_hot
     - 410
     - 1.66
     - 7251
     - 34756
     - 14
     - 1.9145
     - 1.9113
     - 0.1984
     - 0.2615
     - 0.5256
     - yes

The rungs that match the finest at every corner are idle, bypass.

The idle rung lifts the cap only in a stall that waits for a pixel's comparator. The edge pattern's two parts have no such stall, because their bench requesters answer within nanoseconds, so the rung would leave their runs as they are and was not run on them.
