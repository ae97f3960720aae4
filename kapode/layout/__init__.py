# ----------------------------------------------------------------------------
# __init__.py : sky130 layout primitives
# ----------------------------------------------------------------------------

from kapode.layout.draw import Box, LayoutError, new_layout
from kapode.layout.mos import Device, finger_row, matched_pair, mirror, mos
from kapode.layout.passive import Mim, Photodiode, mim_cap, photodiode
from kapode.layout.ring import guard_ring
from kapode.layout.via import pin, via_stack

__all__ = ["Box", "Device", "LayoutError", "Mim", "Photodiode", "finger_row", "guard_ring",
           "matched_pair", "mim_cap", "mirror", "mos", "new_layout", "photodiode", "pin",
           "via_stack"]
