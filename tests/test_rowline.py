# ----------------------------------------------------------------------------
# test_rowline.py : row line ladders against the hand calculation
# ----------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from kapode import floorplan, rowline, tech
from kapode.sizing.cint import subcircuit
from kapode.sizing.spice import SpiceError
from fakes import fake

ROOT   = Path(__file__).resolve().parents[1]
PORTS  = ROOT / "tests" / "cases" / "row_ports.spice"
LIMITS = ROOT / "signoff" / "octopus.limits.toml"
TT     = {"name": "tt", "process": "tt", "vdd": 1.62, "temp": 27}

# row_ports.spice by hand, fF per pitch: the wiring is the sum of its Cw
# capacitors on the line, and the gate adds 8.3 fF/um2 x W x L of area and
# 2 x 0.2449 fF/um x W of overlap
HAND = {
    "ack": (0.5 + 1.0 + 2.0, 3.5 + 8.3 * 1.0 * 0.15 + 2 * 0.2449 * 1.0),     # 5.2348
    "rst": (3.0 + 0.5 + 0.5, 4.0 + 8.3 * 0.42 * 0.15 + 2 * 0.2449 * 0.42),   # 4.728616
}
REQUEST_WIRING_FF = 3.0 + 1.0 + 0.5
TOLERANCE         = 0.25


def loads(ohms=13.0, farads=8e-15):
    return {key: rowline.Load(ohms, farads, farads / 2, 0.9 * farads) for key in rowline.LINES}


# ============================================================================
# Ladder
# ============================================================================

def test_ladder_sections():
    text = rowline.ladder("row_ack_line", 13.3929, 6.507e-15)
    lines = text.splitlines()
    assert lines[0] == ".subckt row_ack_line near far" and lines[-1] == ".ends row_ack_line"

    resistors = [line.split() for line in lines if line.startswith("R")]
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert len(resistors) == len(capacitors) == rowline.PIXELS == 16
    assert resistors[0][1] == "near" and resistors[-1][2] == "far"
    for index, (resistor, capacitor) in enumerate(zip(resistors, capacitors)):
        assert resistor[2] == capacitor[1] and capacitor[2] == "0"
        if index:
            assert resistor[1] == resistors[index - 1][2]
        assert float(resistor[3]) == pytest.approx(13.3929, rel=1e-6)
        assert float(capacitor[3]) == pytest.approx(6.507e-15, rel=1e-6)


@pytest.mark.parametrize("ohms, farads, passes", [
    (1e-6, 1e-21, True),
    (0.0, 8e-15, False),
    (13.0, 0.0, False),
    (-13.0, 8e-15, False),
    (13.0, math.nan, False),
    (math.inf, 8e-15, False),
])
def test_ladder_values_positive(ohms, farads, passes):
    if passes:
        assert rowline.ladder("row_req_line", ohms, farads).count("\nC") == 16
    else:
        with pytest.raises(ValueError, match="not a positive number"):
            rowline.ladder("row_req_line", ohms, farads)


def test_include_says_generated():
    command = "python -m kapode.rowline --extracted octopus_pixel.spice"
    text = rowline.include(loads(), TT, command)
    first, second, third = text.splitlines()[:3]
    assert first.startswith("* Generated from the extracted pixel")
    assert second == f"* {command}" and third.startswith("* Do not edit")
    for key, line in rowline.LINES.items():
        assert f".subckt {line.name} near far" in text
        assert re.search(rf"^\* {line.name} +{line.port} .* 8\.000 +4\.000 +7\.200$", text,
                         re.MULTILINE)


# ============================================================================
# Line loads
# ============================================================================

@pytest.mark.parametrize("key, charge, passes", [
    ("ack", -1e-18, True),
    ("ack", 0.0, False),
    ("ack", 1e-18, False),
    ("req", 1e-18, True),
    ("req", -1e-18, False),
])
def test_load_from_charge(key, charge, passes):
    line = rowline.LINES[key]
    if passes:
        assert rowline.capacitance(charge, line, 1.62) == pytest.approx(1e-18 / 1.62)
    else:
        with pytest.raises(SpiceError, match="not positive"):
            rowline.capacitance(charge, line, 1.62)


def test_lines_ramp_one_at_a_time():
    vdd = TT["vdd"]
    for index, line in enumerate(rowline.LINES.values()):
        points = re.findall(r"(\S+) (\S+)", rowline.waveform(line, index, vdd)[4:-1])
        times = [float(seconds) for seconds, _ in points]
        assert times[1] >= rowline.START_SECONDS + index * rowline.SLOT_SECONDS
        assert times[-1] < rowline.start(index + 1)
        assert float(points[0][1]) == float(points[-1][1]) == pytest.approx(line.rest * vdd)


def test_resistance_per_pitch_against_hand():
    assert floorplan.PITCH_X == 30.0 and floorplan.LINE_WIDTH == 0.28
    assert rowline.pitch_ohms() == pytest.approx(0.125 * 30 / 0.28, rel=1e-9)
    assert rowline.pitch_ohms() == pytest.approx(13.4, rel=0.05)


def test_sheet_resistance_is_the_kits():
    # the first met2 entry of the extract section is the typical one
    tech_file = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech"
    text = tech_file.read_text()
    match = re.search(r"^\s*resist\s+\(allm2\)/metal2\s+(\d+)\s*$", text, re.MULTILINE)
    assert match
    variants = re.findall(r"^\s*variants\s+(.*?)\s*$", text[:match.start()], re.MULTILINE)
    assert variants[-1] == "(),(orig),(si)"
    assert tech.MET2_SHEET_RESISTANCE == int(match.group(1)) / 1000


# ============================================================================
# Broken inputs
# ============================================================================

def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(SpiceError, match="no extracted netlist"):
        rowline.measure(TT, tmp_path / "octopus_pixel.spice", tmp_path / "runs")
    out = tmp_path / "row_line.inc"
    assert rowline.main(["--extracted", str(tmp_path / "octopus_pixel.spice"),
                         "--runs", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("port", ["req_row_n", "ack_row", "rst_row"])
def test_netlist_without_a_line_port_fails(tmp_path, port):
    text = PORTS.read_text()
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    path = tmp_path / "octopus_pixel.spice"
    path.write_text(text.replace(subckt, subckt.replace(f" {port}", "")))
    with pytest.raises(SpiceError, match="ports of octopus_pixel"):
        rowline.measure(TT, path, tmp_path / "runs")


def test_line_without_wiring_fails():
    couplings = [("ack_row", "vss", 1e-15), ("rst_row", "rst_row", 1e-15)]
    assert rowline.wiring(couplings, "ack_row") == 1e-15
    with pytest.raises(SpiceError, match="no parasitic capacitor on rst_row"):
        rowline.wiring(couplings, "rst_row")


@pytest.mark.parametrize("output, words", [
    ('echo "req_q = 1e-14"; echo "ack_q = -1e-14"', "printed no rst_q"),
    ('echo "req_q = 1e-14"; echo "ack_q = -1e-14"; echo "rst_q = -1.4.1e-14"', "not a number"),
    ('echo "req_q = 1e-14"; echo "ack_q = 0"; echo "rst_q = -1e-14"', "not positive"),
    ("echo 'Note: nothing'", "no figure"),
])
def test_missing_or_garbled_output_fails(tmp_path, output, words):
    with pytest.raises(SpiceError, match=words):
        rowline.measure(TT, PORTS, tmp_path / "runs", program=fake(tmp_path, output))


# ============================================================================
# Hand estimate
# ============================================================================

def test_gates_from_the_netlist(tmp_path):
    _, devices, _ = subcircuit(PORTS)
    assert rowline.gates(devices, "ack_row") * 1e15 == pytest.approx(1.7348, rel=1e-9)
    assert rowline.gates(devices, "rst_row") * 1e15 == pytest.approx(0.728616, rel=1e-9)
    assert rowline.gates(devices, "req_row_n") == 0

    # second gate on the line
    path = tmp_path / "octopus_pixel.spice"
    device = ("X9 vss ack_row vss vss sky130_fd_pr__nfet_01v8"
              " ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.5 l=0.3")
    path.write_text(PORTS.read_text().replace(".ends", device + "\n.ends"))
    _, devices, _ = subcircuit(path)
    assert rowline.gates(devices, "ack_row") * 1e15 == pytest.approx(
        1.7348 + 8.3 * 0.5 * 0.3 + 2 * 0.2449 * 0.5, rel=1e-9)


@pytest.mark.parametrize("device, words", [
    ("X9 vss rst_row vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", "no overlap capacitance"),
    ("X9 vss rst_row vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", "m = 2"),
    ("X9 vss rst_row vss vss sky130_fd_pr__nfet_01v8 l=0.15", "no positive w and l"),
])
def test_gate_that_cannot_be_estimated_fails(tmp_path, device, words):
    path = tmp_path / "octopus_pixel.spice"
    path.write_text(PORTS.read_text().replace(".ends", device + "\n.ends"))
    _, devices, _ = subcircuit(path)
    with pytest.raises(SpiceError, match=words):
        rowline.gates(devices, "rst_row")


@pytest.mark.parametrize("key, ratio, passes", [
    ("ack", 1.24, True),
    ("ack", 1.26, False),
    ("ack", 0.76, True),
    ("ack", 0.74, False),
    ("rst", 1.24, True),
    ("rst", 1.26, False),
    ("rst", 0.76, True),
    ("rst", 0.74, False),
    ("req", 1.01, True),
    ("req", 1.00, False),
])
def test_load_against_its_bound(key, ratio, passes):
    found = loads()
    line, load = rowline.LINES[key], found[key]
    bound = load.hand_farads if line.gates_only else load.wiring_farads
    load.farads = ratio * bound
    if passes:
        rowline.compare(found)
        return
    with pytest.raises(ValueError) as error:
        rowline.compare(found)
    message = str(error.value)
    assert "\n" not in message and message.startswith(line.name)
    assert f"{load.farads * 1e15:.3f} fF" in message and f"{bound * 1e15:.3f} fF" in message
    if line.gates_only:
        assert "25%" in message and "(5.400 to 9.000 fF)" in message


@pytest.mark.parametrize("ratio, passes", [(1.24, True), (1.26, False)])
def test_load_past_its_bound_writes_no_file(tmp_path, monkeypatch, capsys, ratio, passes):
    found = loads()
    found["ack"].farads = ratio * found["ack"].hand_farads
    monkeypatch.setattr(rowline, "measure", lambda *args, **kwargs: found)
    out = tmp_path / "row_line.inc"
    status = rowline.main(["--limits", str(LIMITS), "--extracted", str(PORTS),
                           "--runs", str(tmp_path / "runs"), "--out", str(out)])
    if passes:
        assert status == 0 and out.is_file()
    else:
        error = capsys.readouterr().err.splitlines()
        assert status == 1 and not out.exists()
        assert len(error) == 1 and error[0].startswith("rowline: row_ack_line load 9.072 fF")


# ============================================================================
# Against the hand calculation, real ngspice
# ============================================================================

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return rowline.measure(TT, PORTS, tmp_path_factory.mktemp("rowline") / "runs")


@pytest.mark.parametrize("key", ["ack", "rst"])
def test_line_load_against_hand(simulated, key):
    wiring_ff, hand_ff = HAND[key]
    load = simulated[key]
    assert load.wiring_farads * 1e15 == pytest.approx(wiring_ff, rel=1e-9)
    assert load.hand_farads * 1e15 == pytest.approx(hand_ff, rel=1e-9)
    assert load.farads * 1e15 == pytest.approx(hand_ff, rel=TOLERANCE)


def test_request_line_carries_more_than_its_wiring(simulated):
    load = simulated["req"]
    assert load.wiring_farads * 1e15 == pytest.approx(REQUEST_WIRING_FF, rel=1e-9)
    assert load.hand_farads == load.wiring_farads
    assert load.wiring_farads < load.farads < 2 * load.wiring_farads
    rowline.compare(simulated)
