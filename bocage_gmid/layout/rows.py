from dataclasses import dataclass, field

from . import devices
from .draw import VIA1_UNITS, Drawing, chain_joins, drain_source_straps, gate_bar, metal4_stack, via1, via2, via4
from .geometry import Rect, bounding, units
from .magfile import LayoutError

# device rows and their channel
LANES = {"mos": ("source", "gate", "body", "drain"), "chain": ("first", "body", "last")}  # left to right in a slot
DEVICE_GAP_UNITS = units(0.6)
WELL_GAP_UNITS = units(1.0)
SLOT_MARGIN_UNITS = units(0.2)
CHANNEL_MARGIN_UNITS = units(0.5)
TRUNK_UNITS = units(0.3)
TRUNK_PITCH_UNITS = units(0.5)
SHARED_TRACK_GAP_UNITS = units(0.8)
VERTICAL_UNITS = units(0.4)
VERTICAL_PITCH_UNITS = units(0.8)
LINE_CLEARANCE_UNITS = 50  # half a via2 pad and a grid step
GRID_UNITS = 10
SINGLE_BAR_UNITS = 70  # covers the via pads on it
END_VIA_INSET_UNITS = 80
ATTEMPTS = 100
LANDING_HALF_UNITS = 60
LANDING_JOG_UNITS = units(1.0)  # short enough to keep clear of the next column's landing
BAND_GAP_UNITS = units(0.6)
END_VIA_OFFSET_UNITS = 40  # a via on a turned chain's end, in from the end's inner edge
RESERVED_UNITS = 10 ** 7  # the array's outline over a reserved span

# capacitor array
ARRAY_GAP_UNITS = units(0.5)
CAP_HGAP_UNITS = units(1.3)  # bottom plates 1.2 um apart (capm.2b), MiM to other metal3 1.34 um (capm.11)
CAP_VGAP_UNITS = units(1.6)  # room below each plate for its two via4 stacks
TERMINAL_DROP_UNITS = 130  # via4 stacks below the plate edge
BOTTOM_OVERHANG_UNITS = 130  # how far the bottom plate's via4 may lie right of the plate
TAB_UNITS = 100
COLUMN_UNITS = 320
COLUMN_PITCH_UNITS = 640  # metal5 1.6 um wide and 1.6 um apart


# DEVICE ROWS

class Crowded(LayoutError):
    """A vertical found no free place; the items named get wider slots on the next attempt."""

    def __init__(self, message, names):
        super().__init__(message)
        self.names = names


@dataclass
class Part:
    """One chain of a band: its generated geometry and, turned, where the band places it."""
    name: str
    chain: devices.Resistor
    local: devices.Resistor
    origin: tuple


@dataclass
class Band:
    """Chains turned a quarter and stacked one above the other, as one item of the row below the channel."""
    bbox: Rect
    parts: list


@dataclass
class Item:
    name: str
    key: str
    kind: str  # "mos", "chain" or "band"
    nets: dict
    geometry: object
    well: bool
    slot: tuple = None
    placed: object = None
    links: dict = field(default_factory=dict)  # net -> [(layer, rect)]
    extra: int = 0  # width added after a crowded attempt

    @property
    def width(self):
        needed = len(set(self.nets.values())) * VERTICAL_PITCH_UNITS + 2 * SLOT_MARGIN_UNITS
        return max(self.geometry.bbox.width, needed) + self.extra


def band(names, chains, generated):
    """An Item of the chains in names, turned and stacked from the top down in that order."""
    parts = []
    nets = {}
    y = 0
    for name in names:
        chain = devices.resistor(generated[name])
        turned = devices.turned(chain)
        origin = (-turned.bbox.x1, y - turned.bbox.y2)
        local = devices.shifted(turned, *origin)
        parts.append(Part(name, chain, local, origin))
        y = local.bbox.y1 - BAND_GAP_UNITS
        first, last = chains[name]
        nets.update({f"{name}.first": first, f"{name}.last": last, f"{name}.body": "vss"})
    geometry = Band(bounding(part.local.bbox for part in parts), parts)
    return Item("_".join(names), names[0], "band", nets, geometry, well=False)


def row_items(columns, transistors, chains, generated, sizes):
    """The Items of every name in columns: a chain (first net, last net; body vss), a band of turned chains (a
    tuple of their names) or a transistor's instances."""
    found = {}
    for name in (name for column in columns for side in column for name in side):
        if isinstance(name, tuple):
            found[name] = [band(name, chains, generated)]
            continue
        if name in chains:
            first, last = chains[name]
            found[name] = [Item(name, name, "chain", {"first": first, "last": last, "body": "vss"},
                                devices.resistor(generated[name]), well=False)]
            continue
        key, drain, gate, source, body = transistors[name]
        geometry = devices.mos(generated[key])
        count = sizes["devices"][key]["instances"]
        nets = {"drain": drain, "gate": gate, "source": source, "body": body}
        well = "pfet" in sizes["devices"][key]["model"]
        found[name] = [Item(name if count == 1 else f"{name}_{index}", key, "mos", nets, geometry, well)
                       for index in range(count)]
    return found


def widened(cell, attempt):
    """Run attempt(extra) until the routing fits, widening the slots of crowded items after each try."""
    extra = {}
    for _ in range(ATTEMPTS):
        try:
            return attempt(extra)
        except Crowded as error:
            last = str(error)
            for name in error.names:
                extra[name] = extra.get(name, 0) + VERTICAL_PITCH_UNITS
    raise LayoutError(f"{cell}: routing still crowded after {ATTEMPTS} attempts ({last})")


def gap(first, second):
    return WELL_GAP_UNITS if first.well != second.well else DEVICE_GAP_UNITS


def assign_slots(columns, found, extra, width=0):
    """Slots left to right, column by column; a column is as wide as its wider side.

    Each column holds the names above the channel and those below it. Room left over up to width is
    shared out between the columns."""
    groups = []
    for column in columns:
        sides = [[item for name in side for item in found[name]] for side in column]
        for item in (item for side in sides for item in side):
            item.extra = extra.get(item.name, 0)
        groups.append(sides)
    gaps = [0]
    for before, after in zip(groups, groups[1:]):
        needed = [gap(first[-1], second[0]) for first, second in zip(before, after) if first and second]
        gaps.append(max(needed + [DEVICE_GAP_UNITS]))
    natural = sum(gaps) + sum(max(side_width(side) for side in sides) for sides in groups)
    spare = max(0, width - natural)
    rows = ([], [])
    x = 0
    for number, sides in enumerate(groups):
        x += gaps[number] + (spare * number // (len(groups) - 1) - spare * (number - 1) // (len(groups) - 1)
                             if number else 0)
        ends = [x]
        for row, side in zip(rows, sides):
            start = x
            for index, item in enumerate(side):
                if index:
                    start += gap(side[index - 1], item)
                item.slot = (start, start + item.width)
                start += item.width
                row.append(item)
            ends.append(start)
        x = max(ends)
    return rows[0], rows[1], x


def side_width(side):
    return sum(item.width for item in side) + sum(gap(first, second) for first, second in zip(side, side[1:]))


def place(drawing, cell, row, edge_y, flipped):
    """Place a row's devices centred in their slots, with their channel-side edges on edge_y."""
    for item in row:
        if item.kind == "band":
            place_band(drawing, cell, item, edge_y, flipped)
            continue
        local = devices.flipped(item.geometry) if flipped else item.geometry
        dx = (item.slot[0] + item.slot[1] - local.bbox.width) // 2 - local.bbox.x1
        dy = edge_y - local.bbox.y1 if flipped else edge_y - local.bbox.y2
        drawing.place(f"{cell}_{item.key}", f"x{item.name}", dx, dy, flipped=flipped)
        item.placed = devices.shifted(local, dx, dy)


def place_band(drawing, cell, item, edge_y, flipped):
    if flipped:
        raise LayoutError(f"{cell}: turned chains {item.name} lie below the channel only")
    box = item.geometry.bbox
    dx = (item.slot[0] + item.slot[1] - box.width) // 2 - box.x1
    dy = edge_y - box.y2
    parts = []
    for part in item.geometry.parts:
        origin = (part.origin[0] + dx, part.origin[1] + dy)
        drawing.place(f"{cell}_{part.name}", f"x{part.name}", *origin, turned=True)
        parts.append(Part(part.name, part.chain, devices.shifted(part.local, dx, dy), origin))
    item.placed = Band(box.moved(dx, dy), parts)


def link(item, net, layer, rect):
    item.links.setdefault(net, []).append((layer, rect))


def mos_straps(drawing, cell, item, channel_below):
    """Source and drain on metal2 bars, gate and ring on metal1 bars, all across the device's slot."""
    device = item.placed
    x1, x2 = item.slot
    diffusion = device.diffusion
    columns = device.columns
    if len(columns) == 2:
        # one finger: the two contacts are too close for two full bars, so each bar runs out on its own side
        y = diffusion.center_y
        half = SINGLE_BAR_UNITS // 2
        source, drain = columns
        for column in columns:
            via1(drawing, column.center_x, y, m1="v", m2="v")
        link(item, item.nets["source"], "metal2",
             drawing.paint("metal2", Rect(x1, y - half, source.center_x + VIA1_UNITS // 2, y + half)))
        link(item, item.nets["drain"], "metal2",
             drawing.paint("metal2", Rect(drain.center_x - VIA1_UNITS // 2, y - half, x2, y + half)))
    else:
        drain_source_straps(drawing, device, item.slot, item.nets["source"], item.nets["drain"], item.links,
                            f"{cell}: {item.name}")

    gate_bar(drawing, device, item.slot, item.nets["gate"], item.links, f"{cell}: {item.name}",
             channel_below=channel_below)
    ring_straps(drawing, cell, item)


def ring_straps(drawing, cell, item):
    if len(item.placed.ring_metal) != 1:
        raise LayoutError(f"{cell}: {item.name}: expected the guard ring's metal on one side, "
                          f"found {len(item.placed.ring_metal)} pieces")
    ring = item.placed.ring_metal[0]
    bar = drawing.paint("metal1", Rect(item.slot[0], ring.y1, item.slot[1], ring.y2))
    link(item, item.nets["body"], "metal1", bar)


def chain_straps(drawing, cell, item):
    """Join the segments in series and bring both ends onto metal2 bars across the slot."""
    chain = item.placed
    first, last, last_on_top = chain_joins(drawing, chain)
    if last_on_top:
        ends = ((first, first.center_y), (last, last.center_y))
    else:
        ends = ((first, first.y1 + END_VIA_INSET_UNITS), (last, last.y2 - END_VIA_INSET_UNITS))
    half = SINGLE_BAR_UNITS // 2
    for (end, y), role in zip(ends, ("first", "last")):
        via1(drawing, end.center_x, y, m1="v", m2="v")
        bar = drawing.paint("metal2", Rect(item.slot[0], y - half, item.slot[1], y + half))
        link(item, item.nets[role], "metal2", bar)
    ring_straps(drawing, cell, item)


def band_straps(drawing, cell, item):
    """Join each turned chain's segments and bring its ends onto metal2 bars and its ring onto a metal1 bar, all
    across the slot.

    The joins lie on the outer edges of the ends, so each end's via sits on its inner half."""
    half = SINGLE_BAR_UNITS // 2
    for part in item.placed.parts:
        joins = Drawing("joins")
        first, last, last_on_top = chain_joins(joins, part.chain)
        for layer, rect in joins.shapes:
            drawing.paint(layer, devices.quarter_turned(rect).moved(*part.origin))
        first = devices.quarter_turned(first).moved(*part.origin)
        last = devices.quarter_turned(last).moved(*part.origin)
        if first.center_y == last.center_y:
            raise LayoutError(f"{cell}: {part.name} has its two ends in one line; a turned chain needs two "
                              f"segments at least")
        first_x = first.x2 - END_VIA_OFFSET_UNITS
        last_x = last.x1 + END_VIA_OFFSET_UNITS if last_on_top else last.x2 - END_VIA_OFFSET_UNITS
        for role, end, x in (("first", first, first_x), ("last", last, last_x)):
            x -= x % GRID_UNITS
            via1(drawing, x, end.center_y, m1="h", m2="h")
            bar = drawing.paint("metal2", Rect(item.slot[0], end.center_y - half, item.slot[1], end.center_y + half))
            link(item, item.nets[f"{part.name}.{role}"], "metal2", bar)
        if len(part.local.ring_metal) != 1:
            raise LayoutError(f"{cell}: {part.name}: expected the guard ring's metal on one side, "
                              f"found {len(part.local.ring_metal)} pieces")
        ring = part.local.ring_metal[0]
        bar = drawing.paint("metal1", Rect(item.slot[0], ring.y1, item.slot[1], ring.y2))
        link(item, item.nets[f"{part.name}.body"], "metal1", bar)


def wells(drawing, row):
    """One n-well over each run of neighbouring p-channel devices."""
    run = []
    for item in row + [None]:
        if item is not None and item.well:
            run.append(item.placed.bbox)
            continue
        if run:
            drawing.paint("nwell", bounding(run))
            run = []


# CHANNEL

def net_spans(cell, rows, columns, ports):
    spans = {}

    def widen(net, low, high):
        old = spans.get(net, (low, high))
        spans[net] = (min(old[0], low), max(old[1], high))

    for item in rows:
        for net in item.nets.values():
            widen(net, *item.slot)
    for x, net, _ in columns:
        widen(net, x - VERTICAL_PITCH_UNITS, x + VERTICAL_PITCH_UNITS)
    for net in ports:
        if net not in spans:
            raise LayoutError(f"{cell}: port {net} has no connection")
        widen(net, 0, spans[net][1])
    return spans


def tracks(spans, above, groups):
    """Left-edge packing of the trunks, group by group from the top row down; None stands for every other net.

    Inside that group, nets used mostly above the channel come first, so fewer lines cross."""
    named = {net for group in groups if group for net in group}
    index = {}
    count = 0
    for group in groups:
        nets = [net for net in (group or sorted(spans, key=lambda net: -above[net])) if net in spans
                and (group or net not in named)]
        ends = []
        for net in sorted(nets, key=lambda net: (spans[net][0], nets.index(net))):
            low, high = spans[net]
            for track, end in enumerate(ends):
                if end + SHARED_TRACK_GAP_UNITS <= low:
                    ends[track] = high
                    index[net] = count + track
                    break
            else:
                index[net] = count + len(ends)
                ends.append(high)
        count += len(ends)
    return index, count


def free_position(ideal, low, high, span, taken, net):
    """The grid position nearest ideal, or one shared with a line of the same net, clear of every other line.

    A line of the same net may share a place exactly; lines of other nets keep the pitch where their spans meet."""
    def clear(x):
        for other, start, end, other_net in taken:
            if span[1] + VERTICAL_UNITS < start or end + VERTICAL_UNITS < span[0]:
                continue
            if other_net == net and other == x:
                continue
            if abs(x - other) < VERTICAL_PITCH_UNITS:
                return False
        return True

    shared = sorted({other for other, _, _, other_net in taken if other_net == net and low <= other <= high},
                    key=lambda x: abs(x - ideal))
    for x in shared:
        if clear(x):
            return x
    for x in sorted(range(low, high + 1, GRID_UNITS), key=lambda x: (abs(x - ideal), x)):
        if clear(x):
            return x
    return None


def share_above(top, bottom, columns):
    """The share of each net's connections that come from above the channel."""
    counts = {}
    for side, group in ((1, top), (0, bottom)):
        for item in group:
            for net in set(item.nets.values()):
                above, total = counts.get(net, (0, 0))
                counts[net] = (above + side, total + 1)
    for _, net, _ in columns:
        above, total = counts.get(net, (0, 0))
        counts[net] = (above + 1, total + 1)
    return {net: above / total for net, (above, total) in counts.items()}


def verticals(drawing, cell, rows, trunk_y, taken):
    """One metal3 line per net of each device down or up to its trunk, placed tightest first."""
    wanted = []
    for item in rows:
        lanes = list(dict.fromkeys(item.nets[role] for role in LANES.get(item.kind, item.nets)))
        left = item.slot[0] + SLOT_MARGIN_UNITS
        usable = item.slot[1] - item.slot[0] - 2 * SLOT_MARGIN_UNITS
        for net, shapes in item.links.items():
            low = max([item.slot[0]] + [shape.x1 for _, shape in shapes]) + LINE_CLEARANCE_UNITS
            high = min([item.slot[1]] + [shape.x2 for _, shape in shapes]) - LINE_CLEARANCE_UNITS
            low += -low % GRID_UNITS
            ideal = left + (2 * lanes.index(net) + 1) * usable // (2 * len(lanes))
            ideal = min(max(ideal - ideal % GRID_UNITS, low), high)
            wanted.append((high - low, item, net, shapes, low, high, ideal))
    wanted.sort(key=lambda entry: (entry[0], entry[1].slot[0], entry[2]))
    reach = {}
    for _, item, net, shapes, low, high, ideal in wanted:
        ys = [trunk_y[net]] + [shape.center_y for _, shape in shapes]
        span = (min(ys) - 40, max(ys) + 40)
        x = free_position(ideal, low, high, span, taken, net)
        if x is None:
            raise Crowded(f"{cell}: {item.name}: no room for the vertical of net {net}", [item.name])
        taken.append((x, *span, net))
        for layer, shape in shapes:
            if layer == "metal1":
                via1(drawing, x, shape.center_y, m1="h")
                via2(drawing, x, shape.center_y)
            else:
                via2(drawing, x, shape.center_y, height=shape.height - 18)
        via2(drawing, x, trunk_y[net])
        drawing.paint("metal3", Rect(x - VERTICAL_UNITS // 2, span[0], x + VERTICAL_UNITS // 2, span[1]))
        reach.setdefault(net, []).append(x)
    return reach


def land(drawing, cell, x, y, taken, net):
    """Bring a metal5 column down to its trunk, with a short metal4 jog to a place free of metal3 lines."""
    span = (y - LANDING_HALF_UNITS, y + LANDING_HALF_UNITS)
    landing = free_position(x, x - LANDING_JOG_UNITS, x + LANDING_JOG_UNITS, span, taken, None)
    if landing is None:
        raise Crowded(f"{cell}: no room to land the metal5 column of {net} at x = {x / 200:.2f} um", [])
    taken.append((landing, *span, None))
    via4(drawing, x, y)
    drawing.paint("metal4", Rect(min(x, landing) - TAB_UNITS // 2, y - TAB_UNITS // 2,
                                 max(x, landing) + TAB_UNITS // 2, y + TAB_UNITS // 2))
    metal4_stack(drawing, landing, y)
    return landing


def route(drawing, cell, top, bottom, caps, columns, ports, groups):
    """Place the rows on both sides of the channel and the capacitors above the top row, and wire them.

    The capacitors' places count from the channel's top edge."""
    spans = net_spans(cell, top + bottom, columns, ports)
    index, count = tracks(spans, share_above(top, bottom, columns), groups)
    channel_top = 2 * CHANNEL_MARGIN_UNITS + (count - 1) * TRUNK_PITCH_UNITS + TRUNK_UNITS
    trunk_y = {net: channel_top - CHANNEL_MARGIN_UNITS - TRUNK_UNITS // 2 - track * TRUNK_PITCH_UNITS
               for net, track in index.items()}

    place(drawing, cell, bottom, 0, flipped=False)
    place(drawing, cell, top, channel_top, flipped=True)
    wells(drawing, top)
    wells(drawing, bottom)
    for item in top + bottom:
        if item.kind == "chain":
            chain_straps(drawing, cell, item)
        elif item.kind == "band":
            band_straps(drawing, cell, item)
        else:
            mos_straps(drawing, cell, item, channel_below=item in top)

    # capacitors above the top row
    array_y = channel_top
    for cap in caps:
        drawing.place(f"{cell}_{cap.key}", f"x{cap.name}", cap.origin[0], cap.origin[1] + array_y)
        cap.geometry = devices.shifted(cap.geometry, 0, array_y)
        cap_terminals(drawing, cap)

    taken = []
    reach = verticals(drawing, cell, top + bottom, trunk_y, taken)
    for x, net, y in columns:
        landing = trunk_y[net]
        drawing.paint("metal5", Rect(x - COLUMN_UNITS // 2, landing - COLUMN_UNITS // 2, x + COLUMN_UNITS // 2,
                                     y + array_y + COLUMN_UNITS // 2))
        try:
            reach.setdefault(net, []).append(land(drawing, cell, x, landing, taken, net))
        except Crowded as error:
            error.names = [item.name for item in top + bottom if item.slot[0] - VERTICAL_PITCH_UNITS <= x
                           <= item.slot[1] + VERTICAL_PITCH_UNITS]
            raise
    for net, y in trunk_y.items():
        low = 0 if net in ports else min(reach[net]) - 40
        high = max(reach[net]) + 40
        trunk = drawing.paint("metal2", Rect(low, y - TRUNK_UNITS // 2, high, y + TRUNK_UNITS // 2))
        if net in ports:
            drawing.port(net, "metal2", trunk)
    return drawing


# CAPACITOR ARRAY

@dataclass
class Cap:
    name: str
    key: str
    geometry: devices.Mim
    top_net: str
    bottom_net: str
    origin: tuple = (0, 0)  # where the generated cell's origin is placed
    terminals: dict = field(default_factory=dict)  # "top"/"bottom" -> x of its via4 stack

    @property
    def terminal_y(self):
        return self.geometry.plate.y1 - TERMINAL_DROP_UNITS


def capacitors(cell, generated, sizes, table):
    """One Cap for each instance of the size entries in table (entry -> top net, bottom net) that were generated."""
    caps = []
    for key, (top_net, bottom_net) in table.items():
        if key not in generated:
            continue
        geometry = devices.mim(generated[key])
        if geometry.strip is None:
            raise LayoutError(f"{cell}: {key}: generator drew no via3 column on the bottom plate")
        count = sizes["capacitors"][key].get("instances", 1)
        for index in range(count):
            caps.append(Cap(key if count == 1 else f"{key}_{index}", key, geometry, top_net, bottom_net))
    return caps


def footprint(cap):
    """Width and height a capacitor takes in the array, with its gaps to the right and below."""
    plate = cap.plate
    return bottom_reach(cap) - BOTTOM_OVERHANG_UNITS - plate.x1 + CAP_HGAP_UNITS, plate.height + CAP_VGAP_UNITS


def bottom_reach(cap):
    """The furthest right the bottom plate's via4 may lie, past the plate or past the least the top needs."""
    return max(cap.plate.x2, cap.top.x1 + 60 + COLUMN_PITCH_UNITS - BOTTOM_OVERHANG_UNITS) + BOTTOM_OVERHANG_UNITS


def profile(row, width, reserved=0):
    """The skyline of the top row, seen from the channel, with room around each device for the MiM rules.

    No capacitor goes over the first reserved units of the width."""
    skyline = [(0, width, 0)]
    if reserved:
        skyline = raised(skyline, 0, reserved, RESERVED_UNITS)
    for item in row:
        height = item.geometry.bbox.height + ARRAY_GAP_UNITS
        skyline = raised(skyline, item.slot[0] - CAP_HGAP_UNITS, item.slot[1] + CAP_HGAP_UNITS, height)
    return skyline


def raised(skyline, start, end, height):
    """The skyline with [start, end] raised to at least height."""
    pieces = []
    for x1, x2, top in skyline:
        if x2 <= start or x1 >= end or top >= height:
            pieces.append((x1, x2, top))
            continue
        if x1 < start:
            pieces.append((x1, start, top))
        pieces.append((max(x1, start), min(x2, end), height))
        if x2 > end:
            pieces.append((end, x2, top))
    return sorted(pieces)


def pack(cell, caps, width, skyline):
    """Bottom-left skyline packing into a strip of the given width; returns each cap's plate origin."""
    origins = []
    for cap in caps:
        w, h = footprint(cap.geometry)
        best = None
        for start in sorted({x1 for x1, _, _ in skyline} | {x2 - w for _, x2, _ in skyline}):
            if start < 0 or start + w > width:
                continue
            y = max(top for x1, x2, top in skyline if x1 < start + w and x2 > start)
            if best is None or (y, start) < best:
                best = (y, start)
        if best is None:
            raise LayoutError(f"{cell}: capacitor {cap.name} is wider than the array")
        y, start = best
        origins.append((start, y))
        pieces = []
        for x1, x2, top in skyline:
            if x2 <= start or x1 >= start + w:
                pieces.append((x1, x2, top))
                continue
            if x1 < start:
                pieces.append((x1, start, top))
            if x2 > start + w:
                pieces.append((start + w, x2, top))
        pieces.append((start, start + w, y + h))
        skyline = sorted(pieces)
    return origins


def packed(caps, origins):
    """Copies of caps with their generated cells placed so that each plate's footprint starts at its origin."""
    placed = []
    for cap, (x, y) in zip(caps, origins):
        plate = cap.geometry.plate
        origin = (x - plate.x1, y + CAP_VGAP_UNITS - plate.y1)
        placed.append(Cap(cap.name, cap.key, devices.shifted(cap.geometry, *origin), cap.top_net,
                          cap.bottom_net, origin))
    return placed


def choose_column(columns, net, low, high):
    for x, other, _ in columns:
        if other == net and low <= x <= high:
            return x
    low += -low % GRID_UNITS
    for x in range(low, high + 1, GRID_UNITS):
        if all(abs(x - other) >= COLUMN_PITCH_UNITS for other, _, _ in columns):
            return x
    return None


def assign_columns(cell, caps):
    """Give each plate a metal5 column down to the channel, from the highest capacitor down."""
    columns = []  # x, net, highest via y
    for cap in sorted(caps, key=lambda cap: (-cap.geometry.plate.y1, cap.geometry.plate.x1)):
        geometry = cap.geometry
        y = cap.terminal_y
        x = choose_column(columns, cap.top_net, geometry.top.x1 + 60, geometry.top.x2 - 60)
        if x is None:
            raise LayoutError(f"{cell}: no room for the metal5 column of {cap.top_net} from {cap.name}")
        cap.terminals["top"] = x
        second = choose_column(columns + [(x, cap.top_net, y)], cap.bottom_net, x + COLUMN_PITCH_UNITS,
                               bottom_reach(geometry))
        if second is None:
            raise LayoutError(f"{cell}: no room for the metal5 column of {cap.bottom_net} from {cap.name}")
        cap.terminals["bottom"] = second
        for column_x, net in ((x, cap.top_net), (second, cap.bottom_net)):
            for index, (other, other_net, top) in enumerate(columns):
                if other == column_x and other_net == net:
                    columns[index] = (other, net, max(top, y))
                    break
            else:
                columns.append((column_x, net, y))
    return columns


def cap_terminals(drawing, cap):
    """Metal4 from the top plate and from the bottom plate's via3 column to two via4 stacks below the plate."""
    geometry = cap.geometry
    y = cap.terminal_y
    x = cap.terminals["top"]
    drawing.paint("metal4", Rect(x - TAB_UNITS // 2, y, x + TAB_UNITS // 2, geometry.top.y1 + 40))
    via4(drawing, x, y)

    x = cap.terminals["bottom"]
    strip = geometry.strip.grown(16)
    drawing.paint("metal4", Rect(strip.x1, y - TAB_UNITS // 2, strip.x2, strip.y1 + 20))
    drawing.paint("metal4", Rect(min(x, strip.x1), y - TAB_UNITS // 2, max(x, strip.x2), y + TAB_UNITS // 2))
    via4(drawing, x, y)


def arrange(cell, caps, widths, skyline, height, room=None, natural=0):
    return scored(cell, caps, widths, skyline, height, room, natural)[1:]


def scored(cell, caps, widths, skyline, height, room=None, natural=0):
    """The cell width and the placed capacitors, with their columns, that give the least area.

    skyline(width) gives the top row's outline for a width, and the rows below the array are height tall.
    Packings are tried from the smallest area up until one leaves room for every metal5 column. Given a room
    width, the lowest packing no wider than room wins instead, and the one of least area only when none fits;
    natural is how far right the devices reach."""
    orders = [
        sorted(caps, key=lambda cap: (-cap.geometry.plate.height, cap.name)),
        sorted(caps, key=lambda cap: (-cap.geometry.plate.width, cap.name)),
        sorted(caps, key=lambda cap: (-cap.geometry.plate.width * cap.geometry.plate.height, cap.name)),
    ]
    candidates = []
    for width in widths:
        outline = skyline(width)
        for number, order in enumerate(orders):
            origins = pack(cell, order, width, outline)
            tall = max([top for _, _, top in outline if top < RESERVED_UNITS]
                       + [y + footprint(cap.geometry)[1] for cap, (_, y) in zip(order, origins)])
            candidates.append((width * (height + tall), width, number, origins, tall))
    best = None
    for area, width, number, origins, tall in sorted(candidates):
        placed = packed(orders[number], origins)
        try:
            columns = assign_columns(cell, placed)
        except LayoutError:
            continue
        if room is None:
            return None, width, placed, columns
        key = preference(extent(placed, columns, natural), tall, area, room)
        if best is None or key < best[0]:
            best = (key, width, placed, columns)
    if best is None:
        raise LayoutError(f"{cell}: no packing of the capacitors leaves room for their metal5 columns")
    return best


def extent(caps, columns, natural):
    """How wide a packing is: devices from 0 to natural, capacitor cells, bottom-plate tabs and metal5 columns."""
    lefts = [0] + [cap.geometry.bbox.x1 for cap in caps] + [x - COLUMN_UNITS // 2 for x, _, _ in columns]
    rights = [natural] + [cap.geometry.bbox.x2 for cap in caps] + [cap.geometry.strip.x2 + 16 for cap in caps]
    rights += [x + COLUMN_UNITS // 2 for x, _, _ in columns]
    return max(rights) - min(lefts)


def preference(width, tall, area, room):
    """Sort key of a packing for a room width: those that fit first, lowest first; the others by area."""
    return (0, tall, area) if width <= room else (1, area, 0)


# CHOICE OF THE ROWS

def variants(turned, upright, pchannel, nchannel):
    """Column lists for every way to stack the turned chains into bands, each band in the row below the channel,
    with the n-channel transistors above the channel or below it.

    A column of the upright chains and the transistors comes after the bands or before them."""
    for bands in partitions(list(turned)):
        columns = [((), (tuple(names),)) for names in bands]
        device_columns = [(tuple(upright) + tuple(pchannel) + tuple(nchannel), ())]
        if nchannel:
            device_columns.append((tuple(upright) + tuple(pchannel), tuple(nchannel)))
        for column in device_columns:
            yield columns + [column]
            if columns:
                yield [column] + columns


def partitions(names):
    """Every split of names into groups that keep their order, the groups in order of their first name."""
    if not names:
        yield []
        return
    first, rest = names[0], names[1:]
    for tail in partitions(rest):
        yield [[first]] + tail
        for index in range(len(tail)):
            yield [[first] + tail[index]] + tail[:index] + tail[index + 1:]


def packing(cell, options, found_items, caps, extra, channel_units, room, reserved=0, step_units=units(2)):
    """The rows and the packed capacitors, with their columns, of the lowest of the column lists in options that
    fits the room; the one of least area when none fits.

    A list fits when the cell is no wider than room and no device above the channel starts within the reserved
    span, where no capacitor goes either."""
    best = None
    for columns in options:
        found = found_items(columns)
        top, bottom, natural = assign_slots(columns, found, extra)
        below = max([item.geometry.bbox.height for item in bottom], default=0)
        narrowest = max([natural] + [reserved + footprint(cap.geometry)[0] for cap in caps])
        widest = max(narrowest, natural + sum(footprint(cap.geometry)[0] for cap in caps))
        key, _, placed, placed_columns = scored(cell, caps, range(narrowest, widest + 1, step_units),
                                                lambda width: profile(top, width, reserved), channel_units + below,
                                                room, natural)
        fits, tall, area = key
        clear = all(item.slot[0] >= reserved for item in top)
        rank = (0, tall + below, area) if fits == 0 and clear else (1, area if fits == 0 else tall, 0)
        if best is None or rank < best[0]:
            best = (rank, top, bottom, placed, placed_columns)
    if best is None:
        raise LayoutError(f"{cell}: no arrangement of its rows")
    return best[1:]




def reference_rows(cell, generated, sizes, extra, room, reserved, parts, channel_units):
    """The rows, capacitors and metal5 columns of a reference cell packed for its room in front.

    parts holds the cell's transistors, chains, capacitors, p-channel and n-channel instance names."""
    transistors, chains, table, pchannel, nchannel = parts
    turned = devices.long_chains(cell, chains, table, sizes)
    upright = [name for name in chains if name not in turned]
    caps = capacitors(cell, generated, sizes, table)
    return packing(cell, variants(turned, upright, pchannel, nchannel),
                   lambda columns: row_items(columns, transistors, chains, generated, sizes), caps, extra,
                   channel_units, room, reserved)
