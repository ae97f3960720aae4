# ----------------------------------------------------------------------------
# decks.py : ngspice decks of the comparator sizing
# ----------------------------------------------------------------------------

from pathlib import Path

from kapode.schematic import fill
from kapode.sizing.spice import SpiceError, expand_fingers, header

ROOT = Path(__file__).resolve().parents[2]
COMPARATOR = ROOT / "schematics" / "octopus_comparator.spice"
BIAS       = ROOT / "schematics" / "octopus_bias.spice"
PIXEL      = ROOT / "schematics" / "octopus_pixel.spice"

VIN_DC = 1.00     # V, pd and vbot
IBIAS  = "40n"    # reference into the bias master

# operating-point figures of each device, summed over its fingers
OPERATING = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "capbd"]


def cells(sizes, bias):
    """Bias master and comparator filled from their sizes, one instance a finger."""
    text = fill(BIAS.read_text(), bias) + fill(COMPARATOR.read_text(), sizes)
    return expand_fingers(text)


def fingers(netlist, subckt):
    """Device name -> [(instance, model)] of one subcircuit of a netlist."""
    found = {}
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            instance = words[0].lower()
            device = instance[1:].split("_")[0]
            found.setdefault(device, []).append((instance, words[5].lower()))
    if not found:
        raise SpiceError(f"no devices in subcircuit {subckt}")
    return found


def _probes(netlist, top):
    lines = []
    for device, parts in fingers(netlist, "octopus_comparator").items():
        for quantity in OPERATING:
            terms = [f"@m.{top}.{instance}.m{model}[{quantity}]" for instance, model in parts]
            name = f"{device}_{quantity}"
            lines.append(f"let {name} = {' + '.join(terms)}")
            lines.append(f'echo "{name} = $&{name}"')
    return lines


def corner_deck(corner, sizes, bias):
    """Offset as a buffer, the open-loop operating point, gain and pole."""
    netlist = cells(sizes, bias)
    lines = [
        f"* comparator sizing at {corner['name']}",
        header(corner),
        netlist,
        f".param vin_dc={VIN_DC} ibias={IBIAS}",
        "Vdd vdd 0 {vdd}",
        "",
        "* unity-gain buffer",
        "Ibuf vdd vbn_buf {ibias}",
        "xbias_buf 0 vbn_buf octopus_bias",
        "Vbuf in_buf 0 {vin_dc}",
        "xbuf vdd 0 vbn_buf out_buf in_buf out_buf octopus_comparator",
        "",
        "* open loop, closed at DC through 1 G and 1 F",
        "Igain vdd vbn {ibias}",
        "xbias 0 vbn octopus_bias",
        "Vin in 0 dc {vin_dc} ac 1",
        "Rfb out fb 1G",
        "Cfb fb 0 1",
        "xdut vdd 0 vbn fb in out octopus_comparator",
        "",
        ".control",
        "op",
        "let vos = (v(out_buf) - v(in_buf)) * 1000",
        'echo "vos_mv = $&vos"',
        *_probes(netlist, "xdut"),
        "ac dec 20 1m 100Meg",
        "let mag = db(v(out))",
        "meas ac dc_db find mag at=1",
        "let target = dc_db - 3",
        "meas ac pole_hz when mag=target fall=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mismatch_deck(corner, sizes, bias, samples, seed):
    """Buffers side by side, each with its own bias master and mismatch draw."""
    if samples < 2:
        raise SpiceError("a spread needs at least two samples")
    lines = [
        f"* comparator offset over mismatch at {corner['name']}, seed {seed}",
        header(corner, mismatch=True, seed=seed),
        cells(sizes, bias),
        f".param vin_dc={VIN_DC} ibias={IBIAS}",
        "Vdd vdd 0 {vdd}",
        "Vin in 0 {vin_dc}",
    ]
    for sample in range(1, samples + 1):
        lines += [
            f"I{sample} vdd vbn_{sample} {{ibias}}",
            f"xbias_{sample} 0 vbn_{sample} octopus_bias",
            f"x{sample} vdd 0 vbn_{sample} out_{sample} in out_{sample} octopus_comparator",
        ]
    lines += [".control", "op"]
    for sample in range(1, samples + 1):
        lines += [f"let vos_{sample} = (v(out_{sample}) - v(in)) * 1000",
                  f'echo "vos_{sample} = $&vos_{sample}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
