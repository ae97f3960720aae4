# ----------------------------------------------------------------------------
# logic.py : complementary gate strip with a routed channel
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as kdb

from kapode import tech
from kapode.layout.draw import LayoutError, centres, check_size, grid_down, layer, rect
from kapode.layout.via import cut

R = tech.RULES

# ============================================================================
# Geometry (um)
# ============================================================================

WIDE       = 0.53    # region whose li rises beside a gate contact (li.1 + li.3 apart)
NARROW     = 0.36    # region whose li runs to a rail only
BREAK      = 0.30    # diffusion break between islands (difftap.3)
TAP_GAP    = 0.27    # diffusion to its rail tap (difftap.3)
TAP        = 0.34    # rail tap height
ENDCAP     = R["poly.8"]
CLEAR      = 0.275   # gate contact centre to diffusion (licon.14 and half a licon)
PAD_X      = round(R["licon.1"] + 2 * R["licon.8"], 3)     # 0.27, poly under a gate contact
PAD_Y      = round(R["licon.1"] + 2 * R["licon.8a"], 3)    # 0.33
TRACK      = 0.26    # met1 track, holds an mcon or a via
TRACK_END  = 0.16    # track past its outermost mcon or via (via.5a)
TRACK_MIN  = 0.40    # shortest track (m1.6)
CUT_PITCH  = round(R["ct.1"] + R["ct.2"], 3)               # 0.36, closest mcons on a track
TRACK_GAP  = round(2 * TRACK_END + R["m1.2"], 3)           # pin spans sharing a track
NPC_MARGIN = R["licon.15"]
HALF_LI    = R["li.1"] / 2
GRID       = tech.GRID * tech.DBU
END_REACH  = 0.30    # port past the strip end, where a wire leaves it

# separation in tracks where a row's wire meets the other row's wire
REGION_SEP = 1       # li ends, li.3 over one pitch
GATE_SEP   = 2       # poly pads, poly.2 needs more than one pitch


@dataclass(frozen=True)
class Gate:
    """One transistor finger in a strip column."""
    name: str
    net: str
    w: float
    l: float
    vt: str = "svt"


@dataclass(frozen=True)
class Break:
    """Diffusion break between islands, in um."""
    width: float = BREAK


@dataclass
class Strip:
    cell: object
    tracks: dict                 # net -> track centre y
    spans: dict                  # net -> (left, right) of its track
    cuts: dict                   # net -> x of each mcon on its track
    devices: list                # (name, kind, vt, w, l, drain, gate, source)
    n_top: float
    p_bottom: float
    p_top: float
    vss_y: float                 # rail centres
    vdd_y: float
    left: float
    right: float


@dataclass
class _Slot:
    kind: str                    # region, gate or break
    n: object = None
    p: object = None
    width: float = 0.0
    x0: float = 0.0
    wide: bool = False

    @property
    def x1(self):
        return round(self.x0 + self.width, 3)

    @property
    def centre(self):
        return round(self.x0 + grid_down(self.width / 2), 3)

    def item(self, row):
        return self.n if row == "n" else self.p


@dataclass
class _Pin:
    net: str
    slot: int
    row: str
    kind: str                    # region or gate


# ============================================================================
# Channel router
# ============================================================================

def route(spans, edges, count, fixed=None, forbidden=None, gap=TRACK_GAP):
    """Tracks of a channel by the left-edge rule under vertical constraints.

    spans maps a net to the (left, right) of its pins, edges holds
    (lower, upper, separation) pairs, where the lower net must lie at least
    separation tracks below the upper one. fixed pins nets to tracks, and
    forbidden keeps nets off some tracks. Returns net -> track index.
    """
    fixed = dict(fixed or {})
    forbidden = {net: set(tracks) for net, tracks in (forbidden or {}).items()}
    for net in list(fixed) + list(forbidden):
        if net not in spans:
            raise LayoutError(f"net {net} has no pins in the channel")
    below = {net: [] for net in spans}
    above = {net: [] for net in spans}
    for lower, upper, separation in edges:
        if lower == upper:
            raise LayoutError(f"net {lower} must lie below itself")
        below[upper].append((lower, separation))
        above[lower].append((upper, separation))

    # latest track each net may take, from the fixed nets above it
    latest = {}

    def bound(net, trail=()):
        if net in trail:
            raise LayoutError(f"the channel constraints form a cycle through {' '.join(trail + (net,))}")
        if net in latest:
            return latest[net]
        limit = fixed.get(net, count - 1)
        for upper, separation in above[net]:
            limit = min(limit, bound(upper, trail + (net,)) - separation)
        latest[net] = limit
        return limit

    for net in spans:
        bound(net)

    track_of = {}
    for track in range(count):
        used = []
        for net, index in fixed.items():
            if index == track:
                used.append(spans[net])
                track_of[net] = track
        ready = []
        for net in spans:
            if net in track_of or net in fixed:
                continue
            if track in forbidden.get(net, ()):
                continue
            if all(lower in track_of and track_of[lower] + separation <= track
                   for lower, separation in below[net]):
                ready.append(net)
        ready.sort(key=lambda net: (latest[net] > track, spans[net][0], net))
        for net in ready:
            left, right = spans[net]
            if all(right + gap <= other_left or other_right + gap <= left
                   for other_left, other_right in used):
                used.append((left, right))
                track_of[net] = track
        for net in spans:
            if net not in track_of and latest[net] <= track:
                raise LayoutError(f"net {net} found no track at or below {latest[net]}")
    for net, index in fixed.items():
        for lower, separation in below[net]:
            if track_of[lower] + separation > index:
                raise LayoutError(f"net {lower} cannot lie below the fixed net {net}")
    missing = sorted(set(spans) - set(track_of))
    if missing:
        raise LayoutError(f"the channel of {count} tracks has no room for {' '.join(missing)}")
    return track_of


# ============================================================================
# Columns
# ============================================================================

def _slots(columns):
    slots = []
    for item in columns:
        if isinstance(item, Break):
            if not slots or slots[-1].kind != "region":
                raise LayoutError("a break must follow a region")
            check_size("break", item.width, BREAK)
            slots.append(_Slot("break", width=item.width))
            continue
        if not isinstance(item, tuple) or len(item) != 2:
            raise LayoutError(f"column {item!r} is not an (n, p) pair")
        kind = "region" if not slots or slots[-1].kind != "region" else "gate"
        for entry in item:
            if kind == "region" and entry is not None and not isinstance(entry, str):
                raise LayoutError(f"column {len(slots)} needs region nets, got {item!r}")
            if kind == "gate" and entry is not None and not isinstance(entry, Gate):
                raise LayoutError(f"column {len(slots)} needs gates, got {item!r}")
        slots.append(_Slot(kind, *item))
    if not slots or slots[-1].kind != "region":
        raise LayoutError("a strip starts and ends with a region column")
    return slots


def _widths(slots, row):
    """Diffusion width of each half region and each gate column of one row."""
    halves = {}
    for index, slot in enumerate(slots):
        if slot.kind != "region" or slot.item(row) is None:
            continue
        sides = []
        for step in (-1, 1):
            neighbour = index + step
            gate = slots[neighbour].item(row) if 0 <= neighbour < len(slots) \
                and slots[neighbour].kind == "gate" else None
            sides.append(gate.w if gate else None)
        halves[index] = sides

    # a missing gate between two regions of one net continues the diffusion
    across = {}
    for index, slot in enumerate(slots):
        if slot.kind != "gate":
            continue
        gate = slot.item(row)
        left, right = slots[index - 1].item(row), slots[index + 1].item(row)
        if gate is not None:
            if left is None or right is None:
                raise LayoutError(f"{gate.name} lacks a source or drain region")
            continue
        if left is not None and right is not None:
            if left != right:
                raise LayoutError(f"column {index} of row {row} joins {left} to {right} "
                                  "with no gate, put a break there")
            across[index] = None

    for index, sides in halves.items():
        if sides[0] is None and sides[1] is None and index - 1 not in across \
                and index + 1 not in across:
            raise LayoutError(f"region {slots[index].item(row)} of row {row} has no gate")
    for _ in range(len(slots)):
        for index in across:
            left = halves[index - 1][1] or halves[index - 1][0]
            right = halves[index + 1][0] or halves[index + 1][1]
            width = min(value for value in (left, right) if value) if left or right else None
            across[index] = width
            if halves[index - 1][1] is None:
                halves[index - 1][1] = width
            if halves[index + 1][0] is None:
                halves[index + 1][0] = width
    for index, sides in halves.items():
        if sides[0] is None:
            sides[0] = sides[1]
        if sides[1] is None:
            sides[1] = sides[0]
        if sides[0] is None:
            raise LayoutError(f"region {slots[index].item(row)} of row {row} has no width")
    return halves, across


# ============================================================================
# Strip
# ============================================================================

def strip(layout, name, columns, first, pitch, count, p_top, rails=("vss", "vdd"),
          ports=None, fixed=None, reserved=(), span=None, well=None, implant=None,
          labels=True):
    """A row of NMOS under a row of PMOS, gates in shared columns, one channel.

    columns alternate region pairs (n net, p net) and gate pairs (Gate or
    None), with Break items between islands. The channel between the rows
    holds count met1 tracks from first at the given pitch, above the NMOS
    diffusion bottom at y = 0. The PMOS diffusion tops lie at p_top. ports
    maps nets to x positions where a parent drops a via onto the track,
    or to "left" or "right" for a via just past that end of the strip,
    fixed pins nets to track indices, and nets with ports stay off the
    reserved tracks. span sets the x extent of the rails, well the left,
    right and top of the nwell, and implant the left and right of the rail
    implants and the top of the supply rail's, where a mirrored neighbour
    shares them.
    """
    ground, supply = rails
    rail_of = {"n": ground, "p": supply}
    slots = _slots(columns)
    ports = {net: list(xs) for net, xs in (ports or {}).items()}

    # diffusion widths and device list
    widths = {row: _widths(slots, row) for row in ("n", "p")}
    devices = []
    for index, slot in enumerate(slots):
        if slot.kind != "gate":
            continue
        for row in ("n", "p"):
            gate = slot.item(row)
            if gate is None:
                continue
            if gate.net in rails:
                raise LayoutError(f"{gate.name}: gate on a rail")
            if row == "n" and gate.vt != "svt":
                raise LayoutError(f"{gate.name}: no {gate.vt} NMOS is drawn")
            check_size(f"{gate.name} width", gate.w, 0.42)
            check_size(f"{gate.name} length", gate.l, 0.15)
            devices.append((gate.name, row, gate.vt, gate.w, gate.l,
                            slots[index - 1].item(row), gate.net, slots[index + 1].item(row)))
        if slot.n and slot.p and slot.n.net == slot.p.net and slot.n.l != slot.p.l:
            raise LayoutError(f"{slot.n.name} and {slot.p.name} share a gate of two lengths")

    # rail nets on the far row reach their rail through one tap column
    far = {}
    for index, slot in enumerate(slots):
        if slot.kind == "region":
            if slot.n == supply:
                far.setdefault(supply, []).append(index)
            if slot.p == ground:
                far.setdefault(ground, []).append(index)
    taps = {}
    for net, where in far.items():
        row = "p" if net == supply else "n"
        other = "n" if row == "p" else "p"
        choices = [index for index, slot in enumerate(slots)
                   if slot.kind == "region" and slot.item(row) == net
                   and slot.item(other) in (None, rail_of[other])]
        if not choices:
            raise LayoutError(f"no column takes {net} from its rail into the channel")
        centre = sum(where) / len(where)
        taps[net] = min(choices, key=lambda index: (abs(index - centre), index))

    # channel pins
    pins = []
    for index, slot in enumerate(slots):
        for row in ("n", "p"):
            item = slot.item(row)
            if item is None:
                continue
            if slot.kind == "gate":
                pins.append(_Pin(item.net, index, row, "gate"))
            elif slot.kind == "region":
                if item != rail_of[row] or taps.get(item) == index:
                    pins.append(_Pin(item, index, row, "region"))

    # a net within one column is a shared diffusion, or a drain pair joined by li
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    through = set()
    for net, found in by_net.items():
        if len({pin.slot for pin in found}) == 1 and net not in ports and net not in (fixed or {}):
            if any(pin.kind == "gate" for pin in found):
                raise LayoutError(f"net {net} joins nothing")
            if len(found) == 2:
                through.add(found[0].slot)
            pins = [pin for pin in pins if pin.net != net]

    # region widths and x positions
    x = 0.0
    for index, slot in enumerate(slots):
        if slot.kind == "region":
            # a width step needs poly.7 of diffusion beside the wider gate
            steps = any(len(set(widths[row][0][index])) > 1
                        for row in ("n", "p") if index in widths[row][0])
            slot.wide = steps or index in through or any(pin.slot == index for pin in pins)
            slot.width = WIDE if slot.wide else NARROW
        elif slot.kind == "gate":
            slot.width = max(gate.l for gate in (slot.n, slot.p) if gate) if (slot.n or slot.p) \
                else R["poly.1a"]
        slot.x0 = round(x, 3)
        x += slot.width
    left, right = 0.0, round(x, 3)
    for net, xs in ports.items():
        ports[net] = [round(left - END_REACH, 3) if at == "left" else
                      round(right + END_REACH, 3) if at == "right" else at for at in xs]

    # nets, spans and constraints
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    for net in ports:
        if net not in by_net:
            raise LayoutError(f"port {net} has no pin in the strip")
    spans = {}
    for net, found in by_net.items():
        xs = [slots[pin.slot].centre for pin in found] + ports.get(net, [])
        if len({pin.slot for pin in found}) < 2 and net not in ports and net not in (fixed or {}):
            raise LayoutError(f"net {net} joins nothing")
        low, high = min(xs), max(xs)
        short = TRACK_MIN - (high - low + 2 * TRACK_END)
        if short > 0:
            reach = math.ceil(round(short / 2 / GRID, 6)) * GRID
            low, high = round(low - reach, 3), round(high + reach, 3)
        spans[net] = (low, high)
    edges = []
    for index, slot in enumerate(slots):
        lower = [pin for pin in pins if pin.slot == index and pin.row == "n"]
        upper = [pin for pin in pins if pin.slot == index and pin.row == "p"]
        if lower and upper and lower[0].net != upper[0].net:
            separation = GATE_SEP if slot.kind == "gate" else REGION_SEP
            edges.append((lower[0].net, upper[0].net, separation))
    forbidden = {net: set(reserved) for net in ports if net not in (fixed or {})}
    track_of = route(spans, edges, count, fixed, forbidden)
    track_y = {net: round(first + index * pitch, 3) for net, index in track_of.items()}

    # vertical extents
    n_top = max((max(widths["n"][0][index]) for index in widths["n"][0]), default=0.0)
    p_width = max((max(widths["p"][0][index]) for index in widths["p"][0]), default=0.0)
    p_bottom = round(p_top - p_width, 3)
    if first < n_top + CLEAR - 1e-9:
        raise LayoutError(f"first track at {first} um is too close to the NMOS at {n_top} um")
    last = first + (count - 1) * pitch
    if last > p_bottom - CLEAR + 1e-9:
        raise LayoutError(f"last track at {last:.3f} um is too close to the PMOS at {p_bottom} um")

    cell = layout.create_cell(name)
    _diffusion(cell, slots, widths, p_top)
    _gates(cell, slots, track_y, p_top)
    _regions(cell, slots, widths, pins, track_y, p_top, rail_of, through)
    cuts = _tracks(cell, slots, by_net, track_y, spans, labels)

    # rails, implants and well
    rail_left, rail_right = span or (left, right)
    vss_y = round(-TAP_GAP - TAP / 2, 3)
    vdd_y = round(p_top + TAP_GAP + TAP / 2, 3)
    _rail(cell, "p", rail_left, rail_right, vss_y, implant)
    _rail(cell, "n", rail_left, rail_right, vdd_y, implant)
    margin = R["nsd.5a"]
    rect(cell, "nsdm", left - margin, -margin, right + margin, n_top + margin)
    p_low = min(p_top - max(widths["p"][0][index]) for index in widths["p"][0]) \
        if widths["p"][0] else p_bottom
    rect(cell, "psdm", left - margin, round(p_low - margin, 3), right + margin, p_top + margin)
    _hvt(cell, slots, widths, p_top)
    if well is None:
        well = (rail_left - R["difftap.10"], rail_right + R["difftap.10"],
                round(vdd_y + TAP / 2 + R["difftap.10"], 3))
    rect(cell, "nwell", well[0], round(p_low - R["difftap.8"], 3), well[1], well[2])

    # one npc band over every gate contact
    contact_low = round(first - R["licon.1"] / 2 - NPC_MARGIN, 3)
    contact_high = round(last + R["licon.1"] / 2 + NPC_MARGIN, 3)
    rect(cell, "npc", left, contact_low, right, contact_high)

    return Strip(cell, track_y, {net: spans[net] for net in track_y}, cuts, devices, n_top,
                 p_bottom, p_top, vss_y, vdd_y, left, right)


def _row_y(row, width, p_top):
    return (0.0, width) if row == "n" else (round(p_top - width, 3), p_top)


def _diffusion(cell, slots, widths, p_top):
    for row in ("n", "p"):
        halves, across = widths[row]
        for index, slot in enumerate(slots):
            if slot.kind == "region" and slot.item(row) is not None:
                middle = slot.centre
                for (x0, x1), width in zip(((slot.x0, middle), (middle, slot.x1)), halves[index]):
                    bottom, top = _row_y(row, width, p_top)
                    rect(cell, "diff", x0, bottom, x1, top)
            elif slot.kind == "gate":
                gate = slot.item(row)
                width = gate.w if gate else across.get(index)
                if width:
                    bottom, top = _row_y(row, width, p_top)
                    rect(cell, "diff", slot.x0, bottom, slot.x1, top)


def _gates(cell, slots, track_y, p_top):
    for slot in slots:
        if slot.kind != "gate":
            continue
        shared = slot.n and slot.p and slot.n.net == slot.p.net
        for row, gate in (("n", slot.n), ("p", slot.p)):
            if gate is None or (shared and row == "p"):
                continue
            centre = slot.centre
            y = track_y[gate.net]
            bottom = -ENDCAP if row == "n" else round(y - PAD_Y / 2, 3)
            top = round(y + PAD_Y / 2, 3) if row == "n" and not shared else round(p_top + ENDCAP, 3)
            x0 = round(slot.x0 + grid_down((slot.width - gate.l) / 2), 3)
            rect(cell, "poly", x0, bottom, round(x0 + gate.l, 3), top)
            if gate.l < PAD_X:
                pad_left = round(centre - PAD_X / 2, 3)
                rect(cell, "poly", pad_left, round(y - PAD_Y / 2, 3), round(pad_left + PAD_X, 3),
                     round(y + PAD_Y / 2, 3))
            cut(cell, "licon", centre, y)
            rect(cell, "li", centre - HALF_LI, round(y - PAD_Y / 2, 3), centre + HALF_LI,
                 round(y + PAD_Y / 2, 3))


def _regions(cell, slots, widths, pins, track_y, p_top, rail_of, through):
    licon = R["licon.1"]
    for index, slot in enumerate(slots):
        if slot.kind != "region":
            continue
        x = slot.centre
        reach = {}
        for row in ("n", "p"):
            net = slot.item(row)
            if net is None:
                continue
            width = min(widths[row][0][index])
            bottom, top = _row_y(row, width, p_top)
            rows = centres(bottom, top, licon, R["licon.2"], R["licon.5c"])
            if not rows:
                raise LayoutError(f"region {net} is too narrow for a contact")
            for y in rows:
                cut(cell, "licon", x, y)
            low = round(rows[0] - licon / 2 - R["li.5"], 3)
            high = round(rows[-1] + licon / 2 + R["li.5"], 3)
            to_rail = net == rail_of[row]
            in_channel = any(pin.slot == index and pin.row == row for pin in pins)
            if to_rail:
                if row == "n":
                    low = round(-TAP_GAP - TAP / 2, 3)
                else:
                    high = round(p_top + TAP_GAP + TAP / 2, 3)
            if in_channel:
                y = track_y[net]
                if row == "n":
                    high = max(high, round(y + R["ct.1"] / 2, 3))
                else:
                    low = min(low, round(y - R["ct.1"] / 2, 3))
            reach[row] = (net, low, high)

        # one net in both rows meets across the channel
        if "n" in reach and "p" in reach and reach["n"][0] == reach["p"][0] \
                and (reach["n"][0] in track_y or index in through):
            rect(cell, "li", x - HALF_LI, reach["n"][1], x + HALF_LI, reach["p"][2])
            continue
        for net, low, high in reach.values():
            rect(cell, "li", x - HALF_LI, low, x + HALF_LI, high)


def _tracks(cell, slots, by_net, track_y, spans, labels):
    cuts = {}
    for net, y in track_y.items():
        left, right = spans[net]
        rect(cell, "met1", round(left - TRACK_END, 3), round(y - TRACK / 2, 3),
             round(right + TRACK_END, 3), round(y + TRACK / 2, 3))
        xs = sorted({slots[pin.slot].centre for pin in by_net[net]})
        last = None
        for x in xs:
            if last is not None and x - last < CUT_PITCH - 1e-9:
                rect(cell, "li", last - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI)
                continue
            cut(cell, "mcon", x, y)
            cuts.setdefault(net, []).append(x)
            last = x
        if labels:
            text = kdb.DText(net, kdb.DTrans(round((left + right) / 2, 3), y))
            cell.shapes(layer(cell.layout(), "met1_label")).insert(text)
    return cuts


def _rail(cell, kind, left, right, y, implant=None):
    """Tap strip with li and met1, p+ for the ground rail and n+ for the supply."""
    bottom, top = round(y - TAP / 2, 3), round(y + TAP / 2, 3)
    rect(cell, "tap", left, bottom, right, top)
    margin = R["nsd.5a"]
    box = [left - margin, bottom - margin, right + margin, top + margin]
    if implant:
        box[0], box[2] = implant[0], implant[1]
        if kind == "n" and implant[2] is not None:
            box[3] = implant[2]
    rect(cell, "psdm" if kind == "p" else "nsdm", *box)
    rect(cell, "li", left, round(y - HALF_LI, 3), right, round(y + HALF_LI, 3))
    for x in centres(left, right, R["licon.1"], R["licon.2"], R["licon.7"]):
        cut(cell, "licon", x, y)
    for x in centres(left, right, R["ct.1"], R["ct.2"], R["m1.5"]):
        cut(cell, "mcon", x, y)
    rect(cell, "met1", left, bottom, right, top)


def _hvt(cell, slots, widths, p_top):
    margin = R["hvtp.4"]
    runs = []
    for index, slot in enumerate(slots):
        if slot.kind == "gate" and slot.p is not None and slot.p.vt == "hvt":
            if runs and runs[-1][1] == index - 2:
                runs[-1][1] = index
            else:
                runs.append([index, index])
    for first, last in runs:
        widest = max(max(widths["p"][0][index]) for index in range(first - 1, last + 2)
                     if index in widths["p"][0])
        rect(cell, "hvtp", round(slots[first - 1].x0 - margin, 3),
             round(p_top - widest - margin, 3), round(slots[last + 1].x1 + margin, 3),
             round(p_top + margin, 3))
