from ..netlist import NetlistError, load_sizes
from .magfile import LayoutError


def load(path):
    try:
        return load_sizes(path)
    except NetlistError as error:
        raise LayoutError(str(error)) from error


def entry(sizes, kind, name, cell, fields):
    found = sizes[kind].get(name)
    if found is None:
        raise LayoutError(f"sizes have no {kind[:-1]} '{name}', which {cell} needs")
    missing = [key for key in fields if key not in found]
    if missing:
        raise LayoutError(f"{kind[:-1]} '{name}' in the sizes has no {', '.join(missing)}")
    return found


def mos(sizes, name, cell):
    return entry(sizes, "devices", name, cell, ("model", "w_um", "l_um", "nf", "instances"))


def capacitor(sizes, name, cell):
    return entry(sizes, "capacitors", name, cell, ("model", "w_um", "l_um"))


def resistor(sizes, name, cell):
    return entry(sizes, "resistors", name, cell, ("model", "w_um", "l_um", "segments"))


def instances(entry, name, cell):
    count = entry.get("instances", 1)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise LayoutError(f"{cell}: '{name}' asks for {count!r} instances, expected a whole number of at least 1")
    return count


def segments(entry, name, cell):
    count = entry["segments"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise LayoutError(f"{cell}: resistor '{name}' asks for {count!r} segments, "
                          f"expected a whole number of at least 1")
    return count
