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
     - global reset, high holds ``pd`` at ``vdd`` and clears the event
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

C_int is computed part by part with ``python -m kapode.sizing.cint`` on the
committed sizes at the typical corner. Each part is placed alone on a node
that a voltage source ramps from ``vdd`` down to ``vbot``, and its charge is
the integral of the source current over the ramp. A DC sweep of the same
node over the swing gives the part's own current (junction leakage and the
leakage of the off switch), and the charge that this current carries during
the ramp is taken out. The parts are set up as follows:

* Photodiode: XD1 with the area and perimeter of ``sizes/pixel.toml``.
* MIM: XC1 with the plate of the same table.
* Comparator input: the whole comparator, with its bias master fed by the
  reference current and ``vbot`` applied, so the charge into its ``pd`` pin
  holds the gate of M2 with its overlaps and the Miller share of the
  first-stage output. The ramp lasts about as long as the swing at the lower
  photocurrent, so the first stage follows ``pd`` as it does in the pixel.
* Reset switch drain: XMR alone with its gate at ``vdd``. The schematic gives
  XMR no drain area or perimeter, so this part holds the overlap and the
  junction along the gate edge only. The rest of the drain junction will come
  with the extraction.
* Wiring: a stated estimate, to be replaced by the extracted capacitance of
  ``pd`` when the pixel layout exists.

.. include:: cint.rst

The spike bench (``benches/spike.sp``) drives the pixel with a constant
photocurrent and stops at its third spike, so it assumes no rate. Its rates
on the schematic at tt, from ``signoff run signoff/octopus.toml`` at commit
d987a91, stand in the last column of the table above.
The rate at 1 nA is the printed linearity times ten times the rate at
100 pA. Both lie within 4 % of the expected rates, inside the 20 % that the
budget allows.

3 Handshake and rest state
==========================

The event node carries a MIM of 2 x 2 um (about 9 fF) besides its device
junctions. It has no keeper for the stored state. The keeper XMEK, a long
NMOS gated by ``event_n``, holds "no event" only, so a stored event that is
never read decays through the leakage of the clear side (event aging). The
clear side leaks more than the set side at every process at 85 °C, because
the set device is an hvt PMOS and the keeper, grst and row-column clear
devices are standard NMOS. The own check ``make check-rest`` solves the node
in DC with ``win`` high, ``grst`` low and ``pd`` pinned at ``vdd``, from both
starting states, at tt, ss, ff, sf and fs at 85 °C. It requires the node at
or below 0.162 V (10 % of ``vdd``). The table below gives its result at
commit d987a91.

.. list-table::
   :header-rows: 1

   * - Process (85 °C)
     - Event node from "event" (V)
     - Event node from "no event" (V)
   * - tt
     - 2.11e-9
     - 2.11e-9
   * - ss
     - 2.61e-9
     - 2.61e-9
   * - ff
     - 1.93e-9
     - 1.93e-9
   * - sf
     - 1.91e-9
     - 1.91e-9
   * - fs
     - 3.00e-9
     - 3.00e-9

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
runs them on the schematic at the three corners of the specification and
judges them. The table below gives their figures at commit ec2b19e, where
the grst, clear and read figures equal those at commit d987a91.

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
     - 1 read, 661.8 ns early
     - 1 read, 707.3 ns early
     - 1 read, 639.3 ns early
   * - ``clear.sp``, after the clear
     - event node at most 0.162 V, row line above 0.9 ``vdd``
     - 0.15 mV, 1.607 V
     - 0.09 mV, 1.607 V
     - 0.23 mV, 1.609 V
   * - ``window.sp``, a pixel with ``win`` low
     - event node at most 0.162 V
     - 0.28 mV
     - 0.21 mV
     - 0.34 mV
   * - ``window.sp``, ``win`` rising 1 ns into the spike
     - event stored after ``win`` rises
     - 0.49 ns after
     - 0.83 ns after
     - 0.39 ns after

The read testbench ``read.sp`` plays both edges. It acknowledges the row and
resets the pixel through 10 kOhm and 1 pF each, with lines loaded by
50 kOhm to ``vdd`` and 40 fF, and prints each step in ns from the spike. The
check requires the steps in this order, both releases after the clear, and
one read. The acknowledge follows the row request by 6.94 ns at tt, against
RC ln 2 = 6.93 ns for the testbench's delay (a unit test compares the two).

.. list-table::
   :header-rows: 1

   * - Step (ns from the spike)
     - tt
     - ss_cold
     - ff_hot
   * - event stored
     - 0.32
     - 0.54
     - 0.23
   * - ``req_row_n`` low
     - 0.70
     - 1.11
     - 0.52
   * - ``ack_row`` high (testbench)
     - 7.64
     - 8.05
     - 7.46
   * - ``req_col_n`` low
     - 9.37
     - 10.84
     - 8.44
   * - ``rst_row``, ``rst_col`` high (testbench)
     - 16.30
     - 17.77
     - 15.37
   * - event cleared
     - 18.25
     - 21.57
     - 16.00
   * - ``req_row_n`` released
     - 20.23
     - 23.92
     - 17.77
   * - ``req_col_n`` released
     - 20.23
     - 23.93
     - 17.76

5 Figures on the schematic
==========================

The rows of the pixel are held on the schematic until the layout exists.
The table below gives them from ``signoff run signoff/octopus.toml`` at
commit d987a91, in which the pixel and its comparator instance are the
schematic and the bias master is its extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - supply current, dark (``dark.idd_na``)
     - at most 150 nA
     - 86.1 nA
     - 85.6 nA
     - 113.1 nA
   * - droop of ``pd`` in the dark (``dark.droop_mv``)
     - none
     - 1.2 mV
     - 0.9 mV
     - 64.6 mV
   * - spike rate at 100 pA (``spike.f_hz``)
     - none
     - 953.9 Hz
     - 843.0 Hz
     - 2091.1 Hz
   * - linearity (``spike.linearity``), stretch
     - 0.9 to 1.1
     - 0.951
     - 0.960
     - 0.548

Over 30 mismatch samples at tt the rate at 100 pA has a mean of 955.9 Hz and
a sigma of 12.5 Hz, so sigma over mean is 0.0130 against the limit of 0.03.

The supply current is the comparator's two 40 nA branches and the leakage of
the logic, which brings it to 113 nA at ff_hot. In the same runs ``pd``
falls by the droop below over the 100 us window with no photocurrent. At
ff_hot the 64.6 mV droop on the C_int of section 2 is a dark current of
about 110 pA, mostly the photodiode junction at 85 °C, which roughly doubles
the rate at 100 pA. That dark current is also why the linearity misses at
ff_hot. With a dark current I_d the ratio is (1 nA + I_d) / (10 (100 pA +
I_d)), which stays inside 0.9 only for I_d under about 12.5 pA. The junction
leakage scales with the photodiode area, and a photodiode of 50 um², the
smallest that the plan allows, would still leak about a third of it, so the
stretch row can't be met at ff_hot at any allowed area. The pixel is sized
for fill factor instead.

6 Open items
============

The layout of the pixel is the next part of the design. Until it exists,
the rows ``dark_current`` and ``spike_spread`` hold on the schematic only, the
rows ``pitch_x`` and ``pitch_y`` are not measured, and the wiring of ``pd``
is the estimate of section 2. The dark rate and the event aging time at each
corner, the rate against photocurrent from 10 pA to 10 nA and the crossings
of the plan come with the layout.

The comparator is slow on a fast ramp. In the read testbench at tt, where
``pd`` falls at about 57 mV/us, the spike comes 2215 ns after ``pd`` passes
``vbot`` (``read.lag_ns`` at commit d987a91). The read and clear testbenches
therefore bring ``pd`` near ``vbot`` at 100 nA and cross it at 10 nA.

.. |spike_100pA| replace:: 953.9 Hz
.. |spike_1nA| replace:: 9.07 kHz
