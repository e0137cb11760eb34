from .reference_cell import ReferenceCell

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

LAYOUT = ReferenceCell(CELL, PORTS, TRANSISTORS, CHAINS, CAPACITORS, PCHANNEL, NCHANNEL, TRACK_GROUPS,
                       ESTIMATED_TRACKS)
requests = LAYOUT.requests
draw = LAYOUT.draw
