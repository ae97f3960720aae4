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
over 8 cores, which the plan counts at 1.4 times for a loaded machine. In the
clean-clone run of section 4 the runs started in the order of the rows that
use them, the locked rows first, so a long run of a late row started only
when a slot came free; ``signoff/octopus.toml`` now lists ``edge_sweep``,
whose runs are the longest, before ``req_ack_rc``. The faults check gives
each of its three faults a third of the cores, two of eight, so the three
faulted runs of ``latch_open`` go two at a time. ``make test`` runs ``make
check-size`` under ``nice -n 19`` beside the sign-off, so that the sizing
study takes the cores that the spec and faults checks leave idle.

Seconds per run are the wall seconds of one ngspice run on one thread. For
the two parts of the edge pattern and for ``reqack_rc``, which set the
length of the spec check, they are the slowest of three or four runs at
ss_cold with eight to ten runs on the machine. For the other benches they
are the slowest run of the bench in the spec check of the clean-clone run of
section 4, where eight runs share the machine.

2 Seconds per run and runs per row
==================================

The edge pattern runs in two parts at the step control that the convergence
ladder accepted (``trtol=1``, a 0.4 ns limit; ``doc/aer.rst``, section 12),
and the ladder accepted it again on the drawing of ``doc/aer.rst`` section 6.
The seconds per run at ss_cold on that drawing come from four rounds, each
with eight to ten runs on the machine: the ``signoff sim`` of ``reqack``,
``reqack_rc`` and both parts at commit 989ffac (up to ten runs), the
ladder's run of each part at commit 6e144ce (``doc/ladder.rst``, six ladder
runs beside the two RC runs of ``make rc``), a round of copies of sign-off's
own run folders from that ``signoff sim`` (three of ``reqack_rc`` and one
of each part, beside the two RC runs and a ladder run, each by ngspice on
one thread in its own folder), and the spec check of the clean-clone run of
section 4. The stalled runs are those of part 1 on the faulted extracted
edge of ``latch_open`` in that clean-clone run.

.. list-table::
   :header-rows: 1

   * - Bench (rows)
     - Runs in the spec check
     - Seconds per run
     - Core-seconds in the spec check
     - ``minutes`` limit
   * - ``edgesweep`` (``edge_sweep``, ``addr_setup_sweep``)
     - 3
     - 883 at ss_cold (864, 883 and 852; 829 in the spec check)
     - 2,304
     - 37
   * - ``edgepattern`` (``edge_pattern``, ``addr_setup``)
     - 3
     - 591 at ss_cold (591, 548 and 518; 518 in the spec check)
     - 1,425
     - 25
   * - ``reqack_rc`` (``req_ack_rc``)
     - 3
     - 491 at ss_cold (491; 439, 447 and 455 in one round; 392 in the spec
       check)
     - 1,093
     - 21
   * - ``edgepattern``, stalled (``latch_open``)
     - 3 in the faults check
     - 289 at ss_cold, 265 at tt, 36 at ff_hot
     - 590 in the faults check
     - 25
   * - ``reqack`` (``req_ack``)
     - 3
     - 39
     - 111
     - 3
   * - ``spike`` (``spike_spread``, ``linearity``)
     - 33
     - 7
     - 141
     - 3
   * - ``offset`` (``offset_sigma``, ``offset_band``, ``offset_systematic``)
     - 63
     - 1
     - 41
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

Each ``minutes`` limit of these benches is 2.5 times the slower of the good
and the stalled run at ss_cold: 2.5 times 883 s is 36.8 minutes, so 37;
2.5 times 591 s is 24.6 minutes, so 25; 2.5 times 491 s is 20.5 minutes,
so 21. The stalled runs of part 1 end at a time-out, at 365.2 ns into the
pattern at ss_cold (``chain_1``) and at 252.1 ns at ff_hot
(``reset_meet``), well under the good run's time, so the limit never stops
them before they print ``pattern_ok = 0``. Each edge pattern run held 2.04
to 2.11 GB, and each ``reqack_rc`` run 2.84 GB; eight of the largest would
take under 23 GB, and the spec check holds three ``reqack_rc`` runs at most.

The spec check holds about 5,120 core-seconds: at 1.4 times over 8 cores,
about 900 s, a little more than its slowest run, part 2 at ss_cold. In the
clean-clone run it took 1077 s, because the third run of part 2 (ff_hot)
started only at 496 s, when a ``reqack_rc`` run ended; with the rows
reordered (section 1) it should start with the others.

3 The other checks
==================

The views, unit tests and own checks run before the sign-off, each with the
machine to itself. The sign-off's ``lock``, ``rebuilt``, ``lef``, ``lvs``,
``drc`` and ``pex`` checks took 0, 2, 2, 12, 20 and 35 s in the clean-clone
run at commit fe0bdc0 (``pex`` extracts ``aer_edge16_rc`` with resistance),
its ``spec`` check 1077 s and its ``faults`` check 320 s. The faults check
rebuilt and extracted the patched layouts and ran the three faulted edge
pattern runs in two rounds (265 s at tt and 289 s at ss_cold, then 36 s at
ff_hot), beside the offset runs of ``narrow_input_device`` and the own check
of ``guard_ring_removed``.

``make check-size`` runs 240 trials of about 7 core-seconds (five ngspice
decks each). Beside the sign-off, under ``nice -n 19``, it ended 787 s after
it started in the clean-clone run, during the spec check, and gave the
committed files again. Alone, with its 8 workers and nothing else running,
it took 311 s (a run on the first drawing of the edge, which it does not
use).

4 Clean-clone CI on 8 cores
===========================

A clean clone of commit fe0bdc0 ran ``.ci/run`` with an empty ``HOME`` and
``CI=true`` on this 8-core machine, with nothing else running, and passed in
1535 s (25 min 35 s), against the 46 minutes that leave 30 % spare. The
table splits it by the times of its build folders; the 2-core column is
worked out from rounds.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Worked out for 2 cores (s)
   * - ``.ci/run`` set-up and the virtual environment
     - 19
     - 20
   * - views, unit tests (605 passed, 2 listed misses), guard and
       hand-calculation checks
     - 76
     - 90
   * - rest, cases, C_int and row line checks
     - 42
     - 165
   * - sign-off ``lock`` to ``pex``
     - 71
     - 130
   * - sign-off ``spec`` (edge pattern runs 436 to 829 s, ``reqack_rc``
       316 to 392 s)
     - 1077
     - 2,600
   * - sign-off ``faults``
     - 320
     - 650
   * - ``make check-size``, beside the sign-off
     - (787, beside)
     - 840 after the sign-off
   * - total
     - 1535
     - about 4,500

On 2 cores the spec check packs its nine long runs into two queues (the
three runs of part 2, 2,304 s, beside the three of part 1 and the three of
``reqack_rc``, 2,518 s) with the other runs of the check, about 300
core-seconds, beside them: about 2,600 s. The faults check gives each fault
one core, so the three ``latch_open`` runs follow each other, 590 s and the
rebuild beside the offset runs of ``narrow_input_device``. The sizing check
finds few idle cores on 2 cores, so most of its 1,680 core-seconds (840 s)
come after the sign-off. On 2 cores CI would take about 75 minutes, over the
60 minutes of the specification; the 8 cores that the budget counts take
25.6 minutes.

A second clean clone, of commit ba94d73 (with ``edge_sweep`` listed before
``req_ack_rc``, the documentation and a tidying of the layout code that
leaves every layout as it was), passed in 1368 s (22 min 48 s) the same way.
Its spec check took 890 s against 1077 s: the three runs of part 2 started
164 to 198 s after the virtual environment was installed, within 35 s of
each other, and the last ended at 1026 s, 17 s before the faults check
began, so the check lasted about one part 2 run, as section 2 expects. Its
runs took 495 to 569 s (part 1), 741 to 862 s (part 2) and 332 to 446 s
(``reqack_rc``), 4 to 14 % longer than the slowest of each in the first
clone, and its faults check 322 s (faulted runs 263, 282 and 37 s). ``make
check-size`` beside the sign-off ended 858 s after it started. Worked out
the same way from its runs, CI would take about 4,700 s (78 minutes) on 2
cores.

5 Earlier runs
==============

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
