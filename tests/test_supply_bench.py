import json
import re
from pathlib import Path

import pytest

from bocage_gmid import kit, loopcalc, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "supply.sp"
CELLS = ROOT / "build" / "cells"
SIZES = ROOT / "design" / "sizes.json"
KIT = "sky130A"
PROCESS = "tt"
VDD_V = 1.8
TEMP_C = 27
IBIAS_UA = 2.0
# Relative, bench against the sum of the branches. Tighter than 5 %, because the second stage is about 5 % of
# the total and leaving it out must fail.
TOLERANCE = 0.03
FIGURES = ("idd_ua", "idd_front_ua", "ibias_ua", "csa_out", "csa_out_minus_in")

# devices that carry a branch current from vdd, by cell; the sizes hold each one's id_ua
BRANCHES = {
    "csa_amp": ("m5", "m7", "m10"),
    "shaper": ("ms3a", "ms3b", "ms6"),
    "csa_reference": ("mr2", "mr3"),
    "shaper_reference": ("mh2", "mh3"),
}
# devices on vdd that carry no current at the operating point: the shaper's control inverters
NO_CURRENT = {"shaper": ("minvp_rst", "minvp_trim0", "minvp_trim1", "minvp_trim2")}
# branches that the comparison must resolve; the reference branches of 2 uA to 4 uA lie inside the tolerance
RESOLVED = ("m5", "m7", "ms3a", "ms6")

INSTANCE_LINE = re.compile(r"^x(\S+)\s+(.*\S)\s*$", re.IGNORECASE)
DEVICE_LINE = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\w*)\b", re.IGNORECASE)
FINGER_SUFFIX = re.compile(r"(_\d+)+$")


# CELLS AND SIZES

def front_cells():
    """Instance name of each cell that front holds, from the rendered netlist of front."""
    path = CELLS / "front.spice"
    if not path.is_file():
        pytest.fail(f"netlist of front missing ({path}); run `make netlists`")
    cells = {}
    for line in path.read_text().splitlines():
        match = INSTANCE_LINE.match(line)
        if match:
            cells[match.group(2).split()[-1].lower()] = "x" + match.group(1).lower()
    if not cells:
        pytest.fail(f"{path} holds no instance")
    return cells


def cell_paths():
    paths = [CELLS / f"{cell}.spice" for cell in front_cells()] + [CELLS / "front.spice"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"cell netlists missing ({', '.join(missing)}); run `make netlists`")
    return paths


def supply_devices(path):
    """Devices of a cell netlist with their drain or source on vdd, one name for all fingers, with the line of
    each finger."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match and "vdd" in (match.group(2).lower(), match.group(4).lower()):
            name = match.group(1).lower()
            devices.setdefault(FINGER_SUFFIX.sub("", name), []).append((name, match.group(6).lower()))
    return devices


def branch_currents_ua(sizes, branches):
    """id_ua of each branch device from the sizes; a device that is missing or has no id_ua fails."""
    currents = {}
    for cell, names in branches.items():
        for name in names:
            entry = sizes["devices"].get(name)
            if entry is None or "id_ua" not in entry:
                raise KeyError(f"sizes hold no id_ua of {name} ({cell})")
            if entry.get("cell") != cell:
                raise KeyError(f"sizes give {name} to {entry.get('cell')}, not {cell}")
            currents[name] = float(entry["id_ua"])
    return currents


def expected_idd_ua(currents):
    return sum(currents.values()) + IBIAS_UA


def supply_agrees(idd_ua, expected_ua):
    return abs(idd_ua / expected_ua - 1) <= TOLERANCE


# DECK

def bench_body():
    if not BENCH.is_file():
        pytest.fail(f"supply bench not found: {BENCH}")
    return "\n".join(BENCH.read_text().splitlines()[1:]) + "\n"


def supply_deck(vectors):
    lines = ["Supply bench on the schematic of front, tt", kit.lib_line(KIT, PROCESS), f".param vdd={VDD_V}",
             f".temp {TEMP_C}"]
    lines += [f".include {path.resolve()}" for path in cell_paths()]
    body = bench_body()
    prints = "".join(f"print {vector}\n" for vector in vectors)
    match = re.search(r"^op\s*$", body, re.MULTILINE)
    if not match:
        pytest.fail("benches/supply.sp: the control block has no op line")
    return "\n".join(lines) + "\n" + body[:match.end()] + "\n" + prints + body[match.end():]


def device_vectors():
    """ngspice vector of the current of every finger of every branch device, by device."""
    cells = front_cells()
    vectors = {}
    for cell, names in BRANCHES.items():
        devices = supply_devices(CELLS / f"{cell}.spice")
        for name in names:
            if name not in devices:
                pytest.fail(f"{cell} has no device {name} on vdd")
            vectors[name] = [f"@m.xdut.{cells[cell]}.x{finger}.m{model}[id]" for finger, model in devices[name]]
    return vectors


@pytest.fixture(scope="module")
def supply_run(tmp_path_factory):
    vectors = device_vectors()
    flat = [vector for group in vectors.values() for vector in group]
    log = ngspice.run(supply_deck(flat), tmp_path_factory.mktemp("supply"), "supply")
    figures = loopcalc.read_figures(log, FIGURES)
    values = loopcalc.read_figures(log, tuple(flat))
    simulated = {name: 1e6 * sum(abs(values[vector]) for vector in group) for name, group in vectors.items()}
    return figures, simulated


# BENCH AGAINST THE SIZES

def test_every_supply_device_is_counted():
    counted = {(cell, name) for cell, names in BRANCHES.items() for name in names}
    counted |= {(cell, name) for cell, names in NO_CURRENT.items() for name in names}
    found = {(cell, name) for cell in front_cells() for name in supply_devices(CELLS / f"{cell}.spice")}
    assert found == counted


@pytest.mark.ngspice
def test_supply_matches_the_branches(supply_run):
    figures, simulated = supply_run
    sizes = json.loads(SIZES.read_text())
    currents = branch_currents_ua(sizes, BRANCHES)
    expected = expected_idd_ua(currents)
    for name, value in currents.items():
        print(f"{name}: sizes {value:.4g} uA, simulated {simulated[name]:.4g} uA")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"expected_idd_ua = {expected:.6g}")
    assert figures["ibias_ua"] == pytest.approx(IBIAS_UA, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(figures["idd_front_ua"] + figures["ibias_ua"], rel=1e-9)
    assert supply_agrees(figures["idd_ua"], expected), \
        f"idd_ua {figures['idd_ua']:.4g} uA against {expected:.4g} uA from the sizes"


@pytest.mark.ngspice
@pytest.mark.parametrize("left_out", RESOLVED)
def test_a_branch_left_out_fails(supply_run, left_out):
    figures, _ = supply_run
    currents = branch_currents_ua(json.loads(SIZES.read_text()), BRANCHES)
    del currents[left_out]
    assert not supply_agrees(figures["idd_ua"], expected_idd_ua(currents))


@pytest.mark.ngspice
def test_a_doubled_branch_fails(supply_run):
    figures, _ = supply_run
    currents = branch_currents_ua(json.loads(SIZES.read_text()), BRANCHES)
    currents["m7"] *= 2
    assert not supply_agrees(figures["idd_ua"], expected_idd_ua(currents))


def test_resolved_branches_are_large():
    currents = branch_currents_ua(json.loads(SIZES.read_text()), BRANCHES)
    total = expected_idd_ua(currents)
    for name in RESOLVED:
        assert currents[name] > 1.5 * TOLERANCE * total, name


# COMPARISON

@pytest.mark.parametrize("ratio, inside", [(1.029, True), (0.971, True), (1.031, False), (0.969, False)])
def test_comparison_just_inside_and_past_the_tolerance(ratio, inside):
    assert supply_agrees(250.0 * ratio, 250.0) is inside


def test_sizes_without_a_current_fail():
    sizes = json.loads(SIZES.read_text())
    del sizes["devices"]["m7"]["id_ua"]
    with pytest.raises(KeyError, match="no id_ua of m7"):
        branch_currents_ua(sizes, BRANCHES)
    with pytest.raises(KeyError, match="no id_ua of ms9"):
        branch_currents_ua(sizes, {"shaper": ("ms9",)})


# LOG LINES

GOOD_LOG = "".join(f"{name} = 1.0\n" for name in FIGURES)


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("idd_ua = 1.0\n", ""), "idd_ua: 0 lines"),
    (GOOD_LOG + "idd_ua = 1.0\n", "idd_ua: 2 lines"),
    (GOOD_LOG.replace("idd_ua = 1.0", "idd_ua = "), "cannot read ''"),
    (GOOD_LOG.replace("idd_ua = 1.0", "idd_ua = 2S0"), "cannot read '2S0'"),
    ("", "idd_ua: 0 lines"),
])
def test_reader_fails_without_idd(log, message):
    with pytest.raises(loopcalc.LoopCalcError, match=re.escape(message)):
        loopcalc.read_figures(log, FIGURES)
