# ----------------------------------------------------------------------------
# cint.py : integration capacitance of the pixel, part by part
# ----------------------------------------------------------------------------

import argparse
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from kapode.schematic import fill, load_sizes
from kapode.sizing import decks
from kapode.sizing.spice import SpiceError, corners, expand_fingers, header, require, run_all

VBOT          = 1.00              # V, end of the swing, as in the spike bench
PHOTOCURRENTS = (100e-12, 1e-9)   # A

# The ramp takes about as long as the swing at 100 pA, so the comparator's
# first stage follows pd as it does in the pixel and its Miller share counts.
RAMP_SECONDS = 1e-3
RAMP_STEPS   = 1000
SWEEP_STEPS  = 200

# wiring on pd until the layout is extracted
WIRING_FF = 3.0

# ============================================================================
# Rule of thumb
# ============================================================================

JUNCTION_FF_UM2     = 0.85    # pw2nd area, reverse biased over the swing
SIDEWALL_FF_UM      = 0.036   # pw2nd perimeter, the kit's cjsw
GATE_FF_UM2         = 8.3     # Cox of the 1.8 V oxide
MIM_FF_UM2          = 2.0
RESET_AND_WIRING_FF = 3.0


@dataclass
class Part:
    label: str
    set_by: str
    rule_ff: float
    simulated_ff: float = 0.0


# ============================================================================
# Netlists
# ============================================================================

def instance(netlist, name, nets):
    """One instance line of a netlist with its first nets replaced."""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            if len(words) < len(nets) + 2:
                raise SpiceError(f"instance {name} has fewer than {len(nets)} nets")
            return " ".join([words[0], *nets, *words[len(nets) + 1:]])
    raise SpiceError(f"no instance {name} in the pixel netlist")


def bodies(pixel, comparator, bias):
    """Each part of pd alone, with its own terminal on net part."""
    netlist = fill(decks.PIXEL.read_text(), pixel)
    return {
        "photodiode": instance(netlist, "XD1", ["0", "part"]),
        "mim":        instance(netlist, "XC1", ["part", "0"]),
        "comparator": "\n".join([
            decks.cells(comparator, bias),
            f"Ibias vdd vbn {decks.IBIAS}",
            "xbias 0 vbn octopus_bias",
            f"Vbot vbot 0 {VBOT}",
            instance(netlist, "Xcomp", ["vdd", "0", "vbn", "vbot", "part", "out"]),
        ]),
        "reset": expand_fingers(instance(netlist, "XMR", ["part", "vdd", "vdd", "vdd"])).strip(),
    }


def deck(corner, name, body):
    """Sweep one part in DC over the swing, then ramp it from vdd to vbot.

    The DC sweep gives the part's own current (junction leakage, the off
    switch, the shunt of every node), which the ramp also carries and which
    is taken out of its charge.
    """
    vdd = corner["vdd"]
    lines = [
        f"* pd capacitance: {name} at {corner['name']}",
        header(corner, passives=True),
        "Vdd vdd 0 {vdd}",
        body,
        f"Vpart part 0 dc {vdd} pwl(0 {vdd} {RAMP_SECONDS:g} {VBOT})",
        "",
        ".control",
        "* the sweep runs first, because after the transient it gave currents",
        "* some 1e5 times those of the operating point",
        f"dc Vpart {VBOT} {vdd} {(vdd - VBOT) / SWEEP_STEPS:g}",
        f"meas dc sweep_q integ i(vpart) from={VBOT} to={vdd}",
        'echo "leakage = $&sweep_q"',
        f"tran {RAMP_SECONDS / RAMP_STEPS:g} {RAMP_SECONDS:g}",
        f"meas tran ramp_q integ i(vpart) from=0 to={RAMP_SECONDS:g}",
        'echo "charge = $&ramp_q"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance(found, swing, where="run"):
    """Charge-averaged capacitance (fF) of one part from its printed figures."""
    charge, leakage = require(found, ["charge", "leakage"], where)
    return (charge - leakage * RAMP_SECONDS / swing) / swing * 1e15


# ============================================================================
# Parts
# ============================================================================

def _size(device):
    return f"{device['fingers']} x {device['w']:g} / {device['l']:g} um"


def parts(pixel, comparator):
    """The parts of pd with what sets them and their rule-of-thumb value."""
    diode, mim, reset, m2 = pixel["d1"], pixel["c1"], pixel["mr"], comparator["m2"]
    gate_um2 = m2["fingers"] * m2["w"] * m2["l"]
    return {
        "photodiode": Part("photodiode XD1",
                           f"pw2nd junction, area {diode['area']:g} um2, perimeter {diode['perim']:g} um",
                           JUNCTION_FF_UM2 * diode["area"] + SIDEWALL_FF_UM * diode["perim"]),
        "mim":        Part("self-reset MIM XC1",
                           f"mim_m3_1, plate {mim['w']:g} x {mim['l']:g} um",
                           MIM_FF_UM2 * mim["w"] * mim["l"]),
        "comparator": Part("comparator input M2",
                           f"gate of {_size(m2)}, with overlaps and Miller share",
                           GATE_FF_UM2 * gate_um2),
        "reset":      Part("reset switch drain XMR",
                           f"hvt PMOS of {_size(reset)}, gate at vdd",
                           RESET_AND_WIRING_FF),
        "wiring":     Part("wiring",
                           "stated estimate until the layout is extracted",
                           0.0, WIRING_FF),
    }


def measure(corner, pixel, comparator, bias, runs, workers=1, names=None, program=None):
    """Parts of pd with their simulated capacitance, the wiring as stated."""
    table = parts(pixel, comparator)
    texts = bodies(pixel, comparator, bias)
    names = list(texts) if names is None else list(names)
    found = run_all({name: deck(corner, name, texts[name]) for name in names},
                    runs, workers, program)
    swing = corner["vdd"] - VBOT
    for name in names:
        table[name].simulated_ff = capacitance(found[name], swing, f"part {name}")
    return table


def total(table, column="simulated_ff"):
    return sum(getattr(part, column) for part in table.values())


def rate(current, cint_ff, swing):
    """Spike rate (Hz) of a photocurrent (A) on C_int over the swing (V)."""
    return current / (cint_ff * 1e-15 * swing)


# ============================================================================
# Report
# ============================================================================

def _row(cells):
    return "   * - " + "\n     - ".join(str(cell) for cell in cells)


def _table(header_cells, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", _row(header_cells)]
    lines += [_row(row) for row in rows]
    return "\n".join(lines) + "\n"


def _current(amperes):
    return f"{amperes * 1e12:g} pA" if amperes < 1e-9 else f"{amperes * 1e9:g} nA"


def _frequency(hertz):
    return f"{hertz:.0f} Hz" if hertz < 1e3 else f"{hertz / 1e3:.3g} kHz"


def _prose(*sentences):
    return textwrap.fill(" ".join(sentences), width=78, break_on_hyphens=False) + "\n"


def report(table, corner, command):
    swing = corner["vdd"] - VBOT
    cint = total(table)
    rows = []
    for name, part in table.items():
        if name == "reset":
            rule = f"{part.rule_ff:.2f} with the wiring"
        elif name == "wiring":
            rule = "in the row above"
        else:
            rule = f"{part.rule_ff:.2f}"
        simulated = f"{part.simulated_ff:.2f}" + (" (estimate)" if name == "wiring" else "")
        rows.append([part.label, part.set_by, rule, simulated])
    rows.append(["C_int", "sum of the parts", f"{total(table, 'rule_ff'):.2f}", f"{cint:.2f}"])

    rates = [[_current(current), _frequency(rate(current, cint, swing)),
              f"|spike_{_current(current).replace(' ', '')}|"] for current in PHOTOCURRENTS]

    text = [
        f".. Generated by ``{command}``.",
        "   Edit the generator, not this file.",
        "",
        _prose(f"At {corner['name']} ({corner['temp']} C, {corner['vdd']:g} V,"
               f" {corner.get('cap') or 'nominal'} passives) the parts of ``pd`` have the"
               f" charge-averaged capacitances below over the swing from {corner['vdd']:.2f} V"
               f" to {VBOT:.2f} V, with a ramp of {RAMP_SECONDS * 1e3:g} ms. The rule of thumb"
               " beside them is given for comparison."),
        _table(["Part", "Set by", "Rule of thumb (fF)", "Simulated (fF)"], rows),
        _prose(f"The rule of thumb takes {JUNCTION_FF_UM2:g} fF/um2 of junction area plus"
               f" {SIDEWALL_FF_UM:g} fF/um of perimeter for the photodiode, Cox W L with"
               f" {GATE_FF_UM2:g} fF/um2 for M2, {MIM_FF_UM2:g} fF/um2 of drawn plate for the"
               f" MIM, and {RESET_AND_WIRING_FF:g} fF for the reset drain and the wiring"
               f" together. The wiring in the sum is the stated estimate of {WIRING_FF:g} fF."),
        _prose(f"With C_int = {cint:.1f} fF and a swing of {swing:.2f} V, the spike rates"
               " below are expected."),
        _table(["Photocurrent", "Expected rate", "Spike bench (tt, schematic)"], rates),
    ]
    return "\n".join(text)


# ============================================================================
# Command
# ============================================================================

DEFAULTS = {"pixel": "sizes/pixel.toml", "sizes": "sizes/comparator.toml",
            "bias": "sizes/bias.toml", "limits": "signoff/octopus.limits.toml",
            "runs": "build/cint", "report": "doc/cint.rst"}


def command_line(args):
    words = ["python -m kapode.sizing.cint"]
    for key in ("pixel", "sizes", "bias", "limits"):
        if getattr(args, key) != DEFAULTS[key]:
            words.append(f"--{key} {getattr(args, key)}")
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kapode.sizing.cint")
    for key, value in DEFAULTS.items():
        parser.add_argument(f"--{key}", default=value)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        found = corners(args.limits)
        if "tt" not in found:
            raise SpiceError(f"{args.limits} has no tt corner")
        corner = found["tt"]
        table = measure(corner, load_sizes(args.pixel), load_sizes(args.sizes), load_sizes(args.bias),
                        args.runs, args.workers)
    except (SpiceError, KeyError, ValueError, OSError) as error:
        print(f"cint: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(report(table, corner, command_line(args)))

    swing = corner["vdd"] - VBOT
    for part in table.values():
        print(f"cint: {part.label:<24} {part.rule_ff:8.2f} {part.simulated_ff:8.2f} fF")
    cint = total(table)
    print(f"cint: C_int {cint:.2f} fF, "
          + ", ".join(f"{_frequency(rate(current, cint, swing))} at {_current(current)}"
                      for current in PHOTOCURRENTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
