from dataclasses import dataclass, field

from .geometry import Rect, centered, units
from .magfile import LayoutError

VIA1_UNITS = 52
VIA2_UNITS = 56
VIA3_UNITS = 64
VIA4_UNITS = 236
M5_PAD_UNITS = 320
M3_PAD_UNITS = units(0.5)
CAP_CLEARANCE_UNITS = units(1.34) + 10  # capm.11, unrelated metal3 to the MiM
STRAP_UNITS = units(0.28)
WIDE_STRAP_UNITS = units(0.6)
STRAP_SPACING_UNITS = units(0.14)
VIA_TO_DIFFUSION_EDGE_UNITS = units(0.16)
GATE_BAR_UNITS = units(0.35)



@dataclass
class Drawing:
    name: str
    shapes: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    flipped: set = field(default_factory=set)  # instances mirrored top to bottom
    turned: set = field(default_factory=set)  # instances turned a quarter clockwise

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def place(self, cell, instance, dx, dy, flipped=False, turned=False):
        if flipped and turned:
            raise LayoutError(f"{self.name}: instance {instance} is both flipped and turned")
        self.instances.append((cell, instance, dx, dy))
        if flipped:
            self.flipped.add(instance)
        if turned:
            self.turned.add(instance)

    def port(self, name, layer, rect):
        self.ports.append((name, layer, rect))

    def tcl(self):
        lines = [f"load {self.name}", "snap internal"]
        for cell, instance, dx, dy in self.instances:
            orientation = " v" if instance in self.flipped else " 90" if instance in self.turned else ""
            lines.append(f"getcell {cell}{orientation} child 0 0 parent {dx}i {dy}i")
            lines.append(f"identify {instance}")
        for layer, rect in self.shapes:
            lines.append(f"box values {rect.x1}i {rect.y1}i {rect.x2}i {rect.y2}i")
            lines.append(f"paint {layer}")
        for index, (name, layer, rect) in enumerate(self.ports, start=1):
            lines.append(f"box values {rect.x1}i {rect.y1}i {rect.x2}i {rect.y2}i")
            lines.append(f"label {name} c {layer}")
            lines.append(f"port make {index}")
        lines.append(f"save {self.name}")
        return "\n".join(lines) + "\n"


def pad(x, y, core, extension, direction):
    """A metal pad around a via of size core, with extra metal on the two sides across direction."""
    if direction == "h":
        return centered(x, y, core + 2 * extension, core)
    if direction == "v":
        return centered(x, y, core, core + 2 * extension)
    return centered(x, y, core + 2 * extension, core + 2 * extension)


def via1(drawing, x, y, m1="v", m2="h", height=VIA1_UNITS):
    """A via1 of the given height; taller ones give Magic room for a column of cuts."""
    height = max(height, VIA1_UNITS)
    drawing.paint("metal1", pad(x, y, VIA1_UNITS, 6, m1) if height == VIA1_UNITS
                  else centered(x, y, VIA1_UNITS, height + 12))
    drawing.paint("metal2", pad(x, y, VIA1_UNITS, 6, m2).union(centered(x, y, VIA1_UNITS, height)))
    drawing.paint("via1", centered(x, y, VIA1_UNITS, height))


def via2(drawing, x, y, m2="h", height=VIA2_UNITS):
    height = max(height, VIA2_UNITS)
    drawing.paint("metal2", pad(x, y, VIA2_UNITS, 9, m2).union(centered(x, y, VIA2_UNITS, height)))
    drawing.paint("metal3", centered(x, y, VIA2_UNITS + 10, height + 10))
    drawing.paint("via2", centered(x, y, VIA2_UNITS, height))


def via3(drawing, x, y, m3="a"):
    drawing.paint("metal3", pad(x, y, VIA3_UNITS, 6, m3))
    drawing.paint("metal4", pad(x, y, VIA3_UNITS, 1, "a"))
    drawing.paint("via3", centered(x, y, VIA3_UNITS, VIA3_UNITS))


def metal4_stack(drawing, x, y):
    """From metal2 up to metal4, with a metal3 pad large enough for its minimum area."""
    via2(drawing, x, y)
    drawing.paint("metal3", centered(x, y, M3_PAD_UNITS, M3_PAD_UNITS))
    via3(drawing, x, y)


def via4(drawing, x, y):
    drawing.paint("via4", centered(x, y, VIA4_UNITS, VIA4_UNITS))
    drawing.paint("metal5", centered(x, y, M5_PAD_UNITS, M5_PAD_UNITS))


def metal5_stack(drawing, x, y):
    """From metal2 up to metal5."""
    metal4_stack(drawing, x, y)
    via4(drawing, x, y)


def drain_source_straps(drawing, device, span, source, drain, links, name, source_below=True):
    """Source and drain columns on two metal2 bars across span, the source's bar the lower one if source_below."""
    diffusion = device.diffusion
    height = diffusion.height
    columns = device.columns
    strap = min(max(STRAP_UNITS, height // 5 // 2 * 2), WIDE_STRAP_UNITS)
    inset = max(VIA_TO_DIFFUSION_EDGE_UNITS, strap // 2)
    low, high = diffusion.y1 + inset, diffusion.y2 - inset
    if high - low < strap + STRAP_SPACING_UNITS:
        raise LayoutError(f"{name}: diffusion of {height / 200:.2f} um is too narrow for two straps "
                          f"across {len(columns) - 1} fingers")

    # rows at the thirds or the edges
    first = max(low, diffusion.y1 + height // 3)
    second = min(high, diffusion.y1 + 2 * height // 3)
    if second - first < strap + STRAP_SPACING_UNITS:
        first, second = low, high
    source_y, drain_y = (first, second) if source_below else (second, first)

    for net, y, parity in ((source, source_y, 0), (drain, drain_y, 1)):
        bar = drawing.paint("metal2", Rect(span[0], y - strap // 2, span[1], y + strap // 2))
        links.setdefault(net, []).append(("metal2", bar))
        for column in columns[parity::2]:
            via1(drawing, column.center_x, y, height=strap - 12)


def gate_bar(drawing, device, span, gate, links, name, channel_below):
    """A metal1 bar across span over the gate contacts on the channel side."""
    pads = device.bottom_gates if channel_below else device.top_gates
    if not pads:
        raise LayoutError(f"{name}: generator drew no gate contacts on the channel side")
    if channel_below:
        bar = Rect(span[0], pads[0].y2 - GATE_BAR_UNITS, span[1], pads[0].y2)
    else:
        bar = Rect(span[0], pads[0].y1, span[1], pads[0].y1 + GATE_BAR_UNITS)
    links.setdefault(gate, []).append(("metal1", drawing.paint("metal1", bar)))


def chain_joins(drawing, chain):
    """Join the segments in series, alternating ends, and return the two free ends."""
    count = len(chain.top_ends)
    for index in range(count - 1):
        ends = chain.top_ends if index % 2 == 0 else chain.bottom_ends
        first, second = ends[index], ends[index + 1]
        if index % 2 == 0:
            drawing.paint("metal1", Rect(first.x1, first.y2 - 100, second.x2, first.y2))
        else:
            drawing.paint("metal1", Rect(first.x1, first.y1, second.x2, first.y1 + 100))
    last_on_top = count == 1 or (count - 2) % 2 == 1
    last = chain.top_ends[-1] if last_on_top else chain.bottom_ends[-1]
    return chain.bottom_ends[0], last, last_on_top
