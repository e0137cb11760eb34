import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "templates"

# cells under test, and for each of its reference pins the cell that must drive that pin from outside, or None
# where the cell holds its own reference
DEVICES_UNDER_TEST = {
    "front": {"vref_csa": None, "vref_sh": None},
    "csa_amp": {"vref_csa": "csa_reference"},
    "shaper": {"vref_sh": "shaper_reference"},
}
REFERENCES = {"csa_reference": "vref_csa", "shaper_reference": "vref_sh"}

# element letter: number of nodes; None for instances, whose nodes run up to the subcircuit name
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "d": 2, "q": 3,
               "m": 4, "j": 3, "s": 4, "w": 2, "t": 4, "k": 0, "x": None}
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
NET_IN_EXPRESSION = re.compile(r"\bv\s*\(\s*([^,()\s]+)\s*(?:,\s*([^,()\s]+)\s*)?\)", re.IGNORECASE)
PARAMETER = re.compile(r"^[^=]+=")


class BenchCheckError(Exception):
    pass


# TEMPLATES

def cell_ports(cell, templates=TEMPLATES):
    """Ports of cell from the .subckt line of its netlist template."""
    path = Path(templates) / f"{cell}.spice.j2"
    if not path.is_file():
        raise BenchCheckError(f"no template for {cell}: {path}")
    for line in path.read_text().splitlines():
        match = SUBCKT_LINE.match(line)
        if match and match.group(1).lower() == cell:
            return tuple(port.lower() for port in match.group(2).split())
    raise BenchCheckError(f"template {path} has no .subckt line for {cell}")


# DECK

def strip_comment(line):
    for marker in (";", " $ ", "//"):
        if marker in line:
            line = line[:line.index(marker)]
    return line.rstrip()


def top_level_lines(text):
    """(line number, text) of each top-level element line: no title, comments, dot cards, control block or
    subcircuit bodies; continuation lines are joined to the line they continue."""
    joined = []
    for number, raw in enumerate(text.splitlines()[1:], start=2):
        line = strip_comment(raw)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise BenchCheckError(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
            continue
        joined.append((number, line.strip()))
    elements = []
    block = None
    for number, line in joined:
        word = line.split()[0].lower()
        if block:
            if word == block:
                block = None
            continue
        if word == ".end":
            break
        if word == ".control":
            block = ".endc"
        elif word == ".subckt":
            block = ".ends"
        elif word in (".include", ".inc", ".lib"):
            # an element in another file would escape the check
            raise BenchCheckError(f"line {number}: {word} reads another file")
        elif not word.startswith("."):
            elements.append((number, line))
    if block:
        raise BenchCheckError(f"deck ends inside a block that has no {block}")
    return elements


def element_nets(number, line):
    """Name, cell (instances only) and nets of one element line."""
    words = line.split()
    name = words[0].lower()
    kind = name[0]
    if kind not in NODE_COUNTS:
        raise BenchCheckError(f"line {number}: element {words[0]} of an unknown kind")
    if kind == "x":
        if "params:" in (word.lower() for word in words):
            words = words[:[word.lower() for word in words].index("params:")]
        nodes = [word for word in words[1:] if not PARAMETER.match(word)]
        if len(nodes) < 2:
            raise BenchCheckError(f"line {number}: instance {words[0]} has no nodes or no subcircuit")
        return name, nodes[-1].lower(), [net.lower() for net in nodes[:-1]]
    count = NODE_COUNTS[kind]
    if kind in "eg" and len(words) > 3 and ("=" in words[3] or "(" in words[3] or words[3].lower() == "poly"):
        count = 2
    if len(words) < count + 1 or any("=" in word or "(" in word for word in words[1:count + 1]):
        raise BenchCheckError(f"line {number}: element {words[0]} has fewer than {count} nodes")
    nets = [net.lower() for net in words[1:count + 1]]
    # sources that sense a voltage by expression connect to the nets they name
    if kind in "begfh":
        for match in NET_IN_EXPRESSION.finditer(" ".join(words[count + 1:])):
            nets += [net.lower() for net in match.groups() if net]
    return name, None, nets


def read_elements(path):
    path = Path(path)
    if not path.is_file():
        raise BenchCheckError(f"deck not found: {path}")
    text = path.read_text()
    if not text.strip():
        raise BenchCheckError(f"deck is empty: {path}")
    return [element_nets(number, line) for number, line in top_level_lines(text)]


# CHECK

def check_deck(path, templates=TEMPLATES):
    """Findings of the deck: every top-level element other than a device under test or its reference cell
    that connects to a net on a reference pin of a device under test; an error when the deck cannot be read
    or holds no device under test."""
    elements = read_elements(path)
    ports = {}
    for _, cell, nets in elements:
        if cell in DEVICES_UNDER_TEST or cell in REFERENCES:
            ports.setdefault(cell, cell_ports(cell, templates))
    pins = {}
    for name, cell, nets in elements:
        if cell in ports:
            if len(nets) != len(ports[cell]):
                raise BenchCheckError(f"{path}: instance {name} of {cell} has {len(nets)} nodes, "
                                      f"{cell} has {len(ports[cell])} ports")
            pins[name] = dict(zip(ports[cell], nets))

    # reference nets of the devices under test, with the pins allowed on each
    guarded = {}
    for name, cell, _ in elements:
        for pin, reference in DEVICES_UNDER_TEST.get(cell, {}).items():
            net = pins[name][pin]
            entry = guarded.setdefault(net, {"pin": pin, "allowed": set(), "references": set()})
            if entry["pin"] != pin:
                raise BenchCheckError(f"{path}: net {net} is on both {entry['pin']} and {pin} of the devices "
                                      f"under test")
            entry["allowed"].add((name, pin))
            if reference:
                entry["references"].add(reference)
    if not guarded:
        raise BenchCheckError(f"{path}: no top-level instance of {', '.join(DEVICES_UNDER_TEST)}")

    findings = []
    driven = {}
    for name, cell, nets in elements:
        for position, net in enumerate(nets):
            if net not in guarded:
                continue
            entry = guarded[net]
            pin = ports[cell][position] if cell in ports else None
            if (name, pin) in entry["allowed"]:
                continue
            if cell in entry["references"] and pin == REFERENCES[cell]:
                driven.setdefault(net, []).append(name)
                continue
            where = f"pin {pin} of {cell}" if pin else f"node {position + 1}"
            findings.append(f"{name} connects to {net} ({where})")
    for net, entry in guarded.items():
        for reference in sorted(entry["references"]):
            count = len(driven.get(net, []))
            if count != 1:
                findings.append(f"{net} is driven by {count} instances of {reference}, expected one")
    return findings


def main(paths):
    failed = False
    for path in paths:
        try:
            findings = check_deck(path)
        except BenchCheckError as error:
            print(f"{path}: cannot check: {error}")
            failed = True
            continue
        for finding in findings:
            print(f"{path}: {finding}")
        failed = failed or bool(findings)
    return 1 if failed or not paths else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
