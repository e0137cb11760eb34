from . import devices, sizes as sizing
from .draw import CAP_CLEARANCE_UNITS, M3_PAD_UNITS, Drawing, chain_joins, metal4_stack, via1, via2
from .geometry import Rect, units
from .magfile import LayoutError

CELL = "csa_fb"
PORTS = ("in", "out", "rst", "vss")
GAP_UNITS = units(0.5)
WIRE_UNITS = units(0.3)
NARROW_WIRE_UNITS = units(0.26)
END_VIA_UNITS = 60


def requests(sizes):
    switch = sizing.mos(sizes, "msw", CELL)
    if switch["nf"] != 1 or switch["instances"] != 1:
        raise LayoutError(f"{CELL}: the reset switch is drawn as one finger, sizes ask nf={switch['nf']} "
                          f"and {switch['instances']} instances")
    chain = sizing.resistor(sizes, "rrst", CELL)
    if not isinstance(chain["segments"], int) or chain["segments"] % 2 == 0:
        raise LayoutError(f"{CELL}: the resistor chain is drawn with its ends at opposite sides, which needs "
                          f"an odd number of segments, sizes ask {chain['segments']}")
    feedback = sizing.capacitor(sizes, "cf", CELL)
    return {
        "msw": devices.request(f"{CELL}_msw", switch["model"], w=switch["w_um"], l=switch["l_um"], nf=1,
                               guard=1, viagb=100, botc=0),
        "rrst": devices.request(f"{CELL}_rrst", chain["model"], w=chain["w_um"], l=chain["l_um"],
                                nx=chain["segments"], guard=1, viagt=100),
        "cf": devices.request(f"{CELL}_cf", feedback["model"], w=feedback["w_um"], l=feedback["l_um"]),
    }


def draw(generated, sizes, out):
    drawing = Drawing(CELL)
    chain = devices.resistor(generated["rrst"])
    switch = devices.mos(generated["msw"])
    cap = devices.mim(generated["cf"])
    drawing.place(chain.cell, "xrrst", 0, 0)
    first, last, _ = chain_joins(drawing, chain)

    # reset switch over the last segment
    dx = last.center_x - switch.columns[0].center_x
    dy = chain.bbox.y2 + GAP_UNITS - switch.bbox.y1
    drawing.place(switch.cell, "xmsw", dx, dy)
    switch = devices.shifted(switch, dx, dy)
    source, drain = switch.columns

    # rmid
    end_y = last.y2 - END_VIA_UNITS
    via1(drawing, last.center_x, end_y, m2="v")
    via1(drawing, source.center_x, source.center_y, m2="v")
    drawing.paint("metal2", Rect(source.center_x - NARROW_WIRE_UNITS // 2, end_y,
                                 source.center_x + NARROW_WIRE_UNITS // 2, source.center_y))

    # vss
    ring = switch.ring_metal[0]
    chain_ring = max(chain.ring_metal, key=lambda shape: shape.y2)
    vss = drawing.paint("metal1", Rect(ring.x1, chain_ring.y1, ring.x2, ring.y2))

    # feedback capacitor under the chain
    out_x = chain.bbox.x2 + GAP_UNITS
    in_y = chain.bbox.y1 - GAP_UNITS - M3_PAD_UNITS // 2
    cap_x = max(chain.bbox.x1 - cap.plate.x1, out_x + 100 - cap.plate.x2)
    cap_y = in_y - M3_PAD_UNITS // 2 - CAP_CLEARANCE_UNITS - cap.cap.y2
    drawing.place(cap.cell, "xcf", cap_x, cap_y)
    cap = devices.shifted(cap, cap_x, cap_y)

    # in
    start_y = first.y1 + END_VIA_UNITS
    via1(drawing, first.center_x, start_y, m2="v")
    in_wire = drawing.paint("metal2", Rect(first.center_x - WIRE_UNITS // 2, in_y,
                                           first.center_x + WIRE_UNITS // 2, start_y))
    metal4_stack(drawing, first.center_x, in_y)
    top_x = min(max(first.center_x, cap.top.x1 + 100), cap.top.x2 - 100)
    drawing.paint("metal4", Rect(min(first.center_x, top_x) - 40, in_y - 40,
                                 max(first.center_x, top_x) + 40, in_y + 40))
    drawing.paint("metal4", Rect(top_x - 40, cap.top.y2 - 100, top_x + 40, in_y + 40))

    # out
    tab_y = cap.plate.y2 + 50
    via1(drawing, drain.center_x, drain.center_y, m2="v")
    drawing.paint("metal2", Rect(drain.center_x - NARROW_WIRE_UNITS // 2, drain.center_y - WIRE_UNITS // 2,
                                 out_x + WIRE_UNITS // 2, drain.center_y + WIRE_UNITS // 2))
    out_wire = drawing.paint("metal2", Rect(out_x - WIRE_UNITS // 2, tab_y, out_x + WIRE_UNITS // 2,
                                            drain.center_y + WIRE_UNITS // 2))
    drawing.paint("metal3", Rect(out_x - 50, cap.plate.y2 - 10, out_x + 50, cap.plate.y2 + 100))
    via2(drawing, out_x, tab_y)

    # rst
    gate = switch.top_gates[0]
    rst = drawing.paint("metal1", Rect(gate.x1, gate.y1, gate.x2, switch.bbox.y2))

    drawing.port("in", "metal2", in_wire)
    drawing.port("out", "metal2", out_wire)
    drawing.port("rst", "metal1", Rect(rst.x1, rst.y2 - 60, rst.x2, rst.y2))
    drawing.port("vss", "metal1", vss)
    return drawing
