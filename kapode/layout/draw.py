# ----------------------------------------------------------------------------
# draw.py : layout database, layers and boxes in um
# ----------------------------------------------------------------------------

import klayout.db as kdb

from kapode import tech


class LayoutError(ValueError):
    """A size or position that the kit's rules or grid refuse."""


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def dbu(value_um):
    """Position in database units, refusing a value off the grid."""
    try:
        return tech.to_dbu(value_um)
    except ValueError as error:
        raise LayoutError(str(error)) from None


def grid_down(value_um):
    """Round down to the grid, for centred placements."""
    step = tech.GRID
    return round(value_um / tech.DBU) // step * step * tech.DBU


def centres(start, stop, size, space, margin):
    """Centres of as many cuts of a size and spacing as fit between two edges."""
    room = stop - start - 2 * margin
    count = int((room + space) // (size + space) + 1e-9)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + margin + grid_down((room - used) / 2) + size / 2
    return [round(first + index * (size + space), 3) for index in range(count)]


def check_size(name, value_um, minimum):
    """A drawn size must sit on the grid and meet its minimum."""
    if value_um < minimum - 1e-9:
        raise LayoutError(f"{name} = {value_um} um is below the minimum of {minimum} um")
    dbu(value_um)


class Box:
    """Axis-aligned rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def united(self, other):
        if other is None:
            return self
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"


def rect(cell, name, left, bottom, right, top):
    """Draw one rectangle on a named layer, corners in um on the grid."""
    if right <= left or top <= bottom:
        raise LayoutError(f"empty {name} box {left}, {bottom}, {right}, {top}")
    box = kdb.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return Box(left, bottom, right, top)


def place(parent, child, x, y, mirror_x=False):
    """Place a child cell with its origin at (x, y) um."""
    trans = kdb.Trans(0, mirror_x, dbu(x), dbu(y))
    return parent.insert(kdb.CellInstArray(child.cell_index(), trans))
