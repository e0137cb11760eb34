from dataclasses import dataclass

from . import magfile, sizes as sizing
from .geometry import Rect, bounding, components, touching
from .magfile import LayoutError

KIT_PREFIX = "sky130_fd_pr__"

GENERATE_PROC = """\
proc generate_device {name type requested} {
    set parameters [dict merge [sky130::${type}_defaults] $requested]
    set parameters [sky130::${type}_check $parameters]
    load $name
    box values 0 0 0 0
    sky130::${type}_draw $parameters
    property library sky130
    property gencell $type
    property parameters $parameters
    save $name
}
"""


@dataclass(frozen=True)
class DeviceRequest:
    cell: str
    generator: str
    parameters: tuple

    def tcl(self):
        words = " ".join(f"{key} {value}" for key, value in self.parameters)
        return f"generate_device {self.cell} {self.generator} {{{words}}}"


def request(cell, model, **parameters):
    generator = model if model.startswith(KIT_PREFIX) else KIT_PREFIX + model
    return DeviceRequest(cell, generator, tuple(parameters.items()))


def row_requests(cell, transistors, chains, capacitors, sizes, optional_caps, turned=()):
    """One generated cell per size entry of the transistors (instance -> entry, drain, gate, source, body), the
    chains and the capacitors; with optional_caps a capacitor missing from the sizes is left out.

    A chain named in turned gets its guard ring contacts on its right side, which a quarter turn brings to the
    bottom."""
    wanted = {}
    for key in dict.fromkeys(entry for entry, *_ in transistors.values()):
        device = sizing.mos(sizes, key, cell)
        sizing.instances(device, key, cell)
        if not isinstance(device["nf"], int) or device["nf"] < 1:
            raise LayoutError(f"{cell}: device '{key}' asks for nf={device['nf']!r}, expected a whole number")
        wanted[key] = request(f"{cell}_{key}", device["model"], w=device["w_um"], l=device["l_um"],
                              nf=device["nf"], guard=1, topc=1, botc=0, viagb=100)
    for key in chains:
        chain = sizing.resistor(sizes, key, cell)
        contacts = {"viagb": 0, "viagt": 0, "viagl": 0, "viagr": 100} if key in turned else {"viagb": 100}
        wanted[key] = request(f"{cell}_{key}", chain["model"], w=chain["w_um"], l=chain["l_um"],
                              nx=sizing.segments(chain, key, cell), guard=1, **contacts)
    for key in capacitors:
        if key in sizes["capacitors"] or not optional_caps:
            cap = sizing.capacitor(sizes, key, cell)
            sizing.instances(cap, key, cell)
            wanted[key] = request(f"{cell}_{key}", cap["model"], w=cap["w_um"], l=cap["l_um"])
    return wanted


def long_chains(cell, chains, capacitors, sizes):
    """The chains of more than one segment whose segments are longer than the side of the cell's widest MiM
    square; drawn upright, they would stand above a row of squares."""
    side = max(sizing.capacitor(sizes, key, cell)["w_um"] for key in capacitors)
    return tuple(key for key in chains if sizing.resistor(sizes, key, cell)["l_um"] > side
                 and sizing.segments(sizing.resistor(sizes, key, cell), key, cell) > 1)


def script(requests):
    lines = [GENERATE_PROC]
    lines.extend(item.tcl() for item in requests)
    return "\n".join(lines) + "\n"


def check_generated(item, cell):
    """Fail when the generator changed a requested value (its check step only warns)."""
    stored = cell.parameters()
    for key, wanted in item.parameters:
        if key not in stored:
            raise LayoutError(f"{item.cell}: generator kept no parameter '{key}'")
        got = stored[key]
        try:
            same = abs(float(got) - float(wanted)) < 1e-9
        except ValueError:
            same = str(got) == str(wanted)
        if not same:
            raise LayoutError(f"{item.cell}: generator changed {key} from {wanted} to {got}")


def read_generated(item, folder):
    cell = magfile.read(folder / f"{item.cell}.mag")
    check_generated(item, cell)
    return cell


# GEOMETRY OF GENERATED DEVICES

PLANES = {
    "metal1": ("metal1", "viali"),
    "metal3": ("metal3", "via3"),
}


def plane(cell, name):
    return components(cell.rects(*PLANES[name]))


@dataclass
class Mos:
    cell: str
    bbox: Rect
    diffusion: Rect
    columns: list
    top_gates: list
    bottom_gates: list
    ring_metal: list


@dataclass
class Resistor:
    cell: str
    bbox: Rect
    top_ends: list
    bottom_ends: list
    ring_metal: list


@dataclass
class Mim:
    cell: str
    bbox: Rect
    plate: Rect
    cap: Rect
    top: Rect
    strip: Rect = None  # the via3 column that lifts the bottom plate to metal4


def mos(cell):
    diffusion = cell.rects("ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos")
    contacts = cell.rects("ndiffc", "pdiffc")
    gates = cell.rects("polycont")
    if not diffusion or not contacts or not gates:
        raise LayoutError(f"{cell.name}: not a MOS device (no diffusion, contacts or gate contacts)")
    diffusion = bounding(diffusion)
    columns, top, bottom, ring = [], [], [], []
    for shape in plane(cell, "metal1"):
        if any(touching(shape, contact) for contact in contacts):
            columns.append(shape)
        elif any(touching(shape, gate) for gate in gates):
            (top if shape.y1 > diffusion.y2 else bottom).append(shape)
        else:
            ring.append(shape)
    columns.sort(key=lambda shape: shape.x1)
    fingers = int(float(cell.parameters().get("nf", 1)))
    if len(columns) != fingers + 1:
        raise LayoutError(f"{cell.name}: found {len(columns)} source and drain columns for {fingers} fingers")
    return Mos(cell.name, cell.extent(), diffusion, columns,
               sorted(top, key=lambda shape: shape.x1), sorted(bottom, key=lambda shape: shape.x1), ring)


def resistor(cell):
    ends = cell.rects("xpolycontact")
    if not ends:
        raise LayoutError(f"{cell.name}: not a poly resistor (no xpolycontact)")
    body = bounding(cell.rects("xpolyres") or ends)
    top, bottom, ring = [], [], []
    for shape in plane(cell, "metal1"):
        if any(touching(shape, end) for end in ends):
            (top if shape.y1 > body.center_y else bottom).append(shape)
        else:
            ring.append(shape)
    segments = int(float(cell.parameters().get("nx", 1)))
    if len(top) != segments or len(bottom) != segments:
        raise LayoutError(f"{cell.name}: found {len(top)} top and {len(bottom)} bottom ends for {segments} segments")
    return Resistor(cell.name, cell.extent(), sorted(top, key=lambda shape: shape.x1),
                    sorted(bottom, key=lambda shape: shape.x1), ring)


def mim(cell):
    caps = cell.rects("mimcap", "mimcapcontact")
    if not cell.rects("mimcapcontact"):
        raise LayoutError(f"{cell.name}: not a MiM capacitor (no mimcap contact)")
    plates = plane(cell, "metal3")
    if len(plates) != 1:
        raise LayoutError(f"{cell.name}: expected one bottom plate, found {len(plates)}")
    strip = bounding(cell.rects("via3")) if cell.rects("via3") else None
    return Mim(cell.name, cell.extent(), plates[0], bounding(caps), bounding(cell.rects("mimcapcontact")), strip)


def shifted(device, dx, dy):
    """A copy of a device's geometry as placed with its origin at (dx, dy)."""
    values = {}
    for name, value in vars(device).items():
        if isinstance(value, Rect):
            value = value.moved(dx, dy)
        elif isinstance(value, list):
            value = [item.moved(dx, dy) for item in value]
        values[name] = value
    return type(device)(**values)


SWAPPED = {"top_gates": "bottom_gates", "bottom_gates": "top_gates", "top_ends": "bottom_ends",
           "bottom_ends": "top_ends"}


def mirrored(rect):
    return Rect(rect.x1, -rect.y2, rect.x2, -rect.y1)


def flipped(device):
    """A copy of a device's geometry as placed upside down (Magic's orientation v) at the origin."""
    values = {}
    for name, value in vars(device).items():
        if isinstance(value, Rect):
            value = mirrored(value)
        elif isinstance(value, list):
            value = [mirrored(item) for item in value]
        values[SWAPPED.get(name, name)] = value
    return type(device)(**values)


def quarter_turned(rect):
    return Rect(rect.y1, -rect.x2, rect.y2, -rect.x1)


def turned(device):
    """A copy of a device's geometry as placed a quarter turn clockwise (Magic's orientation 90) at the origin.

    The top of the device comes to its right side and its bottom to its left side; the lists keep their names."""
    values = {}
    for name, value in vars(device).items():
        if isinstance(value, Rect):
            value = quarter_turned(value)
        elif isinstance(value, list):
            value = [quarter_turned(item) for item in value]
        values[name] = value
    return type(device)(**values)
