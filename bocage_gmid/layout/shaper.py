from . import devices
from .draw import Drawing
from .geometry import units
from .rows import (TRUNK_PITCH_UNITS, arrange, assign_slots, capacitors, footprint, profile, route, row_items,
                   widened)

CELL = "shaper"
PORTS = ("in", "out", "rst", "trim0", "trim1", "trim2", "vref_sh", "nbias", "vdd", "vss")
BITS = (0, 1, 2)
INVERTED = ("rst", "trim0", "trim1", "trim2")


def transistor_table():
    """Instance -> (size entry, drain, gate, source, body), as in the shaper template."""
    table = {}
    for bit in BITS:
        table[f"mtdn{bit}"] = ("mtdn", f"sd{bit}", f"trim{bit}", "in", "vss")
        table[f"mtdp{bit}"] = ("mtdp", f"sd{bit}", f"trim{bit}_b", "in", "vdd")
    table["mrx"] = ("mrx", "x", "rst_b", "vm", "vdd")
    table["ms1a"] = ("ms1a", "nd", "vm", "ns", "vss")
    table["ms1b"] = ("ms1b", "n1", "vref_sh", "ns", "vss")
    table["ms3a"] = ("ms3a", "nd", "nd", "vdd", "vdd")
    table["ms3b"] = ("ms3b", "n1", "nd", "vdd", "vdd")
    table["ms5"] = ("ms5", "ns", "nbias", "vss", "vss")
    table["ms6"] = ("ms6", "out", "n1", "vdd", "vdd")
    table["ms7"] = ("ms7", "out", "nbias", "vss", "vss")
    for bit in BITS:
        table[f"mtfn{bit}"] = ("mtfn", f"sf{bit}", f"trim{bit}", "vm", "vss")
        table[f"mtfp{bit}"] = ("mtfp", f"sf{bit}", f"trim{bit}_b", "vm", "vdd")
    table["mrfn"] = ("mrfn", "vm", "rst", "out", "vss")
    table["mrfp"] = ("mrfp", "vm", "rst_b", "out", "vdd")
    for signal in INVERTED:
        table[f"minvn_{signal}"] = ("minvn", f"{signal}_b", signal, "vss", "vss")
        table[f"minvp_{signal}"] = ("minvp", f"{signal}_b", signal, "vdd", "vdd")
    return table


TRANSISTORS = transistor_table()
CHAINS = {"rs": ("x", "vm"), "rf": ("vm", "out"), "rz": ("nz", "out")}  # first end, last end; body vss


def capacitor_table():
    """Size entry -> (top plate, bottom plate); a missing entry is left out, as in the template."""
    table = {"cd_fixed": ("x", "in")}
    table.update({f"cd_{bit}": ("x", f"sd{bit}") for bit in BITS})
    table["cd2_fixed"] = ("vm", "out")
    table.update({f"cd2_{bit}": (f"sf{bit}", "out") for bit in BITS})
    table["ccs"] = ("n1", "nz")
    return table


CAPACITORS = capacitor_table()

# left to right: the devices above the channel, and those below it, in each column
COLUMNS = (
    (("mtdp0",), ("mtdn0",)),
    (("mtdp1",), ("mtdn1",)),
    (("mtdp2",), ("mtdn2",)),
    (("mrx", "rs"), ("ms1a",)),
    (("ms3a", "ms3b"), ("ms1b",)),
    (("ms6", "rz", "rf"), ()),
    (("ms5",), ("ms7",)),
    (("mtfp0",), ("mtfn0",)),
    (("mtfp1",), ("mtfn1",)),
    (("mtfp2",), ("mtfn2",)),
    (("mrfp",), ("mrfn",)),
    (("minvp_rst",), ("minvn_rst",)),
    (("minvp_trim0",), ("minvn_trim0",)),
    (("minvp_trim1",), ("minvn_trim1",)),
    (("minvp_trim2",), ("minvn_trim2",)),
)

# Channel tracks from the top row down. The digital nets keep to the edges of the channel, next to the gates
# they drive, behind vdd and vss; node x takes the first track inside.
TRACK_GROUPS = (
    ("rst_b", "trim0_b", "trim1_b", "trim2_b"),
    ("vdd",),
    ("x",),
    None,  # every other net
    ("vss", "nbias", "vref_sh"),
    ("rst", "trim0", "trim1", "trim2"),
)

ESTIMATED_TRACKS = 24
WIDTH_STEP_UNITS = units(2)


# SIZES

def requests(sizes):
    return devices.row_requests(CELL, TRANSISTORS, CHAINS, CAPACITORS, sizes, optional_caps=True)


# DRAWING

def draw(generated, sizes, out):
    return widened(CELL, lambda extra: draw_once(generated, sizes, extra))


def draw_once(generated, sizes, extra):
    drawing = Drawing(CELL)
    found = row_items(COLUMNS, TRANSISTORS, CHAINS, generated, sizes)
    caps = capacitors(CELL, generated, sizes, CAPACITORS)
    top, bottom, natural = assign_slots(COLUMNS, found, extra)
    rows_height = max(item.geometry.bbox.height for item in bottom) + ESTIMATED_TRACKS * TRUNK_PITCH_UNITS
    narrowest = max([natural] + [footprint(cap.geometry)[0] for cap in caps])
    width, caps, columns = arrange(CELL, caps, range(narrowest, narrowest * 8 // 5 + 1, WIDTH_STEP_UNITS),
                                   lambda width: profile(assign_slots(COLUMNS, found, extra, width)[0], width),
                                   rows_height)
    top, bottom, _ = assign_slots(COLUMNS, found, extra, width)
    return route(drawing, CELL, top, bottom, caps, columns, PORTS, TRACK_GROUPS)
