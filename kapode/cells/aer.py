# ----------------------------------------------------------------------------
# aer.py : AER edge layouts, senders at the pixel pitch
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as kdb

from kapode import aer
from kapode import floorplan as fp
from kapode.layout import cmos
from kapode.layout.block import MARGIN, PITCH, label_pins, logic_block
from kapode.layout.compose import Item, compose
from kapode.layout.draw import LayoutError, layer, rect
from kapode.layout.logic import GRID, TAP, TAP_GAP
from kapode.schematic import fill, load_sizes

TEMPLATES = {
    "aer_arbiter2": ("schematics/aer_arbiter2.spice", "sizes/aer_arbiter2.toml"),
    "aer_sender":   ("schematics/aer_sender.spice", "sizes/aer_sender.toml"),
    "aer_control":  ("schematics/aer_control.spice", "sizes/aer_control.toml"),
}
EDGE_SIZES    = "sizes/aer_edge.toml"
ENCODER_SIZES = "sizes/aer_encoder.toml"

ARBITER_LEFT  = ["rp", "gp"]
ARBITER_RIGHT = ["r0", "r1", "g0", "g1"]
SENDER_LEFT   = ["g", "leaf", "sel_n", "q_n", "d_n", "bus_ack", "en", "rclr_n", "hold_n",
                 "rel_go", "vpu"]
SENDER_RIGHT  = ["ack", "req_n", "rst"]
LINE_OF       = {"ack": "ack_row", "req_n": "req_row_n", "rst": "rst_row"}
CONTROL_PARTS = 2       # the control is drawn as this many blocks, stacked in the column
CONTROL_PROBES = ["mgo", "xmutex_l0", "xmutex_l1"]
MOST_BELOW    = 30      # sender tracks tried below the lowest row line
CONTROL_PORTS = ["bus_ack", "rst_n", "row_req", "col_go", "col_want_in", "col_go_out",
                 "col_tree_in", "req_any_n", "rel_any_n", "req", "en", "rclr_n", "hold_n",
                 "rel_go"]


# ============================================================================
# Netlists
# ============================================================================

def library(size=None):
    """Subcircuits of the hand-drawn cells, and of the edge of a size."""
    found = {}
    for template, sizes in TEMPLATES.values():
        found.update(cmos.subcircuits(fill(Path(template).read_text(), load_sizes(sizes))))
    if size:
        found.update(cmos.subcircuits(aer.tree(size)))
        found.update(cmos.subcircuits(aer.encoder(size, load_sizes(ENCODER_SIZES))))
        found.update(cmos.subcircuits(aer.edge(size, load_sizes(EDGE_SIZES))))
    return found


def ports_of(found, cell):
    return found[cell][0]


def gates(fets):
    """Channel-connected groups of transistors, in netlist order."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for fet in fets:
        ends = [net for net in fet.ends() if net not in ("vdd", "vss")]
        for net in ends[1:]:
            parent[root(net)] = root(ends[0])
    groups = {}
    for fet in fets:
        ends = [net for net in fet.ends() if net not in ("vdd", "vss")]
        groups.setdefault(root(ends[0]), []).append(fet)
    return list(groups.values())


def diffusion_nets(group):
    return {net for fet in group for net in fet.ends()} - {"vdd", "vss"}


def outside(fets, others):
    """Nets of a group that other transistors or ports use."""
    inner = {net for fet in fets for net in (fet.drain, fet.gate, fet.source)}
    used = {net for fet in others for net in (fet.drain, fet.gate, fet.source)}
    return sorted((inner & used) - {"vdd", "vss"})


# ============================================================================
# Blocks
# ============================================================================

def arbiter_block(layout, found, name="aer_arbiter2", left=ARBITER_LEFT, right=ARBITER_RIGHT,
                  reverse=False):
    """Every drawing of the arbiter, with its devices laid in netlist order or reversed."""
    fets = cmos.flatten(found, "aer_arbiter2")
    return logic_block(layout, name, fets[::-1] if reverse else fets, left=left, right=right)


def flipped_arbiter_block(layout, found):
    """The arbiter facing the other way: its children on the left, its parent on the right.

    The devices are laid in the reverse order, so that each port's track
    stays short at the side that it leaves by.
    """
    return arbiter_block(layout, found, "aer_arbiter2_flipped", left=ARBITER_RIGHT,
                         right=ARBITER_LEFT, reverse=True)


def packed_arbiter_block(layout, found):
    """The arbiter with every port on its right, for a column that holds a whole tree."""
    return arbiter_block(layout, found, "aer_arbiter2_packed", left=[],
                         right=ARBITER_LEFT + ARBITER_RIGHT)


def sender_block(layout, found, name="aer_sender"):
    """Sender strip in the logic band of one pixel pitch, its lines on fixed tracks.

    The NMOS row lies below the row lines and the PMOS row above them, as close
    as the channel allows, so that no gate runs far on poly. Of the placements
    that put the lines on tracks and keep the cell inside the pitch, the
    strip of least height is drawn, and of two as tall the one with fewer
    tracks below the lines.
    """
    fets = cmos.flatten(found, "aer_sender")
    n_width = max(fet.w for fet in fets if fet.kind == "n")
    p_width = max(fet.w for fet in fets if fet.kind == "p")
    first = round(math.ceil(round((n_width + MARGIN) / GRID, 6)) * GRID, 3)
    lowest = min(fp.ROW_LINES[line] for line in LINE_OF.values())
    steps = {net: (fp.ROW_LINES[line] - lowest) / PITCH for net, line in LINE_OF.items()}
    for net, step in steps.items():
        if abs(step - round(step)) > 1e-6:
            raise LayoutError(f"row line {net} is off the sender tracks")
    rail = TAP_GAP + TAP
    best = None
    for below in range(MOST_BELOW + 1):
        origin = round(lowest - first - below * PITCH, 3)
        if origin - rail < -1e-6:
            break
        fixed = {net: below + round(step) for net, step in steps.items()}
        trial = f"{name}_trial"
        try:
            block = logic_block(layout, trial, fets, left=SENDER_LEFT, right=SENDER_RIGHT,
                                fixed=fixed, first=first)
        except LayoutError as error:
            if layout.cell(trial):
                layout.delete_cell(layout.cell(trial).cell_index())
            if "no strip" in str(error) or "no room" in str(error):
                continue
            raise
        top = round(origin + block.box.top, 3)
        height = round(block.vdd_y - block.vss_y, 3)
        if top <= fp.PITCH_Y + 1e-6 and (best is None or height < best[0] - 1e-6):
            if best is not None:
                layout.delete_cell(best[1].cell.cell_index())
            block.cell.name = name
            best = (height, block, origin)
        else:
            layout.delete_cell(block.cell.cell_index())
    if best is None:
        raise LayoutError(f"{name}: no strip fits the pitch with its lines on tracks")
    _, block, origin = best
    block.origin = origin
    # the well reaches the pitch edge, where the mirrored neighbour's meets it
    well = kdb.Region(block.cell.begin_shapes_rec(layer(layout, "nwell"))).bbox().to_dtype(
        layout.dbu)
    rect(block.cell, "nwell", round(well.left, 3), round(well.top - 0.5, 3), round(well.right, 3),
         round(fp.PITCH_Y - origin, 3))
    return block


def control_block(layout, found, name="aer_control"):
    fets = cmos.flatten(found, "aer_control")
    return logic_block(layout, name, fets, left=CONTROL_PORTS[:7], right=CONTROL_PORTS[7:])


def split_items(layout, fets, name, parts, ports, left, nets, want, cell=None):
    """A netlist cut into parts of whole channel-connected groups, one block each.

    The parts hold about equal numbers of transistors, in netlist order.
    ports are the cell's own, named on the left side when in left and on the
    right otherwise, and nets maps them to the composite's nets. A net that
    two parts share leaves on the right as NAME_net. Returns the items,
    named NAME_a, NAME_b and so on, whose blocks are CELL_a, CELL_b and so
    on, and the shared nets.
    """
    groups = gates(fets)
    if parts < 1 or parts > len(groups):
        raise LayoutError(f"{name}: {len(groups)} groups cannot make {parts} parts")
    chunks, done = [[] for _ in range(parts)], 0
    for index, group in enumerate(groups):
        part = min(parts - 1, int(done * parts / len(fets)))
        part = max(part, parts - (len(groups) - index))
        chunks[part] += group
        done += len(group)
    if any(not chunk for chunk in chunks):
        raise LayoutError(f"{name}: a part of {parts} holds no transistor")
    shared = set()
    for chunk in chunks:
        others = [fet for fet in fets if fet not in chunk]
        shared |= set(outside(chunk, others))
    shared -= set(ports)
    items = []
    for index, chunk in enumerate(chunks):
        inner = diffusion_nets(chunk) | {fet.gate for fet in chunk}
        own = [net for net in ports if net in inner]
        crossing = _by_number(net for net in inner if net in shared)
        block = gate_block(layout, f"{cell or name}_{chr(97 + index)}", chunk,
                           left=[net for net in own if net in left],
                           right=[net for net in own if net not in left] + crossing)
        mapping = {net: nets[net] for net in own}
        mapping.update({net: f"{name}_{net}" for net in crossing})
        items.append(Item(block, f"{name}_{chr(97 + index)}", mapping, want=want, late=True))
    return items, shared


def gate_block(layout, name, fets, left=(), right=()):
    return logic_block(layout, name, fets, left=list(left), right=list(right))


# ============================================================================
# Cells
# ============================================================================

def arbiter(layout):
    found = library()
    block = arbiter_block(layout, found)
    label_pins(block, ports_of(found, "aer_arbiter2"))
    return block.cell


def sender(layout):
    found = library()
    block = sender_block(layout, found)
    rect(block.cell, "boundary", block.rails[0], -block.origin, block.rails[1],
         round(fp.PITCH_Y - block.origin, 3))
    label_pins(block, ports_of(found, "aer_sender"))
    return block.cell


def control(layout):
    found = library()
    block = control_block(layout, found)
    label_pins(block, ports_of(found, "aer_control"))
    return block.cell


def _tree_items(size, requests, grants, root, prefix=""):
    """(level, name, nets, centre) of each arbiter, the root first.

    An arbiter wants the centre of the lines that it serves, so that a
    column of them keeps each request and grant trunk short.
    """
    levels = aer.bits_of(size)
    below_r, below_g = requests, grants
    found = []
    for level in range(1, levels + 1):
        count = size >> level
        if level == levels:
            up_r = up_g = [root] * count
        else:
            up_r = [f"{prefix}rq{level}_{index}" for index in range(count)]
            up_g = [f"{prefix}gr{level}_{index}" for index in range(count)]
        for index in range(count):
            nets = {"r0": below_r[2 * index], "r1": below_r[2 * index + 1],
                    "g0": below_g[2 * index], "g1": below_g[2 * index + 1],
                    "rp": up_r[index], "gp": up_g[index]}
            centre = round(fp.PITCH_Y * (1 << level) * (index + 0.5), 3)
            found.append((level, f"{prefix}xa{level}_{index}", nets, centre))
        below_r, below_g = up_r, up_g
    return found[::-1]


def tree(layout, size):
    """The upper levels packed in one column, the leaf level in the next."""
    found = library()
    leaf = arbiter_block(layout, found)
    packed = packed_arbiter_block(layout, found)
    upper, lower = [], []
    for level, name, nets, centre in _tree_items(size, aer.bus("r", size), aer.bus("g", size),
                                                 "root"):
        if level == 1:
            lower.append(Item(leaf, name, nets, want=centre))
        else:
            upper.append(Item(packed, name, nets, want=centre))
    outer = aer.bus("r", size) + aer.bus("g", size)
    made = compose(layout, f"aer_tree{size}", [upper, lower], ports=["root"], outer=outer)
    return made.cell


def _bit_of(group, prefix=""):
    """Address bit that a group of the encoder drives."""
    for net in diffusion_nets(group):
        name = net[len(prefix):] if net.startswith(prefix) else net
        for head in ("addr_n", "addr"):
            digits = name[len(head):].split("_")[0] if name.startswith(head) else ""
            if digits.isdigit():
                return int(digits)
    raise LayoutError(f"encoder group of {group[0].name} drives no address bit")


def _by_number(nets):
    return sorted(nets, key=lambda net: (len(net), net))


def _encoder_items(layout, size, fets, prefix="", inputs="right"):
    """One block for each address bit, its selects on the inputs side."""
    groups = gates(fets)
    items = []
    for bit in range(aer.bits_of(size)):
        members = [fet for group in groups if _bit_of(group, prefix) == bit for fet in group]
        out = f"addr{bit}"
        sels = _by_number({fet.gate for fet in members if fet.gate.startswith("sel_n")})
        if inputs == "right":
            block = gate_block(layout, f"{prefix}encoder_bit{bit}", members, left=[out],
                               right=sels)
        else:
            block = gate_block(layout, f"{prefix}encoder_bit{bit}", members, left=[out] + sels)
        items.append(Item(block, f"{prefix}bit{bit}", {net: net for net in sels + [out]},
                          want=fp.PITCH_Y * size / 2, late=True))
    return items


def encoder(layout, size):
    found = library(size)
    fets = cmos.flatten(found, f"aer_encoder{size}")
    items = _encoder_items(layout, size, fets, inputs="left")
    ports = aer.bus("sel_n", size) + aer.bus("addr", aer.bits_of(size))
    made = compose(layout, f"aer_encoder{size}", [items], ports=ports)
    return made.cell


def _instance(found, cell, name):
    """Port -> net of one instance line of a cell."""
    for words in found[cell][1]:
        if words[0] == name:
            plain = [word for word in words[1:] if "=" not in word]
            return dict(zip(ports_of(found, plain[-1]), plain[:-1]))
    raise LayoutError(f"{cell} has no instance {name}")


def probes(size, crossing=(), parts=()):
    """Nets that the edge benches probe, labelled in the top cell.

    An inner net of the control is found on the part that draws it, or on
    the wire between parts when two parts share it.
    """
    levels = aer.bits_of(size)
    found = {f"g{line}": f"g{line}" for line in range(size)}
    for level in range(1, levels):
        for index in range(size >> level):
            found[f"xtree_gr{level}_{index}"] = f"xtree_gr{level}_{index}"
    for level in range(1, levels + 1):
        for index in range(size >> level):
            for side in ("l0", "l1"):
                found[f"xtree_xa{level}_{index}:{side}"] = f"xtree_xa{level}_{index}_{side}"
    found.update({"rel_go": "rel_go", "root": "root", "leaf0": "leaf0",
                  "xs0:lreq": "xs0_lreq",
                  f"xtree_xa{levels}_0:gp_n": f"xtree_xa{levels}_0_gp_n"})
    for inner in CONTROL_PROBES:
        if inner in crossing:
            found[f"xctl_{inner}"] = f"xctl_{inner}"
            continue
        owners = [item.name for item in parts if inner in item.block.tracks]
        if len(owners) != 1:
            raise LayoutError(f"control probe {inner} is drawn on {len(owners)} parts")
        found[f"{owners[0]}:{inner}"] = f"xctl_{inner}"
    return found


def edge(layout, size):
    """The shared logic, the tree in one column, and the senders on the array side."""
    found = library(size)
    cell = f"aer_edge{size}"
    fets = cmos.flatten(found, cell)
    ports = ports_of(found, cell)

    # senders at the pitch, every other one mirrored as the pixel rows are
    sender = sender_block(layout, found)
    senders = []
    for line in range(size):
        nets = _instance(found, cell, f"xs{line}")
        mirror = line % 2 == 1
        origin = fp.PITCH_Y * (line + 1) - sender.origin if mirror else \
            fp.PITCH_Y * line + sender.origin
        senders.append(Item(sender, f"xs{line}", nets, mirror=mirror, origin_y=round(origin, 3)))

    # tree, every arbiter in one column between the shared logic and the
    # senders; the levels face alternate sides, so that each request and
    # grant runs on one trunk of the channel between a child and its parent
    blocks = {1: arbiter_block(layout, found), 0: flipped_arbiter_block(layout, found)}
    tree_nets = _instance(found, cell, "xtree")
    requests = [tree_nets[f"r{line}"] for line in range(size)]
    grants = [tree_nets[f"g{line}"] for line in range(size)]
    arbiters = [Item(blocks[level % 2], name, nets, want=centre)
                for level, name, nets, centre in
                _tree_items(size, requests, grants, tree_nets["root"], "xtree_")]

    # control, encoder and the gates of the edge itself
    middle = fp.PITCH_Y * size / 2
    control_nets = _instance(found, cell, "xctl")
    parts, crossing = split_items(layout, cmos.flatten(found, "aer_control"), "xctl",
                                  CONTROL_PARTS, CONTROL_PORTS, CONTROL_PORTS[:7], control_nets,
                                  middle, cell="aer_control")
    shared = list(parts)
    shared += _encoder_items(layout, size, [fet for fet in fets if fet.name.startswith("xenc_")],
                             prefix="xenc_")
    top_level = [fet for fet in fets if not fet.name.startswith(("xs", "xtree_", "xctl_",
                                                                   "xenc_"))]
    for index, group in enumerate(_edge_groups(top_level)):
        others = [fet for fet in fets if fet not in group]
        used = set(outside(group, others)) | (diffusion_nets(group) & set(ports))
        left = _by_number(net for net in used if net in ports)
        right = _by_number(net for net in used if net not in ports)
        block = gate_block(layout, f"edge_gates{index}", group, left=left, right=right)
        shared.append(Item(block, f"gates{index}", {net: net for net in left + right},
                           want=middle, late=True))

    made = compose(layout, cell, [shared, arbiters, senders],
                   ports=[net for net in ports if net not in ("vdd", "vss")
                          and not net.startswith(("req_n", "ack", "rst")) or net == "rst_n"],
                   outer=aer.bus("req_n", size) + aer.bus("ack", size) + aer.bus("rst", size),
                   probes=probes(size, crossing, parts))
    return made.cell


def _edge_groups(fets):
    """The edge's own gates: chip request, release and root buffers."""
    groups = {"req": [], "rel": [], "root": []}
    for group in gates(fets):
        nets = diffusion_nets(group)
        key = "req" if any(net.startswith("req_any") for net in nets) else \
            "rel" if any(net.startswith("rel_any") for net in nets) else "root"
        groups[key] += group
    return [group for group in groups.values() if group]


def edge_rc(layout, size):
    """The edge alone in a top cell of its own, with its port pins copied up.

    The cell is extracted with resistance for the delay row, while the edge
    itself stays on capacitance for the pattern benches.
    """
    inner = edge(layout, size)
    top = layout.create_cell(f"aer_edge{size}_rc")
    top.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))
    ports = set(ports_of(library(size), f"aer_edge{size}"))
    copied = set()
    for metal in ("met1", "met2", "met3", "met4"):
        labels = inner.shapes(layer(layout, f"{metal}_label"))
        pins = kdb.Region(inner.shapes(layer(layout, f"{metal}_pin")))
        for text in labels.each():
            if text.text_string not in ports:
                continue
            spot = kdb.Region(kdb.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1,
                                      text.text.y + 1))
            under = pins.interacting(spot)
            if under.is_empty():
                raise LayoutError(f"aer_edge{size}: port {text.text_string} has no pin shape")
            top.shapes(layer(layout, f"{metal}_pin")).insert(under)
            top.shapes(layer(layout, f"{metal}_label")).insert(text.text)
            copied.add(text.text_string)
    missing = sorted(ports - copied)
    if missing:
        raise LayoutError(f"aer_edge{size}_rc: no pin for {' '.join(missing)}")
    return top
