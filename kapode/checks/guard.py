# ----------------------------------------------------------------------------
# guard.py : closed, contacted tap rings around matched primitives
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as kdb

from kapode.tech import DBU, LAYERS

# ============================================================================
# Limits
# ============================================================================

MAX_UNCONTACTED_UM = 1.0                       # ring centre line without licon
PRIMITIVE_PREFIXES = ("matched_pair", "mirror")
GDS_HEADER         = b"\x00\x06\x00\x02"       # HEADER record, 2-byte integer
RING_LAYERS        = ("tap", "licon", "li", "mcon", "met1")


class CheckError(Exception):
    """The check cannot run on this file."""


def um(value):
    """Database units as a um string."""
    return f"{value * DBU:.3f}"


# ============================================================================
# Reading
# ============================================================================

def load(path, top=None):
    """Read a GDS file and return the layout and its top cell."""
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file at {path}")

    # klayout also reads OASIS, DXF and CIF, so the GDS header is checked first
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file (no HEADER record)")

    # reader warnings would land among the report lines, a damaged stream still raises
    options = kdb.LoadLayoutOptions()
    options.warn_level = 0
    layout = kdb.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"no cell {top} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has several top cells ({names}), name one as TOP")
    return layout, tops[0]


def flat(layout, cell, name):
    """Shapes of one layer under cell, flattened into cell coordinates."""
    index = layout.find_layer(kdb.LayerInfo(*LAYERS[name]))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def primitives(layout, top):
    """Matched primitives under top as (cell name, origin, diff bounding box)."""
    diff = layout.find_layer(kdb.LayerInfo(*LAYERS["diff"]))
    found = []

    # array members come out one at a time
    walk = top.begin_instances_rec()
    while not walk.at_end():
        cell = walk.inst_cell()
        if cell.name.startswith(PRIMITIVE_PREFIXES):
            placement = walk.trans() * walk.inst_trans()
            devices = kdb.Region()
            if diff is not None:
                devices = kdb.Region(cell.begin_shapes_rec(diff))
            found.append((cell.name, placement.disp,
                          devices.transformed(placement).bbox()))
        walk.next()
    return found


# ============================================================================
# Rings
# ============================================================================

def holes(region):
    """Every hole of the merged region as (polygon, hole polygon)."""
    found = []
    for polygon in region.merged().each():
        for number in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(number)))
            found.append((polygon, hole))
    return found


def enclosing(rings, box):
    """Indices of the rings whose hole contains box, innermost first."""
    around = [index for index, (_, hole) in enumerate(rings)
              if box.inside(hole.bbox())
              and (kdb.Region(box) - kdb.Region(hole)).is_empty()]
    return sorted(around, key=lambda index: rings[index][1].area())


def ring_width(polygon, hole):
    """Widest frame around the hole that lies wholly on the ring, in dbu."""
    ring = kdb.Region(polygon)
    inner = kdb.Region(hole)
    low = 0
    high = max(polygon.bbox().width(), polygon.bbox().height())

    while low < high:
        middle = (low + high + 1) // 2
        frame = kdb.Region(hole.sized(middle)) - inner
        if (frame - ring).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


def overlap(first, second):
    """True when two boxes share area, not just an edge."""
    return (first.left < second.right and second.left < first.right
            and first.bottom < second.top and second.bottom < first.top)


def longest_gap(hole, width, licons):
    """Longest stretch of ring centre line without licon, and its midpoint.

    Only Manhattan rings are handled. The centre line is the hole grown by
    half the ring width, and every coordinate is doubled here to keep that
    half width on whole database units. A licon covers the stretch of an
    edge that its projection spans when it lies in that edge's band.
    """
    doubled = kdb.Polygon([kdb.Point(2 * point.x, 2 * point.y)
                           for point in hole.each_point_hull()])
    centre = doubled.sized(width)
    boxes = [kdb.Box(2 * box.left, 2 * box.bottom, 2 * box.right, 2 * box.top)
             for box in (polygon.bbox() for polygon in licons.each())]

    # licon projections along the centre line
    edges = []
    covered = []
    offset = 0
    for edge in centre.each_edge():
        band = edge.bbox().enlarged(width, width)
        horizontal = edge.dy() == 0
        start, end = (edge.p1.x, edge.p2.x) if horizontal else (edge.p1.y, edge.p2.y)

        for box in boxes:
            if not overlap(box, band):
                continue
            low, high = (box.left, box.right) if horizontal else (box.bottom, box.top)
            low, high = max(low, min(start, end)), min(high, max(start, end))
            if low > high:
                continue
            if end >= start:
                covered.append((offset + low - start, offset + high - start))
            else:
                covered.append((offset + start - high, offset + start - low))

        edges.append((offset, edge))
        offset += abs(end - start)
    total = offset

    # longest uncovered stretch, wrapping round the ring
    covered.sort()
    reach = covered[0][1]
    gap, gap_start = 0, reach
    for low, high in covered[1:]:
        if low - reach > gap:
            gap, gap_start = low - reach, reach
        reach = max(reach, high)
    if total - reach + covered[0][0] > gap:
        gap, gap_start = total - reach + covered[0][0], reach

    # midpoint back to um
    middle = (gap_start + gap / 2) % total
    for offset, edge in edges:
        length = edge.length()
        if offset <= middle <= offset + length:
            fraction = (middle - offset) / length
            x = edge.p1.x + (edge.p2.x - edge.p1.x) * fraction
            y = edge.p1.y + (edge.p2.y - edge.p1.y) * fraction
            break
    return gap / 2, (x * DBU / 2, y * DBU / 2)


def contact_faults(polygon, hole, layers, met1_closed):
    """What the tap ring lacks to count as contacted, as short phrases."""
    faults = []
    width = ring_width(polygon, hole)
    frame = kdb.Region(hole.sized(width)) - kdb.Region(hole)
    licons = layers["licon"].overlapping(frame)

    # licon along the ring
    if any(edge.dx() and edge.dy() for edge in hole.each_edge()):
        faults.append("ring is not Manhattan, licon spacing not checked")
    elif licons.is_empty():
        faults.append("no licon on the tap ring")
    else:
        gap, (x, y) = longest_gap(hole, width, licons)
        if gap > round(MAX_UNCONTACTED_UM / DBU):
            faults.append(f"{um(gap)} um of ring without licon near "
                          f"({x:.3f}, {y:.3f}) um, over {MAX_UNCONTACTED_UM:.3f} um")

    # li, mcon and met1 over it
    bare = licons.not_inside(layers["li"]).count()
    if bare:
        faults.append(f"no li over {bare} ring licon(s)")
    mcons = layers["mcon"].overlapping(frame).inside(layers["li"]).inside(layers["met1"])
    if mcons.is_empty():
        faults.append("no mcon between ring li and met1")
    if not met1_closed:
        faults.append("no closed met1 ring")
    return faults


# ============================================================================
# Check
# ============================================================================

def check(path, top=None):
    """Check every matched primitive under top, returning (ok, report lines)."""
    try:
        layout, cell = load(path, top)
    except CheckError as error:
        return False, [f"fail guard: {error}"]

    found = primitives(layout, cell)
    if not found:
        patterns = ", ".join(prefix + "*" for prefix in PRIMITIVE_PREFIXES)
        return False, [f"fail guard: no matched primitive ({patterns}) "
                       f"under {cell.name} in {path}"]

    layers = {name: flat(layout, cell, name) for name in RING_LAYERS}
    for name in ("li", "met1"):
        layers[name] = layers[name].merged()
    layers["licon"].merged_semantics = False
    layers["mcon"].merged_semantics = False
    tap_rings = holes(layers["tap"])
    met1_rings = holes(layers["met1"])

    ok = True
    lines = []
    faults_by_ring = {}
    for name, origin, box in found:
        where = f"{name} at ({um(origin.x)}, {um(origin.y)}) um"
        if box.empty():
            ok = False
            lines.append(f"fail guard: {where} has no diff to guard")
            continue

        around = enclosing(tap_rings, box)
        if not around:
            ok = False
            lines.append(f"fail guard: no guard ring around {where}")
            continue

        # any enclosing ring will do, the innermost one is reported
        met1_closed = bool(enclosing(met1_rings, box))
        faults = []
        for index in around:
            key = (index, met1_closed)
            if key not in faults_by_ring:
                polygon, hole = tap_rings[index]
                faults_by_ring[key] = contact_faults(polygon, hole, layers, met1_closed)
            if not faults_by_ring[key]:
                faults = []
                break
            faults = faults or faults_by_ring[key]

        if faults:
            ok = False
            lines.append(f"fail guard: ring around {where} is not contacted: "
                         + "; ".join(faults))
        else:
            lines.append(f"pass guard: {where}")
    return ok, lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kapode.checks.guard",
        description="Check that every matched primitive sits in a closed, "
                    "contacted tap ring.")
    parser.add_argument("gds", metavar="FILE.gds")
    parser.add_argument("top", metavar="TOP", nargs="?",
                        help="top cell, needed when the file has several")
    args = parser.parse_args(argv)

    ok, lines = check(args.gds, args.top)
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
