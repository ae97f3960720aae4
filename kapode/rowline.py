# ----------------------------------------------------------------------------
# rowline.py : row line ladders from the extracted pixel
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

from kapode import floorplan, tech
from kapode.checks.rest import extracted_cell
from kapode.sizing.cint import subcircuit
from kapode.sizing.spice import SpiceError, corners, header, require, run

CELL   = "octopus_pixel"
PIXELS = 16

# pixel at rest
VBOT = 1.00    # V

# vbn is held at the level that the extracted bias master gives at 40 nA in tt,
# so the bias netlist is not needed. It only biases the comparator.
VBN = 0.47     # V

# Each line ramps out at its own start, its charge is taken until the end of
# the hold, and it ramps back to rest before the next line starts.
START_SECONDS = 1e-9
RAMP_SECONDS  = 1e-9
HOLD_SECONDS  = 3e-9
SLOT_SECONDS  = 6e-9
STEP_SECONDS  = 10e-12

# sky130A kit: toxe = 4.148e-9 m of the 1.8 V oxide gives Cox, and the overlap
# on either side of the gate is cgso = cgdo of the model (2.449e-10 F/m for
# nfet_01v8)
GATE_FF_UM2    = 8.3
OVERLAP_FF_UM  = {"sky130_fd_pr__nfet_01v8": 0.2449}
HAND_TOLERANCE = 0.25


@dataclass
class Line:
    name: str
    port: str
    rest: float        # level at rest, as a fraction of vdd
    asserted: float
    gates_only: bool   # the pixel holds only gates on the line


LINES = {
    "req": Line("row_req_line", "req_row_n", 1.0, 0.0, False),
    "ack": Line("row_ack_line", "ack_row",   0.0, 1.0, True),
    "rst": Line("row_rst_line", "rst_row",   0.0, 1.0, True),
}


@dataclass
class Load:
    ohms: float
    farads: float
    wiring_farads: float
    hand_farads: float


def pitch_ohms():
    """Resistance of the met2 row track across one pixel."""
    return tech.MET2_SHEET_RESISTANCE * floorplan.PITCH_X / floorplan.LINE_WIDTH


# ============================================================================
# Extracted netlist
# ============================================================================

def wiring(couplings, net):
    """Sum of the parasitic capacitors (F) between a net and the other nets."""
    found = [value for first, second, value in couplings
             if net in (first, second) and first != second]
    if not found:
        raise SpiceError(f"no parasitic capacitor on {net}")
    return sum(found)


def gates(devices, net):
    """Gate area and overlap (F) of the transistors with their gate on a net."""
    total = 0.0
    for device in devices:
        if "fet" not in device.model or device.nets[1:2] != [net]:
            continue
        if device.model not in OVERLAP_FF_UM:
            raise SpiceError(f"gate {device.name} on {net} is a {device.model},"
                             " which has no overlap capacitance for the hand estimate")
        for key in ("m", "mult", "nf"):
            if device.values.get(key, 1) != 1:
                raise SpiceError(f"gate {device.name} on {net} has {key} = {device.values[key]:g},"
                                 " which the hand estimate does not count")
        width, length = device.values.get("w", 0), device.values.get("l", 0)
        if width <= 0 or length <= 0:
            raise SpiceError(f"gate {device.name} on {net} has no positive w and l")
        total += GATE_FF_UM2 * width * length + 2 * OVERLAP_FF_UM[device.model] * width
    return total * 1e-15


# ============================================================================
# Deck
# ============================================================================

def start(index):
    return START_SECONDS + index * SLOT_SECONDS


def source(key):
    return f"V{key}"


def waveform(line, index, vdd):
    rest, asserted = line.rest * vdd, line.asserted * vdd
    begin = start(index)
    points = [(0, rest), (begin, rest), (begin + RAMP_SECONDS, asserted),
              (begin + HOLD_SECONDS, asserted), (begin + HOLD_SECONDS + RAMP_SECONDS, rest)]
    return "pwl(" + " ".join(f"{seconds:g} {volts:g}" for seconds, volts in points) + ")"


def deck(corner, netlist):
    """The pixel at rest, each row line ramped in its own slot from an ideal source."""
    vdd = corner["vdd"]
    drives = [f"{source(key)} {line.port} 0 dc {line.rest * vdd:g} {waveform(line, index, vdd)}"
              for index, (key, line) in enumerate(LINES.items())]
    measures = []
    for index, key in enumerate(LINES):
        begin = start(index)
        measures += [f"meas tran {key}_q integ i({source(key).lower()})"
                     f" from={begin:g} to={begin + HOLD_SECONDS:g}",
                     f'echo "{key}_q = $&{key}_q"']
    lines = [
        f"* row line loads of the extracted pixel at {corner['name']}",
        header(corner, passives=True),
        netlist,
        "* supplies and bias",
        "Vdd vdd 0 {vdd}",
        f"Vbn vbn 0 {VBN}",
        f"Vbot vbot 0 {VBOT}",
        "",
        "* grst holds pd at vdd and the event cleared",
        "Vgrst grst      0 {vdd}",
        "Vwin  win       0 0",
        "Vreqc req_col_n 0 {vdd}",
        "Vrstc rst_col   0 0",
        "",
        "* row lines",
        *drives,
        "xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col " + CELL,
        "",
        ".control",
        f"tran {STEP_SECONDS:g} {start(len(LINES)):g} 0 {STEP_SECONDS:g}",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance(charge, line, vdd):
    """Load (F) from the charge that the source of a line carried over its swing.

    The current of an ngspice source is positive into its positive node, so
    a source that charges its line carries a negative current.
    """
    farads = -charge / ((line.asserted - line.rest) * vdd)
    if not math.isfinite(farads) or farads <= 0:
        raise SpiceError(f"{line.port} drew a load of {farads:g} F, which is not positive")
    return farads


def measure(corner, path, runs, program=None):
    """Per-pitch load of every row line, by key."""
    netlist = extracted_cell(path, CELL)
    _, devices, couplings = subcircuit(path, CELL)
    found = run(deck(corner, netlist), Path(runs) / corner["name"], program)
    charges = require(found, [f"{key}_q" for key in LINES], "row line run")
    loads = {}
    for (key, line), charge in zip(LINES.items(), charges):
        wired = wiring(couplings, line.port)
        loads[key] = Load(pitch_ohms(), capacitance(charge, line, corner["vdd"]),
                          wired, wired + gates(devices, line.port))
    return loads


# ============================================================================
# Hand estimate
# ============================================================================

def compare(loads):
    """Each simulated load against the hand estimate, raising on the first miss.

    The request line carries the drain junction of the pull-down, which the
    hand estimate leaves out, so its load is only required to exceed its wiring.
    """
    for key, line in LINES.items():
        load = loads[key]
        femto, hand, wired = load.farads * 1e15, load.hand_farads * 1e15, load.wiring_farads * 1e15
        if line.gates_only:
            low, high = (1 - HAND_TOLERANCE) * hand, (1 + HAND_TOLERANCE) * hand
            if not low <= femto <= high:
                raise ValueError(f"{line.name} load {femto:.3f} fF per pitch lies outside"
                                 f" {HAND_TOLERANCE:.0%} of the hand estimate {hand:.3f} fF"
                                 f" ({low:.3f} to {high:.3f} fF)")
        elif not femto > wired:
            raise ValueError(f"{line.name} load {femto:.3f} fF per pitch does not exceed"
                             f" its wiring {wired:.3f} fF")


# ============================================================================
# Ladders
# ============================================================================

def _positive(value, what, name):
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} of {name} is {value!r}, not a positive number")


def ladder(name, ohms, farads):
    """One section per pixel, the resistance from the near end and the load at its end."""
    _positive(ohms, "section resistance", name)
    _positive(farads, "section capacitance", name)
    nodes = ["near", *[f"n{index}" for index in range(1, PIXELS)], "far"]
    lines = [f".subckt {name} near far"]
    for index in range(1, PIXELS + 1):
        lines += [f"R{index} {nodes[index - 1]} {nodes[index]} {ohms:.6g}",
                  f"C{index} {nodes[index]} 0 {farads:.4g}"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def include(loads, corner, command):
    """The generated include file with the three ladders."""
    vdd = corner["vdd"]
    table = [f"* {'subcircuit':14s} {'port':10s} {'swing (V)':>12s} {'R (ohm)':>9s}"
             f" {'C (fF)':>8s} {'wiring (fF)':>12s} {'hand (fF)':>10s}"]
    for key, line in LINES.items():
        load = loads[key]
        swing = f"{line.rest * vdd:g} to {line.asserted * vdd:g}"
        table.append(f"* {line.name:14s} {line.port:10s} {swing:>12s} {load.ohms:9.4f}"
                     f" {load.farads * 1e15:8.3f} {load.wiring_farads * 1e15:12.3f}"
                     f" {load.hand_farads * 1e15:10.3f}")
    about = (f"Each row line is a ladder of {PIXELS} sections at the {floorplan.PITCH_X:g} um"
             f" pitch, one per pixel. R is the met2 track, {floorplan.LINE_WIDTH:g} um wide at"
             f" {tech.MET2_SHEET_RESISTANCE:g} ohm/sq. C is the charge that an ideal source drew"
             " over the full swing of the pixel port, divided by the swing, in a transient run"
             f" of the extracted pixel held at rest at {corner['name']} ({corner['temp']} C,"
             f" {vdd:g} V) with a ramp of {RAMP_SECONDS * 1e9:g} ns. It holds the extracted"
             " wiring and the pixel devices on the net, and the wiring column gives the sum"
             " of the extracted capacitors on the net alone. The hand column adds the gates"
             f" on the net, at {GATE_FF_UM2:g} fF/um2 of area and the kit's overlap on both"
             f" sides. C must lie within {HAND_TOLERANCE:.0%} of it on the acknowledge and"
             " reset lines and exceed the wiring on the request line, or no file is written."
             " Capacitors to nets that were held constant count as to ground, so the coupling"
             " between lines that switch together is not modelled.")
    text = [
        "* Generated from the extracted pixel by make lines, which runs",
        f"* {command}",
        "* Do not edit this file, make check-lines compares it with a fresh run.",
        "*",
        textwrap.fill(about, width=78, initial_indent="* ", subsequent_indent="* ",
                      break_on_hyphens=False),
        "*",
        "* The sections hold these values per pitch.",
        *table,
        "",
        *[ladder(line.name, loads[key].ohms, loads[key].farads)
          for key, line in LINES.items()],
    ]
    return "\n".join(text)


# ============================================================================
# Command
# ============================================================================

DEFAULTS = {"limits": "signoff/octopus.limits.toml",
            "extracted": "build/extracted/octopus_pixel.spice",
            "runs": "build/rowline", "out": "benches/row_line.inc"}


def command_line(args):
    words = ["python -m kapode.rowline"]
    if args.limits != DEFAULTS["limits"]:
        words.append(f"--limits {args.limits}")
    return " ".join(words + [f"--extracted {args.extracted}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.rowline")
    for key, value in DEFAULTS.items():
        parser.add_argument(f"--{key}", default=value)
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        found = corners(args.limits)
        if "tt" not in found:
            raise SpiceError(f"{args.limits} has no tt corner")
        corner = found["tt"]
        loads = measure(corner, args.extracted, args.runs)
        compare(loads)
        Path(args.out).write_text(include(loads, corner, command_line(args)))
    except (SpiceError, KeyError, ValueError, OSError) as error:
        print(f"rowline: {error}", file=sys.stderr)
        return 1

    for key, line in LINES.items():
        load = loads[key]
        print(f"rowline: {line.port:10s} R {load.ohms:8.4f} ohm, C {load.farads * 1e15:7.3f} fF,"
              f" wiring {load.wiring_farads * 1e15:7.3f} fF,"
              f" hand {load.hand_farads * 1e15:7.3f} fF per pitch")
    print(f"rowline: {args.out} written in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
