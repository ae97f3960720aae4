# ----------------------------------------------------------------------------
# test_edgepattern.py : edge pattern log checks and figures
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import sys
from pathlib import Path

import numpy
import pytest

import judges
from judges import values_of

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "edgepattern.py"

_spec = importlib.util.spec_from_file_location("edgepattern", SCRIPT)
edgepattern = importlib.util.module_from_spec(_spec)
sys.modules["edgepattern"] = edgepattern
_spec.loader.exec_module(edgepattern)

RESET_ORDER = (0, 1, 2, 4, 8)

# sweep offsets in ps as in the deck, the sibling wins below zero
OFFSETS = tuple(range(-600, 1000, 200))

SUPPLY = 1.62        # V
RAMP   = 10e-12      # s, every edge of a built waveform
LATCH  = 0.75        # of the supply, where the latch outputs are read

# ============================================================================
# Log builder
# ============================================================================


def ps(ns):
    return round(ns * 1000)


SETTLE = (0.35, 0.25)   # ns before an ack rise: each set address bit leaves and enters its 10% band


def served(events, line, ack, withdraw=False):
    """One request of a line served at ack (ns), with its leaf and root grants and its address bits."""
    root = 28 + (line >= 8)
    def at(offset, text):
        events.append((ps(ack + offset), text))

    for bit in range(edgepattern.ADDRESS_BITS):
        if line >> bit & 1:
            at(-SETTLE[0], f"low {bit} 0")
            at(-SETTLE[1], f"high {bit} 1")
            at(1.05, f"high {bit} 0")
            at(1.15, f"low {bit} 1")
    at(-0.08, f"latch {line} 1")
    at(-0.08, f"latch {root} 1")
    at(-0.05, f"grant {line} 1")
    at(-0.05, f"grant {root} 1")
    at(0.0, f"ack {line} 1")
    at(0.1, "req 1")
    if withdraw:
        at(0.2, f"ev {line} 0")
    at(0.3, f"read {line}")
    at(0.3, "bus_ack 1")
    at(0.8, "req 0")
    at(0.8, "bus_ack 0")
    at(1.0, f"ack {line} 0")
    for index in (line, root):
        at(1.0, f"grant {index} 0")
        at(1.0, f"latch {index} 0")
    if not withdraw:
        at(1.0, f"ev {line} 0")


def initial(first):
    """Every signal low at time 0, and every address bit within 10% of ground."""
    events = [(0, first)]
    events += [(0, f"{level} 0") for level in ("req", "bus_ack", "rst_n")]
    for signal, count in edgepattern.SIGNALS.items():
        events += [(0, f"{signal} {index} 0") for index in range(count)]
    events += [(0, f"low {bit} 1") for bit in range(edgepattern.ADDRESS_BITS)]
    return events


def pattern_events(reset_order=RESET_ORDER, chains=None):
    """(ps, text) of part 1, reset_meet and the chains, that passes, before sorting."""
    chains = chains or edgepattern.CHAIN_ORDERS
    events = initial("case reset_meet")

    # reset_meet
    events += [(ps(2), f"ev {line} 1") for line in reset_order]
    events.append((ps(10), "rst_n 1"))
    for count, line in enumerate(reset_order):
        served(events, line, 12 + 2 * count)
    events.append((ps(25), "done reset_meet"))

    # chains, each entered at the ack rise that ends the one before
    events.append((ps(26), "ev 10 1"))
    served(events, 10, 28)
    start = 28
    for case, order in chains.items():
        events.append((ps(start), f"case {case}"))
        for count, line in enumerate(order):
            events.append((ps(start + 2 * count + 1), f"ev {line} 1"))
            served(events, line, start + 2 * count + 2)
        start += 2 * len(order)
        events.append((ps(start), f"done {case}"))
    events.append((ps(start + 3), "end"))
    return events


HELD, SIBLING, OTHER = 6, 7, 14    # the waiting line is 14 at even points and 15 at odd ones


def sweep_events(offsets=OFFSETS, wins=lambda offset: offset < 0):
    """(ps, text) of part 2, the sweep from idle at every point and the withdrawn request."""
    events = initial("case sweep")
    events.append((ps(10), "rst_n 1"))

    # the calibrating read of the held line alone
    events.append((ps(12), f"ev {HELD} 1"))
    served(events, HELD, 13)
    for index, offset in enumerate(offsets):
        time = 16 + 7 * index
        events.append((ps(time), f"ev {HELD} 1"))
        served(events, HELD, time + 1)
        other = OTHER + index % 2
        events.append((ps(time + 1.5), f"ev {other} 1"))
        events.append((ps(time + 1.9), f"point {index} {offset} {SIBLING} {other}"))
        events.append((ps(time + 1.9), f"ev {SIBLING} 1"))
        first, second = (SIBLING, other) if wins(offset) else (other, SIBLING)
        served(events, first, time + 3)
        served(events, second, time + 5)
    last = 16 + 7 * len(offsets)
    events.append((ps(last), "done sweep"))

    # withdrawn
    events.append((ps(last + 1), "case withdrawn"))
    events.append((ps(last + 2), f"ev {edgepattern.WITHDRAWN_LINE} 1"))
    served(events, edgepattern.WITHDRAWN_LINE, last + 3, withdraw=True)
    events.append((ps(last + 6), "done withdrawn"))
    events.append((ps(last + 7), "end"))
    return events


def render(events, header=None):
    ordered = sorted(events, key=lambda event: event[0])
    if header is None:
        part = "sweep" if (0, "case sweep") in events else "pattern"
        header = edgepattern.PARTS[part].header
    return "\n".join([header] + [f"{time} {text}" for time, text in ordered]) + "\n"


def move(events, text, time, old=None):
    """The events with one event, named by its text (and old time), moved to time in ps."""
    found = [position for position, event in enumerate(events) if event[1] == text and old in (None, event[0])]
    assert len(found) == 1, f"{text} is not unique"
    changed = list(events)
    changed[found[0]] = (time, text)
    return changed


def replace(events, text, new):
    found = [position for position, event in enumerate(events) if event[1] == text]
    assert len(found) == 1, f"{text} is not unique"
    changed = list(events)
    changed[found[0]] = (changed[found[0]][0], new)
    return changed


def event_time(events, text):
    """Time of the last event with the text, past the initial values."""
    return max(time for time, event in events if event == text)


def mini(*events):
    """A parsed log of a few events."""
    return edgepattern.parse(render(list(events) + [(events[-1][0], "end")]))


def outcome(tmp_path, capsys, text):
    """(figures, stderr) of the script's main on a log."""
    path = tmp_path / "edgepattern.log"
    path.write_text(text)
    assert edgepattern.main([str(path)]) == 0
    captured = capsys.readouterr()
    return values_of(captured.out), captured.err


def script(*arguments, folder=None):
    return judges.script(SCRIPT, *arguments, folder=folder)


# ============================================================================
# Run folder builder
# ============================================================================

def raw_bytes(vectors, flags="real"):
    return judges.raw_bytes(vectors, flags, "edgepattern test")


def corners(changes, share=0.5):
    """(s, V) corners of a vector whose every edge is a RAMP long ramp crossing share of the supply at its event."""
    found, state = [(0.0, 0.0)], 0
    for moment, value in changes:
        if value != state:
            seconds = moment * 1e-12
            before = share if value else 1 - share
            found += [(seconds - before * RAMP, state * SUPPLY), (seconds + (1 - before) * RAMP, value * SUPPLY)]
            state = value
    return found


def band_shape(changes, bit):
    """(s, V) corners of an address bit that leaves one 10% band and enters the other at its events.

    Each edge is a straight ramp through 10% and 90% of the supply at the two
    events, so it runs an eighth of their spacing past each.
    """
    edges = sorted([(moment, "high", value) for moment, value in changes.get(("high", bit), [])]
                   + [(moment, "low", value) for moment, value in changes.get(("low", bit), [])])
    found, level = [(0.0, 0.0)], 0.0
    leaving = None
    for moment, band, value in edges:
        if value == 0:
            leaving = moment
        elif leaving is not None:
            spread = (moment - leaving) / 8 * 1e-12
            level_to = SUPPLY if band == "high" else 0.0
            found += [(leaving * 1e-12 - spread, level), (moment * 1e-12 + spread, level_to)]
            level, leaving = level_to, None
    return found


def sample(shapes, stop):
    """Vectors on one time grid that holds every corner of every shape."""
    grid = sorted({0.0, stop} | {moment for shape in shapes.values() for moment, _ in shape})
    vectors = {"time": grid}
    for name, shape in shapes.items():
        moments, volts = zip(*sorted(shape))
        vectors[name] = numpy.interp(grid, moments, volts)
    return vectors


def write_run(folder, events, extra=None):
    """A run folder as the deck leaves it: actions log, three raw files and run.log.

    extra maps a vector name to corners that are added to its own, inside a stretch where it is low.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = render(events)
    pattern = edgepattern.parse(text)
    grants, latches = edgepattern.arbiter_vectors()
    changes = pattern.changes

    # lines, grants and latches
    lines = {f"v({name}{line})": corners(changes.get((signal, line), []))
             for signal, name in (("ack", "ack_far"), ("rst", "rst_far"), ("ev", "ev"))
             for line in range(edgepattern.LINES)}
    arbiters = {name: corners(changes.get(("grant", index), [])) for index, name in enumerate(grants)}

    # latch edges cross LATCH of the supply at their event, since the script reads them there
    arbiters |= {name: corners(changes.get(("latch", index), []), LATCH)
                 for index, name in enumerate(latches)}

    # bus and address bits, each bit a ramp between the edges of its 10% bands
    bus = {f"v({name})": corners(changes.get((name, None), [])) for name in ("req", "bus_ack", "rst_n")}
    assert [rise for rise, _ in pattern.high("bus_ack")] == [moment for moment, _ in pattern.reads]
    bus |= {f"v(addr{bit})": band_shape(changes, bit) for bit in range(edgepattern.ADDRESS_BITS)}

    # raw files
    stop = pattern.end * 1e-12
    for name, shapes in ((edgepattern.RAW_LINES, lines), (edgepattern.RAW_ARBITERS, arbiters),
                         (edgepattern.RAW_BUS, bus)):
        for vector, added in (extra or {}).items():
            if vector in shapes:
                shapes[vector] = shapes[vector] + added
        (folder / name).write_bytes(raw_bytes(sample(shapes, stop)))

    # actions in seconds
    actions = [edgepattern.PARTS[pattern.part].header]
    for line in text.splitlines()[1:]:
        moment, keyword, *words = line.split()
        if keyword == "point":
            words[1] = f"{int(words[1]) * 1e-12:G}"
        if keyword in ("case", "done", "point", "end"):
            actions.append(" ".join([f"{int(moment) * 1e-12:G}", keyword, *words]))
    (folder / edgepattern.LOG_NAME).write_text("\n".join(actions) + "\n")

    (folder / "run.log").write_text(f"handover_ns = {edgepattern.handover(pattern):e}\n"
                                    f"setup_first_ns = {edgepattern.first_setup(pattern):e}\n")
    return folder


PART_EVENTS = {"pattern": pattern_events, "sweep": sweep_events}


@pytest.fixture(scope="module")
def valid_runs(tmp_path_factory):
    return {part: write_run(tmp_path_factory.mktemp(part) / "run", events())
            for part, events in PART_EVENTS.items()}


@pytest.fixture
def run(tmp_path, valid_runs):
    """A copy of the valid run folder of part 1 that a test may change."""
    return Path(shutil.copytree(valid_runs["pattern"], tmp_path / "run"))


@pytest.fixture
def sweep_run(tmp_path, valid_runs):
    """A copy of the valid run folder of part 2 that a test may change."""
    return Path(shutil.copytree(valid_runs["sweep"], tmp_path / "sweep_run"))


# ============================================================================
# Full pattern
# ============================================================================

def test_valid_pattern_passes(tmp_path, capsys):
    values, errors = outcome(tmp_path, capsys, render(pattern_events()))
    assert errors == ""
    assert values["pattern_ok"] == 1
    assert values["reads"] == 17
    assert values["ack_gap_ns"] == pytest.approx(1.0)
    assert values["grant_gap_ns"] == pytest.approx(0.95)
    assert values["latch_gap_ns"] == pytest.approx(0.92)
    assert values["gap_reset_meet_ns"] == pytest.approx(1.0)
    assert values["gap_chain_4_ns"] == pytest.approx(1.0)
    assert values["addr_setup_ns"] == pytest.approx(0.35)
    assert "sweep_sibling_ns" not in values


def test_valid_sweep_passes(tmp_path, capsys):
    values, errors = outcome(tmp_path, capsys, render(sweep_events()))
    assert errors == ""
    assert values["pattern_ok"] == 1
    assert values["reads"] == 2 + 3 * len(OFFSETS)
    assert values["ack_gap_ns"] == pytest.approx(1.0)
    assert values["gap_sweep_ns"] == pytest.approx(1.0)
    assert "gap_withdrawn_ns" not in values and "gap_reset_meet_ns" not in values
    assert values["addr_setup_ns"] == pytest.approx(0.35)
    assert values["sweep_sibling_ns"] == pytest.approx(-0.2)
    assert values["sweep_other_ns"] == pytest.approx(0.0)


@pytest.mark.parametrize("events, missing", [(pattern_events, "sweep"), (sweep_events, "chain_1")])
def test_part_judges_its_own_cases(tmp_path, capsys, events, missing):
    # neither part is failed for the cases of the other
    values, errors = outcome(tmp_path, capsys, render(events()))
    assert values["pattern_ok"] == 1 and missing not in errors


def test_constants():
    assert edgepattern.RESET_LINES == RESET_ORDER
    assert edgepattern.SWEEP_POINTS == len(OFFSETS)
    assert {offset < 0 for offset in OFFSETS} == {True, False}


@pytest.mark.parametrize("part", PART_EVENTS)
def test_signoff_route(tmp_path, capsys, valid_runs, part):
    done = script("--part", part, folder=valid_runs[part])
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "pattern_ok = 1"
    assert_same_figures(tmp_path, capsys, done.stdout, part)


@pytest.mark.parametrize("part", PART_EVENTS)
def test_folder_route(tmp_path, capsys, valid_runs, part):
    run = Path(shutil.copytree(valid_runs[part], tmp_path / "run"))
    assert edgepattern.main([str(run)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out.splitlines()[0] == "pattern_ok = 1"
    assert edgepattern.read(run / edgepattern.EVENTS_NAME).end is not None
    assert_same_figures(tmp_path, capsys, captured.out, part)


@pytest.mark.parametrize("given, logged", [("sweep", "pattern"), ("pattern", "sweep")])
def test_part_must_match(valid_runs, given, logged):
    done = script("--part", given, folder=valid_runs[logged])
    assert done.returncode != 0 and "pattern_ok" not in done.stdout
    assert f"is a log of part {logged}, not {given}" in done.stderr


@pytest.mark.parametrize("arguments", [["--part"], ["--part", "nokit"]])
def test_part_garbled(valid_runs, arguments):
    done = script(*arguments, folder=valid_runs["pattern"])
    assert done.returncode != 0 and "pattern_ok" not in done.stdout
    assert "--part takes one of pattern, sweep" in done.stderr


def assert_same_figures(tmp_path, capsys, output, part="pattern"):
    """The folder route's figures against the event-log route's, within 1 ps."""
    folder = values_of(output)
    values, errors = outcome(tmp_path, capsys, render(PART_EVENTS[part]()))
    assert errors == "" and values["pattern_ok"] == 1
    assert folder.pop("handover_judged_ns") == pytest.approx(1.0, abs=1e-3)
    assert folder.keys() == values.keys()
    for name, value in values.items():
        assert folder[name] == pytest.approx(value, abs=1e-3), name


# ============================================================================
# Exclusion
# ============================================================================

def test_double_acknowledge(tmp_path, capsys):
    events = move(pattern_events(), "ack 1 1", ps(12.9))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "acknowledges of lines 0 and 1 are high together" in errors


@pytest.mark.parametrize("signal", ["grant", "latch"])
def test_double_arbiter_output(tmp_path, capsys, signal):
    events = move(pattern_events(), f"{signal} 1 1", ps(12.5))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert f"arbiter 0 has {signal} 0 and 1 high together" in errors


@pytest.mark.parametrize("signal", ["ack", "grant"])
@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
@pytest.mark.parametrize("overlap, passes", [(1, False), (0, True)])
def test_overlap_threshold(tmp_path, capsys, signal, first, second, overlap, passes):
    order = (first, second) + RESET_ORDER[2:]
    events = pattern_events(reset_order=order)
    fall = event_time(events, f"{signal} {first} 0")
    events = move(events, f"{signal} {second} 1", fall - overlap)
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == (1 if passes else 0), errors


# ============================================================================
# Grants, reads and handshake
# ============================================================================

def test_request_never_acknowledged(tmp_path, capsys):
    events = pattern_events()
    events.append((event_time(events, "done chain_4") + 500, "ev 4 1"))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "line 4 is requested 2 times and acknowledged 1 times" in errors


def test_wrong_address(tmp_path, capsys):
    events = replace(pattern_events(), "read 4", "read 5")
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "gives address 5 while line 4 is acknowledged" in errors


def test_ack_before_reset_release(tmp_path, capsys):
    events = move(pattern_events(), "rst_n 1", ps(12.5))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "line 0 is acknowledged at 12.000 ns, before rst_n rises" in errors


def test_ack_while_bus_ack_high(tmp_path, capsys):
    events = move(pattern_events(), "bus_ack 0", ps(14.1), old=ps(12.8))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "line 1 is acknowledged at 14.000 ns while bus_ack is high" in errors


# ============================================================================
# Cases
# ============================================================================

def test_wrong_chain_order(tmp_path, capsys):
    chains = dict(edgepattern.CHAIN_ORDERS, chain_2=(8, 11, 12))
    values, errors = outcome(tmp_path, capsys, render(pattern_events(chains=chains)))
    assert values["pattern_ok"] == 0
    assert "chain_2 acknowledges lines [8, 11, 12] in that order, not [11, 8, 12]" in errors


def test_missing_case(tmp_path, capsys):
    events = [event for event in sweep_events() if event[1] not in ("case withdrawn", "done withdrawn")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "case withdrawn never starts" in errors


def test_timeout_names_case(tmp_path, capsys):
    events = pattern_events()
    stop = event_time(events, "case chain_2") + ps(1.5)
    events = [event for event in events if event[0] <= stop and event[1] != "end"]
    events += [(stop + ps(300), "timeout chain_2 ack"), (stop + ps(300), "end")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "case chain_2 timed out" in errors and "waiting for ack" in errors


@pytest.mark.parametrize("route", ["signoff", "folder"])
def test_run_that_timed_out_names_case(run, capsys, route):
    # the deck stopped in chain_2, as it does at a timeout: its log ends there
    log = run / edgepattern.LOG_NAME
    kept = []
    for line in log.read_text().splitlines():
        kept.append(line)
        if line.endswith("case chain_2"):
            break
    moment = float(kept[-1].split()[0]) + 400e-9
    log.write_text("\n".join(kept + [f"{moment:G} timeout chain_2 events", f"{moment:G} end "]) + "\n")

    if route == "signoff":
        done = script(folder=run)
        output, errors = done.stdout, done.stderr
        assert done.returncode == 0
    else:
        assert edgepattern.main([str(run)]) == 0
        captured = capsys.readouterr()
        output, errors = captured.out, captured.err
    assert output.splitlines() == ["pattern_ok = 0"]
    assert errors.strip().splitlines() == [
        f"edgepattern: timeout check failed: case chain_2 timed out at {moment * 1e9:.3f} ns"
        " waiting for events"]


@pytest.mark.parametrize("name", ["edgepattern.sp", "edgesweep.sp"])
def test_deck_ends_its_log_after_the_loop(name):
    # the end line is written outside the loop of cases, so a timeout's break reaches it too
    deck = (ROOT / "benches" / name).read_text().splitlines()
    depth, ends, timeouts = 0, [], []
    for number, line in enumerate(deck):
        words = line.split()
        if words[:1] in (["while"], ["if"]):
            depth += 1
        elif words == ["end"]:
            depth -= 1
        elif words[:1] == ["echo"] and " end " in line:
            ends.append((number, depth))
        elif words[:1] == ["echo"] and " timeout " in line:
            timeouts.append(number)
    assert len(ends) == 1 and ends[0][1] == 0
    assert timeouts and all(number < ends[0][0] for number in timeouts)


def test_sweep_never_flips(tmp_path, capsys):
    values, errors = outcome(tmp_path, capsys, render(sweep_events(wins=lambda offset: True)))
    assert values["pattern_ok"] == 0
    assert "sweep never lets the waiting line win" in errors
    assert "sweep_other_ns" not in values


# ============================================================================
# Least values
# ============================================================================

@pytest.mark.parametrize("first, second", [(300, 700), (700, 300)])
def test_ack_gap_least(first, second):
    pattern = mini((0, "ack 3 1"), (1000, "ack 3 0"),
                   (1000 + first, "ack 5 1"), (2000, "ack 5 0"),
                   (2000 + second, "ack 3 1"), (3000, "ack 3 0"))
    assert edgepattern.figures(pattern)["ack_gap_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("signal", ["grant", "latch"])
@pytest.mark.parametrize("first, second", [(300, 700), (700, 300)])
def test_arbiter_gap_least(signal, first, second):
    # grant 6 belongs to the next arbiter, so its 100 ps after grant 5 is no gap
    pattern = mini((0, f"{signal} 4 1"), (1000, f"{signal} 4 0"),
                   (1000 + first, f"{signal} 5 1"), (2000, f"{signal} 5 0"),
                   (2100, f"{signal} 6 1"), (2200, f"{signal} 6 0"),
                   (2000 + second, f"{signal} 4 1"), (3000, f"{signal} 4 0"))
    assert edgepattern.figures(pattern)[f"{signal}_gap_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("offsets", [OFFSETS, OFFSETS[::-1]])
def test_sweep_figures_either_order(tmp_path, capsys, offsets):
    values, errors = outcome(tmp_path, capsys, render(sweep_events(offsets=offsets)))
    assert values["pattern_ok"] == 1, errors
    assert values["sweep_sibling_ns"] == pytest.approx(-0.2)
    assert values["sweep_other_ns"] == pytest.approx(0.0)


# ============================================================================
# Logs that cannot be checked
# ============================================================================

@pytest.mark.parametrize("route", ["folder", "file"])
def test_missing_log(tmp_path, route):
    done = script(folder=tmp_path) if route == "folder" else script(str(tmp_path / "edgepattern.log"))
    assert done.returncode != 0
    assert "pattern_ok" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and "cannot read" in done.stderr


GARBLED = {
    "keyword":   lambda time: f"{time} grnt 3 1",
    "fields":    lambda time: f"{time} ack 3",
    "time":      lambda time: f"{time}ps ack 3 0",
    "value":     lambda time: f"{time} ack 3 x",
    "line":      lambda time: f"{time} ack 16 0",
    "grant":     lambda time: f"{time} grant 32 0",
    "address":   lambda time: f"{time} read 16",
    "backwards": lambda time: f"{time - 1} req 0",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_line(tmp_path, name):
    lines = render(pattern_events()).splitlines()
    middle = len(lines) // 2
    lines.insert(middle + 1, GARBLED[name](int(lines[middle].split()[0])))
    path = tmp_path / "edgepattern.log"
    path.write_text("\n".join(lines) + "\n")
    done = script(str(path))
    assert done.returncode != 0
    assert "pattern_ok" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("text", ["", "pattern edge8\n0 end\n"])
def test_wrong_first_line(tmp_path, text):
    path = tmp_path / "edgepattern.log"
    path.write_text(text)
    done = script(str(path))
    assert done.returncode != 0 and "pattern_ok" not in done.stdout
    assert "first line" in done.stderr


def test_no_end_names_last_case(tmp_path):
    events = [event for event in pattern_events() if event[1] != "end"]
    path = tmp_path / "edgepattern.log"
    path.write_text(render(events))
    done = script(str(path))
    assert done.returncode != 0 and "pattern_ok" not in done.stdout
    assert "stopped in case chain_4" in done.stderr


# ============================================================================
# Waveforms
# ============================================================================

def test_raw_round_trip(tmp_path):
    vectors = {"time": [0.0, 1e-9, 2.5e-9], "v(req)": [0.0, 1.62, 0.8], "v(xdut.g0)": [1e-3, -2e-3, 1.7]}
    path = tmp_path / "plain.raw"
    path.write_bytes(raw_bytes(vectors))
    waves = edgepattern.read_raw(path)
    assert list(waves) == list(vectors)
    assert {name: list(values) for name, values in waves.items()} == vectors


def test_raw_extracted_names(tmp_path):
    vectors = {"time": [0.0, 1e-9], "v(xdut.xtree_xa1_0_l0)": [0.0, 1.62]}
    path = tmp_path / "flat.raw"
    path.write_bytes(raw_bytes(vectors))
    waves = edgepattern.read_raw(path)
    assert list(edgepattern.vector(waves, "v(xdut.xtree.xa1_0.l0)", path)) == [0.0, 1.62]
    with pytest.raises(edgepattern.LogError, match="has no vector v\\(xdut.xtree.xa1_0.l1\\)"):
        edgepattern.vector(waves, "v(xdut.xtree.xa1_0.l1)", path)


def test_flat_name_leaves_top_nets():
    assert edgepattern.flat_name("v(req)") == "v(req)"
    assert edgepattern.flat_name("v(xdut.xctl.xmutex.l0)") == "v(xdut.xctl_xmutex_l0)"


def damaged(vectors, defect):
    """A raw file of the vectors with one defect; the missing vector is the last one."""
    if defect == "short":
        return raw_bytes(vectors)[:-8]
    if defect == "no_binary":
        return raw_bytes(vectors).replace(b"Binary:\n", b"")
    if defect == "missing":
        return raw_bytes(dict(list(vectors.items())[:-1]))
    return raw_bytes(vectors, flags="complex")


RAW_DEFECTS = {
    "short":     "is cut short",
    "no_binary": "is not a binary raw file",
    "missing":   "has no vector",
    "complex":   "holds complex data",
}


@pytest.mark.parametrize("defect", RAW_DEFECTS)
def test_raw_defect_read(tmp_path, defect):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damaged({"time": [0.0, 1e-9], "v(a)": [0.0, 1.0], "v(b)": [1.0, 0.0]}, defect))
    with pytest.raises(edgepattern.LogError, match=RAW_DEFECTS[defect]):
        waves = edgepattern.read_raw(path)
        edgepattern.vector(waves, "v(b)", path)


@pytest.mark.parametrize("name", [edgepattern.RAW_LINES, edgepattern.RAW_ARBITERS, edgepattern.RAW_BUS])
@pytest.mark.parametrize("defect", RAW_DEFECTS)
def test_raw_defect_run(run, name, defect):
    path = run / name
    path.write_bytes(damaged(edgepattern.read_raw(path), defect))

    with pytest.raises(edgepattern.LogError, match=RAW_DEFECTS[defect]):
        edgepattern.derive(run)
    done = script(folder=run)
    assert done.returncode != 0 and "pattern_ok" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and name in done.stderr


def test_crossings_by_hand():
    times = [0.0, 1.000e-9, 1.100e-9, 2e-9]
    rising = [0.0, 0.0, 1.62, 1.62]
    (moment, level), = edgepattern.crossings(times, rising, 0.81)
    assert moment == pytest.approx(1050.0, abs=1e-6) and level == 1
    falling = [1.62, 1.62, 0.0, 0.0]
    (moment, level), = edgepattern.crossings(times, falling, 0.81)
    assert moment == pytest.approx(1050.0, abs=1e-6) and level == 0
    assert edgepattern.crossings(times, [0.0, 0.5, 0.8, 0.1], 0.81) == []


def test_actions(tmp_path):
    path = tmp_path / "edgepattern.log"
    path.write_text("pattern edge16\n2.1E-09 case reset_meet\n5.37E-08 point 0 -5E-10 7 14\n"
                    "4.5E-07 timeout chain_1 wait\n4.5E-07 end \n")
    part, found = edgepattern.actions(path)
    assert part == "pattern"
    assert [text for _, text in found] == ["case reset_meet", "point 0 -500 7 14", "timeout chain_1 wait", "end"]
    assert [moment for moment, _ in found] == pytest.approx([2100, 53700, 450000, 450000])

    path.write_text("pattern edge16\n2.1E-0x case reset_meet\n")
    with pytest.raises(edgepattern.LogError, match="is not a number"):
        edgepattern.actions(path)


# ============================================================================
# Hand-over against the deck
# ============================================================================

@pytest.mark.parametrize("part", PART_EVENTS)
def test_builder_handover(part):
    pattern = edgepattern.parse(render(PART_EVENTS[part]()))
    drop, drop_count, take, take_count = edgepattern.PARTS[part].handover
    assert pattern.high("ack", drop)[drop_count - 1][1] < pattern.high("ack", take)[take_count - 1][0]
    assert edgepattern.handover(pattern) == pytest.approx(1.0)
    assert edgepattern.first_setup(pattern) == pytest.approx(0.35)


def test_sweep_handover_by_hand():
    # part 2: the second fall of line 6's acknowledge is at point 0 (16 + 2 ns), and the
    # sibling wins there, rising 1 ns later
    pattern = edgepattern.parse(render(sweep_events()))
    assert pattern.high("ack", 6)[1][1] == ps(18)
    assert pattern.high("ack", 7)[0][0] == ps(19)


SETUP = "setup_first_ns = 3.500000e-01\n"


@pytest.mark.parametrize("text, error", [
    ("handover_ns = 1.010000e+00\n" + SETUP, None),
    ("handover_ns = 1.030000e+00\n" + SETUP, "measured a hand-over of 1.03 ns"),
    ("handover_ns = 9.700000e-01\n" + SETUP, "measured a hand-over of 0.97 ns"),
    ("Note: no handover measured\n" + SETUP, "holds no handover_ns"),
    ("handover_ns = 1.0\nsetup_first_ns = 3.600000e-01\n", None),
    ("handover_ns = 1.0\nsetup_first_ns = 3.800000e-01\n", "first address set-up of 0.38 ns"),
    ("handover_ns = 1.0\nsetup_first_ns = 1.750000e-01\n", "first address set-up of 0.175 ns"),
    ("handover_ns = 1.0\nsetup_first_ns = -3.500000e-01\n", "first address set-up of -0.35 ns"),
    ("handover_ns = 1.0\n",                  "holds no setup_first_ns"),
    (None,                                     "cannot read"),
])
def test_deck_measures(run, text, error):
    if text is None:
        (run / "run.log").unlink()
    else:
        (run / "run.log").write_text(text)
    done = script(folder=run)
    if error is None:
        assert done.returncode == 0 and done.stdout.splitlines()[0] == "pattern_ok = 1", done.stderr
    else:
        assert done.returncode != 0 and "pattern_ok" not in done.stdout
        assert len(done.stderr.strip().splitlines()) == 1 and error in done.stderr


# ============================================================================
# Address set-up
# ============================================================================

def read_of(events, line):
    """The ack rise (ps) of the only read of a line."""
    rises = [moment for moment, text in events if text == f"ack {line} 1"]
    assert len(rises) == 1
    return rises[0]


def settle(events, line, bit, before):
    """The events with the bit of a line's read entering its band `before` ps ahead of req."""
    ack = read_of(events, line)
    return move(events, f"high {bit} 1", ack + ps(0.1) - before, old=ack - ps(SETTLE[1]))


def test_setup_bit_after_req(tmp_path, capsys):
    # line 2's bit 1 enters its band 50 ps after req rises
    events = settle(pattern_events(), 2, 1, -50)
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 1, errors
    assert values["addr_setup_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("before", [199, 201])
def test_setup_just_past_limit(tmp_path, capsys, before):
    events = settle(pattern_events(), 4, 2, before)
    values, _ = outcome(tmp_path, capsys, render(events))
    assert values["addr_setup_ns"] == pytest.approx(before / 1000)


@pytest.mark.parametrize("first, second", [(300, 250), (250, 300)])
def test_setup_least_either_order(tmp_path, capsys, first, second):
    events = settle(settle(pattern_events(), 1, 0, first), 9, 3, second)
    values, _ = outcome(tmp_path, capsys, render(events))
    assert values["addr_setup_ns"] == pytest.approx(0.25)


def test_setup_last_bit_counts(tmp_path, capsys):
    # line 13 sets bits 0, 2 and 3: the latest of them sets its set-up
    events = settle(settle(pattern_events(), 13, 2, 320), 13, 3, 180)
    values, _ = outcome(tmp_path, capsys, render(events))
    assert values["addr_setup_ns"] == pytest.approx(0.18)


def test_setup_read_without_req(tmp_path, capsys):
    # the first req rise of the log is missing, so the first read has none before it
    events = pattern_events()
    first = min(moment for moment, text in events if text == "req 1")
    events = [event for event in events if event != (first, "req 1")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0 and "addr_setup_ns" not in values
    assert "read of line 0 at 12.300 ns has no req rise before it" in errors


def test_setup_bit_never_settles(tmp_path, capsys):
    ack = read_of(pattern_events(), 4)
    events = [event for event in pattern_events() if event != (ack - ps(SETTLE[1]), "high 2 1")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "addr_setup_ns" not in values
    assert "read of line 4 at 18.300 ns: address bits [2] are not within 10% of their rails" in errors


def test_setup_low_bit_must_settle(tmp_path, capsys):
    # bit 0 of line 1 is still out of its low band at the read of line 2
    events = pattern_events()
    fall = read_of(events, 1) + ps(1.15)
    events = move(events, "low 0 1", read_of(events, 2) + ps(0.5), old=fall)
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0 and "addr_setup_ns" not in values
    assert "read of line 2 at 16.300 ns: address bits [0] are not within 10% of their rails" in errors


def test_setup_from_waveforms(tmp_path, capsys):
    # the folder route finds a late bit from its ramp as the log route does
    events = settle(pattern_events(), 2, 1, 120)
    folder = write_run(tmp_path / "run", events)
    assert edgepattern.main([str(folder)]) == 0
    values = values_of(capsys.readouterr().out)
    assert values["addr_setup_ns"] == pytest.approx(0.12, abs=1e-3)


# ============================================================================
# Latch threshold
# ============================================================================

@pytest.mark.parametrize("signal, passes", [("latch", True), ("grant", False)])
def test_latch_threshold(tmp_path, capsys, signal, passes):
    # both outputs of arbiter 0 reach 1.0 V, while both are low in the pattern; the grants cross
    # 0.81 V 8.1 ps into each 10 ps ramp
    grants, latches = edgepattern.arbiter_vectors()
    names = (grants if signal == "grant" else latches)[:2]
    bump = [(4.995e-9, 0.0), (5.005e-9, 1.0), (5.495e-9, 1.0), (5.505e-9, 0.0)]
    folder = write_run(tmp_path / "run", pattern_events(), extra={name: bump for name in names})

    assert edgepattern.main([str(folder)]) == 0
    captured = capsys.readouterr()
    values = values_of(captured.out)
    if passes:
        assert values["pattern_ok"] == 1 and captured.err == ""
    else:
        assert values["pattern_ok"] == 0
        assert "arbiter 0 has grant 0 and 1 high together from 5.003 to 5.497 ns" in captured.err
