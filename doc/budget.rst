==========
CI budget
==========

CI must finish within the 60 minutes of the specification. The budget counts
the 8 cores of the project's CI machines, on which a clean-clone ``.ci/run``
must take at most 46 minutes, leaving 30 % spare for a loaded machine, and
the time on 2 cores is worked out from rounds of runs. The earlier sections
below were written against a budget of 90 minutes on 2 cores, which has been
withdrawn. The budget is kept as measured seconds per run times the runs of
each row and fault. Each bench also carries a
``minutes`` limit in the sign-off configuration, so a slow run fails instead
of stalling CI.

1 Seconds per run
=================

The seconds per run were measured on the extracted netlists that
``signoff run signoff/octopus.toml`` left at commit 17c8cda. Each deck was run
three times with ``ngspice -b run.sp`` in its run folder, on one thread, and
the mean is given. Most of the time is spent reading the kit's models.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run folder
     - Seconds per run
     - ``minutes`` limit
   * - offset
     - ``spec/offset/tt`` (typical, no mismatch)
     - 0.54
     - 2
   * - offset
     - ``spec/offset/tt_sample_7`` (typical, mismatch)
     - 0.58
     - 2
   * - offset
     - ``spec/offset/ff_hot``
     - 0.46
     - 2
   * - gain
     - ``spec/gain/tt``
     - 0.57
     - 2
   * - gain
     - ``spec/gain/ff_hot``
     - 0.50
     - 2

2 Runs per row and fault
========================

The rows of the release run the counts below, and the core-seconds are the
runs times the seconds per run of section 1. The offset rows
``offset_sigma`` and ``offset_band`` share the same 60 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Runs
     - Core-seconds
   * - ``offset_sigma``, ``offset_band`` (60 samples at tt)
     - 60
     - 35
   * - ``offset_systematic`` (three corners)
     - 3
     - 1.6
   * - ``gain`` (three corners, stretch)
     - 3
     - 1.7

The other checks were timed as wall seconds in the report of the same run
(``build/signoff/octopus/report.json``).

.. list-table::
   :header-rows: 1

   * - Check
     - Wall seconds
   * - ``drc`` (KLayout deck and Magic, two cells)
     - 8.5
   * - ``lvs`` and ``pex`` (two cells)
     - 2.4
   * - ``faults``: ``narrow_input_device`` (rebuild, extraction, three
       offset runs) and ``guard_ring_removed`` (rebuild, own check)
     - 5.1
   * - ``spec`` (the 69 runs above, spread over the cores)
     - 6.5

3 Sizing study check
====================

``make check-size`` runs the sizing study again from its seed (240 trials)
and compares its three files with the committed ones. Each trial draws the
comparator and runs five ngspice decks in parallel: one at each corner
(about 0.4 s each) and two mismatch decks of 32 buffers (about 2.8 s each,
most of it spent reading the kit's models for each of the 480 instances).
These run times were taken with ``ngspice -b`` in the run folders of one
trial. A trial costs about 7 core-seconds.

Run under ``taskset -c 0,1`` on this 8-core machine, so on 2 cores, at
commit 5134d22, ``make check-size`` took 845 s of wall time (14 min 5 s)
and found the committed files equal. This is the largest share of CI.

4 Pixel benches and checks
==========================

The pixel benches run on the extracted netlists of the pixel and the bias
master. Their seconds per run were measured with ``ngspice -b run.sp`` once
in a copy of each run folder, on one thread, on this 8-core machine while
other simulations may have shared it. The ``dark``
and ``spike`` folders are those of ``signoff run signoff/octopus.toml`` on
the tree of commit 204b03d, the others those of ``make check-cases`` at
commit 1a6f207. The read testbench also runs once on the schematic in the
unit tests, at the 24 s per run measured before the layout.

.. list-table::
   :header-rows: 1

   * - Bench or check
     - Run folder
     - Seconds per run
     - Runs in CI
     - Core-seconds
   * - dark (row ``dark_current``)
     - ``dark/tt``, ``dark/ff_hot``
     - 1.65
     - 3
     - 5.0
   * - spike (rows ``spike_spread`` and ``linearity``)
     - ``spike/tt_sample_7``, ``spike/ss_cold``
     - 6.8
     - 33
     - 223
   * - grst (``make check-cases``)
     - ``grst_tt``
     - 1.6
     - 3
     - 4.9
   * - clear (``make check-cases``)
     - ``cases/clear_ss_cold``
     - 22.4
     - 3
     - 60
   * - read (``make check-cases``, and once in the unit tests)
     - ``cases/read_ss_cold``
     - 19.6
     - 3 and 1
     - 53
   * - window (``make check-cases``), two pixels
     - ``cases/window_ss_cold``
     - 45.1
     - 3
     - 116
   * - event-node rest (``make check-rest``, schematic)
     - ``fs_high``
     - 0.25
     - 10
     - 2.5

The clear, read and window testbenches hold the time step at 0.2 ns so
that the set and clear of the event node are resolved, and they stop 1 us
after the last edge that they wait for, 7.5 to 10.0 us into the run at the
three corners. Their rows give the slowest of the three corners (ss_cold) in
``make character`` at commit 03b54a6, with eight runs at a time on this
8-core machine, and their core-seconds are those of the three corners
(``build/character/cases``, from the times of the run folders). The window
testbench holds two pixels. The earlier figures of these three testbenches,
with a fixed 9 us window on the tree of commit 1a6f207, were 32.8, 28.2 and
76.9 s per run. ``make check-cases`` took 164 s of wall time with 4 workers
at that commit.

The layout adds the unit tests that run Magic and the kit's KLayout deck on
the passive primitives and on the mirrored 2 x 2 cluster of pixels (about
45 s on one core), and sign-off's DRC, LVS and extraction of the pixel.
``signoff run signoff/octopus.toml`` on the tree of commit 204b03d took
85.9 s of wall time on 8 cores, with 336 core-seconds of user and system
time, of which its ``drc`` check took 18 s.

5 Whole sign-off run
====================

``signoff run signoff/octopus.toml`` at commit 5134d22 took 23.2 s of wall
time on 6 cores of this machine, with 67 core-seconds of user and system
time, which is about 35 s on 2 cores. At commit 17c8cda it took 15.2 s of
wall time on 8 cores, with 55 core-seconds.

With the pixel on the schematic, a clean-clone run of ``.ci/run`` at
commit bcbaf26, with an empty ``HOME`` and under ``taskset -c 0,1``, took
1198.5 s of wall time (19 min 59 s) and passed, against the 60 minutes
allowed. By the times of its build folders, the sizing check took about
14 min 30 s, sign-off about 1 min 40 s (its ``spec`` check 95.3 s by the
report), the pixel checks about 2 min 20 s, and the virtual environment,
the views and the unit tests the rest. The earlier run at commit 1cf40e3,
before the pixel, took 16 min 22 s.

With the pixel extracted, a clean-clone run of ``.ci/run`` at commit
d41f177, with an empty ``HOME`` and under ``taskset -c 0,1``, took 1454.6 s
of wall time (24 min 15 s) and passed. By the times of its build folders, the
virtual environment and the views took about 35 s, the unit tests 90 s
(88.0 s by pytest), the rest and cases checks about 3 min 20 s together,
the C_int check 65 s, sign-off 2 min 36 s (its ``spec`` check 149 s by the report) and
the sizing check 15 min 4 s. Other simulations shared the machine during part
of that run, on other cores.

The handshake bench is not built yet. Its first run on an extracted netlist
will be timed before the write pattern is extended, and added to this table.

6 AER edge benches
==================

The edge benches run on the extracted netlist of ``aer_edge16`` (2,312
transistor fingers and its wiring capacitors). The seconds per run below are
wall times of the runs of ``signoff sim signoff/octopus.toml edgepattern
reqack`` on the tree of commit 241903e (before the zero defaults of the
deck's hand-over measures), from the times of their run folders,
with three extracted and three schematic runs sharing this 8-core machine on
one thread each. The faulted runs are those of ``signoff run --only faults``
on the tree before that commit, at the same sizes, with a deck that had no
step limit yet, and of ``signoff sim`` at tt on the patched tree of that
commit. A faulted run ends at the timeout of case ``chain_1``, about 520 ns
into the pattern.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Seconds per run
     - Runs in CI
     - ``minutes`` limit
   * - reqack (row ``req_ack``)
     - tt, ss_cold, ff_hot
     - 33 to 44
     - 3
     - 3
   * - edgepattern (row ``edge_pattern``)
     - tt
     - 819
     - 1
     - 40
   * - edgepattern
     - ss_cold
     - 956
     - 1
     - 40
   * - edgepattern
     - ff_hot
     - 743
     - 1
     - 40
   * - edgepattern, fault ``latch_open``
     - tt, ss_cold, ff_hot
     - 263 to 570 (396 at tt with the step limit)
     - 3
     - 40

The three edge pattern runs take about 2,500 core-seconds and the three
faulted runs about 1,400. On 2 cores the sign-off run's ``spec`` check
takes two rounds of edge pattern runs, about 1,800 s with ss_cold in the
first round, and the faults check about 1,000 s, so with 30 % spare the edge
adds about 3,700 s, or 62 minutes, to the sign-off run. The edge pattern's
``minutes`` limit is 2.5 times its ss_cold time, to leave room for a loaded
CI machine. Each extracted run holds about 3 GB of memory, so two at a time
fit the 24 GiB of a CI machine.

The clean-clone run of ``.ci/run`` that followed the edge on the schematic,
at commit b193eb7, took 1964.7 s of wall time (32 min 45 s) and passed. Its
``spec`` check took 1108 s by the sign-off report.

7 Clean-clone CI on 8 cores
===========================

A clean clone of commit e82a2d6 ran ``.ci/run`` with an empty ``HOME`` and
``CI=true`` on this 8-core machine, with nothing else running, and passed in
2991 s (49 min 51 s). That is within the 60 minutes of the specification and
3 min 51 s over the 46 minutes that leave 30 % spare. The table below splits
it by the times of its build folders.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Worked out for 2 cores (s)
   * - virtual environment, views, unit tests (508 passed, 2 listed misses),
       guard and hand-calculation checks
     - 106
     - 110
   * - rest, cases (12 runs, 234 core-seconds), C_int and row line checks
     - 70
     - 150
   * - sign-off ``lock`` to ``drc``
     - 20
     - 60
   * - sign-off ``spec`` (edge pattern 1063 to 1312 s a run, ``reqack`` 47
       to 54 s)
     - 1346
     - 2200
   * - sign-off ``faults`` (``latch_open`` 452 to 563 s a run, two at a time)
     - 974
     - 1600
   * - ``make check-size`` (240 trials of about 7 core-seconds)
     - 496
     - 840
   * - total
     - 2991
     - about 4960

The 2-core column counts rounds. The spec check runs the three edge pattern
runs in two rounds (1312 s, and 1128 s followed by 1063 s), with the other
runs of the check, about 450 core-seconds, beside them. The faults check
gives each of its three faults a share of the cores, which on 2 cores is one
core, so the three ``latch_open`` runs follow each other. The sizing check
counts its core-seconds over 2 cores. On 2 cores CI would take about 83
minutes, over the 60 minutes of the specification, as section 12 of the plan
(*kapode architecture*) expects of a 2-core machine. On 8 cores the spec and
faults checks, whose length the edge pattern and its fault set, take 2,320 s
of the 2,991 s.
