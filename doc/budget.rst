==========
CI budget
==========

CI must finish within the 60 minutes of the specification. The budget counts
the 8 cores of the project's CI machines, on which a clean-clone ``.ci/run``
must take at most 46 minutes, leaving 30 % spare for a loaded machine; the
time on 2 cores is worked out from rounds of runs and given as a figure.
The budget is kept as measured seconds per run times the runs of each row
and fault, counted in rounds on 8 cores at the ss_cold time. Every figure
below names the run that gave it; all were taken on this 8-core machine.

1 How runs share the cores
==========================

signoff runs the runs of its spec check from one queue over the 8 cores and
starts the faults check when the spec check has ended. A check therefore
lasts at least as long as its slowest run, and at least its core-seconds
over 8 cores, which the plan counts at 1.4 times for a loaded machine. The
runs start in the order of the rows that use them, the locked rows first, so
the runs of ``reqack_rc`` (locked row ``req_ack``) and ``edgepattern``
(locked row ``edge_pattern``) are queued before those of ``edgesweep`` (the
project's row ``edge_sweep``). Most runs of the locked rows ahead of them
take seconds, so in the clean-clone run of section 4 two of the three
``edgesweep`` runs started 186 s after the virtual environment was
installed, with the others, and the third at 314 s, when a ``reqack_rc``
run ended. The faults check gives each of its three faults a third of the
cores, two of eight, so the three faulted runs of ``latch_open`` go two at a
time. ``make test`` runs ``make check-size`` under ``nice -n 19`` beside the
sign-off, so that the sizing study takes the cores that the spec and faults
checks leave idle.

Seconds per run are the wall seconds of one ngspice run on one thread,
taken from the times of each run's files in the spec and faults checks of
the clean-clone run of section 4, where eight runs share the machine.

2 Seconds per run and runs per row
==================================

The edge pattern runs in two parts at the step control that the convergence
ladder accepted (``trtol=1``, a 0.4 ns limit; ``doc/aer.rst``, section 12).
The edges have been drawn with single wide devices in place of fingers since
commit 6dbc24a (``doc/tile.rst``, section 5), which cut their instances by
19 %. The table gives the runs of the clean-clone run of section 4 on that
drawing, with the slowest run of each bench; the stalled runs are those of
part 1 on the faulted extracted edge of ``latch_open``.

.. list-table::
   :header-rows: 1

   * - Bench (rows)
     - Runs in the spec check
     - Seconds per run
     - Core-seconds in the spec check
     - ``minutes`` limit
   * - ``edgesweep`` (``edge_sweep``, ``addr_setup_sweep``)
     - 3
     - 870 at ss_cold (769 at tt, 720 at ff_hot)
     - 2,358
     - 37
   * - ``edgepattern`` (``edge_pattern``, ``addr_setup``)
     - 3
     - 518 at ss_cold (477 at tt, 446 at ff_hot)
     - 1,441
     - 25
   * - ``reqack_rc`` (``req_ack``)
     - 3
     - 173 at ss_cold (145 at tt, 131 at ff_hot)
     - 449
     - 21
   * - ``edgepattern``, stalled (``latch_open``)
     - 3 in the faults check
     - 322 at ss_cold, 320 at tt, 251 at ff_hot
     - 893 in the faults check
     - 25
   * - ``spike`` (``spike_spread``, ``linearity``)
     - 33
     - 10
     - 196
     - 3
   * - ``offset`` (``offset_sigma``, ``offset_band``, ``offset_systematic``)
     - 63
     - 1
     - 55
     - 2
   * - ``dark`` (``dark_current``)
     - 3
     - 2
     - 5
     - 2
   * - ``gain`` (``gain``)
     - 3
     - 1
     - 4
     - 2

The ``minutes`` limits were set on the drawing with fingers at 2.5 times the
slower of the good and the stalled run at ss_cold (883, 591 and 491 s, the
first row of section 5) and are kept. They are now 2.6, 2.9 and 7.3 times
the slowest runs above, so a run that stalls still prints ``pattern_ok =
0`` long before its limit. ``reqack_rc`` took 131 to 173 s against 316 to
392 s in the spec check of commit ba94d73, because its RC netlist is smaller
with single devices. The stalled runs end at the time-out of ``chain_1`` at
every corner: at 292.4, 331.1 and 272.6 ns into the pattern at tt, ss_cold
and ff_hot. At ff_hot the faulted run used to fail ``reset_meet`` at
252.1 ns after 36 s; it now passes that case and stalls in ``chain_1``,
which costs 251 s. The spec check read ``reqack`` in no row, so its runs are
not made.

The spec check holds about 4,510 core-seconds: at 1.4 times over 8 cores,
about 790 s, less than its slowest run, part 2 at ss_cold. In the
clean-clone run it took 913 s, about that run and the 186 s before it
started.

3 The other checks
==================

The views, unit tests and own checks run before the sign-off, each with the
machine to itself. The sign-off's ``lock``, ``rebuilt``, ``lef``, ``lvs``
and ``pex`` checks took 0, 3, 3, 26 and 33 s in the clean-clone run of
section 4, and its ``drc`` 172 s, beside the runs of the spec check. The
tile's density rules and the flat DRC of the 8x8 array are most of the
growth: ``signoff run --only lock,rebuilt,lef,lvs,pex,drc`` on that clone
with nothing else running took 69 s wall and 183 core-seconds, its ``drc``
67 s (41 s before the tile and the array). The spec check took 913 s and
the faults check 598 s. The faults check rebuilt and extracted the patched
layouts and ran the three faulted edge pattern runs in two rounds (320 s at
tt and 322 s at ss_cold, then 251 s at ff_hot), beside the offset runs of
``narrow_input_device`` and the own check of ``guard_ring_removed``.

``make check-size`` runs 240 trials of about 7 core-seconds (five ngspice
decks each). Beside the sign-off, under ``nice -n 19``, it ended 597 s after
it started in the clean-clone run, during the spec check, and gave the
committed files again.

4 Clean-clone CI on 8 cores
===========================

A clean clone of commit e46f7a1 ran ``.ci/run`` with an empty ``HOME`` and
``CI=true`` on this 8-core machine, with nothing else running, and passed in
1671 s (27 min 51 s), against the 46 minutes that leave 30 % spare. The
table splits it by the times of its build folders; the 2-core column is
worked out from rounds.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Worked out for 2 cores (s)
   * - ``.ci/run`` set-up and the virtual environment
     - 15
     - 15
   * - views, extraction of the pixel and the tile, unit tests (625 passed,
       2 listed misses), guard and hand-calculation checks
     - 93
     - 110
   * - rest, cases, C_int and row line checks
     - 51
     - 165
   * - sign-off ``lock`` to ``pex`` and ``drc``
     - 14 before the spec check, ``drc`` beside it
     - 100
   * - sign-off ``spec`` (edge pattern runs 446 to 870 s, ``reqack_rc``
       131 to 173 s)
     - 913
     - 2,300
   * - sign-off ``faults``
     - 598
     - 960
   * - ``make check-size``, beside the sign-off
     - (597, beside)
     - 840 after the sign-off
   * - total
     - 1671
     - about 4,500

On 2 cores the spec check packs its nine long runs into two queues (part 2
at ss_cold and tt with part 1 at ss_cold and ``reqack_rc`` at ff_hot,
2,288 s, beside the rest, 1,961 s, and the other runs of the check, about
260 core-seconds): about 2,300 s. The faults check gives each fault one
core, so the three ``latch_open`` runs follow each other, 893 s and the
rebuild, beside the offset runs of ``narrow_input_device``. The sizing check
finds few idle cores on 2 cores, so most of its 1,680 core-seconds (840 s)
come after the sign-off. On 2 cores CI would take about 75 minutes, over the
60 minutes of the specification; the 8 cores that the budget counts take
27.9 minutes.

5 Earlier runs
==============

The clean-clone runs on the compact drawing of the edge with fingers, on the
same machine: at commit fe0bdc0, 1535 s (25 min 35 s), with a spec check of
1077 s and a faults check of 320 s; at commit ba94d73, 1368 s (22 min
48 s), with a spec check of 890 s and a faults check of 322 s; at commit
59a161a, 1477 s (spec 958 s, faults 350 s). On that drawing the slowest runs at ss_cold with eight to
ten runs on the machine took 883 s (part 2), 591 s (part 1) and 491 s
(``reqack_rc``), which set the ``minutes`` limits, and the faulted runs
289 s at ss_cold, 265 s at tt and 36 s at ff_hot. Worked out from its runs,
CI at ba94d73 would have taken about 78 minutes on 2 cores.

The clean-clone runs on the first drawing of the edge, on the same machine:
at commit e7fb2cb, 1166 s (19 min 26 s), with a spec check of 680 s (edge
pattern runs 370 to 659 s) and a faults check of 386 s (faulted runs 181 to
232 s); at commit d140e14, 1387 s, with a spec check of 789 s and a faults
check of 490 s; at commit bb6d69f, 1275 s. There a run of part 1 took 436 s
and one of part 2 657 s at ss_cold (slowest of three), the limits were 19
and 28 minutes, and ``req_ack`` had no RC row.

The clean-clone runs before the edge pattern was split, on the same
machine: at commit e82a2d6, 2991 s (49 min 51 s), with a spec check of
1346 s (edge pattern 1063 to 1312 s a run) and a faults check of 974 s
(``latch_open`` 452 to 563 s a run); at commit 1fa534d, 2026 s (33 min
46 s), with a spec check of 939 s (edge pattern 725 to 910 s a run) and a
faults check of 620 s (302 to 351 s a run). Then the whole pattern ran in one
deck of 28 reads at ``trtol=1`` with a 0.1 ns limit, saved every node (3.1 GB
a run) and waited 400 ns for each case before a time-out, and the sizing
check ran after the sign-off. Earlier budgets, against 90 minutes on 2
cores, are withdrawn.
