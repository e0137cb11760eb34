from dataclasses import dataclass, field

from . import devices, sizes as sizing
from .draw import (CAP_CLEARANCE_UNITS, M3_PAD_UNITS, Drawing, chain_joins, drain_source_straps, gate_bar,
                   metal4_stack, via1, via2)
from .geometry import Rect, bounding, units
from .magfile import LayoutError

CELL = "csa_amp"
PORTS = ("in", "vref_csa", "out", "ibias", "vdd", "vss")

# drain, gate, source; the body is the source everywhere in this cell
CONNECTIONS = {
    "m1a": ("nd", "in", "ntail"),
    "m1b": ("n1", "vref_csa", "ntail"),
    "m3a": ("nd", "nd", "vss"),
    "m3b": ("n1", "nd", "vss"),
    "m5": ("ntail", "pgate", "vdd"),
    "m6": ("out", "n1", "vss"),
    "m7": ("out", "pgate", "vdd"),
    "m8": ("ibias", "ibias", "vss"),
    "m9": ("pbias", "ibias", "vss"),
    "m10": ("pbias", "pbias", "vdd"),
}
PAIR = ("m1a", "m1b")
PAIR_ORDER = ("m1a_0", "m1b_0", "m1b_1", "m1a_1")
BIAS_ROW = ("m5", "m7", "m10")
NMOS_ROW = ("m3a", "m3b", "m6", "m9", "m8")
TRUNK_ORDER = ("vdd", "pbias", "pgate", "ntail", "in", "vref_csa", "nd", "n1", "out", "ibias", "vss")

DEVICE_GAP_UNITS = units(0.6)
EDGE_UNITS = units(0.1)
RING_CLEARANCE_UNITS = units(0.4)
TAP_UNITS = units(0.17)
RING_METAL_UNITS = units(0.29)
CONTACT_INSET_UNITS = units(0.5)
WELL_MARGIN_UNITS = units(0.2)
WELL_SPACING_UNITS = units(1.4)
CHANNEL_MARGIN_UNITS = units(0.5)
TRUNK_UNITS = units(0.32)
TRUNK_PITCH_UNITS = units(0.6)
VERTICAL_UNITS = units(0.4)
VERTICAL_PITCH_UNITS = units(0.8)
GRID_UNITS = 10
CHAIN_GAP_UNITS = units(1.0)
END_CLEARANCE_UNITS = 100  # a via pad on a chain end to the nearest trunk


@dataclass
class Placed:
    name: str
    geometry: devices.Mos
    nets: tuple
    links: dict = field(default_factory=dict)  # net -> [(layer, rect)]


def requests(sizes):
    wanted = {}
    for name in CONNECTIONS:
        device = sizing.mos(sizes, name, CELL)
        if name in PAIR:
            options = {"guard": 0, "topc": 0, "botc": 1}
        elif name in BIAS_ROW:
            options = {"guard": 1, "viagt": 100, "topc": 0, "botc": 1}
        else:
            options = {"guard": 1, "viagb": 100, "topc": 1, "botc": 0}
        wanted[name] = devices.request(f"{CELL}_{name}", device["model"], w=device["w_um"], l=device["l_um"],
                                       nf=device["nf"], **options)
    if "cc" in sizes["capacitors"]:
        cap = sizing.capacitor(sizes, "cc", CELL)
        wanted["cc"] = devices.request(f"{CELL}_cc", cap["model"], w=cap["w_um"], l=cap["l_um"])
    # The guard ring gets its contacts on its right side only, which the quarter turn brings to the bottom.
    chain = sizing.resistor(sizes, "rbias", CELL)
    wanted["rbias"] = devices.request(f"{CELL}_rbias", chain["model"], w=chain["w_um"], l=chain["l_um"],
                                      nx=sizing.segments(chain, "rbias", CELL), guard=1, viagb=0, viagt=0, viagl=0,
                                      viagr=100)
    cap = sizing.capacitor(sizes, "cbias", CELL)
    sizing.instances(cap, "cbias", CELL)
    wanted["cbias"] = devices.request(f"{CELL}_cbias", cap["model"], w=cap["w_um"], l=cap["l_um"])
    instances = {name: sizing.mos(sizes, name, CELL)["instances"] for name in CONNECTIONS}
    if any(instances[name] != 2 for name in PAIR):
        raise LayoutError(f"{CELL}: the common-centroid pair needs 2 instances of m1a and m1b, "
                          f"sizes give {instances['m1a']} and {instances['m1b']}")
    others = [name for name in CONNECTIONS if name not in PAIR and instances[name] != 1]
    if others:
        raise LayoutError(f"{CELL}: repeated instances are drawn only for the pair, not for {', '.join(others)}")
    return wanted


# DEVICE STRAPS

def straps(drawing, placed, facing_down):
    """Join each device's drain and source columns on metal2 and its gates on metal1."""
    device = placed.geometry
    drain, gate, source = placed.nets
    span = (device.bbox.x1 + EDGE_UNITS, device.bbox.x2 - EDGE_UNITS)
    drain_source_straps(drawing, device, span, source, drain, placed.links, placed.name, source_below=facing_down)
    gate_bar(drawing, device, span, gate, placed.links, placed.name, channel_below=facing_down)
    for ring in device.ring_metal:
        placed.links.setdefault(source, []).append(("metal1", ring))


# TAP RING OF THE PAIR

def tap_ring(drawing, inside):
    """A closed n-tap ring around inside, with contacts and metal1 on all four sides."""
    inner = inside.grown(RING_CLEARANCE_UNITS)
    outer = inner.grown(TAP_UNITS)
    sides = [Rect(outer.x1, outer.y1, outer.x2, inner.y1), Rect(outer.x1, inner.y2, outer.x2, outer.y2),
             Rect(outer.x1, outer.y1, inner.x1, outer.y2), Rect(inner.x2, outer.y1, outer.x2, outer.y2)]
    metal = []
    for index, side in enumerate(sides):
        drawing.paint("nsubdiff", side)
        drawing.paint("locali", side)
        if index < 2:
            strip = Rect(side.x1 + CONTACT_INSET_UNITS, side.y1, side.x2 - CONTACT_INSET_UNITS, side.y2)
        else:
            strip = Rect(side.x1, side.y1 + CONTACT_INSET_UNITS, side.x2, side.y2 - CONTACT_INSET_UNITS)
        drawing.paint("nsubdiffcont", strip)
        drawing.paint("mcon", strip)
        margin = (RING_METAL_UNITS - TAP_UNITS) // 2
        metal.append(drawing.paint("metal1", side.grown(margin)))
    well = drawing.paint("nwell", outer.grown(WELL_MARGIN_UNITS))
    return well, metal


# VERTICALS

def free_position(ideal, low, high, span, taken, avoid=None):
    """The grid position nearest ideal that keeps the pitch to every line beside it, over avoid last."""
    def over(x):
        return avoid is not None and avoid[0] - VERTICAL_UNITS < x < avoid[1] + VERTICAL_UNITS

    candidates = sorted(range(low, high + 1, GRID_UNITS), key=lambda x: (over(x), abs(x - ideal), x))
    for x in candidates:
        if all(abs(x - other) >= VERTICAL_PITCH_UNITS or span[1] + VERTICAL_UNITS < start
               or end + VERTICAL_UNITS < span[0] for other, start, end in taken):
            return x
    return None


def verticals(drawing, placed_devices, trunk_y, taken, avoid=None):
    """Drop one metal3 line per net of each device to its trunk, with vias on the device's own shapes."""
    reach = {}
    for placed in placed_devices:
        nets = list(dict.fromkeys((placed.nets[2], placed.nets[0], placed.nets[1])))
        box = placed.geometry.bbox
        for index, net in enumerate(nets):
            shapes = [shape for _, shape in placed.links[net]]
            low = max([box.x1] + [shape.x1 for shape in shapes]) + VERTICAL_UNITS // 2 + GRID_UNITS
            high = min([box.x2] + [shape.x2 for shape in shapes]) - VERTICAL_UNITS // 2 - GRID_UNITS
            low += -low % GRID_UNITS
            ideal = box.x1 + box.width * (2 * index + 1) // (2 * len(nets))
            ideal -= ideal % GRID_UNITS
            ys = [trunk_y[net]] + [shape.center_y for shape in shapes]
            span = (min(ys) - 40, max(ys) + 40)
            x = free_position(ideal, low, high, span, taken, avoid)
            if x is None:
                raise LayoutError(f"{placed.name}: no room for the vertical of net {net}")
            taken.append((x, *span))
            for layer, shape in placed.links[net]:
                y = shape.center_y
                if layer == "metal1":
                    via1(drawing, x, y, m1="h")
                    via2(drawing, x, y)
                else:
                    via2(drawing, x, y, height=shape.height - 18)
            via2(drawing, x, trunk_y[net])
            drawing.paint("metal3", Rect(x - VERTICAL_UNITS // 2, span[0], x + VERTICAL_UNITS // 2, span[1]))
            reach.setdefault(net, []).append(x)
    return reach


# PLACEMENT

def place_row(drawing, names, geometries, x, edge_y, facing_down):
    """Place devices left to right with their channel-side edges on edge_y."""
    placed = []
    for name in names:
        base = name.split("_")[0]
        local = geometries[base]
        dx = x - local.bbox.x1
        dy = edge_y - local.bbox.y1 if facing_down else edge_y - local.bbox.y2
        drawing.place(local.cell, f"x{name}", dx, dy)
        moved = devices.shifted(local, dx, dy)
        placed.append(Placed(name, moved, CONNECTIONS[base]))
        x = moved.bbox.x2 + DEVICE_GAP_UNITS
    return placed


def draw(generated, sizes, out):
    drawing = Drawing(CELL)
    geometries = {name: devices.mos(cell) for name, cell in generated.items() if name in CONNECTIONS}
    trunk_count = len(TRUNK_ORDER)
    channel_height = 2 * CHANNEL_MARGIN_UNITS + (trunk_count - 1) * TRUNK_PITCH_UNITS + TRUNK_UNITS
    channel_top = channel_height
    trunk_y = {net: channel_top - CHANNEL_MARGIN_UNITS - TRUNK_UNITS // 2 - index * TRUNK_PITCH_UNITS
               for index, net in enumerate(TRUNK_ORDER)}

    # rows
    nmos = place_row(drawing, NMOS_ROW, geometries, 0, 0, facing_down=False)
    ring_gap = RING_CLEARANCE_UNITS + TAP_UNITS + (RING_METAL_UNITS - TAP_UNITS) // 2
    pair = place_row(drawing, PAIR_ORDER, geometries, ring_gap, channel_top + ring_gap, facing_down=True)
    pair_box = bounding(placed.geometry.bbox for placed in pair)
    well, ring_metal = tap_ring(drawing, pair_box)
    bias_bottom = well.y2 + WELL_SPACING_UNITS
    bias = place_row(drawing, BIAS_ROW, geometries, 0, bias_bottom, facing_down=True)
    drawing.paint("nwell", bounding(placed.geometry.bbox for placed in bias))

    for placed in pair + bias:
        straps(drawing, placed, facing_down=True)
    for placed in nmos:
        straps(drawing, placed, facing_down=False)
    for placed in pair:
        placed.links.setdefault("ntail", []).append(("metal1", ring_metal[0]))

    taken = []
    reach = {}
    for group, avoid in ((pair, None), (bias, (well.x1, well.x2)), (nmos, None)):
        for net, xs in verticals(drawing, group, trunk_y, taken, avoid).items():
            reach.setdefault(net, []).extend(xs)

    # capacitors and the filter chain right of the devices
    right = max(max(x for x, _, _ in taken) + VERTICAL_UNITS // 2,
                max(placed.geometry.bbox.x2 for placed in pair + bias + nmos), well.x2)
    body = bounding([well] + [placed.geometry.bbox for placed in bias + nmos])
    if "cc" in generated:
        right = side_capacitor(drawing, devices.mim(generated["cc"]), "xcc", right, ("n1", "out"), trunk_y, reach,
                               body).bbox.x2
    count = sizes["capacitors"]["cbias"].get("instances", 1)
    for index in range(count):
        instance = "xcbias" if count == 1 else f"xcbias_{index}"
        right = side_capacitor(drawing, devices.mim(generated["cbias"]), instance, right, ("pgate", "vdd"), trunk_y,
                               reach, body).bbox.x2
    filter_chain(drawing, devices.resistor(generated["rbias"]), right + CHAIN_GAP_UNITS, trunk_y, reach, body)

    trunks = {}
    for net in TRUNK_ORDER:
        if net not in reach:
            raise LayoutError(f"{CELL}: net {net} has no connection")
        y = trunk_y[net]
        trunks[net] = drawing.paint("metal2", Rect(min(reach[net]) - 40, y - TRUNK_UNITS // 2,
                                                   max(reach[net]) + 40, y + TRUNK_UNITS // 2))
    for name in PORTS:
        drawing.port(name, "metal2", trunks[name])
    return drawing


def side_capacitor(drawing, cap, instance, right, nets, trunk_y, reach, body):
    """A MiM right of right: top plate through a metal4 tab, bottom plate through a metal3 tab, each to its trunk."""
    top_net, bottom_net = nets
    stack_x = right + VERTICAL_PITCH_UNITS
    cap_x = stack_x + M3_PAD_UNITS // 2 + CAP_CLEARANCE_UNITS - cap.cap.x1
    tracks = (trunk_y[top_net], trunk_y[bottom_net])
    lowest = max(tracks) + 100 - cap.top.y2
    highest = min(tracks) - 100 - cap.top.y1
    if lowest > highest:
        raise LayoutError(f"{CELL}: {instance[1:]} is too small to reach the trunks of {top_net} and {bottom_net}")
    cap_y = min(max(body.center_y - cap.plate.center_y, lowest), highest)
    drawing.place(cap.cell, instance, cap_x, cap_y)
    cap = devices.shifted(cap, cap_x, cap_y)

    y = trunk_y[top_net]
    metal4_stack(drawing, stack_x, y)
    drawing.paint("metal4", Rect(stack_x - 40, y - 40, cap.top.x1 + 100, y + 40))
    reach[top_net].append(stack_x)

    y = trunk_y[bottom_net]
    tab_x = cap.plate.x1 - 50
    drawing.paint("metal3", Rect(cap.plate.x1 - 100, y - 50, cap.plate.x1 + 10, y + 50))
    via2(drawing, tab_x, y)
    reach[bottom_net].append(tab_x)
    return cap


def filter_chain(drawing, chain, left, trunk_y, reach, body):
    """The bias filter resistor turned a quarter, right of left and across the channel.

    Its ends and its guard ring drop to their trunks on metal3, so the ends must lie above and below the trunks."""
    joins = Drawing("joins")
    first, last, last_on_top = chain_joins(joins, chain)
    if len(chain.ring_metal) != 1:
        raise LayoutError(f"{CELL}: rbias: expected the guard ring's metal on one side, "
                          f"found {len(chain.ring_metal)} pieces")
    local = devices.turned(chain)
    first, last = devices.quarter_turned(first), devices.quarter_turned(last)
    ring = local.ring_metal[0]

    # first end at the top left, last end and ring at the bottom
    low = min(trunk_y.values()) - TRUNK_UNITS // 2 - END_CLEARANCE_UNITS
    high = max(trunk_y.values()) + TRUNK_UNITS // 2 + END_CLEARANCE_UNITS
    lowest = high - first.center_y
    highest = low - max(last.center_y, ring.center_y)
    if lowest > highest:
        raise LayoutError(f"{CELL}: rbias is drawn across the channel and needs its ends above and below the "
                          f"trunks; {len(chain.top_ends)} segments make it too short")
    dx = left - local.bbox.x1
    dy = min(max(body.center_y - local.bbox.center_y, lowest), highest)
    drawing.place(chain.cell, "xrbias", dx, dy, turned=True)
    for layer, rect in joins.shapes:
        drawing.paint(layer, devices.quarter_turned(rect).moved(dx, dy))
    first, last, ring = first.moved(dx, dy), last.moved(dx, dy), ring.moved(dx, dy)

    # vias on the ends' inner halves, clear of the joins at their outer edges
    pgate_x = last.x1 + 40 if last_on_top else last.x2 - 40 - VERTICAL_PITCH_UNITS
    drops = (("pbias", first.x2 - 40, first.center_y), ("pgate", pgate_x, last.center_y),
             ("vss", ring.center_x, ring.center_y))
    for net, x, y in drops:
        x -= x % GRID_UNITS
        via1(drawing, x, y, m1="h", m2="h")
        via2(drawing, x, y)
        via2(drawing, x, trunk_y[net])
        drawing.paint("metal3", Rect(x - VERTICAL_UNITS // 2, min(y, trunk_y[net]) - 40, x + VERTICAL_UNITS // 2,
                                     max(y, trunk_y[net]) + 40))
        reach[net].append(x)
