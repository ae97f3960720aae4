# ----------------------------------------------------------------------------
# test_spice.py : batch ngspice runner and figure parsing
# ----------------------------------------------------------------------------

import os
import stat

import pytest

from kapode.sizing import spice
from kapode.sizing.spice import SpiceError, expand_fingers, figures, header, require, run, run_all

TT = {"name": "tt", "process": "tt", "vdd": 1.62, "temp": 27}

DIVIDER = """\
* divider
{header}
V1 top 0 {{vdd}}
R1 top mid 3k
R2 mid 0 1k
.control
op
let half = v(mid)
echo "mid_v = $&half"
.endc
.end
"""


def fake(tmp_path, body):
    """A stand-in ngspice that runs a shell body."""
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


# ============================================================================
# Figures
# ============================================================================

def test_echo_and_meas_lines():
    log = "\n".join([
        "Circuit: * run at tt",
        "No. of Data Rows : 221",
        "vos_mv = -0.065248",
        "dc_db               =  7.747046e+01",
        "Note: Simulation executed from .control section",
    ])
    assert figures(log) == {"vos_mv": -0.065248, "dc_db": 77.47046}


@pytest.mark.parametrize("line, words", [
    ("Error: no such vector vos", "reported"),
    (" meas ac pole_hz when mag=target fall=1 failed!", "reported"),
    ("doAnalyses: TRAN:  Timestep too small", "reported"),
    ("vos_mv = 1.2.3", "not a number"),
    ("vos_mv = abc", "not a number"),
    ("vos_mv = nan", "not a number"),
    ("vos_mv = 1e999", "not finite"),
])
def test_trouble_and_garbled_figures(line, words):
    with pytest.raises(SpiceError, match=words):
        figures(f"vos_mv_before = 1\n{line}\n")


def test_figure_printed_twice():
    with pytest.raises(SpiceError, match="twice"):
        figures("dc_db = 1\ndc_db = 2\n")


def test_missing_figure():
    with pytest.raises(SpiceError, match="printed no pole_hz"):
        require({"dc_db": 70.0}, ["dc_db", "pole_hz"])


# ============================================================================
# Netlists and header
# ============================================================================

def test_fingers_become_instances():
    text = expand_fingers("XM2 out1 pd tail vss sky130_fd_pr__nfet_01v8 W=1 L=2 m=3\nR1 a b 1k\n")
    lines = text.splitlines()
    assert lines[:3] == [f"XM2_{k} out1 pd tail vss sky130_fd_pr__nfet_01v8 W=1 L=2" for k in (1, 2, 3)]
    assert lines[3] == "R1 a b 1k"


@pytest.mark.parametrize("count", ["0", "1.5", "two"])
def test_bad_finger_count(count):
    with pytest.raises(SpiceError, match="whole number"):
        expand_fingers(f"XM1 d g s b nfet W=1 L=1 m={count}\n")


def test_header_refuses_unknown_corners(monkeypatch):
    with pytest.raises(SpiceError, match="unknown process"):
        header(dict(TT, process="nokit"))
    with pytest.raises(SpiceError, match="high or low"):
        header(dict(TT, res="medium"))
    with pytest.raises(SpiceError, match="seed"):
        header(TT, mismatch=True)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        header(TT)


def test_header_of_a_corner():
    text = header({"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40,
                   "res": "high", "cap": "high"}, mismatch=True, seed=4)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "MC_MM_SWITCH=1" in text and "seed=4" in text and ".temp -40" in text


def test_corners_of_the_specification(tmp_path):
    table = spice.corners("signoff/octopus.limits.toml")
    assert set(table) == {"tt", "ss_cold", "ff_hot"}
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.62\n')
    with pytest.raises(SpiceError, match="no temp"):
        spice.corners(broken)
    broken.write_text('kind = "analog"\n')
    with pytest.raises(SpiceError, match="no corner"):
        spice.corners(broken)
    broken.write_text("[[corner]\n")
    with pytest.raises(Exception):
        spice.corners(broken)


# ============================================================================
# Runs
# ============================================================================

def test_divider_against_hand(tmp_path):
    found = run(DIVIDER.format(header=header(TT)), tmp_path / "divider")
    assert found["mid_v"] == pytest.approx(1.62 / 4, rel=1e-6)
    assert (tmp_path / "divider" / "run.log").is_file()


def test_ngspice_error_fails(tmp_path):
    deck = DIVIDER.format(header=header(TT)).replace("R2 mid 0 1k", "X2 mid 0 nosuchcell")
    with pytest.raises(SpiceError):
        run(deck, tmp_path / "broken")


def test_missing_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.ngspice()


def test_nonzero_exit_fails(tmp_path):
    program = fake(tmp_path, 'echo "vos_mv = 1.0"; exit 3')
    with pytest.raises(SpiceError, match="exited with 3"):
        run("* deck\n.end\n", tmp_path / "run", program)


def test_silent_run_fails(tmp_path):
    program = fake(tmp_path, "echo 'Note: nothing'")
    with pytest.raises(SpiceError, match="no figure"):
        run("* deck\n.end\n", tmp_path / "run", program)


def test_stalled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "STALL_SECONDS", 1)
    program = fake(tmp_path, "sleep 5")
    with pytest.raises(SpiceError, match="stalled"):
        run("* deck\n.end\n", tmp_path / "run", program)


def test_one_thread_and_folder(tmp_path):
    program = fake(tmp_path, 'echo "threads = $OMP_NUM_THREADS"; grep -c num_threads=1 .spiceinit'
                             ' | sed "s/^/init_lines = /"')
    assert run("* deck\n.end\n", tmp_path / "run", program) == {"threads": 1.0, "init_lines": 1.0}


def test_parallel_runs_keep_their_folders(tmp_path):
    good = DIVIDER.format(header=header(TT))
    bad = good.replace("R2 mid 0 1k", "X2 mid 0 nosuchcell")
    found = run_all({"a": good, "b": good.replace("3k", "1k")}, tmp_path, workers=2)
    assert found["a"]["mid_v"] == pytest.approx(0.405, rel=1e-6)
    assert found["b"]["mid_v"] == pytest.approx(0.81, rel=1e-6)
    with pytest.raises(SpiceError, match="bad"):
        run_all({"bad": bad, "good": good}, tmp_path / "second", workers=2)
    assert "mid_v" in (tmp_path / "second" / "good" / "run.log").read_text()
    with pytest.raises(ValueError):
        run_all({"a": good}, tmp_path / "third", workers=0)
