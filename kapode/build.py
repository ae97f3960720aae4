# ----------------------------------------------------------------------------
# build.py : write the GDS of every drawn cell
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from kapode.cells import octopus_bias, octopus_comparator, octopus_pixel
from kapode.layout import new_layout

GENERATORS = {
    "octopus_comparator": octopus_comparator.build,
    "octopus_bias":       octopus_bias.build,
    "octopus_pixel":      octopus_pixel.build,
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
