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

The sizes come from ``sizes/comparator.toml`` and are the starting sizes of
the plan (section 4.2). Each finger is 1 um wide. M6 is four fingers of the
mirror unit, so W6/L6 = 2 W4/L4.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Fingers x W / L (um)
     - Drawn as
   * - M1, M2
     - nfet_01v8
     - 2 x 1.0 / 2.0
     - matched pair ABBA, shared source, end dummies, p+ ring
   * - M3, M4
     - pfet_01v8
     - 2 x 1.0 / 4.0
     - mirror ABBA, M3 diode, end dummies, n+ ring in nwell
   * - M5, M7
     - nfet_01v8
     - 1 x 1.0 / 2.0 each
     - one row with shared source, p+ ring
   * - M6
     - pfet_01v8
     - 4 x 1.0 / 4.0
     - one row, n+ ring in nwell
   * - MB (bias)
     - nfet_01v8
     - 1 x 1.0 / 2.0
     - one finger, p+ ring

Every row lies in its own closed tap ring, which is also the body tie of its
devices. The rows of one well share the ring side between them. Sources and
drains are strapped on met1 to met2 tracks along each row, and the tracks
reach a met3 channel on the right of the cell. The cell measures
36.3 um x 13.6 um (492 um2), and the bias master 6.1 um x 4.1 um.

3 Measured figures
==================

The figures below come from ``signoff run signoff/octopus.toml`` at commit
17c8cda, on the netlists that Magic extracted from the layouts (parasitic
capacitance only). The offset bench closes the comparator as a unity-gain
buffer with ``pd`` at 1.00 V and reports ``vout - vin``. The gain bench
opens the loop above a fraction of a nHz with a 1 G / 1 F feedback.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Value
     - Limit
   * - offset sigma
     - tt, 60 samples
     - 4.12 mV
     - at most 10 mV
   * - offset mean -/+ 3 sigma
     - tt, 60 samples
     - -11.5 mV to 13.2 mV
     - within -30 mV to 30 mV
   * - offset without mismatch
     - tt, ss_cold, ff_hot
     - -0.065, -0.083, -0.052 mV
     - within -10 mV to 10 mV
   * - open-loop DC gain
     - tt, ss_cold, ff_hot
     - 77.5, 76.9, 77.9 dB
     - at least 60 dB (stretch)
   * - first pole
     - tt, ss_cold, ff_hot
     - 3.01, 3.61, 2.59 kHz
     - none

4 Check of the offset bench
===========================

With one finger of M2 left out (the fault ``narrow_input_device``), M2 is
half as wide as M1 and carries the same current, so in weak inversion the
offset moves by n UT ln 2 with ``vout`` below ``vin``. The bench
``benches/slope.sp`` takes the slope factor of one finger of M2 at its bias
as n = Id / (gm UT) and prints the shift that it predicts. It probes device
names of the schematic, so it runs with
``signoff sim signoff/octopus.toml slope --schematic`` and is not part of a
sign-off row. The table compares its prediction with the offset that the
sign-off run at commit 17c8cda measured with the fault planted.

.. list-table::
   :header-rows: 1

   * - Corner
     - n
     - n UT ln 2
     - Offset with the fault
   * - tt
     - 1.51
     - 27.2 mV
     - -27.7 mV
   * - ss_cold
     - 1.66
     - 23.1 mV
     - -23.8 mV
   * - ff_hot
     - 1.46
     - 31.3 mV
     - -31.8 mV

The two agree within 3 % with the expected sign, so the bench has the right
sense and scale, and the fault fails ``offset_systematic`` at every corner.
