# ----------------------------------------------------------------------------
# test_handshake.py : tile handshake log checks and figures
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
SCRIPT = ROOT / "benches" / "handshake.py"

_spec = importlib.util.spec_from_file_location("handshake", SCRIPT)
handshake = importlib.util.module_from_spec(_spec)
sys.modules["handshake"] = handshake
_spec.loader.exec_module(handshake)

SUPPLY = 1.62        # V
RAMP   = 10e-12      # s, every edge of a built waveform
LATCH  = 0.75        # of the supply, where the latch outputs are read
SIZE   = 4

# ============================================================================
# Log builder
# ============================================================================

# column acknowledge rise of each read, ns
SEQUENCE   = (0, 1, 2, 3, 4, 12, 13, 14, 8, 7, 6, 5, 9, 15)
READ_TIMES = (27, 30, 33, 36, 163, 166, 305, 308, 311, 314, 383, 386, 389, 392)

# hold and free line of each held read, by read position, ns
HOLDS  = {3: ("hold_a", 160), 5: ("hold_b", 280), 9: ("hold_c", 380)}
POINTS = {"hold_a": 1200, "hold_b": 3400, "hold_c": 5600}
SLOW   = 5

# spike rises, ns
LATE          = {4: 100, 12: 150, 13: 200, 14: 220, 8: 240, 7: 260}
MASKED        = {10: 330, 11: 340}
WINDOW_SPIKES = {5: 360, 6: 362, 9: 364, 15: 366}
WINDOW_END    = 370

WIN_FIRST = 20
WIN_FALL  = 280.2

MARKS = ((0, "case opening"), (34.5, "done opening"), (34.6, "case hold_a"), (161.5, "done hold_a"),
         (161.6, "case hold_b"), (303, "done hold_b"), (303.1, "case window"), (366.1, "done window"),
         (366.2, "case hold_c"), (380.05, "done hold_c"), (380.08, "case drain"), (398, "done drain"))
END = 399


def ps(ns):
    return round(ns * 1000)


def row_of(pixel):
    return pixel // SIZE


def column_of(pixel):
    return pixel % SIZE


def initial():
    """Every signal at its level at time 0, address bits within 10% of ground."""
    events = [(0, f"{name} 0") for name in handshake.LEVELS]
    for signal, count in handshake.SIGNALS.items():
        if signal.startswith("req_") or signal in ("high", "low"):
            continue
        for index in range(count):
            high = signal in ("spike", "armed") and handshake.ROLES[index] == "burst"
            events.append((0, f"{signal} {index} {int(high)}"))
    events += [(0, f"low {bit} 1") for bit in range(4)] + [(0, f"high {bit} 0") for bit in range(4)]
    return events


def served(events, position, pixel, ack, free=None, tail=0.2, sequence=SEQUENCE):
    """One read of a pixel whose column acknowledge rises at ack (ns), with both edges' grants."""
    def at(moment, text):
        events.append((ps(moment), text))

    row, column = row_of(pixel), column_of(pixel)
    read = free + 0.1 if free is not None else ack + 0.3
    bus_fall = read + 0.5 + tail
    first = position == 0 or row_of(sequence[position - 1]) != row
    last = position == len(sequence) - 1 or row_of(sequence[position + 1]) != row

    # row edge, held across the row's reads
    if first:
        for index in (row, 4 + row // 2):
            at(ack - 0.48, f"latch_row {index} 1")
            at(ack - 0.45, f"grant_row {index} 1")
        at(ack - 0.4, f"ack_row {row} 1")
    if last:
        for index in (row, 4 + row // 2):
            at(bus_fall + 0.2, f"grant_row {index} 0")
            at(bus_fall + 0.2, f"latch_row {index} 0")
        at(bus_fall + 0.2, f"ack_row {row} 0")

    # column edge
    for index in (column, 4 + column // 2):
        at(ack - 0.08, f"latch_col {index} 1")
        at(ack - 0.05, f"grant_col {index} 1")
        at(bus_fall + 0.2, f"grant_col {index} 0")
        at(bus_fall + 0.2, f"latch_col {index} 0")
    at(ack, f"ack_col {column} 1")
    at(bus_fall + 0.2, f"ack_col {column} 0")

    # address bits, into their bands 0.25 ns ahead of the acknowledge
    for bit in range(4):
        if pixel >> bit & 1:
            at(ack - 0.35, f"low {bit} 0")
            at(ack - 0.25, f"high {bit} 1")
            at(bus_fall + 0.05, f"high {bit} 0")
            at(bus_fall + 0.15, f"low {bit} 1")

    # handshake and pixel reset
    at(ack + 0.1, "row_req 1")
    at(ack + 0.1, "col_req 1")
    at(read, f"read {pixel}")
    at(read, "bus_ack 1")
    at(read + 0.5, "row_req 0")
    at(read + 0.5, "col_req 0")
    at(bus_fall, "bus_ack 0")
    for name, line in (("rst_row", row), ("rst_col", column)):
        at(bus_fall + 0.05, f"{name} {line} 1")
        at(bus_fall + 0.15, f"{name} {line} 0")
    at(bus_fall + 0.1, f"event {pixel} 0")


def changes_of(events, signals):
    found = {}
    for moment, text in sorted(events, key=lambda event: event[0]):
        words = text.split()
        if words[0] in signals and len(words) == 3:
            found.setdefault((words[0], int(words[1])), []).append((moment, int(words[2])))
    return found


def state(changes, key, moment):
    value = 0
    for when, level in changes.get(key, []):
        if when > moment:
            break
        value = level
    return value


def request_lines(events):
    """Wired-NOR request lines, 50 ps behind the events and row acknowledges that drive them.

    A row line is pulled by any stored event of its row, a column line by a
    stored event of its column in an acknowledged row.
    """
    changes = changes_of(events, ("event", "ack_row"))
    moments = sorted({moment for found in changes.values() for moment, _ in found})
    current = {(tree, line): 1 for tree in ("row", "col") for line in range(SIZE)}
    added = [(0, f"req_{tree}_n {line} 1") for tree, line in current]
    for moment in moments:
        for line in range(SIZE):
            pulled = {
                "row": any(state(changes, ("event", SIZE * line + column), moment) for column in range(SIZE)),
                "col": any(state(changes, ("event", SIZE * row + line), moment)
                           and state(changes, ("ack_row", row), moment) for row in range(SIZE)),
            }
            for tree, low in pulled.items():
                if int(not low) != current[(tree, line)]:
                    current[(tree, line)] = int(not low)
                    added.append((moment + 50, f"req_{tree}_n {line} {int(not low)}"))
    return added


def tile_events(sequence=SEQUENCE, late=None, window_spikes=None, win_late=1.0, burst_lag=0.5,
                window_lag=0.5, tails=None, points=None):
    """(ps, text) of a run that passes, before sorting."""
    late = late or LATE
    window_spikes = window_spikes or WINDOW_SPIKES
    tails = {SLOW: 20.0} | (tails or {})
    points = POINTS | (points or {})
    events = initial()

    # reset and window
    window_edge = max(window_spikes.values()) + win_late
    events += [(ps(10), "rst_n 1"), (ps(WIN_FIRST), "win 1"), (ps(WIN_FALL), "win 0"), (ps(window_edge), "win 1")]

    # pixels
    for pixel in handshake.ROLES:
        if handshake.ROLES[pixel] == "burst":
            events.append((ps(WIN_FIRST + burst_lag), f"event {pixel} 1"))
    for pixel, rise in late.items():
        events += [(ps(rise), f"spike {pixel} 1"), (ps(rise + 1), f"spike {pixel} 0"),
                   (ps(rise + 0.3), f"event {pixel} 1")]
    for pixel, rise in MASKED.items():
        events += [(ps(rise), f"spike {pixel} 1"), (ps(rise + 1), f"spike {pixel} 0")]
    for pixel, rise in window_spikes.items():
        events += [(ps(rise), f"spike {pixel} 1"), (ps(WINDOW_END), f"spike {pixel} 0"),
                   (ps(window_edge + window_lag), f"event {pixel} 1")]

    # reads and holds
    for position, pixel in enumerate(sequence):
        ack = READ_TIMES[position]
        hold = HOLDS.get(position)
        served(events, position, pixel, ack, free=hold and hold[1], tail=tails.get(position, 0.2),
               sequence=sequence)
        if hold:
            events += [(ps(ack + 0.2), f"hold {hold[0]}"), (ps(hold[1]), f"free {hold[0]} {points[hold[0]]}")]

    events += request_lines(events)
    events += [(ps(moment), text) for moment, text in MARKS]
    return events + [(max(ps(END), max(moment for moment, _ in events) + 1000), "end")]


def render(events, header=handshake.HEADER):
    ordered = sorted(events, key=lambda event: event[0])
    return "\n".join([header] + [f"{moment} {text}" for moment, text in ordered]) + "\n"


def move(events, text, moment, old=None):
    """The events with one event, named by its text (and old time), moved to moment in ps."""
    found = [position for position, event in enumerate(events) if event[1] == text and old in (None, event[0])]
    assert len(found) == 1, f"{text} is not unique"
    changed = list(events)
    changed[found[0]] = (moment, text)
    return changed


def replace(events, text, new):
    found = [position for position, event in enumerate(events) if event[1] == text]
    assert len(found) == 1, f"{text} is not unique"
    changed = list(events)
    changed[found[0]] = (changed[found[0]][0], new)
    return changed


def without(events, text):
    kept = [event for event in events if event[1] != text]
    assert len(kept) == len(events) - 1, f"{text} is not unique"
    return kept


def mini(*events):
    """A parsed log of a few events."""
    return handshake.parse(render(list(events) + [(events[-1][0], "end")]))


def outcome(tmp_path, capsys, text):
    """(figures, stderr) of the script's main on a log."""
    path = tmp_path / "handshake.events"
    path.write_text(text)
    assert handshake.main([str(path)]) == 0
    captured = capsys.readouterr()
    return values_of(captured.out), captured.err


def script(*arguments, folder=None):
    return judges.script(SCRIPT, *arguments, folder=folder)


# ============================================================================
# Run folder builder
# ============================================================================

def raw_bytes(vectors, flags="real"):
    return judges.raw_bytes(vectors, flags, "handshake test")


def corners(changes, share=0.5):
    """(s, V) corners of a vector whose every edge is a RAMP long ramp crossing share of the supply at its event."""
    state = changes[0][1] if changes and changes[0][0] == 0 else 0
    found = [(0.0, state * SUPPLY)]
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
    edges = sorted([(moment, "high", value) for moment, value in changes.get(("high", bit), []) if moment > 0]
                   + [(moment, "low", value) for moment, value in changes.get(("low", bit), []) if moment > 0])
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


def write_run(folder, events, flat=False):
    """A run folder as the deck leaves it: actions log, four raw files and run.log.

    With flat, the tile's and edges' inner nodes carry the names of an extracted netlist.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = render(events)
    pattern = handshake.parse(text)
    changes = pattern.changes
    rename = handshake.flat_name if flat else (lambda name: name)

    bus = {f"v({name})": corners(changes.get((name, None), [])) for name in handshake.LEVELS}
    bus |= {f"v({name})": band_shape(changes, bit) for bit, name in enumerate(handshake.ADDRESS_BITS)}
    assert [rise for rise, _ in pattern.high("bus_ack")] == [moment for moment, _ in pattern.reads]
    lines = {f"v({name}{line})": corners(changes.get((name, line), []))
             for name in handshake.LINE_NAMES for line in range(SIZE)}
    pixels = {rename(handshake.pixel_vector(pixel, node)): corners(changes.get((node, pixel), []))
              for pixel in range(16) for node in handshake.PIXEL_NODES}

    # latch edges cross LATCH of the supply at their event, since the script reads them there
    arbiters = {}
    for tree in handshake.TREES:
        grants, latches = handshake.arbiter_vectors(tree)
        arbiters |= {rename(name): corners(changes.get((f"grant_{tree}", index), []))
                     for index, name in enumerate(grants)}
        arbiters |= {rename(name): corners(changes.get((f"latch_{tree}", index), []), LATCH)
                     for index, name in enumerate(latches)}

    stop = pattern.end * 1e-12
    for name, shapes in ((handshake.RAW_BUS, bus), (handshake.RAW_LINES, lines),
                         (handshake.RAW_PIXELS, pixels), (handshake.RAW_ARBITERS, arbiters)):
        (folder / name).write_bytes(raw_bytes(sample(shapes, stop)))

    # actions in seconds
    actions = [handshake.HEADER]
    for line in text.splitlines()[1:]:
        moment, keyword, *words = line.split()
        if keyword in ("case", "done", "hold", "free", "timeout", "end"):
            actions.append(" ".join([f"{int(moment) * 1e-12:G}", keyword, *words]))
    (folder / handshake.LOG_NAME).write_text("\n".join(actions) + "\n")

    (folder / "run.log").write_text(f"win_late_deck_ns = {handshake.win_late(pattern):e}\n")
    return folder


@pytest.fixture(scope="module")
def valid_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("handshake") / "run", tile_events())


@pytest.fixture
def run(tmp_path, valid_run):
    """A copy of the valid run folder that a test may change."""
    return Path(shutil.copytree(valid_run, tmp_path / "run"))


# ============================================================================
# Full pattern
# ============================================================================

def test_valid_pattern_passes(tmp_path, capsys):
    values, errors = outcome(tmp_path, capsys, render(tile_events()))
    assert errors == ""
    assert values.pop("pattern_ok") == 1
    expected = {
        "reads":               14,
        "ack_gap_row_ns":      1.4,
        "ack_gap_col_ns":      1.8,
        "grant_gap_ns":        1.35,
        "latch_gap_ns":        1.32,
        "addr_setup_row_ns":   0.35,
        "addr_setup_col_ns":   0.35,
        "addr_setup_ns":       0.35,
        "win_late_ns":         1.0,
        "slow_fall_ns":        20.0,
        "hold_a_us":           0.1238,
        "hold_a_points":       1200,
        "hold_b_us":           0.1138,
        "hold_b_points":       3400,
        "hold_c_us":           0.0658,
        "hold_c_points":       5600,
        "late_hold_a_row1_ns": 61.0 - 0.35,
        "late_hold_a_row2_ns": 11.0 - 0.35,
        "late_hold_b_row1_ns": 309.2 - 240.35,
        "late_hold_b_row2_ns": 309.2 - 260.35,
        "late_hold_b_col1_ns": 300.8 - 200.35,
        "late_hold_b_col2_ns": 300.8 - 220.35,
        "late_hold_c_col1_ns": 381.0 - 367.55,
        "late_hold_c_col2_ns": 381.0 - 367.55,
        "late_hold_c_row2_ns": 387.2 - 367.55,
    }
    assert values.keys() == expected.keys()
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("burst", [(1, 0, 3, 2), (2, 3, 0, 1), (3, 2, 1, 0)])
@pytest.mark.parametrize("last", [(9, 15), (15, 9)])
def test_greedy_freedoms(tmp_path, capsys, burst, last):
    values, errors = outcome(tmp_path, capsys, render(tile_events(sequence=burst + SEQUENCE[4:12] + last)))
    assert values["pattern_ok"] == 1, errors


def test_constants():
    roles = list(handshake.ROLES.values())
    assert sorted(handshake.ROLES) == list(range(16))
    assert {role: roles.count(role) for role in set(roles)} == \
        {"burst": 4, "first": 2, "second": 4, "window": 4, "masked": 2}
    assert SEQUENCE in handshake.greedy_orders() and len(handshake.greedy_orders()) == 16
    assert all(len(order) == 14 and set(order) == set(range(10)) | {12, 13, 14, 15}
               for order in handshake.greedy_orders())


def test_cases_table():
    # each late line arrives on the input that its bit selects, from the group that its hold waits for
    waits = {"hold_a": "first", "hold_b": "second", "hold_c": "window"}
    for hold, tree, level, held, late in handshake.CASES:
        assert held >> level == late >> level
        assert held >> (level - 1) & 1 != late >> (level - 1) & 1
        held_pixel = handshake.HELD[hold]
        if tree == "col":
            late_pixel = SIZE * row_of(held_pixel) + late
            assert column_of(held_pixel) == held
        else:
            late_pixel = next(pixel for pixel, role in handshake.ROLES.items()
                              if role == waits[hold] and row_of(pixel) == late)
            assert held_pixel is None and held == 0 or row_of(held_pixel) == held
        assert handshake.ROLES[late_pixel] == waits[hold]


@pytest.mark.parametrize("flat", [False, True], ids=["schematic", "extracted"])
def test_folder_route(tmp_path, capsys, flat):
    folder = write_run(tmp_path / "run", tile_events(), flat=flat)
    assert handshake.main([str(folder)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out.splitlines()[0] == "pattern_ok = 1"
    assert handshake.read(folder / handshake.EVENTS_NAME).end is not None
    assert_same_figures(tmp_path, capsys, captured.out)


def test_signoff_route(tmp_path, capsys, valid_run):
    done = script(folder=valid_run)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "pattern_ok = 1"
    assert_same_figures(tmp_path, capsys, done.stdout)


def assert_same_figures(tmp_path, capsys, output):
    """The folder route's figures against the event-log route's, within 1 ps."""
    folder = values_of(output)
    values, errors = outcome(tmp_path, capsys, render(tile_events()))
    assert errors == "" and values["pattern_ok"] == 1
    assert folder.keys() == values.keys()
    for name, value in values.items():
        assert folder[name] == pytest.approx(value, abs=1e-3), name


def test_points_in_six_digits(run, capsys):
    # ngspice prints a count of a million points or more with six digits
    log = run / handshake.LOG_NAME
    log.write_text(log.read_text().replace("free hold_b 3400", "free hold_b 1.23457E+06"))
    assert handshake.main([str(run)]) == 0
    values = values_of(capsys.readouterr().out)
    assert values["pattern_ok"] == 1 and values["hold_b_points"] == 1234570


# ============================================================================
# Reads
# ============================================================================

def test_wrong_address(tmp_path, capsys):
    events = replace(tile_events(), "read 13", "read 9")
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "reads check failed: read at 305.300 ns gives address 9 while pixel 13 (row 3, column 1)" in errors


def test_address_read_twice(tmp_path, capsys):
    # a second bus_ack pulse while pixel 13 is still acknowledged
    events = tile_events() + [(ps(306.05), "read 13"), (ps(306.05), "bus_ack 1"), (ps(306.1), "bus_ack 0")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "pixel 13 is read 2 times, not once" in errors


def test_read_before_first_spike(tmp_path, capsys):
    values, errors = outcome(tmp_path, capsys, render(tile_events(burst_lag=7.5)))
    assert values["pattern_ok"] == 0
    assert "read of address 0 at 27.300 ns comes before the first burst event at 27.500 ns" in errors


def test_masked_pixel_read(tmp_path, capsys):
    events = replace(tile_events(), "read 15", "read 11")
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "masked pixel 11 is read 1 times" in errors and "pixel 15 is read 0 times" in errors


def test_address_bit_off_its_rail(tmp_path, capsys):
    # raddr1 of pixel 8 never reaches its band
    events = [event for event in tile_events() if event != (ps(311 - 0.25), "high 3 1")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "read of address 8 at 311.300 ns: raddr1 not within 10% of the rail" in errors
    assert "addr_setup_row_ns" not in values and "addr_setup_ns" not in values
    assert values["addr_setup_col_ns"] == pytest.approx(0.35)


@pytest.mark.parametrize("row_lead, column_lead", [(0.3, 0.2), (0.2, 0.3)])
def test_setup_least_either_tree(tmp_path, capsys, row_lead, column_lead):
    # raddr0 of pixel 4 and caddr0 of pixel 13 settle late, each ahead of its own request
    events = tile_events()
    events = move(events, "high 2 1", ps(163 + 0.1 - row_lead), old=ps(163 - 0.25))
    events = move(events, "high 0 1", ps(305 + 0.1 - column_lead), old=ps(305 - 0.25))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 1, errors
    assert values["addr_setup_row_ns"] == pytest.approx(row_lead)
    assert values["addr_setup_col_ns"] == pytest.approx(column_lead)
    assert values["addr_setup_ns"] == pytest.approx(0.2)


# ============================================================================
# Exclusion
# ============================================================================

def handover(events, tree, first, second):
    """(fall of the first line's acknowledge, rise of the second's) where the second takes over first."""
    pattern = handshake.parse(render(events))
    spans = sorted((rise, fall, line) for line in range(SIZE) for rise, fall in pattern.high(f"ack_{tree}", line))
    for (_, fall, line), (rise, _, other) in zip(spans, spans[1:]):
        if (line, other) == (first, second):
            return fall, rise
    raise AssertionError(f"ack_{tree}{second} never follows ack_{tree}{first}")


@pytest.mark.parametrize("tree", ["row", "col"])
@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
@pytest.mark.parametrize("overlap, passes", [(1, False), (0, True)])
def test_overlap_threshold(tmp_path, capsys, tree, first, second, overlap, passes):
    events = tile_events()
    fall, rise = handover(events, tree, first, second)
    events = move(events, f"ack_{tree} {second} 1", round(fall) - overlap, old=round(rise))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == (1 if passes else 0), errors
    if not passes:
        assert (f"double_ack_{tree} check failed: ack_{tree}{first} and ack_{tree}{second} "
                f"are high together from {fall / 1000 - 0.001:.3f} to {fall / 1000:.3f} ns") in errors


@pytest.mark.parametrize("tree, old, moment, edge", [("row", 162.55, 100, "xre"), ("col", 29.95, 28.0, "xce")])
@pytest.mark.parametrize("signal", ["grant", "latch"])
def test_double_arbiter_output(tmp_path, capsys, tree, old, moment, edge, signal):
    # line 1's output of arbiter 0 rises while line 0's is high
    if signal == "latch":
        old -= 0.03
    events = move(tile_events(), f"{signal}_{tree} 1 1", ps(moment), old=ps(old))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    outputs = {"grant": f"grants {edge}.g0 and {edge}.g1",
               "latch": f"latch outputs {edge}.xtree.xa1_0.l0 and {edge}.xtree.xa1_0.l1"}
    assert f"arbiters check failed: {edge}.xtree.xa1_0 has {outputs[signal]} high together" in errors


def test_ack_while_bus_ack_high(tmp_path, capsys):
    # bus_ack of pixel 0's read falls after pixel 1's column acknowledge rises
    events = move(tile_events(), "bus_ack 0", ps(30.05), old=ps(28.0))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "bus_ack check failed: ack_col1 rises at 30.000 ns while bus_ack is high" in errors


# ============================================================================
# Least and greatest values
# ============================================================================

@pytest.mark.parametrize("tree", ["row", "col"])
@pytest.mark.parametrize("first, second", [(300, 700), (700, 300)])
def test_ack_gap_least(tree, first, second):
    pattern = mini((0, f"ack_{tree} 3 1"), (1000, f"ack_{tree} 3 0"),
                   (1000 + first, f"ack_{tree} 1 1"), (2000, f"ack_{tree} 1 0"),
                   (2000 + second, f"ack_{tree} 3 1"), (3000, f"ack_{tree} 3 0"))
    assert handshake.figures(pattern)[f"ack_gap_{tree}_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("signal", ["grant", "latch"])
@pytest.mark.parametrize("row_gap, column_gap", [(300, 700), (700, 300)])
def test_arbiter_gap_least_over_edges(signal, row_gap, column_gap):
    # output 2 of the column edge belongs to its next arbiter, so 100 ps after output 1 is no gap
    pattern = mini((0, f"{signal}_row 4 1"), (1000, f"{signal}_row 4 0"),
                   (1000 + row_gap, f"{signal}_row 5 1"), (2000, f"{signal}_row 5 0"),
                   (3000, f"{signal}_col 0 1"), (4000, f"{signal}_col 0 0"),
                   (4000 + column_gap, f"{signal}_col 1 1"), (5000, f"{signal}_col 1 0"),
                   (5100, f"{signal}_col 2 1"), (5200, f"{signal}_col 2 0"))
    assert handshake.figures(pattern)[f"{signal}_gap_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("last", [15, 5])
def test_win_late_from_last_spike(tmp_path, capsys, last):
    spikes = {pixel: 360 for pixel in WINDOW_SPIKES} | {last: 366}
    values, errors = outcome(tmp_path, capsys, render(tile_events(window_spikes=spikes)))
    assert values["pattern_ok"] == 1, errors
    assert values["win_late_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("delays", [(5000, 20000), (20000, 5000)])
def test_slow_fall_greatest(delays):
    events = []
    for count, delay in enumerate(delays):
        start = 100000 * count
        events += [(start, "row_req 1"), (start, "col_req 1"), (start + 300, "read 0"), (start + 300, "bus_ack 1"),
                   (start + 800, "row_req 0"), (start + 800, "col_req 0"), (start + 800 + delay, "bus_ack 0")]
    pattern = mini(*sorted(events))
    assert handshake.figures(pattern)["slow_fall_ns"] == pytest.approx(20.0)


# ============================================================================
# Cases and order
# ============================================================================

@pytest.mark.parametrize("sequence, message", [
    (SEQUENCE[:7] + (8, 14) + SEQUENCE[9:], "read 8 is pixel 8 where the greedy order gives 14"),
    ((0, 2, 1, 3) + SEQUENCE[4:], "read 2 is pixel 2 where the greedy order gives 1"),
])
def test_wrong_greedy_order(tmp_path, capsys, sequence, message):
    values, errors = outcome(tmp_path, capsys, render(tile_events(sequence=sequence)))
    assert values["pattern_ok"] == 0
    assert f"order check failed: {message}" in errors


def test_hold_keeps_wrong_pixel(tmp_path, capsys):
    # pixel 13 is read before 12, so hold_b keeps 13
    sequence = SEQUENCE[:5] + (13, 12) + SEQUENCE[7:]
    values, errors = outcome(tmp_path, capsys, render(tile_events(sequence=sequence)))
    assert values["pattern_ok"] == 0
    assert "hold_b holds the read of pixel 13, not 12" in errors


def test_case_never_done(tmp_path, capsys):
    events = without(tile_events(), "done hold_b")
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "case hold_b starts at 161.600 ns and is never done" in errors


def test_cases_out_of_order(tmp_path, capsys):
    events = move(tile_events(), "case window", ps(302))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "case window starts at 302.000 ns, before case hold_b is done at 303.000 ns" in errors


def test_hold_line_missing(tmp_path, capsys):
    events = without(tile_events(), "hold hold_c")
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "hold_c has 0 hold lines and 1 free lines, not one of each" in errors
    assert "held check failed: hold_c at xce.xtree.xa1_1 in0 is not checked" in errors
    assert "hold_c_us" not in values and "late_hold_c_col1_ns" not in values


def test_late_request_before_held_ack(tmp_path, capsys):
    # pixel 4's request line falls at 25.35 ns, before row 0 is acknowledged at 26.6 ns
    values, errors = outcome(tmp_path, capsys, render(tile_events(late=LATE | {4: 25})))
    assert values["pattern_ok"] == 0
    assert "held check failed: hold_a at xre.xtree.xa1_0 in1 is not formed: req_row_n1 never falls" in errors
    assert "late_hold_a_row1_ns" not in values and "late_hold_a_row2_ns" in values


def test_late_request_after_free(tmp_path, capsys):
    # pixel 14 arrives after hold_b lets its read go
    values, errors = outcome(tmp_path, capsys, render(tile_events(late=LATE | {14: 281})))
    assert values["pattern_ok"] == 0
    assert "hold_b at xce.xtree.xa2_0 in1 is not formed" in errors


def test_cases_table_drives_check(tmp_path, capsys, monkeypatch):
    # a row that the pattern does not play fails by its own name
    monkeypatch.setattr(handshake, "CASES", handshake.CASES + (("hold_a", "row", 1, 2, 3),))
    values, errors = outcome(tmp_path, capsys, render(tile_events()))
    assert values["pattern_ok"] == 0
    assert errors.strip().splitlines() == [
        "handshake: held check failed: hold_a at xre.xtree.xa1_1 in1 is not formed: req_row_n3 never falls "
        "while ack_row2 is high and the read is held, after rising with the line idle"]


def test_timeout_names_stall(tmp_path, capsys):
    events = [event for event in tile_events() if event[0] <= ps(200) and event[1] != "end"]
    events += [(ps(206), "timeout second events"), (ps(206), "end")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "timeout check failed: second timed out at 206.000 ns waiting for events" in errors


def test_abort_on_double_acknowledge(tmp_path, capsys):
    # the bench ends the run where two row acknowledges overlap; the waveforms
    # up to there are judged, so the overlap and the missing cases fail too
    events = [event for event in tile_events() if event[0] <= ps(200) and event[1] != "end"]
    events += [(ps(200), "ack_row 1 1"), (ps(201), "abort hold_b double_ack"), (ps(201), "end")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "abort check failed: the bench ended hold_b at 201.000 ns on double_ack" in errors
    assert "double_ack_row check failed" in errors


def test_abort_line_garbled(tmp_path, capsys):
    events = [event for event in tile_events() if event[1] != "end"]
    events += [(events[-1][0], "abort hold_b"), (events[-1][0], "end")]
    with pytest.raises(handshake.LogError, match="abort takes 2 fields"):
        handshake.parse(render(events))


@pytest.mark.parametrize("route", ["signoff", "folder"])
def test_run_that_timed_out(run, capsys, route):
    # the deck stops at a timeout, so its log ends in that case
    log = run / handshake.LOG_NAME
    kept = []
    for line in log.read_text().splitlines():
        kept.append(line)
        if line.endswith("case hold_b"):
            break
    moment = float(kept[-1].split()[0]) + 8e-6
    log.write_text("\n".join(kept + [f"{moment:G} timeout second held_read", f"{moment:G} end"]) + "\n")

    if route == "signoff":
        done = script(folder=run)
        output, errors = done.stdout, done.stderr
        assert done.returncode == 0
    else:
        assert handshake.main([str(run)]) == 0
        captured = capsys.readouterr()
        output, errors = captured.out, captured.err
    assert output.splitlines() == ["pattern_ok = 0"]
    assert errors.strip().splitlines() == [
        f"handshake: timeout check failed: second timed out at {moment * 1e9:.3f} ns waiting for held_read"]


# ============================================================================
# Opening and window
# ============================================================================

def test_burst_pixel_not_armed(tmp_path, capsys):
    events = tile_events() + [(ps(19), "armed 2 0")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "opening check failed: burst pixel 2 not armed at the win edge at 20.000 ns" in errors


def test_burst_pixel_without_spike(tmp_path, capsys):
    events = tile_events() + [(ps(15), "spike 1 0")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "burst pixel 1 has no spike at the win edge" in errors


@pytest.mark.parametrize("lag, passes", [(5.0, True), (5.001, False)])
def test_burst_event_lag(tmp_path, capsys, lag, passes):
    values, errors = outcome(tmp_path, capsys, render(tile_events(burst_lag=lag)))
    assert values["pattern_ok"] == (1 if passes else 0), errors
    if not passes:
        assert "burst pixel 0 sets its event 5.001 ns after the win edge, later than 5.000 ns" in errors


@pytest.mark.parametrize("lag, passes", [(5.0, True), (5.001, False)])
def test_window_event_lag(tmp_path, capsys, lag, passes):
    values, errors = outcome(tmp_path, capsys, render(tile_events(window_lag=lag)))
    assert values["pattern_ok"] == (1 if passes else 0), errors
    if not passes:
        assert "window pixel 5 sets its event 5.001 ns after the window edge" in errors


@pytest.mark.parametrize("late, passes", [(0.499, False), (0.5, True), (3.0, True), (3.001, False)])
def test_window_edge_bounds(tmp_path, capsys, late, passes):
    values, errors = outcome(tmp_path, capsys, render(tile_events(win_late=late)))
    assert values["pattern_ok"] == (1 if passes else 0), errors
    assert values["win_late_ns"] == pytest.approx(late)
    if not passes:
        assert f"comes {late:.3f} ns after the last window spike, outside 0.500 to 3.000 ns" in errors


@pytest.mark.parametrize("fall, passes", [(330.001, False), (330.0, True)])
def test_masked_spike_under_win(tmp_path, capsys, fall, passes):
    # win falls 1 ps into pixel 10's spike, or just as it starts
    events = move(tile_events(), "win 0", ps(fall), old=ps(WIN_FALL))
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == (1 if passes else 0), errors
    if not passes:
        assert "masked pixel 10 spikes from 330.000 to 331.000 ns while win is high from 20.000 to 330.001 ns" \
            in errors


def test_masked_event_set(tmp_path, capsys):
    events = tile_events() + [(ps(330.5), "event 11 1")]
    values, errors = outcome(tmp_path, capsys, render(events))
    assert values["pattern_ok"] == 0
    assert "masked pixel 11 sets its event at 330.500 ns" in errors


def test_window_event_before_edge(tmp_path, capsys):
    values, errors = outcome(tmp_path, capsys, render(tile_events(window_lag=-0.5)))
    assert values["pattern_ok"] == 0
    assert "window pixel 9 sets its event at 366.500 ns, not after the window edge at 367.000 ns" in errors


# ============================================================================
# Slow read
# ============================================================================

@pytest.mark.parametrize("delay, passes", [(18.999, False), (19.0, True), (21.0, True), (21.001, False)])
def test_slow_fall_bounds(tmp_path, capsys, delay, passes):
    values, errors = outcome(tmp_path, capsys, render(tile_events(tails={SLOW: delay})))
    assert values["pattern_ok"] == (1 if passes else 0), errors
    assert values["slow_fall_ns"] == pytest.approx(delay)
    if not passes:
        assert "0 reads let bus_ack fall 20.000 ns late, not one" in errors


@pytest.mark.parametrize("delay, passes", [(1.999, True), (2.0, False)])
def test_fast_fall_bound(tmp_path, capsys, delay, passes):
    values, errors = outcome(tmp_path, capsys, render(tile_events(tails={13: delay})))
    assert values["pattern_ok"] == (1 if passes else 0), errors
    if not passes:
        assert "bus_ack falls 2.000 ns after the requests of the read at 392.300 ns" in errors


def test_two_slow_reads(tmp_path, capsys):
    values, errors = outcome(tmp_path, capsys, render(tile_events(tails={13: 20.0})))
    assert values["pattern_ok"] == 0
    assert "2 reads let bus_ack fall 20.000 ns late, not one" in errors


# ============================================================================
# Logs that cannot be checked
# ============================================================================

@pytest.mark.parametrize("route", ["folder", "file"])
def test_missing_log(tmp_path, route):
    done = script(folder=tmp_path) if route == "folder" else script(str(tmp_path / "handshake.events"))
    assert done.returncode == 1
    assert "pattern_ok" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and "cannot read" in done.stderr


GARBLED = {
    "keyword":   lambda moment: f"{moment} grnt_row 3 1",
    "fields":    lambda moment: f"{moment} ack_row 3",
    "time":      lambda moment: f"{moment}ps ack_row 3 0",
    "value":     lambda moment: f"{moment} ack_col 3 x",
    "line":      lambda moment: f"{moment} ack_row 4 0",
    "pixel":     lambda moment: f"{moment} spike 16 0",
    "grant":     lambda moment: f"{moment} grant_col 8 0",
    "address":   lambda moment: f"{moment} read 16",
    "points":    lambda moment: f"{moment} free hold_a 12.5",
    "backwards": lambda moment: f"{moment - 1} win 0",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_line(tmp_path, name):
    lines = render(tile_events()).splitlines()
    middle = len(lines) // 2
    lines.insert(middle + 1, GARBLED[name](int(lines[middle].split()[0])))
    path = tmp_path / "handshake.events"
    path.write_text("\n".join(lines) + "\n")
    done = script(str(path))
    assert done.returncode == 1
    assert "pattern_ok" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("text", ["", "pattern edge16\n0 end\n"])
def test_wrong_first_line(tmp_path, text):
    path = tmp_path / "handshake.events"
    path.write_text(text)
    done = script(str(path))
    assert done.returncode == 1 and "pattern_ok" not in done.stdout
    assert "first line" in done.stderr


def test_no_end_names_last_case(tmp_path):
    path = tmp_path / "handshake.events"
    path.write_text(render(without(tile_events(), "end")))
    done = script(str(path))
    assert done.returncode == 1 and "pattern_ok" not in done.stdout
    assert "stopped in case drain" in done.stderr


@pytest.mark.parametrize("line, error", [
    ("3.12E-0x case hold_a", "time '3.12E-0x' is not a number"),
    ("1.6E-07 free hold_a many", "points 'many' is not a whole number"),
])
def test_garbled_action(run, line, error):
    log = run / handshake.LOG_NAME
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[:3] + [line] + lines[3:]) + "\n")
    done = script(folder=run)
    assert done.returncode == 1 and "pattern_ok" not in done.stdout
    assert error in done.stderr


def test_two_arguments(valid_run):
    done = script(str(valid_run), str(valid_run))
    assert done.returncode == 1 and "at most one argument" in done.stderr


def test_no_folder():
    done = script()
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr


# ============================================================================
# Waveforms
# ============================================================================

def test_raw_round_trip(tmp_path):
    vectors = {"time": [0.0, 1e-9, 2.5e-9], "v(row_req)": [0.0, 1.62, 0.8], "v(xre.g0)": [1e-3, -2e-3, 1.7]}
    path = tmp_path / "plain.raw"
    path.write_bytes(raw_bytes(vectors))
    waves = handshake.read_raw(path)
    assert list(waves) == list(vectors)
    assert {name: list(values) for name, values in waves.items()} == vectors


def test_flat_names():
    assert handshake.flat_name("v(row_req)") == "v(row_req)"
    assert handshake.flat_name("v(xt.xr0c0.spike)") == "v(xt.xr0c0_spike)"
    assert handshake.flat_name("v(xre.xctl.xmutex.l0)") == "v(xre.xctl_xmutex_l0)"
    assert handshake.flat_name("v(xce.xtree.gr1_1)") == "v(xce.xtree_gr1_1)"
    assert handshake.flat_name("v(xce.g2)") == "v(xce.g2)"


def damaged(vectors, defect):
    """A raw file of the vectors with one defect, where the missing vector is the last one."""
    vectors = {name: list(values) for name, values in vectors.items()}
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
RAW_FILES = (handshake.RAW_BUS, handshake.RAW_LINES, handshake.RAW_PIXELS, handshake.RAW_ARBITERS)


@pytest.mark.parametrize("name", RAW_FILES)
@pytest.mark.parametrize("defect", ["short", "missing"])
def test_raw_defect_run(run, name, defect):
    path = run / name
    path.write_bytes(damaged(handshake.read_raw(path), defect))
    with pytest.raises(handshake.LogError, match=RAW_DEFECTS[defect]):
        handshake.derive(run)
    done = script(folder=run)
    assert done.returncode == 1 and "pattern_ok" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and name in done.stderr


@pytest.mark.parametrize("defect", RAW_DEFECTS)
def test_raw_defect_read(tmp_path, defect):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damaged({"time": [0.0, 1e-9], "v(a)": [0.0, 1.0], "v(b)": [1.0, 0.0]}, defect))
    with pytest.raises(handshake.LogError, match=RAW_DEFECTS[defect]):
        waves = handshake.read_raw(path)
        handshake.vector(waves, "v(b)", path)


@pytest.mark.parametrize("name", RAW_FILES)
def test_raw_file_missing(run, name):
    (run / name).unlink()
    done = script(folder=run)
    assert done.returncode == 1 and "pattern_ok" not in done.stdout
    assert "cannot read" in done.stderr and name in done.stderr


def test_supply_unknown(run):
    path = run / handshake.RAW_BUS
    waves = {name: list(values) for name, values in handshake.read_raw(path).items()}
    waves["v(rst_n)"] = [0.0] * len(waves["time"])
    path.write_bytes(raw_bytes(waves))
    done = script(folder=run)
    assert done.returncode == 1 and "supply is unknown" in done.stderr


def test_crossings_by_hand():
    times = [0.0, 1.000e-9, 1.100e-9, 2e-9]
    (moment, level), = handshake.crossings(times, [0.0, 0.0, 1.62, 1.62], 0.81)
    assert moment == pytest.approx(1050.0, abs=1e-6) and level == 1
    (moment, level), = handshake.crossings(times, [1.62, 1.62, 0.0, 0.0], 0.81)
    assert moment == pytest.approx(1050.0, abs=1e-6) and level == 0
    assert handshake.crossings(times, [0.0, 0.5, 0.8, 0.1], 0.81) == []


def test_request_lines_start_high(valid_run):
    # the request lines are active low, so the derived log opens with them high
    pattern = handshake.parse(handshake.derive(valid_run))
    for tree in handshake.TREES:
        for line in range(SIZE):
            assert pattern.high(f"req_{tree}_n", line)[0][0] == 0


@pytest.mark.parametrize("signal, passes", [("latch", True), ("grant", False)])
def test_latch_threshold(run, capsys, signal, passes):
    # both outputs of the row edge's release mutex reach 1.0 V from 50 to 60 ns, past half the
    # supply but short of the latch level
    path = run / handshake.RAW_ARBITERS
    waves = handshake.read_raw(path)
    grid = numpy.union1d(waves["time"], [49.99e-9, 50e-9, 60e-9, 60.01e-9])
    waves = {"time": grid} | {name: numpy.interp(grid, waves["time"], values)
                              for name, values in waves.items() if name != "time"}
    grants, latches = handshake.arbiter_vectors("row")
    names = (grants if signal == "grant" else latches)[6:8]
    bump = (grid >= 50e-9) & (grid <= 60e-9)
    assert not any(waves[name].any() for name in names)
    for name in names:
        waves[name] = numpy.where(bump, 1.0, waves[name])
    path.write_bytes(raw_bytes(waves))

    assert handshake.main([str(run)]) == 0
    captured = capsys.readouterr()
    values = values_of(captured.out)
    if passes:
        assert values["pattern_ok"] == 1 and captured.err == ""
    else:
        assert values["pattern_ok"] == 0
        assert "xre.xctl.xmutex has grants xre.rel_go and xre.xctl.mgo high together from 49.998" in captured.err


# ============================================================================
# Window edge against the deck
# ============================================================================

@pytest.mark.parametrize("text, error", [
    ("win_late_deck_ns = 1.019\n",        None),
    ("win_late_deck_ns = 0.981\n",        None),
    ("win_late_deck_ns = 1.021\n",        "measured a window edge 1.021 ns after the last window spike"),
    ("win_late_deck_ns = 0.979\n",        "measured a window edge 0.979 ns"),
    ("win_late_deck_ns = 0\n",            "measured a window edge 0.0 ns"),
    ("win_late_deck_ns = nope\n",         "win_late_deck_ns is 'nope'"),
    ("Note: no measure\n",                "holds no win_late_deck_ns"),
    (None,                                "cannot read"),
])
def test_deck_measure(run, text, error):
    if text is None:
        (run / "run.log").unlink()
    else:
        (run / "run.log").write_text(text)
    done = script(folder=run)
    if error is None:
        assert done.returncode == 0 and done.stdout.splitlines()[0] == "pattern_ok = 1", done.stderr
    else:
        assert done.returncode == 1 and "pattern_ok" not in done.stdout
        assert len(done.stderr.strip().splitlines()) == 1 and error in done.stderr


def end_before_last_edge(run, offset):
    events = handshake.derive(run).splitlines()
    last = float(events[-2].split()[0]) * 1e-12
    log = run / handshake.LOG_NAME
    lines = log.read_text().splitlines()
    assert lines[-1].endswith(" end")
    lines[-1] = f"{last - offset!r} end"
    log.write_text("\n".join(lines) + "\n")


def test_end_line_printed_before_the_last_edge(run, capsys):
    # ngspice gives the end line six digits, which can fall a few ps before
    # the last edge of the waveforms
    end_before_last_edge(run, 9e-12)
    assert handshake.main([str(run)]) == 0
    assert "pattern_ok = 1" in capsys.readouterr().out


def test_end_line_well_before_the_last_edge(run, capsys):
    end_before_last_edge(run, 11e-12)
    assert handshake.main([str(run)]) == 1
    assert "time goes back" in capsys.readouterr().err


def test_aborted_run_folder_skips_the_window_measure(run, capsys):
    log = run / handshake.LOG_NAME
    kept = []
    for line in log.read_text().splitlines():
        kept.append(line)
        if line.endswith("case window"):
            break
    # the waveforms of an aborted run end where it stopped
    moment = handshake.read_raw(run / handshake.RAW_BUS)["time"][-1]
    log.write_text("\n".join(kept + [f"{moment!r} abort window double_ack", f"{moment!r} end"]) + "\n")
    (run / "run.log").write_text("win_late_deck_ns = 0\n")
    assert handshake.main([str(run)]) == 0
    captured = capsys.readouterr()
    assert "pattern_ok = 0" in captured.out
    assert "abort check failed: the bench ended window" in captured.err
