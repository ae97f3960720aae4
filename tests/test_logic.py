# ----------------------------------------------------------------------------
# test_logic.py : gate strip and its channel router
# ----------------------------------------------------------------------------

import pytest

from kapode.layout import LayoutError, new_layout
from kapode.layout.logic import Break, Gate, WIDE, route, strip

N = lambda name, net, w=0.42, l=0.15: Gate(name, net, w, l)          # noqa: E731
P = lambda name, net, w=0.42, l=0.15, vt="svt": Gate(name, net, w, l, vt)   # noqa: E731


LAYOUTS = []


def build(columns, count=8, **options):
    LAYOUTS.append(new_layout())
    return strip(LAYOUTS[-1], "strip", columns, first=1.3, pitch=0.46, count=count,
                 p_top=6.0, **options)


# two inverters in a chain, a -> b -> c
CHAIN = [
    ("b", "b"), (N("mn1", "a"), P("mp1", "a")), ("vss", "vdd"),
    (N("mn2", "b"), P("mp2", "b")), ("c", "c"),
]


# ============================================================================
# Router
# ============================================================================

def test_apart_spans_share_a_track():
    assert route({"a": (0, 1), "b": (2, 3)}, [], 2) == {"a": 0, "b": 0}


def test_overlapping_spans_take_two_tracks():
    assert sorted(route({"a": (0, 2), "b": (1, 3)}, [], 2).values()) == [0, 1]


@pytest.mark.parametrize("lower, upper", [("a", "b"), ("b", "a")])
def test_constraint_puts_the_lower_net_below(lower, upper):
    found = route({"a": (0, 2), "b": (1, 3)}, [(lower, upper, 1)], 3)
    assert found[lower] < found[upper]


def test_separation_of_two_tracks():
    found = route({"a": (0, 1), "b": (0, 1)}, [("a", "b", 2)], 3)
    assert found["b"] - found["a"] == 2


def test_cycle_is_refused():
    with pytest.raises(LayoutError, match="cycle"):
        route({"a": (0, 1), "b": (0, 1)}, [("a", "b", 1), ("b", "a", 1)], 4)


def test_fixed_net_keeps_its_track_and_pushes_others_below():
    found = route({"a": (0, 1), "b": (0, 1)}, [("a", "b", 1)], 4, fixed={"b": 2})
    assert found["b"] == 2 and found["a"] < 2


def test_fixed_net_too_low_is_refused():
    with pytest.raises(LayoutError, match="below the fixed net"):
        route({"a": (0, 1), "b": (0, 1)}, [("a", "b", 2)], 4, fixed={"b": 1})


def test_forbidden_track_is_avoided():
    assert route({"a": (0, 1)}, [], 3, forbidden={"a": {0, 1}}) == {"a": 2}


def test_full_channel_is_refused():
    with pytest.raises(LayoutError, match="no room|no track"):
        route({"a": (0, 2), "b": (1, 3), "c": (1, 2)}, [], 2)


# ============================================================================
# Strip
# ============================================================================

def test_chain_draws_four_devices():
    found = build(CHAIN, ports={"a": [0.0], "c": [3.0]})
    names = {device[0]: device for device in found.devices}
    assert set(names) == {"mn1", "mp1", "mn2", "mp2"}
    assert names["mn1"][5:] == ("b", "a", "vss")
    assert names["mp2"][1:3] == ("p", "svt")
    assert set(found.tracks) == {"a", "b", "c"}


def test_tracks_follow_the_pitch():
    found = build(CHAIN, ports={"a": [0.0], "c": [3.0]})
    for y in found.tracks.values():
        assert round((y - 1.3) / 0.46, 6) == round((y - 1.3) / 0.46)


def test_width_step_widens_the_shared_region():
    columns = [("a", "vdd"), (N("mn1", "g", w=0.42), P("mp1", "g")), ("x", "a"),
               (N("mn2", "h", w=0.84), P("mp2", "h")), ("vss", "vdd")]
    found = build(columns, ports={"g": [0.0], "h": [2.0], "x": [1.0]})
    assert found.devices[2][3] == 0.84


def test_gate_without_its_drain_is_refused():
    with pytest.raises(LayoutError, match="source or drain"):
        build([("a", None), (N("mn1", "g"), P("mp1", "g")), ("b", "b")])


def test_two_nets_joined_without_a_gate_are_refused():
    columns = [("a", "a"), (N("mn1", "g"), None), ("b", "b"), (N("mn2", "h"), P("mp2", "h")),
               ("vss", "vdd")]
    with pytest.raises(LayoutError, match="put a break"):
        build(columns)


def test_gate_on_a_rail_is_refused():
    with pytest.raises(LayoutError, match="rail"):
        build([("a", "a"), (N("mn1", "vss"), P("mp1", "vss")), ("vss", "vdd")])


def test_shared_gate_of_two_lengths_is_refused():
    with pytest.raises(LayoutError, match="two lengths"):
        build([("a", "a"), (N("mn1", "g"), P("mp1", "g", l=0.3)), ("vss", "vdd")],
              ports={"a": [0.0], "g": [1.0]})


def test_net_that_joins_nothing_is_refused():
    with pytest.raises(LayoutError, match="joins nothing"):
        build([("a", "a"), (N("mn1", "g"), P("mp1", "g")), ("vss", "vdd")], ports={"a": [0.0]})


def test_break_needs_a_region_before_it():
    with pytest.raises(LayoutError, match="break"):
        build([Break(), ("a", "a")])


def test_hvt_nmos_is_refused():
    with pytest.raises(LayoutError, match="hvt NMOS"):
        build([("a", "a"), (Gate("mn1", "g", 0.42, 0.15, "hvt"), P("mp1", "g")), ("vss", "vdd")],
              ports={"a": [0.0], "g": [1.0]})


def test_too_few_tracks_are_refused():
    with pytest.raises(LayoutError, match="no room|no track"):
        build(CHAIN, count=1, ports={"a": [0.0], "c": [3.0]})


def test_drain_pair_column_is_wide():
    found = build(CHAIN, ports={"a": [0.0], "c": [3.0]})
    assert found.cell.dbbox().width() >= 3 * WIDE
