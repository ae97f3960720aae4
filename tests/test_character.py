# ----------------------------------------------------------------------------
# test_character.py : pixel characterisation figures, bounds and plot
# ----------------------------------------------------------------------------

import math
import re
import xml.etree.ElementTree as ElementTree

import pytest

from kapode import character
from kapode.checks import cases, rest
from kapode.checks.cases import deck
from kapode.checks.rest import cells
from kapode.schematic import load_sizes
from kapode.sizing.spice import SpiceError, corners, figures, run
from fakes import fake

VDD = 1.62

RATE = {"cap_s": 11.19e-3, "rise2_s": 2.147551e-3, "rise3_s": 3.206548e-3}

DARK = {"cap_s": 1.0, "end_s": 0.322429, "span_s": 0.322428, "spiked": 1.0,
        "first_s": 0.322428, "window_s": 0.0322427, "droop_v_s": 2.05978}
DARK_BOUND = {"cap_s": 10.0, "end_s": 10.0, "span_s": 9.99999899, "spiked": 0.0,
              "window_s": 1.0, "droop_v_s": 0.016931}

AGING = {"cap_s": 0.1, "fine_s": 8e-6, "end_s": 0.0707691, "spike_s": 3.648224e-6,
         "spike_end_s": 4.3709e-6, "set_s": 3.648774e-6, "aged": 1.0, "fall_s": 0.07076897,
         "event_before_v": 0.8311539, "event_start_v": 1.758944, "event_end_v": 1.584333,
         "slope_end_s": 0.00708411}
AGING_BOUND = dict(AGING, cap_s=10.0, end_s=10.0, aged=0.0, slope_end_s=1.0000072)
del AGING_BOUND["fall_s"], AGING_BOUND["event_before_v"]

# leakage table as leakage.sp sweeps it, stored through vdd/2 at TRIP
SWEEP = [round(1.92 - 0.01 * index, 2) for index in range(142)]
TRIP  = 0.805
CAP   = 25e-15

CINT_TABLE = """\
.. list-table::
   :header-rows: 1

   * - Part
     - Set by
     - Rule of thumb (fF)
     - Simulated (fF)
   * - wiring
     - 23 capacitors from pd to the other nets
     - in the row above
     - 12.63 (extracted)
   * - C_int
     - sum of the parts
     - 168.48
     - 180.42
"""


def leakage(current, capacitance=lambda volt: CAP):
    found = {"points": float(len(SWEEP)), "ac_hz": 1000.0}
    for index, volt in enumerate(SWEEP):
        found[f"volt_{index}"] = volt
        found[f"leak_{index}"] = current(volt)
        found[f"cap_{index}"] = capacitance(volt)
        found[f"stored_{index}"] = min(max(VDD / 2 + 20 * (volt - TRIP), 0.0), VDD)
    return found


def reverse(found):
    """The same table printed from the lowest voltage up."""
    last = int(found["points"]) - 1
    flipped = {}
    for name, value in found.items():
        match = re.match(r"^(\w+)_(\d+)$", name)
        flipped[f"{match.group(1)}_{last - int(match.group(2))}" if match else name] = value
    return flipped


def proportional(ratio):
    """Leakage k V that puts the integral at ratio times the aging time of AGING."""
    simulated = AGING["fall_s"] - AGING["set_s"]
    lead = AGING["fine_s"] - AGING["set_s"]
    slope = CAP * math.log(AGING["event_start_v"] / TRIP) / (ratio * simulated - lead)
    return leakage(lambda volt: slope * volt)


def echo(found):
    return "; ".join(f'echo "{name} = {value!r}"' for name, value in found.items())


# ============================================================================
# Rate
# ============================================================================

def test_rate_from_the_second_and_third_rise():
    rate = character.parse_rate(RATE)
    assert rate.hertz == pytest.approx(1 / (3.206548e-3 - 2.147551e-3))
    assert rate.cap_s == RATE["cap_s"]


def test_rate_rises_out_of_order_fail():
    swapped = dict(RATE, rise2_s=RATE["rise3_s"], rise3_s=RATE["rise2_s"])
    with pytest.raises(SpiceError, match="not in order"):
        character.parse_rate(swapped)


def test_rate_past_the_cap_fails():
    with pytest.raises(SpiceError, match="cap"):
        character.parse_rate(dict(RATE, cap_s=3e-3))


def test_expected_rate_at_100pA_by_hand(tmp_path):
    table = tmp_path / "cint.rst"
    table.write_text(CINT_TABLE)
    cint_ff = character.cint_total(table)
    assert cint_ff == 180.42

    # 100 pA / (180.42 fF x 0.62 V) = 894.0 Hz
    assert character.expected_rate(100e-12, cint_ff, VDD) == pytest.approx(894.0, rel=1e-3)


@pytest.mark.parametrize("text", [CINT_TABLE.replace("180.42", "180.4.2"),
                                  CINT_TABLE.replace("C_int", "total"),
                                  CINT_TABLE + CINT_TABLE])
def test_garbled_cint_table_fails(tmp_path, text):
    table = tmp_path / "cint.rst"
    table.write_text(text)
    with pytest.raises(character.CharacterError):
        character.cint_total(table)


# ============================================================================
# Dark rate
# ============================================================================

def test_dark_rate_from_the_first_spike():
    dark = character.parse_dark(DARK)
    assert not dark.bound
    assert dark.hertz == pytest.approx(1 / 0.322428)


def test_dark_rate_from_an_ngspice_log():
    log = "\n".join([
        "Note: Simulation executed from .control section",
        "cap_s = 1",
        "end_s = 0.322429",
        "span_s = 0.322428",
        "spiked = 1",
        "spike_at            =  3.224293e-01",
        "first_s = 0.322428",
        "pd_start            =  1.627269e+00",
        "pd_end              =  1.560856e+00",
        "window_s = 0.0322427",
        "droop_v_s = 2.05978",
    ])
    assert character.parse_dark(figures(log)).hertz == pytest.approx(3.1015, rel=1e-4)


@pytest.mark.parametrize("first, inside", [(0.322428 * (1 + 5e-7), True), (0.33, False)])
def test_dark_spike_at_the_end_of_the_run(first, inside):
    found = dict(DARK, first_s=first)
    if inside:
        assert character.parse_dark(found).hertz == pytest.approx(1 / first)
    else:
        with pytest.raises(SpiceError, match="outside the run"):
            character.parse_dark(found)


def test_no_dark_spike_is_a_bound():
    dark = character.parse_dark(DARK_BOUND)
    assert dark.bound
    assert dark.hertz == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("change, words", [
    ({"end_s": 4.0}, "before its cap"),
    ({"spiked": 0.5}, "not 0 or 1"),
    ({"first_s": 0.3}, "printed for a run without one"),
])
def test_dark_bound_misread_fails(change, words):
    with pytest.raises(SpiceError, match=words):
        character.parse_dark(dict(DARK_BOUND, **change))


@pytest.mark.parametrize("missing", ["first_s", "spiked", "droop_v_s"])
def test_dark_missing_figure_fails(missing):
    partial = dict(DARK)
    del partial[missing]
    with pytest.raises(SpiceError, match=f"printed no {missing}"):
        character.parse_dark(partial)


# ============================================================================
# Aging
# ============================================================================

def test_aging_from_set_to_fall_with_its_hand_estimate():
    aging = character.parse_aging(AGING, VDD)
    assert not aging.bound
    assert aging.seconds == pytest.approx(0.07076897 - 3.648774e-6)

    slope = (1.758944 - 1.584333) / (0.00708411 - 8e-6)
    assert aging.slope_v_s == pytest.approx(slope)
    estimate = character.aging_estimate(aging, character.parse_leakage(proportional(0.9)), VDD)
    assert estimate.linear_s == pytest.approx(8e-6 - 3.648774e-6 + (1.758944 - TRIP) / slope)


def test_no_fall_before_the_cap_is_a_bound():
    aging = character.parse_aging(AGING_BOUND, VDD)
    assert aging.bound
    assert aging.seconds == pytest.approx(10.0 - 3.648774e-6)


@pytest.mark.parametrize("change, words", [
    ({"fall_s": 3.0e-6}, "outside the run"),
    ({"fall_s": 0.0708}, "outside the run"),
    ({"set_s": 3.6e-6}, "not in order"),
    ({"spike_end_s": 9e-6}, "not in order"),
    ({"aged": 2.0}, "not 0 or 1"),
])
def test_aging_misread_fails(change, words):
    with pytest.raises(SpiceError, match=words):
        character.parse_aging(dict(AGING, **change), VDD)


@pytest.mark.parametrize("before, falls", [(0.83, True), (0.99, True), (1.01, False),
                                           (1.14, False)])
def test_aging_fall_in_one_step_fails(before, falls):
    # the trip is at 0.805 V, so the limit lies at 0.805 + 0.2 (1.758944 - 0.805) = 0.9958 V
    aging = character.parse_aging(dict(AGING, event_before_v=before), VDD)
    table = character.parse_leakage(proportional(0.9))
    if falls:
        assert character.aging_estimate(aging, table, VDD).trip_v == pytest.approx(TRIP)
    else:
        with pytest.raises(SpiceError, match="one step"):
            character.aging_estimate(aging, table, VDD)


@pytest.mark.parametrize("change, words", [
    ({"end_s": 2.0}, "before its cap"),
    ({"fall_s": 5.0}, "without a fall"),
])
def test_aging_bound_misread_fails(change, words):
    with pytest.raises(SpiceError, match=words):
        character.parse_aging(dict(AGING_BOUND, **change), VDD)


# ============================================================================
# Leakage integral
# ============================================================================

@pytest.mark.parametrize("order", [lambda found: found, reverse])
def test_integral_of_a_leakage_proportional_to_voltage(order):
    slope, plate, swing = 1e-13, 20e-15, 4e-15
    table = character.parse_leakage(order(leakage(lambda volt: slope * volt,
                                                  lambda volt: plate + swing * volt)))
    assert table.volts == SWEEP
    assert character.trip_voltage(table, VDD) == pytest.approx(TRIP, abs=1e-12)

    # C = a + b V and I = k V give (a ln(V0 / V1) + b (V0 - V1)) / k
    closed = (plate * math.log(1.758944 / TRIP) + swing * (1.758944 - TRIP)) / slope
    assert character.decay_time(table, 1.758944, TRIP) == pytest.approx(closed, rel=1e-4)


def test_integral_of_an_exponential_leakage_is_exact():
    floor, scale = 1e-13, 0.05
    table = character.parse_leakage(leakage(lambda volt: floor * math.exp((volt - 0.8) / scale)))
    closed = CAP * scale / floor * (math.exp(-(TRIP - 0.8) / scale)
                                    - math.exp(-(1.758944 - 0.8) / scale))
    assert character.decay_time(table, 1.758944, TRIP) == pytest.approx(closed, rel=1e-9)


@pytest.mark.parametrize("start, end, words", [
    (TRIP, 1.758944, "does not fall"),
    (1.7, 1.7, "does not fall"),
    (1.95, TRIP, "leaves the sweep"),
    (1.758944, 0.4, "leaves the sweep"),
])
def test_integral_runs_down_inside_the_sweep(start, end, words):
    table = character.parse_leakage(leakage(lambda volt: 1e-13 * volt))
    with pytest.raises(SpiceError, match=words):
        character.decay_time(table, start, end)


@pytest.mark.parametrize("stored", [
    lambda volt: VDD - min(max(VDD / 2 + 20 * (volt - TRIP), 0.0), VDD),
    lambda volt: VDD,
    lambda volt: VDD if abs(volt - 1.2) > 0.1 else 0.0,
])
def test_trip_must_be_one_falling_crossing(stored):
    found = leakage(lambda volt: 1e-13)
    for index, volt in enumerate(SWEEP):
        found[f"stored_{index}"] = stored(volt)
    with pytest.raises(SpiceError, match="not once falling"):
        character.trip_voltage(character.parse_leakage(found), VDD)


def test_estimate_adds_the_time_to_the_start_of_the_integral():
    aging = character.parse_aging(AGING, VDD)
    estimate = character.aging_estimate(aging, character.parse_leakage(proportional(0.9)), VDD)
    assert estimate.trip_v == pytest.approx(TRIP)
    assert estimate.seconds / aging.seconds == pytest.approx(0.9, rel=1e-4)


@pytest.mark.parametrize("change, words", [
    ({"leak_7": None}, "printed no leak_7"),
    ({"points": None}, "printed no points"),
    ({"ac_hz": None}, "printed no ac_hz"),
    ({"cap_142": 25e-15}, "past the 142 points"),
    ({"points": 141.5}, "make no table"),
    ({"volt_4": 1.89}, "1.89 V twice"),
])
def test_leakage_table_misread_fails(change, words):
    found = leakage(lambda volt: 1e-13 * volt)
    for name, value in change.items():
        if value is None:
            del found[name]
        else:
            found[name] = value
    with pytest.raises(SpiceError, match=words):
        character.parse_leakage(found)


@pytest.mark.parametrize("change, fails", [
    ({"leak_30": 0.0}, True),       # 1.62 V
    ({"leak_30": -2e-15}, True),
    ({"cap_30": 0.0}, True),
    ({"cap_95": -1e-15}, True),     # 0.97 V, the lower end of the last step
    ({"leak_141": -1e-5}, False),   # 0.51 V, below the integral
    ({"cap_100": -1e-14}, False),   # 0.92 V, below the integral
])
def test_leakage_must_be_positive_where_the_integral_runs(change, fails):
    found = leakage(lambda volt: 1e-13 * volt)
    found.update(change)
    table = character.parse_leakage(found)
    if fails:
        with pytest.raises(SpiceError, match="not positive"):
            character.decay_time(table, 1.758944, 0.975)
    else:
        assert character.decay_time(table, 1.758944, 0.975) > 0


def test_garbled_leakage_output_fails(tmp_path):
    body = echo(leakage(lambda volt: 1e-13 * volt)) + '; echo "leak_200 = 1.2.3e-13"'
    outcome = character.run_timed({"leakage": "* deck\n.end\n"}, tmp_path / "runs",
                                  program=fake(tmp_path, body))
    with pytest.raises(SpiceError, match="not a number"):
        character.parse_leakage(character.figures_of(outcome["leakage"], "leakage"))


@pytest.mark.parametrize("ratio, bound, agrees", [
    (1.14, False, True), (0.86, False, True), (1.16, False, False), (0.84, False, False),
    (2.0, False, False), (0.5, False, False), (3.0, True, True), (0.5, True, False),
])
def test_agreement_of_the_integral(ratio, bound, agrees):
    aging = character.parse_aging(AGING_BOUND if bound else AGING, VDD)
    estimate = character.Estimate(ratio * aging.seconds, TRIP)
    assert character.agrees(aging, estimate) == agrees


def test_event_port_added_once():
    text = ".subckt octopus_bias vss vbn\n.ends\n.subckt octopus_pixel vdd vss pd\nX1 a b\n.ends\n"
    assert ".subckt octopus_pixel vdd vss pd event\n" in character.with_event_port(text)
    with pytest.raises(SpiceError, match="already a port"):
        character.with_event_port(character.with_event_port(text))
    with pytest.raises(SpiceError, match="0 octopus_pixel"):
        character.with_event_port(".subckt octopus_bias vss vbn\n.ends\n")


def test_leakage_bench_prints_every_column():
    text = (character.BENCHES / "leakage.sp").read_text()
    for name in ("points", "ac_hz"):
        assert f'echo "{name} = $&{name}"' in text
    for column in character.LEAKAGE_COLUMNS:
        assert re.search(rf'^\s*echo "{column}_\$&point = ', text, re.M)


@pytest.mark.parametrize("bench, read", [
    ("aging.sp", character.AGING_FIGURES + ["aged", "fall_s", "event_before_v"]),
    ("darkrate.sp", character.DARK_FIGURES + ["end_s", "spiked", "first_s"]),
])
def test_benches_print_what_the_parsers_read(bench, read):
    text = (character.BENCHES / bench).read_text()
    printed = set(re.findall(r'^\s*echo "(\w+) = ', text, re.M))
    printed |= set(re.findall(r"^\s*print (\w+)\s*$", text, re.M))
    assert set(read) - printed == set()


# ============================================================================
# Crossings
# ============================================================================

def crossing(name, idd):
    result = character.Crossing(name, {"process": "tt", "temp": 27})
    result.idd_na = idd
    return result


@pytest.mark.parametrize("order", [["sf_hot", "fs_hot"], ["fs_hot", "sf_hot"]])
def test_worst_dark_in_either_order(order):
    supply = {"sf_hot": 87.2, "fs_hot": 113.5}
    assert character.worst_dark([crossing(name, supply[name]) for name in order]).name == "fs_hot"


def test_dark_limit_both_ways():
    assert crossing("fs_hot", 150.0).meets(150.0)
    assert not crossing("fs_hot", 150.01).meets(150.0)


def test_bench_caps_from_the_sign_off_benches():
    assert character.bench_caps(character.BENCHES / "spike.sp") == pytest.approx([40e-3, 4e-3])


# ============================================================================
# Runs
# ============================================================================

@pytest.mark.parametrize("body, words", [
    ('echo "cap_s = 0.01"; echo "rise2_s = 2.1e-3"', "printed no rise3_s"),
    ('echo "cap_s = 0.01"; echo "rise2_s = 2.1e-3"; echo "rise3_s = 3.2.1e-3"', "not a number"),
    ("echo 'Note: nothing'", "no figure"),
    ('echo "rise2_s = 1"; echo "Error: measure rise3_s out of interval"', "reported"),
])
def test_missing_or_garbled_output_fails(tmp_path, body, words):
    outcome = character.run_timed({"rate": "* deck\n.end\n"}, tmp_path / "runs",
                                  program=fake(tmp_path, body))
    assert outcome["rate"].seconds > 0
    with pytest.raises(SpiceError, match=words):
        character.parse_rate(character.figures_of(outcome["rate"], "rate"))


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    with pytest.raises(SpiceError, match="signoff extract"):
        character.netlist("extracted", {}, {}, {}, tmp_path)
    assert character.main(["--netlist", "extracted", "--extracted", str(tmp_path),
                           "--runs", str(tmp_path / "runs"),
                           "--report", str(tmp_path / "character.rst"),
                           "--plot", str(tmp_path / "rate.svg")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "character.rst").exists()


def test_extracted_ports_out_of_order_fail(tmp_path):
    (tmp_path / "octopus_bias.spice").write_text(".subckt octopus_bias vss vbn\n.ends\n")
    ports = rest.PORTS["octopus_pixel"].split()
    ports[0], ports[1] = ports[1], ports[0]
    pixel = f".subckt octopus_pixel {' '.join(ports)}\n.ends\n"
    (tmp_path / "octopus_pixel.spice").write_text(pixel)
    with pytest.raises(SpiceError, match="ports of octopus_pixel"):
        rest.extracted(tmp_path)


CASE_RUNS = {
    "grst":   {"pd_drop_mv": 0.051, "event_max_v": 1e-3},
    "clear":  {"end_us": 8.76, "clear_lead_ns": 1326.0, "event_after_v": 3.1e-3,
               "row_after_v": 1.581, "reads": 1},
    "read":   {"end_us": 8.75, "t_event_ns": 0.74, "t_row_ns": 1.62, "t_ack_ns": 8.6,
               "t_col_ns": 10.52, "t_rst_ns": 17.52, "t_clear_ns": 20.79,
               "t_row_release_ns": 23.77, "t_col_release_ns": 23.76, "reads": 1},
    "window": {"end_us": 8.85, "masked_spike_us": 6.47, "masked_event_v": 5.5e-3,
               "win_late_ns": 0.99, "set_after_win_ns": 1.10},
}

FAKE_RUNS = """\
case "$(head -n 1 run.sp)" in
  *"event node at rest"*) if grep -q '^\\* sf_hot:' run.sp && grep -q 'starting high' run.sp; \
                 then echo "event_v = 0.5"; else echo "event_v = 4.2e-08"; fi ;;
  *grst.sp*)     {grst} ;;
  *clear.sp*)    {clear} ;;
  *read.sp*)     {read} ;;
  *window.sp*)   if grep -q '^\\* fs_hot:' run.sp; then echo "end_us = 30"; \
                 echo " meas tran masked_spike when v(xmasked.spike)=0.81 rise=1 failed!"; \
                 else {window}; fi ;;
  *leakage.sp*)  {leakage} ;;
  *aging.sp*)    {aging} ;;
  *darkrate.sp*) {dark} ;;
  *spike.sp*)    if grep -q '^\\* fs_cold:' run.sp; then echo "Error: measure slow3 failed"; \
                 else echo "f_hz = 953.9"; echo "linearity = 0.951"; fi ;;
  *dark.sp*)     if grep -q '^\\* fs_hot:' run.sp; then echo "idd_na = 151.2"; \
                 else echo "idd_na = 86.1"; fi; echo "droop_mv = 1.2"; \
                 echo "period_s = 0.334" ;;
  *"spike rate"*) {rate} ;;
esac
"""


@pytest.mark.parametrize("ratio", [0.9, 0.5])
def test_whole_run_reports_the_crossings_that_miss(tmp_path, capsys, ratio):
    table = tmp_path / "cint.rst"
    table.write_text(CINT_TABLE)
    program = fake(tmp_path, FAKE_RUNS.format(aging=echo(AGING), dark=echo(DARK_BOUND),
                                              rate=echo(RATE), leakage=echo(proportional(ratio)),
                                              **{case: echo(found)
                                                 for case, found in CASE_RUNS.items()}))
    status = character.main(["--cint", str(table), "--runs", str(tmp_path / "runs"),
                             "--report", str(tmp_path / "character.rst"),
                             "--plot", str(tmp_path / "rate.svg"), "--workers", "4"], program)
    assert status == 1
    errors = capsys.readouterr().err
    assert "fs_hot draws 151.2 nA" in errors and "fs_cold does not spike" in errors
    assert "case window at fs_hot missed, the run ended at 30 us without masked_spike" in errors
    assert "rest check at sf_hot from high holds an event" in errors
    assert errors.count("character: case ") == 1 and errors.count("rest check at") == 1

    report = (tmp_path / "character.rst").read_text()
    assert report.startswith(".. Generated by ``make character`` from the schematic netlist"
                             " at commit")
    assert report.count("MISSED") == 2 and report.count(", EVENT") == 1
    assert "* window at fs_hot: ``the run ended at 30 us without masked_spike``" in report
    assert "* rest at sf_hot from high: ``0.5 V``" in report
    assert report.count("     - 8.85\n") == 8 and report.count("     - 4.2e-08\n") == 17
    assert report.count("     - NO\n") == 1 and "fs_cold: ``spike fs_cold:" in report
    assert report.count("below 0.1 Hz") == 3
    prose = " ".join(report.split())
    assert report.count(f"     - {ratio:.3f}\n") == 3 and "142 voltages from 1.92 V" in prose
    apart = "the leakage integral is more than 15 % from the simulated aging time"
    if ratio == 0.5:
        assert errors.count("of the simulated time, more than 15 % from it") == 3
        assert f"At tt, ss_cold and ff_hot {apart}" in prose
    else:
        assert "leakage integral" not in errors and apart not in prose
    assert len(ElementTree.parse(tmp_path / "rate.svg").getroot()
               .findall("{http://www.w3.org/2000/svg}circle[@class='simulated']")) == 10


def verdict(case, **figures):
    return cases.Verdict(case, "tt", True, "met", figures)


@pytest.mark.parametrize("ends", [(7.0, 9.5, 8.0), (9.5, 8.0, 7.0), (7.0, 8.0, 9.5)])
def test_latest_end_of_the_waiting_cases_in_any_order(ends):
    found = {case: verdict(case, end_us=end) for case, end in zip(cases.WAITING, ends)}
    found["grst"] = verdict("grst", pd_drop_mv=0.05)
    assert character.latest_end(found) == 9.5


def test_latest_end_needs_every_waiting_case():
    found = {case: verdict(case, end_us=8.0) for case in cases.WAITING}
    found["read"] = verdict("read")
    assert character.latest_end(found) is None
    del found["read"]
    assert character.latest_end(found) is None


@pytest.mark.parametrize("row, column", [(23.77, 23.76), (23.76, 23.77)])
def test_read_cell_gives_the_later_release(row, column):
    read = verdict("read", t_row_release_ns=row, t_col_release_ns=column)
    assert character.case_cell(read, "read") == "23.77"
    assert character.case_cell(cases.Verdict("read", "tt", False, "missed", {}), "read") == \
        "MISSED"


# ============================================================================
# Plot
# ============================================================================

def test_plot_is_valid_svg_with_every_point():
    points = [(current, 1.1 * character.expected_rate(current, 180.42, VDD))
              for current in character.PHOTOCURRENTS]
    text = character.svg_plot(points, 180.42, VDD, "Generated by make character -- test")
    assert text.startswith("<!-- Generated by make character")

    root = ElementTree.fromstring(text)
    namespace = "{http://www.w3.org/2000/svg}"
    assert root.tag == f"{namespace}svg"
    assert len(root.findall(f"{namespace}circle[@class='simulated']")) == len(points)
    line = root.find(f"{namespace}polyline[@class='expected']")
    assert len(line.get("points").split()) == len(points)


def test_plot_without_points_fails():
    with pytest.raises(character.CharacterError):
        character.svg_plot([], 180.42, VDD, "empty")


# ============================================================================
# Against ngspice
# ============================================================================

def test_dark_rate_against_the_droop_at_ff_hot(tmp_path):
    # ff_hot spikes in the dark within a millisecond, the quickest of the corners
    netlist = cells(load_sizes("sizes/pixel.toml"), load_sizes("sizes/comparator.toml"),
                    load_sizes("sizes/bias.toml"))
    corner = corners("signoff/octopus.limits.toml")["ff_hot"]
    found = run(deck(character.BENCHES / "darkrate.sp", corner, netlist), tmp_path / "dark")
    dark = character.parse_dark(found)
    assert not dark.bound
    assert dark.hertz == pytest.approx(dark.droop_v_s / (VDD - character.VBOT), rel=0.2)


def test_aging_against_the_leakage_integral_at_ff_hot(tmp_path):
    # ff_hot ages within a few milliseconds, the quickest of the corners
    netlist = cells(load_sizes("sizes/pixel.toml"), load_sizes("sizes/comparator.toml"),
                    load_sizes("sizes/bias.toml"))
    corner = corners("signoff/octopus.limits.toml")["ff_hot"]
    decks = {"aging": deck(character.BENCHES / "aging.sp", corner, netlist),
             "leakage": deck(character.BENCHES / "leakage.sp", corner,
                             character.with_event_port(netlist))}
    outcome = character.run_timed(decks, tmp_path, workers=2)
    aging = character.parse_aging(character.figures_of(outcome["aging"], "aging"), VDD)
    table = character.parse_leakage(character.figures_of(outcome["leakage"], "leakage"))
    assert not aging.bound
    assert character.aging_estimate(aging, table, VDD).seconds == pytest.approx(aging.seconds,
                                                                                rel=0.15)
