# ----------------------------------------------------------------------------
# rest.py : pixel event node rests at 'no event'
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from kapode.schematic import fill, load_sizes
from kapode.sizing import decks as sizing_decks
from kapode.sizing.spice import SpiceError, expand_fingers, header, require, run_all

ROOT = sizing_decks.ROOT

COMPARATOR_SIZES = ROOT / "sizes" / "comparator.toml"
BIAS_SIZES       = ROOT / "sizes" / "bias.toml"

# ============================================================================
# Conditions and limit
# ============================================================================

PROCESSES   = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURE = 85          # C
VDD         = 1.62        # V
VBOT        = 1.00        # V
IBIAS       = sizing_decks.IBIAS
INSTANCE    = "xpix"
STARTS      = {"high": VDD, "low": 0.0}

# event node at or below this is 'no event'
REST_LIMIT = 0.162        # V, 10 % of vdd

# The operating-point fallbacks of ngspice do not keep the nodeset (with the
# planted sizes at fs, gmin stepping lost a held event), so a run that needed
# one fails instead of being judged.
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


def corner(process):
    return {"name": f"{process}_hot", "process": process, "vdd": VDD, "temp": TEMPERATURE}


# ============================================================================
# Decks
# ============================================================================

def cells(pixel, comparator, bias):
    """Bias master, comparator and pixel filled from their sizes, one instance a finger."""
    return (sizing_decks.cells(comparator, bias)
            + expand_fingers(fill(sizing_decks.PIXEL.read_text(), pixel)))


def bench(point, netlist):
    """Idle pixel with pd pinned at vdd, as lines after the title."""
    return [
        header(point, passives=True),
        netlist,
        "* supplies and bias",
        "Vdd  vdd 0 {vdd}",
        "Vref ref 0 {vdd}",
        f"Iref ref vbn {IBIAS}",
        "xbias 0 vbn octopus_bias",
        "",
        "* idle inputs and handshake",
        "Vwin  win       0 {vdd}",
        "Vgrst grst      0 0",
        "Vpd   pd        0 {vdd}",
        f"Vbot  vbot      0 {VBOT}",
        "Vack  ack_row   0 0",
        "Vrstr rst_row   0 0",
        "Vrstc rst_col   0 0",
        "Vreqr req_row_n 0 {vdd}",
        "Vreqc req_col_n 0 {vdd}",
        f"{INSTANCE} vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col"
        " octopus_pixel",
        "",
        # The default gmin of 1e-12 S puts about 1.6 pA across each junction,
        # more than the sub-picoampere leakages that settle the event node.
        # The iteration limit is raised so that the plain Newton solve converges
        # on this nearly floating node without a fallback.
        ".option gmin=1e-15 itl1=1000",
    ]


def rest_deck(point, start, netlist):
    lines = [
        f"* pixel event node at rest, {point['process']}, {point['temp']} C, starting {start}",
        *bench(point, netlist),
        f".nodeset v({INSTANCE}.event)={STARTS[start]}",
        "",
        ".control",
        "op",
        f"let event_v = v({INSTANCE}.event)",
        'echo "event_v = $&event_v"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PORTS = {
    "octopus_pixel": "vdd vss vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col",
    "octopus_bias":  "vss vbn",
}


def subckt_ports(text, name):
    """Ports of a subcircuit of a netlist, or None where it is not defined."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    return None


def extracted_cell(path, cell):
    """One cell as sign-off extracted it, with its ports in the schematic's order."""
    path = Path(path)
    ports = PORTS[cell]
    if not path.is_file():
        raise SpiceError(f"no extracted netlist at {path}, which 'signoff extract"
                         f" signoff/octopus.toml {cell}' writes from the layout")
    text = path.read_text()
    found = subckt_ports(text, cell)
    if found is None:
        raise SpiceError(f"{path} holds no subcircuit {cell}")
    if found != ports.split():
        raise SpiceError(f"{path}: ports of {cell} are '{' '.join(found)}', not '{ports}'")
    return text


def extracted(folder):
    """The pixel and the bias master as sign-off extracted them, in the schematic's port order."""
    return "\n".join(extracted_cell(Path(folder) / f"{cell}.spice", cell) for cell in PORTS)


def decks(netlist):
    """One operating point for every process and starting state, by run name."""
    return {f"{process}_{start}": rest_deck(corner(process), start, netlist)
            for process in PROCESSES for start in STARTS}


def point_decks(points, netlist):
    """The same operating points at named corners, by point and starting state."""
    return {f"{name}_{start}": rest_deck(point, start, netlist)
            for name, point in points.items() for start in STARTS}


# ============================================================================
# Judging
# ============================================================================

def rests(event_v):
    """True when the event node sits at 'no event'."""
    return event_v <= REST_LIMIT


def worst(results):
    """Name and voltage of the run whose event node sits highest."""
    if not results:
        raise ValueError("no runs to judge")
    name = max(results, key=results.get)
    return name, results[name]


def direct(folder):
    """Refuse a run whose operating point came from a fallback."""
    for line in (Path(folder) / "run.log").read_text().splitlines():
        if FALLBACK.search(line):
            raise SpiceError(f"{folder}: operating point by fallback, start lost: {line.strip()}")


def check(sizes_path, runs, workers=1, program=None, folder=None):
    """Event node voltage of every run, by run name.

    With a folder, the extracted netlists in it stand in for the schematic.
    """
    if folder:
        netlist = extracted(folder)
    else:
        netlist = cells(load_sizes(sizes_path), load_sizes(COMPARATOR_SIZES),
                        load_sizes(BIAS_SIZES))
    named = decks(netlist)
    outcome = run_all(named, runs, workers, program)
    return {name: event_voltage(outcome[name], Path(runs) / name, name) for name in named}


def event_voltage(found, folder, where):
    """Event node voltage of one run, refused where the start was lost."""
    direct(folder)
    return require(found, ["event_v"], where)[0]


def report(results):
    lines = [f"{'process':8s} {'start':6s} {'event_v (V)':>12s}  verdict"]
    for name, value in results.items():
        process, start = name.split("_")
        verdict = "no event" if rests(value) else "EVENT"
        lines.append(f"{process:8s} {start:6s} {value:12.4e}  {verdict}")
    name, value = worst(results)
    lines.append(f"worst {name} at {value:.4e} V, limit {REST_LIMIT} V")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.checks.rest")
    parser.add_argument("--sizes", default="sizes/pixel.toml")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run on the extracted netlists in FOLDER instead of the schematic")
    parser.add_argument("--runs", default="build/rest")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        results = check(args.sizes, Path(args.runs), args.workers, folder=args.extracted)
    except (SpiceError, KeyError, ValueError, OSError) as error:
        print(f"rest: {error}", file=sys.stderr)
        return 1
    print(report(results))
    if not all(rests(value) for value in results.values()):
        print("rest: the event node holds a stored event", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
