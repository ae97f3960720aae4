# ----------------------------------------------------------------------------
# cases.py : pixel grst, clear, read and window cases
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from kapode.checks.rest import REST_LIMIT, cells, extracted
from kapode.schematic import load_sizes
from kapode.sizing.spice import SpiceError, corners, header, require, run_all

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
WINDOW_FIGURES = ["masked_event_v", "win_late_ns", "set_after_win_ns"]
LATE_WINDOW_NS = 2.0      # win may rise at most this far into the spike


CASES = ("grst", "clear", "read", "window")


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
    masked, late, after = require(found, WINDOW_FIGURES, "window")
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

def deck(path, corner, netlist, passives=True):
    """A testbench with the models and cells that sign-off would supply."""
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], lines[1:]
    return "\n".join([title, header(corner, passives=passives), netlist, *body]) + "\n"


def main(argv=None):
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
    except SpiceError as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    table = corners(LIMITS)
    decks = {}
    for name, corner in table.items():
        for case in CASES:
            decks[f"{case}_{name}"] = deck(ROOT / "benches" / f"{case}.sp", corner, netlist)

    try:
        found = run_all(decks, args.runs, workers=args.workers)
    except SpiceError as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1

    failed = 0
    print(f"{'case':<8} {'corner':<10} result")
    for name, corner in table.items():
        judges = {"grst":   lambda figures: judge_grst(figures),
                  "clear":  lambda figures: judge_clear(figures, corner["vdd"]),
                  "read":   lambda figures: judge_read(figures),
                  "window": lambda figures: judge_window(figures)}
        for case, judge in judges.items():
            try:
                verdict = "met, " + judge(found[f"{case}_{name}"])
            except (CaseFailure, SpiceError) as error:
                verdict = f"MISSED, {error}"
                failed += 1
            print(f"{case:<8} {name:<10} {verdict}")
    if failed:
        print(f"cases: {failed} of {len(decks)} missed", file=sys.stderr)
        return 1
    print(f"cases: all {len(decks)} met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
