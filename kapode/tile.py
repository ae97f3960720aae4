# ----------------------------------------------------------------------------
# tile.py : netlists of the pixel tile and the abutment array
# ----------------------------------------------------------------------------

import re
import sys

from kapode.aer import NetlistError, bus
from kapode.schematic import write

PIXEL_PORTS = ["vdd", "vss", "vbn", "vbot", "win", "grst", "pd", "req_row_n", "ack_row",
               "req_col_n", "rst_row", "rst_col"]
GLOBALS     = ["vdd", "vss", "vbn", "vbot", "win", "grst"]
ROW_NETS    = ["req_row_n", "ack_row", "rst_row"]
COLUMN_NETS = ["req_col_n", "rst_col"]

TILE  = 4       # pixels on a side of the tile
ARRAY = 2       # tiles on a side of the abutment array


def ports(side):
    """Ports of a square block of pixels, rows and columns counted from 0."""
    return [*GLOBALS, *[net for name in ROW_NETS for net in bus(name, side)],
            *[net for name in COLUMN_NETS for net in bus(name, side)],
            *bus("pd", side * side)]


def pixel_net(port, row, column, side):
    """The block net that a pixel's port is joined to."""
    if port in ROW_NETS:
        return f"{port}{row}"
    if port in COLUMN_NETS:
        return f"{port}{column}"
    if port == "pd":
        return f"pd{row * side + column}"
    return port


def array_net(port, tile_row, tile_column):
    """The array net that a port of the tile at (tile_row, tile_column) is joined to."""
    name, index = re.fullmatch(r"([a-z_]+?)(\d*)", port).groups()
    if not index:
        return port
    if name in ROW_NETS:
        return f"{name}{tile_row * TILE + int(index)}"
    if name in COLUMN_NETS:
        return f"{name}{tile_column * TILE + int(index)}"
    row, column = divmod(int(index), TILE)
    return pixel_net("pd", tile_row * TILE + row, tile_column * TILE + column, TILE * ARRAY)


def tile():
    lines = [f".subckt octopus_tile4x4 {' '.join(ports(TILE))}", ""]
    for row in range(TILE):
        for column in range(TILE):
            nets = [pixel_net(port, row, column, TILE) for port in PIXEL_PORTS]
            lines.append(f"Xr{row}c{column} {' '.join(nets)} octopus_pixel")
    return "\n".join(lines + ["", ".ends octopus_tile4x4"]) + "\n"


def array():
    """Tiles at (row, column), each joined to its four rows and columns of the array."""
    lines = [f".subckt octopus_array8x8 {' '.join(ports(TILE * ARRAY))}", ""]
    for tile_row in range(ARRAY):
        for tile_column in range(ARRAY):
            nets = [array_net(port, tile_row, tile_column) for port in ports(TILE)]
            lines.append(f"Xt{tile_row}{tile_column} {' '.join(nets)} octopus_tile4x4")
    return "\n".join(lines + ["", ".ends octopus_array8x8"]) + "\n"


def netlist(cell):
    if cell == "octopus_tile4x4":
        return tile()
    if cell == "octopus_array8x8":
        return array()
    raise NetlistError(f"no generator for {cell}")


def build(cell, out_path):
    header = f"* {cell}.spice : written by kapode.tile, do not edit\n\n"
    write(out_path, header + netlist(cell))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m kapode.tile CELL OUT")
    try:
        build(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        sys.exit(f"kapode.tile: {error}")
