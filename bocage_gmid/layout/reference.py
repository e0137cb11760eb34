from .reference_cell import ReferenceCell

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

LAYOUT = ReferenceCell(CELL, PORTS, TRANSISTORS, CHAINS, CAPACITORS, PCHANNEL, NCHANNEL, TRACK_GROUPS,
                       ESTIMATED_TRACKS)
requests = LAYOUT.requests
draw = LAYOUT.draw
