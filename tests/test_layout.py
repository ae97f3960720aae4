# ----------------------------------------------------------------------------
# test_layout.py : layout primitives and cell generators
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from kapode import tech
from kapode.floorplan import COMPARATOR_WIDTH
from kapode.cells import octopus_bias, octopus_comparator
from kapode.layout import Box, Device, LayoutError, guard_ring, matched_pair, mirror, mos, new_layout, via_stack
from kapode.layout.mos import _islands

FIRST = Device("m1", "d1", "g1", "s")
SECOND = Device("m2", "d2", "g2", "s")


def shapes(cell, name):
    number, datatype = tech.LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# ============================================================================
# Sizes and grid
# ============================================================================

@pytest.mark.parametrize("w, l, words", [
    (1.002, 2.0, "grid"),
    (1.0, 2.003, "grid"),
    (0.415, 2.0, "below the minimum"),
    (1.0, 0.145, "below the minimum"),
    (1.0, 0.45, "gate contact"),
])
def test_refused_sizes(w, l, words):
    with pytest.raises(LayoutError, match=words):
        mos(new_layout(), "bad", "n", w, l, 1, "d", "g", "s", "b")


def test_smallest_sizes_are_drawn():
    layout = new_layout()
    row = mos(layout, "small", "n", 0.42, 0.5, 1, "d", "g", "s", "b")
    assert shapes(row.cell, "poly").area() > 0


def test_hvt_is_a_pmos_flavour():
    layout = new_layout()
    row = mos(layout, "reset", "p", 0.42, 4.0, 1, "pd", "g", "vdd", "vdd", vt="hvt")
    assert not shapes(row.cell, "hvtp").is_empty()
    with pytest.raises(LayoutError, match="flavour"):
        mos(layout, "bad", "n", 0.42, 4.0, 1, "d", "g", "s", "b", vt="hvt")


def test_grid_conversion():
    assert tech.to_dbu(0.125) == 125
    with pytest.raises(ValueError):
        tech.to_dbu(0.1234)
    with pytest.raises(ValueError):
        tech.to_dbu(0.123)


# ============================================================================
# Finger patterns
# ============================================================================

def test_common_centroid_is_one_island():
    islands = _islands({"A": FIRST, "B": SECOND}, "ABBA")
    assert len(islands) == 1
    regions, gates = islands[0]
    assert regions == ["d1", "s", "d2", "s", "d1"]
    assert gates == list("ABBA")


def test_missing_finger_breaks_the_island():
    islands = _islands({"A": FIRST, "B": SECOND}, "ABA")
    assert [gates for _, gates in islands] == [["A", "B"], ["A"]]


def test_unknown_letter():
    with pytest.raises(LayoutError, match="names no device"):
        _islands({"A": FIRST}, "AC")


def test_pair_counts_fingers_and_dummies():
    layout = new_layout()
    row = matched_pair(layout, "p", "n", 1.0, 2.0, FIRST, SECOND, body="vss")
    assert row.fingers == {"m1": 2, "m2": 2}
    assert len(shapes(row.cell, "poly")) == 6
    assert len(shapes(row.cell, "diff")) == 3
    assert set(row.tracks) == {"g1", "g2", "d1", "d2", "s", "vss"}


def test_pair_needs_shared_source():
    other = Device("m2", "d2", "g2", "elsewhere")
    with pytest.raises(LayoutError, match="shares its source"):
        matched_pair(new_layout(), "p", "n", 1.0, 2.0, FIRST, other, body="vss")


def test_mirror_needs_a_diode():
    diode = Device("m3", "x", "y", "vdd")
    with pytest.raises(LayoutError, match="diode"):
        mirror(new_layout(), "m", "p", 1.0, 4.0, diode, [], body="vdd")


def test_too_many_gate_nets():
    devices = {"A": FIRST, "B": SECOND, "C": Device("m3", "d3", "g3", "s")}
    from kapode.layout import finger_row
    with pytest.raises(LayoutError, match="gate nets"):
        finger_row(new_layout(), "x", "n", 1.0, 2.0, devices, "ABC", "vss")


# ============================================================================
# Ring and vias
# ============================================================================

def test_ring_is_closed_and_contacted():
    layout = new_layout()
    ring = guard_ring(layout, "r", Box(0.0, 0.0, 4.0, 3.0), "p")
    tap = shapes(ring.cell, "tap")
    assert len(tap) == 1 and tap[0].holes() == 1
    assert len(shapes(ring.cell, "licon")) > 20
    met1 = shapes(ring.cell, "met1")
    assert len(met1) == 1 and met1[0].holes() == 1
    assert shapes(ring.cell, "nwell").is_empty()


def test_n_ring_draws_its_well():
    layout = new_layout()
    ring = guard_ring(layout, "r", Box(0.0, 0.0, 4.0, 3.0), "n")
    assert not shapes(ring.cell, "nwell").is_empty()
    assert not shapes(ring.cell, "nsdm").is_empty()


def test_ring_refuses_a_small_interior():
    with pytest.raises(LayoutError, match="too small"):
        guard_ring(new_layout(), "r", Box(0.0, 0.0, 0.5, 3.0), "p")


def test_via_stack():
    layout = new_layout()
    cell = layout.create_cell("v")
    via_stack(cell, 1.0, 1.0, "met1", "met3")
    for name in ("met1", "via", "met2", "via2", "met3"):
        assert not shapes(cell, name).is_empty(), name
    assert shapes(cell, "mcon").is_empty()
    with pytest.raises(LayoutError):
        via_stack(cell, 1.0, 1.0, "met3", "met1")


# ============================================================================
# Cells
# ============================================================================

def labels(cell):
    found = set()
    for metal in tech.METALS[1:]:
        number, datatype = tech.LAYERS[f"{metal}_label"]
        index = cell.layout().find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def test_comparator_ports_and_fingers():
    layout = new_layout()
    top = octopus_comparator.build(layout)
    assert labels(top) == set(octopus_comparator.PORTS)
    names = {layout.cell(index).name for index in top.each_child_cell()}
    assert "matched_pair_m1_m2" in names and "mirror_m3_m4" in names


def test_comparator_fits_its_slot_in_the_pixel():
    layout = new_layout()
    box = octopus_comparator.build(layout).dbbox()
    assert box.width() <= COMPARATOR_WIDTH


def test_bias_ports():
    layout = new_layout()
    top = octopus_bias.build(layout)
    assert labels(top) == {"vss", "vbn"}
