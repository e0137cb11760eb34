from . import devices
from .draw import Drawing
from .geometry import units
from .rows import (TRUNK_PITCH_UNITS, arrange, assign_slots, capacitors, footprint, profile, route, row_items,
                   widened)

CELL = "csa_reference"
PORTS = ("vref_csa", "nbias", "vdd", "vss")
TRANSISTORS = {  # instance -> size entry, drain, gate, source, body, as in the template
    "mr1": ("mr1", "pd", "nbias", "vss", "vss"),
    "mr2": ("mr2", "pd", "pd", "vdd", "vdd"),
    "mr3": ("mr3", "level", "pd", "vdd", "vdd"),
}
CHAINS = {"rfilter": ("level", "vref_csa"), "rlevel": ("level", "vss")}  # first end, last end; body vss
CAPACITORS = {"cfilter": ("vref_csa", "vss")}

# one row above the channel, the tall filter chain at the left edge
COLUMNS = (
    (("rfilter",), ()),
    (("rlevel",), ()),
    (("mr3", "mr2"), ()),
    (("mr1",), ()),
)
TRACK_GROUPS = (("vdd",), None, ("vss", "nbias", "vref_csa"))

ESTIMATED_TRACKS = 8  # channel height in trunk pitches
WIDTH_STEP_UNITS = units(2)


def requests(sizes):
    return devices.row_requests(CELL, TRANSISTORS, CHAINS, CAPACITORS, sizes, optional_caps=False)


def draw(generated, sizes, out):
    return widened(CELL, lambda extra: draw_once(generated, sizes, extra))


def draw_once(generated, sizes, extra):
    drawing = Drawing(CELL)
    found = row_items(COLUMNS, TRANSISTORS, CHAINS, generated, sizes)
    caps = capacitors(CELL, generated, sizes, CAPACITORS)
    top, bottom, natural = assign_slots(COLUMNS, found, extra)

    # from the narrowest cell up to every capacitor in one row beside the devices
    narrowest = max([natural] + [footprint(cap.geometry)[0] for cap in caps])
    widest = natural + sum(footprint(cap.geometry)[0] for cap in caps)
    _, caps, columns = arrange(CELL, caps, range(narrowest, widest + 1, WIDTH_STEP_UNITS),
                               lambda width: profile(top, width), ESTIMATED_TRACKS * TRUNK_PITCH_UNITS)
    return route(drawing, CELL, top, bottom, caps, columns, PORTS, TRACK_GROUPS)
