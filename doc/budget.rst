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
the runs of ``reqack_rc`` (locked row ``req_ack``), ``edgepattern``
(locked row ``edge_pattern``) and ``handshake_corners`` (locked row
``handshake_corners``) are queued before those of ``edgesweep`` (the
project's row ``edge_sweep``). In the clean-clone run of section 4 the nine
runs of the locked rows started together about 144 s after the virtual
environment was installed, and the three ``edgesweep`` runs at 266, 297 and
524 s, as cores came free, so part 2 at ss_cold ended last. The faults check
gives each of its three faults a third of the cores, two of eight, so the
three faulted runs of ``latch_open`` go two at a time. ``make test`` runs ``make check-size`` under ``nice -n 19`` beside the
sign-off, so that the sizing study takes the cores that the spec and faults
checks leave idle.

Seconds per run are the wall seconds of one ngspice run on one thread,
taken from the times of each run's files in the spec and faults checks of
the clean-clone run of section 4, where eight runs share the machine.

2 Seconds per run and runs per row
==================================

The edge pattern runs in two parts at the step control that the convergence
ladder accepted (``trtol=1``, a 0.4 ns limit; ``doc/aer.rst``, section 12),
and the tile's handshake deck at the control that its own ladder accepted
(``trtol=1``, ``bypass=1``, a 0.4 ns cap lifted in stalls;
``doc/tile.rst``, section 6.4). The table gives the runs of the clean-clone
run of section 4, with the slowest run of each bench; the runs that end
early are those of the handshake deck on the faulted extracted edges of
``latch_open``, which stop at the first two acknowledges of one edge high
together (``doc/tile.rst``, section 7).

.. list-table::
   :header-rows: 1

   * - Bench (rows)
     - Runs in the spec check
     - Seconds per run
     - Core-seconds in the spec check
     - ``minutes`` limit
   * - ``edgesweep`` (``edge_sweep``, ``addr_setup_sweep``)
     - 3
     - 706 at ss_cold (652 at tt, 573 at ff_hot)
     - 1,930
     - 37
   * - ``handshake_corners`` (``handshake_corners``)
     - 3
     - 522 at ss_cold (433 at tt, 376 at ff_hot)
     - 1,331
     - 44
   * - ``edgepattern`` (``edge_pattern``, ``addr_setup``)
     - 3
     - 450 at ss_cold (409 at tt, 380 at ff_hot)
     - 1,239
     - 25
   * - ``reqack_rc`` (``req_ack``)
     - 3
     - 155 at ss_cold (123 at tt, 110 at ff_hot)
     - 388
     - 21
   * - ``handshake_corners``, ended early (``latch_open``)
     - 3 in the faults check
     - 258 at ss_cold, 231 at tt, 199 at ff_hot
     - 688 in the faults check
     - 44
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
   * - ``dark`` (``dark_current``), from the run of commit 45c8dfb
     - 3
     - 27 at ss_cold (19 at tt, 3 at ff_hot)
     - 49
     - 2
   * - ``gain`` (``gain``)
     - 3
     - 1
     - 4
     - 2

The dark bench now spans a whole dark cycle, 35.8 s of simulated time at
ss_cold, so its row is taken from the spec check of the clean-clone run of
commit 45c8dfb, again with eight runs on the machine. It adds about
44 core-seconds to the spec check.

The ``minutes`` limits of the edge benches were set on the drawing with
fingers at 2.5 times the slower of the good and the stalled run at ss_cold
(883, 591 and 491 s, the first row of section 5) and are kept. They are now
3.1, 3.3 and 8.1 times the slowest runs above. The limit of
``handshake_corners`` is 2.5 times the slower of its good run at ss_cold in
the ladder of commit 89cf943, 1,047 s with nine others on the machine, and a
stalled run at ss_cold, in which pixel 15 was left dark so that ``hold_c``
timed out at 14.04 us and the judge gave ``pattern_ok = 0`` (``signoff sim
--corner ss_cold`` of that deck, 511 s beside part of the ladder). The
faulted runs end at 4.08, 4.16 and 4.01 us into the pattern at tt, ss_cold
and ff_hot, about half of a good run. The spec check read ``reqack`` in no
row, so its runs are not made.

The spec check holds about 5,100 core-seconds: at 1.4 times over 8 cores,
about 890 s, about its slowest run, part 2 at ss_cold, which started 297 s
after the virtual environment was installed. In the clean-clone run it took
986 s.

3 The other checks
==================

The views, unit tests and own checks run before the sign-off, each with the
machine to itself. The sign-off's ``lock``, ``rebuilt``, ``lef``, ``lvs``
and ``pex`` checks took 0, 3, 3, 26 and 33 s in the clean-clone run of
section 4, and its ``drc`` 143 s, beside the runs of the spec check. The
tile's density rules and the flat DRC of the 8x8 array are most of the
growth: ``signoff run --only lock,rebuilt,lef,lvs,pex,drc`` on that clone
with nothing else running took 69 s wall and 183 core-seconds, its ``drc``
67 s (41 s before the tile and the array), on the clone of commit e46f7a1.
The spec check took 986 s and the faults check 450 s. The faults check
rebuilt and extracted the patched layouts and ran the three faulted
handshake runs in two rounds (231 s at tt and 258 s at ss_cold, then 199 s
at ff_hot), beside the offset runs of ``narrow_input_device`` and the own
check of ``guard_ring_removed``.

``make check-size`` runs 240 trials of about 7 core-seconds (five ngspice
decks each). Beside the sign-off, under ``nice -n 19``, it ended during the
spec check of the clean-clone run, 860 s after the clone's ``.ci/run``
started, and gave the committed files again.

4 Clean-clone CI on 8 cores
===========================

A clean clone of commit 693c196 ran ``.ci/run`` with an empty ``HOME`` and
``CI=true`` on this 8-core machine, with nothing else running, and passed in
1561 s (26 min 1 s), against the 46 minutes that leave 30 % spare. The
table splits it by the times of its build folders; the 2-core column is
worked out from rounds.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Worked out for 2 cores (s)
   * - ``.ci/run`` set-up and the virtual environment
     - 13
     - 13
   * - views, extraction of the pixel and the tile, unit tests (780 passed,
       2 listed misses), guard, hand-calculation and rest checks
     - 74
     - 200
   * - cases, C_int, row line and handshake deck checks
     - 25
     - 75
   * - sign-off ``lock`` to ``pex``, and ``drc`` beside the spec check
     - in the spec check
     - 100
   * - sign-off ``spec`` (``handshake_corners`` runs 376 to 522 s, edge
       pattern runs 380 to 706 s, ``reqack_rc`` 110 to 155 s)
     - 986
     - 2,550
   * - sign-off ``faults``
     - 450
     - 750
   * - ``make check-size``, beside the sign-off
     - (ended at 860, beside)
     - 840 after the sign-off
   * - total
     - 1561
     - about 4,530

On 2 cores the spec check packs its twelve long runs (about 4,890
core-seconds) and the other runs of the check (about 210) into two queues of
about 2,550 s. The faults check gives each fault one core, so the three
``latch_open`` runs follow each other, 688 s and the rebuild, beside the
offset runs of ``narrow_input_device``. The sizing check finds few idle
cores on 2 cores, so most of its 1,680 core-seconds (840 s) come after the
sign-off. On 2 cores CI would take about 75 minutes, over the 60 minutes of
the specification; the 8 cores that the budget counts take 26.0 minutes.
The handshake corner row added 1,331 core-seconds to the spec check, and its
faulted runs, which end at the first overlap, cost 205 core-seconds less
than the edge pattern's stalled runs of the run before.

5 Earlier runs
==============

The clean-clone run of commit e46f7a1, the tile without its handshake
bench, on the same machine: 1671 s (27 min 51 s), with a spec check of
913 s (edge pattern runs 446 to 870 s) and a faults check of 598 s, the
latch fault then on the edge pattern (stalled runs 251 to 322 s, 893
core-seconds).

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
