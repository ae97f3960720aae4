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
the rows and columns of the 4x4 tile. This part of the edge is designed and
held to its rows on the schematic. Its layout is the next step.

1 Cells
=======

The edge is built from the cells below. The device counts are those of the
schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Transistors
   * - ``aer_arbiter2``
     - greedy two-input arbiter: NOR RS latch, metastability filter, grants
       gated by the parent grant and the own request, gated request to the
       parent
     - 40
   * - ``aer_sender``
     - line pull-up, input buffer, leaf request, grant latch, acknowledge
       driver, line reset, the line's share of the chip request and of the
       release
     - 67
   * - ``aer_control``
     - release mutex (one ``aer_arbiter2``), chip request, latch clear and
       latch enable of the edge
     - 92
   * - ``aer_tree16``, ``aer_tree4``
     - 15 or 3 arbiters in a binary tree whose root grants its own request
     - 600, 120
   * - ``aer_encoder16``, ``aer_encoder4``
     - one-hot selects to a binary address, NAND4 and NOR2 per bit
     - 88, 16
   * - ``aer_edge16``, ``aer_edge4``
     - the senders, tree, encoder and control, with the OR gates of the chip
       request and the release and the buffered root request
     - 1,938, 522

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
  for ``g1``. With both children requesting, the latch hands the grant from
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
  2 um PMOS fingers for the row line. The first inverter's output ``sel_n``
  selects the encoder row.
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
     - power-up reset, active low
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

6 Request to acknowledge
========================

The ``reqack`` testbench runs ``aer_edge16`` alone in the row role. Line 0
stands for the input farthest from the root; on the schematic every input is
four arbiters deep, so any line gives the same path. Each request,
acknowledge and reset line of the edge carries a row of 16 pixels from
``benches/row_line.inc``, and the requester is the pixel's row pull-down
(1.0 / 0.15 um) at the far end. ``delay_ns`` runs from the fall of the
request line at that pixel to the rise of the acknowledge at the same pixel,
both at half the supply.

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

The plan's budget of the request-to-acknowledge path at ss_cold is compared
below with the stages that ``reqack`` prints, each between crossings of half
the supply on the schematic.

.. list-table::
   :header-rows: 1

   * - Stage
     - Nets
     - Plan (ns)
     - Simulated (ns)
   * - request line fall to the sender input buffer
     - ``req_far0`` to ``xs0.lreq``
     - 0.8
     - 0.304
   * - sender to the leaf request
     - ``xs0.lreq`` to ``leaf0``
     - 0.6
     - 0.155
   * - four gated OR levels up
     - ``leaf0`` to ``root``
     - 1.2
     - 0.594
   * - root acknowledge
     - ``root`` to the root's ``gp_n``
     - 0.2
     - 0.071
   * - four grant levels down, with filters
     - the root's ``gp_n`` to ``g0``
     - 1.6
     - 0.760
   * - grant latch and acknowledge driver into the line
     - ``g0`` to ``ack_far0``
     - 1.0
     - 0.600
   * - total
     -
     - 5.4
     - 2.483

The row ``req_ack`` holds ``delay_ns`` at most 8 ns at every corner. The
table below gives it with the stages at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delay_ns``
     - line
     - sender
     - up
     - root
     - down
     - acknowledge
   * - tt
     - 1.997
     - 0.203
     - 0.141
     - 0.524
     - 0.062
     - 0.595
     - 0.472
   * - ss_cold
     - 2.483
     - 0.304
     - 0.155
     - 0.594
     - 0.071
     - 0.760
     - 0.600
   * - ff_hot
     - 1.662
     - 0.126
     - 0.128
     - 0.469
     - 0.055
     - 0.483
     - 0.401

7 Edge pattern
==============

The ``edgepattern`` testbench runs ``aer_edge16`` alone in the row role with
every line loaded as in ``reqack``. Each line has a requester at its far end,
the pixel's row pull-down driven by a bench event. The event rises at a time
that the control script writes into the line's ``at`` source, and the line
reset clears it about 0.5 ns later, as the pixel's event node is cleared.
The receiver raises ``bus_ack`` about 0.2 ns after ``req`` (the address
set-up, an RC) and lowers it as ``req`` falls, unless the script holds it
off or holds it high. The control script plays the cases below, each timed
from what it sees, and logs its own actions in ``edgepattern.log``. The
waveforms of every line end, grant, latch output, ``req``, ``bus_ack``,
``rst_n`` and address bit go to three raw files, and
``benches/edgepattern.py`` judges them.

The cases are listed in the table below. Levels are counted from the
leaves, so level 1 pairs neighbouring lines and level 4 is the root. Every
line of the edge is requested at least once.

.. list-table::
   :header-rows: 1

   * - Case
     - Lines
     - What happens
   * - ``reset_meet``
     - 0, 1, 2, 4, 8
     - Raised together while ``rst_n`` is low, so they meet at every level;
       each is read once after ``rst_n`` rises and none before.
   * - ``chain_1``
     - 10, 11, waiting 8
     - Line 11 reaches level 1 while 10 is acknowledged, then 10 while 11
       is, with 8 waiting at level 2; the receiver lowers ``bus_ack`` 20 ns
       late on the first read and 11 requests during that hold.
   * - ``chain_2``
     - 8, 11, waiting 12
     - the same at level 2, with 12 waiting at level 3
   * - ``chain_3``
     - 12, 9, waiting 5
     - the same at level 3, with 5 waiting at the root
   * - ``chain_4``
     - 5, 13
     - the same at the root
   * - ``sweep``
     - 6, 7, 14, 15
     - The sibling of the acknowledged line is requested at six offsets from
       -0.5 to 0 ns from the predicted fall of its acknowledge, while a line
       of the other half waits; the winner starts the next point.
   * - ``withdrawn``
     - 3
     - The requester lets go 1 ns after ``req`` rises and the receiver
       answers 5 ns after it, so the edge must hold the address and read it
       once.

The prediction of the sweep is the time from ``bus_ack`` falling to the
acknowledge falling at the read before, so the offsets follow the corner.
The sibling reaches its leaf arbiter while the tree is handing over, which
is the case of the second review's stale grant (finding 12). A greedy tree
serves the sibling first for early offsets and the waiting line first for
late ones.

``pattern_ok`` is 1 only when every check below passes. Each wait of the
deck has a limit in simulated time (400 ns a case, 600 ns for the sweep); a
wait past it logs a timeout naming its case and ends the log, and the script
then prints ``pattern_ok = 0`` with that case named. A missing raw file or an
unreadable log fails the run.

- Each line is acknowledged exactly once for each request, after it.
- At each ``bus_ack`` rise exactly one line acknowledge is high and the
  address is that line's, and every acknowledge holds exactly one read.
- No acknowledge rises before ``rst_n`` or while ``bus_ack`` is high.
- No two line acknowledges are high together at the far ends of the lines.
- No two grants of one arbiter, and no two latch outputs ahead of its filter,
  are high together. Grants are judged at half the supply and latch outputs
  at three quarters of it, because both latch outputs sit near mid-rail while
  the latch resolves. The grant and latch nets are probed as
  ``xdut.g0`` .. ``xdut.g15``, ``xdut.xtree.gr<level>_<index>``,
  ``xdut.xtree.xa<level>_<index>.l0`` and ``.l1``, ``xdut.rel_go``,
  ``xdut.xctl.mgo`` and ``xdut.xctl.xmutex.l0`` and ``.l1``.
- The acknowledges of each chain rise in the greedy order (chain_1: 11, 10,
  8; chain_2: 11, 8, 12; chain_3: 9, 12, 5; chain_4: 13, 5).
- The sweep shows both outcomes, so it crossed the hand-over.
- Every case starts and ends.

The script also compares one hand-over, from the first fall of the
acknowledge of line 5 to the first rise of that of line 13, with the deck's
own ``meas`` of it, and fails when they differ by more than 20 ps.

8 Rows on the schematic
=======================

Both rows of the edge hold on the schematic of ``aer_edge16`` and stay in
``signoff/pending`` on the extracted edge, whose layout is the next step.
The figures below and those of section 6 come from ``signoff run
signoff/octopus.toml --only spec`` on the tree of commit 463c653, and the
sign-off run and the ``make edge`` runs before it gave the same values. The first table gives the edge pattern's margins, each the shortest
time from one acknowledge falling to another rising at the far ends of the
lines, or from one output of an arbiter falling to the other rising.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
   * - ``pattern_ok``
     - 1
     - 1
     - 1
   * - ``ack_gap_ns``, whole pattern
     - 1.074
     - 1.386
     - 0.880
   * - ``gap_reset_meet_ns``
     - 1.074
     - 1.386
     - 0.880
   * - ``gap_chain_1_ns``
     - 1.145
     - 1.458
     - 0.947
   * - ``gap_chain_2_ns``
     - 1.391
     - 1.776
     - 1.157
   * - ``gap_chain_3_ns``
     - 1.761
     - 2.229
     - 1.452
   * - ``gap_chain_4_ns``
     - 2.142
     - 2.714
     - 1.766
   * - ``gap_sweep_ns``
     - 1.133
     - 1.451
     - 0.933
   * - ``grant_gap_ns``, any arbiter
     - 0.051
     - 0.069
     - 0.048
   * - ``latch_gap_ns``, any arbiter
     - 0.110
     - 0.138
     - 0.094
   * - ``sweep_sibling_ns``, latest offset won by the sibling
     - -0.4
     - -0.4
     - -0.4
   * - ``sweep_other_ns``, earliest offset won by the waiting line
     - -0.3
     - -0.3
     - -0.3

Every run read 26 addresses. The withdrawn case has a single acknowledge
and so no gap. The grant gap is the greedy hand-over inside one arbiter:
the old grant falls as its filter output rises, and the new one rises one
gate later. ``req_ack`` is given in section 6.

9 Crossings
===========

``make edge`` runs both benches at the six crossings of the plan as well,
on the schematic and outside CI. Its runs on the benches and schematics of
commit fff0213 gave the figures below, and every run read its 26 addresses.
The edge holds no passive device of the kit, so the crossings with low and
high passives give the same figures as ss_cold and ff_hot. At sf_cold the
sweep hands over later, with the sibling served first up to -0.2 ns and the
waiting line from -0.1 ns; at every other point the change is between -0.4
and -0.3 ns.

.. list-table::
   :header-rows: 1

   * - Point
     - ``delay_ns``
     - ``pattern_ok``
     - ``ack_gap_ns``
     - ``grant_gap_ns``
     - ``latch_gap_ns``
   * - sf_cold
     - 2.145
     - 1
     - 1.191
     - 0.055
     - 0.132
   * - sf_hot
     - 1.975
     - 1
     - 1.050
     - 0.041
     - 0.113
   * - fs_cold
     - 2.018
     - 1
     - 1.103
     - 0.061
     - 0.108
   * - fs_hot
     - 1.995
     - 1
     - 1.112
     - 0.042
     - 0.108
   * - ss_cold_low
     - 2.483
     - 1
     - 1.386
     - 0.069
     - 0.138
   * - ff_hot_high
     - 1.662
     - 1
     - 0.880
     - 0.048
     - 0.094

10 Simulation
=============

The edge pattern is simulated with ``trtol=1`` and no step limit beyond the
1 ns of its ``tran``, because a step limit small enough for the fastest
edges more than triples the run time. Its accuracy was compared once at tt,
outside sign-off, with runs of the same deck at a 50 ps and a 10 ps step
limit. All three read the same 26 addresses in the same order. Against the
10 ps run the margins of section 8 agree within 20 ps (``ack_gap_ns``
1.074 against 1.067, ``grant_gap_ns`` 0.051 against 0.050, ``latch_gap_ns``
0.110 against 0.109), every gap between two acknowledges within 30 ps and
every acknowledge's length within 0.16 ns. The absolute times drift further
over the 300 ns of the pattern, by up to 0.41 ns at the last read, mostly in
the slow rise of a released line through its pull-up. The plan asks for
every line edge within 0.1 ns in its strict comparison of the tile's
handshake bench; the edge pattern does not meet that in absolute time, only
in the gaps that its checks use.

A run of the edge pattern takes 26 reads of about 1,400 Newton iterations
each at about 13 ms an iteration, for 1,938 transistors of the edge and the
bench elements. In the sign-off run at commit 463c653, on one thread each
and three runs at a time, it took 493 s at tt, 550 s at ss_cold and 460 s at
ff_hot, and ``reqack`` 25 to 27 s. ``doc/budget.rst`` gives the CI share.

11 Open items
=============

The following stay open after this step.

- The layouts of the arbiter, sender, control, tree, encoder and both
  edges, with the grant and latch nets labelled in each edge's top cell,
  and the rows on the extracted edge.
- The fault ``latch_open``, which cuts a latch wire in the layout.
- The release of a row before any read, which an edge with ``row_req`` low
  does (third review, finding 17), is in no bench yet; the edge pattern runs
  the edge alone with ``row_req`` high. It belongs to the races bench of
  the tile.
- The row and column edges working together, with the mutex, ``col_go`` and
  ``col_tree`` links, are first exercised by the tile's handshake bench.
