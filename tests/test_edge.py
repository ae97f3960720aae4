# ----------------------------------------------------------------------------
# test_edge.py : edge benches at the corners and crossings
# ----------------------------------------------------------------------------

import pytest

from kapode import edge
from kapode.sizing.spice import SpiceError

TT = {"name": "tt", "process": "tt", "vdd": 1.62, "temp": 27}


def test_deck_keeps_the_title_first_and_adds_models_and_cells():
    text = edge.deck("reqack", TT, "* cells here\n")
    lines = text.splitlines()
    assert lines[0].startswith("* reqack.sp")
    assert lines.index("* cells here") > lines.index(".temp 27")
    assert "$ROOT" not in text and str(edge.ROOT / "benches" / "row_line.inc") in text


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SpiceError, match="no schematic"):
        edge.cells_text(tmp_path)


def test_post_script_failure_is_an_error(tmp_path):
    (tmp_path / "run.log").write_text("handover_ns = 2.0\n")
    with pytest.raises(SpiceError, match="edgepattern.py failed"):
        edge.judged("edgepattern", tmp_path)


def test_garbled_figure_is_an_error(tmp_path):
    (tmp_path / "run.log").write_text("delay_ns = fast\n")
    with pytest.raises(SpiceError, match="not a number"):
        edge.judged("reqack", tmp_path)


def test_table_marks_missing_figures():
    results = {"reqack": {"tt": {"delay_ns": 1.9971}, "sf_cold": {}},
               "edgepattern": {"tt": {"pattern_ok": 1.0}}}
    text = edge.table(results)
    assert "1.997" in text
    sf_cold = [line for line in text.splitlines() if "sf_cold" in line][0]
    assert sf_cold.split()[1:] == ["-"] * len(edge.SHOWN["reqack"])


def test_extracted_deck_flattens_inner_probes():
    text = edge.deck("reqack", TT, "* cells here\n", netlist="extracted")
    assert "v(xdut.xs0_lreq)" in text and "v(xdut.xtree_xa4_0_gp_n)" in text
    assert "xdut.xs0.lreq" not in text and "v(xdut.g0)" in text


def test_flat_probes_keeps_other_names():
    line = "meas tran t when v(xdut.xctl.xmutex.l0) = 0.81 rise=1 $ v(req_far0) x.y"
    assert edge.flat_probes(line) == ("meas tran t when v(xdut.xctl_xmutex_l0) = 0.81 rise=1 "
                                      "$ v(req_far0) x.y")


def test_missing_extracted_edge_fails(tmp_path):
    with pytest.raises(SpiceError, match="no extracted netlist"):
        edge.cells_text(tmp_path, "extracted")


# ============================================================================
# Spans and time-outs
# ============================================================================

PART1 = """pattern edge16
2010.000 case reset_meet
160000.000 done reset_meet
172000.000 case chain_1
280000.000 done chain_1
280000.000 case chain_2
370000.000 done chain_2
370000.000 case chain_3
460000.000 done chain_3
460000.000 case chain_4
530000.000 done chain_4
555000.000 end
"""


def sweep_log(points):
    """A part 2 log whose points start at the given times (ns), line 6 requested 0.1 ns later."""
    lines = ["sweep edge16", "12000.000 case sweep", "12100.000 ev 6 1"]
    lines += [f"{(start + 0.1) * 1000:.3f} ev 6 1" for start in points]
    lines += [f"{(points[-1] + 100) * 1000:.3f} done sweep", f"{(points[-1] + 101) * 1000:.3f} case withdrawn",
              f"{(points[-1] + 131) * 1000:.3f} done withdrawn", f"{(points[-1] + 132) * 1000:.3f} end "]
    return "\n".join(lines) + "\n"


def test_spans_part_1_by_hand():
    found = edge.spans("edgepattern", PART1)
    assert found == pytest.approx({"reset_meet": 157.99, "chain_1": 120.0, "chain_2": 90.0,
                                   "chain_3": 90.0, "chain_4": 70.0, "idle": 25.0})


@pytest.mark.parametrize("first, second", [(90, 95), (95, 90)])
def test_spans_longest_point_either_order(first, second):
    starts = [40.0]
    for step in (first, second, 80, 80, 80, 80, 80):
        starts.append(starts[-1] + step)
    found = edge.spans("edgesweep", sweep_log(starts))
    assert found["point"] == pytest.approx(100.0)       # the last point, to done sweep
    assert found["calibrate"] == pytest.approx(28.0)
    assert found["withdrawn"] == pytest.approx(30.0)
    shorter = edge.spans("edgesweep", sweep_log(starts).replace(f"{(starts[-1] + 100) * 1000:.3f} done",
                                                                 f"{(starts[-1] + 50) * 1000:.3f} done"))
    assert shorter["point"] == pytest.approx(95.0)


@pytest.mark.parametrize("text, error", [
    (PART1.replace("460000.000 case chain_4\n", ""), "no case line of chain_4"),
    (PART1.replace("555000.000 end\n", ""), "no end line"),
    (PART1.replace("2010.000 case", "2O10 case"), "line 2 has no time"),
    (sweep_log([40.0 + 80 * point for point in range(7)]), "requests line 6 8 times, not 9"),
])
def test_spans_refuse_a_broken_log(text, error):
    bench = "edgesweep" if text.startswith("sweep") else "edgepattern"
    with pytest.raises(SpiceError, match=error):
        edge.spans(bench, text)


@pytest.mark.parametrize("first, second", [(100.0, 120.0), (120.0, 100.0)])
def test_timeouts_take_the_longest_point(first, second):
    limits = edge.timeouts({"tt": {"chain_1": first}, "ss_cold": {"chain_1": second}})
    assert limits == {"chain_1": 180}


@pytest.mark.parametrize("longest, limit", [(60.0, 90), (60.01, 100), (59.99, 90)])
def test_timeouts_round_up_to_a_step(longest, limit):
    assert edge.timeouts({"tt": {"idle": longest}}) == {"idle": limit}


def test_timeouts_need_every_point():
    with pytest.raises(SpiceError, match="no span of chain_1 at tt"):
        edge.timeouts({"tt": {"idle": 20.0}, "ff_hot": {"chain_1": 80.0}})
    with pytest.raises(SpiceError, match="no run gave its spans"):
        edge.timeouts({})
