from . import devices, front
from .draw import Drawing
from .rows import TRUNK_PITCH_UNITS, reference_rows, route, widened

CELL = "csa_reference"
PORTS = ("vref_csa", "nbias", "vdd", "vss")
TRANSISTORS = {  # instance -> size entry, drain, gate, source, body, as in the template
    "mr1": ("mr1", "cascode", "nbias", "vss", "vss"),
    "mr1c": ("mr1c", "pd", "nbias", "cascode", "vss"),
    "mr2": ("mr2", "pd", "pd", "vdd", "vdd"),
    "mr3": ("mr3", "level", "pd", "vdd", "vdd"),
}
CHAINS = {"rfilter": ("level", "vref_csa"), "rlevel": ("level", "vss")}  # first end, last end; body vss
CAPACITORS = {"cfilter": ("vref_csa", "vss")}
PCHANNEL = ("mr3", "mr2")
NCHANNEL = ("mr1c", "mr1")
TRACK_GROUPS = (("vdd",), None, ("vss", "nbias", "vref_csa"))

ESTIMATED_TRACKS = 8  # channel height in trunk pitches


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
