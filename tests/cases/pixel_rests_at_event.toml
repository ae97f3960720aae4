# ----------------------------------------------------------------------------
# pixel_rests_at_event.toml : planted pixel sizes that hold an event
# ----------------------------------------------------------------------------
# Planted case for tests/test_rest.py, not a design. It is sizes/pixel.toml
# with the set device 100 times wider (40 fingers of 5 um) and the keeper at
# the minimum length of 0.15 um. The short keeper leaks about ten times less
# when off than the 2 um one (0.07 pA against 0.74 pA at fs, 85 C, event node
# at 1.3 V). The wide hvt PMOS then leaks more into the event node than the
# clear side draws out, so a stored event is held near vdd at ss and the rest
# check must fail. At fs the event buffer trips while the node is still high,
# and the keeper then clears it.

# diode area (um2) and perimeter (um); capacitor plate w and l (um);
# transistors: w of one finger (um), l (um), fingers

[d1]
role  = "photodiode, pw2nd junction"
area  = 162.0
perim = 54.0

[c1]
role = "self-reset capacitor on pd"
w    = 3.0
l    = 3.0

[mr]
role    = "reset switch, hvt"
w       = 0.42
l       = 1.0
fingers = 1

[mtn]
role    = "spike Schmitt trigger, input stack"
w       = 0.42
l       = 0.15
fingers = 1

[mtp]
role    = "spike Schmitt trigger, input stack"
w       = 0.42
l       = 0.15
fingers = 1

[mtf]
role    = "spike Schmitt trigger, feedback to the n stack"
w       = 0.42
l       = 0.15
fingers = 1

[mtq]
role    = "spike Schmitt trigger, feedback to the p stack"
w       = 0.42
l       = 0.15
fingers = 1

[msn]
role    = "spike buffer"
w       = 0.42
l       = 0.15
fingers = 1

[msp]
role    = "spike buffer"
w       = 0.84
l       = 0.15
fingers = 1

[mgn]
role    = "reset NOR"
w       = 0.42
l       = 0.15
fingers = 1

[mgp]
role    = "reset NOR"
w       = 0.42
l       = 0.15
fingers = 1

[map]
role    = "arm latch, set while the spike is low"
w       = 0.84
l       = 0.15
fingers = 1

[man]
role    = "arm latch, cleared by a stored event during the spike"
w       = 0.42
l       = 0.15
fingers = 1

[mkn]
role    = "arm latch inverter"
w       = 0.42
l       = 0.15
fingers = 1

[mkp]
role    = "arm latch inverter"
w       = 0.42
l       = 0.15
fingers = 1

[mwk]
role    = "arm latch weak feedback"
w       = 0.42
l       = 3.0
fingers = 1

[mwn]
role    = "window NAND"
w       = 0.84
l       = 0.15
fingers = 1

[mwp]
role    = "window NAND"
w       = 0.42
l       = 0.15
fingers = 1

[c2]
role = "event capacitor"
w    = 2.0
l    = 2.0

[mes]
role    = "event set, hvt"
w       = 5.0
l       = 0.35
fingers = 40

[mec]
role    = "event clear by rst_row and rst_col"
w       = 0.42
l       = 0.15
fingers = 1

[meg]
role    = "event clear by grst"
w       = 0.42
l       = 0.15
fingers = 1

[mek]
role    = "event keeper, holds 'no event'"
w       = 0.42
l       = 0.15
fingers = 1

[mbn]
role    = "event buffer"
w       = 0.42
l       = 0.15
fingers = 1

[mbf]
role    = "event buffer sink while the spike is high"
w       = 0.42
l       = 0.15
fingers = 1

[mbt]
role    = "event buffer sink limited by vbn"
w       = 0.42
l       = 1.0
fingers = 1

[mbp]
role    = "event buffer"
w       = 0.42
l       = 0.15
fingers = 1

[mpr]
role    = "row request pull-down"
w       = 1.0
l       = 0.15
fingers = 1

[mpc]
role    = "column request pull-down, with the ack_row gate"
w       = 1.0
l       = 0.15
fingers = 1
