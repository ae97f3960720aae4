# ----------------------------------------------------------------------------
# aer.py : netlists of the arbiter tree, encoder and AER edge
# ----------------------------------------------------------------------------

import re
import sys

from kapode.schematic import load_sizes, write

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# the largest gate that the generated trees use
FAN_IN = 4

CELL = re.compile(r"^aer_(tree|encoder|edge)(\d+)(_rc)?$")


class NetlistError(ValueError):
    """A netlist that the generator cannot write."""


def inputs_of(size):
    """Check an edge size, which must be a power of two from 2 to 64."""
    if isinstance(size, bool) or not isinstance(size, int):
        raise NetlistError(f"edge size {size!r} is not a whole number")
    if size < 2 or size > 64 or size & (size - 1):
        raise NetlistError(f"edge size {size} is not a power of two from 2 to 64")
    return size


def bits_of(size):
    return inputs_of(size).bit_length() - 1


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def device(name, drain, gate, source, kind, size):
    model, body = (NFET, "vss") if kind == "n" else (PFET, "vdd")
    return (f"XM{name} {drain} {gate} {source} {body} {model} "
            f"W={size['w']:g} L={size['l']:g} m={size['fingers']}")


def stack(sizes, kind, height):
    key = kind if height == 1 else f"{kind}{height}"
    try:
        return sizes[key]
    except KeyError:
        raise NetlistError(f"sizes table has no [{key}] for a {height}-high stack") from None


# ============================================================================
# Gates
# ============================================================================

class Gates:
    """Static CMOS gates written as transistors, with numbered device names."""

    def __init__(self, sizes, prefix):
        self.sizes = sizes
        self.prefix = prefix
        self.count = 0
        self.lines = []

    def name(self):
        self.count += 1
        return f"{self.prefix}{self.count}"

    def inverter(self, source, out, drive=False):
        n, p = ("nd", "pd") if drive else ("n", "p")
        self.lines.append(device(self.name(), out, source, "vss", "n", self.sizes[n]))
        self.lines.append(device(self.name(), out, source, "vdd", "p", self.sizes[p]))

    def nand(self, sources, out):
        self._gate(sources, out, series="n")

    def nor(self, sources, out):
        self._gate(sources, out, series="p")

    def _gate(self, sources, out, series):
        if len(sources) == 1:
            self.inverter(sources[0], out)
            return
        if len(sources) > FAN_IN:
            raise NetlistError(f"a gate of {len(sources)} inputs is wider than {FAN_IN}")
        parallel = "p" if series == "n" else "n"
        rail = {"n": "vss", "p": "vdd"}
        height = len(sources)
        upper = out
        for index, source in enumerate(sources):
            lower = rail[series] if index == height - 1 else f"{out}_{series}{index + 1}"
            self.lines.append(device(self.name(), upper, source, lower, series,
                                     stack(self.sizes, series, height)))
            upper = lower
        for source in sources:
            self.lines.append(device(self.name(), out, source, rail[parallel], parallel,
                                     self.sizes[parallel]))


def groups(items):
    return [items[start:start + FAN_IN] for start in range(0, len(items), FAN_IN)]


def any_low(gates, sources, out):
    """out is low when any of the active-low sources is low."""
    if len(sources) > FAN_IN * FAN_IN:
        raise NetlistError(f"{len(sources)} inputs need more than two gate levels")
    firsts = []
    for index, group in enumerate(groups(sources)):
        first = f"{out}_or{index}"
        gates.nand(group, first)
        firsts.append(first)
    gates.nor(firsts, out)


# ============================================================================
# Cells
# ============================================================================

def tree(size):
    """size - 1 arbiters in a binary tree; the root grants its own request."""
    levels = bits_of(size)
    requests, grants = bus("r", size), bus("g", size)
    lines = [f".subckt aer_tree{size} vdd vss {' '.join(requests)} {' '.join(grants)} root"]
    below_r, below_g = requests, grants
    for level in range(1, levels + 1):
        count = size >> level
        if level == levels:
            up_r = up_g = ["root"]
        else:
            up_r = [f"rq{level}_{index}" for index in range(count)]
            up_g = [f"gr{level}_{index}" for index in range(count)]
        lines.append("")
        lines.append(f"* level {level}")
        for index in range(count):
            lines.append(f"Xa{level}_{index} vdd vss {below_r[2 * index]} {below_r[2 * index + 1]} "
                         f"{below_g[2 * index]} {below_g[2 * index + 1]} "
                         f"{up_r[index]} {up_g[index]} aer_arbiter2")
        below_r, below_g = up_r, up_g
    lines += ["", f".ends aer_tree{size}"]
    return "\n".join(lines) + "\n"


def encoder(size, sizes):
    """One-hot active-low selects to a binary address."""
    bits = bits_of(size)
    selects, address = bus("sel_n", size), bus("addr", bits)
    gates = Gates(sizes, "E")
    for bit in range(bits):
        ones = [selects[line] for line in range(size) if line >> bit & 1]
        gates.lines += ["", f"* address bit {bit}"]
        any_low(gates, ones, f"addr_n{bit}")
        gates.inverter(f"addr_n{bit}", address[bit], drive=True)
    lines = [f".subckt aer_encoder{size} vdd vss {' '.join(selects)} {' '.join(address)}",
             *gates.lines, "", f".ends aer_encoder{size}"]
    return "\n".join(lines) + "\n"


EDGE_LINKS = "row_req col_go col_want col_tree col_want_in col_go_out col_tree_in"


def edge_ports(size):
    return " ".join(["vdd vss vpu rst_n bus_ack req", *bus("addr", bits_of(size)),
                     *bus("req_n", size), *bus("ack", size), *bus("rst", size), EDGE_LINKS])


def edge(size, sizes):
    """Senders, tree, encoder and control of one AER edge."""
    bits = bits_of(size)
    lines = [f".subckt aer_edge{size} {edge_ports(size)}", "", "* senders"]
    for line in range(size):
        lines.append(f"Xs{line} vdd vss vpu req_n{line} ack{line} rst{line} g{line} leaf{line} "
                     f"sel_n{line} q_n{line} d_n{line} bus_ack en rclr_n hold_n rel_go aer_sender")
    lines += ["", "* arbiter tree and encoder",
              f"Xtree vdd vss {' '.join(bus('leaf', size))} {' '.join(bus('g', size))} root "
              f"aer_tree{size}",
              f"Xenc vdd vss {' '.join(bus('sel_n', size))} {' '.join(bus('addr', bits))} "
              f"aer_encoder{size}"]

    gates = Gates(sizes, "G")
    gates.lines += ["", "* any line requests the chip"]
    any_low(gates, bus("q_n", size), "req_any_n")
    gates.lines += ["", "* any line may be released"]
    any_low(gates, bus("d_n", size), "rel_any_n")
    gates.lines += ["", "* root request, out to the other edge"]
    gates.inverter("root", "root_n")
    gates.inverter("root_n", "col_tree", drive=True)
    gates.inverter("root_n", "col_want", drive=True)
    lines += gates.lines

    lines += ["", "* release, chip request and latch enable",
              "Xctl vdd vss bus_ack rst_n row_req col_go col_want_in col_go_out col_tree_in "
              "req_any_n rel_any_n req en rclr_n hold_n rel_go aer_control",
              "", f".ends aer_edge{size}"]
    return "\n".join(lines) + "\n"


def edge_rc(size):
    """The top cell that holds one edge alone, extracted with resistance."""
    ports = edge_ports(size)
    return "\n".join([f".subckt aer_edge{size}_rc {ports}", f"Xedge {ports} aer_edge{size}",
                      f".ends aer_edge{size}_rc"]) + "\n"


def netlist(cell, sizes_path=None):
    match = CELL.match(cell)
    if not match or (match.group(3) and match.group(1) != "edge"):
        raise NetlistError(f"no generator for {cell}")
    kind, size = match.group(1), int(match.group(2))
    if match.group(3):
        inputs_of(size)
        return edge_rc(size)
    if kind == "tree":
        return tree(size)
    if sizes_path is None:
        raise NetlistError(f"{cell} needs a sizes table")
    sizes = load_sizes(sizes_path)
    return encoder(size, sizes) if kind == "encoder" else edge(size, sizes)


def build(cell, sizes_path, out_path):
    body = netlist(cell, sizes_path)
    # a top cell of one edge reads no sizes, even where the Makefile names them
    source = "no sizes table" if cell.endswith("_rc") or not sizes_path else sizes_path
    header = f"* {cell}.spice : written by kapode.aer from {source}, do not edit\n\n"
    write(out_path, header + body)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python -m kapode.aer CELL [SIZES] OUT")
    try:
        build(sys.argv[1], sys.argv[2] if len(sys.argv) == 4 else None, sys.argv[-1])
    except NetlistError as error:
        sys.exit(f"kapode.aer: {error}")
