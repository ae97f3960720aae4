=============
Design review
=============

This table holds every finding raised against the plan of the octopus pixel,
tile and AER edge, with the fix taken into the plan and the part, bench or
sign-off run that covers it. The first delivery contains the skeleton, the
layout primitives, the comparator ``octopus_comparator`` and the bias master
``octopus_bias``, with the ``offset`` and ``gain`` benches, the own guard-ring
check and the faults ``narrow_input_device`` and ``guard_ring_removed``. The
pixel ``octopus_pixel`` has since been added and laid out, and the AER edge
``aer_edge16`` (with ``aer_edge4``) has been added and laid out. A
finding against a part that is not built yet names the test that will cover
it, and its entry is updated when the part lands.


1 Findings of the first review
==============================

The first design review, findings 1 to 11, is summarised in the table below.
Severity is given as in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 8 26 26

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Global reset turns the reset switch off
     - The reset PMOS was driven from an OR of spike and ``grst``, so holding
       ``grst`` high turned the switch off and let 100 pA discharge ``pd``
       past ``vbot`` in about 186 us, and ``grst`` never reached the event
       node.
     - serious
     - The active-high spike and ``grst`` drive the reset PMOS gate through
       one NOR, and ``grst`` clears the event through its own NMOS.
     - The pixel case ``benches/grst.sp``, which holds ``grst`` high with
       1 nA injected for 200 us, judged by ``make check-cases`` at every
       corner on the schematic (``pd`` at most 10 mV below ``vdd``). The
       datasheet *Octopus pixel* gives the figures.
   * - 2
     - Greedy hand-over resets the next line while ``bus_ack`` is high
     - In a full-row burst the leaf arbiter handed the grant to column 1
       about 1 ns after pixel (0,0) cleared, so ``rst_col[1]`` rose while
       ``rst_row[0]`` was still high and cleared pixel (0,1) unread.
     - serious
     - A sender latches a grant only while ``bus_ack`` is low, holds it until
       its line is idle and ``bus_ack`` is low, and resets its line from a
       C-element of its grant and a ``bus_ack`` that rose after it.
     - ``aer_sender`` sets its latch only while ``bus_ack`` is low and takes
       its line reset from the C-element of the latch and ``bus_ack``. Row
       ``edge_pattern``, met on the extracted edge at every corner: its receiver
       answers at once, and in case ``chain_1`` it lowers ``bus_ack`` 20 ns
       late while line 11 requests in the same leaf. The judge fails any
       acknowledge that rises while ``bus_ack`` is high and any request not
       read exactly once. The handshake rows of the tile are not built yet.
   * - 3
     - Narrow-device fault escapes the offset rows
     - Halving one input device shifts the mean offset by about 22 mV at
       27 °C but raises sigma only from about 3.7 mV to 4.3 mV, so the sigma
       row never fails and the band row fails only while 3 sigma stays above
       about 8 mV.
     - serious
     - A binding row ``offset_systematic`` holds the offset without mismatch
       within ±10 mV at every corner, and the fault names that row.
     - Row ``offset_systematic`` at every corner on the extracted netlist,
       and the fault ``narrow_input_device``. In ``signoff run
       signoff/octopus.toml`` at commit 5134d22, on the sizes of the sizing
       study, the fault gave -22.2 mV to -31.7 mV over the three corners and
       was caught, against -0.37 mV to -0.40 mV without it.
   * - 4
     - Tile bench exercises 3 of the 15 arbiters of the 16-row edge
     - With the tile on rows 0 to 3 of ``aer_edge16``, only three arbiters
       ever saw two requests, and the top two levels and the root were never
       contended.
     - moderate
     - The tile is read through ``aer_edge4`` on both sides, and
       ``aer_edge16`` gets its own row ``edge_pattern`` with 16 bench
       requesters contending at every level.
     - Row ``edge_pattern`` drives all 16 inputs of ``aer_edge16``, with
       requests that meet at every level (case ``reset_meet``) and arrivals
       onto an acknowledged input in both orders at every level (cases
       ``chain_1`` to ``chain_4``). It is met on the extracted edge at every
       corner. ``aer_edge4`` is drawn and extracted, and the handshake bench
       that reads the tile through it is not built yet.
   * - 5
     - Verilog comparison has no transistor-level log at unit-test time
     - ``make test`` ran the unit tests before ``signoff run``, so the
       comparison with the handshake address log found no log in a fresh
       checkout.
     - moderate
     - The unit test compares the Icarus sequence with the expected one, and
       a make step after sign-off compares it with the handshake log and
       fails when the log is missing.
     - Not built yet (Verilog models). Will be covered by the Icarus unit
       test against the expected sequence of the write pattern and by the
       make step after ``signoff run`` that compares with the handshake log
       at tt.
   * - 6
     - Spike outlasts a read, so the event is set again
     - The comparator needs about 50 ns to recover while a fast read clears
       the pixel about 10 ns after the spike, so the set that is still active
       either stores the event again or leaves the node near mid-rail.
     - serious
     - The event is set on the leading edge of the spike and re-arms only
       after the spike has ended, so a clear always wins.
     - The set is ended by an arm latch that falls once the event is stored
       and rises only when the spike has ended, so the set window is not a
       fixed delay. The pixel case ``benches/clear.sp`` reads the event with
       a receiver that answers in 0.1 ns, so the clear comes about 2 ns into
       the spike, and ``make check-cases`` requires one read and a cleared
       node until 400 ns after the spike at every corner on the schematic.
       A first drawing with a 5 ns leading-edge pulse failed this case (two
       reads at tt) and was replaced. The pixel case ``benches/window.sp``
       raises ``win`` about 1 ns into a spike and requires the event stored
       after that edge, and none stored by a spike with ``win`` low. The
       write pattern cases with a zero-delay receiver at ff_hot and a ``win``
       edge 1 ns into a spike (rows ``handshake`` and ``handshake_corners``)
       are not built yet.
   * - 7
     - Latch fault stops ngspice or leaves a working arbiter
     - The cut latch input has no DC path in the sky130 models, so the
       operating point is singular, and with a shunt the cell becomes a
       fixed-priority arbiter that the planned pattern passes.
     - serious
     - Every simulation sets ``rshunt = 1e15``, and the patterns add at every
       level a request that arrives while the other input is acknowledged,
       in both orders.
     - The option ``rshunt = 1e15`` is set for every simulation in the
       sign-off configuration. Cases ``chain_1`` to ``chain_4`` of row
       ``edge_pattern`` bring a request onto an acknowledged input in both
       orders at every level, and the judge requires the two grants and the
       two latch outputs ahead of the filter of every arbiter never to be
       high together. The fault ``latch_open`` cuts a cross-coupling wire of
       the arbiter latch in the layout and fails row ``edge_pattern`` at
       every corner (datasheet *AER edge*, section 10).
   * - 8
     - Handshake runtime exceeds the CI budget
     - The planned handshake netlist of about 1,650 devices needs 20 s to
       200 s per run, up to 24,000 core-seconds for the row and the fault,
       against 60 minutes of CI on 2 cores.
     - serious
     - The tile bench uses ``aer_edge4`` on both sides and fast-firing pixels,
       the latch fault runs the three-run corner row, and the budget is kept
       as measured seconds times runs with 30 % spare and a ``minutes`` limit
       on every bench.
     - The CI budget table holds measured seconds per run for the benches
       built so far (``offset`` and ``gain``). The handshake bench is not
       built yet.
   * - 9
     - Event node has no rest state
     - After power-up or a clear the dynamic event node drifts to the rail of
       the larger leakage, so at ff_hot every pixel could request at reset
       release with addresses that no spike made.
     - serious
     - ``grst`` clears the node and its clear side outleaks its set side (or
       a weak keeper holds it) at ff_hot, while the pattern starts with
       ``grst`` high, sets no ``.ic`` and fails on any address before the
       first spike.
     - The event node has a keeper that holds "no event" only, and its clear
       side outleaks its hvt set device. ``make check-rest`` solves the node
       in DC from both starting states at tt, ss, ff, sf and fs at 85 °C and
       requires "no event". The write pattern, which starts with ``grst``
       high, puts no ``.ic`` on the event nodes and fails on any address
       before the first spike (rows ``handshake`` and ``handshake_corners``),
       is not built yet.
   * - 10
     - Request-to-acknowledge path at ss_cold has no margin
     - Scaled thesis timing with the request taken through each latch and
       filter gave about 8 ns at ss_cold, and the bench left out the 80 fF
       load of the acknowledge line.
     - serious
     - The request climbs through one OR gate per level, the filter sits on
       the grant path only, the acknowledge driver is sized for the array
       line, and the bench loads all three lines from the extracted row.
     - Row ``req_ack`` loads the request, acknowledge and reset lines with a
       16-pixel ladder from the extracted pixel (``make check-lines``). On
       the extracted edge it gives 4.973, 6.231 and 4.115 ns at tt, ss_cold
       and ff_hot against 8 ns. The stage table of the datasheet *AER edge*
       (section 7) gives 6.231 ns at ss_cold against the 5.4 ns budget, and
       2.437 ns on the schematic.
   * - 11
     - Integration capacitance three times the plan
     - The input device in strong inversion and the photodiode junction bring
       C_int to about 90 fF instead of 30 fF, so rates and bench times
       derived from 30 fF were off by a factor of three.
     - moderate
     - C_int is budgeted part by part with the photodiode area fixed first,
       and the spike bench stops at its third spike instead of at a derived
       time.
     - The spike bench stops at its third spike (rows ``spike_spread`` and
       ``linearity``, on the extracted netlist). C_int is computed part by
       part by ``python -m kapode.sizing.cint`` from the extracted photodiode,
       MIM, reset switch and wiring of ``pd``, and compared with the rate of
       the spike bench in the datasheet *Octopus pixel*. The dark rate at
       each corner is given there by ``make character``.


2 Cases of the second review
============================

The five cases of the second review were found by reading the plan and the
specification. No simulation of them has been run, because the parts they
concern do not exist yet. Each case is listed in the table below with the
design rule it adds to the part.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 32 18

   * - No.
     - Title
     - Case
     - Rule
     - Status
   * - 1
     - Stale grant latched during a tree hand-over
     - When row 0 is released and the root turns to row 8, the old grant
       still reaches the leaf of rows 0 and 1 for about 1.6 ns, so a new
       request from row 1 is granted and latched beside row 8. Both
       acknowledges stay high, the encoder gives 9 and one reset clears
       pixels in both rows (the plan, section 6.1).
     - After the upward request of an arbiter falls, it is held low and the
       child grants are blocked until the parent's grant has fallen. A sender
       requests again only after its grant is low. The edge pattern bench
       contains this case with swept timing.
     - ``aer_arbiter2`` holds its upward request low and its grants off
       until the parent grant has fallen, and ``aer_sender`` holds its leaf
       request the same way. Case ``sweep`` of row ``edge_pattern`` requests
       the sibling of the acknowledged line at eight offsets across the
       greedy hand-over while a line of the other half waits. Met on the
       extracted edge at every corner, the sibling was served first up to
       0 ns and the waiting line from 0.2 ns at tt and ss_cold.
   * - 2
     - Late event read with the next row's address
     - A pixel of row 0 stores an event just as its row is released and pulls
       its column low while ``ack_row[0]`` is still high for about 1 ns.
       The column sender latches while row 1 is granted, so the receiver
       reads (1,2) for an event of pixel (0,2) (the plan, section 6.2, steps
       3, 4 and 9).
     - The row edge has a column-busy input and acknowledges a new row only
       when every column line and grant is idle. On release ``row_req``
       falls before ``ack_row``. The handshake bench sweeps the arrival of an
       event against the row release.
     - The mutex and the latch enable of ``aer_control`` (``col_tree_in``)
       are built and drawn. The handshake bench of the tile, which
       sweeps the case, is not built yet (pending row
       ``octopus:spec:handshake*``).
   * - 3
     - Mismatch separates the spikes of the contention cases
     - A 10 mV offset sigma moves a spike by about 16 ns at 0.6 V/us, so the
       intended contention rarely happens in the 60-sample row and a ``win``
       edge at a fixed time misses its spike. ``pattern_ok`` checks only
       addresses and acknowledges, so a run without contention still passes
       (the plan, sections 3 and 7).
     - The ``win`` edge and the contention cases are timed from observed
       spikes and acknowledges, and the receiver stalls until the wanted
       requests are present. ``pattern_ok`` is 0 when the log lacks any
       listed case.
     - not built yet; rule recorded here and in the reason of pending row
       ``octopus:spec:handshake*``
   * - 4
     - Leakage sets the event node without a bench seeing it
     - An event node set by a PMOS and cleared by an NMOS, sized for ff_hot,
       can drift to an event at sf and 85 °C. A net 10 pA on 10 fF moves it
       0.8 V in 0.8 ms, about 1 kHz of false events, which neither the
       100 us dark bench nor the write pattern lasts long enough to see (the
       plan, sections 2, 4.3 and 7).
     - The rest state of the event node must hold at every process crossing
       at 85 °C. An own pixel check (dark, ``win`` high, ``grst`` low)
       requires the DC solution of the event node to be no event from both
       starting states.
     - ``make check-rest``, on the schematic and on the extracted netlists:
       the event node solved in DC with ``win`` high, ``grst`` low and ``pd``
       pinned at ``vdd``, from both starting states, at tt, ss, ff, sf and fs
       at 85 °C. Its tests hold a planted sizes table that rests at "event"
       and fails. ``make character`` gives the event aging time at each
       corner on the extracted netlist.
   * - 5
     - Request vanishes before ``bus_ack``
     - With ``row_req`` and ``col_req`` high and the receiver not yet
       answering, ``grst`` or event aging idles both lines while ``bus_ack``
       is low. Releasing then changes the addresses under the receiver, and
       waiting for a ``bus_ack`` pulse that never comes locks out every other
       pixel, with no reset port on the edges to recover (the plan, sections
       4.3, 6.1 and 6.2, steps 5 to 8).
     - Once ``col_req`` is high, both requests are held until ``bus_ack``
       rises, and both grants and addresses until it falls, whatever the
       lines do. The edges get a power-up reset, and the pattern contains a
       ``grst`` case in the middle of a read.
     - A line's share of the chip request holds until its reset shows that
       ``bus_ack`` rose, and with ``row_req`` high a line is released only
       after ``bus_ack`` has risen and fallen. ``rst_n`` clears every latch.
       Case ``withdrawn`` of row ``edge_pattern`` lets line 3 go after
       ``req`` and before ``bus_ack``, and the held address is read once;
       case ``reset_meet`` raises five lines under ``rst_n``. The ``grst``
       case in the middle of a read belongs to the races bench of the tile,
       which is not built yet.


3 Findings of the third review
==============================

The third review, findings 17 to 26, is summarised in the table below.
Findings 17 to 24 concern the AER edges, built on the schematic and since
drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 18 40 38

   * - No.
     - Title
     - Fix
     - Covered by
   * - 17
     - The hold of interlock 4 hangs the bus when a granted row loses its
       only event
     - The hold starts only once both chip requests are high.
     - An edge whose ``row_req`` input is low, as the row edge of a tile,
       releases a line whose pixels go idle before any read. The edge
       pattern runs the edge alone with ``row_req`` high, so this path is
       left to the races bench of the tile, which is not built yet.
   * - 18
     - The row tree hands over while the old ``ack_row`` is still high
     - A sender keeps its leaf request until its own line acknowledge has
       fallen (interlock 2).
     - ``aer_sender`` holds its leaf request while its acknowledge is high.
       Row ``edge_pattern`` requires no two acknowledges high together at
       the far ends of the lines; the shortest gap was 0.880 ns at ff_hot.
   * - 19
     - A column request left from the released row is latched under the
       next row's address
     - A new row latches only while the column tree's request is low.
     - A latch is set only while ``col_tree_in`` is low (``en`` of
       ``aer_control``). The tile and row ``handshake`` are not built yet.
   * - 20
     - The hold of interlock 4 can hide the cut arbiter latch
     - ``pattern_ok`` is 0 when two grants of one arbiter are high together
       or a hand-over is out of greedy order.
     - The judge of row ``edge_pattern`` checks both, met on the extracted
       edge. The fault ``latch_open`` cuts the latch and is caught by the
       timeout of case ``chain_1`` after a double acknowledge.
   * - 21
     - Steps 8 and 9 of the sequence contradicted the interlocks
     - The sequence was rewritten from the interlocks.
     - The datasheet *AER edge*, sections 2 to 4, gives the logic from the
       interlocks.
   * - 22
     - The cell table and the delay budget predated the gating
     - The arbiter row names the gated request, and the budget is 5.4 ns at
       ss_cold.
     - ``aer_arbiter2`` gates its upward request. The stage table of the
       datasheet *AER edge* gives 6.231 ns at ss_cold on the extracted edge
       and 2.437 ns on the schematic (row ``req_ack``).
   * - 23
     - An arbiter used alone as the mutex never grants again
     - Its parent grant is tied to its own request.
     - The mutex of ``aer_control`` has its parent grant tied to its own
       request, and every release of row ``edge_pattern`` passes through it.
   * - 24
     - The ports between the two edges were not listed
     - The linking ports and their tie-offs are listed in the plan.
     - The datasheet *AER edge*, section 5, lists every port and the
       connection of each linking port in both roles and alone.
   * - 25
     - Without ``pd`` pinned, the rest check judges the self-reset loop
     - The rest check pins ``pd`` at ``vdd``.
     - ``make check-rest`` pins ``pd`` with a source in every run.
   * - 26
     - The comparator area budget was below the first drawing
     - The budget is about 500 um² at 26 x 19 um.
     - The comparator drawn on the sizes of the sizing study measures
       20.7 x 19.3 um (400.8 um², sign-off figure
       ``octopus_comparator.area_um2``), and its three offset rows and both
       faults hold on that drawing (``signoff run signoff/octopus.toml`` at commit
       d987a91).


4 Findings of the review of the pixel's landing
===============================================

The review of the pixel's landing, findings 27 to 30, is summarised in the
table below. Finding 28 concerns the handshake rows of the tile, which is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 18 40 38

   * - No.
     - Title
     - Fix
     - Covered by
   * - 27
     - The pixel's case benches end before the spike at a crossing
     - Every bench ends on the events that it waits for, with margin at the
       nine points, the case check names every case without a figure, and
       the case and rest checks run at the crossings outside CI.
     - ``clear.sp``, ``read.sp`` and ``window.sp`` stop on their spikes and
       line releases and run 1 us on, within a cap of 30 us. ``make
       character`` at commit 03b54a6 met all 36 cases and all 18 rest runs
       at the three corners and six crossings, the latest case run ending at
       11.4 us (fs and 85 °C). The unit tests of ``kapode.checks.cases`` feed
       it a run whose spike came after the cap, a garbled figure and a
       missing case, and each fails with its name while the other cases are
       still judged.
   * - 28
     - The 60-sample handshake row does not fit the CI budget
     - The budget counts 8 cores against the 60 minutes of the
       specification (finding 41), with a handshake run of 80 core-seconds
       (finding 48).
     - Not covered yet. The tile and its handshake bench are not built, and
       the rows stay in ``signoff/pending``.
   * - 29
     - ``make test`` from the README fails on a fresh machine
     - The Makefile makes the environment as a prerequisite of every target
       that runs Python.
     - Every target that runs Python depends on ``.venv/.installed``, which
       runs ``python3 -m venv .venv`` and ``pip install -e ".[test]"``.
       ``tests/test_makefile.py`` checks on a dry run of each such target
       that the environment is made before the first Python command.
       ``.ci/run`` installs only system packages.
   * - 30
     - The pending list omitted parts of the release
     - The locked list holds ``tile:layout``, ``tile:races``,
       ``views:verilog``, ``views:datasheet`` and ``stretch:linearity``.
     - Each is a row of ``signoff/pending`` with its own reason, and the
       linearity row gives its best figure at ff_hot (0.550) and its cause.
       ``signoff lock`` passes. ``tile:layout`` left the list once the tile
       and the array were drawn and signed off (``doc/tile.rst``).


5 Findings of the reviews of the AER edge's landing and of the revised budget
===============================================================================

Findings 41 to 50 are summarised in the table below. Findings 31 to 40, of
the review of the revised plan, concern the tile's benches, which are not
built yet, and are not entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 18 40 38

   * - No.
     - Title
     - Fix
     - Covered by
   * - 41
     - CI had been allowed 90 minutes against the specification's 60
     - The budget counts 8 cores with 30 % spare (46 minutes measured on a
       clean clone); the 2-core time is given as a figure.
     - ``doc/budget.rst`` is rewritten against 60 minutes on 8 cores. The
       clean-clone run of commit e7fb2cb took 1166 s (19 min 26 s) on this 8-core machine;
       its 2-core figure, worked out from rounds, is about 56 minutes.
   * - 42
     - The edge pattern's cost was put on its step limit
     - A convergence ladder at three corners chooses the step control; the
       bench's sources are no faster than the circuit's; only judged vectors
       are saved; a run holds at most 2 GB.
     - ``make ladder`` (``kapode/ladder.py``) ran eight rungs and the
       reference on both parts of the pattern at tt, ss_cold and ff_hot
       (``doc/ladder.rst``, included in ``doc/aer.rst`` section 12). Every
       rung at ``trtol=1`` matched the reference; ``trtol=3`` and ``7`` moved
       ``addr_setup_ns`` by up to 51 ps and ``latch_gap_ns`` by up to 30 ps
       and were refused. The decks use the cheapest accepted rung,
       ``trtol=1`` with a 0.4 ns limit. Every bench source rises over about
       50 ps, every written time lies 0.1 ns ahead, and the decks save 120
       vectors. A run held 1.93 to 2.03 GB (1.94 GB or less at the chosen
       rung). The target of 250 core-seconds a run at ss_cold is not met:
       406 for part 1 and 657 for part 2 at ss_cold in the ladder.
   * - 43
     - The slowest run sets the length of each check
     - The budget counts rounds at the ss_cold time, and the sizing check
       runs beside the sign-off.
     - ``make test`` runs ``make check-size`` under ``nice -n 19`` beside
       ``signoff run``; ``doc/budget.rst`` gives rounds at the ss_cold times
       and both totals.
   * - 44
     - The delay row was signed off without wire and poly resistance
     - Compact senders and tree, and the delay row on ``aer_edge16_rc``.
     - The sender is one strip in the logic band of its pitch, its rows
       13.6 um apart, so no gate runs on poly across the cell; the tree is
       one column whose levels face alternate channels, so each request and
       grant runs on one trunk between child and parent; the control is
       drawn in two parts. ``aer_edge16`` went from 257.52 to 145.19 um wide
       (125,822 to 66,099 um²). The arbiter's grant and request devices were
       made stronger and the sender's encoder select has its own inverter
       (``doc/aer.rst``, section 6). The project's row ``req_ack_rc``
       holds ``reqack_rc.delay_ns`` on ``aer_edge16_rc``, extracted with
       resistance: 4.546, 5.679 and 3.795 ns at tt, ss_cold and ff_hot, and
       ``req_ack`` with capacitance only 3.704, 4.672 and 3.068 ns
       (``signoff sim`` at commit 989ffac, ``doc/aer.rst`` section 7).
       The locked limits have since moved ``req_ack`` onto
       ``reqack_rc.delay_ns`` on ``aer_edge16_rc``, and ``req_ack_rc``,
       which then repeated it, was dropped. After the cut of the instance
       count (finding 53) the row reads 4.860, 6.059 and 4.037 ns.
   * - 45
     - The address set-up to the chip request was never measured
     - Every read's set-up from the last address bit to ``req`` is printed,
       and the rows ``addr_setup`` hold it at 0.2 ns or more.
     - ``benches/edgepattern.py`` prints ``addr_setup_ns`` for each part,
       fails a read whose bits are not within 10 % of their rails, and
       checks its first set-up against the deck's own ``meas``. The
       project's rows ``addr_setup`` and ``addr_setup_sweep`` are met at
       every corner on the extracted edge (least 0.546 ns in part 1 and 0.567 ns in part 2, both at ff_hot). On the schematic at
       ff_hot the set-up was 0.091 ns (part 1), so the margin on the layout
       comes from the request's longer path, not from gate count alone.
   * - 46
     - Resistance on the whole 16-row edge would sink the pattern benches
     - The delay row moves to ``aer_edge16_rc``; the pattern stays on
       capacitance.
     - ``aer_edge16_rc`` places the drawing of ``aer_edge16`` alone and is
       extracted with ``parasitics = "rc"``; the pattern benches and the
       latch fault stay on ``aer_edge16`` with capacitance only.
       ``make rc`` runs the pattern on the RC netlist at ss_cold outside CI
       (``doc/aer.rst``, section 7).
   * - 47
     - The cheaper step control failed the plan's own ladder
     - The sweep returns to idle before each point, long patterns are split
       into parts, and the budget uses the control that the ladder accepts.
     - ``benches/edgesweep.sp`` starts every sweep point from idle, so a
       point is judged on its own. The pattern is split into two benches
       (the specification's row takes no ``at`` list), whose six runs share
       one round of the spec check. The budget uses ``trtol=1`` with a
       0.4 ns limit.
   * - 48
     - The handshake run cannot meet 100 core-seconds as planned
     - Start pixels near ``vbot``; target 80 core-seconds on mismatch
       samples before the row is switched on.
     - Not covered yet: the tile and its handshake bench are not built.
   * - 49
     - A stalled run outlasts a limit set from good runs
     - Each case's time-out from the event that it waits for; one stalled
       run timed at ss_cold; ``minutes`` from the slower of good and
       stalled.
     - Each wait of both pattern decks has its own time-out, 1.5 times the
       longest span of that wait at the nine points, rounded up to 10 ns
       (``make edge`` prints the spans and the time-outs). A stalled run of part 1 at
       ss_cold now ends at its ``chain_1`` time-out, 354.7 ns into the
       pattern (564.7 ns before), and took 252 to 257 s in a round of seven
       runs, against 423 to 436 s for good runs of part 1. The ``minutes``
       limits, 19 for part 1 and 28 for part 2, are 2.5 times the slower of
       the good and the stalled run at ss_cold. In the clean-clone run the
       three faulted runs took 181 to 232 s and the faults check 386 s.
   * - 50
     - The spare is spent by spread and load
     - Seconds per run as the slowest of three with eight in parallel; the
       spec check at 1.4 times its core-seconds over 8 cores; the sizing
       check under ``nice -n 19``; the 2-core figure from rounds.
     - ``doc/budget.rst`` gives the edge pattern's seconds per run as the
       slowest of three runs at ss_cold with eight runs in parallel, counts
       the spec check as in the plan, and works out the 2-core figure from
       rounds. ``make check-size`` runs under ``nice -n 19``.


6 Findings of the review of the handshake bench's cost
======================================================

Findings 51 to 57 are summarised in the table below, each with the case
that failed, its severity, the fix and what covers it now. The handshake
bench is ``benches/handshake.sp`` (``doc/tile.rst``, section 6), configured
as ``handshake_corners``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - A burst pixel's ``pd`` held below ``vbot`` leaves ``armed`` to the
       operating point, which solved it low at ss_cold and ff_hot, so the
       ``win`` edge set no event and the burst would time out.
     - serious
     - The burst pixel's ``.ic`` also holds ``armed`` at ``vdd``, the
       pixel labels ``armed`` in its top cell, and the judge checks
       ``spike``, ``armed`` and ``event`` of each burst pixel at the ``win``
       edge.
     - The judge's ``opening`` check, with its tests (a burst pixel not
       armed at the edge gives 0), and the unit test of ``doc/tile.rst``,
       section 4, that finds ``armed`` in the extracted tile. In the
       sign-off runs the four burst events rise within 2 ns of the edge at
       every corner.
   * - 52
     - The cut arbiter fails only when its other input is acknowledged and
       its own request comes later, which a burst and spike order do not
       give.
     - serious
     - Three reads are held across the comparator's lag until late
       requests are present, on both inputs of every level of both trees,
       with the step cap lifted in those stalls and restored on the
       waiting pixel's comparator output.
     - The judge's ``held`` check (nine cases, ``CASES`` of
       ``benches/handshake.py``) and the fault ``latch_open``, now aimed at
       ``spec:handshake_corners`` (``doc/tile.rst``, section 7).
   * - 53
     - The reads alone cost about four times the run target of 100
       core-seconds.
     - serious
     - The floor is stated and the cost is worked down in order.
     - The corner row's runs are measured (``doc/budget.rst``, section 2).
       A run costs four to six times the target, so the 60-sample row stays
       pending for the next part, which works the cost down.
   * - 54
     - A burst pixel given photocurrent spikes again inside the run and is
       read twice.
     - moderate
     - Burst pixels get no bench photocurrent after the operating point.
     - The deck has no current source on a burst pixel (a unit test of the
       written deck), and the judge's ``reads`` check fails any pixel read
       twice.
   * - 55
     - The budget table had gone stale.
     - moderate
     - The table is recomputed from measured runs and the floor, with the
       2-core total beside it.
     - ``doc/budget.rst`` gives the clean-clone run with the corner row and
       its 2-core figure worked out from rounds.
   * - 56
     - An unread aging event drew the event buffer's through current, 1237 nA
       at ff_hot.
     - serious
     - Outside the spike the first buffer stage sinks only through XMBT,
       biased from ``vbn``.
     - Row ``dark_current`` over a dark cycle holding the aging.
   * - 57
     - ``grst`` released after a fast supply ramp, before ``vbn`` settled,
       let the unbiased comparators fire, storing false events.
     - moderate
     - The port tables say to hold ``grst`` until ``vbn`` settles.
     - Documents only; no bench.
