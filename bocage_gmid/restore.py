import re
from pathlib import Path

WRAPPER = "benches/xhigh_po_noise.spice"
SUBCKT_PREFIX = "sky130_fd_pr__res_xhigh_po"
WRAPPED_SUBCKTS = tuple(f"{SUBCKT_PREFIX}_{width}" for width in ("0p35", "0p69", "1p41", "2p85", "5p73"))
RESTORING_DEVICE = "rnoise"
REDEFINITION_WARNING = re.compile(r"^\s*warning: redefinition of \.subckt (\S+), ignored\s*$",
                                  re.IGNORECASE | re.MULTILINE)
READ_ORDER_HINT = f"the wrapper {WRAPPER} must be read before the kit's library"


class RestoreError(Exception):
    pass


def wrapper_path(root):
    path = (Path(root) / WRAPPER).resolve()
    if not path.is_file():
        raise RestoreError(f"noise wrapper not found: {path}")
    return path


def logical_lines(netlist_text):
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RestoreError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def xhigh_instances(netlist_text):
    """Names (lower case, as written, without hierarchy) of the instances of sky130_fd_pr__res_xhigh_po_*.

    A direct instance of the kit's generic sky130_fd_pr__res_xhigh_po is an error, because no wrapper
    covers it and its body would stay noiseless."""
    names = []
    for line in logical_lines(netlist_text):
        if line[0] not in "xX":
            continue
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        cells = [token for token in tokens[1:] if "=" not in token]
        if not cells:
            raise RestoreError(f"instance line without a subcircuit name: {line}")
        cell = cells[-1].lower()
        if cell == SUBCKT_PREFIX:
            raise RestoreError(f"{tokens[0]} instantiates the generic {SUBCKT_PREFIX}, which has no noise "
                               f"wrapper; use one of {', '.join(WRAPPED_SUBCKTS)}")
        if cell.startswith(SUBCKT_PREFIX + "_"):
            names.append(tokens[0].lower())
    return names


def check_restored(noise_vector_names, instances, log_text):
    """Fail unless every xhigh_po instance in instances carries its restoring resistor in a .noise run.

    instances are full ngspice paths such as xfb.xrrst_0. ngspice names a device inside subcircuit
    instances by its letter, the dotted instance path and its own name, so rnoise of the wrapper in
    xfb.xrrst_0 is r.xfb.xrrst_0.rnoise, and the spectral plot's per-device output noise of it is
    onoise_r.xfb.xrrst_0.rnoise (onoise_r.xr.rnoise for an instance xr at the top). ngspice writes these
    vectors only when .noise has a points-per-summary argument. The names are compared in lower case.

    The log must also hold the redefinition warning of every wrapped subcircuit. The warning reads the
    same whichever file came first, so it shows only that the kit's library was read too; the rnoise
    vectors show that the wrapper's definition was kept. The kit's library defines all five widths, so
    a bench that reads both files gets all five warnings."""
    paths = [str(path).strip().lower() for path in instances]
    if not paths:
        raise RestoreError("no xhigh_po instance to restore; a noise bench that restores nothing is a "
                           f"mistake ({READ_ORDER_HINT})")
    if any(not path or any(character.isspace() for character in path) for path in paths):
        raise RestoreError(f"garbled instance path in {list(instances)}")

    names = {str(name).lower() for name in noise_vector_names}
    missing = [path for path in paths if f"onoise_r.{path}.{RESTORING_DEVICE}" not in names]
    if missing:
        raise RestoreError(f"xhigh_po body noise not restored in {', '.join(missing)}: no noise vector "
                           f"onoise_r.<path>.{RESTORING_DEVICE}; {READ_ORDER_HINT}, and .noise needs a "
                           "points-per-summary argument")

    warned = {match.group(1).lower() for match in REDEFINITION_WARNING.finditer(log_text)}
    unwarned = [name for name in WRAPPED_SUBCKTS if name not in warned]
    if unwarned:
        raise RestoreError(f"the log has no redefinition warning for {', '.join(unwarned)}, so the kit's "
                           f"library was not read after the wrapper; {READ_ORDER_HINT}")
