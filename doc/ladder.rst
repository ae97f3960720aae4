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
