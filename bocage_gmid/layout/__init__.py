from pathlib import Path

from . import (amplifier, devices, feedback, front, magfile, magic, reference, shaper, shaper_reference,
               sizes as sizing)
from .magfile import LayoutError

BUILDERS = {"csa_fb": feedback, "csa_amp": amplifier, "shaper": shaper, "csa_reference": reference,
            "shaper_reference": shaper_reference, "front": front}


def build_cell(cell, sizes, out):
    if cell not in BUILDERS:
        raise LayoutError(f"no layout generator for cell '{cell}' (known: {', '.join(sorted(BUILDERS))})")
    builder = BUILDERS[cell]
    requests = builder.requests(sizes)
    targets = [out / f"{item.cell}.mag" for item in requests.values()] + [out / f"{cell}.mag"]
    for path in targets:
        path.unlink(missing_ok=True)
    if requests:
        magic.run(devices.script(requests.values()), out, f"{cell}_devices")
    generated = {key: devices.read_generated(item, out) for key, item in requests.items()}
    drawing = builder.draw(generated, sizes, out)
    magic.run(drawing.tcl(), out, cell)
    layout = magfile.read(out / f"{cell}.mag")
    check_written(layout, drawing)
    return out / f"{cell}.mag", layout


def check_written(layout, drawing):
    """Magic reports a missing subcell or a bad label only in its log, so the saved cell is checked."""
    placed = sorted(instance for _, instance, _, _ in drawing.instances)
    found = sorted(use[1] for use in layout.uses if len(use) > 1)
    if placed != found:
        raise LayoutError(f"{layout.name}: Magic saved instances {found}, the script placed {placed}")
    labels = {text for _, text in layout.labels}
    missing = [name for name, _, _ in drawing.ports if name not in labels]
    if missing:
        raise LayoutError(f"{layout.name}: Magic saved no label for port {', '.join(missing)}")


def build(sizes_path, out, cells):
    sizes = sizing.load(sizes_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return [build_cell(cell, sizes, out)[0] for cell in cells]
