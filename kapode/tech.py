# ----------------------------------------------------------------------------
# tech.py : sky130 layer map and layout rules
# ----------------------------------------------------------------------------

# ============================================================================
# Grid
# ============================================================================

DBU  = 0.001           # um per database unit
GRID = 5               # manufacturing grid, database units

# ============================================================================
# Layers (GDS layer, datatype)
# ============================================================================

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "hvtp":       (78, 44),
    "li":         (67, 20),
    "li_label":   (67, 5),
    "li_pin":     (67, 16),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "met2_pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "met3_pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_label": (71, 5),
    "met4_pin":   (71, 16),
    "capm":       (89, 44),
    "diode":      (81, 23),
    "boundary":   (235, 4),
}

# routing layers from the bottom, with the cut above each
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS   = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# ============================================================================
# Rules (um), named after the kit's periphery rule table
# ============================================================================

RULES = {
    # wells and implants
    "nwell.1":     0.84,   # nwell width
    "nwell.2a":    1.27,   # nwell spacing
    "difftap.8":   0.18,   # nwell enclosure of p+ diff
    "difftap.9":   0.34,   # n+ diff to nwell spacing
    "difftap.10":  0.18,   # nwell enclosure of n+ tap
    "difftap.11":  0.13,   # p+ tap to nwell spacing
    "nsd.1":       0.38,   # implant spacing
    "nsd.2":       0.38,   # implant width
    "nsd.5a":      0.125,  # implant enclosure of diff or tap
    "hvtp.1":      0.38,   # hvtp width
    "hvtp.4":      0.18,   # hvtp enclosure of pfet gate

    # diffusion and tap
    "difftap.1":   0.15,   # diff or tap width
    "difftap.3":   0.27,   # diff or tap spacing

    # poly
    "poly.1a":     0.15,   # poly width
    "poly.2":      0.21,   # poly spacing
    "poly.4":      0.075,  # poly on field to diff spacing
    "poly.5":      0.055,  # poly on field to tap spacing
    "poly.7":      0.25,   # diff extension past gate
    "poly.8":      0.13,   # poly endcap past diff

    # local contact
    "licon.1":     0.17,   # licon size, exact
    "licon.2":     0.17,   # licon spacing
    "licon.5a":    0.04,   # diff enclosure of licon
    "licon.5c":    0.06,   # diff enclosure of licon, one direction
    "licon.7":     0.12,   # tap enclosure of licon, one direction
    "licon.8":     0.05,   # poly enclosure of licon
    "licon.8a":    0.08,   # poly enclosure of licon, one direction
    "licon.11":    0.055,  # diff licon to gate spacing
    "licon.14":    0.19,   # poly licon to diff spacing
    "licon.15":    0.10,   # npc enclosure of poly licon
    "npc.1":       0.27,   # npc width

    # local interconnect
    "li.1":        0.17,   # li width
    "li.3":        0.17,   # li spacing
    "li.5":        0.08,   # li enclosure of licon, one direction
    "li.6":        0.0561, # li area, um2

    # mcon and met1
    "ct.1":        0.17,   # mcon size, exact
    "ct.2":        0.19,   # mcon spacing
    "m1.1":        0.14,   # met1 width
    "m1.2":        0.14,   # met1 spacing
    "m1.4":        0.03,   # met1 enclosure of mcon
    "m1.5":        0.06,   # met1 enclosure of mcon, one direction
    "m1.6":        0.083,  # met1 area, um2

    # via and met2
    "via.1a":      0.15,   # via size, exact
    "via.2":       0.17,   # via spacing
    "via.4a":      0.055,  # met1 enclosure of via
    "via.5a":      0.085,  # met1 enclosure of via, one direction
    "m2.1":        0.14,   # met2 width
    "m2.2":        0.14,   # met2 spacing
    "m2.4":        0.055,  # met2 enclosure of via
    "m2.5":        0.085,  # met2 enclosure of via, one direction
    "m2.6":        0.0676, # met2 area, um2

    # via2 and met3
    "via2.1a":     0.20,   # via2 size, exact
    "via2.2":      0.20,   # via2 spacing
    "via2.4":      0.04,   # met2 enclosure of via2
    "via2.5":      0.085,  # met2 enclosure of via2, one direction
    "m3.1":        0.30,   # met3 width
    "m3.2":        0.30,   # met3 spacing
    "m3.4":        0.065,  # met3 enclosure of via2
    "m3.6":        0.24,   # met3 area, um2

    # via3 and met4
    "via3.1":      0.20,   # via3 size, exact
    "via3.2":      0.20,   # via3 spacing
    "via3.4":      0.06,   # met3 enclosure of via3
    "via3.5":      0.09,   # met3 enclosure of via3, one direction
    "m4.1":        0.30,   # met4 width
    "m4.2":        0.30,   # met4 spacing
    "m4.3":        0.065,  # met4 enclosure of via3
    "m4.4a":       0.24,   # met4 area, um2

    # MIM capacitor
    "capm.1":      1.00,   # capm width
    "capm.2a":     0.84,   # capm spacing
    "capm.3":      0.14,   # met3 enclosure of capm
    "capm.4":      0.14,   # capm enclosure of via3
    "capm.5":      0.14,   # capm to via3 outside it spacing
    "capm.8":      0.10,   # capm to via2 spacing
    "capm.11":     1.34,   # capm to unrelated met3 spacing (Magic deck, the kit table has 0.5)
}

# ============================================================================
# Wiring
# ============================================================================

# met2 sheet resistance (ohm/sq), typical. The kit's Magic tech file
# (libs.tech/magic/sky130A.tech, extract section, variants (),(orig),(si))
# gives 'resist (allm2)/metal2 125' in milliohm per square.
MET2_SHEET_RESISTANCE = 0.125

# ============================================================================
# Devices
# ============================================================================

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

MIN_L = {NFET: 0.15, PFET: 0.15, PFET_HVT: 0.15}
MIN_W = {NFET: 0.42, PFET: 0.42, PFET_HVT: 0.42}


def rule(name):
    """Value of a named rule in um."""
    return RULES[name]


def to_dbu(value_um):
    """Convert um to database units, refusing values off the 5 nm grid."""
    units = round(value_um / DBU)
    if abs(units * DBU - value_um) > 1e-9 or units % GRID:
        raise ValueError(f"{value_um} um is off the {GRID * DBU * 1000:.0f} nm grid")
    return units

