# ----------------------------------------------------------------------------
# edge.py : AER edge benches at the corners and crossings
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kapode.character import crossing_corners
from kapode.checks.cases import deck as bench_deck
from kapode.sizing.spice import SpiceError, corners, figures, run

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = ("aer_arbiter2", "aer_sender", "aer_control", "aer_tree16", "aer_encoder16", "aer_edge16")
BENCHES = ("reqack", "edgepattern", "edgesweep")
POST    = {"edgepattern": ("benches/edgepattern.py", "--part", "pattern"),
           "edgesweep":   ("benches/edgepattern.py", "--part", "sweep")}

# figures of the table, by bench
SHOWN = {
    "reqack":      ("delay_ns", "stage_line_ns", "stage_sender_ns", "stage_up_ns", "stage_root_ns",
                    "stage_down_ns", "stage_ack_ns"),
    "edgepattern": ("pattern_ok", "ack_gap_ns", "grant_gap_ns", "latch_gap_ns", "reads",
                    "addr_setup_ns"),
    "edgesweep":   ("pattern_ok", "ack_gap_ns", "grant_gap_ns", "latch_gap_ns", "reads",
                    "addr_setup_ns", "sweep_sibling_ns", "sweep_other_ns"),
}


PROBE = re.compile(r"xdut\.([A-Za-z0-9_.]+)")

# the time-out of each wait of the pattern decks: the longest span at the
# points run, times the margin, rounded up to a step
MARGIN  = 1.5
STEP_NS = 10
WAITS = {
    "edgepattern": ("reset_meet", "chain_1", "chain_2", "chain_3", "chain_4", "idle"),
    "edgesweep":   ("calibrate", "point", "withdrawn"),
}


def cells_text(folder, netlist="schematic"):
    """The edge's cells: the schematics, or the one flat extracted edge."""
    texts = []
    for cell in CELLS if netlist == "schematic" else ("aer_edge16",):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            maker = "make schematics" if netlist == "schematic" else "signoff extract"
            raise SpiceError(f"no {netlist} netlist {path}, which {maker} writes")
        texts.append(path.read_text())
    return "\n".join(texts)


def flat_probes(text):
    """Probes of inner nets as the flat extracted edge names them, xdut.a_b."""
    return PROBE.sub(lambda match: "xdut." + match.group(1).replace(".", "_"), text)


def deck(bench, corner, cells, netlist="schematic"):
    """The bench deck with the corner's models and the edge's cells.

    The edge has no kit passives, so only the FET models are read.
    """
    text = bench_deck(ROOT / "benches" / f"{bench}.sp", corner, cells, passives=False)
    if netlist == "extracted":
        text = flat_probes(text)
    return text.replace("$ROOT", str(ROOT))


def judged(bench, folder):
    """The figures of one run, with those of its post script."""
    found = figures((Path(folder) / "run.log").read_text())
    if bench in POST:
        script, *options = POST[bench]
        done = subprocess.run([sys.executable, str(ROOT / script), *options, str(folder)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise SpiceError(f"{folder}: {script} failed: {done.stderr.strip()}")
        found |= figures(done.stdout)
    return found


def one(bench, name, corner, cells, root, netlist="schematic"):
    """One run, with no wall-time limit: each deck bounds its own waits in simulated time."""
    folder = Path(root) / f"{bench}_{name}"
    run(deck(bench, corner, cells, netlist), folder, stall=None)
    return judged(bench, folder)


def spans(bench, text):
    """The span (ns) of each wait of a pattern deck's event log that its time-out bounds.

    Part 1: reset_meet and chain_2 to chain_4 from their case line to their
    done line, chain_1 from the done line of reset_meet (where its time-out
    is set), and idle from the done line of chain_4 to the end. Part 2:
    calibrate from the case line of the sweep to the start of its first
    point, point the longest point from its start (0.1 ns before line 6 is
    requested) to the start of the next or to the sweep's done line, and
    withdrawn from its case line to its done line.
    """
    marks, requests = {}, []
    for number, line in enumerate(text.splitlines()[1:], 2):
        words = line.split()
        try:
            moment = float(words[0]) / 1000
        except (IndexError, ValueError):
            raise SpiceError(f"event log line {number} has no time: {line!r}") from None
        if words[1:2] in (["case"], ["done"]):
            marks[(words[1], words[2])] = moment
        elif words[1:2] == ["end"]:
            marks[("end", "")] = moment
        elif words[1:] == ["ev", "6", "1"]:
            requests.append(moment)

    def mark(kind, case):
        if (kind, case) not in marks:
            raise SpiceError(f"the {bench} event log has no {kind} line of {case or 'the run'}")
        return marks[(kind, case)]

    if bench == "edgepattern":
        found = {"reset_meet": mark("done", "reset_meet") - mark("case", "reset_meet"),
                 "chain_1": mark("done", "chain_1") - mark("done", "reset_meet")}
        for case in ("chain_2", "chain_3", "chain_4"):
            found[case] = mark("done", case) - mark("case", case)
        found["idle"] = mark("end", "") - mark("done", "chain_4")
        return found
    if bench == "edgesweep":
        if len(requests) != 9:
            raise SpiceError(f"the edgesweep event log requests line 6 {len(requests)} times, not 9")
        starts = [moment - 0.1 for moment in requests[1:]] + [mark("done", "sweep")]
        return {"calibrate": starts[0] - mark("case", "sweep"),
                "point": max(after - before for before, after in zip(starts, starts[1:])),
                "withdrawn": mark("done", "withdrawn") - mark("case", "withdrawn")}
    raise SpiceError(f"bench {bench} has no waits")


def timeouts(found):
    """The time-out (ns) of each wait: its longest span over the points, with margin.

    found maps a point to the spans of one run there.
    """
    if not found:
        raise SpiceError("no run gave its spans")
    names = set.union(*(set(spans) for spans in found.values()))
    limits = {}
    for name in sorted(names):
        missing = [point for point, spans in found.items() if name not in spans]
        if missing:
            raise SpiceError(f"no span of {name} at {', '.join(missing)}")
        longest = max(spans[name] for spans in found.values())
        limits[name] = STEP_NS * math.ceil(MARGIN * longest / STEP_NS - 1e-9)
    return limits


def table(results):
    lines = []
    for bench in results:
        names = SHOWN[bench]
        lines.append(f"{bench:<12} {'point':<12} " + " ".join(f"{name:>16}" for name in names))
        for point, found in results[bench].items():
            values = [found.get(name) for name in names]
            cells = [f"{value:>16.4g}" if value is not None else f"{'-':>16}" for value in values]
            lines.append(f"{'':<12} {point:<12} " + " ".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="AER edge benches at the corners and crossings")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--schematics", default="build/schematics")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/edge")
    parser.add_argument("--limits", default="signoff/octopus.limits.toml")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--points", nargs="+", help="corners and crossings to run, all by default")
    args = parser.parse_args(argv)

    named = corners(args.limits)
    points = {**named, **crossing_corners(named)}
    if args.points:
        unknown = sorted(set(args.points) - set(points))
        if unknown:
            parser.error(f"no corner or crossing named {', '.join(unknown)}")
        points = {name: points[name] for name in args.points}
    folder = args.schematics if args.netlist == "schematic" else args.extracted
    cells = cells_text(folder, args.netlist)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {(bench, name): pool.submit(one, bench, name, corner, cells, args.runs,
                                              args.netlist)
                   for bench in args.benches for name, corner in points.items()}
    results = {bench: {} for bench in args.benches}
    failed = []
    for (bench, name), future in futures.items():
        try:
            results[bench][name] = future.result()
        except SpiceError as error:
            failed.append(f"{bench} at {name}: {error}")
            results[bench][name] = {}
    print(table(results))

    # spans of the pattern decks' waits, and the time-outs that they give
    for bench in (name for name in args.benches if name in WAITS):
        found = {}
        for name in points:
            path = Path(args.runs) / f"{bench}_{name}" / "edgepattern.events"
            try:
                found[name] = spans(bench, path.read_text())
            except (OSError, SpiceError) as error:
                failed.append(f"{bench} at {name}: no spans: {error}")
        if len(found) < len(points):
            continue
        print(f"\n{bench} spans (ns) " + " ".join(f"{wait:>11}" for wait in WAITS[bench]))
        for name, values in found.items():
            print(f"{name:<18} " + " ".join(f"{values[wait]:>11.1f}" for wait in WAITS[bench]))
        limits = timeouts(found)
        print(f"{'time-out':<18} " + " ".join(f"{limits[wait]:>11}" for wait in WAITS[bench]))
    for message in failed:
        print(f"kapode.edge: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
