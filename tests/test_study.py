# ----------------------------------------------------------------------------
# test_study.py : sizing study plumbing on tiny trial counts
# ----------------------------------------------------------------------------

import tomllib

import pytest

from kapode.schematic import load_sizes
from kapode.sizing import decks, study
from kapode.sizing.spice import SpiceError, corners, expand_fingers, header, run
from kapode.sizing.study import Figures

CORNERS = ("tt", "ss_cold", "ff_hot")


def figures(input_ff=10.0, width=20.0, height=20.0, sigma=5.0, gain=70.0, offset=0.5):
    result = Figures(width, height, input_ff, sigma, 0.0)
    for name in CORNERS:
        result.offset_mv[name] = offset
        result.gain_db[name] = gain
        result.pole_hz[name] = 1e4
    return result


# ============================================================================
# Candidates
# ============================================================================

def test_candidate_ties():
    steps = {"pair_w": 12, "pair_l": 6, "load_w": 23, "load_l": 17,
             "stage_ratio": 7, "sink_w": 9, "sink_l": 31}
    comparator, bias = study.sizes(steps)
    assert comparator["m1"] == dict(comparator["m2"], role=comparator["m1"]["role"])
    assert (comparator["m2"]["w"], comparator["m2"]["l"]) == (1.2, 0.6)
    w4, l4 = comparator["m4"]["w"] * comparator["m4"]["fingers"], comparator["m4"]["l"]
    w6, l6 = comparator["m6"]["w"] * comparator["m6"]["fingers"], comparator["m6"]["l"]
    assert w6 / l6 == pytest.approx(2 * w4 / l4, rel=1e-12)
    for key in ("w", "l", "fingers"):
        assert comparator["m5"][key] == comparator["m7"][key] == bias["mb"][key]
    for device in list(comparator.values()) + list(bias.values()):
        for key in ("w", "l"):
            assert round(device[key] * 1000) % 5 == 0


def test_table_reads_back(tmp_path):
    comparator, bias = study.sizes(study.START)
    path = tmp_path / "comparator.toml"
    path.write_text(study.toml_text(comparator, "comparator.toml : test", ["a note"]))
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    assert table == comparator
    assert isinstance(table["m6"]["fingers"], int)


def test_start_is_the_plan():
    comparator, _ = study.sizes(study.START)
    assert (comparator["m2"]["w"] * 2, comparator["m2"]["l"]) == (2.0, 2.0)
    assert (comparator["m4"]["w"] * 2, comparator["m4"]["l"]) == (2.0, 4.0)
    assert (comparator["m5"]["w"], comparator["m5"]["l"]) == (1.0, 2.0)


# ============================================================================
# Constraints, front and choice
# ============================================================================

@pytest.mark.parametrize("changes", [
    {"sigma": study.SIGMA_MAX_MV + 0.01},
    {"gain": study.GAIN_MIN_DB - 0.01},
    {"offset": study.SYSTEMATIC_MAX_MV + 0.001},
    {"offset": -study.SYSTEMATIC_MAX_MV - 0.001},
    {"width": study.WIDTH_MAX_UM + 0.005},
])
def test_just_past_each_limit(changes):
    assert figures().feasible
    assert not figures(**changes).feasible


def test_one_bad_corner_is_enough():
    result = figures()
    result.gain_db["ss_cold"] = study.GAIN_MIN_DB - 0.01
    assert not result.feasible
    result = figures()
    result.offset_mv["ff_hot"] = -study.SYSTEMATIC_MAX_MV - 0.01
    assert not result.feasible


def test_front_in_both_orders():
    low_cap = (1, {}, figures(input_ff=5.0, height=20.0))
    low_area = (2, {}, figures(input_ff=8.0, height=10.0))
    beaten = (3, {}, figures(input_ff=9.0, height=21.0))
    infeasible = (4, {}, figures(input_ff=1.0, height=5.0, sigma=7.0))
    unmeasured = (5, {}, None)
    for records in ([low_cap, low_area, beaten, infeasible, unmeasured],
                    [unmeasured, infeasible, beaten, low_area, low_cap]):
        assert [record[0] for record in study.pareto(records)] == [1, 2]


def test_choice_inside_the_budget():
    over = (1, {}, figures(input_ff=3.0, width=25.0, height=21.0))      # 525 um2
    inside = (2, {}, figures(input_ff=6.0, width=20.0, height=20.0))
    smaller = (3, {}, figures(input_ff=9.0, width=10.0, height=20.0))
    for front in ([over, inside, smaller], [smaller, inside, over]):
        assert study.choose(front)[0] == 2


def test_choice_when_all_are_over_budget():
    wide = (1, {}, figures(input_ff=3.0, width=25.0, height=30.0))
    wider = (2, {}, figures(input_ff=2.0, width=25.0, height=40.0))
    for front in ([wide, wider], [wider, wide]):
        assert study.choose(front)[0] == 1
    with pytest.raises(SpiceError, match="no trial"):
        study.choose([])


# ============================================================================
# Input capacitance against the AC gate current
# ============================================================================

def test_input_capacitance_against_ac(tmp_path):
    netlist = expand_fingers(
        ".subckt octopus_comparator d g s b\n"
        "XM2 d g s b sky130_fd_pr__nfet_01v8 W=1.5 L=0.6 m=2\n"
        ".ends octopus_comparator\n")
    lines = [
        "* gate capacitance of a biased input device",
        header(corners()["tt"]),
        netlist,
        "xdut d g s 0 octopus_comparator",
        "Vd d 0 1.2",
        "Vg g 0 dc 1.0 ac 1",
        "Vs s 0 0.45",
        ".control",
        "op",
        *decks._probes(netlist, "xdut"),
        "ac lin 1 1k 1k",
        "let gate = -imag(i(vg)) / (2 * pi * 1000)",
        'echo "gate_ac = $&gate"',
        ".endc",
        ".end",
    ]
    found = run("\n".join(lines) + "\n", tmp_path / "gate")
    assert study.input_capacitance(found) == pytest.approx(found["gate_ac"], rel=0.02)
    with pytest.raises(SpiceError, match="m2_cgbo"):
        study.input_capacitance({key: value for key, value in found.items() if key != "m2_cgbo"})


# ============================================================================
# Whole study on a tiny count
# ============================================================================

def tiny(tmp_path, name):
    outcome = study.study(seed=5, trials=2, runs=tmp_path / name, workers=4, samples=3)
    command = study.command_line(5, 2, 3)
    paths = [tmp_path / f"{name}_{part}" for part in ("comparator.toml", "bias.toml", "sizing.rst")]
    study.write(outcome, command, *paths, list(CORNERS))
    return outcome, [path.read_text() for path in paths]


def test_tiny_study_repeats(tmp_path, monkeypatch):
    # three samples give a loose sigma, and the plan's cell is wider than the pixel allows
    monkeypatch.setattr(study, "SIGMA_MAX_MV", 100.0)
    monkeypatch.setattr(study, "WIDTH_MAX_UM", 100.0)
    first, texts = tiny(tmp_path, "first")
    _, again = tiny(tmp_path, "again")
    assert texts == again
    assert first.records[0][1] == study.START
    assert "--seed 5 --trials 2 --samples 3" in texts[0]
    comparator = tomllib.loads(texts[0])
    assert set(comparator) == {f"m{k}" for k in range(1, 8)}
    assert tomllib.loads(texts[1])["mb"]["w"] == comparator["m5"]["w"]
    assert "2 Pareto set" in texts[2]


def test_study_needs_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(SpiceError, match="not on PATH"):
        study.study(seed=5, trials=1, runs=tmp_path / "runs")
    with pytest.raises(ValueError):
        study.study(seed=5, trials=0, runs=tmp_path / "runs")


def test_mismatch_deck_needs_two_samples():
    comparator, bias = study.sizes(study.START)
    with pytest.raises(SpiceError, match="two samples"):
        decks.mismatch_deck(corners()["tt"], comparator, bias, 1, 1)


def test_study_without_a_feasible_trial(tmp_path):
    with pytest.raises(SpiceError, match="no trial met"):
        study.study(seed=5, trials=1, runs=tmp_path / "runs", workers=4, samples=3)


def test_failed_trial_is_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "SIGMA_MAX_MV", 100.0)
    monkeypatch.setattr(study, "WIDTH_MAX_UM", 100.0)
    measure = study.measure

    def second_fails(comparator, bias, folder, *args):
        if folder.name == "trial_0001":
            raise SpiceError(f"{folder}: ngspice exited with 1")
        return measure(comparator, bias, folder, *args)

    monkeypatch.setattr(study, "measure", second_fails)
    outcome = study.study(seed=5, trials=2, runs=tmp_path / "runs", workers=4, samples=3)
    assert outcome.failed == [(1, "simulation: trial_0001: ngspice exited with 1")]
    assert outcome.records[1][2] is None and outcome.chosen[0] == 0
    text = study.report(outcome, "command", list(CORNERS))
    assert "5 Trials not measured" in text and "trial_0001: ngspice exited with 1" in text
