# ----------------------------------------------------------------------------
# block.py : logic strip with its ports at the ends
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from kapode import tech
from kapode.layout import cmos
from kapode.layout.draw import Box, LayoutError, layer, rect
from kapode.layout.logic import END_REACH, strip
from kapode.layout.via import cut, pin

R = tech.RULES

PITCH      = 0.46    # channel track pitch
STUB       = 0.28    # met2 wire out of a port
STUB_END   = round(R["via.1a"] / 2 + R["via.5a"], 3)
MOST       = 80      # tracks tried before a strip is given up

# A gate contact on the first or last track can sit beside a region whose li
# runs to the rail, so the track keeps li.3 from that li and licon.9 from
# the PMOS implant.
MARGIN     = 0.345


@dataclass
class Block:
    """A placed-once layout with ports on its left and right sides.

    pins maps a net to (side, y) pairs in the block's frame, where a met2
    wire of width STUB meets the side of box.
    """
    cell: object
    box: Box
    pins: dict
    vss_y: float
    vdd_y: float
    rails: tuple
    devices: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)    # net -> (y, x) on its met1 track


def _ceil(value):
    step = tech.GRID * tech.DBU
    return round(math.ceil(round(value / step, 6)) * step, 3)


def logic_block(layout, name, fets, left=(), right=(), fixed=None, first=None, count=None,
                p_top=None, labels=True):
    """One strip of the transistors, with the nets of left and right as ports.

    Without first, count and p_top the strip takes the fewest tracks that
    route it.
    """
    both = sorted(set(left) & set(right))
    if both:
        raise LayoutError(f"{name}: port {' '.join(both)} is on both sides")
    columns = cmos.columns(fets)
    n_width = max((fet.w for fet in fets if fet.kind == "n"), default=0.0)
    p_width = max((fet.w for fet in fets if fet.kind == "p"), default=0.0)
    ports = {net: ["left"] for net in left}
    ports.update({net: ["right"] for net in right})
    if first is None:
        first = _ceil(n_width + MARGIN)
    counts = [count] if count else range(2, MOST + 1)
    made = None
    for tracks in counts:
        top = p_top if p_top is not None else \
            _ceil(first + (tracks - 1) * PITCH + MARGIN + p_width)
        try:
            made = strip(layout, name, columns, first=first, pitch=PITCH, count=tracks,
                         p_top=top, ports={net: list(xs) for net, xs in ports.items()},
                         fixed=fixed, labels=labels)
            break
        except LayoutError as error:
            roomless = "no room" in str(error) or "found no track" in str(error)
            if count is not None or not roomless:
                raise
            layout.delete_cell(layout.cell(name).cell_index()) if layout.cell(name) else None
    if made is None:
        raise LayoutError(f"{name}: no strip of up to {MOST} tracks routes it")

    # met2 out of each port to the side of the block
    cell = made.cell
    box = cell.dbbox()
    side_x = {"left": round(box.left, 3), "right": round(box.right, 3)}
    pins = {}
    for net, sides in ports.items():
        side = sides[0]
        x = round(made.left - END_REACH, 3) if side == "left" else round(made.right + END_REACH, 3)
        y = made.tracks[net]
        cut(cell, "via", x, y)
        if side == "left":
            rect(cell, "met2", side_x[side], round(y - STUB / 2, 3), round(x + STUB_END, 3),
                 round(y + STUB / 2, 3))
        else:
            rect(cell, "met2", round(x - STUB_END, 3), round(y - STUB / 2, 3), side_x[side],
                 round(y + STUB / 2, 3))
        pins.setdefault(net, []).append((side, y))
    box = cell.dbbox()
    return Block(cell, Box(round(box.left, 3), round(box.bottom, 3), round(box.right, 3),
                           round(box.top, 3)),
                 pins, made.vss_y, made.vdd_y, (made.left, made.right), made.devices,
                 {net: (y, made.cuts[net][0]) for net, y in made.tracks.items()})


def label_pins(block, ports, supply_metal="met1"):
    """Pins of a block drawn as a top cell: the port wires and the rails."""
    cell = block.cell
    for net in ports:
        if net in ("vss", "vdd"):
            y = block.vss_y if net == "vss" else block.vdd_y
            left, right = block.rails
            pin(cell, supply_metal, Box(left, round(y - 0.17, 3), round(left + 0.5, 3),
                                        round(y + 0.17, 3)), net)
            continue
        if net not in block.pins:
            raise LayoutError(f"{cell.name}: port {net} has no wire out")
        side, y = block.pins[net][0]
        x = block.box.left if side == "left" else block.box.right
        low, high = (x, round(x + 0.3, 3)) if side == "left" else (round(x - 0.3, 3), x)
        pin(cell, "met2", Box(low, round(y - STUB / 2, 3), high, round(y + STUB / 2, 3)), net)


def insert_text(cell, metal, net, x, y):
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(kdb.DText(net, kdb.DTrans(x, y)))
