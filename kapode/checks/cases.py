# ----------------------------------------------------------------------------
# cases.py : pixel grst, clear, read and window cases
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kapode.checks.rest import REST_LIMIT, cells, extracted
from kapode.schematic import load_sizes
from kapode.sizing.spice import NUMBER, SpiceError, corners, header, require, run_timed

ROOT = Path(__file__).resolve().parents[2]

COMPARATOR_SIZES = ROOT / "sizes" / "comparator.toml"
BIAS_SIZES       = ROOT / "sizes" / "bias.toml"
LIMITS           = ROOT / "signoff" / "octopus.limits.toml"

# ============================================================================
# Limits
# ============================================================================

GRST_DROP_MV = 10.0       # pd below vdd while grst is high
RELEASED     = 0.9        # line released above this share of vdd

READ_STEPS = ["t_event_ns", "t_row_ns", "t_ack_ns", "t_col_ns", "t_rst_ns", "t_clear_ns"]
RELEASES   = ["t_row_release_ns", "t_col_release_ns"]
CLEAR_FIGURES = ["clear_lead_ns", "event_after_v", "row_after_v", "reads"]
WINDOW_FIGURES = ["masked_spike_us", "masked_event_v", "win_late_ns", "set_after_win_ns"]
LATE_WINDOW_NS = 2.0      # win may rise at most this far into the spike
MASKED_FROM_US = 1.1      # start of the event measure of window.sp


CASES   = ("grst", "clear", "read", "window")
WAITING = ("clear", "read", "window")     # benches that stop on their edges


class CaseFailure(RuntimeError):
    """A pixel case that ran and missed its requirement."""


# ============================================================================
# Judging
# ============================================================================

def judge_grst(found):
    (drop,) = require(found, ["pd_drop_mv"], "grst")
    if drop > GRST_DROP_MV:
        raise CaseFailure(f"pd falls {drop:.3f} mV below vdd under grst (at most {GRST_DROP_MV})")
    return f"pd {drop:.3f} mV below vdd"


def judge_clear(found, vdd):
    lead, event_after, row_after, reads = require(found, CLEAR_FIGURES, "clear")
    if reads != 1:
        raise CaseFailure(f"the row line fell {reads:g} times, so the event was read {reads:g} times")
    if lead <= 0:
        raise CaseFailure(f"the clear came {-lead:.2f} ns after the spike ended")
    if event_after > REST_LIMIT:
        raise CaseFailure(f"the event node rose to {event_after:.3f} V after the clear")
    if row_after < RELEASED * vdd:
        raise CaseFailure(f"the row line fell to {row_after:.3f} V after the clear")
    return f"read once, cleared {lead:.1f} ns before the spike ended"


def judge_read(found):
    times = require(found, READ_STEPS + RELEASES + ["reads"], "read")
    steps, releases, reads = times[:len(READ_STEPS)], times[len(READ_STEPS):-1], times[-1]
    if reads != 1:
        raise CaseFailure(f"the row line fell {reads:g} times in one read")
    for (before, earlier), (after, later) in zip(zip(READ_STEPS, steps),
                                                 zip(READ_STEPS[1:], steps[1:])):
        if not later > earlier:
            raise CaseFailure(f"{after} ({later:.3f}) does not follow {before} ({earlier:.3f})")
    for name, value in zip(RELEASES, releases):
        if not value > steps[-1]:
            raise CaseFailure(f"{name} ({value:.3f}) comes before the clear ({steps[-1]:.3f})")
    return f"lines released {max(releases):.2f} ns after the spike"


def judge_window(found):
    spike, masked, late, after = require(found, WINDOW_FIGURES, "window")
    if spike <= MASKED_FROM_US:
        raise CaseFailure(f"the pixel with win low spiked at {spike:.3f} us, before its event node"
                          f" is watched from {MASKED_FROM_US} us")
    if masked > REST_LIMIT:
        raise CaseFailure(f"a spike with win low raised the event node to {masked:.3f} V")
    if not 0 < late <= LATE_WINDOW_NS:
        raise CaseFailure(f"win rose {late:.2f} ns into the spike, not within {LATE_WINDOW_NS} ns")
    if after <= 0:
        raise CaseFailure(f"the event was stored {-after:.2f} ns before win rose")
    return f"none stored with win low, stored {after:.2f} ns after a late win"


# ============================================================================
# Runs
# ============================================================================

# a measure that finds no edge, as ngspice prints it
FAILED_MEASURE = re.compile(r"^\s*meas\s+tran\s+(\w+)\s.*\bfailed!?\s*$", re.IGNORECASE)
END = re.compile(r"^\s*end_us\s*=\s*(\S+)\s*$", re.MULTILINE)


def deck(path, corner, netlist, passives=True):
    """A testbench with the models and cells that sign-off would supply."""
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], lines[1:]
    return "\n".join([title, header(corner, passives=passives), netlist, *body]) + "\n"


def case_decks(points, netlist):
    """Every case at every point, by run name."""
    return {f"{case}_{name}": deck(ROOT / "benches" / f"{case}.sp", corner, netlist)
            for name, corner in points.items() for case in CASES}


def missing_events(log):
    """Names of the measures that found no edge, in the order of the log."""
    names = []
    for line in log.splitlines():
        match = FAILED_MEASURE.match(line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    return names


def case_figures(outcome, folder):
    """The figures of one case run, or the reason that it has none."""
    if outcome is None:
        raise CaseFailure("no run of this case")
    if not outcome.error:
        return outcome.figures
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CaseFailure(f"no run output, {outcome.error.splitlines()[0]}")
    text = log.read_text()
    missing = missing_events(text)
    if not missing:
        raise SpiceError(outcome.error.splitlines()[0])
    end = END.search(text)
    ended = f"the run ended at {end.group(1)} us" if end and NUMBER.match(end.group(1)) \
        else "the run ended"
    raise CaseFailure(f"{ended} without {', '.join(missing)}")


def judge(case, found, corner):
    if case == "grst":
        return judge_grst(found)
    if case == "clear":
        return judge_clear(found, corner["vdd"])
    if case == "read":
        return judge_read(found)
    if case == "window":
        return judge_window(found)
    raise ValueError(f"no case {case!r}")


@dataclass
class Verdict:
    case: str
    point: str
    met: bool
    words: str
    figures: dict


def verdicts(points, outcome, root):
    """The verdict of every case at every point, each run judged on its own."""
    rows = []
    for name, corner in points.items():
        for case in CASES:
            run_name = f"{case}_{name}"
            found = {}
            try:
                found = case_figures(outcome.get(run_name), Path(root) / run_name)
                rows.append(Verdict(case, name, True, judge(case, found, corner), found))
            except (CaseFailure, SpiceError) as error:
                rows.append(Verdict(case, name, False, str(error).splitlines()[0], found))
    return rows


def main(argv=None, program=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.checks.cases")
    parser.add_argument("--sizes", default=str(ROOT / "sizes" / "pixel.toml"))
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run on the extracted netlists in FOLDER instead of the schematic")
    parser.add_argument("--runs", default="build/cases")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        netlist = extracted(args.extracted) if args.extracted else \
            cells(load_sizes(args.sizes), load_sizes(COMPARATOR_SIZES), load_sizes(BIAS_SIZES))
        points = corners(LIMITS)
        outcome = run_timed(case_decks(points, netlist), args.runs, args.workers, program)
    except SpiceError as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1

    rows = verdicts(points, outcome, args.runs)
    print(f"{'case':<8} {'corner':<10} result")
    for row in rows:
        print(f"{row.case:<8} {row.point:<10} {'met' if row.met else 'MISSED'}, {row.words}")
    missed = [f"{row.case} {row.point}" for row in rows if not row.met]
    if missed:
        print(f"cases: {len(missed)} of {len(rows)} missed: {', '.join(missed)}", file=sys.stderr)
        return 1
    print(f"cases: all {len(rows)} met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
