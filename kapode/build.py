# ----------------------------------------------------------------------------
# build.py : write the GDS of every drawn cell
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from functools import partial

from kapode.cells import aer, octopus_bias, octopus_comparator, octopus_pixel, octopus_tile
from kapode.layout import new_layout

GENERATORS = {
    "octopus_comparator": octopus_comparator.build,
    "octopus_bias":       octopus_bias.build,
    "octopus_pixel":      octopus_pixel.build,
    "octopus_tile4x4":    octopus_tile.tile,
    "octopus_array8x8":   octopus_tile.array,
    "aer_arbiter2":       aer.arbiter,
    "aer_sender":         aer.sender,
    "aer_control":        aer.control,
    "aer_tree4":          partial(aer.tree, size=4),
    "aer_tree16":         partial(aer.tree, size=16),
    "aer_encoder4":       partial(aer.encoder, size=4),
    "aer_encoder16":      partial(aer.encoder, size=16),
    "aer_edge4":          partial(aer.edge, size=4),
    "aer_edge16":         partial(aer.edge, size=16),
    "aer_edge16_rc":      partial(aer.edge_rc, size=16),
}


def write(name, folder):
    layout = new_layout()
    top = GENERATORS[name](layout)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = top.dbbox()
    return path, box.width(), box.height()


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    names = sys.argv[2:] or list(GENERATORS)
    for name in names:
        if name not in GENERATORS:
            sys.exit(f"no generator for {name}")
        path, width, height = write(name, folder)
        print(f"{path}: {width:.3f} x {height:.3f} um")
