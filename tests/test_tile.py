# ----------------------------------------------------------------------------
# test_tile.py : tile and array netlists and layouts
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from kapode import floorplan as fp
from kapode import tech
from kapode import tile
from kapode.cells import octopus_tile
from kapode.layout import Box, LayoutError, new_layout, pin
from kapode.layout.draw import rect

from test_layout import labels


def instances(text):
    return {words[0]: words[1:-1] for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("X")}


def ports_of(text):
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))


# ============================================================================
# Netlists
# ============================================================================

def test_tile_is_sixteen_pixels_on_their_lines():
    text = tile.netlist("octopus_tile4x4")
    found = instances(text)
    assert len(found) == 16
    ports = dict(zip(tile.PIXEL_PORTS, found["Xr2c1"]))
    assert (ports["req_row_n"], ports["ack_row"], ports["rst_row"]) == \
        ("req_row_n2", "ack_row2", "rst_row2")
    assert (ports["req_col_n"], ports["rst_col"], ports["pd"]) == ("req_col_n1", "rst_col1", "pd9")
    assert ports["vbn"] == "vbn"


def test_tile_ports_hold_every_line_once():
    ports = ports_of(tile.netlist("octopus_tile4x4"))
    assert len(ports) == len(set(ports)) == 6 + 3 * 4 + 2 * 4 + 16


def test_array_joins_each_tile_to_its_rows_and_columns():
    found = instances(tile.netlist("octopus_array8x8"))
    assert sorted(found) == ["Xt00", "Xt01", "Xt10", "Xt11"]
    nets = dict(zip(ports_of(tile.netlist("octopus_tile4x4")), found["Xt10"]))
    assert nets["req_row_n0"] == "req_row_n4" and nets["req_col_n3"] == "req_col_n3"
    # pixel (1, 1) of the tile at tile row 1, column 0 is array pixel (5, 1)
    assert nets["pd5"] == "pd41"
    nets = dict(zip(ports_of(tile.netlist("octopus_tile4x4")), found["Xt01"]))
    assert nets["rst_col0"] == "rst_col4" and nets["ack_row3"] == "ack_row3"
    assert nets["pd15"] == "pd31"


def test_array_uses_every_pixel_net_once():
    found = instances(tile.netlist("octopus_array8x8"))
    pds = [net for nets in found.values() for net in nets if net.startswith("pd")]
    assert sorted(pds) == sorted(f"pd{index}" for index in range(64))


def test_unknown_cell_fails():
    with pytest.raises(tile.NetlistError, match="no generator"):
        tile.netlist("octopus_tile8x8")


# ============================================================================
# Layouts
# ============================================================================

@pytest.fixture(scope="module")
def tile_cell():
    layout = new_layout()
    return layout, octopus_tile.tile(layout)


def test_tile_is_exactly_four_pitches(tile_cell):
    _, top = tile_cell
    box = top.dbbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 4 * fp.PITCH_X, 4 * fp.PITCH_Y)


def test_every_tile_port_is_labelled(tile_cell):
    _, top = tile_cell
    assert labels(top) == set(tile.ports(tile.TILE))


def test_line_pins_sit_on_the_tile_boundary(tile_cell):
    _, top = tile_cell
    for net, metal, box in octopus_tile.pins_of(top):
        if net.startswith(("req_row_n", "ack_row", "rst_row", "vbn", "vbot", "win", "grst",
                           "vdd", "vss")):
            assert box.left == 0, net
        elif net.startswith(("req_col_n", "rst_col")):
            assert box.bottom == 0, net


def test_row_and_column_pins_follow_the_mirrors(tile_cell):
    _, top = tile_cell
    found = {net: box for net, metal, box in octopus_tile.pins_of(top)}
    assert found["ack_row0"].center().y == pytest.approx(fp.ROW_LINES["ack_row"])
    assert found["ack_row1"].center().y == pytest.approx(2 * fp.PITCH_Y - fp.ROW_LINES["ack_row"])
    assert found["ack_row2"].center().y == pytest.approx(2 * fp.PITCH_Y + fp.ROW_LINES["ack_row"])
    assert found["rst_col1"].center().x == pytest.approx(2 * fp.PITCH_X - fp.COLUMN_LINES["rst_col"])
    assert found["rst_col3"].center().x == pytest.approx(4 * fp.PITCH_X - fp.COLUMN_LINES["rst_col"])


def test_row_lines_run_across_the_tile(tile_cell):
    layout, top = tile_cell
    met2 = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["met2"]))).merged()
    for row in range(4):
        line = fp.ROW_LINES["req_row_n"]
        y = row * fp.PITCH_Y + line if row % 2 == 0 else (row + 1) * fp.PITCH_Y - line
        probe = kdb.Region(kdb.DBox(0, y - 0.01, 4 * fp.PITCH_X, y + 0.01).to_itype(layout.dbu))
        assert (probe - met2).is_empty(), row


def test_pixel_mirrors_map_the_origin_to_the_shared_corner():
    assert octopus_tile.pixel_trans(0, 0) * kdb.DPoint(0, 0) == kdb.DPoint(0, 0)
    assert octopus_tile.pixel_trans(1, 1) * kdb.DPoint(0, 0) == kdb.DPoint(60, 60)
    assert octopus_tile.pixel_trans(2, 3) * kdb.DPoint(1, 1) == kdb.DPoint(119, 61)


def test_array_is_eight_pitches_with_every_port():
    layout = new_layout()
    top = octopus_tile.array(layout)
    box = top.dbbox()
    assert (box.width(), box.height()) == (8 * fp.PITCH_X, 8 * fp.PITCH_Y)
    assert labels(top) == set(tile.ports(8))


def test_pin_without_label_fails():
    layout = new_layout()
    cell = layout.create_cell("garbled")
    rect(cell, "met2_pin", 0.0, 0.0, 0.5, 0.28)
    with pytest.raises(LayoutError, match="holds labels"):
        octopus_tile.pins_of(cell)


def test_pin_with_two_labels_fails():
    layout = new_layout()
    cell = layout.create_cell("garbled")
    pin(cell, "met2", Box(0.0, 0.0, 0.5, 0.28), "vbn")
    cell.shapes(layout.layer(*tech.LAYERS["met2_label"])).insert(
        kdb.DText("vbot", kdb.DTrans(0.1, 0.1)))
    with pytest.raises(LayoutError, match="holds labels"):
        octopus_tile.pins_of(cell)
