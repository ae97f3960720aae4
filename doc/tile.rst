==========
4x4 tile
==========

``octopus_tile4x4`` holds 16 octopus pixels in four rows and four columns.
It is the 2 x 2 cluster of pixels mirrored about their shared edges, stepped
twice in each direction, so the tile is exactly four pitches on a side and
carries no fill or guard at its boundary. Every row line (``req_row_n``,
``ack_row``, ``rst_row``) runs on met2 across the four pixels of its row, and
every column line (``req_col_n``, ``rst_col``) on met3 up the four pixels of
its column, each continuous across the pixel edges. Tiles abut to any array
size, and the tile is read through ``aer_edge4`` on its rows and another on
its columns, linked as in ``doc/aer.rst``, section 3.

The tile's schematic is written by ``python -m kapode.tile`` as 16
``octopus_pixel`` instances, ``Xr<row>c<column>``. The layout is written by
``kapode/cells/octopus_tile.py`` from the pixel's own generator and the
pitch and tracks of ``kapode/floorplan.py``.

1 Ports
=======

The tile has the ports below. Row and column numbers count from the tile's
lower left pixel, and the pixel at row r and column c has its integration
node on ``pd<4r + c>``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V and ground, met4 straps, one ``vss`` strap a pixel row and one
       ``vdd`` strap a mirrored pair of rows
   * - ``vbn``, ``vbot``
     - input
     - comparator bias gate and threshold reference, met2, one line a pixel row
   * - ``win``, ``grst``
     - input
     - window and global reset, met2, one line a pixel row. After power-up,
       hold ``grst`` high until ``vbn`` has settled. Released sooner, the
       unbiased comparators fire and, with ``win`` high, every pixel stores a
       false event.
   * - ``req_row_n0`` to ``req_row_n3``
     - open drain
     - row requests, active low
   * - ``ack_row0`` to ``ack_row3``
     - input
     - row acknowledges
   * - ``rst_row0`` to ``rst_row3``
     - input
     - row resets
   * - ``req_col_n0`` to ``req_col_n3``
     - open drain
     - column requests, active low
   * - ``rst_col0`` to ``rst_col3``
     - input
     - column resets
   * - ``pd0`` to ``pd15``
     - analog
     - integration node of each pixel, for a bench photocurrent

Row lines, supplies and the global lines have their pins at the tile's left
edge and column lines at its bottom edge. ``pd`` pins lie on each pixel's
met3 column above its comparator. The supplies and the global lines are
horizontal pieces, one for each pixel row or mirrored pair of rows, that the
level above joins (``joined`` in ``signoff/octopus.toml``). Nothing joins them
inside the tile, because nothing but the supply straps may cross the
photodiodes.

2 Floorplan
===========

Pixel (r, c) is mirrored in x when c is odd and in y when r is odd, so two
pixels always meet at the same edge of each. The rows of lines therefore
alternate in height, as the table below gives for the row and column lines
of the tile (centres, from ``kapode/floorplan.py``).

.. list-table::
   :header-rows: 1

   * - Line
     - Row or column 0
     - 1
     - 2
     - 3
   * - ``ack_row`` (y, um)
     - 21.47
     - 38.53
     - 81.47
     - 98.53
   * - ``req_row_n`` (y, um)
     - 22.85
     - 37.15
     - 82.85
     - 97.15
   * - ``rst_row`` (y, um)
     - 23.31
     - 36.69
     - 83.31
     - 96.69
   * - ``rst_col`` (x, um)
     - 0.90
     - 59.10
     - 60.90
     - 119.10
   * - ``req_col_n`` (x, um)
     - 1.60
     - 58.40
     - 61.60
     - 118.40

The mirrored cluster, which the pixel's tests check, puts the pixel's right
and top edges against their mirror images. The tile adds the pixel's left and
bottom edges against theirs. There the comparator's guard rings ended 55 nm
and 15 nm inside the pixel, so the implants of two neighbours faced each
other 30 to 110 nm apart (``nsdm.1`` and ``psdm.1``, 54 markers in the
tile). The pixel now carries any implant that ends within half the implant
spacing of its edge out to the edge, where it merges with its neighbour's.
The implants cover no diffusion there, and the pixel's extracted netlist
holds the same lines as before them and the ``armed`` label of section 4
(``signoff extract`` of the pixel at commits 59a161a and c8854be, the lines
compared in sorted order), so the pixel's rows stand as they were.

The tile measures 120.00 x 120.00 um (14,400 um²).

3 Abutment proof
================

``octopus_array8x8`` is 2 x 2 tiles, 240.00 x 240.00 um, with the ports of
an 8 x 8 block (rows and columns 0 to 7, ``pd0`` to ``pd63``). It is signed
off for DRC and LVS only, and density is not judged on it. The tile itself
is marked as a finished tile (``density = true``), and it meets the kit's
density rules with no fill.

Both were signed off in the clean-clone run of ``.ci/run`` at commit
e46f7a1 (``doc/budget.rst``, section 4). The table below gives the items of
``signoff run signoff/octopus.toml --only lock,rebuilt,lef,lvs,pex,drc``
run again on that clone after it, whose checks passed as in the CI run.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC (KLayout deck and Magic)
     - LVS (devices, ports)
   * - ``octopus_tile4x4``
     - no violation, 0 density rules missed
     - 800 and 42 match, ports in the configuration's order
   * - ``octopus_array8x8``
     - no violation
     - 3,200 and 110 match

4 Extraction
============

The tile is extracted by signoff with capacitance only, as its rows are set
by currents and capacitances rather than by wire resistance. The netlist is
flat, and each pixel's inner nets carry the schematic's names, such as
``xr2c1_armed`` for the arm latch of pixel (2, 1), which the handshake
bench's ``.ic`` needs. Where a fault leaves layout and schematic unmatched,
signoff names only the nets labelled in the top cell, so the pixel also
labels ``armed`` in its own top cell. A unit test finds the net, with its
four gate and four diffusion connections, in the extracted pixel and in each
pixel of the extracted tile.

The extraction of that run gave 3,049.5 fF of wiring capacitance in the
tile, against 195.1 fF in one pixel, and 12,173.9 fF in the array. The table
below gives the wiring capacitance of some of the tile's nets, summed from
that run's netlist of the tile, without the devices' own capacitance.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - ``req_row_n0``, ``rst_row0``
     - 32.8
   * - ``ack_row0``
     - 23.4
   * - ``req_col_n0``
     - 27.9
   * - ``rst_col0``
     - 44.0
   * - ``win``, ``grst`` (all four pieces)
     - 112.4, 172.3
   * - ``xr0c0_armed``
     - 5.9

5 Instance counts
=================

The cost of a transistor-level run of the tile and its edges is about its
device instances times its Newton iterations, and ngspice evaluates every
finger of a multi-finger device and every dummy as an instance of its own.
The counts below are of the extracted netlists (``signoff extract``), by
kind: devices of the circuit after parallel fingers are merged, the extra
fingers, dummies (drain tied to source) and passive devices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Extra fingers
     - Dummies
     - Passives
     - Instances
   * - ``octopus_pixel``, before and after
     - 47
     - 8
     - 4
     - 3
     - 62
   * - ``aer_edge4``, before
     - 530
     - 126
     - 0
     - 0
     - 656
   * - ``aer_edge4``, after
     - 530
     - 4
     - 0
     - 0
     - 534
   * - ``aer_edge16``, before
     - 1,970
     - 486
     - 0
     - 0
     - 2,456
   * - ``aer_edge16``, after
     - 1,970
     - 16
     - 0
     - 0
     - 1,986

The pixel keeps all of its instances. Seven of its extra fingers and its
four dummies belong to the comparator's matched, common-centroid rows, whose
offset rows are signed off on that drawing. The eighth is the event set
switch ``mes`` (2 x 1.0 um), which as one 2.0 um device does not fit the
PMOS row of the pixel's logic band (the strip generator refuses it). The
photodiode and the two MIM capacitors are the passives.

In the edges every multi-finger transistor of the arbiter, the sender and
the control became one device of the same total width, except the sender's
acknowledge driver PMOS, which became 2 x 3.0 um in place of 3 x 2.0 um
because a single 6.0 um device does not fit the pitch with the row lines on
their tracks. The table gives the new sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Before (um)
     - After (um)
   * - ``aer_arbiter2``
     - ``ng``, ``n2``, ``nu``, ``ngr``
     - 2 x 1.26, 2 x 0.84, 2 x 0.84, 2 x 0.84
     - 2.52, 1.68, 1.68, 1.68
   * - ``aer_arbiter2``
     - ``pu``, ``p3``
     - 2 x 2.52, 2 x 3.36
     - 5.04, 6.72
   * - ``aer_sender``
     - ``na``, ``pa``, ``pq``
     - 2 x 0.84, 2 x 1.68, 2 x 1.68
     - 1.68, 3.36, 3.36
   * - ``aer_sender``
     - ``nd``, ``pd``, ``nr``, ``pr``
     - 3 x 1.0, 3 x 2.0, 2 x 1.0, 2 x 2.0
     - 3.0, 2 x 3.0, 2.0, 4.0
   * - ``aer_control``
     - ``nd``, ``pd``
     - 2 x 1.0, 2 x 2.0
     - 2.0, 4.0

The wider single devices make each strip taller and narrower. The sender is
16.4 um from rail to rail (13.6 um before) and 33.9 um wide (37.3 um), the
arbiter 15.1 um tall, and ``aer_edge16`` went from 145.19 x 455.26 um to
119.66 x 462.42 um (66,099 to 55,333 um²), ``aer_edge4`` from 11,882 to
10,633 um². With capacitance only the request-to-acknowledge delay hardly
moved (4.672 to 4.676 ns at ss_cold), but with resistance it grew, as the
gates and local wiring of the taller strips are longer. The delay on the RC
extraction of
``aer_edge16_rc`` went from 4.546, 5.679 and 3.795 ns to 4.860, 6.059 and
4.037 ns at tt, ss_cold and ff_hot, against the limit of 8 ns, most of the
0.38 ns at ss_cold in the acknowledge stage (0.155 ns) and the tree's upward
path (0.106 ns) (``signoff sim -j 5 ... reqack reqack_rc edgesweep
edgepattern`` on the working tree after commit c8854be).

One ``signoff sim signoff/octopus.toml edgepattern --corner tt``, which
extracts ``aer_edge16`` (about 4 s) and runs the deck, was started on the
edge of commit 59a161a and on the edge after the change at the same time,
with nothing else on the machine. Measured with ``/usr/bin/time``, the run
before took 420.3 core-seconds and 2.05 GB, and the run after 378.3
core-seconds and 1.67 GB, 10 % less. An earlier pair, each beside other
jobs, gave 413.2 and 367.4 core-seconds. The cut is smaller than the 19 %
of the instances because device evaluation is only part of a run.

In both pairs the two runs read the same 17 addresses with
``pattern_ok = 1``. In the first
case, where two requests meet, line 0 won before line 1 after the change
and line 1 before line 0 on the old drawing; every later read came in the
same order. ``addr_setup_ns`` went from 0.647 to 0.621 ns.

6 Handshake bench
=================

``benches/handshake.sp`` reads the extracted tile through ``aer_edge4`` on
its rows and another ``aer_edge4`` on its columns, linked as in
``doc/aer.rst``, section 5, with a four-phase receiver that raises
``bus_ack`` about 0.2 ns after both chip requests are high and lowers it
when either falls. It is configured as ``handshake_corners`` and runs at
every corner. The deck is written by ``python -m kapode.handshake`` from
the pattern table of its judge ``benches/handshake.py``, which prints
``pattern_ok`` and the figures below.

6.1 Write pattern
-----------------

Every pixel fires once. Each pixel has a role, and the table gives where
each role starts. A pixel ``k`` sits at row ``k // 4``, column ``k % 4``.

.. list-table::
   :header-rows: 1

   * - Role
     - Pixels
     - Start
     - Purpose
   * - burst
     - 0, 1, 2, 3 (row 0)
     - ``pd`` at 0.6 V and ``armed`` at ``vdd`` by ``.ic``, no photocurrent
     - a full-row burst stored by the ``win`` edge at 4 ns, meeting at every
       column level; the last of its reads is held (``hold_a``)
   * - first
     - 4, 12
     - ``pd`` at ``vbot`` + 5 mV, 10 nA
     - late requests at row 1 and row 3 while row 0 is held; pixel 12 is
       then held itself (``hold_b``)
   * - second
     - 7, 8, 13, 14
     - ``vbot`` + 60 mV, 10 nA
     - late requests at rows 1 and 2 and columns 1 and 2 of row 3 while
       pixel 12 is held; pixel 7 is then held (``hold_c``)
   * - masked
     - 10, 11
     - ``vbot`` + 110 mV, 10 nA
     - spike wholly while ``win`` is low, never stored or read
   * - window
     - 5, 6, 9, 15
     - ``vbot`` + 250 mV, 10 nA
     - stored together by a ``win`` edge 1 ns into the last of their
       spikes, while pixel 7 is held; rows 2 and 3 meet at their level-1
       arbiter

No other node has an ``.ic``. The control script times every step from
what it sees: the receiver holds a read by keeping ``bus_ack`` low, and lets
it go 2 ns after the late requests that the case waits for have pulled
their lines low. The held read of pixel 12 lowers ``bus_ack`` 20 ns after
its request falls, and every other read at once. Between the holds the
edges drain in greedy order, so the read order is fixed but for the column
order of the burst and the two window rows that meet.

The nine held cases put a late request on each input of every level of both
trees while the other input is acknowledged, as the table shows. The late
request's line was idle when the held acknowledge rose, and it falls while
the read is held.

.. list-table::
   :header-rows: 1

   * - Hold
     - Tree
     - Arbiter
     - Held line
     - Late line, input
   * - ``hold_a``
     - rows
     - level 1 (rows 0, 1)
     - 0
     - 1, ``in1``
   * - ``hold_a``
     - rows
     - root
     - 0
     - 3, ``in1``
   * - ``hold_b``
     - rows
     - level 1 (rows 2, 3)
     - 3
     - 2, ``in0``
   * - ``hold_b``
     - rows
     - root
     - 3
     - 1, ``in0``
   * - ``hold_b``
     - columns
     - level 1 (columns 0, 1)
     - 0
     - 1, ``in1``
   * - ``hold_b``
     - columns
     - root
     - 0
     - 2, ``in1``
   * - ``hold_c``
     - columns
     - level 1 (columns 2, 3)
     - 3
     - 2, ``in0``
   * - ``hold_c``
     - columns
     - root
     - 3
     - 1, ``in0``
   * - ``hold_c``
     - rows
     - root
     - 1
     - 2, ``in1``

The plan (kapode architecture, section 12) holds a burst pixel's read in
every catching case. Only the last read of the burst row can be held with
every other line of the case idle, and its row fixes the order of both row
cases, so ``hold_b`` and ``hold_c`` hold reads of the first and second
groups instead. The
read that each of them holds is known, because the drain before it follows
the greedy order, which the judge checks. The root of the row tree sees its
two inputs together only with one of them already granted, after a hold;
two requests that reach an idle arbiter together are formed at the row
level-1 arbiter of rows 2 and 3 and at every level of the column tree.

The groups arrive about 1.3 us apart. The latest arrival of each group over
the three corners and the six crossings, from a probe of the extracted tile
of commit 9d2a236 alone (no edges, each pixel from one of the starts above
with 10 nA, ngspice in batch at the nine points), is 3.44 us for the first
group, 5.20 us for the second, about 6.3 us for the masked pixels
(spike ends by 7.4 us) and 9.21 us for the window group, each at fs and
85 °C. Each stall times out at 1.5 times that or later (6, 8, 12 and 14 us,
and the drain at 16 us), far below the event aging time at ff_hot, and the
bench then logs the stall and prints ``pattern_ok = 0``. A run also ends
where two line acknowledges of one edge are high together, which is where
the latch fault first shows (section 7).

6.2 Rules
---------

``pattern_ok`` is 1 only when each check of the judge passes: no time-out
or early end; every case and hold in order; each read gives the address of
the one pixel whose row and column acknowledges are high, each pixel but the
masked ones read exactly once and none before the first event; every
address bit within 10 % of its rail at the read; no two row acknowledges
and no two column acknowledges high together; the two grants and the two
latch outputs ahead of the metastability filter of each arbiter and mutex
of both edges never high together; the greedy read order; the nine held
cases; the burst pixels' ``spike``, ``armed`` and ``event`` at the first
``win`` edge; the masked pixels never stored and the window group stored
within 5 ns of the second ``win`` edge, 0.5 to 3 ns into the last window
spike; exactly one read with ``bus_ack`` 20 ns late; and no acknowledge
rising while ``bus_ack`` is high.

6.3 Read sequence and margins
-----------------------------

The runs below are those of ``handshake_corners`` in the spec check of the
clean-clone CI run at commit 693c196 (``doc/budget.rst``, section 4), at the
committed control (``trtol=1``, ``bypass=1``, 0.4 ns cap, idle rung). Each
read is the rise of ``bus_ack``, in ns from the start.

.. list-table::
   :header-rows: 1

   * - Read
     - tt
     - ss_cold
     - ff_hot
   * - 1 to 3, the burst
     - 15.7, 27.0, 38.5 (pixels 0, 1, 2)
     - 17.2, 32.6, 48.4 (0, 1, 2)
     - 14.7, 23.6, 32.5 (2, 3, 0)
   * - 4, the held burst read
     - 2,736.5 (pixel 3)
     - 2,757.5 (3)
     - 2,700.6 (1)
   * - 5, 6 (pixels 4, 12)
     - 2,756.3, 4,060.4
     - 2,783.9, 4,112.0
     - 2,716.5, 3,972.6
   * - 7 to 9 (pixels 13, 14, 8)
     - 4,091.7, 4,103.3, 4,123.2
     - 4,147.4, 4,163.2, 4,189.9
     - 4,001.4, 4,010.5, 4,026.4
   * - 10 to 12 (pixels 7, 6, 5)
     - 7,634.0, 7,645.1, 7,656.6
     - 7,867.3, 7,882.5, 7,898.2
     - 7,132.4, 7,141.2, 7,150.2
   * - 13, 14 (pixels 9, 15)
     - 7,677.0, 7,697.1
     - 7,925.4, 7,952.2
     - 7,166.5, 7,182.6

Reads of one row follow each other every 9 to 16 ns, and a read in another
row comes 16 to 28 ns after the one before. The read after the slow read of
pixel 12 comes 29 to 36 ns after it. The judged margins are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - shortest gap between two row acknowledges (ns)
     - 2.342
     - 3.041
     - 1.915
   * - shortest gap between two column acknowledges (ns)
     - 2.337
     - 3.026
     - 1.911
   * - shortest gap between the grants of an arbiter (ns)
     - 0.281
     - 0.405
     - 0.198
   * - shortest gap between the latch outputs of an arbiter (ns)
     - 0.321
     - 0.424
     - 0.262
   * - least address set-up to ``row_req`` (ns)
     - 0.685
     - 0.908
     - 0.541
   * - least address set-up to ``col_req`` (ns)
     - 0.674
     - 0.895
     - 0.526
   * - burst events after the ``win`` edge (ns)
     - 0.68
     - 1.12
     - 0.51
   * - second ``win`` edge after the last window spike (ns)
     - 1.044
     - 1.046
     - 1.136
   * - least time a late request is present at a held read (ns)
     - 9.7
     - 12.7
     - 8.0

The same runs in the ladder (``doc/ladder.rst``), on the deck before it
stopped at overlapping acknowledges, gave the same reads at the same times
and the same figures.

6.4 Cost of a run
-----------------

The sign-off runs took 433, 522 and 376 s at tt, ss_cold and ff_hot, with
eight runs on the machine (``doc/budget.rst``, section 2). ngspice's own
usage of the same runs in the ladder is below; those runs shared the
machine with 6 to 10 others. The held stretches are the three stalls, from
the hold to its release.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - core-seconds in the ladder
     - 465
     - 557
     - 410
   * - largest program size (GB)
     - 1.66
     - 1.66
     - 1.66
   * - accepted and rejected time points
     - 8,822 and 2,535
     - 10,615 and 2,894
     - 7,251 and 2,231
   * - Newton iterations
     - 41,150
     - 47,194
     - 34,756
   * - ``hold_a``: span (us) and time points
     - 2.687, 868
     - 2.694, 926
     - 2.659, 549
   * - ``hold_b``
     - 1.284, 1,150
     - 1.301, 1,529
     - 1.240, 1,036
   * - ``hold_c``
     - 3.490, 1,984
     - 3.650, 2,748
     - 3.090, 1,324

The ladder accepted the idle rung with and without ``bypass=1``. Run side by
side at tt with nothing else on the machine (``signoff sim -j 2 --corner
tt`` of the ladder's decks of commit 89cf943), the rung without bypass took
473 core-seconds and 41,567 iterations, and with bypass 406 core-seconds
and 41,150 iterations, so the deck runs with bypass.

A run holds 14 reads, so at 400 to 560 core-seconds it costs four to six
times the 100 core-seconds that the budget sets for the 60-sample row,
whose bench is therefore not configured (``signoff/pending``). The held
stretches take about half of the time points even with the idle rung,
because the cap comes back about 0.35 us before each awaited spike, when
the waiting pixel's comparator output passes 1.0 V.

7 Latch fault
=============

``tests/faults/latch_open.patch`` cuts one cross-coupling wire of every
arbiter latch of the edges (``doc/aer.rst``, section 10), so ``l0`` follows
its own request while ``l1`` is high. The fault is aimed at
``spec:handshake_corners``. The cases of ``hold_a`` bring their late
requests in on ``in1`` and pass. In ``hold_b`` the late request of row 1
comes in on ``in0`` of the row root while row 3 is acknowledged. When the
read of pixel 12 is let go, row 1 takes the grant at once, and ``ack_row1``
rises while ``ack_row3`` is still high. The deck stops the run there.

In the faults check of the clean-clone run at commit 693c196 the faulted
runs ended at 4,084.8, 4,158.1 and 4,014.2 ns at tt, ss_cold and ff_hot,
after 231, 258 and 199 s, and the judge gave ``pattern_ok = 0`` at every
corner. The checks that failed at every corner are ``abort`` and
``double_ack_row`` (``ack_row3`` and ``ack_row1`` high together from the
times above), and with them ``cases``, ``reads``, ``order``, ``held`` and
``window`` for the cases that the early end left out. At ss_cold the
``arbiters`` check also saw the two latch outputs of the level-1 arbiter of
rows 2 and 3 high together for 18 ps at 4,091.4 ns, ahead of its
metastability filter. Before the deck stopped at the overlap, the same
fault on the deck of commit 89cf943 ran to the end of the pattern and
failed the ``double_ack_col``, ``reads``, ``order`` and ``held`` checks as
well (``signoff sim`` on the patched tree).
