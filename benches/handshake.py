#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# handshake.py : checks and figures of the tile handshake log
# ----------------------------------------------------------------------------

import itertools
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

# the shared helpers sit beside this script, which signoff runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import (LogError, crossings, deck_figure, gaps, integer, level, level_at,  # noqa: E402
                   log_lines, log_text, ns, overlaps, read_raw)

# ============================================================================
# Pattern
# ============================================================================

LOG_NAME    = "handshake.log"       # the bench's actions, in the run folder
EVENTS_NAME = "handshake.events"    # every edge, written here from the waveforms
HEADER      = "pattern tile4x4"
SIZE        = 4                     # rows, columns, and lines of each edge
PIXELS      = SIZE * SIZE           # pixel k is at row k // 4, column k % 4
TREES       = ("row", "col")
EDGES       = {"row": "xre", "col": "xce"}
CASE_NAMES  = ("opening", "hold_a", "hold_b", "window", "hold_c", "drain")
SHOWN       = 10                    # messages per failed check
SLACK       = 0.02                  # ns, between the deck's own measure and the judge's
ROUNDING    = 10                    # ps, of an action time printed to six digits

ROLES = {
    # full row 0, stored at the first win edge
    0: "burst", 1: "burst", 2: "burst", 3: "burst",
    # arrive while hold_a holds
    4: "first", 12: "first",
    # arrive while hold_b holds
    7: "second", 8: "second", 13: "second", 14: "second",
    # stored together by the second win edge, while hold_c holds
    5: "window", 6: "window", 9: "window", 15: "window",
    # spike wholly while win is low, so they are never stored or read
    10: "masked", 11: "masked",
}

# Held pixel of each hold. hold_a has none, because the column tree picks
# the last read of row 0.
HELD = {"hold_a": None, "hold_b": 12, "hold_c": 7}

# Late arrivals at a held read: (hold, tree, level, held line, late line).
# The late line enters the arbiter of that level on the input that its own
# bit at the level selects.
CASES = (
    ("hold_a", "row", 1, 0, 1),
    ("hold_a", "row", 2, 0, 3),
    ("hold_b", "row", 1, 3, 2),
    ("hold_b", "row", 2, 3, 1),
    ("hold_b", "col", 1, 0, 1),
    ("hold_b", "col", 2, 0, 2),
    ("hold_c", "col", 1, 3, 2),
    ("hold_c", "col", 2, 3, 1),
    ("hold_c", "row", 2, 1, 2),
)

# greedy read order
GREEDY_BURST  = ((0, 1), (2, 3))                # each pair adjacent, either pair first
GREEDY_MIDDLE = (4, 12, 13, 14, 8, 7, 6, 5)
GREEDY_LAST   = (9, 15)                         # either order

# limits, ps
EDGE_LAG   = 5000     # win rise to each event it stores
WIN_LATE   = (500, 3000)
SLOW_FALL  = 20000    # first request fall to bus_ack fall, on the slow read
SLOW_SLACK = 1000
FAST_FALL  = 2000     # the same delay on every other read

# ============================================================================
# Log
# ============================================================================

# address bits, least first
ADDRESS_BITS = ("caddr0", "caddr1", "raddr0", "raddr1")
TREE_BITS    = {"row": (2, 3), "col": (0, 1)}
BAND         = 0.1
ARBITERS     = ("xtree.xa1_0", "xtree.xa1_1", "xtree.xa2_0", "xctl.xmutex")

SIGNALS = {f"{name}_{tree}": SIZE for tree in TREES for name in ("ack", "rst")} \
          | {f"req_{tree}_n": SIZE for tree in TREES} \
          | {name: PIXELS for name in ("spike", "event", "armed")} \
          | {f"{name}_{tree}": 2 * len(ARBITERS) for tree in TREES for name in ("grant", "latch")} \
          | {"high": len(ADDRESS_BITS), "low": len(ADDRESS_BITS)}
LEVELS  = ("row_req", "col_req", "bus_ack", "rst_n", "win")
WORDS   = {"case": 3, "done": 3, "hold": 3, "free": 4, "read": 3, "timeout": 4, "abort": 4, "end": 2} \
          | {signal: 4 for signal in SIGNALS} | {name: 3 for name in LEVELS}


class TimedOut(LogError):
    """The bench stopped at a timeout, so the run holds only the cases before it."""


@dataclass
class Pattern:
    changes: dict = field(default_factory=dict)    # (signal, index) to [(time, value)]
    marks: list = field(default_factory=list)      # (time, "case" or "done", name)
    stalls: list = field(default_factory=list)     # (time, "hold" or "free", name, points)
    reads: list = field(default_factory=list)      # (time, address)
    timeouts: list = field(default_factory=list)   # (time, stall, what)
    aborts: list = field(default_factory=list)     # (time, case, what)
    end: float | None = None

    def high(self, signal, index=None):
        """Intervals [rise, fall) in ps, where one still high at the end falls at inf."""
        spans, rise, state = [], None, 0
        for time, value in self.changes.get((signal, index), []):
            if value and not state:
                rise = time
            elif state and not value:
                spans.append((rise, time))
            state = value
        if state:
            spans.append((rise, math.inf))
        return spans


def check_header(first, where="the first line"):
    if first.strip() != HEADER:
        raise LogError(f"{where} is not '{HEADER}' ({first.strip()[:60] or 'empty'})")


def parse(text):
    lines = text.splitlines()
    check_header(lines[0] if lines else "")
    pattern = Pattern()
    last = 0
    for where, keyword, time, words in log_lines(lines, WORDS):
        last = time
        if keyword in SIGNALS:
            index = integer(words[2], where, keyword, SIGNALS[keyword] - 1)
            pattern.changes.setdefault((keyword, index), []).append((time, level(words[3], where)))
        elif keyword in LEVELS:
            pattern.changes.setdefault((keyword, None), []).append((time, level(words[2], where)))
        elif keyword in ("case", "done"):
            pattern.marks.append((time, keyword, words[2]))
        elif keyword == "hold":
            pattern.stalls.append((time, keyword, words[2], None))
        elif keyword == "free":
            pattern.stalls.append((time, keyword, words[2], integer(words[3], where, "points")))
        elif keyword == "read":
            pattern.reads.append((time, integer(words[2], where, "address", PIXELS - 1)))
        elif keyword == "timeout":
            pattern.timeouts.append((time, words[2], words[3]))
        elif keyword == "abort":
            pattern.aborts.append((time, words[2], words[3]))
        else:
            pattern.end = time

    if pattern.end is None:
        started = [name for _, kind, name in pattern.marks if kind == "case"]
        where = f"in case {started[-1]}" if started else "before the first case"
        raise LogError(f"no end line, the bench stopped {where} (last event at {ns(last)} ns)")
    return pattern


def read(path):
    return parse(log_text(path))


# ============================================================================
# Waveforms
# ============================================================================

RAW_BUS      = "handshake_bus.raw"
RAW_LINES    = "handshake_lines.raw"
RAW_PIXELS   = "handshake_pixels.raw"
RAW_ARBITERS = "handshake_arbiters.raw"
LINE_NAMES   = ("ack_row", "rst_row", "req_row_n", "ack_col", "rst_col", "req_col_n")
PIXEL_NODES  = ("spike", "event", "armed")
LATCH_LEVEL  = 0.75                  # of the supply, for the latch outputs
FLAT         = re.compile(r"v\((xt|xre|xce)\.(.+)\)")


def pixel_vector(pixel, node):
    return f"v(xt.xr{pixel // SIZE}c{pixel % SIZE}.{node})"


def arbiter_vectors(tree):
    """Grant and latch vectors of one edge, pair 2m and 2m+1 for arbiter m."""
    edge = EDGES[tree]
    grants = [f"v({edge}.g{line})" for line in range(SIZE)]
    grants += [f"v({edge}.xtree.gr1_0)", f"v({edge}.xtree.gr1_1)", f"v({edge}.rel_go)", f"v({edge}.xctl.mgo)"]
    latches = [f"v({edge}.{arbiter}.l{side})" for arbiter in ARBITERS for side in (0, 1)]
    return grants, latches


def flat_name(name):
    """A probe as an extracted netlist names it, v(xt.xr0c0.spike) as v(xt.xr0c0_spike)."""
    match = FLAT.fullmatch(name)
    return f"v({match.group(1)}.{match.group(2).replace('.', '_')})" if match else name


def vector(waves, name, path):
    for known in (name, flat_name(name)):
        if known in waves:
            return waves[known]
    raise LogError(f"{path} has no vector {name}")


def actions(path):
    """The bench's own log, with times in seconds, as event lines in ps."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"cannot read {path}: {error}") from None
    check_header(lines[0] if lines else "", f"{path}: the first line")

    events = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            seconds = float(words[0])
        except ValueError:
            raise LogError(f"{path} line {number}: time '{words[0]}' is not a number") from None

        # ngspice prints six digits, and a count above a million comes as 1.23457E+06.
        if words[1:2] == ["free"] and len(words) == 4:
            try:
                points = float(words[3])
            except ValueError:
                points = math.nan
            if not points.is_integer():
                raise LogError(f"{path} line {number}: points '{words[3]}' is not a whole number")
            words[3] = f"{points:.0f}"
        events.append((seconds * 1e12, " ".join(words[1:])))
    return events


def timed_out(time, stall, what):
    return f"{stall} timed out at {ns(time)} ns waiting for {what}"


def derive(folder):
    """The event log of a run: the bench's actions and every edge of the waveforms.

    A run that timed out is not derived: its waveforms stop in the stall that
    timed out, so it raises TimedOut naming that stall.
    """
    folder = Path(folder)
    events = actions(folder / LOG_NAME)
    stopped = [timed_out(time, *words.split()[1:]) for time, words in events
               if words.split()[:1] == ["timeout"] and len(words.split()) == 3]
    if stopped:
        raise TimedOut("; ".join(stopped))
    marks = len(events)

    def edges(label, times, values, threshold):
        events.append((0.0, f"{label} {int(values[0] > threshold)}"))
        events.extend((time, f"{label} {level}") for time, level in crossings(times, values, threshold))

    # bus, reads and address bands
    bus = read_raw(folder / RAW_BUS)
    times = vector(bus, "time", RAW_BUS)
    supply = max(vector(bus, "v(rst_n)", RAW_BUS))
    if supply < 1.0:
        raise LogError(f"rst_n never rises above {supply:.3f} V, so the supply is unknown")
    half = supply / 2
    for name in LEVELS:
        edges(name, times, vector(bus, f"v({name})", RAW_BUS), half)
    bits = [vector(bus, f"v({name})", RAW_BUS) for name in ADDRESS_BITS]
    for time, level in crossings(times, vector(bus, "v(bus_ack)", RAW_BUS), half):
        if level:
            address = sum((level_at(times, values, time) > half) << bit for bit, values in enumerate(bits))
            events.append((time, f"read {address}"))
    for bit, values in enumerate(bits):
        edges(f"high {bit}", times, values, (1 - BAND) * supply)
        edges(f"low {bit}", times, [-value for value in values], -BAND * supply)

    # line handshakes
    lines = read_raw(folder / RAW_LINES)
    times = vector(lines, "time", RAW_LINES)
    for name in LINE_NAMES:
        for line in range(SIZE):
            edges(f"{name} {line}", times, vector(lines, f"v({name}{line})", RAW_LINES), half)

    # pixels
    pixels = read_raw(folder / RAW_PIXELS)
    times = vector(pixels, "time", RAW_PIXELS)
    for pixel in range(PIXELS):
        for node in PIXEL_NODES:
            edges(f"{node} {pixel}", times, vector(pixels, pixel_vector(pixel, node), RAW_PIXELS), half)

    # grants and latches of both edges
    arbiters = read_raw(folder / RAW_ARBITERS)
    times = vector(arbiters, "time", RAW_ARBITERS)
    for tree in TREES:
        grants, latches = arbiter_vectors(tree)
        for signal, names, threshold in (("grant", grants, half), ("latch", latches, LATCH_LEVEL * supply)):
            for index, name in enumerate(names):
                edges(f"{signal}_{tree} {index}", times, vector(arbiters, name, RAW_ARBITERS), threshold)

    # the bench's actions keep their own order, ahead of the edges at the same time
    ordered = [event for _, event in sorted(enumerate(events), key=lambda item: (item[1][0], item[0] >= marks))]
    # ngspice prints the end line's time to six digits, up to 5 ps before the
    # last edge of the waveforms, so within ROUNDING it moves to that edge
    ending = [event for event in ordered if event[1] == "end"]
    ordered = [event for event in ordered if event[1] != "end"]
    last = ordered[-1][0] if ordered else 0.0
    ordered += [(last if last - ROUNDING <= time < last else time, words) for time, words in ending]
    text = [HEADER] + [f"{time:.3f} {words}" for time, words in ordered]
    return "\n".join(text) + "\n"


# ============================================================================
# Helpers
# ============================================================================

def window(pattern, case):
    """(start, stop) of a case with exactly one case line and one done line after it, else None."""
    starts = [(position, time) for position, (time, kind, name) in enumerate(pattern.marks)
              if kind == "case" and name == case]
    stops = [(position, time) for position, (time, kind, name) in enumerate(pattern.marks)
             if kind == "done" and name == case]
    if len(starts) != 1 or len(stops) != 1 or stops[0][0] < starts[0][0]:
        return None
    return starts[0][1], stops[0][1]


def held_span(pattern, hold):
    """(hold, free, points) of a hold with exactly one hold line and one free line after it, else None."""
    holds = [(position, time) for position, (time, kind, name, _) in enumerate(pattern.stalls)
             if kind == "hold" and name == hold]
    frees = [(position, time, points) for position, (time, kind, name, points) in enumerate(pattern.stalls)
             if kind == "free" and name == hold]
    if len(holds) != 1 or len(frees) != 1 or frees[0][0] < holds[0][0]:
        return None
    return holds[0][1], frees[0][1], frees[0][2]


def acks(pattern, tree):
    return {line: pattern.high(f"ack_{tree}", line) for line in range(SIZE)}


def pairs(pattern, signal, tree):
    return {arbiter: {index: pattern.high(f"{signal}_{tree}", index) for index in (2 * arbiter, 2 * arbiter + 1)}
            for arbiter in range(len(ARBITERS))}


def is_high(pattern, signal, index, time):
    return any(rise <= time < fall for rise, fall in pattern.high(signal, index))


def acknowledged(pattern, time):
    return tuple([line for line in range(SIZE) if is_high(pattern, f"ack_{tree}", line, time)]
                 for tree in TREES)


def pixels_of(role):
    return sorted(pixel for pixel, kind in ROLES.items() if kind == role)


def greedy_orders():
    found = set()
    for first, second in itertools.permutations(GREEDY_BURST):
        for head in itertools.permutations(first):
            for tail in itertools.permutations(second):
                for last in itertools.permutations(GREEDY_LAST):
                    found.add(head + tail + GREEDY_MIDDLE + last)
    return found


def first_burst_event(pattern):
    rises = [rise for pixel in pixels_of("burst") for rise, _ in pattern.high("event", pixel)]
    return min(rises) if rises else None


def setups(pattern, tree):
    """(read, set-up in ps or None, bits not settled) of every read, for one tree's bits.

    The set-up runs from the last of the tree's address bits to settle within
    10% of the rail that the read gives it, to the rise of the tree's request
    before the read.
    """
    found = []
    requests = [rise for rise, _ in pattern.high(f"{tree}_req")]
    for time, address in pattern.reads:
        settled, missing = [], []
        for bit in TREE_BITS[tree]:
            band = "high" if address >> bit & 1 else "low"
            entered = [rise for rise, fall in pattern.high(band, bit) if rise <= time < fall]
            if entered:
                settled.append(entered[0])
            else:
                missing.append(bit)
        before = [rise for rise in requests if rise <= time]
        if missing or not before:
            found.append(((time, address), None, missing))
        else:
            found.append(((time, address), before[-1] - max(settled), []))
    return found


def arbiter_input(level, held, late):
    return f"xtree.xa{level}_{held >> level}", f"in{late >> (level - 1) & 1}"


def arrivals(pattern, hold, tree, held, late):
    """(request fall, acknowledge fall) of each arrival that forms a case, or None without the hold.

    The late request line falls strictly inside a high stretch of the held
    acknowledge, while the read is held, and was high when that acknowledge rose.
    """
    span = held_span(pattern, hold)
    if span is None:
        return None
    start, stop, _ = span
    request = pattern.high(f"req_{tree}_n", late)
    falls = [fall for _, fall in request if fall != math.inf]
    found = []
    for rise, fall in pattern.high(f"ack_{tree}", held):
        if not any(high_rise <= rise < high_fall for high_rise, high_fall in request):
            continue
        found += [(moment, fall) for moment in falls if rise < moment < fall and start < moment < stop]
    return found


def window_lag(pattern):
    """(second win rise, last window spike rise before it) or None."""
    rises = [rise for rise, _ in pattern.high("win")]
    if len(rises) < 2:
        return None
    spikes = [rise for pixel in pixels_of("window") for rise, _ in pattern.high("spike", pixel) if rise < rises[1]]
    return (rises[1], max(spikes)) if spikes else None


def win_late(pattern):
    lag = window_lag(pattern)
    return (lag[0] - lag[1]) / 1000 if lag else None


def fall_delays(pattern):
    """(read, delay in ps or None, reason) from the first request fall to the fall of bus_ack.

    The receiver answers both chip requests together, so it lets bus_ack go
    at the first of them to fall; between two reads of one row only col_req
    falls.
    """
    found = []
    for rise, fall in pattern.high("bus_ack"):
        if fall == math.inf:
            found.append((rise, None, f"bus_ack is still high at the end, from {ns(rise)} ns"))
            continue
        falls = [stop for name in ("row_req", "col_req") for _, stop in pattern.high(name) if rise <= stop <= fall]
        if not falls:
            found.append((rise, None, f"neither request falls while bus_ack is high from {ns(rise)} to {ns(fall)} ns"))
        else:
            found.append((rise, fall - min(falls), ""))
    return found


def is_slow(delay):
    return abs(delay - SLOW_FALL) <= SLOW_SLACK


def event_lag(pattern, pixel, edge, role, what):
    rises = [rise for rise, _ in pattern.high("event", pixel)]
    if not rises:
        return [f"{role} pixel {pixel} never sets its event"]
    if rises[0] <= edge:
        return [f"{role} pixel {pixel} sets its event at {ns(rises[0])} ns, not after the {what} at {ns(edge)} ns"]
    if rises[0] - edge > EDGE_LAG:
        return [f"{role} pixel {pixel} sets its event {ns(rises[0] - edge)} ns after the {what}, "
                f"later than {ns(EDGE_LAG)} ns"]
    return []


# ============================================================================
# Checks
# ============================================================================

def check_timeouts(pattern):
    return [timed_out(time, stall, what) for time, stall, what in pattern.timeouts]


def check_aborts(pattern):
    """The bench ends a run at two line acknowledges of one edge high together,
    the latch fault's first sign, and the waveforms up to there are judged."""
    return [f"the bench ended {case} at {ns(time)} ns on {what}" for time, case, what in pattern.aborts]


def check_cases(pattern):
    failures, spans = [], []
    for case in CASE_NAMES:
        names = [(kind, time) for time, kind, name in pattern.marks if name == case]
        starts = [time for kind, time in names if kind == "case"]
        stops = [time for kind, time in names if kind == "done"]
        if not starts:
            failures.append(f"case {case} never starts")
        elif not stops:
            failures.append(f"case {case} starts at {ns(starts[0])} ns and is never done")
        elif len(starts) > 1 or len(stops) > 1:
            failures.append(f"case {case} starts {len(starts)} times and is done {len(stops)} times")
        elif window(pattern, case) is None:
            failures.append(f"case {case} is done before it starts")
        else:
            spans.append((case, window(pattern, case)))
    for (before, (_, stop)), (after, (start, _)) in zip(spans, spans[1:]):
        if start < stop:
            failures.append(f"case {after} starts at {ns(start)} ns, before case {before} is done at {ns(stop)} ns")
    failures += [f"{kind} line names the unknown case {name}"
                 for _, kind, name in pattern.marks if name not in CASE_NAMES]

    for hold in HELD:
        holds = sum(kind == "hold" and name == hold for _, kind, name, _ in pattern.stalls)
        frees = sum(kind == "free" and name == hold for _, kind, name, _ in pattern.stalls)
        if holds != 1 or frees != 1:
            failures.append(f"{hold} has {holds} hold lines and {frees} free lines, not one of each")
        elif held_span(pattern, hold) is None:
            failures.append(f"{hold} is freed before it holds")
    failures += [f"{kind} line names the unknown hold {name}"
                 for _, kind, name, _ in pattern.stalls if name not in HELD]
    return failures


def check_reads(pattern):
    failures = []
    first = first_burst_event(pattern)
    if first is None:
        failures.append("no burst pixel sets its event, so the first read has nothing to follow")
    for time, address in pattern.reads:
        rows, columns = acknowledged(pattern, time)
        if len(rows) != 1 or len(columns) != 1:
            failures.append(f"read at {ns(time)} ns finds row acknowledges {rows} and column acknowledges "
                            f"{columns} high")
        elif SIZE * rows[0] + columns[0] != address:
            failures.append(f"read at {ns(time)} ns gives address {address} while pixel "
                            f"{SIZE * rows[0] + columns[0]} (row {rows[0]}, column {columns[0]}) is acknowledged")
        if first is not None and time < first:
            failures.append(f"read of address {address} at {ns(time)} ns comes before the first burst event "
                            f"at {ns(first)} ns")

    counts = Counter(address for _, address in pattern.reads)
    for pixel, role in sorted(ROLES.items()):
        if role == "masked" and counts[pixel]:
            failures.append(f"masked pixel {pixel} is read {counts[pixel]} times")
        elif role != "masked" and counts[pixel] != 1:
            failures.append(f"pixel {pixel} is read {counts[pixel]} times, not once")
    return failures


def check_address(pattern):
    failures = []
    for tree in TREES:
        for (time, address), setup, missing in setups(pattern, tree):
            if missing:
                names = ", ".join(ADDRESS_BITS[bit] for bit in missing)
                failures.append(f"read of address {address} at {ns(time)} ns: {names} not within "
                                f"{BAND:.0%} of the rail")
            elif setup is None:
                failures.append(f"read of address {address} at {ns(time)} ns has no {tree}_req rise before it")
    return failures


def double_acks(pattern, tree):
    return [f"ack_{tree}{first} and ack_{tree}{second} are high together from {ns(start)} to {ns(stop)} ns"
            for first, second, start, stop in overlaps(acks(pattern, tree))]


def check_double_ack_row(pattern):
    return double_acks(pattern, "row")


def check_double_ack_col(pattern):
    return double_acks(pattern, "col")


OUTPUTS = {"grant": "grants", "latch": "latch outputs"}


def check_arbiters(pattern):
    failures = []
    for tree in TREES:
        grants, latches = arbiter_vectors(tree)
        for signal, names in (("grant", grants), ("latch", latches)):
            for arbiter, groups in pairs(pattern, signal, tree).items():
                failures += [f"{EDGES[tree]}.{ARBITERS[arbiter]} has {OUTPUTS[signal]} {names[first][2:-1]} and "
                             f"{names[second][2:-1]} high together from {ns(start)} to {ns(stop)} ns"
                             for first, second, start, stop in overlaps(groups)]
    return failures


def check_order(pattern):
    failures = []
    seen = tuple(address for _, address in pattern.reads)
    orders = greedy_orders()
    length = len(next(iter(orders)))
    for position, address in enumerate(seen):
        allowed = sorted({order[position] for order in orders
                          if len(order) > position and order[:position] == seen[:position]})
        if address not in allowed:
            expected = " or ".join(str(pixel) for pixel in allowed) or "no further read"
            failures.append(f"read {position + 1} is pixel {address} where the greedy order gives {expected} "
                            f"(reads {list(seen)})")
            break
    else:
        if len(seen) < length:
            failures.append(f"the run reads {len(seen)} pixels {list(seen)}, the greedy order {length}")

    bursts = [address for address in seen if ROLES.get(address) == "burst"]
    for hold, pixel in HELD.items():
        span = held_span(pattern, hold)
        if span is None:
            failures.append(f"the read that {hold} holds is not checked without its hold and free lines")
            continue
        rows, columns = acknowledged(pattern, span[0])
        expected = pixel if pixel is not None else (bursts[-1] if bursts else None)
        if len(rows) != 1 or len(columns) != 1:
            failures.append(f"{hold} finds row acknowledges {rows} and column acknowledges {columns} high "
                            f"at {ns(span[0])} ns")
        elif SIZE * rows[0] + columns[0] != expected:
            failures.append(f"{hold} holds the read of pixel {SIZE * rows[0] + columns[0]}, not {expected}")
    return failures


def check_held(pattern):
    failures = []
    for hold, tree, level, held, late in CASES:
        arbiter, side = arbiter_input(level, held, late)
        found = arrivals(pattern, hold, tree, held, late)
        if found is None:
            failures.append(f"{hold} at {EDGES[tree]}.{arbiter} {side} is not checked without its hold "
                            "and free lines")
        elif not found:
            failures.append(f"{hold} at {EDGES[tree]}.{arbiter} {side} is not formed: req_{tree}_n{late} "
                            f"never falls while ack_{tree}{held} is high and the read is held, after rising "
                            "with the line idle")
    return failures


def check_opening(pattern):
    rises = [rise for rise, _ in pattern.high("win")]
    if not rises:
        return ["win never rises"]

    failures = []
    edge = rises[0]
    for pixel in pixels_of("burst"):
        if not is_high(pattern, "spike", pixel, edge):
            failures.append(f"burst pixel {pixel} has no spike at the win edge at {ns(edge)} ns")
        if not is_high(pattern, "armed", pixel, edge):
            failures.append(f"burst pixel {pixel} not armed at the win edge at {ns(edge)} ns")
        failures += event_lag(pattern, pixel, edge, "burst", "win edge")
    return failures


def check_window(pattern):
    failures = []
    win = pattern.high("win")
    for pixel in pixels_of("masked"):
        spikes = pattern.high("spike", pixel)
        if not spikes:
            failures.append(f"masked pixel {pixel} never spikes")
        failures += [f"masked pixel {pixel} spikes from {ns(rise)} to {ns(fall)} ns while win is high "
                     f"from {ns(start)} to {ns(stop)} ns"
                     for rise, fall in spikes for start, stop in win if max(rise, start) < min(fall, stop)]
        failures += [f"masked pixel {pixel} sets its event at {ns(rise)} ns" for rise, _ in pattern.high("event", pixel)]

    rises = [rise for rise, _ in win]
    if len(rises) < 2:
        return failures + [f"win rises {len(rises)} times, so the window edge is missing"]
    edge = rises[1]
    for pixel in pixels_of("window"):
        failures += event_lag(pattern, pixel, edge, "window", "window edge")
    lag = window_lag(pattern)
    if lag is None:
        failures.append(f"no window spike rises before the window edge at {ns(edge)} ns")
    elif not WIN_LATE[0] <= edge - lag[1] <= WIN_LATE[1]:
        failures.append(f"the window edge at {ns(edge)} ns comes {ns(edge - lag[1])} ns after the last window "
                        f"spike, outside {ns(WIN_LATE[0])} to {ns(WIN_LATE[1])} ns")
    return failures


def check_slow(pattern):
    failures, slow = [], []
    for time, delay, reason in fall_delays(pattern):
        if delay is None:
            failures.append(reason)
        elif is_slow(delay):
            slow.append(time)
        elif delay >= FAST_FALL:
            failures.append(f"bus_ack falls {ns(delay)} ns after the requests of the read at {ns(time)} ns, "
                            f"neither under {ns(FAST_FALL)} ns nor {ns(SLOW_FALL)} ns within {ns(SLOW_SLACK)} ns")
    if len(slow) != 1:
        failures.append(f"{len(slow)} reads let bus_ack fall {ns(SLOW_FALL)} ns late, not one")
    return failures


def check_bus_ack(pattern):
    bus = pattern.high("bus_ack")
    return [f"ack_{tree}{line} rises at {ns(rise)} ns while bus_ack is high"
            for tree in TREES for line, spans in acks(pattern, tree).items() for rise, _ in spans
            if any(start <= rise < stop for start, stop in bus)]


CHECKS = {
    "timeout":        check_timeouts,
    "abort":          check_aborts,
    "cases":          check_cases,
    "reads":          check_reads,
    "address":        check_address,
    "double_ack_row": check_double_ack_row,
    "double_ack_col": check_double_ack_col,
    "arbiters":       check_arbiters,
    "order":          check_order,
    "held":           check_held,
    "opening":        check_opening,
    "window":         check_window,
    "slow":           check_slow,
    "bus_ack":        check_bus_ack,
}

# ============================================================================
# Figures
# ============================================================================

def figures(pattern):
    """Figures in ns, hold lengths in us, leaving out any that the log has no value for."""
    found = {"reads": len(pattern.reads)}

    for tree in TREES:
        least = gaps(acks(pattern, tree))
        if least:
            found[f"ack_gap_{tree}_ns"] = min(least)[0] / 1000
    for signal in ("grant", "latch"):
        least = [gap for tree in TREES for groups in pairs(pattern, signal, tree).values() for gap in gaps(groups)]
        if least:
            found[f"{signal}_gap_ns"] = min(least)[0] / 1000

    timed = {tree: [setup for _, setup, _ in setups(pattern, tree)] for tree in TREES}
    for tree, values in timed.items():
        if values and None not in values:
            found[f"addr_setup_{tree}_ns"] = min(values) / 1000
    if all(f"addr_setup_{tree}_ns" in found for tree in TREES):
        found["addr_setup_ns"] = min(found[f"addr_setup_{tree}_ns"] for tree in TREES)

    late = win_late(pattern)
    if late is not None:
        found["win_late_ns"] = late
    slow = [delay for _, delay, _ in fall_delays(pattern) if delay is not None and delay >= FAST_FALL]
    if slow:
        found["slow_fall_ns"] = max(slow) / 1000

    for hold in HELD:
        span = held_span(pattern, hold)
        if span is not None:
            found[f"{hold}_us"] = (span[1] - span[0]) / 1e6
            found[f"{hold}_points"] = span[2]
    for hold, tree, level, held, late_line in CASES:
        margins = [fall - moment for moment, fall in arrivals(pattern, hold, tree, held, late_line) or []
                   if fall != math.inf]
        if margins:
            found[f"late_{hold}_{tree}{level}_ns"] = margins[0] / 1000
    return found


# ============================================================================
# Main
# ============================================================================

def run_input(arguments):
    """The event log to judge: a run folder is turned into one, a file is read as one."""
    if len(arguments) > 1:
        raise LogError("takes at most one argument, a run folder or an event log")
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise LogError("no run folder given and SIGNOFF_DIR is not set")
    if not path.is_dir():
        return read(path)

    text = derive(path)
    try:
        (path / EVENTS_NAME).write_text(text)
    except OSError as error:
        raise LogError(f"cannot write {path / EVENTS_NAME}: {error}") from None
    pattern = parse(text)
    if pattern.aborts:
        # an early end comes before the window edge, which neither then measures
        return pattern
    measured, judged = deck_figure(path, "win_late_deck_ns"), win_late(pattern)
    if judged is None or abs(judged - measured) > SLACK:
        raise LogError(f"the deck measured a window edge {measured} ns after the last window spike and the "
                       f"waveforms give {judged} ns")
    return pattern


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    try:
        pattern = run_input(arguments)
    except TimedOut as error:
        print(f"handshake: timeout check failed: {error}", file=sys.stderr)
        print("pattern_ok = 0")
        return 0
    except LogError as error:
        print(f"handshake: {error}", file=sys.stderr)
        return 1

    failed = False
    for name, check in CHECKS.items():
        failures = check(pattern)
        failed |= bool(failures)
        for message in failures[:SHOWN]:
            print(f"handshake: {name} check failed: {message}", file=sys.stderr)
        if len(failures) > SHOWN:
            print(f"handshake: {name} check failed {len(failures) - SHOWN} more times", file=sys.stderr)

    print(f"pattern_ok = {0 if failed else 1}")
    for name, value in figures(pattern).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
