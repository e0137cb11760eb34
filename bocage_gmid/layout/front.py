from itertools import permutations, product
from pathlib import Path

from . import magfile
from .draw import Drawing, via1, via2
from .geometry import Rect, bounding, units
from .magfile import LayoutError

CELL = "front"
PORTS = ("in", "csa_out", "out", "rst", "trim0", "trim1", "trim2", "vref_csa", "vref_sh", "ibias", "vdd", "vss")

# subcell -> instance, {subcell port: front net}, as in the front template
SUBCELLS = {
    "csa_amp": ("xamp", {"in": "in", "vref_csa": "vref_csa", "out": "csa_out", "ibias": "ibias", "vdd": "vdd",
                         "vss": "vss"}),
    "csa_fb": ("xfb", {"in": "in", "out": "csa_out", "rst": "rst", "vss": "vss"}),
    "shaper": ("xsh", {"in": "csa_out", "out": "out", "rst": "rst", "trim0": "trim0", "trim1": "trim1",
                       "trim2": "trim2", "vref_sh": "vref_sh", "nbias": "ibias", "vdd": "vdd", "vss": "vss"}),
    "csa_reference": ("xref", {"vref_csa": "vref_csa", "nbias": "ibias", "vdd": "vdd", "vss": "vss"}),
    "shaper_reference": ("xshref", {"vref_sh": "vref_sh", "nbias": "ibias", "vdd": "vdd", "vss": "vss"}),
}
OPTIONAL = ("shaper_reference",)  # placed when the sizes hold its entries

# Corridor tracks from the left edge inwards. in lies next to the feedback cell, the references' outputs and
# rst furthest from it.
TRACK_ORDER = ("vref_sh", "vref_csa", "rst", "vdd", "ibias", "vss", "csa_out", "in")
REFERENCE_TRACK_ORDER = ("vref_sh", "vref_csa", "vdd", "ibias", "vss")  # between the shaper and the references
SLOTS = ("column", "stack", "beside")
ROOMS = {"csa_reference": "stack", "shaper_reference": "column"}  # the slot each reference is packed for

# shapes that carry each metal, contacts included
CONDUCTORS = {"metal1": ("metal1", "viali", "via1"), "metal2": ("metal2", "via1", "via2")}
SPACING_UNITS = {"metal1": units(0.14), "metal2": units(0.14)}

LABEL_UNITS = units(2.0)  # port labels at the left edge
FIRST_TRACK_UNITS = units(3.0)
TRACK_UNITS = units(0.4)
TRACK_PITCH_UNITS = units(1.0)
SHORTEST_TRACK_UNITS = units(1.0)  # a track with one exit still needs the metal3 minimum area
EXIT_UNITS = units(0.3)
CELL_GAP_UNITS = units(2.0)
BAND_GAP_UNITS = units(1.5)
GRID_UNITS = 10


# SUBCELL GEOMETRY

def transformed(transform, rect):
    a, b, c, d, e, f = transform
    xs = (a * rect.x1 + b * rect.y1 + c, a * rect.x2 + b * rect.y2 + c)
    ys = (d * rect.x1 + e * rect.y1 + f, d * rect.x2 + e * rect.y2 + f)
    return Rect(min(xs), min(ys), max(xs), max(ys))


def flatten(folder, name, cache):
    """Every shape of a saved cell and of the cells it uses, by layer, in the cell's own coordinates."""
    if name in cache:
        return cache[name]
    cell = magfile.read(Path(folder) / f"{name}.mag")
    layers = {layer: list(rects) for layer, rects in cell.layers.items() if layer != "checkpaint"}
    for child, instance, transform, _ in cell.placements:
        if transform is None:
            raise LayoutError(f"{name}: instance {instance} of {child} has no transform")
        for layer, rects in flatten(folder, child, cache).items():
            layers.setdefault(layer, []).extend(transformed(transform, rect) for rect in rects)
    cache[name] = layers
    return layers


class Subcell:
    """A saved cell as placed in the front: its shapes, box and port labels, moved and maybe flipped."""

    def __init__(self, folder, name, cache):
        path = Path(folder) / f"{name}.mag"
        if not path.is_file():
            raise LayoutError(f"{CELL} needs the layout of {name} in {folder}; build {name} first")
        self.name = name
        self.instance, self.nets = SUBCELLS[name]
        self.layers = flatten(folder, name, cache)
        drawn = [rect for rects in self.layers.values() for rect in rects]
        if not drawn:
            raise LayoutError(f"{name}: layout has no shapes")
        self.box = bounding(drawn)
        self.pins = {}
        for layer, text, rect in magfile.read(path).pins:
            if text in self.nets:
                self.pins.setdefault(text, (layer, rect))
        missing = [port for port in self.nets if port not in self.pins]
        if missing:
            raise LayoutError(f"{name} has no label for port {', '.join(missing)}")
        self.transform = (1, 0, 0, 0, 1, 0)
        self.flipped = False

    def place(self, dx, dy, flipped=False):
        self.transform = (1, 0, dx, 0, -1 if flipped else 1, dy)
        self.flipped = flipped

    @property
    def origin(self):
        return self.transform[2], self.transform[5]

    def moved(self, rect):
        return transformed(self.transform, rect)

    @property
    def bbox(self):
        return self.moved(self.box)

    def pin(self, port):
        layer, rect = self.pins[port]
        return layer, self.moved(rect)

    def shapes(self, metal):
        return [self.moved(rect) for layer in CONDUCTORS[metal] for rect in self.layers.get(layer, [])]

    def drawn(self):
        return [self.moved(rect) for rects in self.layers.values() for rect in rects]

    def lowest(self, x1, x2):
        """The lowest edge of the shapes between x1 and x2, or the top of the box when none lies there."""
        return min((rect.y1 for rect in self.drawn() if x1 < rect.x2 and rect.x1 < x2), default=self.bbox.y2)


# EXITS

def touch(first, second):
    return first.x1 <= second.x2 and second.x1 <= first.x2 and first.y1 <= second.y2 and second.y1 <= first.y2


def joined(pin, shapes):
    """The shapes connected to pin through shapes of the same metal."""
    found = [pin]
    rest = list(shapes)
    index = 0
    while index < len(found):
        near = [shape for shape in rest if touch(found[index], shape)]
        rest = [shape for shape in rest if not touch(found[index], shape)]
        found.extend(near)
        index += 1
    return found


def blocked(path, shapes, own, metal):
    """True when path comes within spacing of a shape that is not one of own."""
    grown = path.grown(SPACING_UNITS[metal])
    owned = set(own)
    return any(shape not in owned and grown.x1 < shape.x2 and shape.x1 < grown.x2 and grown.y1 < shape.y2
               and shape.y1 < grown.y2 for shape in shapes)


def exit_left(subcell, port, taken):
    """A metal2 run from a port of the subcell out of its left side: (y, the run inside the cell, via1 x)."""
    layer, pin = subcell.pin(port)
    if layer not in ("metal1", "metal2"):
        raise LayoutError(f"{subcell.name}: port {port} is on {layer}, expected metal1 or metal2")
    left = subcell.bbox.x1
    metal2 = subcell.shapes("metal2")
    half = EXIT_UNITS // 2

    def free(bottom, top):
        return not any(bottom - SPACING_UNITS["metal2"] < other_top and other_bottom < top + SPACING_UNITS["metal2"]
                       for other_bottom, other_top in taken)

    if layer == "metal2":
        own = joined(pin, metal2)
        if pin.height < 2 * EXIT_UNITS:
            candidates = [(pin.center_y, pin.y1, pin.y2)]
        else:
            ys = range(pin.y1 + half + -(pin.y1 + half) % GRID_UNITS, pin.y2 - half + 1, GRID_UNITS)
            candidates = [(y, y - half, y + half) for y in sorted(ys, key=lambda y: (abs(y - pin.center_y), y))]
        for y, bottom, top in candidates:
            run = Rect(left, bottom, pin.x1 + min(pin.width, EXIT_UNITS), top)
            if free(bottom, top) and not blocked(run, metal2, own, "metal2"):
                return y, run, None
    else:
        metal1 = subcell.shapes("metal1")
        own = joined(pin, metal1)
        for shape in sorted(own, key=lambda shape: (shape.x1, abs(shape.center_y - pin.center_y))):
            for x in range(shape.x1 + 26, shape.x2 - 25, GRID_UNITS):
                for y in sorted({shape.center_y} | set(range(shape.y1, shape.y2 + 1, GRID_UNITS)),
                                key=lambda y: abs(y - shape.center_y)):
                    pad = Rect(x - 32, y - 32, x + 32, y + 32)
                    run = Rect(left, y - half, x + 32, y + half)
                    if (free(run.y1, run.y2) and not blocked(run, metal2, [], "metal2")
                            and not blocked(pad, metal1, own, "metal1")):
                        return y, run, x
    raise LayoutError(f"{CELL}: no clear way out of {subcell.name} to the left from its port {port}")


# ROOM FOR THE REFERENCES

def room(out, cell):
    """The width of the slot that a reference is packed for, from the saved amplifier, feedback cell and shaper,
    and how far from its left edge the reference must stay low.

    Right of the shaper a reference has what the amplifier leaves after the shaper, the gaps and the tracks of its
    own corridor. Below the shaper a reference has the width of the amplifier and the room below the feedback
    cell. It must stay low under the shaper and the corridor of the references right of the shaper, and may
    rise beyond them below those references."""
    for name in ("csa_amp", "csa_fb", "shaper"):
        if not (Path(out) / f"{name}.mag").is_file():
            raise LayoutError(f"{cell} takes its width from the layout of {name} in {out}; build {name} first")
    cache = {}
    amp, feedback, shaper = (Subcell(out, name, cache) for name in ("csa_amp", "csa_fb", "shaper"))
    if ROOMS[cell] == "column":
        stacked = [name for name, slot in ROOMS.items() if slot == "stack"]
        tracks = [net for net in REFERENCE_TRACK_ORDER if any(net in SUBCELLS[name][1].values() for name in stacked)]
        reserved = feedback.box.width + shaper.box.width + 3 * CELL_GAP_UNITS + len(tracks) * TRACK_PITCH_UNITS
        return feedback.box.width + CELL_GAP_UNITS + amp.box.width, reserved
    tracks = [net for net in REFERENCE_TRACK_ORDER if net in SUBCELLS[cell][1].values()]
    return amp.box.width - shaper.box.width - 2 * CELL_GAP_UNITS - len(tracks) * TRACK_PITCH_UNITS, 0


# DRAWING

def requests(sizes):
    return {}


def present(sizes, cell):
    return any(isinstance(entry, dict) and entry.get("cell") == cell
               for kind in ("devices", "capacitors", "resistors") for entry in sizes.get(kind, {}).values())


def draw(generated, sizes, out):
    drawing = Drawing(CELL)
    cache = {}
    names = [name for name in SUBCELLS if name not in OPTIONAL or present(sizes, name)]
    amp, feedback, shaper, *references = (Subcell(out, name, cache) for name in names)

    # corridor: tracks, then the feedback cell, then the amplifier above the shaper
    tracks = {net: FIRST_TRACK_UNITS + index * TRACK_PITCH_UNITS for index, net in enumerate(TRACK_ORDER)}
    fb_left = max(tracks.values()) + TRACK_PITCH_UNITS + CELL_GAP_UNITS
    feedback.place(0, 0, flipped=True)
    feedback.place(fb_left - feedback.bbox.x1, 0, flipped=True)
    column = feedback.bbox.x2 + CELL_GAP_UNITS
    amp.place(column - amp.box.x1, -amp.box.y1)
    amp_band = band(amp)
    feedback.place(feedback.origin[0], feedback.origin[1] + amp_band[0] - BAND_GAP_UNITS - feedback.bbox.y2,
                   flipped=True)
    shaper.place(column - shaper.box.x1, 0)
    shaper_top = min(under(amp, shaper.bbox.x1, shaper.bbox.x2) - shaper.bbox.y2,
                     feedback.bbox.y1 - BAND_GAP_UNITS - band(shaper)[1])
    shaper.place(column - shaper.box.x1, shaper_top)

    # references in the arrangement of least area whose ports all have a clear way out
    subcells = [amp, feedback, shaper] + references
    best = None
    for order, slots in arrangements(references):
        corridor_x, remote, bus = place_references(amp, feedback, shaper, order, slots, fb_left)
        if not arrangement_clear(subcells, references, remote, corridor_x):
            continue
        box = bounding([subcell.bbox for subcell in subcells] + [bus])
        if best is None or box.width * box.height < best[0]:
            best = (box.width * box.height, order, slots)
    if best is None:
        raise LayoutError(f"{CELL}: no arrangement of the references leaves their ports a clear way out")
    corridor_x, remote, bus = place_references(amp, feedback, shaper, best[1], best[2], fb_left)
    used = corridor_nets(remote)
    reference_tracks = {net: corridor_x + index * TRACK_PITCH_UNITS for index, net in enumerate(used)}

    for subcell in subcells:
        drawing.place(subcell.name, subcell.instance, *subcell.origin, flipped=subcell.flipped)

    # exits to the tracks, or to the left edge for a port of one subcell only
    users = {}
    for subcell in subcells:
        for net in subcell.nets.values():
            users.setdefault(net, set()).add(subcell.name)
    reach = {}
    reference_reach = {}
    for subcell in subcells:
        taken = []
        lanes = reference_tracks if subcell in remote else tracks
        for port, net in subcell.nets.items():
            y, run, via_x = exit_left(subcell, port, taken)
            taken.append((run.y1, run.y2))
            if net not in lanes and len(users[net]) > 1:
                raise LayoutError(f"{CELL}: net {net} joins several subcells but has no track")
            if subcell in remote:
                drawing.paint("metal2", Rect(lanes[net] - TRACK_UNITS // 2, run.y1, run.x2, run.y2))
                if via_x is not None:
                    via1(drawing, via_x, y, m1="v")
                via2(drawing, lanes[net], y)
                reference_reach.setdefault(net, []).append(y)
                continue
            start = tracks[net] - TRACK_UNITS // 2 if net in tracks else 0
            wire = drawing.paint("metal2", Rect(start, run.y1, run.x2, run.y2))
            if via_x is not None:
                via1(drawing, via_x, y, m1="v")
            if net in tracks:
                via2(drawing, tracks[net], y)
                reach.setdefault(net, []).append(y)
            elif net in PORTS:
                drawing.port(net, "metal2", Rect(0, wire.y1, LABEL_UNITS, wire.y2))

    # bus below the shaper from the references' corridor to the main one
    bus_top = bus.y2
    for index, net in enumerate(used):
        y = bus_top - index * TRACK_PITCH_UNITS
        drawing.paint("metal2", Rect(tracks[net] - TRACK_UNITS // 2, y - EXIT_UNITS // 2,
                                     reference_tracks[net] + TRACK_UNITS // 2, y + EXIT_UNITS // 2))
        via2(drawing, tracks[net], y)
        via2(drawing, reference_tracks[net], y)
        reach.setdefault(net, []).append(y)
        reference_reach[net].append(y)
    for net, ys in reference_reach.items():
        x = reference_tracks[net]
        drawing.paint("metal3", Rect(x - TRACK_UNITS // 2, min(ys) - 40, x + TRACK_UNITS // 2, max(ys) + 40))

    for net, ys in reach.items():
        x = tracks[net]
        low = min(ys) - 40
        track = drawing.paint("metal3", Rect(x - TRACK_UNITS // 2, low, x + TRACK_UNITS // 2,
                                             max(max(ys) + 40, low + SHORTEST_TRACK_UNITS)))
        if net in PORTS:
            drawing.port(net, "metal3", track)
    return drawing


def arrangements(references):
    """Every order of the references with a slot for each: in the column below the shaper, stacked right of the
    shaper below the amplifier, or right of the amplifier (one at most)."""
    for order in permutations(references):
        for slots in product(SLOTS, repeat=len(order)):
            if slots.count("beside") <= 1:
                yield order, slots


def place_references(amp, feedback, shaper, order, slots, column_left):
    """Place the references in their slots; return the x of the corridor of those that leave the column, them,
    and the box of the bus that joins their corridor to the main one.

    The corridor lies right of the shaper, and the stacked references right of the corridor. The bus runs below
    the shaper and the feedback cell. A reference in the column starts at column_left, as high as its shapes
    keep a gap below the shaper, the bus, the corridor and the stacked references."""
    remote = [subcell for subcell, slot in zip(order, slots) if slot != "column"]
    corridor_x = shaper.bbox.x2 + CELL_GAP_UNITS
    count = len(corridor_nets(remote))
    left = corridor_x + count * TRACK_PITCH_UNITS + CELL_GAP_UNITS

    top = amp.bbox.y2
    stacked = [subcell for subcell, slot in zip(order, slots) if slot == "stack"]
    for subcell in stacked:
        top = min(top, under(amp, left, left + subcell.box.width))
        subcell.place(left - subcell.box.x1, top - subcell.box.y2)
        top = subcell.bbox.y1 - CELL_GAP_UNITS
    for subcell in (subcell for subcell, slot in zip(order, slots) if slot == "beside"):
        x = max([amp.bbox.x2] + [other.bbox.x2 for other in stacked]) + CELL_GAP_UNITS
        subcell.place(x - subcell.box.x1, amp.bbox.y2 - subcell.box.y2)

    top = min(feedback.bbox.y1, shaper.bbox.y1) - CELL_GAP_UNITS
    bus = Rect(0, top - max(count - 1, 0) * TRACK_PITCH_UNITS - EXIT_UNITS // 2, corridor_x + count * TRACK_PITCH_UNITS,
               top)
    obstacles = [amp.bbox, feedback.bbox, shaper.bbox] + [subcell.bbox for subcell in remote]
    if count:
        obstacles += [bus, Rect(corridor_x - TRACK_UNITS // 2, bus.y1, bus.x2, amp.bbox.y1)]
    for subcell in (subcell for subcell, slot in zip(order, slots) if slot == "column"):
        subcell.place(column_left - subcell.box.x1, 0)
        subcell.place(column_left - subcell.box.x1, highest(subcell, obstacles))
        obstacles.append(subcell.bbox)
    return corridor_x, remote, bus


def highest(subcell, obstacles):
    """The highest y offset at which the shapes of a subcell, placed at no offset, keep a gap below every
    obstacle over them."""
    shapes = subcell.drawn()
    offset = None
    for obstacle in obstacles:
        tops = [rect.y2 for rect in shapes if obstacle.x1 - CELL_GAP_UNITS < rect.x2
                and rect.x1 < obstacle.x2 + CELL_GAP_UNITS]
        if tops:
            limit = obstacle.y1 - CELL_GAP_UNITS - max(tops)
            offset = limit if offset is None else min(offset, limit)
    return subcell.origin[1] + (offset if offset is not None else 0)


def corridor_nets(remote):
    return [net for net in REFERENCE_TRACK_ORDER if any(net in subcell.nets.values() for subcell in remote)]


def arrangement_clear(subcells, references, remote, corridor_x):
    """True when the subcells keep apart and every run from a reference's port to its corridor passes clear of the
    other subcells."""
    for index, subcell in enumerate(subcells):
        if not all(apart(subcell, other) for other in subcells[index + 1:]):
            return False
    for subcell in references:
        end = corridor_x if subcell in remote else 0
        taken = []
        for port in subcell.nets:
            _, run, _ = exit_left(subcell, port, taken)
            taken.append((run.y1, run.y2))
            path = Rect(end, run.y1, subcell.bbox.x1, run.y2).grown(SPACING_UNITS["metal2"])
            if any(other is not subcell and touch(path, other.bbox) for other in subcells):
                return False
    return True


def under(subcell, x1, x2):
    """The highest top, a gap below the subcell's shapes, for a cell that spans x1 to x2."""
    return subcell.lowest(x1 - CELL_GAP_UNITS, x2 + CELL_GAP_UNITS) - CELL_GAP_UNITS


def apart(first, second):
    """True when the boxes of two subcells keep half a gap, or the shapes of one keep it from the other's box."""
    if not touch(first.bbox.grown(CELL_GAP_UNITS // 2), second.bbox):
        return True
    return any(not any(touch(rect.grown(CELL_GAP_UNITS // 2), other.bbox) for rect in one.drawn())
               for one, other in ((first, second), (second, first)))


def band(subcell):
    """The lowest and highest edge of the runs that leave the subcell."""
    ys = []
    taken = []
    for port in subcell.nets:
        _, run, _ = exit_left(subcell, port, taken)
        taken.append((run.y1, run.y2))
        ys.extend((run.y1, run.y2))
    return min(ys), max(ys)
