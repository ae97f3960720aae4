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
faults check gives each of its three faults a third of the cores, two of
eight, so the three faulted runs of ``latch_open`` go two at a time.
``make test`` runs ``make check-size`` under ``nice -n 19`` beside the
sign-off, so that the sizing study takes the cores that the spec and faults
checks leave idle.

Seconds per run are the wall seconds of one ngspice run on one thread. For
the two parts of the edge pattern, which set the length of the spec check,
they are the slowest of three runs at ss_cold with seven or eight runs in
parallel.
For the other benches they are the slowest run of the bench in the spec
check of the clean-clone run of section 4, where eight runs share the
machine.

2 Seconds per run and runs per row
==================================

The edge pattern runs in two parts at the step control that the convergence
ladder accepted (``trtol=1``, a 0.4 ns limit; ``doc/aer.rst``, section 12).
Its seconds per run come from three rounds at ss_cold, each with seven or
eight runs in parallel: the ladder's run of each part at commit 1bac0ad, and
two timing rounds of ``kapode.ladder`` runs of the rung ``t1_s4``, one at
commit f2b8895 (two runs of each part, beside four crossing runs) and one on
the tree of commit e7fb2cb (three good and three stalled runs of part 1, and
a faulted run of part 2; the decks of the good runs differ from those of the
first round only in their time-outs). The stalled runs are those of part 1 on the faulted
extracted edge of ``latch_open``. The other figures come from the clean-clone run at commit e7fb2cb.

.. list-table::
   :header-rows: 1

   * - Bench (rows)
     - Runs in the spec check
     - Seconds per run
     - Core-seconds in the spec check
     - ``minutes`` limit
   * - ``edgesweep`` (``edge_sweep``, ``addr_setup_sweep``)
     - 3
     - 657 at ss_cold (605, 619 and 657; 659 in the spec check)
     - 1,853
     - 28
   * - ``edgepattern`` (``edge_pattern``, ``addr_setup``)
     - 3
     - 436 at ss_cold (423, 432 and 436; 381 to 408 in the other rounds,
       423 in the spec check)
     - 1,171
     - 19
   * - ``edgepattern``, stalled (``latch_open``)
     - 3 in the faults check
     - 257 at ss_cold (252 to 257); 181 to 232 in the faults check
     - 606 in the faults check
     - 19
   * - ``reqack`` (``req_ack``)
     - 3
     - 31
     - 86
     - 3
   * - ``spike`` (``spike_spread``, ``linearity``)
     - 33
     - 5
     - 98
     - 3
   * - ``offset`` (``offset_sigma``, ``offset_band``, ``offset_systematic``)
     - 63
     - 1
     - 28
     - 2
   * - ``dark`` (``dark_current``)
     - 3
     - 1
     - 3
     - 2
   * - ``gain`` (``gain``)
     - 3
     - under 1
     - under 1
     - 2

Each ``minutes`` limit of the edge pattern is 2.5 times the slower of the
good and the stalled run at ss_cold: 2.5 times 436 s is 18.2 minutes, so 19,
and 2.5 times 657 s is 27.4 minutes, so 28. A stalled run of part 1 ends at
its ``chain_1`` time-out, 354.7 ns into the pattern at ss_cold, in well under
the good run's time, so the limit never stops it before it prints
``pattern_ok = 0``. A faulted run of part 2 on the same netlist reads to its
end and took 554 s (``doc/aer.rst``, section 10), under the good run's. Each
edge pattern run held 1.93 to 1.94 GB.

The spec check holds about 3,240 core-seconds: at 1.4 times over 8 cores,
about 570 s, which is less than its slowest run, part 2 at ss_cold. It
therefore lasts about one part 2 run, and took 680 s in the clean-clone run.

3 The other checks
==================

The views, unit tests and own checks run before the sign-off, each with the
machine to itself. The sign-off's ``lock``, ``lef``, ``rebuilt``, ``lvs``,
``pex`` and ``drc`` checks took 0.3, 1.9, 2.2, 6.8, 6.8 and 9.9 s in the
report of the clean-clone run at commit e7fb2cb, its ``spec`` check 680.4 s
and its ``faults`` check 385.9 s. The faults check rebuilt and extracted the
patched layouts and ran the three faulted edge pattern runs in two rounds
(193 s at tt and 232 s at ss_cold, then 181 s at ff_hot), beside the offset
runs of ``narrow_input_device`` and the own check of ``guard_ring_removed``.

``make check-size`` runs 240 trials of about 7 core-seconds (five ngspice
decks each). Beside the sign-off, under ``nice -n 19``, it took 409 s of wall
time in the clean-clone run and ended during the spec check. Alone
after that run, with its 8 workers and nothing else running, it took
311 s in the clone's folder and gave the committed files again.

4 Clean-clone CI on 8 cores
===========================

A clean clone of commit e7fb2cb ran ``.ci/run`` with an empty ``HOME`` and
``CI=true`` on this 8-core machine, with nothing else running, and passed in
1166 s (19 min 26 s), against the 46 minutes that leave 30 % spare. The
table splits it by the times of its build folders; the 2-core column is
worked out from rounds.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Worked out for 2 cores (s)
   * - ``.ci/run`` set-up and the virtual environment
     - 13
     - 15
   * - views, unit tests (590 passed, 2 listed misses), guard and
       hand-calculation checks
     - 48
     - 55
   * - rest, cases, C_int and row line checks
     - 38
     - 150
   * - sign-off ``lock`` to ``drc``
     - 30
     - 60
   * - sign-off ``spec`` (edge pattern runs 370 to 659 s)
     - 680
     - 1,690
   * - sign-off ``faults``
     - 386
     - 650
   * - ``make check-size``, beside the sign-off
     - (409, beside)
     - 740 after the sign-off
   * - total
     - 1166
     - about 3,360

On 2 cores the spec check packs its six edge pattern runs into two queues of
three (659, 423 and 370 s; 609, 585 and 378 s) with the other runs of the
check, about 215 core-seconds, beside them: about 1,690 s. The faults check
gives each fault one core, so the three ``latch_open`` runs follow each
other, 606 s with the rebuild beside the offset runs of
``narrow_input_device``. The sizing check finds few idle cores on 2 cores,
so most of its 1,680 core-seconds (840 s) come after the sign-off. On 2
cores CI would take about 56 minutes, within the 60 minutes of the
specification but over the 46 that leave 30 % spare; the plan (*kapode
architecture*, section 12) expects a 2-core machine to miss the limit once
the tile's handshake rows are switched on.

With the sizing check after the sign-off, as before, the same run would
take about 1166 + 311 = 1477 s (24 min 37 s); beside it, CI took 1166 s, so
running it beside the sign-off saves about 5 minutes on 8 cores. On 2 cores
it saves about 100 s, the idle time at the end of the spec check.

A second clean clone, of commit d140e14 (the same benches and decks, with
the documentation and two small fixes of the judge's tests and of the
sweep bench's ``may_fail`` list), passed in 1387 s (23 min 7 s) the same
way: spec check 789 s, with the edge pattern runs 420 to 508 s (part 1) and
655 to 765 s (part 2), 16 to 20 % slower than in the run above; faults check
490 s, with the faulted runs 227 to 286 s; ``make check-size`` beside the
sign-off 467 s. The same decks on the same machine thus took up to a fifth
longer from one run to the next, which the 30 % spare and the ``minutes``
limits (2.2 times the slowest run of that second clone) absorb.

5 Earlier runs
==============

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
