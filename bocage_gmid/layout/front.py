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
}

# corridor tracks from the left edge inwards; in lies next to the feedback cell, rst furthest from it
TRACK_ORDER = ("rst", "vdd", "ibias", "vss", "csa_out", "in")

# shapes that carry each metal, contacts included
CONDUCTORS = {"metal1": ("metal1", "viali", "via1"), "metal2": ("metal2", "via1", "via2")}
SPACING_UNITS = {"metal1": units(0.14), "metal2": units(0.14)}

LABEL_UNITS = units(2.0)  # port labels at the left edge
FIRST_TRACK_UNITS = units(3.0)
TRACK_UNITS = units(0.4)
TRACK_PITCH_UNITS = units(1.0)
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


# DRAWING

def requests(sizes):
    return {}


def draw(generated, sizes, out):
    drawing = Drawing(CELL)
    cache = {}
    amp, feedback, shaper = (Subcell(out, name, cache) for name in SUBCELLS)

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
    shaper_top = min(amp.bbox.y1 - CELL_GAP_UNITS - shaper.bbox.y2,
                     feedback.bbox.y1 - BAND_GAP_UNITS - band(shaper)[1])
    shaper.place(column - shaper.box.x1, shaper_top)

    for subcell in (amp, feedback, shaper):
        drawing.place(subcell.name, subcell.instance, *subcell.origin, flipped=subcell.flipped)

    # exits to the tracks, or to the left edge for a port of one subcell only
    users = {}
    for subcell in (amp, feedback, shaper):
        for net in subcell.nets.values():
            users.setdefault(net, set()).add(subcell.name)
    reach = {}
    for subcell in (amp, feedback, shaper):
        taken = []
        for port, net in subcell.nets.items():
            y, run, via_x = exit_left(subcell, port, taken)
            taken.append((run.y1, run.y2))
            if net not in tracks and len(users[net]) > 1:
                raise LayoutError(f"{CELL}: net {net} joins several subcells but has no track")
            start = tracks[net] - TRACK_UNITS // 2 if net in tracks else 0
            wire = drawing.paint("metal2", Rect(start, run.y1, run.x2, run.y2))
            if via_x is not None:
                via1(drawing, via_x, y, m1="v")
            if net in tracks:
                via2(drawing, tracks[net], y)
                reach.setdefault(net, []).append(y)
            elif net in PORTS:
                drawing.port(net, "metal2", Rect(0, wire.y1, LABEL_UNITS, wire.y2))

    for net, ys in reach.items():
        x = tracks[net]
        track = drawing.paint("metal3", Rect(x - TRACK_UNITS // 2, min(ys) - 40, x + TRACK_UNITS // 2, max(ys) + 40))
        if net in PORTS:
            drawing.port(net, "metal3", track)
    return drawing


def band(subcell):
    """The lowest and highest edge of the runs that leave the subcell."""
    ys = []
    taken = []
    for port in subcell.nets:
        _, run, _ = exit_left(subcell, port, taken)
        taken.append((run.y1, run.y2))
        ys.extend((run.y1, run.y2))
    return min(ys), max(ys)
