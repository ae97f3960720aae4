# ----------------------------------------------------------------------------
# test_cases.py : judging of the pixel grst, clear and read cases
# ----------------------------------------------------------------------------

import math
import re

import pytest

from kapode.checks import cases
from kapode.checks.cases import CaseFailure, judge_clear, judge_grst, judge_read, judge_window
from kapode.checks.rest import REST_LIMIT
from kapode.sizing.spice import SpiceError, corners, run
from fakes import fake

VDD = 1.62

READ = {"t_event_ns": 0.31, "t_row_ns": 0.70, "t_ack_ns": 7.64, "t_col_ns": 9.37,
        "t_rst_ns": 16.30, "t_clear_ns": 18.24, "t_row_release_ns": 20.23,
        "t_col_release_ns": 20.23, "reads": 1}
CLEAR = {"clear_lead_ns": 661.8, "event_after_v": 1e-4, "row_after_v": 1.608, "reads": 1}
WINDOW = {"masked_event_v": 2.8e-4, "win_late_ns": 0.98, "set_after_win_ns": 0.49}


# ============================================================================
# grst
# ============================================================================

def test_grst_just_inside_and_past_the_limit():
    assert judge_grst({"pd_drop_mv": 9.99})
    with pytest.raises(CaseFailure):
        judge_grst({"pd_drop_mv": 10.01})


def test_grst_missing_figure_fails():
    with pytest.raises(SpiceError):
        judge_grst({"event_max_v": 0.0})


# ============================================================================
# clear
# ============================================================================

def test_clear_met():
    assert "read once" in judge_clear(CLEAR, VDD)


@pytest.mark.parametrize("name, value", [
    ("reads", 2),
    ("reads", 0),
    ("clear_lead_ns", -0.01),
    ("event_after_v", REST_LIMIT + 0.001),
    ("row_after_v", 0.9 * VDD - 0.001),
])
def test_clear_misses(name, value):
    with pytest.raises(CaseFailure):
        judge_clear(dict(CLEAR, **{name: value}), VDD)


def test_clear_just_inside():
    assert judge_clear(dict(CLEAR, event_after_v=REST_LIMIT - 0.001,
                            row_after_v=0.9 * VDD + 0.001, clear_lead_ns=0.01), VDD)


def test_clear_missing_figure_fails():
    partial = dict(CLEAR)
    del partial["reads"]
    with pytest.raises(SpiceError):
        judge_clear(partial, VDD)


# ============================================================================
# read
# ============================================================================

def test_read_met():
    assert "released" in judge_read(READ)


@pytest.mark.parametrize("first, second", [
    ("t_event_ns", "t_row_ns"),
    ("t_ack_ns", "t_col_ns"),
    ("t_rst_ns", "t_clear_ns"),
])
def test_read_swapped_steps_fail(first, second):
    swapped = dict(READ, **{first: READ[second], second: READ[first]})
    with pytest.raises(CaseFailure):
        judge_read(swapped)


@pytest.mark.parametrize("release", ["t_row_release_ns", "t_col_release_ns"])
def test_read_release_before_clear_fails(release):
    with pytest.raises(CaseFailure):
        judge_read(dict(READ, **{release: READ["t_clear_ns"] - 0.01}))


def test_read_twice_fails():
    with pytest.raises(CaseFailure):
        judge_read(dict(READ, reads=2))


def test_read_missing_step_fails():
    partial = dict(READ)
    del partial["t_ack_ns"]
    with pytest.raises(SpiceError):
        judge_read(partial)


# ============================================================================
# window
# ============================================================================

def test_window_met():
    assert "late win" in judge_window(WINDOW)


@pytest.mark.parametrize("name, value", [
    ("masked_event_v", REST_LIMIT + 0.001),
    ("win_late_ns", 0.0),
    ("win_late_ns", 2.01),
    ("set_after_win_ns", -0.01),
])
def test_window_misses(name, value):
    with pytest.raises(CaseFailure):
        judge_window(dict(WINDOW, **{name: value}))


def test_window_just_inside():
    assert judge_window(dict(WINDOW, masked_event_v=REST_LIMIT - 0.001, win_late_ns=1.99))


def test_window_missing_figure_fails():
    partial = dict(WINDOW)
    del partial["win_late_ns"]
    with pytest.raises(SpiceError):
        judge_window(partial)


# ============================================================================
# Whole check
# ============================================================================

@pytest.mark.parametrize("output", ["", "pd_drop_mv = 0..1", "pd_drop_mv = 0.05\npd_drop_mv = 0.05"])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, output):
    program = fake(tmp_path, f"printf '%s\\n' '{output}'")
    monkeypatch.setattr(cases, "run_all",
                        lambda decks, root, workers=1: {name: run(deck, tmp_path / name, program)
                                                        for name, deck in decks.items()})
    assert cases.main(["--runs", str(tmp_path / "runs")]) == 1


def test_read_receiver_delay_against_rc(tmp_path):
    """The testbench acknowledges through 10 k and 1 pF, so ack follows the row by RC ln 2."""
    netlist = cases.cells(cases.load_sizes(cases.ROOT / "sizes" / "pixel.toml"),
                          cases.load_sizes(cases.COMPARATOR_SIZES),
                          cases.load_sizes(cases.BIAS_SIZES))
    typical = corners(cases.LIMITS)["tt"]
    found = run(cases.deck(cases.ROOT / "benches" / "read.sp", typical, netlist), tmp_path / "read")
    bench = (cases.ROOT / "benches" / "read.sp").read_text()
    resistance = float(re.search(r"^Rack\s+\S+\s+\S+\s+(\d+)k", bench, re.M).group(1)) * 1e3
    capacitance = float(re.search(r"^Cack\s+\S+\s+\S+\s+(\d+)p", bench, re.M).group(1)) * 1e-12
    hand_ns = resistance * capacitance * math.log(2) * 1e9
    assert found["t_ack_ns"] - found["t_row_ns"] == pytest.approx(hand_ns, abs=0.5)
