# ----------------------------------------------------------------------------
# cmos.py : strip columns from a transistor netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from kapode.layout.draw import LayoutError
from kapode.layout.logic import Break, Gate

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}
RAILS = {"n": "vss", "p": "vdd"}
SIZE = re.compile(r"^(w|l|m)=(.+)$", re.IGNORECASE)


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    def ends(self):
        return (self.drain, self.source)


# ============================================================================
# Netlist
# ============================================================================

def subcircuits(text):
    """Subcircuit name -> (ports, body lines), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LayoutError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
        elif not words[0].startswith("."):
            raise LayoutError(f"element outside a subcircuit: {line.strip()}")
    return found


def flatten(library, cell, prefix="", nets=None):
    """Transistors of a cell with its instances expanded.

    Inner nets of an instance become INSTANCE_NET, the way the extracted
    netlist names them.
    """
    if cell not in library:
        raise LayoutError(f"no subcircuit {cell}")
    ports, body = library[cell]
    nets = nets or {}

    def net(name):
        if name in nets:
            return nets[name]
        if name in ("vdd", "vss"):
            return name
        return f"{prefix}{name}"

    fets = []
    for words in body:
        head = words[0]
        if not head.startswith("x"):
            raise LayoutError(f"{cell}: only transistors and instances are drawn, not {head}")
        params = [word for word in words[1:] if "=" in word]
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model in MODELS:
            if len(plain) != 5:
                raise LayoutError(f"{cell}: {head} has {len(plain) - 1} terminals")
            sizes = {}
            for word in params:
                match = SIZE.match(word)
                if match:
                    sizes[match.group(1)] = float(match.group(2))
            if set(sizes) != {"w", "l", "m"}:
                raise LayoutError(f"{cell}: {head} lacks W, L or m")
            drain, gate, source, body_net = (net(name) for name in plain[:4])
            kind = MODELS[model]
            if body_net != RAILS[kind]:
                raise LayoutError(f"{cell}: {head} has its body on {body_net}")
            count = round(sizes["m"])
            for finger in range(count):
                name = f"{prefix}{head}" + (f"_{finger + 1}" if count > 1 else "")
                fets.append(Fet(name, kind, drain, gate, source,
                                round(sizes["w"], 3), round(sizes["l"], 3)))
        else:
            child_ports = library.get(model, (None,))[0]
            if child_ports is None:
                raise LayoutError(f"{cell}: {head} names no known subcircuit {model}")
            if len(plain) - 1 != len(child_ports):
                raise LayoutError(f"{cell}: {head} has {len(plain) - 1} nets for "
                                  f"{len(child_ports)} ports of {model}")
            mapping = {port: net(name) for port, name in zip(child_ports, plain[:-1])}
            fets += flatten(library, model, f"{prefix}{head}_", mapping)
    return fets


# ============================================================================
# Columns
# ============================================================================

def _pairs(fets):
    """Units of one NMOS and one PMOS on the same gate where there are both."""
    waiting = [fet for fet in fets if fet.kind == "p"]
    units = []
    for fet in fets:
        if fet.kind != "n":
            continue
        partner = next((other for other in waiting if other.gate == fet.gate), None)
        if partner is not None:
            waiting.remove(partner)
        units.append((fet, partner))
    order = {fet.name: index for index, fet in enumerate(fets)}
    units += [(None, fet) for fet in waiting]
    units.sort(key=lambda unit: min(order[fet.name] for fet in unit if fet))
    return units


def _attach(columns, unit):
    """How a unit joins the strip's last region, or None.

    Returns (shared rows, left nets, right nets). A row joins where the last
    region holds one of the device's ends, or where it is empty and the
    diffusion before it ended or carries the same net.
    """
    last = columns[-1]
    before = columns[-3] if len(columns) >= 3 and not isinstance(columns[-2], Break) else None
    shared, left, right = 0, [None, None], [None, None]
    for row, fet in enumerate(unit):
        if fet is None:
            left[row] = last[row]
            continue
        if last[row] is not None:
            if last[row] not in fet.ends():
                return None
            shared += 1
            left[row] = last[row]
        else:
            earlier = before[row] if before else None
            choices = [end for end in fet.ends() if earlier in (None, end)]
            if not choices:
                return None
            left[row] = choices[0]
        ends = list(fet.ends())
        ends.remove(left[row])
        right[row] = ends[0]
    return shared, left, right


def _gate(fet):
    return Gate(fet.name, fet.gate, fet.w, fet.l) if fet else None


def columns(fets, rails=("vss", "vdd")):
    """Region and gate columns for strip(), sharing diffusion where it can."""
    for fet in fets:
        if fet.kind not in ("n", "p"):
            raise LayoutError(f"{fet.name} is neither NMOS nor PMOS")
    units = _pairs(fets)
    remaining = list(units)
    result = []
    while remaining:
        best = None
        if result:
            for index, unit in enumerate(remaining):
                joined = _attach(result, unit)
                if joined and (best is None or joined[0] > best[1][0]):
                    best = (index, joined)
                    if joined[0] == sum(fet is not None for fet in unit):
                        break
        if best is None:
            unit = remaining.pop(0)
            left, right = _start(unit, remaining)
            if result:
                result.append(Break())
            result.append(tuple(left))
        else:
            unit = remaining.pop(best[0])
            _, left, right = best[1]
            result[-1] = tuple(left)
        result.append(tuple(_gate(fet) for fet in unit))
        result.append(tuple(right))
    return result


def _start(unit, remaining):
    """Ends of a unit that opens an island, the better-used end on the right."""
    uses = {}
    for other in remaining:
        for fet in other:
            if fet:
                for end in fet.ends():
                    uses[end] = uses.get(end, 0) + 1
    left, right = [None, None], [None, None]
    for row, fet in enumerate(unit):
        if fet is None:
            continue
        first, second = fet.ends()
        if uses.get(first, 0) > uses.get(second, 0):
            first, second = second, first
        left[row], right[row] = first, second
    return left, right
