# ----------------------------------------------------------------------------
# cint.py : integration capacitance of the pixel, part by part
# ----------------------------------------------------------------------------

import argparse
import sys
import textwrap
from dataclasses import dataclass, field
from itertools import takewhile
from pathlib import Path

from kapode.schematic import fill, load_sizes
from kapode.sizing import decks
from kapode.sizing.spice import NUMBER, SpiceError, corners, header, require, run_all

VBOT          = 1.00              # V, end of the swing, as in the spike bench
PHOTOCURRENTS = (100e-12, 1e-9)   # A

# The ramp takes about as long as the swing at 100 pA, so the comparator's
# first stage follows pd as it does in the pixel and its Miller share counts.
RAMP_SECONDS = 1e-3
RAMP_STEPS   = 1000
SWEEP_STEPS  = 200

# extracted layout
CELL   = "octopus_pixel"
NODE   = "pd"
DIODE  = "sky130_fd_pr__diode_pw2nd_05v5"
MIM    = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = "sky130_fd_pr__pfet_01v8_hvt"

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
# Extracted netlist
# ============================================================================

@dataclass
class Device:
    name: str
    nets: list
    model: str
    parameters: list = field(default_factory=list)
    values: dict = field(default_factory=dict)

    def line(self, nets):
        return " ".join([self.name, *nets, self.model, *self.parameters])


@dataclass
class Layout:
    diode: Device
    mim: Device
    switch: Device
    wiring_ff: float
    couplings: int


def _number(text, where):
    if not NUMBER.match(text):
        raise SpiceError(f"{where}: {text!r} is not a number")
    return float(text)


def _statements(text, path):
    """Numbered lines of a netlist with continuations joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise SpiceError(f"{path}:{number}: continuation with no line before it")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((number, line.split()))
    return statements


def _device(words, where):
    positional = list(takewhile(lambda word: "=" not in word, words))
    if len(positional) < 3:
        raise SpiceError(f"{where}: {words[0]} has no model")
    device = Device(words[0], [net.lower() for net in positional[1:-1]], positional[-1].lower(),
                    words[len(positional):])
    for word in device.parameters:
        key, equals, text = word.partition("=")
        if not key or not equals:
            raise SpiceError(f"{where}: {word!r} of {device.name} is not a parameter")
        if key.lower() in device.values:
            raise SpiceError(f"{where}: {key} of {device.name} is given twice")
        device.values[key.lower()] = _number(text, f"{where}: {key} of {device.name}")
    return device


def _single(found, what, path):
    if not found:
        raise SpiceError(f"{path}: no {what}")
    if len(found) > 1:
        names = ", ".join(device.name for device in found)
        raise SpiceError(f"{path}: {len(found)} candidates for {what} ({names})")
    return found[0]


def _positive(device, keys, path):
    for key in keys:
        if key not in device.values:
            raise SpiceError(f"{path}: {device.name} has no {key}")
        if device.values[key] <= 0:
            raise SpiceError(f"{path}: {key} of {device.name} is not positive")


def _junction(switch):
    """Area and perimeter parameters of the switch terminal on pd."""
    return ("ad", "pd") if switch.nets[0] == NODE else ("as", "ps")


def subcircuit(path, cell=CELL):
    """Ports, devices and parasitic capacitors (net, net, farads) of one cell of a Magic netlist."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no extracted netlist {path}")

    # body of the cell
    body, ports = [], None
    inside = False
    for number, words in _statements(path.read_text(), path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                if ports is not None:
                    raise SpiceError(f"{path}: subcircuit {cell} is defined twice")
                ports = [port.lower() for port in words[2:]]
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append((f"{path}:{number}", words))
    if ports is None:
        raise SpiceError(f"{path}: no subcircuit {cell}")

    devices, couplings = [], []
    for where, words in body:
        letter = words[0][0].lower()
        if letter == "x":
            devices.append(_device(words, where))
        elif letter == "c":
            if len(words) != 4:
                raise SpiceError(f"{where}: {words[0]} is not of the form name net net value")
            value = _number(words[3], f"{where}: {words[0]}")
            if value <= 0:
                raise SpiceError(f"{where}: {words[0]} is not positive")
            couplings.append((words[1].lower(), words[2].lower(), value))
    return ports, devices, couplings


def extracted(path):
    """Photodiode, MIM and reset switch on pd and the wiring of pd in a Magic netlist."""
    ports, devices, couplings = subcircuit(path)
    if NODE not in ports:
        raise SpiceError(f"{path}: {NODE} is not a port of {CELL}")

    # photodiode, cathode on pd
    diode = _single([device for device in devices
                     if device.model == DIODE and NODE in device.nets],
                    f"{DIODE} on {NODE}", path)
    if len(diode.nets) != 2 or diode.nets[1] != NODE:
        raise SpiceError(f"{path}: {diode.name} does not have its cathode alone on {NODE}")
    _positive(diode, ["area", "perim"], path)

    # MIM, top plate on pd
    mim = _single([device for device in devices
                   if device.model == MIM and device.nets[:1] == [NODE]],
                  f"{MIM} with its first terminal on {NODE}", path)
    if len(mim.nets) != 2:
        raise SpiceError(f"{path}: {mim.name} does not have two terminals")
    _positive(mim, ["w", "l"], path)

    # reset switch, drain or source on pd
    switch = _single([device for device in devices
                      if device.model == SWITCH and NODE in (device.nets[:1] + device.nets[2:3])],
                     f"{SWITCH} with its drain or source on {NODE}", path)
    if len(switch.nets) != 4:
        raise SpiceError(f"{path}: {switch.name} does not have four terminals")
    _positive(switch, ["w", "l", *_junction(switch)], path)

    # wiring
    wiring = [value for first, second, value in couplings
              if NODE in (first, second) and first != second]
    if not wiring:
        raise SpiceError(f"{path}: no parasitic capacitor on {NODE}")

    return Layout(diode, mim, switch, sum(wiring) * 1e15, len(wiring))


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


def bodies(layout, pixel, comparator, bias):
    """Each part of pd alone, with its own terminal on net part."""
    netlist = fill(decks.PIXEL.read_text(), pixel)
    switch = layout.switch
    return {
        "photodiode": layout.diode.line(["0", "part"]),
        "mim":        layout.mim.line(["part", "0"]),
        "comparator": "\n".join([
            decks.cells(comparator, bias),
            f"Ibias vdd vbn {decks.IBIAS}",
            "xbias 0 vbn octopus_bias",
            f"Vbot vbot 0 {VBOT}",
            instance(netlist, "Xcomp", ["vdd", "0", "vbn", "vbot", "part", "out"]),
        ]),
        "reset":      switch.line(["part" if net == NODE else "vdd" for net in switch.nets]),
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


def parts(layout, comparator):
    """The parts of pd with what sets them and their rule-of-thumb value."""
    diode, mim, switch = layout.diode.values, layout.mim.values, layout.switch.values
    m2 = comparator["m2"]
    area, perimeter = (switch[key] for key in _junction(layout.switch))
    gate_um2 = m2["fingers"] * m2["w"] * m2["l"]
    return {
        "photodiode": Part("photodiode XD1",
                           f"pw2nd junction as drawn, area {diode['area']:g} um2,"
                           f" perimeter {diode['perim']:g} um",
                           JUNCTION_FF_UM2 * diode["area"] + SIDEWALL_FF_UM * diode["perim"]),
        "mim":        Part("self-reset MIM XC1",
                           f"mim_m3_1 as drawn, plate {mim['w']:g} x {mim['l']:g} um",
                           MIM_FF_UM2 * mim["w"] * mim["l"]),
        "comparator": Part("comparator input M2",
                           f"gate of {_size(m2)} in the schematic comparator,"
                           " with overlaps and Miller share",
                           GATE_FF_UM2 * gate_um2),
        "reset":      Part("reset switch XMR",
                           f"hvt PMOS of {switch['w']:g} / {switch['l']:g} um as extracted,"
                           f" junction of {area:g} um2 and {perimeter:g} um on pd, gate at vdd",
                           RESET_AND_WIRING_FF),
        "wiring":     Part("wiring, extracted by Magic (sum of pd's parasitic capacitors)",
                           f"{layout.couplings} capacitors from pd to the other nets",
                           0.0, layout.wiring_ff),
    }


def measure(corner, layout, pixel, comparator, bias, runs, workers=1, names=None, program=None):
    """Parts of pd with their simulated capacitance, the wiring as extracted."""
    table = parts(layout, comparator)
    texts = bodies(layout, pixel, comparator, bias)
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

def list_row(cells):
    return "   * - " + "\n     - ".join(str(cell) for cell in cells)


def list_table(header_cells, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", list_row(header_cells)]
    lines += [list_row(row) for row in rows]
    return "\n".join(lines) + "\n"


def _current(amperes):
    return f"{amperes * 1e12:g} pA" if amperes < 1e-9 else f"{amperes * 1e9:g} nA"


def _frequency(hertz):
    return f"{hertz:.0f} Hz" if hertz < 1e3 else f"{hertz / 1e3:.3g} kHz"


def prose(*sentences):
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
        simulated = f"{part.simulated_ff:.2f}" + (" (extracted)" if name == "wiring" else "")
        rows.append([part.label, part.set_by, rule, simulated])
    rows.append(["C_int", "sum of the parts", f"{total(table, 'rule_ff'):.2f}", f"{cint:.2f}"])

    rates = [[_current(current), _frequency(rate(current, cint, swing)),
              f"|spike_{_current(current).replace(' ', '')}|"] for current in PHOTOCURRENTS]

    text = [
        f".. Generated by ``{command}``.",
        "   Edit the generator, not this file.",
        "",
        prose(f"At {corner['name']} ({corner['temp']} C, {corner['vdd']:g} V,"
               f" {corner.get('cap') or 'nominal'} passives) the parts of ``pd`` have the"
               f" charge-averaged capacitances below over the swing from {corner['vdd']:.2f} V"
               f" to {VBOT:.2f} V, with a ramp of {RAMP_SECONDS * 1e3:g} ms. The photodiode, the"
               " MIM and the reset switch are simulated as Magic extracted them from the layout,"
               " and the comparator input on the schematic comparator. The rule of thumb beside"
               " them is given for comparison."),
        list_table(["Part", "Set by", "Rule of thumb (fF)", "Simulated (fF)"], rows),
        prose(f"The rule of thumb takes {JUNCTION_FF_UM2:g} fF/um2 of junction area plus"
               f" {SIDEWALL_FF_UM:g} fF/um of perimeter for the photodiode, Cox W L with"
               f" {GATE_FF_UM2:g} fF/um2 for M2, {MIM_FF_UM2:g} fF/um2 of drawn plate for the"
               f" MIM, and {RESET_AND_WIRING_FF:g} fF for the reset drain and the wiring"
               " together. The wiring is linear, so its extracted capacitors are summed and not"
               " simulated."),
        prose(f"With C_int = {cint:.1f} fF and a swing of {swing:.2f} V, the spike rates"
               " below are expected."),
        list_table(["Photocurrent", "Expected rate", "Spike bench (tt, extracted)"], rates),
    ]
    return "\n".join(text)


# ============================================================================
# Command
# ============================================================================

DEFAULTS = {"pixel": "sizes/pixel.toml", "sizes": "sizes/comparator.toml",
            "bias": "sizes/bias.toml", "limits": "signoff/octopus.limits.toml",
            "extracted": "build/extracted/octopus_pixel.spice",
            "runs": "build/cint", "report": "doc/cint.rst"}


def command_line(args):
    words = ["python -m kapode.sizing.cint"]
    for key in ("pixel", "sizes", "bias", "limits", "extracted"):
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
        layout = extracted(args.extracted)
        table = measure(corner, layout, load_sizes(args.pixel), load_sizes(args.sizes),
                        load_sizes(args.bias), args.runs, args.workers)
    except (SpiceError, KeyError, ValueError, OSError) as error:
        print(f"cint: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(report(table, corner, command_line(args)))

    swing = corner["vdd"] - VBOT
    for part in table.values():
        print(f"cint: {part.label:<62} {part.rule_ff:8.2f} {part.simulated_ff:8.2f} fF")
    cint = total(table)
    print(f"cint: C_int {cint:.2f} fF, "
          + ", ".join(f"{_frequency(rate(current, cint, swing))} at {_current(current)}"
                      for current in PHOTOCURRENTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
