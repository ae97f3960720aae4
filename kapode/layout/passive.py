# ----------------------------------------------------------------------------
# passive.py : MIM capacitor and n+ photodiode
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from kapode import tech
from kapode.layout.draw import Box, LayoutError, centres, check_size, rect
from kapode.layout.via import cut

R = tech.RULES

# ============================================================================
# Margins (um)
# ============================================================================

PLATE_MARGIN = R["capm.3"]                        # 0.14, met3 plate past capm
TOP_MARGIN   = R["capm.4"]                        # 0.14, capm past via3
MET4_MARGIN  = R["m4.3"]                          # 0.065, met4 past via3
EDGE_INSET   = R["licon.5c"]                      # 0.06, diff past licon across the column
END_INSET    = max(R["licon.5c"], R["li.5"])      # 0.08, keeps the li strip on the diff

SIDES = ("left", "right", "bottom", "top")


@dataclass
class Mim:
    cell: object
    capm: Box           # capacitor, w by l from the origin
    plate: Box          # met3 bottom plate
    top: Box            # met4 over the via3 array


@dataclass
class Photodiode:
    cell: object
    junction: Box       # diff and diode marker, w by l from the origin
    contact: Box        # li strip over the licon column


# ============================================================================
# MIM capacitor
# ============================================================================

def mim_cap(layout, name, w, l):
    """MIM capacitor on met3, its top plate taken up to met4.

    Magic reports w and l of the capm rectangle, which is drawn from the
    origin to (w, l). The caller keeps unrelated met3 at capm.11 from it.
    """
    check_size(f"{name} capm width", w, R["capm.1"])
    check_size(f"{name} capm length", l, R["capm.1"])

    cell = layout.create_cell(name)
    capm = rect(cell, "capm", 0.0, 0.0, w, l)
    outer = capm.grown(PLATE_MARGIN)
    plate = rect(cell, "met3", outer.left, outer.bottom, outer.right, outer.top)

    # via3 array on the capm
    size = R["via3.1"]
    columns = centres(0.0, w, size, R["via3.2"], TOP_MARGIN)
    rows = centres(0.0, l, size, R["via3.2"], TOP_MARGIN)
    for x in columns:
        for y in rows:
            cut(cell, "via3", x, y)

    # met4 top plate
    reach = size / 2 + MET4_MARGIN
    top = rect(cell, "met4", round(columns[0] - reach, 3), round(rows[0] - reach, 3),
               round(columns[-1] + reach, 3), round(rows[-1] + reach, 3))

    return Mim(cell, capm, plate, top)


# ============================================================================
# Photodiode
# ============================================================================

def photodiode(layout, name, w, l, contact="left"):
    """n+ diff to substrate diode with one licon column along an edge.

    Magic extracts the area and perimeter of the whole diff, contacts
    included, so they are exactly w * l and 2 (w + l). No met1 is drawn.
    """
    if contact not in SIDES:
        raise LayoutError(f"{name}: contact side {contact!r} is not one of {', '.join(SIDES)}")
    check_size(f"{name} diode width", w, R["difftap.1"])
    check_size(f"{name} diode length", l, R["difftap.1"])

    licon = R["licon.1"]
    vertical = contact in ("left", "right")
    across, along = (w, l) if vertical else (l, w)
    if across < licon + 2 * EDGE_INSET - 1e-9 or along < licon + 2 * END_INSET - 1e-9:
        raise LayoutError(f"{name}: diode {w} x {l} um is too small to hold one contact")

    cell = layout.create_cell(name)

    # junction
    junction = rect(cell, "diff", 0.0, 0.0, w, l)
    rect(cell, "diode", 0.0, 0.0, w, l)
    implant = junction.grown(R["nsd.5a"])
    rect(cell, "nsdm", implant.left, implant.bottom, implant.right, implant.top)

    # licon column and li strip
    if contact in ("left", "bottom"):
        middle = EDGE_INSET + licon / 2
    else:
        middle = across - EDGE_INSET - licon / 2
    middle = round(middle, 3)
    places = centres(0.0, along, licon, R["licon.2"], END_INSET)
    for place in places:
        if vertical:
            cut(cell, "licon", middle, place)
        else:
            cut(cell, "licon", place, middle)

    low = round(places[0] - licon / 2 - R["li.5"], 3)
    high = round(places[-1] + licon / 2 + R["li.5"], 3)
    near, far = round(middle - licon / 2, 3), round(middle + licon / 2, 3)
    if vertical:
        strip = rect(cell, "li", near, low, far, high)
    else:
        strip = rect(cell, "li", low, near, high, far)

    return Photodiode(cell, junction, strip)
