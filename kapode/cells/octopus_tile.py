# ----------------------------------------------------------------------------
# octopus_tile.py : 4x4 pixel tile and the 8x8 abutment array
# ----------------------------------------------------------------------------

import klayout.db as kdb

from kapode import floorplan as fp
from kapode import tech
from kapode import tile as netlists
from kapode.cells import octopus_pixel
from kapode.layout import Box, LayoutError, pin
from kapode.layout.draw import layer, rect

METALS = ["met2", "met3", "met4"]


# ============================================================================
# Pins
# ============================================================================

def pins_of(cell):
    """(net, metal, box in um) of every pin drawn in a cell's own shapes."""
    layout = cell.layout()
    found = []
    for metal in METALS:
        labels = [(shape.dtext.string, shape.dtext.x, shape.dtext.y)
                  for shape in cell.shapes(layer(layout, f"{metal}_label")).each()
                  if shape.is_text()]
        for shape in cell.shapes(layer(layout, f"{metal}_pin")).each():
            box = shape.dbox
            nets = {net for net, x, y in labels if box.contains(kdb.DPoint(x, y))}
            if len(nets) != 1:
                raise LayoutError(f"{cell.name}: a {metal} pin at {box} holds labels {sorted(nets)}")
            found.append((nets.pop(), metal, box))
    return found


def copy_pins(parent, child, trans, rename):
    """Pins of a placed child drawn again in the parent, under the names that rename gives.

    rename returns None for a pin that the parent does not bring out.
    """
    for net, metal, box in pins_of(child):
        name = rename(net)
        if name is None:
            continue
        moved = box.transformed(trans)
        pin(parent, metal, Box(round(moved.left, 3), round(moved.bottom, 3),
                               round(moved.right, 3), round(moved.top, 3)), name)


def pixel_trans(row, column):
    """Pixels mirrored about every shared edge: odd columns in x, odd rows in y."""
    x = (column + column % 2) * fp.PITCH_X
    y = (row + row % 2) * fp.PITCH_Y
    codes = {(0, 0): kdb.DTrans.R0, (1, 0): kdb.DTrans.M0, (0, 1): kdb.DTrans.M90,
             (1, 1): kdb.DTrans.R180}
    return kdb.DTrans(codes[row % 2, column % 2], x, y)


# ============================================================================
# Cells
# ============================================================================

def tile(layout, pixel=None):
    """The mirrored 2x2 cluster stepped twice in each direction, four pitches a side."""
    pixel = pixel or octopus_pixel.build(layout)
    side = netlists.TILE
    cluster = octopus_pixel.cluster(layout, pixel)
    top = layout.create_cell("octopus_tile4x4")
    rect(top, "boundary", 0.0, 0.0, side * fp.PITCH_X, side * fp.PITCH_Y)
    step = round(2 * fp.PITCH_X / tech.DBU)
    top.insert(kdb.CellInstArray(cluster.cell_index(), kdb.Trans(), kdb.Vector(step, 0),
                                 kdb.Vector(0, step), side // 2, side // 2))

    # row lines, globals and supplies at the left edge; columns at the bottom
    for row in range(side):
        for column in range(side):
            def rename(net, row=row, column=column):
                if net == "pd":
                    return netlists.pixel_net(net, row, column, side)
                if net in netlists.COLUMN_NETS:
                    return netlists.pixel_net(net, row, column, side) if row == 0 else None
                return netlists.pixel_net(net, row, column, side) if column == 0 else None
            copy_pins(top, pixel, pixel_trans(row, column), rename)
    return top


def array(layout):
    """2x2 tiles, the proof that the tile abuts to any array size."""
    tile_cell = tile(layout)
    side = netlists.TILE * netlists.ARRAY
    top = layout.create_cell("octopus_array8x8")
    rect(top, "boundary", 0.0, 0.0, side * fp.PITCH_X, side * fp.PITCH_Y)
    step = round(netlists.TILE * fp.PITCH_X / tech.DBU)
    top.insert(kdb.CellInstArray(tile_cell.cell_index(), kdb.Trans(), kdb.Vector(step, 0),
                                 kdb.Vector(0, step), netlists.ARRAY, netlists.ARRAY))

    for tile_row in range(netlists.ARRAY):
        for tile_column in range(netlists.ARRAY):
            def rename(net, tile_row=tile_row, tile_column=tile_column):
                # lines and globals leave by the left and bottom tiles only
                if net.startswith(tuple(netlists.COLUMN_NETS)):
                    keep = tile_row == 0
                else:
                    keep = tile_column == 0 or net.startswith("pd")
                return netlists.array_net(net, tile_row, tile_column) if keep else None
            offset = kdb.DTrans(tile_column * netlists.TILE * fp.PITCH_X,
                                tile_row * netlists.TILE * fp.PITCH_Y)
            copy_pins(top, tile_cell, offset, rename)
    return top
