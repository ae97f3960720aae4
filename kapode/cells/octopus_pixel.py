# ----------------------------------------------------------------------------
# octopus_pixel.py : integrate-and-fire pixel layout
# ----------------------------------------------------------------------------

import klayout.db as kdb

from kapode import floorplan as fp
from kapode import tech
from kapode.cells import octopus_comparator
from kapode.layout import Box, LayoutError, mim_cap, photodiode, pin
from kapode.layout.draw import layer, place, rect
from kapode.layout.logic import Break, Gate, strip
from kapode.layout.via import cut, pad
from kapode.schematic import load_sizes

PORTS = ["vdd", "vss", "vbn", "vbot", "win", "grst", "pd", "req_row_n", "ack_row",
         "req_col_n", "rst_row", "rst_col"]

R = tech.RULES

# ============================================================================
# Placement (um)
# ============================================================================

STRIP_X      = 1.00                 # logic strip origin
PHOTODIODE   = (20.98, 0.32)        # junction origin, nsd.1 to the mirrored one
C1_ORIGIN    = (9.50, 14.00)        # pd capacitor, over the comparator
C2_ORIGIN    = (5.00, 15.00)        # event capacitor
EVENT_X      = 3.00                 # met3 riser from the event capacitor
RISER        = 0.40                 # met3 riser width
LANDING      = (0.37, 0.28)         # met2 under a via and a via2, narrow across the lines
VSS_DROPS    = [8.00, 13.00, 23.00, 27.00]
VDD_DROPS    = [5.00, 10.00, 20.00, 25.00]

# inner nets labelled in the top cell, for the benches' .ic on the extracted netlist
PROBED       = ["armed"]


def columns(sizes):
    """Strip columns, NMOS and PMOS, left to right."""
    def gate(name, size, net, vt="svt"):
        return Gate(name, net, sizes[size]["w"], sizes[size]["l"], vt)

    hvt = Break(0.60)
    return [
        # requests under the event set switch
        ("req_col_n", "event"),
        (gate("mpa", "mpc", "ack_row"), gate("mes1", "mes", "set_n", "hvt")),
        ("col", "vdd"),
        (gate("mpc", "mpc", "stored"), gate("mes2", "mes", "set_n", "hvt")),
        ("vss", "event"),
        (gate("mpr", "mpr", "stored"), None),
        ("req_row_n", None), hvt,

        # event buffer
        ("event_n", "event_n"),
        (gate("mbn1", "mbn", "event"), gate("mbp1", "mbp", "event")),
        ("sink", "vdd"),
        (gate("mbf", "mbf", "spike"), gate("mbp2", "mbp", "event_n")),
        ("vss", "stored"),
        (gate("mbn2", "mbn", "event_n"), None),
        ("stored", None), Break(),

        # arm latch and window NAND
        ("armed_n", "armed_n"),
        (gate("mkn1", "mkn", "armed"), gate("mkp1", "mkp", "armed")),
        ("vss", "vdd"),
        (gate("mkn2", "mwk", "armed_n"), gate("mkp2", "mwk", "armed_n")),
        ("armed", "armed"),
        (gate("man1", "man", "stored"), None),
        ("arm1", "armed"),
        (gate("man2", "man", "spike"), gate("map", "map", "spike")),
        ("vss", "vdd"),
        (gate("mwn3", "mwn", "armed"), gate("mwp3", "mwp", "armed")),
        ("wn2", "set_n"),
        (gate("mwn2", "mwn", "spike"), gate("mwp2", "mwp", "spike")),
        ("wn1", "vdd"),
        (gate("mwn1", "mwn", "win"), gate("mwp1", "mwp", "win")),
        ("set_n", "set_n"), Break(),

        # reset NOR
        ("rst_n", "rst_n"),
        (gate("mgn1", "mgn", "spike"), gate("mgp2", "mgp", "spike")),
        ("vss", "nor1"),
        (gate("mgn2", "mgn", "grst"), gate("mgp1", "mgp", "grst")),
        ("rst_n", "vdd"), Break(),

        # spike buffers
        ("spike", "spike"),
        (gate("msn2", "msn", "spike_n"), gate("msp2", "msp", "spike_n")),
        ("vss", "vdd"),
        (gate("msn1", "msn", "trig"), gate("msp1", "msp", "trig")),
        ("spike_n", "spike_n"), Break(),

        # Schmitt trigger feedback
        ("vdd", "tp"),
        (gate("mtn3", "mtf", "trig"), gate("mtp3", "mtq", "trig")),
        ("tn", "vss"), Break(),

        # Schmitt trigger input stacks
        ("trig", "trig"),
        (gate("mtn2", "mtn", "out"), gate("mtp2", "mtp", "out")),
        ("tn", "tp"),
        (gate("mtn1", "mtn", "out"), gate("mtp1", "mtp", "out")),
        ("vss", "vdd"), hvt,

        # event buffer sink, clear and keeper under the reset switch
        ("sink", "pd"),
        (gate("mbt", "mbt", "vbn"), gate("mr", "mr", "rst_n", "hvt")),
        ("vss", "vdd"),
        (gate("mec", "mec", "rst_col"), None),
        ("clr", None),
        (gate("mer", "mec", "rst_row"), None),
        ("event", None),
        (gate("meg", "meg", "grst"), None),
        ("vss", None),
        (gate("mek", "mek", "event_n"), None),
        ("event", None),
    ]


# ============================================================================
# Wiring helpers
# ============================================================================

def _landing(cell, x, y):
    """Via and via2 stacked on a met2 landing, from a met1 track to met3 above."""
    half_x, half_y = LANDING[0] / 2, LANDING[1] / 2
    rect(cell, "met2", round(x - half_x, 3), round(y - half_y, 3), round(x + half_x, 3),
         round(y + half_y, 3))
    cut(cell, "via", x, y)
    cut(cell, "via2", x, y)


def _riser(cell, x, low, high, width=RISER):
    return rect(cell, "met3", round(x - width / 2, 3), round(low, 3), round(x + width / 2, 3),
                round(high, 3))


def _strap_drop(cell, x, y, met3=True, edge=None):
    """From a met1 rail through met2 and met3 to the met4 strap.

    With an edge, the met3 pad runs up to it and merges with the mirrored
    neighbour's instead of facing it across the edge.
    """
    _landing(cell, x, y)
    if met3 and edge is not None:
        half = tech.RULES["m3.1"] / 2 + 0.095
        rect(cell, "met3", round(x - half, 3), round(y - half, 3), round(x + half, 3), edge)
    elif met3:
        pad(cell, "met3", x, y)
    cut(cell, "via3", x, y)
    pad(cell, "met4", x, y)


def _label_probed(top, logic):
    """The strip's own labels of the probed nets, repeated in the pixel's top cell."""
    layout = top.layout()
    texts = {shape.dtext.string: shape.dtext
             for shape in logic.shapes(layer(layout, "met1_label")).each() if shape.is_text()}
    for net in PROBED:
        if net not in texts:
            raise LayoutError(f"the pixel's strip has no track labelled {net}")
        text = texts[net]
        top.shapes(layer(layout, "met1_label")).insert(
            kdb.DText(net, kdb.DTrans(round(STRIP_X + text.x, 3), round(fp.LOGIC_Y + text.y, 3))))


def _comparator_pins(cell):
    """Net -> (x, top) of the comparator's met3 pins, in the comparator's frame."""
    found = {}
    layout = cell.layout()
    for shape in cell.shapes(layer(layout, "met3_label")).each():
        if shape.is_text():
            text = shape.dtext
            found[text.string] = text.x
    boxes = kdb.Region(cell.shapes(layer(layout, "met3_pin")))
    top = boxes.bbox().top * layout.dbu
    return {net: (round(x, 3), round(top, 3)) for net, x in found.items()}


# ============================================================================
# Cell
# ============================================================================

def build(layout, sizes_path="sizes/pixel.toml", comparator_sizes="sizes/comparator.toml"):
    sizes = load_sizes(sizes_path)
    top = layout.create_cell("octopus_pixel")
    rect(top, "boundary", 0.0, 0.0, fp.PITCH_X, fp.PITCH_Y)

    # comparator
    comparator = octopus_comparator.build(layout, comparator_sizes)
    cx, cy = fp.COMPARATOR_ORIGIN
    place(top, comparator, cx, cy)
    pins = {net: (round(cx + x, 3), round(cy + y, 3))
            for net, (x, y) in _comparator_pins(comparator).items()}

    # logic strip, with the line nets pinned to their tracks
    lines = {**fp.ROW_LINES, **fp.GLOBAL_LINES}
    fixed = {}
    for net, y in lines.items():
        if y < fp.TRACK_FIRST:
            continue
        index = (y - fp.TRACK_FIRST) / fp.TRACK_PITCH
        if abs(index - round(index)) > 1e-6 or not 0 <= round(index) < fp.TRACKS:
            raise LayoutError(f"line {net} at {y} um is off the channel tracks")
        fixed[net] = round(index)
    ports = {
        "pd":        [pins["pd"][0] - STRIP_X],
        "out":       [pins["out"][0] - STRIP_X],
        "event":     [EVENT_X - STRIP_X],
        "vbn":       [pins["vbn"][0] - STRIP_X],
        "rst_col":   [fp.COLUMN_LINES["rst_col"] - STRIP_X],
        "req_col_n": [fp.COLUMN_LINES["req_col_n"] - STRIP_X],
    }
    logic = strip(layout, "pixel_logic", columns(sizes),
                  first=round(fp.TRACK_FIRST - fp.LOGIC_Y, 3), pitch=fp.TRACK_PITCH,
                  count=fp.TRACKS, p_top=round(fp.PMOS_TOP - fp.LOGIC_Y, 3),
                  ports=ports, fixed=fixed, reserved=set(fixed.values()),
                  span=(fp.RAIL_INSET - STRIP_X, fp.PITCH_X - fp.RAIL_INSET - STRIP_X),
                  well=(-STRIP_X, fp.PITCH_X - STRIP_X, round(fp.PITCH_Y - fp.LOGIC_Y, 3)),
                  implant=(-STRIP_X, fp.PITCH_X - STRIP_X, round(fp.PITCH_Y - fp.LOGIC_Y, 3)))
    place(top, logic.cell, STRIP_X, fp.LOGIC_Y)
    track = {net: round(fp.LOGIC_Y + y, 3) for net, y in logic.tracks.items()}
    _label_probed(top, logic.cell)
    vss_y = round(fp.LOGIC_Y + logic.vss_y, 3)
    vdd_y = round(fp.LOGIC_Y + logic.vdd_y, 3)

    # horizontal lines
    half = fp.LINE_WIDTH / 2
    for net, y in lines.items():
        line = rect(top, "met2", 0.0, round(y - half, 3), fp.PITCH_X, round(y + half, 3))
        pin(top, "met2", Box(0.0, line.bottom, 0.5, line.top), net)
        if net in fixed:
            for x in logic.cuts[net]:
                cut(top, "via", round(STRIP_X + x, 3), y)

    # column lines
    for net, x in fp.COLUMN_LINES.items():
        column = _riser(top, x, 0.0, fp.PITCH_Y, fp.COLUMN_WIDTH)
        pin(top, "met3", Box(column.left, 0.0, column.right, 0.5), net)
        _landing(top, x, track[net])

    # comparator pins up to the band, vbn on to its track for the event buffer
    x, ceiling = pins["vbot"]
    _riser(top, x, ceiling - 0.3, lines["vbot"] + 0.2, 0.37)
    cut(top, "via2", x, lines["vbot"])
    x, ceiling = pins["vbn"]
    cut(top, "via2", x, lines["vbn"])
    for net in ("vbn", "out", "pd"):
        x, ceiling = pins[net]
        _riser(top, x, ceiling - 0.3, track[net] + 0.2, 0.37)
        _landing(top, x, track[net])
    x, ceiling = pins["vdd"]
    _riser(top, x, ceiling - 0.3, fp.PITCH_Y, 0.37)
    _strap_drop(top, x, vdd_y, met3=False)
    x, ceiling = pins["vss"]
    _strap_drop(top, x, vss_y, met3=False)

    # supply straps
    for net, (bottom, strap_top) in fp.STRAPS.items():
        strap = rect(top, "met4", 0.0, bottom, fp.PITCH_X, strap_top)
        pin(top, "met4", Box(0.0, strap.bottom, 0.5, strap.top), net)
    for x in VSS_DROPS:
        _strap_drop(top, x, vss_y)
    for x in VDD_DROPS:
        _strap_drop(top, x, vdd_y, edge=fp.PITCH_Y)

    # photodiode, contacted along its top edge to the comparator's pd column
    d1 = sizes["d1"]
    diode = photodiode(layout, "pixel_photodiode", d1["w"], d1["l"], contact="top")
    px, py = PHOTODIODE
    place(top, diode.cell, px, py)
    contact_y = round(py + diode.contact.center[1], 3)
    reach_x = round(px + diode.contact.left + 0.2, 3)
    cut(top, "mcon", reach_x, contact_y)
    pad(top, "met1", reach_x, contact_y)
    cut(top, "via", reach_x, contact_y)
    x = pins["pd"][0]
    rect(top, "met2", round(x - LANDING[0] / 2, 3), round(contact_y - LANDING[1] / 2, 3),
         round(reach_x + 0.185, 3), round(contact_y + LANDING[1] / 2, 3))
    cut(top, "via2", x, contact_y)

    # pd capacitor: top plate to the pd column on met4, bottom plate to the vss strap
    c1 = sizes["c1"]
    cap = mim_cap(layout, "pixel_c1", c1["w"], c1["l"])
    ox, oy = C1_ORIGIN
    place(top, cap.cell, ox, oy)
    y = round(oy + cap.capm.center[1], 3)
    rect(top, "met4", round(ox + cap.top.right - 0.5, 3), round(y - 0.25, 3),
         round(x + 0.25, 3), round(y + 0.25, 3))
    cut(top, "via3", x, y)
    _vss_plate(top, cap, ox, oy, vss_y)

    # event capacitor: top plate through a met3 riser to the event track
    c2 = sizes["c2"]
    cap = mim_cap(layout, "pixel_c2", c2["w"], c2["l"])
    ox, oy = C2_ORIGIN
    place(top, cap.cell, ox, oy)
    y = round(oy + cap.capm.center[1], 3)
    rect(top, "met4", round(EVENT_X - 0.25, 3), round(y - 0.25, 3),
         round(ox + cap.top.left + 0.5, 3), round(y + 0.25, 3))
    cut(top, "via3", EVENT_X, y)
    _riser(top, EVENT_X, y - 0.25, track["event"] + 0.2)
    _landing(top, EVENT_X, track["event"])
    _vss_plate(top, cap, ox, oy, vss_y)

    # ports without a line
    x, ceiling = pins["pd"]
    pin(top, "met3", Box(round(x - 0.185, 3), round(ceiling - 0.6, 3), round(x + 0.185, 3),
                         ceiling), "pd")

    _implants_to_edge(top)
    return top


def _implants_to_edge(top):
    """Implant closer to the pixel edge than half its spacing is carried to the edge.

    The comparator's guard rings stop 55 nm and 15 nm inside the edges at x = 0
    and y = 0, so the mirrored neighbour's rings would face them 110 and 30 nm
    away; carried to the edge, the two merge.
    """
    layout = top.layout()
    reach = R["nsd.1"] / 2
    for name in ("nsdm", "psdm"):
        region = kdb.Region(top.begin_shapes_rec(layer(layout, name))).merged()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            left, bottom, right, top_y = (round(box.left, 3), round(box.bottom, 3),
                                          round(box.right, 3), round(box.top, 3))

            # each side in turn from the box grown so far, so that no corner notch is left
            if 1e-6 < left < reach:
                rect(top, name, 0.0, bottom, left, top_y)
                left = 0.0
            if 1e-6 < bottom < reach:
                rect(top, name, left, 0.0, right, bottom)
                bottom = 0.0
            if 1e-6 < fp.PITCH_X - right < reach:
                rect(top, name, right, bottom, fp.PITCH_X, top_y)
                right = fp.PITCH_X
            if 1e-6 < fp.PITCH_Y - top_y < reach:
                rect(top, name, left, top_y, right, fp.PITCH_Y)


def _vss_plate(top, cap, ox, oy, vss_y):
    """Bottom plate up to the vss strap on met3."""
    x = round(ox + cap.capm.center[0], 3)
    rect(top, "met3", round(x - 0.5, 3), round(oy + cap.plate.top - 0.1, 3), round(x + 0.5, 3),
         round(vss_y + 0.25, 3))
    cut(top, "via3", x, vss_y)
    pad(top, "met4", x, vss_y)


# ============================================================================
# Mirrored cluster
# ============================================================================

def cluster(layout, pixel, name="octopus_cluster2x2"):
    """Four pixels mirrored about their shared edges, the tile's unit."""
    top = layout.create_cell(name)
    width, height = round(2 * fp.PITCH_X / tech.DBU), round(2 * fp.PITCH_Y / tech.DBU)
    for trans in (kdb.Trans(kdb.Trans.R0, 0, 0),
                  kdb.Trans(kdb.Trans.M90, width, 0),
                  kdb.Trans(kdb.Trans.M0, 0, height),
                  kdb.Trans(kdb.Trans.R180, width, height)):
        top.insert(kdb.CellInstArray(pixel.cell_index(), trans))
    return top
