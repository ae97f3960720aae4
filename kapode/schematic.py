# ----------------------------------------------------------------------------
# schematic.py : fill SPICE templates from sizes tables
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

FIELD = re.compile(r"\{([A-Za-z_]\w*)\.([A-Za-z_]\w*)\}")


def load_sizes(path):
    """Read a sizes table, one section per device."""
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def fill(template, sizes):
    """Replace every {device.key} field of a template with its size."""
    def value(match):
        device, key = match.groups()
        try:
            number = sizes[device][key]
        except KeyError:
            raise KeyError(f"sizes table has no {device}.{key}") from None
        if isinstance(number, bool) or not isinstance(number, (int, float)):
            raise ValueError(f"{device}.{key} is not a number: {number!r}")
        return f"{number:g}"

    text = FIELD.sub(value, template)
    leftover = re.search(r"\{[^}]*\}", text)
    if leftover:
        raise ValueError(f"unfilled field {leftover.group(0)}")
    return text


def write(out_path, text):
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def build(template_path, sizes_path, out_path):
    write(out_path, fill(Path(template_path).read_text(), load_sizes(sizes_path)))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python -m kapode.schematic TEMPLATE SIZES OUT")
    build(*sys.argv[1:])
