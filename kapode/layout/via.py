# ----------------------------------------------------------------------------
# via.py : via stacks and labelled pins
# ----------------------------------------------------------------------------

import klayout.db as kdb

from kapode import tech
from kapode.layout.draw import LayoutError, layer, rect

R = tech.RULES

# cut size and the square pad that meets every enclosure rule on all sides
CUT = {
    "licon": R["licon.1"],
    "mcon":  R["ct.1"],
    "via":   R["via.1a"],
    "via2":  R["via2.1a"],
    "via3":  R["via3.1"],
}

PAD = {
    "li":   0.33,                                     # li.6 area, square
    "met1": round(R["via.1a"] + 2 * R["via.5a"], 3),   # 0.32
    "met2": round(R["via2.1a"] + 2 * R["via2.5"], 3),  # 0.37
    "met3": 0.49,                                     # m3.6 area, square
    "met4": 0.49,                                     # m4.4a area, square
}


def pad(cell, metal, x, y, size=None):
    """Square landing pad centred on (x, y)."""
    half = (size or PAD[metal]) / 2
    return rect(cell, metal, x - half, y - half, x + half, y + half)


def cut(cell, name, x, y):
    half = CUT[name] / 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, bottom, top):
    """Cuts and pads from one routing layer up to another at (x, y)."""
    order = tech.METALS
    if bottom not in order or top not in order:
        raise LayoutError(f"via stack from {bottom} to {top}: unknown layer")
    low, high = order.index(bottom), order.index(top)
    if low >= high:
        raise LayoutError(f"via stack from {bottom} to {top} goes nowhere")
    for index in range(low, high + 1):
        pad(cell, order[index], x, y)
    for index in range(low, high):
        cut(cell, tech.CUTS[order[index]], x, y)


def pin(cell, metal, box, net):
    """Pin shape and text label of a port on a metal layer."""
    rect(cell, f"{metal}_pin", box.left, box.bottom, box.right, box.top)
    x, y = box.center
    text = kdb.DText(net, kdb.DTrans(x, y))
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(text)
