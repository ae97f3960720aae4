# ----------------------------------------------------------------------------
# ring.py : closed tap ring contacted to met1
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from kapode import tech
from kapode.layout.draw import Box, LayoutError, centres, check_size, rect
from kapode.layout.via import cut

R = tech.RULES

TAP_WIDTH  = round(R["licon.1"] + 2 * R["licon.5a"] + 0.09, 3)   # 0.34
MET1_WIDTH = round(R["via.1a"] + 2 * R["via.4a"], 3)             # 0.26, a via1 where a track crosses


@dataclass
class Ring:
    cell: object
    kind: str
    inner: Box          # tap inner edge
    outer: Box          # tap outer edge
    centre: Box         # centre line of the ring

    def crossing(self, side, y):
        """Centre of the ring's met1 on the left or right side at height y."""
        if not self.centre.bottom < y < self.centre.top:
            raise LayoutError(f"y = {y} um does not cross the ring")
        return (self.centre.left if side == "left" else self.centre.right, y)


def _sides(outer, width):
    """The four rectangles of a ring of given width inside outer."""
    return [
        Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        Box(outer.left, outer.top - width, outer.right, outer.top),
        Box(outer.left, outer.bottom, outer.left + width, outer.top),
        Box(outer.right - width, outer.bottom, outer.right, outer.top),
    ]


def guard_ring(layout, name, inner, kind):
    """Tap ring around a region, p+ in the substrate or n+ in an nwell.

    inner is the region that the ring encloses, given as its tap inner edge.
    The n ring draws the nwell over everything it encloses.
    """
    if kind not in ("p", "n"):
        raise LayoutError(f"ring kind {kind!r} is neither p nor n")
    for value in (inner.left, inner.bottom, inner.right, inner.top):
        check_size(f"{name} ring edge", abs(value), 0.0)
    if inner.width < 1.0 or inner.height < 1.0:
        raise LayoutError(f"{name}: ring interior {inner.width} x {inner.height} um is too small")

    cell = layout.create_cell(name)
    outer = inner.grown(TAP_WIDTH)
    half = TAP_WIDTH / 2
    centre = inner.grown(half)

    # tap, li and met1 rings
    for side in _sides(outer, TAP_WIDTH):
        rect(cell, "tap", side.left, side.bottom, side.right, side.top)
    li = R["li.1"]
    for side in _sides(outer.grown(-(TAP_WIDTH - li) / 2), li):
        rect(cell, "li", side.left, side.bottom, side.right, side.top)
    for side in _sides(outer.grown(-(TAP_WIDTH - MET1_WIDTH) / 2), MET1_WIDTH):
        rect(cell, "met1", side.left, side.bottom, side.right, side.top)

    # contacts along each side, clear of the corners
    licon, mcon = R["licon.1"], R["ct.1"]
    keep = TAP_WIDTH + R["licon.7"]
    for cut_name, size, space in (("licon", licon, R["licon.2"]), ("mcon", mcon, R["ct.2"])):
        for x in centres(outer.left + keep, outer.right - keep, size, space, 0.0):
            cut(cell, cut_name, x, centre.bottom)
            cut(cell, cut_name, x, centre.top)
        for y in centres(outer.bottom + keep, outer.top - keep, size, space, 0.0):
            cut(cell, cut_name, centre.left, y)
            cut(cell, cut_name, centre.right, y)

    # implant and well
    margin = R["nsd.5a"]
    implant = "psdm" if kind == "p" else "nsdm"
    for side in _sides(outer.grown(margin), TAP_WIDTH + 2 * margin):
        rect(cell, implant, side.left, side.bottom, side.right, side.top)
    if kind == "n":
        well = outer.grown(R["difftap.10"])
        rect(cell, "nwell", well.left, well.bottom, well.right, well.top)

    return Ring(cell, kind, inner, outer, centre)
