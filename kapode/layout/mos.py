# ----------------------------------------------------------------------------
# mos.py : finger rows, transistor, matched pair and mirror
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from kapode import tech
from kapode.layout.draw import Box, LayoutError, centres, check_size, grid_down, rect
from kapode.layout.via import cut, pad

R = tech.RULES

# ============================================================================
# Row geometry (um)
# ============================================================================

REGION      = round(R["licon.1"] + 2 * R["licon.11"] + 0.08, 3)   # 0.36, one contact column
ISLAND_GAP  = 0.40                                                 # above difftap.3
HEAD_GAP    = round(R["licon.14"] + 0.08, 3)                       # 0.27, diff to gate contact
STRIP       = round(R["via.1a"] + 2 * R["via.4a"], 3)              # 0.26, met1 over a column
TRACK       = round(R["via2.1a"] + 2 * R["via2.4"], 3)             # 0.28, met2 track
TRACK_PITCH = round(TRACK + R["m2.2"], 3)                          # 0.42

# the gate contact pad must clear both strips beside it (m1.2)
MIN_EXIT_L = 0.50


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass
class Row:
    """A drawn finger row and the places a parent connects to."""
    cell: object
    kind: str
    body: str
    tracks: dict = field(default_factory=dict)     # net -> track centre y
    span: tuple = (0.0, 0.0)                         # track x extent
    gate_side: dict = field(default_factory=dict)  # gate net -> "top" or "bottom"
    fingers: dict = field(default_factory=dict)    # device -> finger count

    @property
    def box(self):
        found = self.cell.dbbox()
        return Box(found.left, found.bottom, found.right, found.top)


def _islands(devices, pattern):
    """Split a finger pattern into diffusion islands with shared regions."""
    islands = []
    regions, gates = None, []
    for label in pattern:
        if label not in devices:
            raise LayoutError(f"pattern letter {label!r} names no device")
        device = devices[label]
        if regions is not None and regions[-1] not in (device.drain, device.source):
            islands.append((regions, gates))
            regions = None
        if regions is None:
            regions, gates = [device.drain], []
        left = regions[-1]
        regions.append(device.source if left == device.drain else device.drain)
        gates.append(label)
    if regions is not None:
        islands.append((regions, gates))
    return islands


def finger_row(layout, name, kind, w, l, devices, pattern, body,
               dummies=False, vt="svt"):
    """Fingers of one or more devices on a row, contacted and strapped.

    devices maps a pattern letter to a Device. Regions between fingers are
    shared wherever the nets allow, which gives shared-source interdigitation
    for patterns such as ABBA. Every source and drain net gets a met2 track
    across the row, and every gate net a track over its contact bar.
    """
    if kind not in ("n", "p"):
        raise LayoutError(f"device kind {kind!r} is neither n nor p")
    if vt not in ("svt", "hvt") or (vt == "hvt" and kind == "n"):
        raise LayoutError(f"{name}: no {vt} flavour of the {kind} device is drawn")
    model = tech.NFET if kind == "n" else (tech.PFET_HVT if vt == "hvt" else tech.PFET)
    check_size(f"{name} finger width", w, tech.MIN_W[model])
    check_size(f"{name} gate length", l, tech.MIN_L[model])
    if l < MIN_EXIT_L:
        raise LayoutError(f"{name}: gate length {l} um is below {MIN_EXIT_L} um, "
                          "where the gate contact no longer fits between the strips")
    if not pattern:
        raise LayoutError(f"{name}: empty finger pattern")

    active = _islands(devices, pattern)
    dummy = ([body, body], [None])
    islands = ([dummy] if dummies else []) + active + ([dummy] if dummies else [])

    gate_nets = []
    for label in pattern:
        if devices[label].gate not in gate_nets:
            gate_nets.append(devices[label].gate)
    if len(gate_nets) > 2:
        raise LayoutError(f"{name}: {len(gate_nets)} gate nets, a row takes two")
    side = {gate_nets[0]: "top"}
    if len(gate_nets) == 2:
        side[gate_nets[1]] = "bottom"

    cell = layout.create_cell(name)

    # x positions of regions and gates
    regions, gates = [], []
    x = 0.0
    for number, (nets, labels) in enumerate(islands):
        if number:
            x += ISLAND_GAP
        start = x
        for index, net in enumerate(nets):
            regions.append((x, net, labels[0] is None))
            x += REGION
            if index < len(labels):
                gates.append((x, labels[index]))
                x += l
        rect(cell, "diff", start, 0.0, x, w)
    right = x

    # track heights
    bar_top = w + HEAD_GAP + tech.RULES["licon.1"] / 2
    bar_bottom = -HEAD_GAP - tech.RULES["licon.1"] / 2
    tracks = {gate_nets[0]: bar_top}
    if len(gate_nets) == 2:
        tracks[gate_nets[1]] = bar_bottom
    inner = bar_bottom + TRACK_PITCH
    spare = []
    while inner <= bar_top - TRACK_PITCH + 1e-9:
        spare.append(round(inner, 3))
        inner += TRACK_PITCH
    above = bar_top
    for _, net, _ in regions:
        if net in tracks:
            continue
        if spare:
            tracks[net] = spare.pop(0)
        else:
            above += TRACK_PITCH
            tracks[net] = round(above, 3)
    for net in tracks:
        tracks[net] = grid_down(tracks[net])

    _draw_contacts(cell, regions, tracks, w)
    _draw_gates(cell, gates, devices, side, tracks, w, l, bar_top, bar_bottom)

    # met2 tracks
    for net, y in tracks.items():
        rect(cell, "met2", 0.0, y - TRACK / 2, right, y + TRACK / 2)

    # implants
    implant = "nsdm" if kind == "n" else "psdm"
    margin = R["nsd.5a"]
    rect(cell, implant, -margin, -margin, right + margin, w + margin)
    if vt == "hvt":
        rect(cell, "hvtp", -R["hvtp.4"], -R["hvtp.4"], right + R["hvtp.4"], w + R["hvtp.4"])

    fingers = {}
    for label in pattern:
        fingers[devices[label].name] = fingers.get(devices[label].name, 0) + 1
    return Row(cell, kind, body, tracks, (0.0, right), side, fingers)


def _draw_contacts(cell, regions, tracks, w):
    licon = R["licon.1"]
    for left, net, _ in regions:
        x = left + REGION / 2
        rows = centres(0.0, w, licon, R["licon.2"], R["licon.5c"])
        if not rows:
            raise LayoutError(f"finger width {w} um holds no contact")
        for y in rows:
            cut(cell, "licon", x, y)
        li_bottom = rows[0] - licon / 2 - R["li.5"]
        li_top = rows[-1] + licon / 2 + R["li.5"]
        rect(cell, "li", x - licon / 2, li_bottom, x + licon / 2, li_top)
        mcons = centres(li_bottom, li_top, R["ct.1"], R["ct.2"], 0.0)
        for y in mcons:
            cut(cell, "mcon", x, y)

        # strip over every track, with a via on its own net
        y_via = tracks[net]
        reach = tech.RULES["via.1a"] / 2 + R["via.5a"]
        low = min(min(tracks.values()) - reach, mcons[0] - R["ct.1"] / 2 - R["m1.5"])
        high = max(max(tracks.values()) + reach, mcons[-1] + R["ct.1"] / 2 + R["m1.5"])
        rect(cell, "met1", x - STRIP / 2, low, x + STRIP / 2, high)
        cut(cell, "via", x, y_via)


def _draw_gates(cell, gates, devices, side, tracks, w, l, bar_top, bar_bottom):
    licon = R["licon.1"]
    endcap = R["poly.8"]
    head_top = w + HEAD_GAP + licon + R["licon.8a"]
    head_bottom = -HEAD_GAP - licon - R["licon.8a"]
    bars = {}
    npc = {}
    dummy_heads = []

    for left, label in gates:
        if label is None:
            where, net = "top", None
        else:
            net = devices[label].gate
            where = side[net]
        bottom = head_bottom if where == "bottom" else -endcap
        top = head_top if where == "top" else w + endcap
        rect(cell, "poly", left, bottom, left + l, top)

        y = bar_top if where == "top" else bar_bottom
        heads = centres(left, left + l, licon, R["licon.2"], R["licon.8a"])
        for x in heads:
            cut(cell, "licon", x, y)
        span = (heads[0] - licon / 2, heads[-1] + licon / 2)
        low, high = npc.get(where, (span[0], span[1]))
        npc[where] = (min(low, span[0]), max(high, span[1]))

        centre = grid_down(left + l / 2)
        if label is None:
            dummy_heads.append((left, span, y))
            continue
        low, high = bars.get(net, (span[0], span[1]))
        bars[net] = (min(low, span[0]), max(high, span[1]))

        # contact pad from the bar up to the gate track
        cut(cell, "mcon", centre, y)
        pad(cell, "met1", centre, y)
        cut(cell, "via", centre, y)

    for net, (low, high) in bars.items():
        y = tracks[net]
        rect(cell, "li", low - R["li.5"], y - licon / 2, high + R["li.5"], y + licon / 2)

    # dummy gates tie to their own strips on either side
    for left, span, y in dummy_heads:
        rect(cell, "li", span[0] - R["li.5"], y - licon / 2, span[1] + R["li.5"], y + licon / 2)
        centre = grid_down(left + l / 2)
        cut(cell, "mcon", centre, y)
        strip_left = left - REGION / 2 - STRIP / 2
        strip_right = left + l + REGION / 2 + STRIP / 2
        rect(cell, "met1", strip_left, y - 0.16, strip_right, y + 0.16)

    margin = R["licon.15"]
    for where, (low, high) in npc.items():
        y = bar_top if where == "top" else bar_bottom
        rect(cell, "npc", low - margin, y - licon / 2 - margin, high + margin, y + licon / 2 + margin)


# ============================================================================
# Primitives
# ============================================================================

def mos(layout, name, kind, w, l, fingers, drain, gate, source, body, vt="svt"):
    """One transistor of several fingers with alternating drain and source."""
    devices = {"A": Device(name, drain, gate, source)}
    return finger_row(layout, f"mos_{name}", kind, w, l, devices, "A" * fingers, body, vt=vt)


def matched_pair(layout, name, kind, w, l, first, second, body, pattern="ABBA"):
    """Two devices interdigitated about a shared source, with end dummies."""
    devices = {"A": first, "B": second}
    if first.source != second.source:
        raise LayoutError(f"{name}: a matched pair shares its source")
    return finger_row(layout, f"matched_pair_{name}", kind, w, l, devices, pattern, body,
                      dummies=True)


def mirror(layout, name, kind, w, l, diode, copies, body, pattern="ABBA"):
    """A diode device and its copies interdigitated, with end dummies."""
    if diode.gate != diode.drain:
        raise LayoutError(f"{name}: the mirror diode needs its gate on its drain")
    devices = {"A": diode}
    for index, copy in enumerate(copies):
        if copy.gate != diode.gate or copy.source != diode.source:
            raise LayoutError(f"{name}: copy {copy.name} does not share gate and source")
        devices[chr(ord("B") + index)] = copy
    return finger_row(layout, f"mirror_{name}", kind, w, l, devices, pattern, body,
                      dummies=True)
