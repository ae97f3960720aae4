# ----------------------------------------------------------------------------
# ladder.py : convergence ladder of the step control of the edge pattern
# ----------------------------------------------------------------------------
#
# Each part of the edge pattern is run at tt, ss_cold and ff_hot under a
# ladder of step controls (trtol, the tran's step limit, reltol), each run in
# its own folder on one thread. The finest rung is the reference. A rung is
# accepted when, at all three corners and in both parts, the judge passes,
# the reads are the same and in the same order, and every judged gap lies
# within 10 ps or 5% of the reference, whichever is larger. Only the sweep
# point next to the reference's hand-over may change its winner, which swaps
# the two reads of that point. The cheapest accepted rung is the one with the
# fewest core-seconds over its six runs.

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kapode import edge
from kapode.sizing.spice import SpiceError, corners, ngspice, prepare

BENCHES = ("edgepattern", "edgesweep")
CORNERS = ("tt", "ss_cold", "ff_hot")

GAP_PS  = 10        # a judged gap may move this much, or
GAP_PCT = 5         # this share of the reference, whichever is larger

# judged figures that are outcomes of the sweep, not gaps: they follow its
# winners, which the reads compare
OUTCOMES = ("sweep_sibling_ns", "sweep_other_ns")

USAGE  = "usage.txt"     # wall s, core s and GB of a run, in its folder

# start of the tile handshake's section of the report
HANDSHAKE_MARK = ".. Written by python -m kapode.handshake --report"

OPTION = re.compile(r"^\.option\s+klu\s+trtol=(\S+)\s+reltol=(\S+)\s*$", re.MULTILINE)
TRAN   = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$", re.MULTILINE)


class LadderError(RuntimeError):
    """A rung that could not be run or compared."""


@dataclass(frozen=True)
class Rung:
    name: str
    trtol: float
    step: float          # s, the tran's step limit
    reltol: float

    def describe(self):
        return f"trtol {self.trtol:g}, {self.step * 1e9:g} ns limit, reltol {self.reltol:g}"


# the finest rung first: it is the reference
RUNGS = (
    Rung("finest", 1, 0.02e-9, 1e-3),
    Rung("t1",     1, 0.1e-9,  1e-3),
    Rung("t1_s05", 1, 0.05e-9, 1e-3),
    Rung("t1_s2",  1, 0.2e-9,  1e-3),
    Rung("t1_s4",  1, 0.4e-9,  1e-3),
    Rung("t3",     3, 0.1e-9,  1e-3),
    Rung("t3_r3",  3, 0.1e-9,  3e-3),
    Rung("t7",     7, 0.1e-9,  1e-3),
    Rung("t7_r3",  7, 0.1e-9,  3e-3),
)


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    reads: list = field(default_factory=list)     # (point or -1, address) in order
    siblings: dict = field(default_factory=dict)  # point to the line that it requests at its offset
    seconds: float = 0.0                          # wall
    core: float = 0.0                             # user and system
    memory: float = 0.0                           # GB, largest resident set
    error: str = ""
    reused: bool = False                          # an earlier run of the same deck


# ============================================================================
# Decks
# ============================================================================

def controlled(text, rung):
    """The deck with the rung's step control, in its one option line and its one tran line."""
    if len(OPTION.findall(text)) != 1:
        raise LadderError("the deck needs exactly one '.option klu trtol=X reltol=Y' line")
    if len(TRAN.findall(text)) != 1:
        raise LadderError("the deck needs exactly one tran line with a step limit")
    text = OPTION.sub(f".option klu trtol={rung.trtol:g} reltol={rung.reltol:g}", text)
    return TRAN.sub(lambda match: f"{match.group(1)}{rung.step:g}", text)


# ============================================================================
# Runs
# ============================================================================

def measured(deck, folder, program):
    """Run a deck in its own folder: (wall s, core s, largest resident set in GB)."""
    folder, environment = prepare(deck, folder)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen([program, "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - start
    if process.returncode != 0:
        raise LadderError(f"{folder}: ngspice exited with {process.returncode}")
    found = (seconds, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1e6)
    (folder / USAGE).write_text(" ".join(f"{value:.4f}" for value in found) + "\n")
    return found


def reused(deck, folder):
    """(wall s, core s, GB) of an earlier run of the same deck in the folder, or None."""
    folder = Path(folder)
    try:
        if (folder / "run.sp").read_text() != deck:
            return None
        words = (folder / USAGE).read_text().split()
    except OSError:
        return None
    if len(words) != 3:
        raise LadderError(f"{folder / USAGE} does not hold three figures")
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        raise LadderError(f"{folder / USAGE} holds a figure that is not a number") from None


def reads_of(path):
    """(sweep point or -1, address) of every read of an event log, in order, and
    the sibling that each sweep point requests."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LadderError(f"cannot read {path}: {error}") from None
    found, siblings, point = [], {}, -1
    for line in lines[1:]:
        words = line.split()
        if words[1:2] == ["point"]:
            point = int(words[2])
            siblings[point] = int(words[4])
        elif words[1:2] == ["read"]:
            found.append((point, int(words[2])))
    return found, siblings


def one(bench, corner, rung, cells, root, program, netlist="extracted", reuse=False):
    """One run of the ladder; with reuse, an earlier run of the same deck in its folder stands."""
    folder = Path(root) / f"{bench}_{corner['name']}_{rung.name}"
    result = Run()
    try:
        deck = controlled(edge.deck(bench, corner, cells, netlist), rung)
        earlier = reused(deck, folder) if reuse else None
        result.reused = earlier is not None
        result.seconds, result.core, result.memory = earlier or measured(deck, folder, program)
        result.figures = edge.judged(bench, folder)
        result.reads, result.siblings = reads_of(folder / "edgepattern.events")
    except (LadderError, SpiceError, OSError, ValueError) as error:
        result.error = str(error)
    return result


# ============================================================================
# Comparison
# ============================================================================

def gaps(figures):
    """The judged gaps of a run: every figure in ns but the sweep's outcomes."""
    return {name: value for name, value in figures.items()
            if name.endswith("_ns") and name not in OUTCOMES}


def handover_points(reads, siblings):
    """Sweep points next to a change of winner, sibling or waiting line, from
    the first read after each point."""
    won = {}
    for point, address in reads:
        if point >= 0 and point not in won:
            won[point] = address == siblings.get(point)
    points = sorted(won)
    near = set()
    for before, after in zip(points, points[1:]):
        if won[before] != won[after]:
            near |= {before, after}
    return near


def compare(reference, candidate):
    """What keeps a run from matching the reference run; empty when it matches."""
    if reference.error or candidate.error:
        return [f"the run failed: {candidate.error or reference.error}"]
    found = []
    for name, run in (("reference", reference), ("run", candidate)):
        if run.figures.get("pattern_ok") != 1:
            found.append(f"the {name} has pattern_ok {run.figures.get('pattern_ok')}")

    # reads: the same in the same order, but for one point next to the hand-over
    segments = {}
    for kind, run in (("reference", reference), ("run", candidate)):
        for point, address in run.reads:
            segments.setdefault(point, {"reference": [], "run": []})[kind].append(address)
    changed = [point for point, pair in sorted(segments.items()) if pair["reference"] != pair["run"]]
    near = handover_points(reference.reads, reference.siblings)
    for point in changed:
        mine, theirs = segments[point]["run"], segments[point]["reference"]
        swapped = (len(mine) == len(theirs) >= 2 and mine[:2] == theirs[1::-1]
                   and mine[2:] == theirs[2:])
        if not (swapped and point in near and len(changed) == 1):
            where = "before the sweep" if point < 0 else f"at sweep point {point}"
            found.append(f"reads {where} are {mine}, not {theirs}")

    # judged gaps
    expected, seen = gaps(reference.figures), gaps(candidate.figures)
    for name in sorted(set(expected) | set(seen)):
        if name not in expected or name not in seen:
            found.append(f"{name} is judged in only one of the two runs")
            continue
        allowed = max(GAP_PS / 1000, GAP_PCT / 100 * abs(expected[name]))
        if abs(seen[name] - expected[name]) > allowed + 1e-12:
            found.append(f"{name} is {seen[name]:.4f} ns against {expected[name]:.4f} ns, "
                         f"more than {allowed * 1000:.0f} ps apart")
    return found


def verdicts(results, rungs):
    """Per rung, what keeps it from the reference at any corner and part."""
    reference = rungs[0].name
    found = {}
    for rung in rungs[1:]:
        found[rung.name] = [f"{bench} at {corner}: {message}"
                            for (bench, corner, name), run in results.items() if name == rung.name
                            for message in compare(results[(bench, corner, reference)], run)]
    return found


def cheapest(results, rungs):
    """The accepted rung with the fewest core-seconds over its runs, or None."""
    verdict = verdicts(results, rungs)
    passed = [rung for rung in rungs[1:] if not verdict[rung.name]]
    if not passed:
        return None
    return min(passed, key=lambda rung: (sum(run.core for (_, _, name), run in results.items()
                                             if name == rung.name), rung.name))


# ============================================================================
# Report
# ============================================================================

SHOWN = ("reads", "ack_gap_ns", "grant_gap_ns", "latch_gap_ns", "addr_setup_ns",
         "sweep_sibling_ns", "sweep_other_ns")


def table(results, rungs, benches, names):
    """An RST list-table of every run, rung by rung."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Rung", "     - Part", "     - Corner", "     - Wall s", "     - Core s", "     - GB"]
    lines += [f"     - ``{name}``" for name in SHOWN]
    lines.append("     - Matches the finest")
    verdict = verdicts(results, rungs)
    for rung in rungs:
        for bench in benches:
            for corner in names:
                run = results[(bench, corner, rung.name)]
                if rung is rungs[0]:
                    matches = "reference"
                else:
                    matches = "no" if compare(results[(bench, corner, rungs[0].name)], run) else "yes"
                cells = [rung.name, bench, corner, f"{run.seconds:.0f}", f"{run.core:.0f}",
                         f"{run.memory:.2f}"]
                for name in SHOWN:
                    value = run.figures.get(name)
                    cells.append("-" if value is None else f"{value:g}" if name == "reads" else f"{value:.4f}")
                cells.append(matches)
                lines.append(f"   * - {cells[0]}")
                lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")
    for rung in rungs[1:]:
        if verdict[rung.name]:
            lines.append(f"- ``{rung.name}`` ({rung.describe()}): " + "; ".join(verdict[rung.name][:4]))
        else:
            lines.append(f"- ``{rung.name}`` ({rung.describe()}): matches at every corner in both parts")
    return "\n".join(lines) + "\n"


def report(results, rungs, benches, names, run, workers):
    best = cheapest(results, rungs)
    chosen = (f"The cheapest rung that matches it at every corner in both parts is ``{best.name}`` "
              f"({best.describe()})." if best else "No rung but the finest matches it.")
    kept = sum(run.reused for run in results.values())
    if kept:
        chosen += (f" {kept} of the {len(results)} runs were kept from an earlier invocation of "
                   f"the same decks, with the usage measured then.")
    return "\n".join([
        ".. Written by make ladder (kapode/ladder.py) from its runs; do not edit.", "",
        f"Ladder run of {run}: each part of the edge pattern on the extracted edge at each corner "
        f"and rung, {workers} runs at a time on one thread each. Wall and core seconds and the "
        f"largest resident set are those of each ngspice run. The finest rung, ``{rungs[0].name}`` "
        f"({rungs[0].describe()}), is the reference. {chosen}", "",
        table(results, rungs, benches, names)])


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="convergence ladder of the edge pattern's step control")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="extracted")
    parser.add_argument("--schematics", default="build/schematics")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/ladder")
    parser.add_argument("--limits", default="signoff/octopus.limits.toml")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--rungs", nargs="+", help="rungs to run after the finest, all by default")
    parser.add_argument("--report", help="RST file for the table")
    parser.add_argument("--reuse", action="store_true",
                        help="keep each earlier run whose folder holds the same deck and its usage")
    parser.add_argument("--run", default="an unnamed commit", help="what the report names the run by")
    args = parser.parse_args(argv)

    known = {rung.name: rung for rung in RUNGS}
    unknown = sorted(set(args.rungs or []) - set(known))
    if unknown:
        parser.error(f"no rung named {', '.join(unknown)}")
    rungs = [RUNGS[0]] + [rung for rung in RUNGS[1:] if not args.rungs or rung.name in args.rungs]

    named = corners(args.limits)
    folder = args.schematics if args.netlist == "schematic" else args.extracted
    try:
        cells = edge.cells_text(folder, args.netlist)
        program = ngspice()
    except SpiceError as error:
        print(f"kapode.ladder: {error}", file=sys.stderr)
        return 1

    # the slowest runs first, so that the pool ends together
    jobs = [(bench, name, rung) for rung in rungs for name in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {(bench, name, rung.name): pool.submit(one, bench, named[name], rung, cells,
                                                         args.runs, program, args.netlist, args.reuse)
                   for bench, name, rung in jobs}
    results = {key: future.result() for key, future in futures.items()}

    text = report(results, rungs, BENCHES, CORNERS, args.run, args.workers)
    print(text)
    if args.report:
        # the tile handshake's own section, which python -m kapode.handshake
        # writes, is kept below the edge pattern's
        path = Path(args.report)
        kept = path.read_text() if path.is_file() else ""
        marker = kept.find(HANDSHAKE_MARK)
        path.write_text(text + ("\n" + kept[marker:] if marker >= 0 else ""))
    failed = [f"{bench} at {name}, rung {rung}: {run.error}"
              for (bench, name, rung), run in results.items() if run.error]
    for message in failed:
        print(f"kapode.ladder: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
