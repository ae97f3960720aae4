# ----------------------------------------------------------------------------
# stack.py : ringed finger rows stacked with a met3 channel
# ----------------------------------------------------------------------------

from kapode import tech
from kapode.layout.draw import Box, LayoutError, place, rect
from kapode.layout.ring import TAP_WIDTH, guard_ring
from kapode.layout.mos import TRACK
from kapode.layout.via import cut, pin

CLEAR       = 0.30   # row edge to the ring's inner tap edge
GROUP_GAP   = 0.50   # between an nwell group and a substrate group
CHANNEL_GAP = 0.60   # ring to the first channel column
COLUMN      = round(tech.RULES["via2.1a"] + 2 * tech.RULES["via2.5"], 3)   # 0.37, met3
COLUMN_PITCH = 0.70                                                         # above m3.2
VIA2_REACH  = 0.20                                                          # met2 past via2 centre


def stack(layout, top, groups, columns, ports):
    """Place groups of rows, each row in its own ring, and route the tracks.

    groups is a list of lists of Row, bottom first. Rows of one group share
    the ring side between them, so a group is one well. columns orders the
    nets of the met3 channel on the right, and ports names those that get a
    pin at the top of the cell.
    """
    placed = []
    y = 0.0
    for number, group in enumerate(groups):
        kinds = {row.kind for row in group}
        if len(kinds) != 1:
            raise LayoutError("a ring group holds rows of one device kind")
        kind = kinds.pop()
        if number:
            y += GROUP_GAP + TAP_WIDTH
        width = max(row.box.width for row in group) + 2 * CLEAR
        for index, row in enumerate(group):
            if index:
                y += TAP_WIDTH
            box = row.box
            inner = Box(0.0, y, round(width, 3), round(y + box.height + 2 * CLEAR, 3))
            dx = round(CLEAR - box.left, 3)
            dy = round(y + CLEAR - box.bottom, 3)
            place(top, row.cell, dx, dy)
            ring = guard_ring(layout, f"ring_{row.cell.name}", inner, "p" if kind == "n" else "n")
            place(top, ring.cell, 0.0, 0.0)
            placed.append((row, ring, dx, dy))
            y = inner.top
        y += TAP_WIDTH

    right = max(ring.outer.right for _, ring, _, _ in placed)
    first = right + CHANNEL_GAP + COLUMN / 2
    column_x = {net: round(first + index * COLUMN_PITCH, 3) for index, net in enumerate(columns)}

    # tracks out to the channel
    reach = {}
    for row, ring, dx, dy in placed:
        for net, track_y in row.tracks.items():
            if net not in column_x:
                raise LayoutError(f"net {net} of {row.cell.name} has no channel column")
            y_abs = round(dy + track_y, 3)
            x_start = round(dx + row.span[1], 3)
            x_end = column_x[net] + VIA2_REACH
            rect(top, "met2", x_start - TRACK, y_abs - TRACK / 2, x_end, y_abs + TRACK / 2)
            cut(top, "via2", column_x[net], y_abs)
            if net == row.body:
                cut(top, "via", *ring.crossing("right", y_abs))
            low, high = reach.get(net, (y_abs, y_abs))
            reach[net] = (min(low, y_abs), max(high, y_abs))

    # channel columns, with pins at the top
    ceiling = y + 1.0
    for net, x in column_x.items():
        if net not in reach:
            raise LayoutError(f"channel column {net} meets no track")
        low, high = reach[net]
        top_y = ceiling if net in ports else high + VIA2_REACH + 0.045
        rect(top, "met3", x - COLUMN / 2, low - VIA2_REACH - 0.045, x + COLUMN / 2, top_y)
        if net in ports:
            pin(top, "met3", Box(x - COLUMN / 2, ceiling - 0.6, x + COLUMN / 2, ceiling), net)
    missing = set(ports) - set(column_x)
    if missing:
        raise LayoutError(f"ports without a column: {sorted(missing)}")
    return placed
