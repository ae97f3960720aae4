========
AER edge
========

The AER edge serves the request lines of one dimension of the pixel array.
Each line has a sender that pulls the line up, sees a pixel pull it down, and
requests a leaf of a greedy arbiter tree. The tree grants one line at a time.
The sender of the granted line latches the grant, raises the line
acknowledge, drives its one-hot select into the encoder and raises the chip
request. After the receiver's ``bus_ack`` the sender resets its line, and it
is released once the line is idle and ``bus_ack`` has fallen again. One
generator writes the edge for any power of two; the release has
``aer_edge16`` for the 16 rows of the specification and ``aer_edge4`` for
the rows and columns of the 4x4 tile. Every cell of the edge is drawn, clean
in DRC and LVS, and held to its rows on the extracted netlist of
``aer_edge16``.

1 Cells
=======

The edge is built from the cells below. The device counts are the device
lines of the schematics, and the fingers count each of their ``m``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Devices (fingers)
   * - ``aer_arbiter2``
     - greedy two-input arbiter: NOR RS latch, metastability filter, grants
       gated by the parent grant and the own request, gated request to the
       parent
     - 40 (40)
   * - ``aer_sender``
     - line pull-up, input buffer, leaf request, grant latch, acknowledge
       driver, line reset, the line's share of the chip request and of the
       release
     - 69 (70)
   * - ``aer_control``
     - release mutex (one ``aer_arbiter2``), chip request, latch clear and
       latch enable of the edge
     - 92 (92)
   * - ``aer_tree16``, ``aer_tree4``
     - 15 or 3 arbiters in a binary tree whose root grants its own request
     - 600 (600), 120 (120)
   * - ``aer_encoder16``, ``aer_encoder4``
     - one-hot selects to a binary address, NAND4 and NOR2 per bit
     - 88, 16
   * - ``aer_edge16``, ``aer_edge4``
     - the senders, tree, encoder and control, with the OR gates of the chip
       request and the release and the buffered root request
     - 1,970 (1,986), 530 (534)

The schematics of the arbiter, the sender and the control are templates under
``schematics/`` filled from their sizes tables. The tree, the encoder and the
edge are written for a given size by ``python -m kapode.aer`` from
``sizes/aer_encoder.toml`` and ``sizes/aer_edge.toml``. Every device is a
``sky130_fd_pr`` 1.8 V transistor, and no cell holds an ideal element.

2 Arbiter
=========

The arbiter takes the requests ``r0`` and ``r1`` of its children and gives
them the grants ``g0`` and ``g1``. Its own request ``rp`` goes to the parent,
which answers with ``gp``. The logic is the following, with every signal
active high.

- ``rp = (r0 or r1) and (rp or not gp)``. An OAI22 gate and an inverter
  make the request climb through two gates per level. Once ``rp`` has
  fallen it stays low while ``gp`` is still high, so a child that requests
  during a hand-over waits for the parent's grant to fall (interlock 1).
- The NOR latch takes the inverted requests. Both outputs ``l0`` and ``l1``
  are low at rest, and the first request drives its side high.
- The filter output ``f0_n`` falls only when ``l0`` leads ``l1`` by an NMOS
  threshold, so a latch that is still resolving grants nothing.
- ``g0 = f0 and gp and rp`` (a NOR3 of the inverted signals), and the same
  for ``g1``. In the NOR's PMOS stack ``gp_n`` is next to the output, since
  the parent grant comes last on the way down. With both children requesting, the latch hands the grant from
  one to the other without ``rp`` falling, which is the greedy path.

The root of a tree and the release mutex have ``gp`` tied to ``rp``, so they
grant whenever they request.

3 Sender
========

The sender of line ``i`` holds the pull-up of the wired-NOR line and the
logic below. ``lreq`` is the buffered request of the line and ``lat`` the
grant latch.

- The line pull-up is a PMOS 2.0 / 0.5 um with its gate on ``vpu``. With
  the benches' 0.2 V on the gate and the line at 0.8 V it gives 29 uA at tt,
  18 uA at ss_cold and 39 uA at ff_hot (an operating point of the device
  alone). The input buffer has a wide PMOS, so it sees a falling line early.
- The leaf request is ``leaf = (lreq or lat or ack) and (leaf or not g)``.
  It holds while the line acknowledge ``ack`` is high at the sender, so the
  tree hands over only after the old acknowledge has fallen (interlock 2),
  and once it has fallen it waits for the grant to fall (interlock 1).
- The latch is set by ``g and lreq and en``, where ``en`` comes from the
  control and is high only while ``bus_ack`` is low, no release is under way,
  the other edge's tree is idle (``col_tree_in`` low), ``col_go`` is high and
  ``rst_n`` is high. It is cleared by ``rclr_n`` from the control.
- ``ack`` is driven from ``lat`` through two inverters, the second with three
  2 um PMOS fingers for the row line. A third inverter from ``lat`` drives
  ``sel_n``, which selects the encoder row, so the wire to the encoder does
  not load the acknowledge path.
- The line reset ``rst`` is the C-element of ``lat`` and ``bus_ack``. The
  latch is set only while ``bus_ack`` is low, so the reset rises only with a
  ``bus_ack`` that rose after the grant, and a greedy hand-over never resets
  a line that has not been read.
- The line's chip request is ``lat and (lreq or not rst)``, so it holds until
  ``bus_ack`` has risen whatever the line does (interlock 4).
- The line may be released when ``lat and (rel_go or (not lreq and (rst or
  not row_req)))``. With ``row_req`` high a line is released only after
  ``bus_ack`` has risen and fallen (interlock 4); with it low, a latched line
  whose pixels have gone idle is released before any read, as a row whose
  only event was lost must be (third review, finding 17). ``rel_go`` holds
  the term until the latch has cleared.

4 Control
=========

The control cell joins the lines' shares into the edge's signals.

- ``rel_req`` is high when a line may be released and ``bus_ack`` is low.
  The mutex orders it against ``col_want_in``, a column grant of the other
  edge waiting to latch (interlock 3). Its grant ``rel_go`` drops the chip
  request, and the latches are cleared (``rclr_n`` low) only once the chip
  request has fallen, so ``row_req`` falls before ``ack_row``.
- ``col_go_out`` is the mutex's grant to the column while the edge's own
  request is high, so column grants latch only while ``row_req`` is high.
- ``en`` is described in section 3. ``rst_n`` low holds every latch clear.

5 Ports and links
=================

Every edge has the same ports, listed below for ``aer_edge16``. Indexed
ports are numbered from 0 (``req_n0`` to ``req_n15``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``req_n0`` .. ``req_n15``
     - open drain in
     - line requests from the array, pulled up in the senders
   * - ``ack0`` .. ``ack15``
     - output
     - line acknowledges, used on rows and left open on columns
   * - ``rst0`` .. ``rst15``
     - output
     - line resets after ``bus_ack``
   * - ``addr0`` .. ``addr3``
     - output
     - address of the granted line
   * - ``req``
     - output
     - chip request of this dimension
   * - ``bus_ack``
     - input
     - receiver acknowledge
   * - ``vpu``
     - input
     - gate bias of the line pull-ups
   * - ``rst_n``
     - input
     - power-up reset, active low; low holds every latch clear but does not
       clear the pixels. After power-up, hold the tile's ``grst`` high until
       ``vbn`` has settled. Released sooner, the unbiased comparators fire
       and every pixel with ``win`` high stores a false event, which the edges
       read once ``rst_n`` is high. A power-on reset that drives both
       ``rst_n`` and ``grst`` must last that long.
   * - ``row_req``
     - input
     - the row edge's chip request; while high, a line is held until
       ``bus_ack`` has risen and fallen
   * - ``col_go``
     - input
     - leave to latch; the mutex's grant to the column
   * - ``col_want``, ``col_tree``
     - output
     - the tree's root request, buffered twice
   * - ``col_want_in``, ``col_tree_in``
     - input
     - the column edge's ``col_want`` and ``col_tree``
   * - ``col_go_out``
     - output
     - the mutex's grant to the column while ``req`` is high
   * - ``vdd``, ``vss``
     - supply
     -

The linking signals of the plan (``row_req``, ``col_want``, ``col_go``,
``col_tree``) flow from one edge to the other, so each has a port in each
direction. The table below gives the connection of each linking port in both
roles of a tile and when an edge runs alone, as in the edge benches.

.. list-table::
   :header-rows: 1

   * - Port
     - Row edge of a tile
     - Column edge of a tile
     - Edge alone
   * - ``row_req``
     - ``vss``
     - the row edge's ``req``
     - ``vdd``
   * - ``col_go``
     - its own ``col_want``
     - the row edge's ``col_go_out``
     - its own ``col_want``
   * - ``col_want_in``
     - the column edge's ``col_want``
     - ``vss``
     - ``vss``
   * - ``col_tree_in``
     - the column edge's ``col_tree``
     - ``vss``
     - ``vss``
   * - ``col_want``, ``col_tree``, ``col_go_out``
     - ``col_go_out`` to the column edge
     - ``col_want`` and ``col_tree`` to the row edge
     - left open but for ``col_want``

Alone, ``row_req`` is tied high, so the edge behaves as one whose column has
latched and holds every read until ``bus_ack``. The row edge of a tile ties
it low and is held instead by the column edge's ``col_want`` on the mutex.

6 Layout
========

Every cell of the edge is drawn by ``python -m kapode.build`` from its
netlist. The arbiter, sender and control are read from their filled
templates, and the tree, encoder and edge from ``kapode.aer``, so a layout
always holds the devices of the schematic it is compared with.

A leaf cell is one logic strip, a row of NMOS under a row of PMOS with a
channel of met1 tracks between them, as in the pixel's logic band. The
columns of the strip are found from the netlist: an NMOS and a PMOS on the
same gate net share a column, each finger is a column of its own, and a
device joins the diffusion of the one before it where they share a net. A
break starts a new island where none does. The channel takes the fewest
tracks that route it, at a pitch of 0.46 um. The first and the last track
keep 0.345 um from the widest diffusion, which clears the li of a rail
contact beside a gate contact (li.3) and the PMOS implant (licon.9). Each
port of a strip leaves at one end on met2.

A larger cell is a row of columns of such blocks, joined through channels of
vertical met3 trunks at a pitch of 0.66 um, with met2 wires from the block
sides to the trunks. Where a left wire and a right wire would meet, the left
one's trunk is placed first, and a net that passes a column crosses it on
met2 in a gap between its blocks. Each column has a vss and a vdd strap on
met4, joined to every block's rails through a via stack and to one met4 bar
of each supply below and above the cell. The ports of a composite cell are
labelled met2 wires on its left side, and the line ports of an edge are the
senders' own wires on its right side.

``aer_edge16`` and ``aer_edge4`` are placed as follows, from the left.

.. list-table::
   :header-rows: 1

   * - Column
     - Blocks
   * - 1
     - the control in two stacked parts, one encoder block per address bit,
       the chip request and release OR gates, the root buffers
   * - 2
     - the whole tree, each arbiter centred on the lines that it serves
   * - 3
     - the senders at the pixel pitch of ``kapode/floorplan.py``, every
       other one mirrored as the pixel rows are

The levels of the tree face alternate channels. A leaf arbiter has its
children (``r0``, ``r1``, ``g0``, ``g1``) on its right, towards the senders,
and its parent (``rp``, ``gp``) on its left. A second-level arbiter is drawn
with its devices in the reverse order and its ports the other way round, so
its children's wires meet it in the left channel, and its own parent, a
third-level arbiter drawn as a leaf is, in the right channel. Every request
and grant of the tree thus runs on one trunk between a child and its parent.
The arbiters sit at the centres of their lines (30, 90, ... um for the
leaves, 60, 180, ... um for the second level, the root at 240 um in
``aer_edge16``), and the shared blocks are placed after them in the gaps.
The control is cut into two parts of whole channel-connected groups, so
that the first column is no wider than an arbiter.

The sender is one strip in the logic band of its pitch: the NMOS row lies
below the row lines and the PMOS row above them, 16.4 um apart from rail to
rail since its drivers are single wide devices (13.6 um before, with
fingers; ``doc/tile.rst``, section 5), with its channel tracks, and the ``req_n``, ``ack`` and ``rst`` tracks on
the pixel's row lines (``req_row_n``, ``ack_row``, ``rst_row``), so the lines
leave its right side on met2 where the array's lines lie. Of the placements
that put those tracks on the lines and keep the strip inside the pitch, the
one with the fewest tracks is drawn. No gate runs on poly farther than from
one row to the other (under 16 um, a unit test; under 13 um with fingers),
against the 29 um strips of the first drawing, and the band between the
rows holds only the channel. The strip's well reaches the pitch edge, where
the mirrored neighbour's meets it. Below the strip, 13.6 um of each pitch
is empty. The column role rotates the edge, and its lines must then
meet the array's met3 column lines, which is left to the tile.

``aer_edge16_rc`` is a top cell that places the drawing of ``aer_edge16``
alone, with the edge's port pins and labels copied into it, and a schematic
of one ``aer_edge16`` instance named ``xedge``. It is extracted with
resistance for the row ``req_ack`` (section 7), while the edge itself
stays on capacitance for the pattern benches.

Each edge labels, in its top cell, the nets that its benches probe: the
grants ``g0`` .. ``g15`` and ``xtree_gr<level>_<index>``, the latch outputs
``xtree_xa<level>_<index>_l0`` and ``_l1``, ``rel_go``, ``xctl_mgo``,
``xctl_xmutex_l0`` and ``_l1``, ``root``, ``leaf0``, ``xs0_lreq`` and the
root's ``gp_n``. These are the names of the flat extracted netlist, so a
bench reaches them even when a fault leaves layout and schematic unmatched.
A control net is labelled on the part that draws it, or on the wire between
the parts where both use it.

The sizes of the drawn cells are given below, each the bounding box of its
layout, before this drawing (commit bb6d69f) and after it (commit 989ffac
and later; ``python -m kapode.build`` prints them).

.. list-table::
   :header-rows: 1

   * - Cell
     - Before (um)
     - Before (um²)
     - After (um)
     - After (um²)
   * - ``aer_arbiter2``
     - 28.75 x 7.96
     - 229
     - 31.83 x 11.44
     - 364
   * - ``aer_sender``
     - 35.92 x 30.64
     - 1,101
     - 37.28 x 30.00
     - 1,118
   * - ``aer_control``
     - 57.58 x 11.20
     - 645
     - 60.66 x 14.20
     - 861
   * - ``aer_encoder16``, ``aer_encoder4``
     - 17.69 x 57.70, 6.67 x 23.23
     - 1,021, 155
     - unchanged
     - unchanged
   * - ``aer_tree16``
     - 122.16 x 435.96
     - 53,256
     - 68.28 x 439.44
     - 30,005
   * - ``aer_tree4``
     - 60.42 x 75.96
     - 4,589
     - 66.30 x 79.44
     - 5,267
   * - ``aer_edge16`` (and ``aer_edge16_rc``)
     - 257.52 x 488.59
     - 125,822
     - 145.19 x 455.26
     - 66,099
   * - ``aer_edge4``
     - 172.68 x 128.59
     - 22,205
     - 124.73 x 95.26
     - 11,882

Every multi-finger device of the arbiter, the sender and the control then
became one device of the same width, but for the sender's acknowledge
driver PMOS (``doc/tile.rst``, section 5), and the strips grew taller and
narrower. The sizes after that cut are below (``python -m kapode.build`` on
the commit that made it).

.. list-table::
   :header-rows: 1

   * - Cell
     - Single devices (um)
     - Single devices (um²)
   * - ``aer_arbiter2``
     - 21.18 x 15.14
     - 321
   * - ``aer_sender``
     - 33.88 x 30.00
     - 1,016
   * - ``aer_control``
     - 47.48 x 17.90
     - 850
   * - ``aer_tree16``, ``aer_tree4``
     - 48.30 x 443.14, 45.66 x 83.14
     - 21,403, 3,796
   * - ``aer_edge16`` (and ``aer_edge16_rc``)
     - 119.66 x 462.42
     - 55,333
   * - ``aer_edge4``
     - 103.82 x 102.42
     - 10,633

Before that cut, ``aer_edge16`` was 145.19 um wide, within the 150 um of section 6.4 of the
architecture, and about 4,100 um² a row against 7,900 before; ``aer_edge4``
shrank in about the same proportion of area (54% against 53%). The
arbiter and the control grew with the stronger devices below. The
stand-alone ``aer_tree16`` and ``aer_tree4`` place their upper levels in one
column with every port on the right and the leaves in a second column; the
edges do not use them. An edge's box spans its senders' strips and the
supply bars, not the whole of its first and last pitch (``aer_edge4`` spans
12.37 to 107.63 um of its 120 um of lines). Every cell is clean in Magic's
and the kit's KLayout DRC and matches its schematic in LVS, and each but
``aer_edge16_rc`` has a LEF view under ``lef/``.

The first drawing's extracted ``reqack`` run at ss_cold gave 8.24 ns, over
the limit, and the devices of the first table below were widened for it
(grant NOR pull-down and filter pull-up included, because a wider grant
pull-up let a new grant rise before its sibling had fallen). For the
drawing of this section, the tree's nets carry 16 to 30 fF of wiring
(``leaf0`` 19 fF, ``xtree_rq1_0`` 25 fF, ``root`` 30 fF, the sums of the
capacitors on each net in the capacitance-only extraction at commit 989ffac),
and each arbiter's inner request and grant nodes drive the gates of both
grant NORs, so the devices of the second table were made stronger. The grant
NOR's PMOS stack now has the parent grant next to its output, so that the
input that falls last finds the inner node of the stack charged. Together
these took the capacitance-only ``delay_ns`` at ss_cold from 5.69 to 4.64 ns
(``signoff sim ... reqack --corner ss_cold`` on the drawing of this section
before and after). The sender's first acknowledge inverter no longer drives
the encoder: its select has an inverter of its own, because the wire to the
encoder loads ``sel_n15`` with about 120 fF, and with that load on the
acknowledge path line 15 took 5.00 ns against 4.64 ns for line 0. That
comparison, and the one after the change (4.68 ns for line 15 and 4.69 ns
for line 7, against 4.67 ns for line 0), ran the ``reqack`` deck that signoff
wrote, with its requester and loads moved to the other line, by ngspice on
the capacitance-only extraction at ss_cold; no bench of the project holds
it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - First drawing
     - Widened for it
   * - ``aer_arbiter2``
     - parent grant inverter (``ng``, ``pg``)
     - 0.42, 0.84 um
     - 0.84, 1.68 um
   * - ``aer_arbiter2``
     - grant NOR PMOS stack (``p3``)
     - 1.68 um
     - 2 x 1.68 um
   * - ``aer_arbiter2``
     - request to the parent (``nu``, ``pu``)
     - 0.84, 1.68 um
     - 2 x 0.84, 2 x 1.68 um
   * - ``aer_arbiter2``
     - grant NOR NMOS (``ngr``)
     - 0.42 um
     - 2 x 0.84 um
   * - ``aer_arbiter2``
     - metastability filter PMOS (``pf``)
     - 0.42 um
     - 0.84 um
   * - ``aer_sender``
     - grant latch set pull-up (``pq``)
     - 0.84 um
     - 2 x 1.68 um
   * - ``aer_sender``
     - acknowledge predriver (``na``, ``pa``)
     - 0.84, 1.68 um
     - 2 x 0.84, 2 x 1.68 um

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Before this drawing
     - Now
   * - ``aer_arbiter2``
     - parent grant inverter NMOS (``ng``)
     - 0.84 um
     - 2 x 1.26 um
   * - ``aer_arbiter2``
     - request gate NMOS (``n2``)
     - 0.84 um
     - 2 x 0.84 um
   * - ``aer_arbiter2``
     - request to the parent PMOS (``pu``)
     - 2 x 1.68 um
     - 2 x 2.52 um
   * - ``aer_arbiter2``
     - grant NOR PMOS stack (``p3``)
     - 2 x 1.68 um
     - 2 x 3.36 um
   * - ``aer_sender``
     - encoder select (``na``, ``pa``, as the predriver)
     - the predriver's output
     - its own inverter

7 Request to acknowledge
========================

The ``reqack`` testbench runs ``aer_edge16`` alone in the row role, and
``reqack_rc`` runs ``aer_edge16_rc``, the same drawing extracted with
resistance; both take their supplies, loads and requester from
``benches/reqack_bench.inc``. Line 0 stands for the input farthest from the
root; on the schematic every input is four arbiters deep, so any line gives
the same path. Each request, acknowledge and reset line of the edge carries
a row of 16 pixels from ``benches/row_line.inc``, and the requester is the
pixel's row pull-down (1.0 / 0.15 um) at the far end. ``delay_ns`` runs
from the fall of the request line at that pixel to the rise of the
acknowledge at the same pixel, both at half the supply.

The row line model is a ladder of 16 sections, one for each pixel, which
``make lines`` writes from the extracted pixel and ``make check-lines``
compares with a fresh extraction in ``make test``. The resistance of a
section is the met2 track (0.28 um wide at 0.125 ohm/sq, 13.39 ohm). The
capacitance of a section is the charge that the extracted pixel at rest
draws from its port over the full swing, divided by the swing, at tt. It
holds the extracted wiring and the pixel's device on the line, with the
coupling to nets that stay still counted to ground. The table below gives
the values.

.. list-table::
   :header-rows: 1

   * - Line
     - Pixel port
     - Swing
     - C per pitch (fF)
     - of it, extracted wiring (fF)
   * - request
     - ``req_row_n``
     - 1.62 V to 0
     - 9.228
     - 8.224
   * - acknowledge
     - ``ack_row``
     - 0 to 1.62 V
     - 6.507
     - 5.860
   * - reset
     - ``rst_row``
     - 0 to 1.62 V
     - 8.736
     - 8.220

On the extracted edge line 0 is also one of the two inputs farthest from
the root along the wires: its sender is the lowest, and the trunks of its
path run from the bottom of the edge to the root in its middle. Lines 7
and 15 took 4.69 and 4.68 ns against 4.67 ns for line 0 on the
capacitance-only extraction at ss_cold (section 6).

The plan's budget of the request-to-acknowledge path at ss_cold is compared
below with the stages that ``reqack`` and ``reqack_rc`` print, each between
crossings of half the supply: on the schematic (``signoff sim --schematic``,
commit 989ffac), on the first drawing with capacitance only (the sign-off
run of commit e7fb2cb), and on this drawing with capacitance only
(``reqack``) and with resistance (``reqack_rc``), both from one
``signoff sim`` of the two benches at commit 989ffac. The stage nets of
``reqack_rc`` are those of the instance ``xedge``; with resistance each is
the piece of its net that carries the net's own name, so the stage
boundaries move a little between the pieces of a net, and only the total is
held by a row.

.. list-table::
   :header-rows: 1

   * - Stage
     - Nets
     - Plan (ns)
     - Schematic (ns)
     - First drawing, C (ns)
     - This drawing, C (ns)
     - This drawing, RC (ns)
   * - request line fall to the sender input buffer
     - ``req_far0`` to ``xs0.lreq``
     - 0.8
     - 0.304
     - 0.545
     - 0.459
     - 0.481
   * - sender to the leaf request
     - ``xs0.lreq`` to ``leaf0``
     - 0.6
     - 0.159
     - 0.525
     - 0.399
     - 0.523
   * - four gated OR levels up
     - ``leaf0`` to ``root``
     - 1.2
     - 0.582
     - 1.940
     - 1.348
     - 1.776
   * - root acknowledge
     - ``root`` to the root's ``gp_n``
     - 0.2
     - 0.039
     - 0.137
     - 0.086
     - 0.111
   * - four grant levels down, with filters
     - the root's ``gp_n`` to ``g0``
     - 1.6
     - 0.524
     - 2.118
     - 1.352
     - 1.576
   * - grant latch and acknowledge driver into the line
     - ``g0`` to ``ack_far0``
     - 1.0
     - 0.410
     - 0.966
     - 1.025
     - 1.211
   * - total
     -
     - 5.4
     - 2.019
     - 6.231
     - 4.672
     - 5.679

Resistance adds 1.01 ns (21.6 %) at ss_cold, most of it in the tree (0.43 ns
up, 0.22 ns down) and in the sender's two stages (0.31 ns). By the kit's
sheet resistances (li1 12.8, poly 48, met1 and met2 0.125 and met3
0.047 ohm per square) it lies mostly in the li1 and poly, a few micrometres
of each, that join every gate and drain of a strip to its track, rather
than in the metal wires; the extraction was not broken down by layer. On the first drawing resistance added 1.33 ns
(6.23 to 7.56 ns, the RC run of the issue that asked for this drawing, at
commit 7f6e953). This drawing gives 5.68 ns with resistance, 0.32 ns under
the 6 ns that section 6.4 of the architecture aims at and 2.32 ns under the
limit; with capacitance only it gives 4.67 ns against 6.23 ns before.

The specification's row ``req_ack`` holds ``reqack_rc.delay_ns`` at most
8 ns at every corner on ``aer_edge16_rc``, extracted with resistance. When
this drawing was made, the locked row read ``reqack.delay_ns`` on
``aer_edge16`` with capacitance only, and the project's own row
``req_ack_rc`` held the RC figure; once the locked limits moved the row to
``aer_edge16_rc``, ``req_ack_rc`` repeated it and was dropped. ``reqack``
stays a bench for comparisons, and no row reads it. The table gives both
at each corner with their stages, from the same ``signoff sim`` at commit
989ffac, before the cut of the instance count.

.. list-table::
   :header-rows: 1

   * - Corner, extraction
     - ``delay_ns``
     - line
     - sender
     - up
     - root
     - down
     - acknowledge
   * - tt, C
     - 3.704
     - 0.343
     - 0.335
     - 1.132
     - 0.073
     - 0.968
     - 0.852
   * - tt, RC
     - 4.546
     - 0.365
     - 0.440
     - 1.487
     - 0.094
     - 1.157
     - 1.004
   * - ss_cold, C
     - 4.672
     - 0.461
     - 0.399
     - 1.348
     - 0.086
     - 1.352
     - 1.025
   * - ss_cold, RC
     - 5.679
     - 0.483
     - 0.523
     - 1.776
     - 0.111
     - 1.576
     - 1.211
   * - ff_hot, C
     - 3.068
     - 0.249
     - 0.293
     - 0.967
     - 0.064
     - 0.739
     - 0.757
   * - ff_hot, RC
     - 3.795
     - 0.269
     - 0.385
     - 1.270
     - 0.083
     - 0.903
     - 0.886

After the cut of the instance count (single wide devices in place of
fingers, ``doc/tile.rst`` section 5) the figures are those below, from one
``signoff sim -j 5 signoff/octopus.toml reqack reqack_rc edgesweep
edgepattern`` on the working tree of that change. With capacitance only the
delay moved by at most 0.01 ns, and with resistance it grew by 0.24 to
0.38 ns, most of it in the acknowledge stage and the tree's upward path,
whose gates now run on taller poly.

.. list-table::
   :header-rows: 1

   * - Corner, extraction
     - ``delay_ns``
     - line
     - sender
     - up
     - root
     - down
     - acknowledge
   * - tt, C
     - 3.713
     - 0.359
     - 0.356
     - 1.062
     - 0.066
     - 0.997
     - 0.874
   * - tt, RC
     - 4.860
     - 0.383
     - 0.482
     - 1.581
     - 0.099
     - 1.183
     - 1.131
   * - ss_cold, C
     - 4.676
     - 0.479
     - 0.425
     - 1.254
     - 0.076
     - 1.380
     - 1.063
   * - ss_cold, RC
     - 6.059
     - 0.504
     - 0.574
     - 1.882
     - 0.114
     - 1.620
     - 1.366
   * - ff_hot, C
     - 3.049
     - 0.263
     - 0.310
     - 0.904
     - 0.059
     - 0.764
     - 0.750
   * - ff_hot, RC
     - 4.037
     - 0.286
     - 0.421
     - 1.345
     - 0.089
     - 0.923
     - 0.974

On the schematic, with the sizes of commit 989ffac, ``delay_ns`` is 1.651, 2.019 and
1.384 ns at tt, ss_cold and ff_hot. With resistance every corner keeps
1.94 ns of margin or more, the least at ss_cold (2.32 ns before the cut).

With resistance a run costs about eleven times as much. The RC netlist of
``aer_edge16_rc`` holds 64,623 resistors, 55,938 of them on ``vdd`` and
``vss``, and 44,497 capacitors. One run of ``reqack_rc`` at ss_cold took
439, 447 and 455 s of wall time, each within 1 s of its core-seconds, in a
round of eight runs (three copies of sign-off's run folder from the
``signoff sim`` at commit 989ffac, each run by ngspice on one thread beside
two copies of the edge pattern's runs, the two runs of ``make rc`` and one
ladder run), and 491 s in that ``signoff sim``, where up to ten runs shared
the eight cores. It held 2.84 GB, against 2.04 GB for a run of the edge
pattern with capacitance only. Its ``minutes`` limit is 21, 2.5 times
491 s. The capacitance-only ``reqack`` took 36 to 40 s. A set of 55,938
resistors on the supplies is not what costs the time: with rail contacts
2 um apart, an experiment on an earlier state of this drawing that halved
them, a run took as long (489 against 476 s).

``make rc`` compares, at ss_cold, the 4-input edge and the edge pattern with
and without resistance. ``aer_edge4`` stays on capacitance for the tile's
benches; ``reqack4``, the ``reqack`` deck on its line 0 (two arbiters deep,
each line loaded with the 16-pixel row of ``row_line.inc``), gave 3.440 ns
with capacitance only and 4.117 ns with resistance (19.7 % more), with its
acknowledge stage 1.156 and 1.419 ns. Its RC netlist holds 16,247
resistors, and the RC run took 54 s against 8 s.

The edge pattern's decks at the sign-off control (``trtol=1``) did not end
the first case of part 1, ``reset_meet`` (141 ns at ss_cold), in 25 minutes
of one core on the RC netlist, so ``make rc`` runs both parts at
``trtol=7`` (``RC_TRTOL``), with and without resistance, and compares the
two at that control; the ladder of section 12 refused ``trtol=7`` for its
address set-up at tt and ff_hot but matched it at ss_cold on the first
drawing. One ``make rc`` at commit d49a73f gave the table below. Its RC
run of part 1 failed the deck's own first set-up measure (below), so that
run was judged again from its event log by ``python3
benches/edgepattern.py --part pattern`` on the file, which skips the
decks' own measures.

.. list-table::
   :header-rows: 1

   * - Figure at ss_cold, ``trtol=7``
     - Part 1, C
     - Part 1, RC
     - Part 2, C
     - Part 2, RC
   * - ``pattern_ok``
     - 1
     - 1
     - 1
     - 1
   * - reads
     - 17
     - 17
     - 26
     - 26
   * - ``ack_gap_ns``
     - 5.369
     - 6.333
     - 5.157
     - 6.049
   * - ``grant_gap_ns``
     - 0.322
     - 0.453
     - 0.337
     - 0.411
   * - ``latch_gap_ns``
     - 0.397
     - 0.628
     - 0.375
     - 0.561
   * - ``addr_setup_ns``
     - 0.692
     - 0.858
     - 0.823
     - 1.001
   * - wall seconds of the run
     - 221
     - 2,381
     - 346
     - 3,612

Both parts read the same addresses in the same order with and without
resistance but in two places. In ``reset_meet`` lines 0, 1, 2 and 4
request before the reset ends and meet at every level: with capacitance
only line 1 was read first (1, 0, 2, 4), with resistance line 4 (4, 1, 0,
2). Both orders obey the judge's rules, since which subtree's request
reaches the third-level arbiter first after the reset is a race. In the
sweep the hand-over moved one point later: the sibling won up to an offset
of 0.6 ns with resistance against 0.4 ns without (``sweep_sibling_ns``), and
the waiting line from 0.8 ns against 0.6 ns, so point 6 was won by the
other line. The deck's own measure
of the first address set-up took ``req``'s first rise and assumed the first
read to be line 1, so the RC run failed that cross-check (a set-up of
-29.7 ns against the judge's 1.34 ns); the decks now take the next rise of
``req`` after the address bit settles (commit 133dae7). Every gap grows with
resistance, by 17 to 18 % for the acknowledge gaps, 22 and 41 % for the
grant gaps and 50 and 58 % for the latch gaps of parts 2 and 1, so the
exclusion margins widen rather than shrink, and the address set-up grows by
0.17 ns. The RC runs held 2.15 GB each and took 2,381 and 3,612 s, with up
to ten runs on the eight cores, against 221 and 346 s with capacitance
only.

After the cut of the instance count (single wide devices, ``doc/tile.rst``
section 5) ``make rc`` was run again, its two ``signoff sim`` started side
by side on the working tree of commit 9223b2a, six runs on the machine. The
table gives its figures at ss_cold and ``trtol=7``.

.. list-table::
   :header-rows: 1

   * - Figure at ss_cold, ``trtol=7``, single devices
     - Part 1, C
     - Part 1, RC
     - Part 2, C
     - Part 2, RC
   * - ``pattern_ok``
     - 1
     - 1
     - 1
     - 1
   * - reads
     - 17
     - 17
     - 26
     - 26
   * - ``ack_gap_ns``
     - 5.022
     - 6.101
     - 5.283
     - 6.369
   * - ``grant_gap_ns``
     - 0.417
     - 0.544
     - 0.424
     - 0.536
   * - ``latch_gap_ns``
     - 0.437
     - 0.535
     - 0.433
     - 0.537
   * - ``addr_setup_ns``
     - 0.781
     - 0.870
     - 0.796
     - 0.945
   * - ``sweep_sibling_ns``, ``sweep_other_ns``
     -
     -
     - 0.2, 0.4
     - 0.4, 0.6
   * - wall seconds of the run
     - 194
     - 837
     - 318
     - 1,297

Part 1 read the same addresses in the same order with and without
resistance, and part 2 differed only where the sweep's hand-over moved one
point later with resistance, as on the drawing with fingers. Every gap grew
with resistance, by 21 and 22 % for the acknowledge gaps, 31 and 27 % for
the grant gaps and 22 and 24 % for the latch gaps of parts 1 and 2. The RC
runs took about a third of their time on the drawing with fingers, and the
RC netlist of ``aer_edge16`` holds 30,483 resistors and 42,158 capacitors
against 64,623 and 44,497 (that of ``aer_edge4`` 8,612 resistors against
16,247). ``reqack4`` on
``aer_edge4`` gave 3.423 ns with capacitance only and 4.323 ns with
resistance (26.3 % more, against 19.7 % with fingers), its acknowledge stage
1.052 and 1.413 ns; its RC run took 33 s against 7 s.

8 Edge pattern
==============

The edge pattern runs ``aer_edge16`` alone in the row role with every line
loaded as in ``reqack``. Each line has a requester at its far end, the
pixel's row pull-down driven by a bench event. The event rises at a time
that the control script writes into the line's ``at`` source, and the line
reset clears it about 0.5 ns later, as the pixel's event node is cleared.
The receiver raises ``bus_ack`` about 0.2 ns after ``req`` (an RC) and
lowers it as ``req`` falls, unless the script holds it off or holds it
high. The edge, its lines, requesters and receiver are in
``benches/edge16_bench.inc``. Every source of the bench rises over about
50 ps (10 to 90 %), no faster than the edge's own gates, and every time
that a script writes lies at least 0.1 ns ahead, so that no source of the
bench sets the time step.

The pattern is played in two parts, each a deck of its own that starts from
the power-up reset, so that the runs of both parts share one round of the
spec check: ``benches/edgepattern.sp`` (bench ``edgepattern``, the
specification's row ``edge_pattern``) plays ``reset_meet`` and the four
chains, and ``benches/edgesweep.sp`` (bench ``edgesweep``, the project's row
``edge_sweep``) plays the sweep and the withdrawn request. The
specification's row takes no ``at`` list, so the parts are two benches
rather than two points of one row. Each control script plays its cases,
each timed from what it sees, and logs its own actions in
``edgepattern.log``. The decks save only the vectors that the judge and the
control script read, and write the waveforms of every line end, grant,
latch output, ``req``, ``bus_ack``, ``rst_n`` and address bit to three raw
files; ``benches/edgepattern.py --part pattern`` or ``--part sweep`` judges
them, and refuses a log of the other part.

The cases are listed in the table below. Levels are counted from the
leaves, so level 1 pairs neighbouring lines and level 4 is the root. Every
line of the edge is requested in one of the two parts, lines 3, 6, 7, 14
and 15 in part 2 only.

.. list-table::
   :header-rows: 1

   * - Case
     - Part
     - Lines
     - What happens
   * - ``reset_meet``
     - 1
     - 0, 1, 2, 4, 8
     - Raised together while ``rst_n`` is low, so they meet at every level;
       each is read once after ``rst_n`` rises and none before.
   * - ``chain_1``
     - 1
     - 10, 11, waiting 8
     - Line 11 reaches level 1 while 10 is acknowledged, then 10 while 11
       is, with 8 waiting at level 2; the receiver lowers ``bus_ack`` 20 ns
       late on the first read and 11 requests during that hold.
   * - ``chain_2``
     - 1
     - 8, 11, waiting 12
     - the same at level 2, with 12 waiting at level 3
   * - ``chain_3``
     - 1
     - 12, 9, waiting 5
     - the same at level 3, with 5 waiting at the root
   * - ``chain_4``
     - 1
     - 5, 13
     - the same at the root
   * - ``sweep``
     - 2
     - 6, 7, waiting 14 or 15
     - From idle at every point, line 6 is read while a line of the other
       half waits (14 at the even points, 15 at the odd ones), and line 7, the sibling of line 6, is requested at eight
       offsets from -0.6 to 0.8 ns, 0.2 ns apart, from the predicted fall of
       line 6's acknowledge. The winner is read next and the loser after
       it, and the edge returns to idle before the next point.
   * - ``withdrawn``
     - 2
     - 3
     - The requester lets go 1 ns after ``req`` rises and the receiver
       answers 5 ns after it, so the edge must hold the address and read it
       once.

The prediction of the sweep is the time from ``bus_ack`` falling to line
6's acknowledge falling, timed first on a read of line 6 alone and then at
every point for the next, so the offsets follow the corner. The sibling
reaches its leaf arbiter while the tree is handing over, which is the case
of the second review's stale grant (finding 12). A greedy tree serves the
sibling first for early offsets and the waiting line first for late ones.
Before this commit the winner of a point started the next one, so a point
that changed its winner between two step controls changed every later
point; now each point starts from idle and is judged on its own.

``pattern_ok`` is 1 only when every check of its part below passes. Each
wait of a deck has a time-out in simulated time, counted from where the deck
sets it: 1.5 times the longest span of that wait at the nine points, rounded
up to 10 ns (table below). A wait past it logs a timeout naming its case and
ends the log, and the script then prints ``pattern_ok = 0`` with that case
named, so a run that stalls ends at the first time-out after the stall
rather than 400 ns after the start of its case, as before. A missing raw
file or an unreadable log fails the run.

The spans come from runs at the chosen step control at tt, ss_cold and
ff_hot (the ladder's rung ``t1_s4``, section 12) and from ``python -m
kapode.edge --netlist extracted --benches edgepattern edgesweep --points``
at the six crossings, one invocation whose runs took the decks of commit
1bac0ad (part 1, and part 2 at sf_cold, with the earlier 0.1 ns limit) and
of commit f2b8895 (the other runs of part 2, with the 0.4 ns limit), all
with the earlier 400 ns time-outs; ``make edge`` prints the same table for
the points that it runs. The slowest point is ss_cold everywhere (ss_cold_low gives the same
spans, as the edge holds no passive device of the kit).

.. list-table::
   :header-rows: 1

   * - Wait, from where it is set
     - Longest span (ns), at ss_cold or ss_cold_low
     - Time-out (ns)
   * - part 1, ``reset_meet``, from its start
     - 162.6
     - 250
   * - part 1, ``chain_1``, from the end of ``reset_meet``
     - 120.3
     - 190
   * - part 1, ``chain_2``, from its start
     - 91.2
     - 140
   * - part 1, ``chain_3``, from its start
     - 94.3
     - 150
   * - part 1, ``chain_4``, from its start
     - 65.4
     - 100
   * - part 1, idle after ``chain_4``
     - 25.0
     - 40
   * - part 2, the calibrating read, from the start of the sweep
     - 32.1
     - 50
   * - part 2, each sweep point, from idle
     - 97.6
     - 150
   * - part 2, ``withdrawn``, from its start
     - 30.7
     - 50

- Each line is acknowledged exactly once for each request, after it.
- At each ``bus_ack`` rise exactly one line acknowledge is high and the
  address is that line's, and every acknowledge holds exactly one read.
- At each read every address bit is within 10 % of the rail that the read
  gives it.
- No acknowledge rises before ``rst_n`` or while ``bus_ack`` is high.
- No two line acknowledges are high together at the far ends of the lines.
- No two grants of one arbiter, and no two latch outputs ahead of its filter,
  are high together. Grants are judged at half the supply and latch outputs
  at three quarters of it, because both latch outputs sit near mid-rail while
  the latch resolves. The grant and latch nets are probed as
  ``xdut.g0`` .. ``xdut.g15``, ``xdut.xtree.gr<level>_<index>``,
  ``xdut.xtree.xa<level>_<index>.l0`` and ``.l1``, ``xdut.rel_go``,
  ``xdut.xctl.mgo`` and ``xdut.xctl.xmutex.l0`` and ``.l1``. On the
  extracted edge they are read under their flat names (``xdut.xtree_gr1_0``),
  which the edge labels in its top cell.
- Part 1: the acknowledges of each chain rise in the greedy order (chain_1:
  11, 10, 8; chain_2: 11, 8, 12; chain_3: 9, 12, 5; chain_4: 13, 5).
- Part 2: every sweep point has one winner, and the sweep shows both
  outcomes, so it crossed the hand-over; the withdrawn line is read once.
- Every case of the part starts and ends.

Each deck also measures one hand-over with ``meas`` (part 1: the first fall
of line 5's acknowledge to the first rise of line 13's; part 2: the second
fall of line 6's to the first rise of line 7's) and one address set-up
(part 1: ``addr0`` past 90 % of the supply to the next ``req`` rise; part 2:
``addr1``), and the script fails the run when its own crossings differ from
either by more than 20 ps.

8.1 Address set-up
------------------

The judge reads the address at the ``bus_ack`` rise, which the bench
receiver places about 0.2 ns after ``req``. A receiver that latches the
address on ``req`` itself, as bundled data allows, needs the address to
settle before ``req`` rises. For every read the script takes the time from
the last address bit to settle within 10 % of the rail that the read gives
it, to the ``req`` rise before the read (at half the supply), and prints the
least as ``addr_setup_ns``; a bit that settles after ``req`` gives a
negative figure. The project's rows ``addr_setup`` (part 1) and
``addr_setup_sweep`` (part 2) hold it at 0.2 ns or more at every corner on
the extracted edge (section 9).

9 Rows after extraction
=======================

Every row of the edge is met on the extracted netlist of ``aer_edge16`` at
every corner. The figures of this section come from the spec check of the
clean-clone run of ``.ci/run`` at commit ba94d73, on the drawing of section
6 with fingers; ``req_ack`` is given in section 7. The table gives the
pattern's margins, each the shortest time from one acknowledge falling to
another rising at the far ends of the lines, or from one output of an
arbiter falling to the other rising, and the address set-up of section 8.1.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
   * - ``edge_pattern`` (part 1), ``pattern_ok``
     - 1
     - 1
     - 1
   * - part 1, ``ack_gap_ns``
     - 3.969
     - 5.321
     - 3.196
   * - part 1, ``gap_reset_meet_ns``
     - 4.052
     - 5.350
     - 3.270
   * - part 1, ``gap_chain_1_ns``
     - 4.071
     - 5.482
     - 3.265
   * - part 1, ``gap_chain_2_ns``
     - 3.974
     - 5.321
     - 3.196
   * - part 1, ``gap_chain_3_ns``
     - 4.038
     - 5.356
     - 3.270
   * - part 1, ``gap_chain_4_ns``
     - 5.039
     - 6.662
     - 4.082
   * - part 1, ``grant_gap_ns``, any arbiter
     - 0.243
     - 0.360
     - 0.170
   * - part 1, ``latch_gap_ns``, any arbiter
     - 0.275
     - 0.360
     - 0.225
   * - ``addr_setup`` (part 1), ``addr_setup_ns``
     - 0.647
     - 0.836
     - 0.513
   * - ``edge_sweep`` (part 2), ``pattern_ok``
     - 1
     - 1
     - 1
   * - part 2, ``ack_gap_ns`` (all in the sweep)
     - 3.809
     - 5.110
     - 3.059
   * - part 2, ``grant_gap_ns``
     - 0.242
     - 0.358
     - 0.167
   * - part 2, ``latch_gap_ns``
     - 0.270
     - 0.357
     - 0.221
   * - part 2, ``sweep_sibling_ns``, latest offset won by the sibling
     - 0.0
     - 0.4
     - 0.0
   * - part 2, ``sweep_other_ns``, earliest offset won by the waiting line
     - 0.2
     - 0.6
     - 0.2
   * - ``addr_setup_sweep`` (part 2), ``addr_setup_ns``
     - 0.703
     - 0.895
     - 0.548

With single wide devices in place of fingers (``doc/tile.rst``, section 5)
every row is met again, and the pattern's margins grew at the arbiters and
shrank a little between acknowledges, as the table below gives (``signoff
sim -j 5 signoff/octopus.toml reqack reqack_rc edgesweep edgepattern`` on
the working tree of that change; the clean-clone run at commit e46f7a1 met
the same rows). Both parts read the same number of addresses; part 1 read
line 0 before line 1 in ``reset_meet`` at tt, which the judge allows.

.. list-table::
   :header-rows: 1

   * - Figure (ns), single devices
     - tt
     - ss_cold
     - ff_hot
   * - part 1, ``ack_gap_ns``
     - 3.712
     - 4.954
     - 2.981
   * - part 1, ``grant_gap_ns``
     - 0.285
     - 0.413
     - 0.200
   * - part 1, ``latch_gap_ns``
     - 0.322
     - 0.426
     - 0.260
   * - part 1, ``addr_setup_ns``
     - 0.621
     - 0.805
     - 0.478
   * - part 2, ``ack_gap_ns``
     - 3.928
     - 5.173
     - 3.149
   * - part 2, ``grant_gap_ns``
     - 0.292
     - 0.426
     - 0.204
   * - part 2, ``latch_gap_ns``
     - 0.321
     - 0.424
     - 0.261
   * - part 2, ``sweep_sibling_ns``, ``sweep_other_ns``
     - 0.0, 0.2
     - 0.2, 0.4
     - 0.0, 0.2
   * - part 2, ``addr_setup_ns``
     - 0.691
     - 0.875
     - 0.537

On the first drawing (clean-clone run at commit e7fb2cb) part 1 gave
``ack_gap_ns`` 3.953, 5.369 and 3.142 ns, ``grant_gap_ns`` 0.306, 0.428 and
0.228 ns and ``addr_setup_ns`` 0.690, 0.890 and 0.546 ns at tt, ss_cold and
ff_hot: the stronger grant pull-up of section 6 narrowed the grant gap by
about 0.06 ns, and it stays positive at every corner.

Part 1 read 17 addresses and part 2 26 at every corner. The withdrawn case
has a single acknowledge and so no gap. The grant gap is the greedy
hand-over inside one arbiter: the old grant falls as its filter output
rises, and the new one rises one gate later. With each sweep point from
idle, the sweep changes outcome exactly once at every corner: the sibling
wins the early points and the waiting line every later one. On the first
drawing, at the six crossings (the ``python -m kapode.edge`` runs of section
8, at a 0.1 or a 0.4 ns step limit), both parts passed, the least address set-up was
0.544 ns (ff_hot_high, part 1), and the sweep changed outcome exactly once,
between -0.4 and 0.4 ns.

On the schematic the edge pattern, as one deck at commit 241903e, was met at
every corner as well, with the margins below. The wiring slows the acknowledge of a new line more than the
release of the old one, so the extracted gaps are three to five times the
schematic's.

.. list-table::
   :header-rows: 1

   * - Figure (ns), schematic
     - tt
     - ss_cold
     - ff_hot
   * - ``pattern_ok``
     - 1
     - 1
     - 1
   * - ``ack_gap_ns``
     - 0.924
     - 1.161
     - 0.779
   * - ``grant_gap_ns``
     - 0.140
     - 0.190
     - 0.109
   * - ``latch_gap_ns``
     - 0.121
     - 0.151
     - 0.104
   * - ``sweep_sibling_ns``, ``sweep_other_ns``
     - -0.4, -0.2
     - -0.4, -0.2
     - -0.4, -0.2

10 Latch fault
==============

``tests/faults/latch_open.patch``, a deliberate test bug, cuts one
cross-coupling wire of the arbiter latch in the layout: ``l1`` no longer
reaches the gates of the NOR that drives ``l0``, which sit on a stub of their
own. The patch cuts it in the one function that draws the arbiter, so
every arbiter of the tree, of either facing, lets ``l0`` follow its own
request while ``l1`` is high; the control's mutex is drawn from the
control's own netlist and keeps its wire. With ``rshunt`` set
the faulted edge simulates to the end of its log, and ``spec:edge_pattern``
fails with ``pattern_ok`` 0 at each corner.

The check that gave 0 is the timeout of case ``chain_1``. In the faulted run
at tt (a ``signoff sim`` of the edge pattern on the patched tree of commit
241903e, with the whole pattern in one deck), line 8 requests at 124.8 ns
while line 10 is acknowledged. The level-2 arbiter of lines 8 to 11 raises
``l0`` for line 8 at once, pulls ``l1`` down and moves its grant from line
10 to line 8. Line 8 latches after ``bus_ack`` falls and its acknowledge
rises at 157.8 ns, while that of line 10 stays high until 175.2 ns. The
chain's next acknowledge never comes, so the wait ends at the case's
time-out and the judge gives ``pattern_ok`` 0 with the case named.
The judge stops at the timeout, so it does not report the overlap of the two
acknowledges that the waveforms show. The deck's own hand-over and set-up
measures then find nothing; they are listed in the bench's ``may_fail`` and
keep their zeros, so the run is judged by its timeout rather than voided.

Until the tile's handshake bench existed the fault targeted
``spec:edge_pattern``, so signoff ran part 1 alone under it. Its time-out in ``chain_1`` is now 190 ns from the end of
``reset_meet`` (section 8), so a stalled run at ss_cold ends at 354.7 ns
instead of 564.7 ns: three such runs of part 1 on the faulted extracted edge
(the netlist that signoff's faults check left in a clean-clone run at commit
1fa534d, whose layout is unchanged since) took 252 to 257 s each at the
chosen step control, against 423 to 436 s for three good runs of part 1 in
the same round (seven runs at once, with a faulted run of part 2). Part 2 catches the fault as well, without
a stall: a run of it on the same netlist at ss_cold read line 7 while line
14 or 15 was acknowledged at the sweep's late points, and the judge gave
``pattern_ok`` 0 for double acknowledges and unread acknowledges (554 s).

On the drawing of section 6, in the faults check of the clean-clone run at
commit ba94d73, the faulted part 1 gave ``pattern_ok`` 0 at every corner:
at tt and ss_cold by the time-out of ``chain_1`` (348.5 and 365.2 ns into
the pattern, runs of 263 and 282 s), and at ff_hot by the time-out of
``reset_meet`` (252.1 ns, 37 s).

The fault now targets ``spec:handshake_corners``, the tile read through two
``aer_edge4``, where held reads put a late request on each input of every
arbiter level (``doc/tile.rst``, section 7). The runs of part 1 above show
that the edge pattern catches it as well.

11 Crossings
============

``make edge`` runs the edge benches at the six crossings of the plan as
well, outside CI, on the schematic or with ``EDGE_NETLIST=extracted`` on the
extracted edge. Every figure of this section is of the first drawing of the
edge; the drawing of section 6 has not been run at the crossings
(section 13). The runs of the two parts of the pattern at the crossings
are given in sections 8 and 9. The runs
below, of ``reqack`` and of the pattern when it was one deck of 28 reads,
were made with ``python -m kapode.edge --points`` for the six crossings on
clones of commit 241903e, and every run read its 28 addresses. The edge holds no passive device of the kit, so the
crossings with low and high passives give the figures of ss_cold and ff_hot,
and on the extracted edge they equal those of the ``signoff sim`` runs of
section 9 to the last digit printed, which checks the bench set-up of
``make edge`` against sign-off's.

.. list-table::
   :header-rows: 1

   * - Point
     - ``delay_ns``, extracted
     - ``ack_gap_ns``, extracted
     - ``grant_gap_ns``, extracted
     - ``delay_ns``, schematic
     - ``ack_gap_ns``, schematic
     - ``grant_gap_ns``, schematic
   * - sf_cold
     - 5.427
     - 4.666
     - 0.376
     - 2.110
     - 1.021
     - 0.157
   * - sf_hot
     - 4.926
     - 3.832
     - 0.296
     - 2.006
     - 0.922
     - 0.134
   * - fs_cold
     - 4.979
     - 4.075
     - 0.320
     - 2.009
     - 0.927
     - 0.151
   * - fs_hot
     - 4.953
     - 3.764
     - 0.288
     - 2.020
     - 0.935
     - 0.142
   * - ss_cold_low
     - 6.231
     - 5.366
     - 0.430
     - 2.437
     - 1.161
     - 0.190
   * - ff_hot_high
     - 4.115
     - 3.141
     - 0.228
     - 1.695
     - 0.779
     - 0.109

``pattern_ok`` is 1 at every crossing on both netlists. The sweep shows both
outcomes everywhere: on the extracted edge the waiting line first wins at
0.2 ns (-0.2 ns at fs_hot and ff_hot_high), and at sf_cold and ff_hot_high a
later point of another pair is won by the sibling again.

12 Simulation
=============

The step control of the edge pattern was chosen by a convergence ladder,
``make ladder`` (``kapode/ladder.py``), outside CI. It runs each part of the
pattern on the extracted edge at tt, ss_cold and ff_hot under each rung of
step control, each run in its own folder on one thread, with the decks of
``make edge``. The finest rung, ``trtol=1`` with a 0.02 ns step limit and
``reltol=1e-3``, is the reference. A rung is accepted when, at all three
corners and in both parts, the judge passes, the reads are the same and in
the same order (only the sweep point next to the reference's hand-over may
change its winner, which swaps the two reads of that point), and every gap
that the judge prints (``ack_gap_ns``, ``grant_gap_ns``, ``latch_gap_ns``,
the case gaps, ``addr_setup_ns`` and the hand-over) lies within 10 ps or
5 % of the reference, whichever is larger. The cheapest accepted rung, by
its core-seconds over the six runs, is used in sign-off.

Rungs at ``trtol=3`` and ``trtol=7`` read the same addresses in the same
order at every corner, but moved ``addr_setup_ns`` by 32 to 51 ps (the
address bits settle into their 10 % bands slowly, and a coarse step lands
late on that tail) and ``latch_gap_ns`` by up to 30 ps, past the 5 % of the
smaller gaps at tt and ff_hot, so none of them is accepted; at ss_cold,
where the gaps are larger, they matched. At ``trtol=1`` no judged gap moved
more than 28 ps (``addr_setup_ns`` at ss_cold, 3 % of it). Every rung at ``trtol=1`` matched, from a 0.05 ns to a 0.4 ns step
limit. The step limit costs little at ``trtol=1``: the 0.4 ns limit saves
about 20 % against the 0.1 ns limit that the deck held before (406 against
505 core-seconds for part 1 at ss_cold). The decks therefore use
``trtol=1``, ``reltol=1e-3`` and a 0.4 ns step limit. Without any limit, an
older deck on the schematic at ff_hot let a level-1 latch change state
within one step from 83.75 to 84.07 ns while its inputs held still, which is
why a limit stays; the ladder has no rung above 0.4 ns.

The paragraphs above and below give the full ladder of eight rungs, run on
the first drawing of the edge (at commits 2c265e1 and 1bac0ad). On the
drawing of section 6, ``make ladder LADDER_RUNGS=t1_s4`` ran the reference
and the chosen rung again at commit 6e144ce, six runs at a time beside two
other runs: ``t1_s4`` matched the reference at every corner in both parts,
with no judged gap more than 23 ps away (``addr_setup_ns`` of part 2 at
ss_cold, 2.5 % of it), and the sweep's hand-over one point later at ss_cold,
which the rule allows. Its table follows this section. On this drawing a
run at the chosen rung took 547 core-seconds for part 1 and 880 for part 2
at ss_cold, and every run held 2.04 to 2.11 GB, with 2,456 transistors
against 2,312.

On the first drawing, at the chosen rung, a run of part 1 took 406
core-seconds at ss_cold and one of part 2 657, against about 400 for each
in the plan's target; part 2 holds
26 reads, and a read cycle of the extracted edge takes about 31 ns at
ss_cold, most of it in the release of the request line through its pull-up
and in the fall of the acknowledge after ``bus_ack``. No accepted rung brings
part 2 within 400 core-seconds; a third part, splitting the sweep's points,
would. Every run held 1.93 to 2.03 GB, most of it the kit's model cards of
the 2,312 transistors, which ngspice holds for each instance (an operating
point of the edge alone takes 1.9 GB).

.. include:: ladder.rst

An earlier comparison at tt, with the sizes of commit 463c653 and no step
limit, ran an older deck at a 50 ps and a 10 ps limit. All three read the
same addresses in the same order, the margins agreed within 20 ps, and the
absolute times drifted by up to 0.41 ns at the last read, mostly in the slow
rise of a released line through its pull-up. The plan asks for every line
edge within 0.1 ns in its strict comparison of the tile's handshake bench;
the edge pattern does not meet that in absolute time, only in the gaps that
its checks use.

13 Open items
=============

The following stay open after this step.

- The column role rotates the edge, so its line wires leave on met2 where
  the array's column lines are met3; the tile must join them.
- The sender strip fills 16.4 um of each 30 um pitch; two stacked strips
  would not fit the rest any longer, so the sender column stays 33.88 um of
  the edge's 119.66.
- The crossings of section 11 were run on the first drawing; this drawing
  was run at tt, ss_cold and ff_hot only. The time-outs, set at 1.5 times
  the longest span of each wait on the first drawing at the nine points,
  are 1.77 to 1.90 times this drawing's spans at ss_cold, its slowest
  corner (the spans that ``kapode.edge`` reads from the event logs of the
  ``signoff sim`` runs at commit 989ffac); ``make edge
  EDGE_NETLIST=extracted`` runs the crossings outside CI.
- The release of a row before any read, which an edge with ``row_req`` low
  does (third review, finding 17), is in no bench yet; the edge pattern runs
  the edge alone with ``row_req`` high. It belongs to the races bench of
  the tile.
- The row and column edges working together, with the mutex, ``col_go`` and
  ``col_tree`` links, are first exercised by the tile's handshake bench.
- A run of ``reqack_rc`` takes 439 to 455 s at ss_cold with eight runs in
  parallel, against the 300 s that the plan's table of benches gives it
  after the redraw (section 7).
- The edge pattern on the RC netlist was run at ``trtol=7`` only, because at
  the sign-off control it could not finish in this step (section 7).
- On a timeout the edge pattern judge reports the timeout alone, not the
  other checks that the partial waveforms fail.
- Part 2 of the pattern takes 880 core-seconds at ss_cold at the chosen step
  control on this drawing (657 on the first), and part 1 547 (406), against
  the plan's target of about 400 for each part (section 12); a third part,
  splitting the sweep's points, would bring each part nearer to it.
- On the schematic at ff_hot the address set-up was 0.091 ns in part 1 and
  0.103 ns in part 2 (one run of each deck on the tree just before commit
  9c104ce, with the 0.1 ns limit and requests written 10 ps ahead, one
  thread each), under the 0.2 ns of the rows, which hold on the extracted
  edge only. The margin there comes from the layout's longer request path.
