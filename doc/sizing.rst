.. Written by ``python -m kapode.sizing.study --seed 1 --trials 240`` (``make size``). Edit the study, not this page.

=================
Comparator sizing
=================

The comparator sizes in ``sizes/comparator.toml`` and ``sizes/bias.toml`` come
from a seeded Optuna study of 240 trials (TPE sampler, seed
1). Every trial fills the schematic templates with its sizes, draws
the comparator with the layout generator, and runs ngspice on the schematic
with each finger as its own device, as Magic extracts it. The figures below
are those of the study's own decks and not of sign-off, which runs on the
extracted netlist.

1 Search
========

M1 and M2 share one finger size, as do M3 and M4 and as do M5, M7 and the
bias unit, which keeps the tail and the sink at the 40 nA reference. M6 is
four fingers of the M4 finger scaled in width and length by the stage ratio,
so W6/L6 = 2 W4/L4 (the thesis, equation 3.41). The pair and the mirror have
two fingers a device, the tail and the sink one.

The free variables have these ranges.

.. list-table::
   :header-rows: 1

   * - Variable
     - Range
     - Step
   * - pair_w
     - 0.5 to 4
     - 0.1
   * - pair_l
     - 0.5 to 4
     - 0.1
   * - load_w
     - 0.5 to 4
     - 0.1
   * - load_l
     - 0.5 to 6
     - 0.1
   * - stage_ratio
     - 1 to 2
     - 0.25
   * - sink_w
     - 0.5 to 4
     - 0.1
   * - sink_l
     - 0.5 to 6
     - 0.1

The study minimises the gate capacitance of M2 (intrinsic and overlaps, at
the typical corner with ``pd`` at 1.00 V) and the drawn area of the
comparator. A trial is feasible when it meets the constraints below, taken
from 64 mismatch samples at tt (seeds 1, 2) and from the three corners without mismatch.

A trial must meet the constraints below. Those on offset and gain are tighter than the specification, to leave room for the extraction and for the spread of a short mismatch run, and the width is the comparator's share of the pixel.

.. list-table::
   :header-rows: 1

   * - Figure
     - Constraint
   * - offset sigma
     - at most 6 mV
   * - DC gain
     - at least 60 dB at every corner
   * - systematic offset
     - within 2 mV at every corner
   * - drawn width
     - at most 26 um

The chosen point has the least input capacitance on the Pareto set inside
the comparator's area budget of 500 um2.

2 Pareto set
============

Of the 240 trials, 240 were measured and 140 met every constraint.

The feasible trials that no other feasible trial beats in both objectives are these.

.. list-table::
   :header-rows: 1

   * - Trial
     - C_in (fF)
     - Area (um2)
     - Width (um)
     - Sigma (mV)
     - Least gain (dB)
     - Largest offset (mV)
     - Feasible
   * - 223
     - 5.83
     - 400.8
     - 20.73
     - 5.91
     - 78.7
     - 0.402
     - yes
   * - 191
     - 5.83
     - 398.7
     - 20.73
     - 5.91
     - 78.5
     - 0.403
     - yes
   * - 91
     - 6.19
     - 347.5
     - 18.34
     - 5.99
     - 78.7
     - 0.500
     - yes
   * - 105
     - 6.26
     - 344.9
     - 19.54
     - 5.94
     - 79.4
     - 0.502
     - yes
   * - 124
     - 6.55
     - 337.6
     - 17.14
     - 5.94
     - 78.2
     - 0.550
     - yes
   * - 106
     - 6.58
     - 336.5
     - 17.73
     - 5.85
     - 78.0
     - 0.511
     - yes
   * - 232
     - 6.67
     - 328.9
     - 16.77
     - 5.97
     - 78.8
     - 0.572
     - yes
   * - 220
     - 6.67
     - 320.8
     - 17.18
     - 5.99
     - 79.2
     - 0.536
     - yes
   * - 92
     - 6.90
     - 318.4
     - 17.14
     - 5.98
     - 78.3
     - 0.577
     - yes
   * - 204
     - 6.91
     - 316.4
     - 18.34
     - 5.95
     - 78.9
     - 0.585
     - yes
   * - 226
     - 7.08
     - 306.4
     - 17.14
     - 5.83
     - 79.0
     - 0.532
     - yes
   * - 239
     - 7.87
     - 303.8
     - 17.73
     - 5.56
     - 78.5
     - 0.549
     - yes
   * - 234
     - 7.99
     - 302.9
     - 16.77
     - 5.64
     - 78.8
     - 0.569
     - yes
   * - 233
     - 8.39
     - 299.9
     - 17.14
     - 5.51
     - 78.4
     - 0.555
     - yes
   * - 88
     - 8.93
     - 295.2
     - 16.54
     - 5.89
     - 78.8
     - 0.619
     - yes
   * - 21
     - 14.94
     - 269.8
     - 18.93
     - 5.28
     - 77.0
     - 0.076
     - yes

3 Chosen point
==============

Trial 223 gives the sizes below (W and L of one finger, in um).

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers x W / L
     - Start
   * - M1
     - 2 x 1.5 / 0.5
     - 2 x 1 / 2
   * - M2
     - 2 x 1.5 / 0.5
     - 2 x 1 / 2
   * - M3
     - 2 x 1.7 / 1.4
     - 2 x 1 / 4
   * - M4
     - 2 x 1.7 / 1.4
     - 2 x 1 / 4
   * - M5
     - 1 x 4 / 3.4
     - 1 x 1 / 2
   * - M6
     - 4 x 2.975 / 2.45
     - 4 x 1 / 4
   * - M7
     - 1 x 4 / 3.4
     - 1 x 1 / 2

Every trial is judged on the same mismatch draws, so the study can settle on
sizes that happen to suit them. The offset of the chosen point and of the
start is therefore also taken over 256 samples at seeds 101 to 108, which no trial used (the check seeds below).

Its figures, and those of the plan's starting sizes (trial 0), are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chosen
     - Start
   * - C_in (fF)
     - 5.83
     - 15.25
   * - area (um2)
     - 400.8
     - 492.3
   * - drawn width (um)
     - 20.73
     - 36.34
   * - offset sigma (mV)
     - 5.91
     - 3.67
   * - offset mean (mV)
     - 0.00
     - 0.21
   * - offset sigma, check seeds (mV)
     - 5.60
     - 3.48
   * - offset mean, check seeds (mV)
     - -0.27
     - -0.01
   * - systematic offset, tt (mV)
     - -0.372
     - -0.065
   * - systematic offset, ss_cold (mV)
     - -0.366
     - -0.083
   * - systematic offset, ff_hot (mV)
     - -0.402
     - -0.052
   * - DC gain, tt (dB)
     - 79.05
     - 77.47
   * - DC gain, ss_cold (dB)
     - 78.68
     - 76.94
   * - DC gain, ff_hot (dB)
     - 79.52
     - 77.87
   * - first pole, tt (Hz)
     - 5291
     - 10188
   * - first pole, ss_cold (Hz)
     - 6450
     - 11973
   * - first pole, ff_hot (Hz)
     - 4485
     - 8974

4 Hand equations
================

The gain and the dominant pole are recomputed on every trial from the
operating point of the open-loop bench at tt (the thesis, equations 3.15,
3.18, 3.20, 3.24 and 3.29), with the gate-drain, gate-source and drain
junction capacitances that BSIM4 reports for each device.

At the chosen point the hand figures and the AC simulation compare as below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
     - Error
     - Tolerance
   * - A_V1 (dB)
     - 38.44
     - 
     - 
     - 
   * - A_V2 (dB)
     - 41.98
     - 
     - 
     - 
   * - A_V (dB)
     - 80.42
     - 79.05
     - +1.37 dB
     - 3 dB
   * - C_o1,eq (fF)
     - 168.70
     - 
     - 
     - 
   * - first pole (Hz)
     - 5924
     - 5291
     - +12.0 %
     - 30 %

Over the 240 measured trials, 239 agree within both tolerances. The largest gain error is +2.07 dB (trial 2) and the largest pole error +35.5 % (trial 16).
