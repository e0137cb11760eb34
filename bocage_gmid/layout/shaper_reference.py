from . import devices, front
from .draw import Drawing
from .rows import TRUNK_PITCH_UNITS, reference_rows, route, widened

CELL = "shaper_reference"
PORTS = ("vref_sh", "nbias", "vdd", "vss")
TRANSISTORS = {  # instance -> size entry, drain, gate, source, body, as in the template
    "mh1": ("mh1", "pd", "nbias", "vss", "vss"),
    "mh2": ("mh2", "pd", "pd", "vdd", "vdd"),
    "mh3": ("mh3", "level", "pd", "vdd", "vdd"),
    "mh4": ("mh4", "level", "tap", "vss", "vss"),
}
CHAINS = {"rhfilter": ("level", "vref_sh"), "rhupper": ("level", "tap"), "rhlower": ("tap", "vss")}  # body vss
CAPACITORS = {"chfilter": ("vref_sh", "vss"), "chcomp": ("level", "tap")}
PCHANNEL = ("mh3", "mh2")
NCHANNEL = ("mh4", "mh1")
TRACK_GROUPS = (("vdd",), None, ("vss", "nbias", "vref_sh"))

ESTIMATED_TRACKS = 10  # channel height in trunk pitches


def requests(sizes):
    return devices.row_requests(CELL, TRANSISTORS, CHAINS, CAPACITORS, sizes, optional_caps=False,
                                turned=devices.long_chains(CELL, CHAINS, CAPACITORS, sizes))


def draw(generated, sizes, out):
    room, reserved = front.room(out, CELL)
    return widened(CELL, lambda extra: draw_once(generated, sizes, extra, room, reserved))


def draw_once(generated, sizes, extra, room, reserved):
    # long chains turned into bands below the channel, the squares above the devices, lowest for the room
    top, bottom, caps, columns = reference_rows(CELL, generated, sizes, extra, room, reserved,
                                                (TRANSISTORS, CHAINS, CAPACITORS, PCHANNEL, NCHANNEL),
                                                ESTIMATED_TRACKS * TRUNK_PITCH_UNITS)
    return route(Drawing(CELL), CELL, top, bottom, caps, columns, PORTS, TRACK_GROUPS)
