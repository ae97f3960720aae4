# ----------------------------------------------------------------------------
# test_aer_layout.py : strips from netlists, blocks and routed channels
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from kapode import floorplan as fp
from kapode import tech
from kapode.cells import aer
from kapode.layout import cmos, new_layout
from kapode.layout.block import logic_block
from kapode.layout.compose import NEAR, Item, _free_y, _legalise, _route_channel, compose
from kapode.layout.draw import LayoutError, layer
from kapode.layout.logic import Break, Gate

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

INVERTERS = f"""
.subckt two a y vdd vss
* first inverter
XM1 m a vss vss {NFET} W=0.42 L=0.15 m=1
XM2 m a vdd vdd {PFET} W=0.84 L=0.15 m=1
XM3 y m vss vss {NFET} W=0.42 L=0.15
+ m=2
XM4 y m vdd vdd {PFET} W=0.84 L=0.15 m=1
.ends two
.subckt top in out vdd vss
Xfirst in mid vdd vss two
Xsecond mid out vdd vss two
.ends top
"""


def fets_of(text, cell):
    return cmos.flatten(cmos.subcircuits(text), cell)


# ============================================================================
# Netlists
# ============================================================================

def test_flatten_names_inner_nets_and_fingers():
    fets = fets_of(INVERTERS, "top")
    assert len(fets) == 10
    assert {fet.name for fet in fets} >= {"xfirst_xm3_1", "xfirst_xm3_2", "xsecond_xm1"}
    inner = next(fet for fet in fets if fet.name == "xsecond_xm1")
    assert (inner.drain, inner.gate, inner.source) == ("xsecond_m", "mid", "vss")
    assert next(fet for fet in fets if fet.name == "xsecond_xm4").drain == "out"


@pytest.mark.parametrize("line, message", [
    (f"XM1 y a vss vss {NFET} W=0.42 L=0.15", "lacks W, L or m"),
    (f"XM1 y a vss vdd {NFET} W=0.42 L=0.15 m=1", "body on vdd"),
    ("XM1 y a vss vss nokit_fet W=0.42 L=0.15 m=1", "no known subcircuit nokit_fet"),
    ("R1 y a 1k", "only transistors and instances"),
    (f"XM1 y a vss {NFET} W=0.42 L=0.15 m=1", "has 3 terminals"),
])
def test_flatten_refuses_what_it_cannot_draw(line, message):
    with pytest.raises(LayoutError, match=message):
        fets_of(f".subckt cell y a vdd vss\n{line}\n.ends cell\n", "cell")


def test_continuation_first_and_element_outside_fail():
    with pytest.raises(LayoutError, match="continuation"):
        cmos.subcircuits("+ W=1\n")
    with pytest.raises(LayoutError, match="outside a subcircuit"):
        cmos.subcircuits(f"XM1 y a vss vss {NFET} W=0.42 L=0.15 m=1\n")


def test_missing_cell_fails():
    with pytest.raises(LayoutError, match="no subcircuit nokit"):
        fets_of(INVERTERS, "nokit")


# ============================================================================
# Columns
# ============================================================================

def test_inverter_is_one_gate_between_two_regions():
    fets = fets_of(INVERTERS, "two")[:2]
    columns = cmos.columns(fets)
    assert len(columns) == 3
    assert isinstance(columns[1][0], Gate) and columns[1][0].net == "a"
    assert {columns[0][0], columns[2][0]} == {"m", "vss"}


def test_fingers_share_their_drains_and_sources():
    fets = fets_of(INVERTERS, "two")[2:]
    columns = cmos.columns(fets)
    assert not any(isinstance(column, Break) for column in columns)
    gates = [column for column in columns[1::2]]
    assert len(gates) == 2 and gates[1][1] is None


def test_every_transistor_gets_one_gate():
    fets = aer.cmos.flatten(aer.library(), "aer_sender")
    columns = cmos.columns(fets)
    drawn = sorted(item.name for column in columns if isinstance(column, tuple)
                   for item in column if isinstance(item, Gate))
    assert drawn == sorted(fet.name for fet in fets)


def test_unknown_kind_fails():
    bad = cmos.Fet("x", "q", "a", "b", "c", 0.42, 0.15)
    with pytest.raises(LayoutError, match="neither NMOS nor PMOS"):
        cmos.columns([bad])


# ============================================================================
# Blocks and channels
# ============================================================================

def test_block_devices_match_the_netlist():
    layout = new_layout()
    fets = fets_of(INVERTERS, "top")
    block = logic_block(layout, "pair", fets, left=["in"], right=["out"])
    assert sorted(device[0] for device in block.devices) == sorted(fet.name for fet in fets)
    assert [side for side, _ in block.pins["in"]] == ["left"]
    assert [side for side, _ in block.pins["out"]] == ["right"]


def test_port_on_both_sides_fails():
    with pytest.raises(LayoutError, match="on both sides"):
        logic_block(new_layout(), "pair", fets_of(INVERTERS, "top"), left=["in"],
                    right=["in"])


def test_free_y_takes_the_nearest_clear_track():
    assert _free_y(10.0, [], [], 0.0, 20.0) == pytest.approx(10.12)
    assert _free_y(10.0, [(9.0, 11.0)], [], 0.0, 20.0) == pytest.approx(11.5)
    assert _free_y(10.0, [(9.5, 12.0)], [], 0.0, 20.0) == pytest.approx(8.74)
    assert _free_y(10.0, [], [10.12], 0.0, 20.0) == pytest.approx(10.58)
    with pytest.raises(LayoutError, match="no free wire track"):
        _free_y(1.0, [(0.0, 2.0)], [], 0.0, 2.0)


def test_channel_keeps_a_left_wire_clear_of_a_right_one():
    # a at y 1.0 from the left, b at y 1.2 from the right: a's trunk goes first
    for nets in ({"a": [("a", 1.0), ("b", 5.0)], "b": [("b", 1.2), ("a", 6.0)]},
                 {"b": [("b", 1.2), ("a", 6.0)], "a": [("a", 1.0), ("b", 5.0)]}):
        tracks = _route_channel("test", 0, nets)
        assert tracks["a"] < tracks["b"]


def test_channel_refuses_crossed_wires():
    nets = {"a": [("a", 1.0), ("b", 3.0)], "b": [("b", 1.2), ("a", 3.1)]}
    with pytest.raises(LayoutError, match="cycle"):
        _route_channel("test", 0, nets)


def test_channel_refuses_wires_too_close_on_one_side():
    nets = {"a": [("a", 1.0), ("b", 4.0)], "b": [("a", 1.0 + NEAR - 0.05), ("b", 6.0)]}
    with pytest.raises(LayoutError, match="meet in channel"):
        _route_channel("test", 0, nets)


def test_compose_labels_ports_and_refuses_a_lonely_outer_port():
    layout = new_layout()
    block = logic_block(layout, "pair", fets_of(INVERTERS, "top"), left=["in"], right=["out"])
    made = compose(layout, "joined", [[Item(block, "first", {"in": "a", "out": "b"})],
                                      [Item(block, "second", {"in": "b", "out": "c"})]],
                   ports=["a"], outer=["c"])
    texts = {shape.text_string for shape in made.cell.shapes(layer(layout, "met2_label")).each()}
    assert texts == {"a", "c"}
    with pytest.raises(LayoutError, match="outer port b"):
        compose(layout, "bad", [[Item(block, "first", {"in": "a", "out": "b"})],
                                [Item(block, "second", {"in": "b", "out": "c"})]],
                ports=["a"], outer=["b"])


# ============================================================================
# Edge cells
# ============================================================================

def test_sender_lines_sit_on_the_pixel_lines():
    layout = new_layout()
    block = aer.sender_block(layout, aer.library())
    for net, line in aer.LINE_OF.items():
        (side, y), = block.pins[net]
        assert side == "right"
        assert y + block.origin == pytest.approx(fp.ROW_LINES[line])
    assert block.box.bottom + block.origin >= 0.0
    assert block.box.top + block.origin <= fp.PITCH_Y + 1e-9
    assert [cell.name for cell in layout.each_cell()] == ["aer_sender"]


def test_sender_gates_run_on_short_poly():
    layout = new_layout()
    block = aer.sender_block(layout, aer.library())
    poly = kdb.Region(block.cell.begin_shapes_rec(layer(layout, "poly"))).merged()
    tallest = max(piece.bbox().height() for piece in poly.each()) * layout.dbu
    # the strip is 16.4 um from rail to rail since its line drivers became single
    # wide devices; the strips of the first drawing ran 29 um
    assert tallest < 16.0


def test_split_parts_share_their_inner_nets_on_the_right():
    layout = new_layout()
    fets = fets_of(INVERTERS, "top")
    items, shared = aer.split_items(layout, fets, "xpair", 2, ["in", "out"], ["in"],
                                    {"in": "a", "out": "b"}, want=10.0, cell="pair")
    assert shared == {"mid"}
    assert [item.name for item in items] == ["xpair_a", "xpair_b"]
    assert [item.block.cell.name for item in items] == ["pair_a", "pair_b"]
    first, second = (item.block for item in items)
    assert [side for side, _ in first.pins["in"]] == ["left"]
    assert [side for side, _ in first.pins["mid"]] == ["right"]
    assert [side for side, _ in second.pins["mid"]] == ["right"]
    assert items[0].net("mid") == items[1].net("mid") == "xpair_mid"
    assert items[0].net("in") == "a" and items[1].net("out") == "b"
    assert all(item.late for item in items)
    assert sum(len(item.block.devices) for item in items) == len(fets)


@pytest.mark.parametrize("parts", [0, 5])
def test_split_into_too_many_or_no_parts_fails(parts):
    with pytest.raises(LayoutError, match="cannot make"):
        aer.split_items(new_layout(), fets_of(INVERTERS, "top"), "xpair", parts,
                        ["in", "out"], ["in"], {"in": "a", "out": "b"}, want=0.0)


def test_flipped_arbiter_faces_its_children_left():
    layout = new_layout()
    found = aer.library()
    plain = aer.arbiter_block(layout, found)
    flipped = aer.flipped_arbiter_block(layout, found)
    for net in aer.ARBITER_LEFT:
        assert {side for side, _ in plain.pins[net]} == {"left"}
        assert {side for side, _ in flipped.pins[net]} == {"right"}
    for net in aer.ARBITER_RIGHT:
        assert {side for side, _ in flipped.pins[net]} == {"left"}
    assert sorted(device[0] for device in flipped.devices) == \
        sorted(device[0] for device in plain.devices)


def test_late_items_are_placed_after_the_others():
    layout = new_layout()
    block = logic_block(layout, "pair", fets_of(INVERTERS, "top"), left=["in"], right=["out"])
    early = Item(block, "early", {}, want=50.0)
    late = Item(block, "late", {}, want=50.0, late=True)
    _legalise([late, early])
    assert early.bottom + block.box.height / 2 == pytest.approx(50.0, abs=0.01)
    height = block.box.height
    assert late.bottom + height <= early.bottom or late.bottom >= early.bottom + height
    early, late = Item(block, "early", {}, want=50.0), Item(block, "late", {}, want=50.0)
    _legalise([late, early])
    assert late.bottom + block.box.height / 2 == pytest.approx(50.0, abs=0.01)


def test_edge_labels_the_probed_nets_in_its_top_cell():
    layout = new_layout()
    cell = aer.edge(layout, 4)
    texts = set()
    for name in ("met1_label", "met2_label"):
        texts |= {shape.text_string for shape in cell.shapes(layer(layout, name)).each()}
    assert {"g0", "g3", "xtree_gr1_1", "xtree_xa2_0_l0", "xtree_xa1_1_l1", "xctl_mgo",
            "xctl_xmutex_l0", "xs0_lreq", "xtree_xa2_0_gp_n", "rel_go"} <= texts
    assert set(aer.ports_of(aer.library(4), "aer_edge4")) - {"vdd", "vss"} <= texts


def test_senders_abut_at_the_pitch():
    layout = new_layout()
    cell = aer.edge(layout, 4)
    senders = sorted(round(inst.dcplx_trans.disp.y, 3) for inst in cell.each_inst()
                     if inst.cell.name == "aer_sender")
    origin = aer.sender_block(new_layout(), aer.library()).origin
    assert senders == pytest.approx([origin, 2 * fp.PITCH_Y - origin,
                                     2 * fp.PITCH_Y + origin, 4 * fp.PITCH_Y - origin])
    assert tech.DBU == layout.dbu and isinstance(cell, kdb.Cell)


def test_edge16_is_at_most_150_um_wide():
    layout = new_layout()
    assert aer.edge(layout, 16).dbbox().width() <= 150.0


def test_rc_cell_places_the_edge_and_labels_its_ports():
    layout = new_layout()
    top = aer.edge_rc(layout, 4)
    assert top.name == "aer_edge4_rc"
    assert [inst.cell.name for inst in top.each_inst()] == ["aer_edge4"]
    texts = set()
    for metal in ("met1", "met2", "met3", "met4"):
        texts |= {shape.text_string for shape in top.shapes(layer(layout, f"{metal}_label")).each()}
        assert top.shapes(layer(layout, f"{metal}_pin")).size() >= \
            top.shapes(layer(layout, f"{metal}_label")).size()
    assert texts == set(aer.ports_of(aer.library(4), "aer_edge4"))


def test_rc_cell_of_an_edge_without_a_pin_fails(monkeypatch):
    def bare(layout, size):
        return layout.create_cell(f"aer_edge{size}")
    monkeypatch.setattr(aer, "edge", bare)
    with pytest.raises(LayoutError, match="no pin for"):
        aer.edge_rc(new_layout(), 4)
