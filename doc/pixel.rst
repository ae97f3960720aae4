=============
Octopus pixel
=============

``octopus_pixel`` is the integrate-and-fire pixel of the octopus imager. The
photocurrent discharges the integration node ``pd`` from the supply towards
the threshold ``vbot``. When ``pd`` reaches ``vbot`` the pixel fires a spike,
which resets ``pd`` to the supply and is stored as an event for the AER edge,
so the spike rate follows the photocurrent.

1 Design
========

The photodiode XD1 is an n+ to p-well junction
(``sky130_fd_pr__diode_pw2nd_05v5``) with its cathode on ``pd``. The MIM
capacitor XC1 (``sky130_fd_pr__cap_mim_m3_1``) is placed from ``pd`` to
``vss`` and adds a bias-independent share to the junction capacitance. ``pd``
also drives the gate of M2, the non-inverting input of the comparator
``octopus_comparator`` (described in the datasheet *Pixel comparator*),
whose inverting input is ``vbot``. The comparator takes its bias ``vbn`` from
the bias master ``octopus_bias`` outside the pixel.

The comparator output ``out`` falls slowly as ``pd`` passes below ``vbot``.
An inverting Schmitt trigger turns that edge into a fast one with hysteresis,
and two inverters buffer it into ``spike``. A NOR gate of ``spike`` and the
global reset ``grst`` drives ``rst_n``, the gate of the hvt PMOS reset switch
XMR. While either input is high, XMR pulls ``pd`` up to ``vdd``. The
comparator output then rises and the trigger ends the spike, so the spike
width is set by the loop through XMR, the comparator and the trigger. While
``grst`` is asserted, ``pd`` is held at ``vdd`` and no spike can start.

Each spike sets the dynamic event node ``event`` through the hvt PMOS XMES,
whose gate ``set_n`` is a NAND of ``win``, ``spike`` and ``armed``. The arm
latch holds ``armed`` high while the spike is low. It is cleared through a
series pair gated by ``spike`` and the buffered event ``stored``, so the set
ends as soon as the event is stored, and it is set again only when the spike
has ended. A clear that comes while the spike is still high therefore wins,
and an event is never stored twice by one spike. A spike that starts while
``win`` is low sets nothing, and one that is still high when ``win`` rises
sets the event at that edge.

The event node is buffered by two inverters into ``stored``. The first
(XMBN1, XMBP1) pulls ``event_n`` low through one of two NMOS sinks in
parallel, XMBF while ``spike`` is high and XMBT, whose gate is on ``vbn``,
at all other times. The set inside the spike is therefore fast, while a node
that later sags between the rails draws no more than XMBT passes, about 4 nA
at tt (section 3).

The stored event pulls the open-drain line ``req_row_n`` low, and
``req_col_n`` as well while the row edge holds ``ack_row`` high. The event is
cleared when ``rst_row`` and ``rst_col`` are high together, through two NMOS
in series, or by ``grst`` through its own NMOS.

The pixel has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``vdd``, ``vss``
     - supply and ground
   * - ``vbn``
     - comparator bias, from ``octopus_bias``
   * - ``vbot``
     - threshold reference of the comparator
   * - ``pd``
     - integration node, where the testbenches apply the photocurrent
   * - ``grst``
     - global reset, high holds ``pd`` at ``vdd`` and clears the event.
       After power-up, hold it high until ``vbn`` has settled. Released
       sooner, the unbiased comparator fires and, with ``win`` high, the
       pixel stores a false event.
   * - ``win``
     - window enable, high lets a spike set the event
   * - ``req_row_n``
     - row request, open drain, low while an event is stored
   * - ``ack_row``
     - row acknowledge, high lets the event pull the column request
   * - ``req_col_n``
     - column request, open drain, low while an event is stored and
       ``ack_row`` is high
   * - ``rst_row``, ``rst_col``
     - event clear, both high together

2 Integration capacitance
=========================

The spike period is the time that the photocurrent takes to remove the
charge of ``pd`` between the reset level and the threshold, so the rate is,
with the reset time neglected,

   f = I_ph / (C_int (vdd - vbot))

where C_int is the charge that ``pd`` gives up over that swing divided by the
swing. The junction and the input device are nonlinear, so C_int is their
charge-averaged capacitance and not their capacitance at one bias.

C_int is computed part by part with ``python -m kapode.sizing.cint`` at the
typical corner, from the pixel's extracted netlist (``signoff extract
signoff/octopus.toml octopus_pixel``). Each part is placed alone on a node
that a voltage source ramps from ``vdd`` down to ``vbot``, and its charge is
the integral of the source current over the ramp. A DC sweep of the same
node over the swing gives the part's own current (junction leakage and the
leakage of the off switch), and the charge that this current carries during
the ramp is taken out. The parts are set up as follows:

* Photodiode: XD1 as extracted, with the drawn junction of section 5.
* MIM: XC1 as extracted.
* Comparator input: the whole comparator, with its bias master fed by the
  reference current and ``vbot`` applied, so the charge into its ``pd`` pin
  holds the gate of M2 with its overlaps and the Miller share of the
  first-stage output. The ramp lasts about as long as the swing at the lower
  photocurrent, so the first stage follows ``pd`` as it does in the pixel.
* Reset switch drain: XMR as extracted, with its drain junction on ``pd``,
  alone with its gate at ``vdd``.
* Wiring: the sum of the parasitic capacitors on ``pd`` in the extracted
  netlist.

.. include:: cint.rst

The spike bench (``benches/spike.sp``) drives the pixel with a constant
photocurrent and stops at its third spike, so it assumes no rate. Its rates
on the extracted netlist at tt, from the sign-off spec check of the
clean-clone CI run of commit 45c8dfb, stand in the last column of the table
above. The rate at 1 nA is the printed
linearity times ten times the rate at 100 pA. They lie 0.3 % above and 4.8 %
below the expected rates, inside the 20 % that the budget allows.

3 Handshake and rest state
==========================

The event node carries a MIM of 2 x 2 um (about 9 fF) besides its device
junctions. It has no keeper for the stored state. The keeper XMEK, a long
NMOS gated by ``event_n``, holds "no event" only, so a stored event that is
never read decays through the leakage of the clear side (event aging). Outside
the spike the first buffer stage sinks only the current of XMBT, so it trips
while the node is still high, at 1.21 V at tt, 0.95 V at ss_cold and 1.46 V
at ff_hot (section 7), and XMEK then pulls the node to ``vss`` at once. An
event that ages, or one that a slow ``win`` edge sets only part way, draws
at most that current through the buffer, so the aging costs no supply
current (section 6). The
clear side leaks more than the set side at every process at 85 °C, because
the set device is an hvt PMOS and the keeper, grst and row-column clear
devices are standard NMOS. The own check ``make check-rest`` solves the node
in DC with ``win`` high, ``grst`` low and ``pd`` pinned at ``vdd``, from both
starting states, at tt, ss, ff, sf and fs at 85 °C, on the schematic and on
the extracted netlists of the pixel and the bias master. It requires the node
at or below 0.162 V (10 % of ``vdd``). The table below gives its result on
the tree of commit 45c8dfb. Both starting states
settle at the same voltage in every run.

.. list-table::
   :header-rows: 1

   * - Process (85 °C)
     - Event node, schematic (V)
     - Event node, extracted (V)
   * - tt
     - 2.11e-9
     - 3.62e-8
   * - ss
     - 2.61e-9
     - 4.21e-8
   * - ff
     - 1.93e-9
     - 3.17e-8
   * - sf
     - 1.91e-9
     - 3.44e-8
   * - fs
     - 3.00e-9
     - 3.87e-8

The check runs with gmin lowered to 1e-15 S, because the default of
1e-12 S puts about 1.6 pA across each junction, more than the leakages that
decide the node. A run that needs gmin or source stepping fails the check,
because those steps drop the starting state. Its tests hold a planted sizes
table (a set device a hundred times wider and a short keeper) with which the
node rests at "event" at ss and fs, and the check fails. At fs, the process
with the least clearing current, a transient from ``vdd`` falls below the
limit within 20 ms and settles at the DC value (a unit test of the check).

4 Cases
=======

Four testbenches hold the pixel to the cases of the design review. They
have no row in the specification, so the own check ``make check-cases``
runs them on the extracted netlists of the pixel and the bias master at the
three corners of the specification and judges them. ``make character`` runs
the same cases at the six crossings as well (section 7).

The clear, read and window testbenches end on the edges that they wait for.
Each stops at its spikes and line releases in turn and then runs 1 us on,
in which a second read or a late set would show, within a cap of 30 us of
simulated time. The latest end over the nine points is 11.38 us, at fs and
85 °C, where ``pd`` crosses ``vbot`` later and the comparator lags longest.
A run that reaches the cap first leaves the measures of the missing edges
empty, and the check reports the case as missed with the names of
those measures and the time at which the run ended. The check judges every
case of a run, and names each one that has no figure. ``grst.sp`` holds
``grst`` high for a fixed 200 us and waits for no edge.

The table below gives the figures at the three corners from ``make
character`` at commit 1c0f473. On the schematic (``python -m
kapode.checks.cases`` without ``--extracted``) the same twelve cases are met
as well.

.. list-table::
   :header-rows: 1

   * - Case
     - Requirement
     - tt
     - ss_cold
     - ff_hot
   * - ``grst.sp``, ``grst`` high with 1 nA on ``pd`` for 200 us
     - ``pd`` at most 10 mV below ``vdd``
     - 0.051 mV
     - 0.056 mV
     - 0.051 mV
   * - ``clear.sp``, receiver answering in 0.1 ns
     - one read, clear before the spike ends
     - 1 read, 1312.1 ns early
     - 1 read, 1417.0 ns early
     - 1 read, 1245.3 ns early
   * - ``clear.sp``, after the clear
     - event node at most 0.162 V, row line above 0.9 ``vdd``
     - 0.3 mV, 1.581 V
     - 0.3 mV, 1.575 V
     - 0.3 mV, 1.585 V
   * - ``window.sp``, a pixel with ``win`` low
     - event node at most 0.162 V
     - 11.5 mV
     - 10.4 mV
     - 11.8 mV
   * - ``window.sp``, ``win`` rising 1 ns into the spike
     - event stored after ``win`` rises
     - 1.10 ns after
     - 1.67 ns after
     - 0.86 ns after

The read testbench ``read.sp`` plays both edges. It acknowledges the row and
resets the pixel through 10 kOhm and 1 pF each, with lines loaded by
50 kOhm to ``vdd`` and 40 fF, and prints each step in ns from the spike. The
check requires the steps in this order, both releases after the clear, and
one read. The acknowledge follows the row request by 6.97 ns at tt, against
RC ln 2 = 6.93 ns for the testbench's delay (a unit test compares the two on
the schematic, where it is 6.94 ns).

.. list-table::
   :header-rows: 1

   * - Step (ns from the spike)
     - tt
     - ss_cold
     - ff_hot
   * - event stored
     - 0.77
     - 1.22
     - 0.58
   * - ``req_row_n`` low
     - 1.73
     - 2.64
     - 1.30
   * - ``ack_row`` high (testbench)
     - 8.70
     - 9.60
     - 8.27
   * - ``req_col_n`` low
     - 10.62
     - 12.59
     - 9.42
   * - ``rst_row``, ``rst_col`` high (testbench)
     - 17.62
     - 19.59
     - 16.42
   * - event cleared
     - 20.89
     - 24.78
     - 18.31
   * - ``req_row_n`` released
     - 23.74
     - 28.20
     - 20.76
   * - ``req_col_n`` released
     - 23.73
     - 28.19
     - 20.74

5 Layout
========

The pixel is drawn by ``kapode/cells/octopus_pixel.py`` at a pitch of
30.0 x 30.0 um. The comparator of the datasheet *Pixel comparator* is placed
in the lower left corner, unchanged, with its met3 routing channel on its
right. The handshake, window gate, reset NOR, spike trigger and the two hvt
switches form one strip of 43 transistors across the upper band, NMOS under
PMOS in shared gate columns, with one met1 channel between the rows. The
photodiode fills the column to the right of the comparator, under the band,
and the two MIM capacitors lie over the comparator on met3 and met4. The
table below gives the placement.

.. list-table::
   :header-rows: 1

   * - Part
     - Place (um)
     - Size (um)
   * - comparator ``octopus_comparator``
     - origin at (0.52, 0.48)
     - 20.735 x 19.33
   * - logic strip, NMOS diffusion bottom to PMOS diffusion top
     - x from 1.0, y 19.27 to 29.21
     - 28.53 long
   * - photodiode XD1 (n+ junction and marker)
     - (20.98, 0.32) to (29.68, 18.32)
     - 8.7 x 18.0, area 156.6 um², perimeter 53.4 um
   * - self-reset MIM XC1
     - capm from (9.5, 14.0)
     - 3 x 3
   * - event MIM XC2
     - capm from (5.0, 15.0)
     - 2 x 2

The fill factor, photodiode area over pitch area, is 156.6 / 900 = 17.4 %.
Nothing but the contact strip along its top edge covers the photodiode, and
the pd connection reaches it at the corner next to the comparator's pd
column. The pixel has no supply strap across the photodiode.

Every track that crosses the pixel boundary is defined in
``kapode/floorplan.py`` and read from there by the pixel generator. The row
and global lines that the logic reaches sit on channel tracks, so the
generator's router pins those nets to them, and they reach their line by a
via in place. The table below lists the boundary tracks.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and direction
     - Centre (um)
   * - ``vbn``, ``vbot``
     - met2, horizontal
     - y = 19.45, 19.95
   * - ``ack_row``, ``grst``, ``req_row_n``, ``rst_row``, ``win``
     - met2, horizontal, on channel tracks 2, 4, 5, 6 and 7
     - y = 21.47, 22.39, 22.85, 23.31, 23.77
   * - ``rst_col``, ``req_col_n``
     - met3, vertical, 0.4 um wide
     - x = 0.90, 1.60
   * - ``vss`` strap
     - met4, horizontal
     - y = 18.58 to 19.08
   * - ``vdd`` strap
     - met4, horizontal, shared with the pixel mirrored above
     - y = 29.50 to 30.00

The channel holds 17 tracks at a pitch of 0.46 um, of which the router used
13 (tracks 0 to 12). ``vbn`` reaches its track, for the gate of XMBT, on the
comparator's ``vbn`` riser, which continues past the ``vbn`` line. The
nwell of the PMOS row, the implant of the n+ tap row and the supply strap run
to the top edge, and the implants of both tap
rows run to the side edges, so a pixel mirrored about any edge shares them.
The tap rows themselves stop 0.18 um inside the edges, because a tap cut by
the cell edge would fail DRC of the pixel on its own, so mirrored pixels
have two tap rows 0.36 um apart where they meet. The unit test
``tests/test_pixel_layout.py`` builds the 2 x 2 cluster of pixels mirrored
about their shared edges and runs Magic (``drc(full)``, flattened) and the
kit's KLayout deck on it, and both report no error.

The pixel is clean in both DRC decks and in LVS in
``signoff run signoff/octopus.toml``, and its extracted netlist is the one
that the rows of section 6 simulate. The extraction adds 12.9 fF of wiring
capacitance on ``pd`` (section 2), 6.8 fF of it to ``vss``, and no coupling
to a switching net of the strip above 0.4 fF (``event_n``).

6 Figures on the extracted netlist
==================================

The rows of the pixel hold on its extracted netlist. The table below gives
them from the sign-off spec check of the clean-clone CI run of commit
45c8dfb, with the bias master and the pixel extracted. Both benches
lower gmin to 1e-15 S, as the rest check does, so that the droop of ``pd``,
the dark rate and the rate at 100 pA come from the junctions and not from
the 1.6 pA that the default gmin puts across each of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - supply current over a dark cycle with an unread event
       (``dark.idd_na``)
     - at most 150 nA
     - 86.3 nA
     - 85.6 nA
     - 121.2 nA
   * - dark cycle (``dark.period_s``), of which the event ages
       (``dark.aging_s``)
     - none
     - 334 ms, 86.9 ms
     - 35.8 s, 1.95 s
     - 1.12 ms, 0.32 ms
   * - droop of ``pd`` in 100 us after a spike, dark (``dark.droop_mv``)
     - none
     - 0.201 mV
     - 0.059 mV
     - 57.5 mV
   * - spike rate at 100 pA (``spike.f_hz``)
     - none
     - 896.0 Hz
     - 798.3 Hz
     - 1904.4 Hz
   * - linearity (``spike.linearity``), stretch
     - 0.9 to 1.1
     - 0.949
     - 0.959
     - 0.554
   * - width and height (``pitch_x``, ``pitch_y``)
     - at most 35 um
     - 30.0 um
     - 30.0 um
     - 30.0 um

Over 30 mismatch samples at tt the rate at 100 pA has a sigma over mean of
0.0105 against the limit of 0.03, about the comparator's offset sigma of
6.2 mV over the swing of 0.62 V. On the schematic the same row gave
0.0130, because there each comparator device with several fingers is one
instance with ``m``, which draws one mismatch for all of its fingers, and
the extraction draws one per finger.

The dark testbench (``benches/dark.sp``) keeps ``win`` high and reads
nothing. A short light pulse after the ``grst`` release makes one spike, which
stores an event, and the supply current is averaged from that spike to the
first spike after the event has aged, so the cycle holds one whole aging at
every corner. The current is the comparator's two 40 nA branches and the
leakage of the logic, which brings it to 121 nA at ff_hot. The aging adds
next to nothing, because the event buffer trips while the node is still
high (section 3). At ff_hot ``pd`` also droops by 57.5 mV in 100 us
(``dark.droop_mv``),
which on the C_int of section 2 is a dark current of about 104 pA, mostly the
photodiode junction at 85 °C. That
dark current is why the linearity misses at ff_hot. With a dark current I_d
the ratio is (1 nA + I_d) / (10 (100 pA + I_d)), which stays inside 0.9 only
for I_d under about 12.5 pA. The junction leakage scales with the photodiode
area, and a photodiode of 50 um², the smallest that the plan allows, would
still leak about a third of it, so the stretch row can't be met at ff_hot at
any allowed area. The pixel is sized for fill factor instead.

7 Characterisation
==================

The figures of this section are made outside CI by ``make character``
(``python -m kapode.character``) on the extracted netlists of the pixel and
the bias master, and written to the included table below and to the plot.
The rate follows I / (C_int (vdd - vbot)) within 5 % from 10 pA to 1 nA.
Above that the comparator's lag on a fast ramp (``read.lag_ns``, about 3 us
at 57 mV/us) adds to each period, so the rate is 0.72 of the expected one at
10 nA, where the period is 11 us.

.. image:: rate.svg
   :alt: spike rate against photocurrent at tt, simulated and expected

.. include:: character.rst

All six crossings still spike, and their supply current in the dark stays
below the 150 nA of the ``dark_current`` row over a dark cycle with an
unread event, at most 120.3 nA at ff and 85 °C with high passives. At the
three crossings at 85 °C the linearity is about 0.55, for the dark current of
section 6, as at ff_hot. The four cases and the rest check are met at all
nine points, and the case benches end at most 11.38 us into their cap of
30 us. No crossing breaks the pixel, so none is added as a row or listed in
``signoff/pending``. These figures are from ``make character`` at commit
1c0f473.

8 Open items
============

The stretch row ``linearity`` misses at ff_hot (0.554) and at every crossing
at 85 °C, because of the photodiode's dark current (section 6). It is listed
in ``signoff/pending`` as ``stretch:linearity``.

The comparator is slow on a fast ramp. In the read testbench at tt, where
``pd`` falls at about 57 mV/us, the spike comes 3104 ns after ``pd`` passes
``vbot`` on the extracted netlist (``read.lag_ns``, ``make character`` at
commit 1c0f473). The read and clear testbenches therefore bring
``pd`` near ``vbot`` at 100 nA and cross it at 10 nA.

Four of the 17 channel tracks of the logic strip are unused. The track of
``rst_col`` runs the length of the strip, from the column line at the left
edge to the clear devices at the right end.

.. |spike_100pA| replace:: 896.0 Hz
.. |spike_1nA| replace:: 8.50 kHz
