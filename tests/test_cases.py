# ----------------------------------------------------------------------------
# test_cases.py : judging of the pixel grst, clear and read cases
# ----------------------------------------------------------------------------

import math
import re

import pytest

from kapode.checks import cases
from kapode.checks.cases import CaseFailure, judge_clear, judge_grst, judge_read, judge_window
from kapode.checks.rest import REST_LIMIT
from kapode.sizing.spice import Outcome, SpiceError, corners, run
from fakes import fake

VDD = 1.62

READ = {"t_event_ns": 0.31, "t_row_ns": 0.70, "t_ack_ns": 7.64, "t_col_ns": 9.37,
        "t_rst_ns": 16.30, "t_clear_ns": 18.24, "t_row_release_ns": 20.23,
        "t_col_release_ns": 20.23, "reads": 1}
CLEAR = {"clear_lead_ns": 661.8, "event_after_v": 1e-4, "row_after_v": 1.608, "reads": 1}
WINDOW = {"masked_spike_us": 6.47, "masked_event_v": 2.8e-4, "win_late_ns": 0.98,
          "set_after_win_ns": 0.49}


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
    ("masked_spike_us", cases.MASKED_FROM_US),
    ("masked_event_v", REST_LIMIT + 0.001),
    ("win_late_ns", 0.0),
    ("win_late_ns", 2.01),
    ("set_after_win_ns", -0.01),
])
def test_window_misses(name, value):
    with pytest.raises(CaseFailure):
        judge_window(dict(WINDOW, **{name: value}))


def test_window_just_inside():
    assert judge_window(dict(WINDOW, masked_event_v=REST_LIMIT - 0.001, win_late_ns=1.99,
                             masked_spike_us=cases.MASKED_FROM_US + 0.01))


def test_window_missing_figure_fails():
    partial = dict(WINDOW)
    del partial["win_late_ns"]
    with pytest.raises(SpiceError):
        judge_window(partial)


# ============================================================================
# Whole check
# ============================================================================

GRST = {"pd_drop_mv": 0.051, "event_max_v": 1e-3}
GOOD = {"grst": GRST, "clear": dict(CLEAR, end_us=8.76), "read": dict(READ, end_us=8.75),
        "window": dict(WINDOW, end_us=8.85)}

# a clear run whose spike came after the cap, as ngspice 45 prints it
LATE_SPIKE = """\
end_us = 30
Error: measure  spike_on  when(WHEN) : out of interval
 meas tran spike_on when v(xpix.spike)=0.81 rise=1 failed!
Error: measure  spike_off  when(WHEN) : out of interval
 meas tran spike_off when v(xpix.spike)=0.81 fall=1 failed!
Warning from checkvalid: vector spike_off is not available or has zero length.
Error: RHS "(spike_off - cleared) * 1e9" invalid
Error: &lead_ns: no such variable.
 meas tran cleared when v(xpix.event)=0.81 fall=1 failed!
clear_lead_ns = 
reads = 0"""


def echoes(found):
    return "; ".join(f"echo '{name} = {value!r}'" for name, value in found.items())


def stand_in(tmp_path, special):
    """A stand-in ngspice that prints good figures, or special[(case, corner)]."""
    branches = []
    for (case, corner), text in special.items():
        lines = "; ".join(f"printf '%s\\n' '{line}'" for line in text.splitlines())
        branches.append(f'  "{case}.sp {corner}") {lines} ;;')
    for case, found in GOOD.items():
        branches.append(f'  "{case}.sp "*) {echoes(found)} ;;')
    body = ('title=$(head -n 1 run.sp | cut -d" " -f2); point=$(sed -n 2p run.sp | '
            'cut -d" " -f2 | tr -d :)\ncase "$title $point" in\n' + "\n".join(branches)
            + "\nesac")
    return fake(tmp_path, body)


def whole(tmp_path, capsys, special):
    program = stand_in(tmp_path, special)
    status = cases.main(["--runs", str(tmp_path / "runs"), "--workers", "4"], program)
    out, err = capsys.readouterr()
    rows = {tuple(line.split()[:2]): line for line in out.splitlines()[1:] if "," in line}
    return status, rows, err


def test_all_cases_met(tmp_path, capsys):
    status, rows, err = whole(tmp_path, capsys, {})
    assert status == 0 and len(rows) == 12
    assert all(" met, " in line for line in rows.values())


def test_late_spike_names_its_case_and_edges(tmp_path, capsys):
    status, rows, err = whole(tmp_path, capsys, {("clear", "ss_cold"): LATE_SPIKE})
    assert status == 1 and "1 of 12 missed: clear ss_cold" in err
    assert rows[("clear", "ss_cold")].endswith(
        "MISSED, the run ended at 30 us without spike_on, spike_off, cleared")
    assert sum(" met, " in line for line in rows.values()) == 11


def test_garbled_figure_names_its_case(tmp_path, capsys):
    garbled = "\n".join(f"{name} = {value!r}" for name, value in GOOD["read"].items())
    garbled = garbled.replace("t_ack_ns = 7.64", "t_ack_ns = 7.6.4")
    status, rows, err = whole(tmp_path, capsys, {("read", "ff_hot"): garbled})
    assert status == 1 and "1 of 12 missed: read ff_hot" in err
    assert "MISSED" in rows[("read", "ff_hot")] and "t_ack_ns is not a number" in rows[
        ("read", "ff_hot")]


def test_two_misses_are_both_named(tmp_path, capsys):
    special = {("window", "tt"): "Note: nothing", ("grst", "ff_hot"): "pd_drop_mv = 10.5"}
    status, rows, err = whole(tmp_path, capsys, special)
    assert status == 1 and "2 of 12 missed: window tt, grst ff_hot" in err
    assert "no figure" in rows[("window", "tt")] and "10.500 mV" in rows[("grst", "ff_hot")]


def test_missing_case_is_named(tmp_path):
    points = corners(cases.LIMITS)
    outcome = {f"{case}_{name}": Outcome(dict(GOOD[case]), 1.0)
               for name in points for case in cases.CASES}
    del outcome["window_tt"]
    outcome["read_ss_cold"] = Outcome({}, 1.0, "runs/read_ss_cold: ngspice exited with 1")
    rows = {(row.case, row.point): row for row in cases.verdicts(points, outcome, tmp_path)}
    assert not rows[("window", "tt")].met and rows[("window", "tt")].words == \
        "no run of this case"
    assert not rows[("read", "ss_cold")].met and "no run output" in rows[("read", "ss_cold")].words
    assert sum(row.met for row in rows.values()) == 10


def test_missing_events_in_order_once():
    assert cases.missing_events(LATE_SPIKE + "\n" + LATE_SPIKE) == \
        ["spike_on", "spike_off", "cleared"]
    assert cases.missing_events("spike_on = 6.4e-06\nreads = 1") == []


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
