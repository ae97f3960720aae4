# ----------------------------------------------------------------------------
# character.py : pixel rate, dark rate, event aging and crossings
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kapode.checks import cases, rest
from kapode.checks.cases import deck as bench_deck
from kapode.checks.rest import cells, extracted as extracted_netlists
from kapode.schematic import load_sizes
from kapode.sizing import cint, decks
from kapode.sizing.spice import NUMBER, SpiceError, corners, header, require, run_timed

ROOT    = decks.ROOT
BENCHES = ROOT / "benches"

VBOT      = cint.VBOT       # V
THRESHOLD = 0.81            # V, spike and stored edges, vdd/2 at 1.62 V

PHOTOCURRENTS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9, 10e-9)

# rate runs: step and cap in expected periods
RATE_STEPS_PER_PERIOD = 1000
RATE_CAP_PERIODS      = 10


# crossings of process, passives and temperature
CROSSINGS = {
    "sf_cold":     {"process": "sf", "temp": -40},
    "sf_hot":      {"process": "sf", "temp": 85},
    "fs_cold":     {"process": "fs", "temp": -40},
    "fs_hot":      {"process": "fs", "temp": 85},
    "ss_cold_low": {"process": "ss", "temp": -40, "res": "low", "cap": "low"},
    "ff_hot_high": {"process": "ff", "temp": 85, "res": "high", "cap": "high"},
}

CORNERS = ("tt", "ss_cold", "ff_hot")


class CharacterError(RuntimeError):
    """A characterisation step that could not give its figures."""


# ============================================================================
# Netlists
# ============================================================================

def netlist(kind, pixel, comparator, bias, extracted="build/extracted"):
    if kind == "schematic":
        return cells(pixel, comparator, bias)
    if kind == "extracted":
        return extracted_netlists(extracted)
    raise SpiceError(f"unknown netlist {kind!r}")


PIXEL_LINE = re.compile(r"^\.subckt\s+octopus_pixel\s.*$", re.IGNORECASE | re.MULTILINE)


def with_event_port(text):
    """The cells with the event node of octopus_pixel brought out as its last port."""
    lines = PIXEL_LINE.findall(text)
    if len(lines) != 1:
        raise SpiceError(f"the netlist holds {len(lines)} octopus_pixel subcircuits, not one")
    if "event" in lines[0].split()[2:]:
        raise SpiceError("event is already a port of octopus_pixel")
    return PIXEL_LINE.sub(lambda match: match.group(0).rstrip() + " event", text)


# ============================================================================
# Decks
# ============================================================================

def expected_rate(current, cint_ff, vdd):
    """Spike rate (Hz) of a photocurrent (A) on C_int (fF) over the swing to vbot."""
    return cint.rate(current, cint_ff, vdd - VBOT)


def rate_deck(corner, cells_text, current, expected_hz):
    """Constant photocurrent, stopped at the third spike as in spike.sp."""
    period = 1 / expected_hz
    lines = [
        f"* spike rate at {current:g} A, {corner['name']}",
        header(corner, passives=True),
        cells_text,
        ".param ibias = 40n",
        f".param vbot_dc = {VBOT:.2f}",
        f".param iph = {current:g}",
        # gmin is lowered as in the dark-rate bench, because 1.6 pA per
        # junction on pd is a sixth of the lowest photocurrent
        ".option method=gear trtol=1 gmin=1e-15",
        "",
        "* supplies and bias",
        "Vdd   vdd  0 {vdd}",
        "Vref  ref  0 {vdd}",
        "Vline line 0 {vdd}",
        "Ibias ref vbn {ibias}",
        "xbias 0 vbn octopus_bias",
        "",
        "* controls, reset released at 1 us",
        "Vbot  vbot    0 {vbot_dc}",
        "Vwin  win     0 {vdd}",
        "Vgrst grst    0 pwl(0 {vdd} 1u {vdd} 1.01u 0)",
        "Vack  ack_row 0 0",
        "Vrr   rst_row 0 0",
        "Vrc   rst_col 0 0",
        "",
        "* request lines",
        "Rrow line req_row_n 50k",
        "Rcol line req_col_n 50k",
        "",
        "Iph pd 0 {iph}",
        "",
        "xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col"
        " octopus_pixel",
        "",
        ".control",
        f"let cap_s = {RATE_CAP_PERIODS * period:.6g}",
        f"let step_s = {period / RATE_STEPS_PER_PERIOD:.6g}",
        'echo "cap_s = $&cap_s"',
        f"stop when v(xpix.spike) > {THRESHOLD}",
        "tran $&step_s $&cap_s",
    ]
    for edge in ("<", ">", "<", ">"):
        lines += ["delete all", f"stop when v(xpix.spike) {edge} {THRESHOLD}", "resume"]
    lines += [
        f"meas tran rise2_s when v(xpix.spike)={THRESHOLD} rise=2",
        f"meas tran rise3_s when v(xpix.spike)={THRESHOLD} rise=3",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cint_total(path):
    """Simulated C_int (fF), the last cell of the C_int row of the committed table."""
    rows = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:].strip()])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:].strip())
    totals = [row for row in rows if row[0] == "C_int"]
    if len(totals) != 1:
        raise CharacterError(f"{path} holds {len(totals)} C_int rows, not one")
    value = totals[0][-1]
    if not NUMBER.match(value) or float(value) <= 0:
        raise CharacterError(f"{path}: C_int {value!r} is not a positive number")
    return float(value)


def crossing_corners(limits):
    """The six crossings, at the supply of the typical corner."""
    vdd = limits["tt"]["vdd"]
    return {name: {"name": name, "vdd": vdd, **fields} for name, fields in CROSSINGS.items()}


def dark_limit(path):
    """Supply current limit (nA) of row dark_current."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for spec in table.get("spec", []):
        if spec.get("name") == "dark_current" and "max" in spec:
            return float(spec["max"])
    raise CharacterError(f"{path} has no dark_current row with a max")


def bench_caps(path):
    """Stop times (s) of the tran lines of a testbench."""
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    caps = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*tran\s+\S+\s+([\d.]+)([munp]?)\s*$", line, re.IGNORECASE)
        if match:
            caps.append(float(match.group(1)) * scale[match.group(2).lower()])
    if not caps:
        raise CharacterError(f"{path} holds no tran line with a plain stop time")
    return caps


def case_cap(path):
    """Cap (s) of a case bench, the let cap line that its waits stop at."""
    found = re.findall(r"^\s*let\s+cap\s*=\s*([\d.]+)u\s*$", Path(path).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise CharacterError(f"{path} holds {len(found)} cap lines in us, not one")
    return float(found[0]) * 1e-6


# ============================================================================
# Runs
# ============================================================================

def figures_of(outcome, where):
    if outcome.error:
        raise SpiceError(f"{where}: {outcome.error}")
    return outcome.figures


# ============================================================================
# Figures
# ============================================================================

@dataclass
class Rate:
    hertz: float
    cap_s: float


@dataclass
class DarkRate:
    hertz: float            # measured, or the bound
    bound: bool
    droop_v_s: float
    cap_s: float


@dataclass
class Aging:
    seconds: float          # measured, or the bound
    bound: bool
    slope_v_s: float
    cap_s: float
    set_s: float
    start_s: float          # end of the fine steps
    start_v: float          # event node there
    before_v: float = math.nan  # event node just before stored falls


# meas results carry seven digits, so an edge timed at the last step of a
# stopped run may print a little after its end
ROUNDING = 1e-6

RATE_FIGURES  = ["rise2_s", "rise3_s", "cap_s"]
DARK_FIGURES  = ["span_s", "cap_s", "droop_v_s"]
AGING_FIGURES = ["cap_s", "fine_s", "end_s", "spike_s", "spike_end_s", "set_s",
                 "event_start_v", "event_end_v", "slope_end_s"]

# A decay by leakage brings the event node close to the trip of stored in
# the last hundredth of the aging time. Newton steps have been seen to drop
# the node to ground in one step at a comparator edge, so a fall from higher
# up than this share of the swing above the trip fails the run.
STEP_FALL_SHARE = 0.2


def parse_rate(found, where="rate"):
    """Rate from the 2nd and 3rd spike rises."""
    second, third, cap = require(found, RATE_FIGURES, where)
    if not 0 < second < third <= cap:
        raise SpiceError(f"{where}: spike rises at {second:g} s and {third:g} s are not in order"
                         f" within the cap of {cap:g} s")
    return Rate(1 / (third - second), cap)


def flag(found, name, where):
    (value,) = require(found, [name], where)
    if value not in (0.0, 1.0):
        raise SpiceError(f"{where}: {name} is {value:g}, not 0 or 1")
    return value == 1.0


def reached_cap(found, where):
    end, cap = require(found, ["end_s", "cap_s"], where)
    if end < cap * (1 - ROUNDING):
        raise SpiceError(f"{where}: the run ended at {end:g} s, before its cap of {cap:g} s,"
                         " without the edge it waits for")


def parse_dark(found, where="dark rate"):
    """Dark rate from the first spike, or its bound when none came before the cap."""
    span, cap, droop = require(found, DARK_FIGURES, where)
    if flag(found, "spiked", where):
        (first,) = require(found, ["first_s"], where)
        if not 0 < first <= span * (1 + ROUNDING):
            raise SpiceError(f"{where}: first spike at {first:g} s lies outside the run")
        return DarkRate(1 / first, False, droop, cap)
    if "first_s" in found:
        raise SpiceError(f"{where}: a first spike is printed for a run without one")
    reached_cap(found, where)
    return DarkRate(1 / span, True, droop, cap)


def parse_aging(found, vdd, where="aging"):
    """Time from the set of the event to the fall of stored, or its bound."""
    cap, fine, end, spike, spike_end, stored, start_v, end_v, slope_end = \
        require(found, AGING_FIGURES, where)
    if not spike < stored < spike_end < fine:
        raise SpiceError(f"{where}: spike at {spike:g} s, set at {stored:g} s and spike end at"
                         f" {spike_end:g} s are not in order inside the fine steps to {fine:g} s")

    slope = (start_v - end_v) / (slope_end - fine)

    if flag(found, "aged", where):
        fall, before = require(found, ["fall_s", "event_before_v"], where)
        if not stored < fall <= end * (1 + ROUNDING):
            raise SpiceError(f"{where}: stored falls at {fall:g} s, outside the run after the set")
        return Aging(fall - stored, False, slope, cap, stored, fine, start_v, before)
    for name in ("fall_s", "event_before_v"):
        if name in found:
            raise SpiceError(f"{where}: {name} is printed for a run without a fall")
    reached_cap(found, where)
    return Aging(end - stored, True, slope, cap, stored, fine, start_v)


# ============================================================================
# Event leakage
# ============================================================================

LEAKAGE_COLUMNS = ("volt", "leak", "cap", "stored")
LEAKAGE_ROW     = re.compile(r"^(volt|leak|cap|stored)_(\d+)$")

# the leakage integral must come this close to the simulated aging time
AGING_AGREEMENT = 0.15


@dataclass
class Leakage:
    volts: list             # highest first
    amperes: list           # drawn from the event node
    farads: list
    stored: list
    ac_hz: float


@dataclass
class Estimate:
    seconds: float
    trip_v: float
    linear_s: float = math.nan  # the first slope of the event node extended to the trip


def parse_leakage(found, where="leakage"):
    """Net leakage, capacitance and stored level of the forced event node."""
    count, ac_hz = require(found, ["points", "ac_hz"], where)
    if count != int(count) or count < 2:
        raise SpiceError(f"{where}: {count:g} points make no table")
    count = int(count)
    extra = sorted(name for name in found
                   if (match := LEAKAGE_ROW.match(name)) and int(match.group(2)) >= count)
    if extra:
        raise SpiceError(f"{where}: rows {', '.join(extra)} lie past the {count} points")

    rows = [require(found, [f"{column}_{index}" for column in LEAKAGE_COLUMNS], where)
            for index in range(count)]
    rows.sort(key=lambda row: row[0], reverse=True)
    for upper, lower in zip(rows, rows[1:]):
        if upper[0] == lower[0]:
            raise SpiceError(f"{where}: the event node is forced to {upper[0]:g} V twice")
    volts, amperes, farads, stored = (list(column) for column in zip(*rows))
    return Leakage(volts, amperes, farads, stored, ac_hz)


def trip_voltage(table, vdd, where="leakage"):
    """Event voltage at which stored crosses vdd/2 in the sweep."""
    half = vdd / 2
    above = [level > half for level in table.stored]
    changes = [index for index in range(len(above) - 1) if above[index] != above[index + 1]]
    if len(changes) != 1 or not above[0]:
        raise SpiceError(f"{where}: stored crosses vdd/2 {len(changes)} times, not once falling,"
                         " as the event node is swept down")
    index = changes[0]
    upper, lower = table.volts[index], table.volts[index + 1]
    high, low = table.stored[index], table.stored[index + 1]
    return upper + (half - high) * (lower - upper) / (low - high)


def integrand(table, volt, where="leakage"):
    """C / I at one voltage, with the leakage interpolated on a log scale.

    Below the trip the keeper's feedback makes the forced node's current and
    capacitance meaningless, so only the rows that an integral uses must be
    positive.
    """
    volts = table.volts
    for index in range(len(volts) - 1):
        upper, lower = volts[index], volts[index + 1]
        if lower <= volt <= upper:
            for row in (index, index + 1):
                if table.amperes[row] <= 0:
                    raise SpiceError(f"{where}: the leakage at {volts[row]:g} V is"
                                     f" {table.amperes[row]:g} A, not positive")
                if table.farads[row] <= 0:
                    raise SpiceError(f"{where}: the capacitance at {volts[row]:g} V is"
                                     f" {table.farads[row]:g} F, not positive")
            share = (upper - volt) / (upper - lower)
            high, low = table.amperes[index], table.amperes[index + 1]
            current = math.exp(math.log(high) + share * (math.log(low) - math.log(high)))
            capacitance = table.farads[index] + share * (table.farads[index + 1]
                                                         - table.farads[index])
            return capacitance / current
    raise SpiceError(f"{volt:g} V lies outside the sweep")


def log_mean(first, second):
    if abs(first - second) <= 1e-9 * max(first, second):
        return (first + second) / 2
    return (first - second) / math.log(first / second)


def decay_time(table, start_v, end_v, where="leakage"):
    """Integral of C(V) / I(V) dV as the event node falls from start_v to end_v."""
    if not start_v > end_v:
        raise SpiceError(f"{where}: a decay from {start_v:.4g} V to {end_v:.4g} V does not fall")
    top, bottom = table.volts[0], table.volts[-1]
    if start_v > top or end_v < bottom:
        raise SpiceError(f"{where}: the decay from {start_v:.4g} V to {end_v:.4g} V leaves"
                         f" the sweep from {top:.4g} V to {bottom:.4g} V")

    # Each step takes the log mean of C / I at its ends, which is exact for a
    # constant C and a leakage exponential in the voltage, as below threshold.
    points = [start_v] + [volt for volt in table.volts if end_v < volt < start_v] + [end_v]
    values = [integrand(table, volt, where) for volt in points]
    return sum((upper - lower) * log_mean(high, low)
               for upper, lower, high, low in zip(points, points[1:], values, values[1:]))


def aging_estimate(aging, table, vdd, where="leakage"):
    """Aging time from the leakage table, from the set to the trip of stored."""
    trip = trip_voltage(table, vdd, where)
    if aging.before_v - trip > STEP_FALL_SHARE * (aging.start_v - trip):
        raise SpiceError(f"{where}: the event node stood at {aging.before_v:.3f} V just before"
                         f" stored fell, against a trip at {trip:.3f} V, so it fell in one step"
                         " and not by leakage")
    lead = aging.start_s - aging.set_s
    linear = lead + (aging.start_v - trip) / aging.slope_v_s if aging.slope_v_s > 0 else math.inf
    return Estimate(lead + decay_time(table, aging.start_v, trip, where), trip, linear)


def agrees(aging, estimate):
    ratio = estimate.seconds / aging.seconds
    if aging.bound:
        return ratio >= 1 - AGING_AGREEMENT
    return abs(ratio - 1) <= AGING_AGREEMENT


@dataclass
class Crossing:
    name: str
    corner: dict
    idd_na: float = math.nan
    droop_mv: float = math.nan
    cycle_s: float = math.nan
    f_hz: float = math.nan
    linearity: float = math.nan
    dark_error: str = ""
    spike_error: str = ""
    dark_seconds: float = 0.0
    spike_seconds: float = 0.0

    def spikes(self):
        return not self.spike_error

    def meets(self, limit):
        return not self.dark_error and self.idd_na <= limit


def parse_crossing(name, corner, dark, spike):
    crossing = Crossing(name, corner, dark_seconds=dark.seconds, spike_seconds=spike.seconds)
    try:
        crossing.idd_na, crossing.droop_mv, crossing.cycle_s = require(
            figures_of(dark, f"dark {name}"), ["idd_na", "droop_mv", "period_s"], f"dark {name}")
    except SpiceError as error:
        crossing.dark_error = str(error)
    try:
        crossing.f_hz, crossing.linearity = require(figures_of(spike, f"spike {name}"),
                                                    ["f_hz", "linearity"], f"spike {name}")
        if crossing.f_hz <= 0:
            raise SpiceError(f"spike {name}: rate {crossing.f_hz:g} Hz")
    except SpiceError as error:
        crossing.spike_error = str(error)
    return crossing


def worst_dark(crossings):
    """The crossing with the highest supply current, of those that gave one."""
    measured = [crossing for crossing in crossings if not crossing.dark_error]
    if not measured:
        raise CharacterError("no crossing gave a supply current")
    return max(measured, key=lambda crossing: crossing.idd_na)


@dataclass
class RestState:
    volts: float = math.nan
    error: str = ""


def rest_states(points, outcome, root):
    """Event node of the rest check at every point and start, by point."""
    states = {}
    for name in points:
        states[name] = {}
        for start in rest.STARTS:
            key = f"{name}_{start}"
            try:
                found = figures_of(outcome[f"rest/{key}"], f"rest {key}")
                states[name][start] = RestState(rest.event_voltage(found, Path(root) / key,
                                                                   f"rest {key}"))
            except SpiceError as error:
                states[name][start] = RestState(error=str(error).splitlines()[0])
    return states


def rest_misses(states):
    """(point, start, state) of every rest run that holds an event or gave no figure."""
    return [(name, start, state) for name, starts in states.items()
            for start, state in starts.items()
            if state.error or not rest.rests(state.volts)]


# ============================================================================
# Plot
# ============================================================================

PLOT_WIDTH, PLOT_HEIGHT = 480, 360
MARGIN_LEFT, MARGIN_RIGHT, MARGIN_TOP, MARGIN_BOTTOM = 70, 20, 30, 50
PADDING = 10      # px between the outer decades and the frame


def decades(values):
    low = math.floor(math.log10(min(values)))
    high = math.ceil(math.log10(max(values)))
    return low, max(high, low + 1)


def _si(value, unit):
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"),
                          (1, ""), (1e3, "k"), (1e6, "M")):
        if value < scale * 1000 * (1 - 1e-9):
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def svg_plot(points, cint_ff, vdd, comment):
    """Log-log plot of simulated rates (photocurrent, Hz) beside I / (C_int (vdd - vbot))."""
    if not points:
        raise CharacterError("no rates to plot")
    currents = [current for current, _ in points]
    expected = [expected_rate(current, cint_ff, vdd) for current in currents]
    x_low, x_high = decades(currents)
    y_low, y_high = decades([rate for _, rate in points] + expected)
    inner_width = PLOT_WIDTH - MARGIN_LEFT - MARGIN_RIGHT
    inner_height = PLOT_HEIGHT - MARGIN_TOP - MARGIN_BOTTOM

    def x(current):
        span = inner_width - 2 * PADDING
        return MARGIN_LEFT + PADDING + (math.log10(current) - x_low) / (x_high - x_low) * span

    def y(rate):
        span = inner_height - 2 * PADDING
        return MARGIN_TOP + PADDING + (y_high - math.log10(rate)) / (y_high - y_low) * span

    out = [
        f"<!-- {comment.replace('--', '- -')} -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{PLOT_WIDTH}" height="{PLOT_HEIGHT}"'
        f' viewBox="0 0 {PLOT_WIDTH} {PLOT_HEIGHT}" font-family="sans-serif" font-size="11">',
        f'  <rect x="0" y="0" width="{PLOT_WIDTH}" height="{PLOT_HEIGHT}" fill="white"/>',
    ]

    # grid and tick labels, one a decade
    bottom, right = PLOT_HEIGHT - MARGIN_BOTTOM, PLOT_WIDTH - MARGIN_RIGHT
    for power in range(x_low, x_high + 1):
        at = x(10.0 ** power)
        out.append(f'  <line x1="{at:.1f}" y1="{MARGIN_TOP}" x2="{at:.1f}" y2="{bottom}"'
                   ' stroke="#dddddd"/>')
        out.append(f'  <text x="{at:.1f}" y="{bottom + 16}" text-anchor="middle">'
                   f'{_si(10.0 ** power, "A")}</text>')
    for power in range(y_low, y_high + 1):
        at = y(10.0 ** power)
        out.append(f'  <line x1="{MARGIN_LEFT}" y1="{at:.1f}" x2="{right}" y2="{at:.1f}"'
                   ' stroke="#dddddd"/>')
        out.append(f'  <text x="{MARGIN_LEFT - 6}" y="{at + 4:.1f}" text-anchor="end">'
                   f'{_si(10.0 ** power, "Hz")}</text>')
    out.append(f'  <rect x="{MARGIN_LEFT}" y="{MARGIN_TOP}" width="{inner_width}"'
               f' height="{inner_height}" fill="none" stroke="black"/>')

    # axis titles
    out.append(f'  <text x="{MARGIN_LEFT + inner_width / 2:.1f}" y="{PLOT_HEIGHT - 12}"'
               ' text-anchor="middle">photocurrent</text>')
    middle = MARGIN_TOP + inner_height / 2
    out.append(f'  <text x="16" y="{middle:.1f}" text-anchor="middle"'
               f' transform="rotate(-90 16 {middle:.1f})">spike rate</text>')

    # expected line and simulated points
    line = " ".join(f"{x(current):.1f},{y(rate):.1f}" for current, rate in zip(currents, expected))
    out.append(f'  <polyline class="expected" points="{line}" fill="none" stroke="#1f5fa8"'
               ' stroke-width="1.5"/>')
    for current, rate in points:
        out.append(f'  <circle class="simulated" cx="{x(current):.1f}" cy="{y(rate):.1f}" r="3.5"'
                   ' fill="#c0392b"/>')

    # legend
    out += [
        f'  <line x1="{MARGIN_LEFT + 12}" y1="{MARGIN_TOP + 14}" x2="{MARGIN_LEFT + 36}"'
        f' y2="{MARGIN_TOP + 14}" stroke="#1f5fa8" stroke-width="1.5"/>',
        f'  <text x="{MARGIN_LEFT + 42}" y="{MARGIN_TOP + 18}">I / (C_int (vdd - vbot)),'
        f' C_int = {cint_ff:.1f} fF</text>',
        f'  <circle cx="{MARGIN_LEFT + 24}" cy="{MARGIN_TOP + 30}" r="3.5" fill="#c0392b"/>',
        f'  <text x="{MARGIN_LEFT + 42}" y="{MARGIN_TOP + 34}">simulated, tt</text>',
        "</svg>",
    ]
    return "\n".join(out) + "\n"


# ============================================================================
# Report
# ============================================================================

def _frequency(hertz):
    if hertz >= 1e3:
        return f"{hertz / 1e3:.4g} kHz"
    return f"{hertz:.4g} Hz"


def _duration(seconds):
    if seconds >= 1:
        return f"{seconds:.4g} s"
    if seconds >= 1e-3:
        return f"{seconds * 1e3:.4g} ms"
    return f"{seconds * 1e6:.4g} us"


def _current(amperes):
    return _si(amperes, "A")


def _wall(seconds):
    return f"{seconds:.1f}"


def _percent(share):
    return f"{share * 100:g} %"


def _names(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def _temperature(corner):
    return f"{corner['temp']} C"


def _passives(corner):
    return corner.get("cap") or "nominal"


# figure shown for each case, and its format
CASE_FIGURES = {"grst": ("pd_drop_mv", "{:.3f}"), "clear": ("clear_lead_ns", "{:.1f}"),
                "window": ("set_after_win_ns", "{:.2f}")}


def case_cell(verdict, case):
    if verdict is None or not verdict.met:
        return "MISSED"
    if case == "read":
        return f"{max(verdict.figures[name] for name in cases.RELEASES):.2f}"
    name, form = CASE_FIGURES[case]
    return form.format(verdict.figures[name])


def latest_end(found):
    """Latest end (us) of the waiting case runs of one point, or None if one has none."""
    ends = [found[case].figures.get("end_us") if case in found else None
            for case in cases.WAITING]
    return None if None in ends else max(ends)


def rest_cell(state):
    if state.error:
        return "no figure"
    value = f"{state.volts:.3g}"
    return value if rest.rests(state.volts) else f"{value}, EVENT"


@dataclass
class Results:
    netlist: str
    corners: dict
    cint_ff: float
    cint_source: str
    rates: dict
    darks: dict
    agings: dict
    leakages: dict
    estimates: dict
    crossings: list
    seconds: dict
    limit_na: float
    spike_caps: list
    workers: int
    points: dict
    cases: list
    rests: dict
    case_cap_s: float


def report(results, origin):
    tt = results.corners["tt"]
    swing = tt["vdd"] - VBOT
    text = [
        f".. Generated by ``make character`` from the {origin}.",
        "   Edit the generator, not this file.",
        "",
    ]

    schematic_note = []
    if results.netlist == "schematic":
        schematic_note = ["The schematic netlist has no wiring on ``pd``, which C_int holds, so"
                          " on the schematic the ratio is raised by about the share of the wiring"
                          " in C_int."]

    rows = []
    for current, rate in results.rates.items():
        expected = expected_rate(current, results.cint_ff, tt["vdd"])
        rows.append([_current(current), _frequency(rate.hertz), _frequency(expected),
                     f"{rate.hertz / expected:.3f}", _duration(rate.cap_s),
                     _wall(results.seconds[f"rate_{current:g}"])])
    text += [
        cint.prose(f"At tt the spike rate follows the photocurrent as in the table below. Each"
               " run holds a constant photocurrent on ``pd``, stops at its third spike after"
               " the release of ``grst``, and takes the rate from the second and third rises"
               f" of ``spike``. The expected rate is I / (C_int (vdd - vbot)) with a swing of"
               f" {swing:.2f} V and C_int = {results.cint_ff:.2f} fF, the total of the committed"
               f" table ``{results.cint_source}`` (``python -m kapode.sizing.cint`` at tt, with"
               " the photodiode, MIM, reset switch and wiring of ``pd`` as extracted).",
               *schematic_note,
               f"A run that reaches its cap of {RATE_CAP_PERIODS} expected periods before the"
               " third spike fails."),
        cint.list_table(["Photocurrent", "Simulated rate", "Expected rate", "Ratio",
                "Cap (simulated)", "Wall (s)"], rows),
    ]

    rows = []
    for name, dark in results.darks.items():
        rate = (f"below {_frequency(dark.hertz)}" if dark.bound else _frequency(dark.hertz))
        if dark.droop_v_s > 0:
            hand = _frequency(dark.droop_v_s / (results.corners[name]["vdd"] - VBOT))
            current = _current(results.cint_ff * 1e-15 * dark.droop_v_s)
        else:
            hand = current = "none, pd does not fall"
        rows.append([name, rate, f"{dark.droop_v_s:.4g}", current, hand, _duration(dark.cap_s),
                     _wall(results.seconds[f"darkrate_{name}"])])
    text += [
        cint.prose("With no photocurrent, the time from the release of ``grst`` to the first"
               " spike gives the dark rate below (``benches/darkrate.sp``). The run is a"
               " ladder of runs from 10 ms to 10 s of simulated time, each ten times longer"
               " than the one before, and stops at the first spike. Where no spike comes"
               " within 10 s the rate is given as a bound. As a hand comparison, the droop of"
               " ``pd`` over the first tenth of the run, divided by the swing, estimates the"
               " rate, and C_int times the droop estimates the dark current. The cap column"
               " gives the simulated length of the last run of the ladder."),
        cint.list_table(["Corner", "Dark rate", "Droop of pd (V/s)", "Dark current (C_int x droop)",
                "Hand estimate", "Cap (simulated)", "Wall (s)"], rows),
        cint.prose("These runs, the rate runs, the aging runs and the leakage runs lower gmin to"
               " 1e-15 S, because the default of 1e-12 S puts about 1.6 pA across each"
               " junction. The shunt of"
               " 1e15 Ohm on every node, from the kit header, still draws about 1.6 fA from"
               " ``pd``, which bounds the dark rates that can be resolved."),
    ]

    rows = []
    for name, aging in results.agings.items():
        estimate = results.estimates[name]
        value = _duration(aging.seconds)
        ratio = f"{estimate.seconds / aging.seconds:.3f}"
        if aging.bound:
            value = f"longer than {value}"
            ratio = f"{ratio} of the bound"
        hand = (_duration(estimate.linear_s) if math.isfinite(estimate.linear_s)
                else "none, no decay")
        rows.append([name, value, hand, _duration(estimate.seconds), ratio,
                     f"{estimate.trip_v:.3f}", _duration(aging.cap_s),
                     _wall(results.seconds[f"aging_{name}"]),
                     _wall(results.seconds[f"leakage_{name}"])])
    sweep = next(iter(results.leakages.values()))
    starts = sorted({_duration(aging.start_s) for aging in results.agings.values()})
    text += [
        cint.prose("One spike stores an event with ``win`` high and ``grst`` released, and nothing"
               " reads or clears it (``rst_row``, ``rst_col`` and ``ack_row`` low). The aging"
               " time below runs from the set of the event to the fall of ``stored`` below"
               " vdd/2 (``benches/aging.sp``), in the same ladder of runs up to 10 s. Dark"
               " spikes that come during the run do not set the event again, because the arm"
               " latch is cleared at once while ``stored`` is high."),
        cint.prose("The leakage integral is an estimate of the aging time from a separate DC run"
               " (``benches/leakage.sp``). There a source forces ``event`` to"
               f" {len(sweep.volts)} voltages from {sweep.volts[0]:.2f} V down to"
               f" {sweep.volts[-1]:.2f} V, with ``win`` high, ``grst``, ``rst_row``, ``rst_col``"
               " and ``ack_row`` low and ``pd`` held at vdd, as the pixel stands once the"
               " spike has ended. At each voltage the"
               " current of the source gives the net leakage I(V) of the node, and its AC"
               f" current at {_frequency(sweep.ac_hz)} gives the capacitance C(V), which includes"
               " the Miller share of the event buffer. The integral of C(V) / I(V) runs from"
               f" the voltage of ``event`` in the aging run at {_names(starts)} down to"
               " the trip voltage, at which ``stored`` crosses vdd/2 in the same sweep, and the"
               " time from the set to the start of the integral is added. The ratio column"
               " divides the integral by the simulated time, and a ratio more than"
               f" {_percent(AGING_AGREEMENT)} from 1 fails the characterisation. The linear"
               " estimate extends the slope of ``event`` over the first tenth of the decay to"
               " the trip voltage. Because the leakage of the event node falls with its voltage,"
               " it comes"
               " out short of the simulated time and is given for comparison only."),
        cint.list_table(["Corner", "Aging time", "Linear estimate", "Leakage integral",
                "Ratio", "Trip of event (V)", "Cap (simulated)", "Wall, aging (s)",
                "Wall, leakage (s)"], rows),
    ]
    apart = [name for name, aging in results.agings.items()
             if not agrees(aging, results.estimates[name])]
    if apart:
        text.append(cint.prose(f"At {_names(apart)} the leakage integral is more than"
                               f" {_percent(AGING_AGREEMENT)} from the simulated aging time, so"
                               " the aging time is not confirmed there."))

    rows = []
    for crossing in results.crossings:
        corner = crossing.corner
        if crossing.dark_error:
            current, cycle, droop, verdict = "no figure", "no figure", "no figure", "not measured"
        else:
            current = f"{crossing.idd_na:.1f}"
            cycle = _duration(crossing.cycle_s)
            droop = f"{crossing.droop_mv:.1f}"
            verdict = "met" if crossing.meets(results.limit_na) else "MISSED"
        if crossing.spikes():
            spikes, rate, linearity = "yes", _frequency(crossing.f_hz), f"{crossing.linearity:.3f}"
        else:
            spikes, rate, linearity = "NO", "no figure", "no figure"
        rows.append([crossing.name, corner["process"], _temperature(corner), _passives(corner),
                     current, cycle, verdict, droop, spikes, rate, linearity,
                     _wall(crossing.dark_seconds), _wall(crossing.spike_seconds)])
    spike_cap = " and ".join(_duration(cap) for cap in results.spike_caps)
    text += [
        cint.prose("The crossings combine process, passives and temperature in ways that the"
               " three corners of the specification do not. The sign-off benches ``dark.sp``"
               " and ``spike.sp`` run on them unchanged, with their gmin of 1e-15 S, and the"
               f" spike bench runs up to {spike_cap} at 100 pA and 1 nA. The dark bench averages"
               " the supply current over one dark cycle, from the spike that stores an event"
               " to the first spike after that event has aged unread, and the cycle column gives"
               f" its length. Row ``dark_current`` allows at most {results.limit_na:g} nA."),
        cint.list_table(["Crossing", "Process", "Temperature", "Passives", "Supply current, dark (nA)",
                "Dark cycle",
                f"At most {results.limit_na:g} nA", "Droop of pd (mV)", "Spikes",
                "Rate at 100 pA", "Linearity", "Wall, dark (s)", "Wall, spike (s)"], rows),
    ]

    rows = []
    for name, point in results.points.items():
        found = {row.case: row for row in results.cases if row.point == name}
        cells = [case_cell(found.get(case), case) for case in cases.CASES]
        end = latest_end(found)
        latest = f"{end:.2f}" if end is not None else "no figure"
        states = [results.rests[name][start] for start in rest.STARTS]
        rows.append([name, point["process"], _temperature(point), _passives(point), *cells,
                     latest, *(rest_cell(state) for state in states)])
    starts = " and ".join(f"{volts:g} V" for volts in rest.STARTS.values())
    text += [
        cint.prose("The own checks of the pixel run at the same nine points, the three corners"
               " and the six crossings. The four cases are those of ``make check-cases``"
               " (section 4 of the pixel datasheet), judged as there. The clear, read and window"
               " benches stop on the edges that they wait for and then run 1 us on, within a cap"
               f" of {_duration(results.case_cap_s)}, and the end column gives the latest end of"
               " the three. The rest check is that of ``make check-rest``, an operating point"
               f" with ``pd`` pinned at vdd from event node starts of {starts}, and it holds"
               f" the event node at or below {rest.REST_LIMIT:g} V."),
        cint.list_table(["Point", "Process", "Temperature", "Passives", "grst, pd drop (mV)",
                "clear, lead (ns)", "read, lines released (ns)", "window, set after win (ns)",
                "Latest end (us)", "Rest from vdd (V)", "Rest from 0 V (V)"], rows),
    ]
    misses = [f"* {row.case} at {row.point}: ``{row.words}``" for row in results.cases
              if not row.met]
    misses += [f"* rest at {name} from {start}: ``{state.error or f'{state.volts:.4g} V'}``"
               for name, start, state in rest_misses(results.rests)]
    if misses:
        text += [cint.prose("These cases and rest runs were missed."), "\n".join(misses) + "\n"]

    failed = [crossing for crossing in results.crossings
              if crossing.dark_error or crossing.spike_error]
    if failed:
        lines = []
        for crossing in failed:
            for error in (crossing.dark_error, crossing.spike_error):
                if error:
                    lines.append(f"* {crossing.name}: ``{error.splitlines()[0]}``")
        text += [cint.prose("The runs below gave no figures."), "\n".join(lines) + "\n"]

    text.append(cint.prose("Each wall time is that of one ngspice run on one thread, with"
                       f" {results.workers} runs at a time."))
    return "\n".join(text)


# ============================================================================
# Characterisation
# ============================================================================

# tracked files that the figures depend on
INPUTS = ["schematics", "sizes", "benches", "kapode", "signoff", "doc/cint.rst"]


def stamp():
    """Commit of the working tree, and whether its inputs differ from it or are new."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharacterError(f"git gave no commit: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if changes.strip() else "")


def characterise(args, program=None):
    limits = corners(args.limits)
    for name in CORNERS:
        if name not in limits:
            raise CharacterError(f"{args.limits} has no corner {name}")
    typical = limits["tt"]
    pixel, comparator, bias = load_sizes(args.pixel), load_sizes(args.sizes), load_sizes(args.bias)
    text = netlist(args.netlist, pixel, comparator, bias, args.extracted)
    limit_na = dark_limit(args.limits)
    cint_ff = cint_total(args.cint)
    runs = Path(args.runs)

    crossing_table = crossing_corners(limits)
    points = {**{name: limits[name] for name in CORNERS}, **crossing_table}
    caps = {case_cap(BENCHES / f"{case}.sp") for case in cases.WAITING}
    if len(caps) != 1:
        raise CharacterError(f"the case benches have caps of {sorted(caps)} s, not one")

    # one pool, the longest runs first
    named = {}
    for name in CORNERS:
        named[f"aging_{name}"] = bench_deck(BENCHES / "aging.sp", limits[name], text)
    for name in CORNERS:
        named[f"darkrate_{name}"] = bench_deck(BENCHES / "darkrate.sp", limits[name], text)
    for name, text_deck in cases.case_decks(points, text).items():
        named[f"cases/{name}"] = text_deck
    probed = with_event_port(text)
    for name in CORNERS:
        named[f"leakage_{name}"] = bench_deck(BENCHES / "leakage.sp", limits[name], probed)
    for name, corner in crossing_table.items():
        named[f"spike_{name}"] = bench_deck(BENCHES / "spike.sp", corner, text)
    for current in PHOTOCURRENTS:
        named[f"rate_{current:g}"] = rate_deck(typical, text, current,
                                               expected_rate(current, cint_ff, typical["vdd"]))
    for name, corner in crossing_table.items():
        named[f"dark_{name}"] = bench_deck(BENCHES / "dark.sp", corner, text)
    for name, text_deck in rest.point_decks(points, text).items():
        named[f"rest/{name}"] = text_deck
    outcome = run_timed(named, runs, args.workers, program)
    seconds = {name: result.seconds for name, result in outcome.items()}
    case_outcome = {name.split("/", 1)[1]: result for name, result in outcome.items()
                    if name.startswith("cases/")}
    case_rows = cases.verdicts(points, case_outcome, runs / "cases")
    states = rest_states(points, outcome, runs / "rest")

    # the rate, dark-rate, aging and leakage runs must all give figures
    failures = []
    rates, darks, agings, leakages, estimates = {}, {}, {}, {}, {}
    for current in PHOTOCURRENTS:
        name = f"rate_{current:g}"
        try:
            rates[current] = parse_rate(figures_of(outcome[name], name), name)
        except SpiceError as error:
            failures.append(str(error))
    for name in CORNERS:
        try:
            darks[name] = parse_dark(figures_of(outcome[f"darkrate_{name}"], f"darkrate {name}"),
                                     f"darkrate {name}")
        except SpiceError as error:
            failures.append(str(error))
        try:
            agings[name] = parse_aging(figures_of(outcome[f"aging_{name}"], f"aging {name}"),
                                       limits[name]["vdd"], f"aging {name}")
        except SpiceError as error:
            failures.append(str(error))
        try:
            where = f"leakage {name}"
            leakages[name] = parse_leakage(figures_of(outcome[f"leakage_{name}"], where), where)
            if name in agings:
                estimates[name] = aging_estimate(agings[name], leakages[name],
                                                 limits[name]["vdd"], where)
        except SpiceError as error:
            failures.append(str(error))
    if failures:
        raise SpiceError("\n".join(failures))

    crossings = [parse_crossing(name, corner, outcome[f"dark_{name}"], outcome[f"spike_{name}"])
                 for name, corner in crossing_table.items()]
    return Results(args.netlist, limits, cint_ff, args.cint, rates, darks, agings, leakages,
                   estimates, crossings, seconds, limit_na,
                   bench_caps(BENCHES / "spike.sp"),
                   args.workers, points, case_rows, states, caps.pop())


def source_of(args):
    if args.netlist == "schematic":
        return "schematic netlist"
    return f"extracted netlists in {args.extracted}"


def summary(results):
    seconds = results.seconds
    lines = [f"character: C_int {results.cint_ff:.2f} fF"]
    for current, rate in results.rates.items():
        expected = expected_rate(current, results.cint_ff, results.corners["tt"]["vdd"])
        wall = seconds[f"rate_{current:g}"]
        lines.append(f"character: rate {_current(current):>7} {_frequency(rate.hertz):>11}"
                     f" expected {_frequency(expected):>11} ratio {rate.hertz / expected:.3f}"
                     f" cap {_duration(rate.cap_s)} wall {wall:.1f} s")
    for name, dark in results.darks.items():
        value = ("below " if dark.bound else "") + _frequency(dark.hertz)
        wall = seconds[f"darkrate_{name}"]
        lines.append(f"character: dark rate {name:<8} {value}, droop {dark.droop_v_s:.4g} V/s,"
                     f" cap {_duration(dark.cap_s)} wall {wall:.1f} s")
    for name, aging in results.agings.items():
        estimate = results.estimates[name]
        value = ("longer than " if aging.bound else "") + _duration(aging.seconds)
        walls = f"{seconds[f'aging_{name}']:.1f} s + {seconds[f'leakage_{name}']:.1f} s"
        lines.append(f"character: aging {name:<8} {value}, linear {_duration(estimate.linear_s)},"
                     f" integral {_duration(estimate.seconds)}"
                     f" ratio {estimate.seconds / aging.seconds:.3f},"
                     f" trip {estimate.trip_v:.3f} V, cap {_duration(aging.cap_s)}"
                     f" wall {walls}")
    for crossing in results.crossings:
        dark = (crossing.dark_error.splitlines()[0] if crossing.dark_error
                else f"idd {crossing.idd_na:.1f} nA, droop {crossing.droop_mv:.1f} mV")
        spike = (crossing.spike_error.splitlines()[0] if crossing.spike_error
                 else f"f {_frequency(crossing.f_hz)}, linearity {crossing.linearity:.3f}")
        lines.append(f"character: crossing {crossing.name:<12} {dark}; {spike};"
                     f" wall {crossing.dark_seconds:.1f} s + {crossing.spike_seconds:.1f} s")
    for name in results.points:
        found = [row for row in results.cases if row.point == name]
        words = ", ".join(f"{row.case} {'met' if row.met else 'MISSED'}" for row in found)
        states = ", ".join(f"from {start} {rest_cell(state)}"
                           for start, state in results.rests[name].items())
        lines.append(f"character: own checks {name:<12} {words}; rest (V) {states}")
    return "\n".join(lines)


# ============================================================================
# Command
# ============================================================================

DEFAULTS = {"pixel": "sizes/pixel.toml", "sizes": "sizes/comparator.toml",
            "bias": "sizes/bias.toml", "limits": "signoff/octopus.limits.toml",
            "cint": "doc/cint.rst",
            "extracted": "build/extracted", "runs": "build/character",
            "report": "doc/character.rst", "plot": "doc/rate.svg"}


def main(argv=None, program=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.character")
    for key, value in DEFAULTS.items():
        parser.add_argument(f"--{key}", default=value)
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        origin = f"{source_of(args)} at {stamp()}"
        results = characterise(args, program)
        limit = results.limit_na
        missed = [crossing for crossing in results.crossings
                  if not crossing.spikes() or not crossing.meets(limit)]
        worst = worst_dark(results.crossings)
    except (SpiceError, CharacterError, KeyError, ValueError, OSError) as error:
        print(f"character: {error}", file=sys.stderr)
        return 1

    points = [(current, rate.hertz) for current, rate in results.rates.items()]
    Path(args.report).write_text(report(results, origin))
    Path(args.plot).write_text(svg_plot(points, results.cint_ff, results.corners["tt"]["vdd"],
                                        f"Generated by make character from the {origin}."
                                        " Edit the generator, not this file."))
    print(summary(results))
    print(f"character: highest dark supply current {worst.idd_na:.1f} nA at {worst.name},"
          f" limit {limit:g} nA")
    status = 0
    for name, aging in results.agings.items():
        estimate = results.estimates[name]
        if not agrees(aging, estimate):
            print(f"character: aging {name}: the leakage integral is"
                  f" {estimate.seconds / aging.seconds:.3f} of the simulated time, more than"
                  f" {_percent(AGING_AGREEMENT)} from it", file=sys.stderr)
            status = 1
    for row in results.cases:
        if not row.met:
            print(f"character: case {row.case} at {row.point} missed, {row.words}",
                  file=sys.stderr)
            status = 1
    for name, start, _ in rest_misses(results.rests):
        print(f"character: the rest check at {name} from {start} holds an event or gave no"
              " figure", file=sys.stderr)
        status = 1
    if missed:
        for crossing in missed:
            reasons = []
            if not crossing.spikes():
                reasons.append("does not spike")
            if crossing.dark_error:
                reasons.append("gave no supply current")
            elif crossing.idd_na > limit:
                reasons.append(f"draws {crossing.idd_na:.1f} nA in the dark")
            print(f"character: crossing {crossing.name} {' and '.join(reasons)}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
