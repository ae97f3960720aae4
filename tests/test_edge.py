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
