# ----------------------------------------------------------------------------
# test_rest.py : event node rest check and its judging
# ----------------------------------------------------------------------------

import os
import stat

import pytest

from kapode.checks import rest
from kapode.schematic import load_sizes
from kapode.sizing.spice import header, run

SIZES   = rest.ROOT / "sizes" / "pixel.toml"
PLANTED = rest.ROOT / "tests" / "cases" / "pixel_rests_at_event.toml"
WORKERS = str(os.cpu_count() or 1)


def fake_ngspice(tmp_path, body):
    """A folder on PATH whose ngspice runs a shell body."""
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def check(tmp_path, sizes=SIZES):
    return rest.main(["--sizes", str(sizes), "--runs", str(tmp_path / "runs"),
                      "--workers", WORKERS])


# ============================================================================
# Judging
# ============================================================================

def test_limit_both_ways():
    assert rest.rests(rest.REST_LIMIT - 1e-6)
    assert rest.rests(rest.REST_LIMIT)
    assert not rest.rests(rest.REST_LIMIT + 1e-6)


@pytest.mark.parametrize("results", [{"tt_high": 0.01, "fs_high": 0.02},
                                     {"fs_high": 0.02, "tt_high": 0.01}])
def test_worst_in_either_order(results):
    assert rest.worst(results) == ("fs_high", 0.02)


def test_nothing_to_judge():
    with pytest.raises(ValueError):
        rest.worst({})


@pytest.mark.parametrize("volts, status", [(rest.REST_LIMIT + 1e-6, 1),
                                           (rest.REST_LIMIT - 1e-6, 0)])
def test_exit_status_at_the_limit(tmp_path, monkeypatch, capsys, volts, status):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f'echo "event_v = {volts!r}"'))
    assert check(tmp_path) == status
    assert len([line for line in capsys.readouterr().out.splitlines()
                if line.endswith(("no event", "EVENT"))]) == 10


def test_header_passives_only_on_request():
    corner = rest.corner("tt")
    plain = header(corner)
    extra = set(header(corner, passives=True).splitlines()) - set(plain.splitlines())
    assert header(corner, passives=False) == plain
    assert sorted(line.rsplit("/", 1)[1] for line in extra) == ["models_capacitors.spice",
                                                                "models_diodes.spice"]


# ============================================================================
# Broken runs
# ============================================================================

@pytest.mark.parametrize("body, words", [
    ("echo 'Note: nothing'", "no figure"),
    ('echo "other_v = 0.0"', "no event_v"),
    ('echo "event_v = 0.0.1"', "not a number"),
    ('echo "event_v = 0.0"; echo "event_v = 0.0"', "twice"),
    ('echo "event_v = 0.0"; echo "Error: no such vector"', "reported"),
    ('echo "event_v = 0.0"; echo "Note: Starting dynamic gmin stepping" >&2', "fallback"),
    ('echo "event_v = 0.0"; exit 1', "exited with 1"),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, capsys, body, words):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    assert check(tmp_path) == 1
    assert words in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert check(tmp_path) == 1
    assert "not on PATH" in capsys.readouterr().err


# ============================================================================
# Against ngspice
# ============================================================================

def test_planted_table_holds_an_event(tmp_path, capsys):
    assert check(tmp_path, PLANTED) == 1
    held = [line.split()[:2] for line in capsys.readouterr().out.splitlines()
            if line.endswith("EVENT")]
    assert held == [["ss", "high"]]


def test_decay_agrees_with_the_operating_point(tmp_path):
    # fs has the least clearing current of the five processes (0.8 pA near
    # 1.3 V) and crosses the limit about 8 ms after the event is stored
    netlist = rest.cells(load_sizes(SIZES), load_sizes(rest.COMPARATOR_SIZES),
                         load_sizes(rest.BIAS_SIZES))
    node = f"v({rest.INSTANCE}.event)"
    decay = [
        "* pixel event node decay from vdd, fs, 85 C",
        *rest.bench(rest.corner("fs"), netlist),
        # trapezoidal steps ring up to 20 mV below ground after the keeper turns on
        ".option method=gear",
        f".ic {node}={rest.VDD}",
        "",
        ".control",
        "tran 10u 20m",
        f"meas tran fall_s when {node}={rest.REST_LIMIT} fall=1",
        f"let final_v = {node}[length({node}) - 1]",
        'echo "final_v = $&final_v"',
        ".endc",
        ".end",
    ]
    transient = run("\n".join(decay) + "\n", tmp_path / "decay")
    operating = run(rest.rest_deck(rest.corner("fs"), "high", netlist), tmp_path / "op")
    for folder in ("decay", "op"):
        rest.direct(tmp_path / folder)

    assert transient["fall_s"] < 20e-3
    assert rest.rests(transient["final_v"]) and rest.rests(operating["event_v"])
    assert transient["final_v"] == pytest.approx(operating["event_v"], abs=1e-3)


# ============================================================================
# Extracted netlists
# ============================================================================

def test_missing_extracted_netlist_fails(tmp_path, capsys):
    status = rest.main(["--extracted", str(tmp_path), "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_extracted_netlist_of_another_cell_fails(tmp_path):
    (tmp_path / "octopus_pixel.spice").write_text(".subckt other a b\n.ends\n")
    (tmp_path / "octopus_bias.spice").write_text(".subckt octopus_bias vss vbn\n.ends\n")
    with pytest.raises(rest.SpiceError, match="no subcircuit octopus_pixel"):
        rest.extracted(tmp_path)


def test_extracted_netlists_are_joined(tmp_path):
    for cell, ports in rest.PORTS.items():
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
    text = rest.extracted(tmp_path)
    assert ".subckt octopus_pixel " in text and ".subckt octopus_bias " in text
