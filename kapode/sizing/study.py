# ----------------------------------------------------------------------------
# study.py : seeded Optuna sizing study of the comparator
# ----------------------------------------------------------------------------

import argparse
import math
import statistics
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from kapode.cells import octopus_comparator
from kapode.floorplan import COMPARATOR_WIDTH
from kapode.layout import LayoutError, new_layout
from kapode.sizing import decks, handcalc
from kapode.sizing.spice import SpiceError, corners, ngspice, require, run_all

# ============================================================================
# Search space, in steps of the unit below
# ============================================================================

# name            low  high  unit (um, or a ratio for stage_ratio)
SPACE = {
    "pair_w":      (5,   40,  0.1),
    "pair_l":      (5,   40,  0.1),
    "load_w":      (5,   40,  0.1),
    "load_l":      (5,   60,  0.1),
    "stage_ratio": (4,   8,   0.25),
    "sink_w":      (5,   40,  0.1),
    "sink_l":      (5,   60,  0.1),
}

# the plan's starting sizes, run first so the report can compare
START = {"pair_w": 10, "pair_l": 20, "load_w": 10, "load_l": 40,
         "stage_ratio": 4, "sink_w": 10, "sink_l": 20}

# ============================================================================
# Limits of the study
# ============================================================================

SIGMA_MAX_MV      = 6.0
GAIN_MIN_DB       = 60.0
SYSTEMATIC_MAX_MV = 2.0
WIDTH_MAX_UM      = COMPARATOR_WIDTH
AREA_BUDGET_UM2   = 500.0     # comparator share of the pixel
MISMATCH_SEEDS    = (1, 2)
MISMATCH_SAMPLES  = 32        # per seed
CHECK_SEEDS       = tuple(range(101, 109))   # for the chosen point only
STARTUP_TRIALS    = 30
CONSTRAINTS       = ("sigma", "gain", "systematic", "width")

ROLES = {
    "m1": "input, gate on vbot",
    "m2": "input, gate on pd",
    "m3": "mirror diode",
    "m4": "mirror copy",
    "m5": "tail source, gate on vbn",
    "m6": "second stage, twice the W/L of m4",
    "m7": "output sink, gate on vbn",
}


# ============================================================================
# Candidates
# ============================================================================

def values(steps):
    """Search-space steps to sizes in um, rounded to the 5 nm grid."""
    return {name: round(steps[name] * SPACE[name][2], 3) for name in SPACE}


def sizes(steps):
    """Comparator and bias tables of one candidate.

    M6 takes the finger of M4 scaled by the stage ratio in both width and
    length, with twice its fingers, so W6/L6 = 2 W4/L4 holds exactly.
    """
    v = values(steps)
    ratio = v["stage_ratio"]
    pair = {"w": v["pair_w"], "l": v["pair_l"], "fingers": 2}
    load = {"w": v["load_w"], "l": v["load_l"], "fingers": 2}
    stage = {"w": round(v["load_w"] * ratio, 3), "l": round(v["load_l"] * ratio, 3), "fingers": 4}
    sink = {"w": v["sink_w"], "l": v["sink_l"], "fingers": 1}
    table = {"m1": pair, "m2": pair, "m3": load, "m4": load, "m5": sink, "m6": stage, "m7": sink}
    comparator = {name: {"role": ROLES[name], **dict(device)} for name, device in table.items()}
    bias = {"mb": {"role": "diode unit, matches m5 and m7", **dict(sink)}}
    return comparator, bias


def _number(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def toml_text(tables, title, note):
    """A sizes table in the layout of the committed ones."""
    lines = [
        "# " + "-" * 76,
        f"# {title}",
        "# " + "-" * 76,
        *[f"# {line}" if line else "#" for line in note],
        "",
        "# w is the width of one finger (um), l the length (um)",
    ]
    for name, device in tables.items():
        lines.append(f"[{name}]")
        lines.append(f'role    = "{device["role"]}"')
        for key in ("w", "l", "fingers"):
            value = device[key]
            lines.append(f"{key:<7} = {value if key == 'fingers' else _number(value)}")
        lines.append("")
    return "\n".join(lines)


def drawn(comparator, folder):
    """Width and height (um) of the comparator drawn with these sizes."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "comparator.toml"
    path.write_text(toml_text(comparator, "comparator.toml : trial sizes", []))
    layout = new_layout()
    box = octopus_comparator.build(layout, str(path)).dbbox()
    return round(box.width(), 3), round(box.height(), 3)


# ============================================================================
# Figures of one candidate
# ============================================================================

@dataclass
class Figures:
    width_um: float
    height_um: float
    input_ff: float
    sigma_mv: float
    mean_mv: float
    offset_mv: dict = field(default_factory=dict)     # corner -> systematic offset
    gain_db: dict = field(default_factory=dict)
    pole_hz: dict = field(default_factory=dict)
    hand: object = None                               # handcalc.Agreement at tt

    @property
    def area_um2(self):
        return round(self.width_um * self.height_um, 2)

    @property
    def violations(self):
        """Constraint values, each at most zero when met."""
        return [self.sigma_mv - SIGMA_MAX_MV,
                GAIN_MIN_DB - min(self.gain_db.values()),
                max(abs(value) for value in self.offset_mv.values()) - SYSTEMATIC_MAX_MV,
                self.width_um - WIDTH_MAX_UM]

    @property
    def feasible(self):
        return all(value <= 0 for value in self.violations)


def input_capacitance(op):
    """Gate capacitance of M2 (F), intrinsic and overlaps."""
    parts = require(op, [f"m2_{name}" for name in ("cgg", "cgso", "cgdo", "cgbo")], "operating point")
    return sum(parts)


def measure(comparator, bias, folder, table, workers, samples=MISMATCH_SAMPLES):
    width, height = drawn(comparator, folder / "layout")
    runs = {name: decks.corner_deck(corner, comparator, bias) for name, corner in table.items()}
    for seed in MISMATCH_SEEDS:
        runs[f"mismatch_{seed}"] = decks.mismatch_deck(table["tt"], comparator, bias, samples, seed)
    found = run_all(runs, folder, workers)

    offsets = _offsets(found, MISMATCH_SEEDS, samples)
    result = Figures(width, height,
                     input_ff=input_capacitance(found["tt"]) * 1e15,
                     sigma_mv=statistics.stdev(offsets),
                     mean_mv=statistics.fmean(offsets))
    for name in table:
        vos, gain, pole = require(found[name], ["vos_mv", "dc_db", "pole_hz"], f"corner {name}")
        result.offset_mv[name] = vos
        result.gain_db[name] = gain
        result.pole_hz[name] = pole
    result.hand = handcalc.compare(found["tt"], result.gain_db["tt"], result.pole_hz["tt"])
    return result


def _offsets(found, seeds, samples):
    offsets = []
    for seed in seeds:
        offsets += require(found[f"mismatch_{seed}"],
                           [f"vos_{sample}" for sample in range(1, samples + 1)], "mismatch run")
    return offsets


def spread(steps, folder, table, workers, samples=MISMATCH_SAMPLES, seeds=CHECK_SEEDS):
    """Mean and sigma of the offset (mV) over seeds that no trial used.

    Every trial sees the same draws, so the study can settle on sizes that
    suit them. A larger run on other draws shows how far that went.
    """
    comparator, bias = sizes(steps)
    runs = {f"mismatch_{seed}": decks.mismatch_deck(table["tt"], comparator, bias, samples, seed)
            for seed in seeds}
    offsets = _offsets(run_all(runs, folder, workers), seeds, samples)
    return statistics.fmean(offsets), statistics.stdev(offsets), len(offsets)


# ============================================================================
# Study
# ============================================================================

@dataclass
class Outcome:
    seed: int
    trials: int
    records: list            # (number, steps, Figures or None)
    pareto: list
    chosen: tuple
    failed: list             # (number, reason)
    spreads: dict            # trial -> (mean, sigma, samples) on the check seeds


def pareto(records):
    """Feasible records that no other feasible record beats in both objectives."""
    feasible = [record for record in records if record[2] is not None and record[2].feasible]
    front = []
    for record in feasible:
        mine = (record[2].input_ff, record[2].area_um2)
        beaten = False
        for other in feasible:
            theirs = (other[2].input_ff, other[2].area_um2)
            if theirs[0] <= mine[0] and theirs[1] <= mine[1] and theirs != mine:
                beaten = True
                break
        if not beaten:
            front.append(record)
    return sorted(front, key=lambda record: (record[2].input_ff, record[2].area_um2, record[0]))


def choose(front):
    """Least input capacitance inside the area budget, else the least area."""
    if not front:
        raise SpiceError("no trial met every constraint, so there is no point to choose")
    inside = [record for record in front if record[2].area_um2 <= AREA_BUDGET_UM2]
    if inside:
        return min(inside, key=lambda record: (record[2].input_ff, record[2].area_um2, record[0]))
    return min(front, key=lambda record: (record[2].area_um2, record[2].input_ff, record[0]))


def study(seed, trials, runs, workers=1, samples=MISMATCH_SAMPLES, limits="signoff/octopus.limits.toml"):
    if trials < 1:
        raise ValueError("the study needs at least one trial")
    ngspice()
    table = corners(limits)
    if "tt" not in table:
        raise SpiceError("the specification has no tt corner")
    runs = Path(runs)
    records, failed = [], []

    def objective(trial):
        steps = {name: trial.suggest_int(name, low, high) for name, (low, high, _) in SPACE.items()}
        comparator, bias = sizes(steps)
        try:
            result = measure(comparator, bias, runs / f"trial_{trial.number:04d}", table, workers, samples)
        except (LayoutError, SpiceError) as error:
            kind = "layout" if isinstance(error, LayoutError) else "simulation"
            reason = str(error).splitlines()[0].replace(f"{runs}/", "")
            failed.append((trial.number, f"{kind}: {reason}"))
            records.append((trial.number, steps, None))
            for name in CONSTRAINTS:
                trial.set_constraint(name, math.inf)
            raise optuna.TrialPruned(reason) from None
        records.append((trial.number, steps, result))
        for name, value in zip(CONSTRAINTS, result.violations):
            trial.set_constraint(name, value)
        return result.input_ff, result.area_um2

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True,
                                             n_startup_trials=STARTUP_TRIALS)
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        search = optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)
        search.enqueue_trial(START)
        search.optimize(objective, n_trials=trials)

    front = pareto(records)
    chosen = choose(front)
    spreads = {}
    for record in (records[0], chosen):
        if record[0] not in spreads:
            spreads[record[0]] = spread(record[1], runs / f"check_{record[0]:04d}", table, workers, samples)
    return Outcome(seed, trials, records, front, chosen, failed, spreads)


# ============================================================================
# Report
# ============================================================================

def _size(device):
    return f"{device['fingers']} x {device['w']:g} / {device['l']:g}"


def _row(cells):
    return "   * - " + "\n     - ".join(str(cell) for cell in cells)


def _table(intro, header, rows, widths=None):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    lines.append(_row(header))
    lines += [_row(row) for row in rows]
    return "\n".join(lines) + "\n"


def report(outcome, command, names):
    number, steps, chosen = outcome.chosen
    comparator, _ = sizes(steps)
    start = next(record for record in outcome.records if record[0] == 0)
    judged = [record for record in outcome.records if record[2] is not None]
    agreeing = [record for record in judged if record[2].hand.holds]
    worst_gain = max(judged, key=lambda record: abs(record[2].hand.gain_error_db))
    worst_pole = max(judged, key=lambda record: abs(record[2].hand.pole_error))
    feasible = [record for record in judged if record[2].feasible]
    hand = chosen.hand

    def summary(record):
        figures = record[2]
        if figures is None:
            return [record[0], "not measured", "", "", "", "", "", ""]
        return [record[0], f"{figures.input_ff:.2f}", f"{figures.area_um2:.1f}", f"{figures.width_um:.2f}",
                f"{figures.sigma_mv:.2f}", f"{min(figures.gain_db.values()):.1f}",
                f"{max(abs(value) for value in figures.offset_mv.values()):.3f}",
                "yes" if figures.feasible else "no"]

    text = [
        f".. Written by ``{command}`` (``make size``). Edit the study, not this page.",
        "",
        "=================",
        "Comparator sizing",
        "=================",
        "",
        "The comparator sizes in ``sizes/comparator.toml`` and ``sizes/bias.toml`` come",
        f"from a seeded Optuna study of {outcome.trials} trials (TPE sampler, seed",
        f"{outcome.seed}). Every trial fills the schematic templates with its sizes, draws",
        "the comparator with the layout generator, and runs ngspice on the schematic",
        "with each finger as its own device, as Magic extracts it. The figures below",
        "are those of the study's own decks and not of sign-off, which runs on the",
        "extracted netlist.",
        "",
        "1 Search",
        "========",
        "",
        "M1 and M2 share one finger size, as do M3 and M4 and as do M5, M7 and the",
        "bias unit, which keeps the tail and the sink at the 40 nA reference. M6 is",
        "four fingers of the M4 finger scaled in width and length by the stage ratio,",
        "so W6/L6 = 2 W4/L4 (the thesis, equation 3.41). The pair and the mirror have",
        "two fingers a device, the tail and the sink one.",
        "",
        _table("The free variables have these ranges.",
               ["Variable", "Range", "Step"],
               [[name, f"{low * unit:g} to {high * unit:g}", f"{unit:g}"]
                for name, (low, high, unit) in SPACE.items()]),
        "The study minimises the gate capacitance of M2 (intrinsic and overlaps, at",
        "the typical corner with ``pd`` at 1.00 V) and the drawn area of the",
        "comparator. A trial is feasible when it meets the constraints below, taken",
        f"from {len(MISMATCH_SEEDS) * MISMATCH_SAMPLES} mismatch samples at tt (seeds "
        f"{', '.join(str(seed) for seed in MISMATCH_SEEDS)}) and from the three corners "
        "without mismatch.",
        "",
        _table("A trial must meet the constraints below. Those on offset and gain are tighter"
               " than the specification, to leave room for the extraction and for the spread"
               " of a short mismatch run, and the width is the comparator's share of the pixel.",
               ["Figure", "Constraint"],
               [["offset sigma", f"at most {SIGMA_MAX_MV:g} mV"],
                ["DC gain", f"at least {GAIN_MIN_DB:g} dB at every corner"],
                ["systematic offset", f"within {SYSTEMATIC_MAX_MV:g} mV at every corner"],
                ["drawn width", f"at most {WIDTH_MAX_UM:g} um"]]),
        f"The chosen point has the least input capacitance on the Pareto set inside",
        f"the comparator's area budget of {AREA_BUDGET_UM2:g} um2.",
        "",
        "2 Pareto set",
        "============",
        "",
        f"Of the {outcome.trials} trials, {len(judged)} were measured and {len(feasible)}"
        " met every constraint."
        + (f" {len(outcome.failed)} could not be measured, and are listed in section 5."
           if outcome.failed else ""),
        "",
        _table("The feasible trials that no other feasible trial beats in both objectives"
               " are these.",
               ["Trial", "C_in (fF)", "Area (um2)", "Width (um)", "Sigma (mV)", "Least gain (dB)",
                "Largest offset (mV)", "Feasible"],
               [summary(record) for record in outcome.pareto]),
        "3 Chosen point",
        "==============",
        "",
        _table(f"Trial {number} gives the sizes below (W and L of one finger, in um).",
               ["Device", "Fingers x W / L", "Start"],
               [[name.upper(), _size(comparator[name]), _size(start_sizes)]
                for name, start_sizes in sizes(start[1])[0].items()]),
        "Every trial is judged on the same mismatch draws, so the study can settle on",
        "sizes that happen to suit them. The offset of the chosen point and of the",
        f"start is therefore also taken over {outcome.spreads[number][2]} samples at seeds"
        f" {CHECK_SEEDS[0]} to {CHECK_SEEDS[-1]}, which no trial used (the check seeds below).",
        "",
        _table("Its figures, and those of the plan's starting sizes (trial 0), are these.",
               ["Figure", "Chosen", "Start"],
               [["C_in (fF)", f"{chosen.input_ff:.2f}", _figure(start, "input_ff", "{:.2f}")],
                ["area (um2)", f"{chosen.area_um2:.1f}", _figure(start, "area_um2", "{:.1f}")],
                ["drawn width (um)", f"{chosen.width_um:.2f}", _figure(start, "width_um", "{:.2f}")],
                ["offset sigma (mV)", f"{chosen.sigma_mv:.2f}", _figure(start, "sigma_mv", "{:.2f}")],
                ["offset mean (mV)", f"{chosen.mean_mv:.2f}", _figure(start, "mean_mv", "{:.2f}")],
                ["offset sigma, check seeds (mV)", f"{outcome.spreads[number][1]:.2f}",
                 f"{outcome.spreads[start[0]][1]:.2f}"],
                ["offset mean, check seeds (mV)", f"{outcome.spreads[number][0]:.2f}",
                 f"{outcome.spreads[start[0]][0]:.2f}"]]
               + [[f"systematic offset, {name} (mV)", f"{chosen.offset_mv[name]:.3f}",
                   _corner(start, "offset_mv", name, "{:.3f}")] for name in names]
               + [[f"DC gain, {name} (dB)", f"{chosen.gain_db[name]:.2f}",
                   _corner(start, "gain_db", name, "{:.2f}")] for name in names]
               + [[f"first pole, {name} (Hz)", f"{chosen.pole_hz[name]:.0f}",
                   _corner(start, "pole_hz", name, "{:.0f}")] for name in names]),
        "4 Hand equations",
        "================",
        "",
        "The gain and the dominant pole are recomputed on every trial from the",
        "operating point of the open-loop bench at tt (the thesis, equations 3.15,",
        "3.18, 3.20, 3.24 and 3.29), with the gate-drain, gate-source and drain",
        "junction capacitances that BSIM4 reports for each device.",
        "",
        _table("At the chosen point the hand figures and the AC simulation compare as below.",
               ["Figure", "Hand", "Simulated", "Error", "Tolerance"],
               [["A_V1 (dB)", f"{20 * math.log10(hand.hand.av1):.2f}", "", "", ""],
                ["A_V2 (dB)", f"{20 * math.log10(abs(hand.hand.av2)):.2f}", "", "", ""],
                ["A_V (dB)", f"{hand.hand.av_db:.2f}", f"{hand.sim_db:.2f}",
                 f"{hand.gain_error_db:+.2f} dB", f"{handcalc.GAIN_TOLERANCE_DB:g} dB"],
                ["C_o1,eq (fF)", f"{hand.hand.co1_eq * 1e15:.2f}", "", "", ""],
                ["first pole (Hz)", f"{hand.hand.pole_hz:.0f}", f"{hand.sim_pole_hz:.0f}",
                 f"{100 * hand.pole_error:+.1f} %", f"{100 * handcalc.POLE_TOLERANCE:g} %"]]),
        f"Over the {len(judged)} measured trials, {len(agreeing)} agree within both"
        f" tolerances. The largest gain error is {worst_gain[2].hand.gain_error_db:+.2f} dB"
        f" (trial {worst_gain[0]}) and the largest pole error"
        f" {100 * worst_pole[2].hand.pole_error:+.1f} % (trial {worst_pole[0]}).",
        "",
    ]
    if outcome.failed:
        text += ["5 Trials not measured", "=====================", "",
                 _table("These trials could not be drawn or simulated, and count as infeasible.",
                        ["Trial", "Reason"], [[number, reason] for number, reason in outcome.failed])]
    return "\n".join(text)


def _figure(record, name, form):
    return form.format(getattr(record[2], name)) if record[2] is not None else "not measured"


def _corner(record, name, corner, form):
    return form.format(getattr(record[2], name)[corner]) if record[2] is not None else "not measured"


# ============================================================================
# Command
# ============================================================================

def command_line(seed, trials, samples):
    words = ["python -m kapode.sizing.study", f"--seed {seed}", f"--trials {trials}"]
    if samples != MISMATCH_SAMPLES:
        words.append(f"--samples {samples}")
    return " ".join(words)


def write(outcome, command, sizes_path, bias_path, report_path, names):
    comparator, bias = sizes(outcome.chosen[1])
    note = [f"Written by the sizing study, trial {outcome.chosen[0]} of {outcome.trials}:",
            f"  {command}",
            "Edit the study, not this table (doc/sizing.rst gives the figures)."]
    Path(sizes_path).write_text(toml_text(comparator, "comparator.toml : octopus comparator device sizes", note))
    Path(bias_path).write_text(toml_text(bias, "bias.toml : bias master device size", note))
    Path(report_path).write_text(report(outcome, command, names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.sizing.study")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--trials", type=int, required=True)
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES,
                        help="mismatch samples for each seed")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--runs", default="build/sizing")
    parser.add_argument("--sizes", default="sizes/comparator.toml")
    parser.add_argument("--bias", default="sizes/bias.toml")
    parser.add_argument("--report", default="doc/sizing.rst")
    args = parser.parse_args(argv)

    try:
        outcome = study(args.seed, args.trials, args.runs, args.workers, args.samples)
    except (SpiceError, ValueError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    command = command_line(args.seed, args.trials, args.samples)
    names = list(outcome.chosen[2].gain_db)
    write(outcome, command, args.sizes, args.bias, args.report, names)
    number, _, chosen = outcome.chosen
    print(f"study: trial {number} chosen, C_in {chosen.input_ff:.2f} fF, area {chosen.area_um2:.1f} um2, "
          f"sigma {chosen.sigma_mv:.2f} mV, least gain {min(chosen.gain_db.values()):.1f} dB")
    if outcome.failed:
        print(f"study: {len(outcome.failed)} trials could not be measured", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
