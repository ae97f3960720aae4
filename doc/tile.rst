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
     - window and global reset, met2, one line a pixel row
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
