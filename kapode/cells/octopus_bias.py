# ----------------------------------------------------------------------------
# octopus_bias.py : bias master layout
# ----------------------------------------------------------------------------

from kapode.cells.stack import stack
from kapode.layout import mos
from kapode.schematic import load_sizes

PORTS = ["vss", "vbn"]


def build(layout, sizes_path="sizes/bias.toml"):
    sizes = load_sizes(sizes_path)["mb"]
    top = layout.create_cell("octopus_bias")
    unit = mos(layout, "mb", "n", sizes["w"], sizes["l"], sizes["fingers"],
               drain="vbn", gate="vbn", source="vss", body="vss")
    stack(layout, top, [[unit]], PORTS, PORTS)
    return top
