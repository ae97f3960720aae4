# ----------------------------------------------------------------------------
# compose.py : columns of blocks joined through routed channels
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from kapode import tech
from kapode.layout.block import STUB, insert_text
from kapode.layout.draw import Box, LayoutError, place, rect
from kapode.layout.logic import route
from kapode.layout.via import cut, pin, via_stack

R = tech.RULES

TRUNK      = 0.34    # met3 trunk, encloses a via2 (m3.4)
TRUNK_STEP = 0.66    # trunk pitch, TRUNK and m3.2
TRUNK_MIN  = 0.72    # shortest trunk (m3.6)
REACH      = 0.19    # met2 past a via2 centre (via2.5)
EDGE       = 0.40    # channel side to the first trunk
NEAR       = round(STUB + R["m2.2"], 3)     # closest met2 wires, centre to centre
STEP_Y     = 0.46    # feedthrough and port grid
CLEARANCE  = 0.40    # feedthrough centre to a block
BLOCK_GAP  = 3.00    # between blocks of a column
STRAP      = 1.00    # met4 supply straps
STRAP_X    = {"vss": 1.00, "vdd": 2.50}     # strap centres from a column's left side
BAR        = 2.00    # met4 supply bars below and above
BAR_GAP    = 2.00
SUPPLIES   = ("vss", "vdd")
MOST       = 400     # trunks tried in one channel


@dataclass
class Item:
    """A block placed in a column, its inner nets prefixed with its name."""
    block: object
    name: str
    nets: dict                    # block net -> composite net, the rest get NAME_net
    y: float = None               # fixed bottom of its box
    want: float = 0.0             # centre it is placed near, when y is None
    mirror: bool = False
    origin_y: float = None        # fixed origin of its frame, in place of y
    late: bool = False            # placed after the others of its column
    x: float = 0.0
    bottom: float = 0.0

    def net(self, inner):
        return self.nets.get(inner, inner if inner in SUPPLIES else f"{self.name}_{inner}")

    def box(self):
        size = self.block.box
        return Box(self.x, self.bottom, round(self.x + size.width, 3),
                   round(self.bottom + size.height, 3))

    def origin(self):
        size = self.block.box
        x = round(self.x - size.left, 3)
        if self.origin_y is not None:
            return x, self.origin_y
        if self.mirror:
            return x, round(self.bottom + size.top, 3)
        return x, round(self.bottom - size.bottom, 3)

    def at(self, y):
        _, origin_y = self.origin()
        return round(origin_y - y if self.mirror else origin_y + y, 3)


@dataclass
class Composite:
    cell: object
    box: Box
    items: list
    columns: list                 # (left, right) of each column
    ends: dict = field(default_factory=dict)      # net -> (x, y) of a met2 wire it owns


def _legalise(items):
    """Bottoms of a column's items, each as near its wanted centre as it fits.

    Items are placed in the order of their centres, the late ones after the rest.
    """
    taken = []
    for item in items:
        if item.origin_y is not None:
            size = item.block.box
            item.y = round(item.origin_y - size.top if item.mirror else item.origin_y + size.bottom,
                           3)
        if item.y is not None:
            item.bottom = item.y
            taken.append((item.y, round(item.y + item.block.box.height, 3)))
    for item in sorted((item for item in items if item.y is None),
                       key=lambda item: (item.late, item.want)):
        height = item.block.box.height
        low = _grid(item.want - height / 2)
        candidates = [low] + [round(top + BLOCK_GAP, 3) for _, top in taken] + \
                     [round(bottom - BLOCK_GAP - height, 3) for bottom, _ in taken]
        for bottom in sorted(candidates, key=lambda value: (abs(value - low), value)):
            if all(bottom + height + BLOCK_GAP <= other_bottom + 1e-9
                   or other_top + BLOCK_GAP <= bottom + 1e-9 for other_bottom, other_top in taken):
                item.bottom = bottom
                taken.append((bottom, round(bottom + height, 3)))
                break


def _free_y(want, blocked, used, low, high):
    """A grid y near want, clear of blocks and of the wires already there."""
    start = round(round(want / STEP_Y) * STEP_Y, 3)
    for step in range(0, 100000):
        for y in (round(start + step * STEP_Y, 3), round(start - step * STEP_Y, 3)):
            if not low <= y <= high:
                continue
            if any(bottom - CLEARANCE < y < top + CLEARANCE for bottom, top in blocked):
                continue
            if any(abs(y - other) < NEAR - 1e-9 for other in used):
                continue
            return y
    raise LayoutError(f"no free wire track near y = {want} um")


def _route_channel(name, channel, nets):
    """Track of each net in one channel; ends are ("a" | "b", y)."""
    spans, edges = {}, []
    for net, ends in nets.items():
        ys = [y for _, y in ends]
        low, high = min(ys) - TRUNK / 2, max(ys) + TRUNK / 2
        short = TRUNK_MIN - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        spans[net] = (round(low, 3), round(high, 3))
    for net, ends in nets.items():
        for side, y in ends:
            if side != "a":
                continue
            for other, others in nets.items():
                if other == net:
                    continue
                if any(where == "b" and abs(y - other_y) < NEAR + 1e-9
                       for where, other_y in others):
                    edges.append((net, other, 1))
    for side in ("a", "b"):
        ys = sorted((y, net) for net, ends in nets.items() for where, y in ends if where == side)
        for (first, net), (second, other) in zip(ys, ys[1:]):
            if second - first < NEAR - 1e-9 and net != other:
                raise LayoutError(f"{name}: wires of {net} and {other} meet in channel {channel}")
    edges = list(dict.fromkeys(edges))
    for count in range(1, MOST + 1):
        try:
            return route(spans, edges, count, gap=R["m3.2"] + 0.01)
        except LayoutError as error:
            if "cycle" in str(error):
                raise LayoutError(f"{name}: channel {channel}: {error}") from None
    raise LayoutError(f"{name}: channel {channel} needs more than {MOST} trunks")


def compose(layout, name, columns, ports=(), outer=(), probes=None):
    """Columns of items, left to right, joined through channels of met3 trunks.

    ports are nets that get a labelled pin on the composite's left side,
    outer are nets whose block pins on the right of the last column are
    labelled where they are. probes maps net names to label texts drawn on
    the net's wires in the top cell.
    """
    top = layout.create_cell(name)
    last = len(columns) - 1
    for items in columns:
        _legalise(items)
    widths = [max(item.block.box.width for item in items) for items in columns]

    # block pins by net, as (column, side, y)
    pins = {}
    for index, items in enumerate(columns):
        for item in items:
            for inner, found in item.block.pins.items():
                net = item.net(inner)
                if net in SUPPLIES:
                    continue
                for side, y in found:
                    pins.setdefault(net, []).append((index, side, item.at(y)))
    # a block port that nothing else uses stays a stub
    for net in [net for net, found in pins.items() if len(found) == 1
                and net not in ports and net not in outer]:
        del pins[net]
    boxes = [[item.box() for item in items] for items in columns]
    low = min(box.bottom for column in boxes for box in column)
    high = max(box.top for column in boxes for box in column)

    for net in outer:
        found = pins.get(net, [])
        if len(found) != 1 or found[0][:2] != (last, "right"):
            raise LayoutError(f"{name}: outer port {net} is not one pin on the right side")
    for net, found in pins.items():
        if net not in outer and any(where[:2] == (last, "right") for where in found):
            raise LayoutError(f"{name}: net {net} leaves the right side but is no outer port")

    used = {}
    for net, found in pins.items():
        for column, side, y in found:
            used.setdefault((column, side), []).append(y)

    # port pins on the left side
    port_y, lone = {}, []
    for net in ports:
        if net in SUPPLIES or net in outer:
            continue
        if net not in pins:
            lone.append(net)
            continue
        ys = sorted(y for _, _, y in pins[net])
        taken = used.setdefault((-1, "right"), [])
        y = _free_y(ys[len(ys) // 2], [], taken + used.get((0, "left"), []), low, high)
        taken.append(y)
        port_y[net] = y
        pins[net].append((-1, "right", y))

    # feedthroughs across the columns between a net's channels
    wires = []
    for net in sorted(pins):
        found = pins[net]
        if net in outer:
            continue
        channels = sorted({column if side == "right" else column - 1 for column, side, _ in found})
        ys = sorted(y for _, _, y in found)
        for column in range(channels[0] + 1, channels[-1] + 1):
            taken = used.setdefault((column, "left"), []) + used.setdefault((column, "right"), []) \
                + used.get((column - 1, "right"), []) + used.get((column + 1, "left"), [])
            y = _free_y(ys[len(ys) // 2], [(box.bottom, box.top) for box in boxes[column]],
                        taken, low, high)
            used[(column, "left")].append(y)
            used[(column, "right")].append(y)
            found += [(column, "left", y), (column, "right", y)]
            wires.append((net, column, y))

    # channel k lies right of column k, k = -1 for the ports
    channels = {}
    for net, found in pins.items():
        if net in outer:
            continue
        for column, side, y in found:
            channel = column if side == "right" else column - 1
            channels.setdefault(channel, {}).setdefault(net, []).append(
                ("a" if side == "right" else "b", y))
    tracks = {}
    for channel in range(-1, last):
        nets = channels.get(channel, {})
        lonely = sorted(net for net, ends in nets.items() if len(ends) < 2)
        if lonely:
            raise LayoutError(f"{name}: {' '.join(lonely)} has one pin in channel {channel}")
        tracks[channel] = _route_channel(name, channel, nets) if nets else {}

    # x of every channel and column
    x = 0.0
    starts, spans = {}, []
    for channel in range(-1, last):
        starts[channel] = x
        used_tracks = tracks[channel]
        width = round(2 * EDGE + max(used_tracks.values(), default=0) * TRUNK_STEP, 3)
        x = round(x + width, 3)
        spans.append((x, round(x + widths[channel + 1], 3)))
        x = spans[-1][1]
        for item in columns[channel + 1]:
            item.x = spans[-1][0]

    # blocks, their right wires stretched to the column side
    for index, items in enumerate(columns):
        right = spans[index][1]
        for item in items:
            place(top, item.block.cell, *item.origin(), mirror_x=item.mirror)
            box = item.box()
            for inner, found in item.block.pins.items():
                for side, local in found:
                    y = item.at(local)
                    if side == "right" and box.right < right - 1e-9:
                        rect(top, "met2", round(box.right - 0.1, 3), round(y - STUB / 2, 3),
                             right, round(y + STUB / 2, 3))

    ends = {}
    for net, column, y in wires:
        left, right = spans[column]
        rect(top, "met2", left, round(y - STUB / 2, 3), right, round(y + STUB / 2, 3))
        ends.setdefault(net, (round((left + right) / 2, 3), y))

    # trunks and the wires into them
    for channel, used_tracks in tracks.items():
        start = starts[channel]
        stop = spans[channel + 1][0]
        for net, track in used_tracks.items():
            trunk_x = round(start + EDGE + track * TRUNK_STEP, 3)
            ys = [y for _, y in channels[channel][net]]
            bottom, top_y = min(ys) - TRUNK / 2, max(ys) + TRUNK / 2
            short = TRUNK_MIN - (top_y - bottom)
            if short > 0:
                bottom, top_y = bottom - short / 2, top_y + short / 2
            rect(top, "met3", round(trunk_x - TRUNK / 2, 3), _grid(bottom),
                 round(trunk_x + TRUNK / 2, 3), _grid(top_y, up=True))
            last_via = None
            for side, y in sorted(channels[channel][net], key=lambda end: end[1]):
                if side == "a":
                    rect(top, "met2", start, round(y - STUB / 2, 3), round(trunk_x + REACH, 3),
                         round(y + STUB / 2, 3))
                else:
                    rect(top, "met2", round(trunk_x - REACH, 3), round(y - STUB / 2, 3), stop,
                         round(y + STUB / 2, 3))
                if last_via is not None and y - last_via < 0.45:
                    # one via serves two wires of the net this close
                    rect(top, "met2", round(trunk_x - REACH, 3), round(last_via - STUB / 2, 3),
                         round(trunk_x + REACH, 3), round(y + STUB / 2, 3))
                else:
                    cut(top, "via2", trunk_x, y)
                    last_via = y
                ends.setdefault(net, (trunk_x, y))

    # a port that the schematic leaves open gets a pin of its own
    for net in lone:
        taken = used.setdefault((-1, "right"), [])
        y = _free_y((low + high) / 2, [], taken + used.get((0, "left"), []), low, high)
        taken.append(y)
        rect(top, "met2", 0.0, round(y - STUB / 2, 3), 0.5, round(y + STUB / 2, 3))
        port_y[net] = y

    # port pins on the left, outer pins where they are
    for net, y in port_y.items():
        pin(top, "met2", Box(0.0, round(y - STUB / 2, 3), 0.3, round(y + STUB / 2, 3)), net)
    right = spans[last][1]
    for net in outer:
        _, _, y = pins[net][0]
        rect(top, "met2", round(right - 0.3, 3), round(y - STUB / 2, 3), right,
             round(y + STUB / 2, 3))
        pin(top, "met2", Box(round(right - 0.3, 3), round(y - STUB / 2, 3), right,
                             round(y + STUB / 2, 3)), net)

    _supplies(top, columns, spans, low, high)
    named = {item.name: item for items in columns for item in items}
    for net, text in (probes or {}).items():
        if net in ends:
            x, y = ends[net]
            insert_text(top, "met2", text, x, y)
            continue
        owner, _, inner = net.partition(":")
        item = named.get(owner)
        if item is None or inner not in item.block.tracks:
            raise LayoutError(f"{name}: probe {net} has no wire in the top cell")
        y, middle = item.block.tracks[inner]
        origin_x, _ = item.origin()
        insert_text(top, "met1", text, round(origin_x + middle, 3), item.at(y))
    box = top.dbbox()
    return Composite(top, Box(round(box.left, 3), round(box.bottom, 3), round(box.right, 3),
                              round(box.top, 3)),
                     [item for items in columns for item in items], spans, ends)


def _grid(value, up=False):
    """A y on the manufacturing grid, rounded down or up."""
    step = tech.GRID * tech.DBU
    units = value / step
    whole = int(units) if up is False else -int(-units)
    if not up and units < 0 and whole != units:
        whole -= 1
    return round(whole * step, 3)


def _supplies(top, columns, spans, low, high):
    """Met4 straps over each column, joined by a bar of each supply."""
    vss_bar = (round(low - BAR_GAP - BAR, 3), round(low - BAR_GAP, 3))
    vdd_bar = (round(high + BAR_GAP, 3), round(high + BAR_GAP + BAR, 3))
    left, right = 0.0, spans[-1][1]
    rect(top, "met4", left, vss_bar[0], right, vss_bar[1])
    rect(top, "met4", left, vdd_bar[0], right, vdd_bar[1])
    pin(top, "met4", Box(left, vss_bar[0], round(left + 1.0, 3), vss_bar[1]), "vss")
    pin(top, "met4", Box(left, vdd_bar[0], round(left + 1.0, 3), vdd_bar[1]), "vdd")
    for index, items in enumerate(columns):
        column_left = spans[index][0]
        for net, offset in STRAP_X.items():
            x = round(column_left + offset, 3)
            if net == "vss":
                rect(top, "met4", round(x - STRAP / 2, 3), vss_bar[0], round(x + STRAP / 2, 3),
                     round(high + 0.5, 3))
            else:
                rect(top, "met4", round(x - STRAP / 2, 3), round(low - 0.5, 3),
                     round(x + STRAP / 2, 3), vdd_bar[1])
            for item in items:
                block = item.block
                rail_left = round(item.x + block.rails[0] - block.box.left, 3)
                rail_right = round(item.x + block.rails[1] - block.box.left, 3)
                if not rail_left + 0.3 <= x <= rail_right - 0.3:
                    raise LayoutError(f"{item.name}: its {net} rail misses the strap at x = {x}")
                for y in _rail_ys(item, net):
                    via_stack(top, x, y, "met1", "met4")


def _rail_ys(item, net):
    block = item.block
    return [item.at(block.vss_y if net == "vss" else block.vdd_y)]
