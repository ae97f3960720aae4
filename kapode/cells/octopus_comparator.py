# ----------------------------------------------------------------------------
# octopus_comparator.py : two-stage comparator layout
# ----------------------------------------------------------------------------

from kapode.cells.stack import stack
from kapode.layout import Device, LayoutError, finger_row, matched_pair, mirror, mos
from kapode.schematic import load_sizes

PORTS = ["vdd", "vss", "vbn", "vbot", "pd", "out"]
# vss runs between out1 and out, because the second stage multiplies their coupling
COLUMNS = ["vdd", "mir", "out1", "vss", "out", "tail", "vbn", "vbot", "pd"]


def _same_finger(sizes, *names):
    shapes = {(sizes[name]["w"], sizes[name]["l"]) for name in names}
    if len(shapes) != 1:
        raise LayoutError(f"{', '.join(names)} share a row and need one finger size")
    return shapes.pop()


def _centroid(sizes, first, second):
    fingers = sizes[first]["fingers"]
    if sizes[second]["fingers"] != fingers:
        raise LayoutError(f"{first} and {second} need equal finger counts")
    if fingers % 2:
        raise LayoutError(f"{fingers} fingers cannot be placed about a common centre")
    return "ABBA" * (fingers // 2)


def build(layout, sizes_path="sizes/comparator.toml"):
    sizes = load_sizes(sizes_path)
    top = layout.create_cell("octopus_comparator")

    # input pair
    w, l = _same_finger(sizes, "m1", "m2")
    pair = matched_pair(layout, "m1_m2", "n", w, l,
                        Device("m1", "mir", "vbot", "tail"),
                        Device("m2", "out1", "pd", "tail"),
                        body="vss", pattern=_centroid(sizes, "m1", "m2"))

    # mirror load
    w, l = _same_finger(sizes, "m3", "m4")
    load = mirror(layout, "m3_m4", "p", w, l,
                  Device("m3", "mir", "mir", "vdd"),
                  [Device("m4", "out1", "mir", "vdd")],
                  body="vdd", pattern=_centroid(sizes, "m3", "m4"))

    # tail and output sink share a row and a source
    w, l = _same_finger(sizes, "m5", "m7")
    pattern = "A" * sizes["m5"]["fingers"] + "B" * sizes["m7"]["fingers"]
    sinks = finger_row(layout, "mos_m5_m7", "n", w, l,
                       {"A": Device("m5", "tail", "vbn", "vss"),
                        "B": Device("m7", "out", "vbn", "vss")},
                       pattern, body="vss")

    # second stage
    stage = mos(layout, "m6", "p", sizes["m6"]["w"], sizes["m6"]["l"], sizes["m6"]["fingers"],
                drain="out", gate="out1", source="vdd", body="vdd")

    stack(layout, top, [[sinks, pair], [stage, load]], COLUMNS, PORTS)
    return top
