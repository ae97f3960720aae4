==================
Pixel comparator
==================

``octopus_comparator`` is the two-stage NMOS-input comparator of the octopus
pixel (the thesis, section 3.2). The input pair M1 and M2 drives the PMOS
mirror M3 and M4, and the PMOS common-source stage M6 with its sink M7 gives
the output. The tail M5 and the sink M7 take their gate voltage ``vbn`` from
the bias master ``octopus_bias``, a diode-connected unit of the same size fed
by the 40 nA reference. The output falls when ``pd`` drops below ``vbot``.

1 Ports
=======

The comparator and the bias master have the ports below, pinned on met3 at
the top edge of each cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Meaning
   * - octopus_comparator
     - ``vdd``, ``vss``
     - 1.62 V supply and ground
   * - octopus_comparator
     - ``vbn``
     - gate bias of M5 and M7, from ``octopus_bias``
   * - octopus_comparator
     - ``vbot``
     - threshold reference, gate of M1 (inverting input)
   * - octopus_comparator
     - ``pd``
     - integration node, gate of M2 (non-inverting input)
   * - octopus_comparator
     - ``out``
     - output, high while ``pd`` is above ``vbot``
   * - octopus_bias
     - ``vbn``, ``vss``
     - diode node fed by the reference current, and ground

2 Devices
=========

The sizes come from ``sizes/comparator.toml``, which the sizing study writes
(``doc/sizing.rst``). M1 and M2 share one finger size, as do M3 and M4, and
M5, M7 and the bias unit are one device size. M6 is four fingers of the M4
finger scaled by 1.75 in width and length, so W6/L6 = 2 W4/L4.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Fingers x W / L (um)
     - Drawn as
   * - M1, M2
     - nfet_01v8
     - 2 x 1.5 / 0.5
     - matched pair ABBA, shared source, end dummies, p+ ring
   * - M3, M4
     - pfet_01v8
     - 2 x 1.7 / 1.4
     - mirror ABBA, M3 diode, end dummies, n+ ring in nwell
   * - M5, M7
     - nfet_01v8
     - 1 x 4.0 / 3.4 each
     - one row with shared source, p+ ring
   * - M6
     - pfet_01v8
     - 4 x 2.975 / 2.45
     - one row, n+ ring in nwell
   * - MB (bias)
     - nfet_01v8
     - 1 x 4.0 / 3.4
     - one finger, p+ ring

Every row lies in its own closed tap ring, which is also the body tie of its
devices. The rows of one well share the ring side between them. Sources and
drains are strapped on met1 to met2 tracks along each row, and the tracks
reach a met3 channel on the right of the cell. In the channel the ``vss``
column runs between ``out1`` and ``out``, because the second stage multiplies
the coupling of those two nets into the first-stage load. The cell measures
20.7 um x 19.3 um (401 um2), inside the 26 um width that the pixel allows,
and the bias master 7.5 um x 7.1 um.

3 Measured figures
==================

The figures below come from ``signoff run signoff/octopus.toml`` at commit
5134d22, on the netlists that Magic extracted from the layouts (parasitic
capacitance only). The offset bench closes the comparator as a unity-gain
buffer with ``pd`` at 1.00 V and reports ``vout - vin``. The gain bench
opens the loop above a fraction of a nHz with a 1 G / 1 F feedback. The
last column gives the plan's starting sizes, from the same command at commit
17c8cda.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Value
     - Limit
     - Starting sizes
   * - offset sigma
     - tt, 60 samples
     - 6.19 mV
     - at most 10 mV
     - 4.12 mV
   * - offset mean -/+ 3 sigma
     - tt, 60 samples
     - -19.6 mV to 17.5 mV
     - within -30 mV to 30 mV
     - -11.5 mV to 13.2 mV
   * - offset without mismatch
     - tt, ss_cold, ff_hot
     - -0.372, -0.365, -0.402 mV
     - within -10 mV to 10 mV
     - -0.065, -0.083, -0.052 mV
   * - open-loop DC gain
     - tt, ss_cold, ff_hot
     - 79.0, 78.7, 79.5 dB
     - at least 60 dB (stretch)
     - 77.5, 76.9, 77.9 dB
   * - first pole
     - tt, ss_cold, ff_hot
     - 2.82, 3.47, 2.37 kHz
     - none
     - 3.01, 3.61, 2.59 kHz
   * - gate capacitance of M2
     - tt, schematic
     - 5.83 fF
     - none
     - 15.25 fF

The gate capacitance comes from the sizing study (``doc/sizing.rst``), on the
schematic. The sizing trades offset for a smaller input device, whose gate
capacitance adds to the integration node. The pole after extraction lies
well below the 5.3 kHz that the sizing study gives on the schematic at tt,
because the wiring between ``out1`` and ``out`` (1.28 fF in the extraction
of the same sign-off run) adds to the Miller capacitance of M6.

4 Check of the offset bench
===========================

With one finger of M2 left out (the fault ``narrow_input_device``), M2 is
half as wide as M1 and carries the same current, so in weak inversion the
offset moves by n UT ln 2 with ``vout`` below ``vin``. The bench
``benches/slope.sp`` takes the slope factor of one finger of M2 at its bias
as n = Id / (gm UT) and prints the shift that it predicts. It probes device
names of the schematic, so it runs with
``signoff sim signoff/octopus.toml slope --schematic`` and is not part of a
sign-off row. The table compares its prediction, on the sizes of commit
5134d22, with the offset that the sign-off run at commit 5134d22 measured
with the fault planted.

.. list-table::
   :header-rows: 1

   * - Corner
     - n
     - n UT ln 2
     - Offset with the fault
   * - tt
     - 1.47
     - 26.4 mV
     - -27.1 mV
   * - ss_cold
     - 1.54
     - 21.5 mV
     - -22.2 mV
   * - ff_hot
     - 1.45
     - 31.0 mV
     - -31.7 mV

The two agree within 4 % with the expected sign, so the bench has the right
sense and scale, and the fault fails ``offset_systematic`` at every corner.
