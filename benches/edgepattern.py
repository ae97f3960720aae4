#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# edgepattern.py : checks and figures of the edge pattern log
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# the shared helpers sit beside this script, which signoff runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import (LogError, crossings, deck_figure, gaps, integer, level, level_at,  # noqa: E402
                   log_lines, log_text, ns, overlaps, read_raw)

# ============================================================================
# Pattern
# ============================================================================

LOG_NAME       = "edgepattern.log"    # the bench's actions, in the run folder
EVENTS_NAME    = "edgepattern.events" # every edge, written here from the waveforms
LINES          = 16                   # request lines
ARBITERS       = 16                   # tree and release mutex
RESET_LINES    = (0, 1, 2, 4, 8)      # raised under reset
SWEEP_POINTS   = 8                    # sweep points
WITHDRAWN_LINE = 3                    # withdrawn request
SHOWN          = 10                   # messages per failed check
SLACK          = 0.02                 # ns, between the deck's own measures and the judge's


@dataclass(frozen=True)
class Part:
    """One part of the pattern, which a deck of its own plays from reset.

    handover: the deck's own measure of one hand-over, from fall number
    drop_count of ack drop to rise number take_count of ack take, which the
    edges must reproduce. setup_bit: the address bit whose first settling
    the deck times against the next rise of req.
    """
    header: str
    cases: tuple
    handover: tuple
    setup_bit: int


PARTS = {
    "pattern": Part("pattern edge16", ("reset_meet", "chain_1", "chain_2", "chain_3", "chain_4"),
                    (5, 1, 13, 1), 0),
    "sweep":   Part("sweep edge16", ("sweep", "withdrawn"), (6, 2, 7, 1), 1),
}
HEADERS = {part.header: name for name, part in PARTS.items()}

# ack rises in each chain window
CHAIN_ORDERS = {
    "chain_1": (11, 10, 8),
    "chain_2": (11, 8, 12),
    "chain_3": (9, 12, 5),
    "chain_4": (13, 5),
}

# ============================================================================
# Log
# ============================================================================

# high and low: an address bit within 10% of its rail, above 90% or below 10% of the supply
ADDRESS_BITS = 4
BAND         = 0.1
SIGNALS = {"ack": LINES, "rst": LINES, "ev": LINES, "grant": 2 * ARBITERS, "latch": 2 * ARBITERS,
           "high": ADDRESS_BITS, "low": ADDRESS_BITS}
LEVELS  = ("req", "bus_ack", "rst_n")
WORDS   = {"case": 3, "done": 3, "read": 3, "point": 6, "timeout": 4, "end": 2} \
          | {signal: 4 for signal in SIGNALS} | {name: 3 for name in LEVELS}


class TimedOut(LogError):
    """The bench stopped at a timeout, so the run holds only the cases before it."""


@dataclass
class Point:
    time: float
    index: int
    offset: int
    sibling: int
    other: int


@dataclass
class Pattern:
    changes: dict = field(default_factory=dict)    # (signal, index) to [(time, value)]
    marks: list = field(default_factory=list)      # (time, "case" or "done", name)
    reads: list = field(default_factory=list)      # (time, address)
    points: list = field(default_factory=list)
    timeouts: list = field(default_factory=list)   # (time, case, what)
    end: int | None = None
    part: str = "pattern"

    @property
    def cases(self):
        return PARTS[self.part].cases

    def high(self, signal, index=None):
        """Intervals [rise, fall) in ps; one still high at the end falls at inf."""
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


def part_of(first, where="the first line"):
    """The part that a log's first line names."""
    if first.strip() not in HEADERS:
        known = " or ".join(f"'{header}'" for header in HEADERS)
        raise LogError(f"{where} is neither {known} ({first.strip()[:60] or 'empty'})")
    return HEADERS[first.strip()]


def parse(text):
    lines = text.splitlines()
    pattern = Pattern(part=part_of(lines[0] if lines else ""))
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
        elif keyword == "read":
            pattern.reads.append((time, integer(words[2], where, "address", LINES - 1)))
        elif keyword == "point":
            pattern.points.append(Point(time, integer(words[2], where, "point"),
                                        integer(words[3], where, "offset", low=None),
                                        integer(words[4], where, "sibling", LINES - 1),
                                        integer(words[5], where, "line", LINES - 1)))
        elif keyword == "timeout":
            pattern.timeouts.append((time, words[2], words[3]))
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

# raw files that the deck writes, and the vectors of each in order
RAW_LINES     = "edgepattern_lines.raw"
RAW_ARBITERS  = "edgepattern_arbiters.raw"
RAW_BUS       = "edgepattern_bus.raw"
BUS_VECTORS   = ("req", "bus_ack", "rst_n", "addr0", "addr1", "addr2", "addr3")
ADDRESS_BITS  = 4
LATCH_LEVEL   = 0.75                  # of the supply, for the latch outputs


def arbiter_vectors():
    """Grant and latch vectors, pair 2m and 2m+1 for arbiter m."""
    grants, latches = [], []
    for level in range(1, 5):
        for index in range(LINES >> level):
            if level == 1:
                grants += [f"v(xdut.g{2 * index})", f"v(xdut.g{2 * index + 1})"]
            else:
                grants += [f"v(xdut.xtree.gr{level - 1}_{2 * index})",
                           f"v(xdut.xtree.gr{level - 1}_{2 * index + 1})"]
            latches += [f"v(xdut.xtree.xa{level}_{index}.l0)", f"v(xdut.xtree.xa{level}_{index}.l1)"]
    grants += ["v(xdut.rel_go)", "v(xdut.xctl.mgo)"]
    latches += ["v(xdut.xctl.xmutex.l0)", "v(xdut.xctl.xmutex.l1)"]
    return grants, latches


def flat_name(name):
    """A probe as an extracted netlist names it, v(xdut.a.b) as v(xdut.a_b)."""
    head, dot, rest = name.partition("xdut.")
    return head + dot + rest.replace(".", "_") if dot else name


def vector(waves, name, path):
    """A vector by its schematic name, or by its name in an extracted netlist."""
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
    part = part_of(lines[0] if lines else "", f"{path}: the first line")

    events = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            seconds = float(words[0])
        except ValueError:
            raise LogError(f"{path} line {number}: time '{words[0]}' is not a number") from None
        if words[1:2] == ["point"] and len(words) == 6:
            try:
                point, offset, sibling, other = (float(word) for word in words[2:])
            except ValueError:
                raise LogError(f"{path} line {number}: point fields are not numbers") from None
            words = ["point", f"{point:.0f}", f"{offset * 1e12:.0f}", f"{sibling:.0f}", f"{other:.0f}"]
        else:
            words = words[1:]
        events.append((seconds * 1e12, " ".join(words)))
    return part, events


def timed_out(time, case, what):
    return f"case {case} timed out at {ns(time)} ns waiting for {what}"


def derive(folder, expected=None):
    """The event log of a run: the bench's actions and every edge of the waveforms.

    A run that timed out is not derived: its waveforms stop in the case that
    timed out, so it raises TimedOut naming that case. With expected, the
    bench's log must be of that part.
    """
    folder = Path(folder)
    part, events = actions(folder / LOG_NAME)
    if expected and part != expected:
        raise LogError(f"{folder / LOG_NAME} is a log of part {part}, not {expected}")
    stopped = [timed_out(time, *words.split()[1:]) for time, words in events
               if words.split()[:1] == ["timeout"] and len(words.split()) == 3]
    if stopped:
        raise TimedOut("; ".join(stopped))

    bus = read_raw(folder / RAW_BUS)
    times = vector(bus, "time", RAW_BUS)
    supply = max(vector(bus, "v(rst_n)", RAW_BUS))
    if supply < 1.0:
        raise LogError(f"rst_n never rises above {supply:.3f} V, so the supply is unknown")
    half = supply / 2
    for name in BUS_VECTORS[:3]:
        for time, level in crossings(times, vector(bus, f"v({name})", RAW_BUS), half):
            events.append((time, f"{name} {level}"))
    bits = [vector(bus, f"v(addr{bit})", RAW_BUS) for bit in range(ADDRESS_BITS)]
    for time, level in crossings(times, vector(bus, "v(bus_ack)", RAW_BUS), half):
        if level:
            address = sum((level_at(times, bits[bit], time) > half) << bit for bit in range(ADDRESS_BITS))
            events.append((time, f"read {address}"))
    for bit, values in enumerate(bits):
        high = crossings(times, values, (1 - BAND) * supply)
        low = [(time, 1 - level) for time, level in crossings(times, values, BAND * supply)]
        for name, found, start in (("high", high, values[0] > (1 - BAND) * supply),
                                   ("low", low, values[0] < BAND * supply)):
            if start:
                events.append((0.0, f"{name} {bit} 1"))
            events += [(time, f"{name} {bit} {level}") for time, level in found]

    lines = read_raw(folder / RAW_LINES)
    times = vector(lines, "time", RAW_LINES)
    for signal, name in (("ack", "ack_far"), ("rst", "rst_far"), ("ev", "ev")):
        for line in range(LINES):
            for time, level in crossings(times, vector(lines, f"v({name}{line})", RAW_LINES), half):
                events.append((time, f"{signal} {line} {level}"))

    arbiters = read_raw(folder / RAW_ARBITERS)
    times = vector(arbiters, "time", RAW_ARBITERS)
    grants, latches = arbiter_vectors()
    for signal, names, threshold in (("grant", grants, half), ("latch", latches, LATCH_LEVEL * supply)):
        for index, name in enumerate(names):
            for time, level in crossings(times, vector(arbiters, name, RAW_ARBITERS), threshold):
                events.append((time, f"{signal} {index} {level}"))

    # initial levels, then every event in time order, the bench's marks first
    first = [(0.0, f"{name} 0") for name in BUS_VECTORS[:3]]
    first += [(0.0, f"{signal} {index} 0") for signal, count in SIGNALS.items() for index in range(count)]
    ordered = sorted(events, key=lambda event: (event[0], event[1].split()[0] not in ("case", "point")))
    ending = [event for event in ordered if event[1] == "end"]
    ordered = [event for event in ordered if event[1] != "end"] + ending
    text = [PARTS[part].header] + [f"{time:.3f} {words}" for time, words in first + ordered]
    return "\n".join(text) + "\n"


def deck_handover(folder):
    return deck_figure(folder, "handover_ns")


def handover(pattern):
    """The part's hand-over, from a fall of one ack to a rise of the other, in ns, or None."""
    drop, drop_count, take, take_count = PARTS[pattern.part].handover
    falls = [fall for _, fall in pattern.high("ack", drop) if fall != math.inf]
    rises = [rise for rise, _ in pattern.high("ack", take)]
    if len(falls) < drop_count or len(rises) < take_count:
        return None
    return (rises[take_count - 1] - falls[drop_count - 1]) / 1000


def first_setup(pattern):
    """The deck's own set-up measure, in ns, or None: from the first rise of the
    part's address bit past 90% of the supply to the next rise of req."""
    bit = PARTS[pattern.part].setup_bit
    settled = [rise for rise, _ in pattern.high("high", bit) if rise > 0]
    if not settled:
        return None
    requests = [rise for rise, _ in pattern.high("req") if rise > settled[0]]
    return (requests[0] - settled[0]) / 1000 if requests else None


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


def ack_rises(pattern, start, stop):
    """(rise, line) of the acks that rise in the window of a case.

    The window is open at its start: the case line of a chain is written at
    the ack rise that ends the case before, and that rise is not its own.
    """
    return sorted((rise, line) for line in range(LINES) for rise, _ in pattern.high("ack", line)
                  if start < rise <= stop)


def acks(pattern):
    return {line: pattern.high("ack", line) for line in range(LINES)}


def pairs(pattern, signal):
    """Intervals of each arbiter's two outputs, keyed by arbiter."""
    return {arbiter: {index: pattern.high(signal, index) for index in (2 * arbiter, 2 * arbiter + 1)}
            for arbiter in range(ARBITERS)}


def winners(pattern):
    """(point, winning line or None) for every sweep point."""
    found = []
    for point in pattern.points:
        first = {}
        for line in (point.sibling, point.other):
            later = [rise for rise, _ in pattern.high("ack", line) if rise > point.time]
            if later:
                first[line] = min(later)
        best = sorted(first.items(), key=lambda item: item[1])
        if not best or (len(best) == 2 and best[0][1] == best[1][1]):
            found.append((point, None))
        else:
            found.append((point, best[0][0]))
    return found


def setups(pattern):
    """(read, set-up in ps or None, bits not settled) of every read.

    The set-up runs from the last address bit to settle within 10% of the
    rail that the read gives it, to the rise of req before the read; a bit
    that settles after req gives a negative set-up. A bit that is not within
    10% of its rail at the read, or a read with no req rise before it, gives
    None.
    """
    found = []
    requests = [rise for rise, _ in pattern.high("req")]
    for time, address in pattern.reads:
        settled, missing = [], []
        for bit in range(ADDRESS_BITS):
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


# ============================================================================
# Checks
# ============================================================================

def check_timeouts(pattern):
    return [timed_out(time, case, what) for time, case, what in pattern.timeouts]


def check_cases(pattern):
    failures = []
    for case in pattern.cases:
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
    return failures


def check_requests(pattern):
    failures = []
    for line, spans in acks(pattern).items():
        requests = [rise for rise, _ in pattern.high("ev", line)]
        if len(spans) != len(requests):
            failures.append(f"line {line} is requested {len(requests)} times and acknowledged {len(spans)} times")
        for count, (rise, fall) in enumerate(spans):
            if count < len(requests) and rise <= requests[count]:
                failures.append(f"line {line} is acknowledged at {ns(rise)} ns, not after its request "
                                f"at {ns(requests[count])} ns")
            if count + 1 < len(requests) and rise >= requests[count + 1]:
                failures.append(f"line {line} is acknowledged at {ns(rise)} ns, after its next request "
                                f"at {ns(requests[count + 1])} ns")
            if fall == math.inf:
                failures.append(f"line {line} is still acknowledged at the end, from {ns(rise)} ns")
    return failures


def check_reads(pattern):
    failures = []
    spans = acks(pattern)
    for time, address in pattern.reads:
        high = [line for line, intervals in spans.items() if any(rise <= time < fall for rise, fall in intervals)]
        if len(high) != 1:
            failures.append(f"read at {ns(time)} ns finds {len(high)} acknowledges high {high}")
        elif high[0] != address:
            failures.append(f"read at {ns(time)} ns gives address {address} while line {high[0]} is acknowledged")
    for line, intervals in spans.items():
        for rise, fall in intervals:
            count = sum(rise <= time < fall for time, _ in pattern.reads)
            if count != 1:
                failures.append(f"line {line} acknowledged at {ns(rise)} ns is read {count} times")
    return failures


def check_reset(pattern):
    releases = [rise for rise, _ in pattern.high("rst_n")]
    if not releases:
        return ["rst_n never rises"]
    return [f"line {line} is acknowledged at {ns(rise)} ns, before rst_n rises at {ns(releases[0])} ns"
            for line, spans in acks(pattern).items() for rise, _ in spans if rise < releases[0]]


def check_bus_ack(pattern):
    bus = pattern.high("bus_ack")
    return [f"line {line} is acknowledged at {ns(rise)} ns while bus_ack is high"
            for line, spans in acks(pattern).items() for rise, _ in spans
            if any(start <= rise < stop for start, stop in bus)]


def check_double_ack(pattern):
    return [f"acknowledges of lines {first} and {second} are high together from {ns(start)} to {ns(stop)} ns"
            for first, second, start, stop in overlaps(acks(pattern))]


def check_arbiters(pattern):
    failures = []
    for signal in ("grant", "latch"):
        for arbiter, groups in pairs(pattern, signal).items():
            failures += [f"arbiter {arbiter} has {signal} {first} and {second} high together "
                         f"from {ns(start)} to {ns(stop)} ns"
                         for first, second, start, stop in overlaps(groups)]
    return failures


def check_reset_meet(pattern):
    span = window(pattern, "reset_meet")
    releases = [rise for rise, _ in pattern.high("rst_n")]
    if span is None or not releases:
        return ["reset_meet is not checked without its window and a rst_n rise"]

    failures = []
    start, stop = span
    for line in RESET_LINES:
        early = [rise for rise, _ in pattern.high("ev", line) if start <= rise < releases[0]]
        if not early:
            failures.append(f"reset_meet does not request line {line} while rst_n is low")
        count = sum(address == line for time, address in pattern.reads if releases[0] < time <= stop)
        if count != 1:
            failures.append(f"reset_meet reads line {line} {count} times")
    return failures


def check_chains(pattern):
    failures = []
    for case, order in CHAIN_ORDERS.items():
        span = window(pattern, case)
        if span is None:
            failures.append(f"{case} order is not checked without its window")
            continue
        seen = tuple(line for _, line in ack_rises(pattern, *span))
        if seen != order:
            failures.append(f"{case} acknowledges lines {list(seen)} in that order, not {list(order)}")
    return failures


def check_sweep(pattern):
    if window(pattern, "sweep") is None:
        return ["sweep is not checked without its window"]

    failures = []
    indices = sorted(point.index for point in pattern.points)
    if indices != list(range(SWEEP_POINTS)):
        failures.append(f"sweep has points {indices}, not 0 to {SWEEP_POINTS - 1} once each")

    outcomes = winners(pattern)
    for point, winner in outcomes:
        if winner is None:
            failures.append(f"sweep point {point.index} has no single winner of lines {point.sibling} and {point.other}")
    if not any(winner == point.sibling for point, winner in outcomes):
        failures.append("sweep never lets the sibling win")
    if not any(winner == point.other for point, winner in outcomes):
        failures.append("sweep never lets the waiting line win")
    return failures


def check_withdrawn(pattern):
    span = window(pattern, "withdrawn")
    if span is None:
        return ["withdrawn is not checked without its window"]

    failures = []
    start, stop = span
    requests = [rise for rise, _ in pattern.high("req") if start <= rise <= stop]
    answers = [rise for rise, _ in pattern.high("bus_ack") if start <= rise <= stop]
    releases = [fall for _, fall in pattern.high("ev", WITHDRAWN_LINE) if start <= fall <= stop]
    inside = [fall for fall in releases for request in requests
              if request < fall and not any(request <= answer <= fall for answer in answers)]
    if not inside:
        failures.append(f"withdrawn does not let line {WITHDRAWN_LINE} go between req and bus_ack")

    count = sum(address == WITHDRAWN_LINE for time, address in pattern.reads if start < time <= stop)
    if count != 1:
        failures.append(f"withdrawn reads line {WITHDRAWN_LINE} {count} times")
    return failures


def check_address(pattern):
    failures = []
    for (time, address), setup, missing in setups(pattern):
        if missing:
            failures.append(f"read of line {address} at {ns(time)} ns: address bits {missing} are not "
                            f"within {BAND:.0%} of their rails")
        elif setup is None:
            failures.append(f"read of line {address} at {ns(time)} ns has no req rise before it")
    return failures


CHECKS = {
    "timeout":     check_timeouts,
    "cases":       check_cases,
    "requests":    check_requests,
    "reads":       check_reads,
    "address":     check_address,
    "reset":       check_reset,
    "bus_ack":     check_bus_ack,
    "double_ack":  check_double_ack,
    "arbiters":    check_arbiters,
    "reset_meet":  check_reset_meet,
    "chains":      check_chains,
    "sweep":       check_sweep,
    "withdrawn":   check_withdrawn,
}

# checks of the cases that only one part plays
OWN_CHECKS = {"pattern": ("reset_meet", "chains"), "sweep": ("sweep", "withdrawn")}


def checks_of(part):
    others = {name for own, names in OWN_CHECKS.items() if own != part for name in names}
    return {name: check for name, check in CHECKS.items() if name not in others}

# ============================================================================
# Figures
# ============================================================================

def figures(pattern):
    """Figures in ns, leaving out any that the log has no value for."""
    found = {}

    ack_gaps = gaps(acks(pattern))
    if ack_gaps:
        found["ack_gap_ns"] = min(ack_gaps)[0] / 1000
    for signal in ("grant", "latch"):
        least = [gap for groups in pairs(pattern, signal).values() for gap in gaps(groups)]
        if least:
            found[f"{signal}_gap_ns"] = min(least)[0] / 1000

    for case in pattern.cases:
        span = window(pattern, case)
        if span is None or len(ack_rises(pattern, *span)) < 2:
            continue
        start, stop = span
        inside = [gap for gap, fall, rise in ack_gaps if start <= fall and rise <= stop]
        if inside:
            found[f"gap_{case}_ns"] = min(inside) / 1000

    found["reads"] = len(pattern.reads)
    timed = [setup for _, setup, _ in setups(pattern)]
    if timed and None not in timed:
        found["addr_setup_ns"] = min(timed) / 1000

    outcomes = winners(pattern)
    sibling = [point.offset for point, winner in outcomes if winner == point.sibling]
    other = [point.offset for point, winner in outcomes if winner == point.other]
    if sibling:
        found["sweep_sibling_ns"] = max(sibling) / 1000
    if other:
        found["sweep_other_ns"] = min(other) / 1000
    return found


# ============================================================================
# Main
# ============================================================================

def run_input(arguments):
    """The event log to judge: a run folder is turned into one, a file is read as one.

    --part NAME first requires the log to be of that part, as signoff's post
    command gives it.
    """
    arguments, expected = list(arguments), None
    if arguments[:1] == ["--part"]:
        if len(arguments) < 2 or arguments[1] not in PARTS:
            raise LogError(f"--part takes one of {', '.join(PARTS)}")
        expected, arguments = arguments[1], arguments[2:]
    if len(arguments) > 1:
        raise LogError("takes at most one argument, a run folder or an event log")
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise LogError("no run folder given and SIGNOFF_DIR is not set")
    if path.is_dir():
        text = derive(path, expected)
        (path / EVENTS_NAME).write_text(text)
        pattern = parse(text)
        measured, judged = deck_handover(path), handover(pattern)
        if judged is None or abs(judged - measured) > SLACK:
            raise LogError(f"the deck measured a hand-over of {measured} ns and the edges give {judged} ns")
        measured, setup = deck_figure(path, "setup_first_ns"), first_setup(pattern)
        if setup is None or abs(setup - measured) > SLACK:
            raise LogError(f"the deck measured a first address set-up of {measured} ns and the edges "
                           f"give {setup} ns")
        return pattern, judged
    pattern = read(path)
    if expected and pattern.part != expected:
        raise LogError(f"{path} is a log of part {pattern.part}, not {expected}")
    return pattern, None


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        pattern, judged = run_input(arguments)
    except TimedOut as error:
        print(f"edgepattern: timeout check failed: {error}", file=sys.stderr)
        print("pattern_ok = 0")
        return 0
    except LogError as error:
        print(f"edgepattern: {error}", file=sys.stderr)
        return 1

    failed = False
    for name, check in checks_of(pattern.part).items():
        failures = check(pattern)
        failed |= bool(failures)
        for message in failures[:SHOWN]:
            print(f"edgepattern: {name} check failed: {message}", file=sys.stderr)
        if len(failures) > SHOWN:
            print(f"edgepattern: {name} check failed {len(failures) - SHOWN} more times", file=sys.stderr)

    print(f"pattern_ok = {0 if failed else 1}")
    for name, value in figures(pattern).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if judged is not None:
        print(f"handover_judged_ns = {judged:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
