# ----------------------------------------------------------------------------
# aer.py : AER edge layouts, senders at the pixel pitch
# ----------------------------------------------------------------------------

from pathlib import Path

from kapode import aer
from kapode import floorplan as fp
from kapode.layout import cmos
from kapode.layout.block import MARGIN, PITCH, label_pins, logic_block
from kapode.layout.compose import Item, compose
from kapode.layout.draw import LayoutError, rect
from kapode.layout.logic import TAP, TAP_GAP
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

def arbiter_block(layout, found, name="aer_arbiter2"):
    return logic_block(layout, name, cmos.flatten(found, "aer_arbiter2"),
                       left=ARBITER_LEFT, right=ARBITER_RIGHT)


def sender_block(layout, found, name="aer_sender"):
    """Sender strip of one pixel pitch, its rails on the cell's top and bottom."""
    fets = cmos.flatten(found, "aer_sender")
    origin = round(TAP_GAP + TAP / 2, 3)
    n_width = max(fet.w for fet in fets if fet.kind == "n")
    p_width = max(fet.w for fet in fets if fet.kind == "p")
    lines = {net: round(fp.ROW_LINES[line] - origin, 3) for net, line in LINE_OF.items()}
    lowest = min(lines.values())
    first = lowest - int((lowest - n_width - MARGIN) / PITCH) * PITCH
    p_top = round(fp.PITCH_Y - 2 * origin, 3)
    count = int((p_top - p_width - MARGIN - first) / PITCH + 1e-6) + 1
    fixed = {}
    for net, y in lines.items():
        index = (y - first) / PITCH
        if abs(index - round(index)) > 1e-6:
            raise LayoutError(f"row line {net} at {y} um is off the sender tracks")
        fixed[net] = round(index)
    block = logic_block(layout, name, fets, left=SENDER_LEFT, right=SENDER_RIGHT, fixed=fixed,
                        first=round(first, 3), count=count, p_top=p_top)
    block.origin = origin
    return block


def control_block(layout, found, name="aer_control"):
    fets = cmos.flatten(found, "aer_control")
    return logic_block(layout, name, fets, left=CONTROL_PORTS[:7], right=CONTROL_PORTS[7:])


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


def _tree_columns(arbiter, size, requests, grants, root, prefix=""):
    """Arbiter columns from the root to the leaves, centred on their lines."""
    levels = aer.bits_of(size)
    below_r, below_g = requests, grants
    columns = []
    for level in range(1, levels + 1):
        count = size >> level
        if level == levels:
            up_r = up_g = [root] * count
        else:
            up_r = [f"{prefix}rq{level}_{index}" for index in range(count)]
            up_g = [f"{prefix}gr{level}_{index}" for index in range(count)]
        items = []
        for index in range(count):
            nets = {"r0": below_r[2 * index], "r1": below_r[2 * index + 1],
                    "g0": below_g[2 * index], "g1": below_g[2 * index + 1],
                    "rp": up_r[index], "gp": up_g[index]}
            centre = fp.PITCH_Y * (1 << level) * (index + 0.5)
            items.append(Item(arbiter, f"{prefix}xa{level}_{index}", nets, want=centre))
        columns.append(items)
        below_r, below_g = up_r, up_g
    return columns[::-1]


def tree(layout, size):
    found = library()
    block = arbiter_block(layout, found)
    columns = _tree_columns(block, size, aer.bus("r", size), aer.bus("g", size), "root")
    outer = aer.bus("r", size) + aer.bus("g", size)
    made = compose(layout, f"aer_tree{size}", columns, ports=["root"], outer=outer)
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
                          want=fp.PITCH_Y * size / 2))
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


def probes(size):
    """Nets that the edge benches probe, labelled in the top cell."""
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
                  "xctl:mgo": "xctl_mgo", "xctl:xmutex_l0": "xctl_xmutex_l0",
                  "xctl:xmutex_l1": "xctl_xmutex_l1", "xs0:lreq": "xs0_lreq",
                  f"xtree_xa{levels}_0:gp_n": f"xtree_xa{levels}_0_gp_n"})
    return found


def edge(layout, size):
    """Senders on the array side, the tree in columns, the shared logic last."""
    found = library(size)
    cell = f"aer_edge{size}"
    fets = cmos.flatten(found, cell)
    ports = ports_of(found, cell)

    # senders at the pitch, every other one mirrored to share its rails
    sender = sender_block(layout, found)
    senders = []
    for line in range(size):
        nets = _instance(found, cell, f"xs{line}")
        mirror = line % 2 == 1
        origin = fp.PITCH_Y * (line + 1) - sender.origin if mirror else \
            fp.PITCH_Y * line + sender.origin
        senders.append(Item(sender, f"xs{line}", nets, mirror=mirror, origin_y=round(origin, 3)))

    # tree
    arbiter = arbiter_block(layout, found)
    tree_nets = _instance(found, cell, "xtree")
    requests = [tree_nets[f"r{line}"] for line in range(size)]
    grants = [tree_nets[f"g{line}"] for line in range(size)]
    columns = _tree_columns(arbiter, size, requests, grants, tree_nets["root"], "xtree_")

    # control, encoder and the gates of the edge itself
    middle = fp.PITCH_Y * size / 2
    control_nets = _instance(found, cell, "xctl")
    shared = [Item(control_block(layout, found), "xctl", control_nets, want=middle)]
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
                           want=middle))

    made = compose(layout, cell, [shared] + columns + [senders],
                   ports=[net for net in ports if net not in ("vdd", "vss")
                          and not net.startswith(("req_n", "ack", "rst")) or net == "rst_n"],
                   outer=aer.bus("req_n", size) + aer.bus("ack", size) + aer.bus("rst", size),
                   probes=probes(size))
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
