import math
import re
from pathlib import Path

import numpy as np
import pytest

from bocage_gmid import kit, netlist, ngspice
from bocage_gmid.restore import (WRAPPED_SUBCKTS, WRAPPER, RestoreError, check_restored, wrapper_path,
                                 xhigh_instances)

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130A"
PROCESS = "tt"
KIT_WIDTH_FILE = "rescap/sky130_fd_pr__model__res.model.spice"   # beside the kit's combined library
BOLTZMANN_J_PER_K = 1.380649e-23
TEMP_C = 27
TEMP_K = 300.15
SEGMENT = "sky130_fd_pr__res_xhigh_po_0p35"
SEGMENT_L_UM = 19.39
BIAS_A = 1e-6
GAIN = 10
FREQUENCY_START_HZ = 1e3
FREQUENCY_STOP_HZ = 1e4
NOISE_TOLERANCE = 0.01             # relative, on V/rtHz
UNRESTORED_FRACTION_MAX = 0.1      # of the restored V/rtHz; the heads alone give about 0.04
# At this length the heads are below 0.1 % of the body at every width, so rnoise must match the whole
# resistance closely; a wrong current crowding term moves it by 3 % or more.
WIDTH_L_UM = 200
BODY_TOLERANCE = 0.005
# rnoise and gcancel cancel exactly in the linear sense, so the wrapper must leave the kit's DC value
DC_TOLERANCE = 1e-6
WARNING_LINE = "Warning: redefinition of .subckt {}, ignored"
CHAIN = """.subckt rrst_chain a b sub
Xrrst_0 a m sub sky130_fd_pr__res_xhigh_po_0p35 l=19.39
Xrrst_1 m b sub sky130_fd_pr__res_xhigh_po_0p35 l=19.39
.ends rrst_chain
"""


# DECKS

def noise_deck(order, device):
    wrapper = f".include {wrapper_path(ROOT)}"
    library = kit.lib_line(KIT, PROCESS)
    reads = {"wrapper first": [wrapper, library], "wrapper last": [library, wrapper], "no wrapper": [library]}
    return "\n".join([
        "xhigh_po thermal noise against 4kTR",
        "",
        "* MODELS",
        *reads[order],
        "",
        "* DEVICE UNDER TEST",
        device,
        "",
        "* SOURCES",
        f"ibias 0 a dc {BIAS_A} ac 1",
        f"eout out 0 a 0 {GAIN}",
        "",
        "* ANALYSIS",
        f".temp {TEMP_C}",
        ".control",
        "op",
        "write op.raw",
        f"noise v(out) ibias dec 5 {FREQUENCY_START_HZ} {FREQUENCY_STOP_HZ} 1",
        "setplot noise1",
        "write noise.raw",
        ".endc",
        ".end",
    ]) + "\n"


def run_noise(folder, order, device):
    log = ngspice.run(noise_deck(order, device), folder, "noise")
    operating_point = ngspice.read_raw(folder / "op.raw")
    noise = ngspice.read_raw(folder / "noise.raw")
    frequency = noise["frequency"]
    assert math.isclose(frequency[0], FREQUENCY_START_HZ) and math.isclose(frequency[-1], FREQUENCY_STOP_HZ)
    return log, operating_point["v(a)"][0] / BIAS_A, noise


def thermal_output(resistance_ohm):
    return GAIN * math.sqrt(4 * BOLTZMANN_J_PER_K * TEMP_K * resistance_ohm)


def segment(cell=SEGMENT, length_um=SEGMENT_L_UM):
    return f"xr a 0 0 {cell} l={length_um}"


@pytest.fixture(scope="module")
def kit_resistance(tmp_path_factory):
    """Resistance in ohm of each (cell, length) on the kit's models alone, from one .op."""
    segments = [(SEGMENT, SEGMENT_L_UM)] + [(cell, WIDTH_L_UM) for cell in WRAPPED_SUBCKTS]
    lines = ["xhigh_po segments on the kit's models alone", "", "* MODELS", kit.lib_line(KIT, PROCESS), "",
             "* DEVICES UNDER TEST"]
    lines += [f"xr{index} n{index} 0 0 {cell} l={length_um}" for index, (cell, length_um) in enumerate(segments)]
    lines += ["", "* SOURCES"]
    lines += [f"i{index} 0 n{index} dc {BIAS_A}" for index in range(len(segments))]
    lines += ["", "* ANALYSIS", f".temp {TEMP_C}", ".control", "op", "write op.raw", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("kit")
    ngspice.run("\n".join(lines) + "\n", folder, "kit")
    operating_point = ngspice.read_raw(folder / "op.raw")
    return {key: operating_point[f"v(n{index})"][0] / BIAS_A for index, key in enumerate(segments)}


# HAND CALCULATION

@pytest.mark.ngspice
def test_restored_segment_matches_hand_calculation(tmp_path, kit_resistance):
    log, resistance_ohm, noise = run_noise(tmp_path, "wrapper first", segment())
    check_restored(noise, ["xr"], log)
    assert math.isclose(resistance_ohm, kit_resistance[SEGMENT, SEGMENT_L_UM], rel_tol=DC_TOLERANCE)

    spectrum = noise["onoise_spectrum"]
    expected = thermal_output(resistance_ohm)
    print(f"\nr_ohm = {resistance_ohm:.6g}")
    print(f"onoise_v_rthz = {spectrum.min():.6g} to {spectrum.max():.6g}")
    print(f"hand_v_rthz = {expected:.6g}")
    assert np.all(np.abs(spectrum / expected - 1) <= NOISE_TOLERANCE)


@pytest.mark.ngspice
def test_mult_changes_neither_resistance_nor_noise(tmp_path, kit_resistance):
    log, resistance_ohm, noise = run_noise(tmp_path, "wrapper first", segment() + " mult=2")
    check_restored(noise, ["xr"], log)

    spectrum = noise["onoise_spectrum"]
    expected = thermal_output(resistance_ohm)
    print(f"\nmult=2: r_ohm = {resistance_ohm:.6g}")
    print(f"mult=2: onoise_v_rthz = {spectrum.max():.6g}, hand_v_rthz = {expected:.6g}")
    assert math.isclose(resistance_ohm, kit_resistance[SEGMENT, SEGMENT_L_UM], rel_tol=DC_TOLERANCE)
    assert np.all(np.abs(spectrum / expected - 1) <= NOISE_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("order", ["wrapper last", "no wrapper"])
def test_unrestored_segment_fails_check(tmp_path, order):
    log, resistance_ohm, noise = run_noise(tmp_path, order, segment())

    spectrum = noise["onoise_spectrum"]
    expected = thermal_output(resistance_ohm)
    print(f"\n{order}: r_ohm = {resistance_ohm:.6g}")
    print(f"{order}: onoise_v_rthz = {spectrum.max():.6g}")
    print(f"{order}: hand_v_rthz = {expected:.6g}")
    assert spectrum.max() < UNRESTORED_FRACTION_MAX * expected
    if order == "wrapper last":
        assert WARNING_LINE.format(SEGMENT) in log
    with pytest.raises(RestoreError, match="must be read before the kit's library"):
        check_restored(noise, ["xr"], log)


@pytest.mark.ngspice
def test_restored_chain_inside_subcircuit(tmp_path):
    device = CHAIN + "xfb a 0 0 rrst_chain"
    log, resistance_ohm, noise = run_noise(tmp_path, "wrapper first", device)
    paths = [f"xfb.{name}" for name in xhigh_instances(CHAIN)]
    assert paths == ["xfb.xrrst_0", "xfb.xrrst_1"]
    check_restored(noise, paths, log)

    spectrum = noise["onoise_spectrum"]
    expected = thermal_output(resistance_ohm)
    print(f"\nchain: r_ohm = {resistance_ohm:.6g}")
    print(f"chain: onoise_v_rthz = {spectrum.max():.6g}")
    print(f"chain: hand_v_rthz = {expected:.6g}")
    assert np.all(np.abs(spectrum / expected - 1) <= NOISE_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", WRAPPED_SUBCKTS)
def test_rnoise_matches_body_at_each_width(tmp_path, kit_resistance, cell):
    log, resistance_ohm, noise = run_noise(tmp_path, "wrapper first", segment(cell, WIDTH_L_UM))
    check_restored(noise, ["xr"], log)
    assert math.isclose(resistance_ohm, kit_resistance[cell, WIDTH_L_UM], rel_tol=DC_TOLERANCE)

    # rnoise drives its current noise into the whole segment
    contribution = noise["onoise_r.xr.rnoise"]
    rnoise_ohm = 4 * BOLTZMANN_J_PER_K * TEMP_K * (GAIN * resistance_ohm / contribution) ** 2
    spectrum = noise["onoise_spectrum"]
    expected = thermal_output(resistance_ohm)
    print(f"\n{cell}: r_ohm = {resistance_ohm:.6g}")
    print(f"{cell}: rnoise_ohm = {rnoise_ohm.min():.6g} to {rnoise_ohm.max():.6g}")
    print(f"{cell}: onoise_v_rthz = {spectrum.max():.6g}, hand_v_rthz = {expected:.6g}")
    assert np.all(np.abs(rnoise_ohm / resistance_ohm - 1) <= BODY_TOLERANCE)
    assert np.all(np.abs(spectrum / expected - 1) <= NOISE_TOLERANCE)


# WRAPPER FILE

def subckt_bodies(text):
    pattern = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return {match.group(1).lower(): [line.strip() for line in match.group(2).splitlines()
                                     if line.strip() and not line.startswith("*")]
            for match in pattern.finditer(text)}


def test_wrapper_instantiates_kit_as_its_width_subckts():
    wrapper = subckt_bodies(wrapper_path(ROOT).read_text())
    kit_file = kit.model_file(KIT).parent / KIT_WIDTH_FILE
    if not kit_file.is_file():
        pytest.fail(f"kit file of the width subcircuits not found: {kit_file}")
    kit_cells = subckt_bodies(kit_file.read_text())

    assert sorted(wrapper) == sorted(WRAPPED_SUBCKTS)
    for name in WRAPPED_SUBCKTS:
        assert wrapper[name][0] == kit_cells[name][0], name
        assert [line.split()[0] for line in wrapper[name]] == ["x0", "rnoise", "gcancel"], name


def test_wrapper_path_is_absolute():
    path = wrapper_path(ROOT)
    assert path.is_absolute() and path.is_file()
    assert path == (ROOT / WRAPPER).resolve()


def test_wrapper_path_missing(tmp_path):
    with pytest.raises(RestoreError, match="noise wrapper not found"):
        wrapper_path(tmp_path)


# CHECK

PATHS = ["xfb.xrrst_0", "xfb.xrrst_1"]
VECTORS = ["frequency", "onoise_spectrum", "onoise_r.xfb.xrrst_0.rnoise", "onoise_r.xfb.xrrst_0.x0.rend1",
           "onoise_r.xfb.xrrst_1.rnoise", "onoise_r.xfb.xrrst_1.x0.rend1"]
LOG = "\n".join(WARNING_LINE.format(name) for name in WRAPPED_SUBCKTS) + "\nCircuit: bench\n"


def test_check_passes_with_every_vector_and_warning():
    check_restored(VECTORS, PATHS, LOG)


def test_check_ignores_case():
    check_restored([name.upper() for name in VECTORS], ["XFB.Xrrst_0", "xfb.XRRST_1"], LOG.upper())


def test_check_instance_without_rnoise():
    vectors = [name for name in VECTORS if name != "onoise_r.xfb.xrrst_1.rnoise"]
    with pytest.raises(RestoreError, match=r"not restored in xfb\.xrrst_1:.*before the kit's library"):
        check_restored(vectors, PATHS, LOG)


def test_check_heads_only():
    vectors = [name for name in VECTORS if not name.endswith(".rnoise")]
    with pytest.raises(RestoreError, match=r"not restored in xfb\.xrrst_0, xfb\.xrrst_1"):
        check_restored(vectors, PATHS, LOG)


def test_check_rnoise_of_other_instance():
    with pytest.raises(RestoreError, match=r"not restored in xfb\.xrrst_2"):
        check_restored(VECTORS, PATHS + ["xfb.xrrst_2"], LOG)


def test_check_empty_instances():
    with pytest.raises(RestoreError, match="restores nothing.*before the kit's library"):
        check_restored(VECTORS, [], LOG)


@pytest.mark.parametrize("path", ["", "xfb. xrrst_0"])
def test_check_garbled_path(path):
    with pytest.raises(RestoreError, match="garbled instance path"):
        check_restored(VECTORS, [path], LOG)


def test_check_log_without_warning():
    with pytest.raises(RestoreError, match="no redefinition warning.*before the kit's library"):
        check_restored(VECTORS, PATHS, "Circuit: bench\n")


def test_check_log_missing_one_warning():
    log = "\n".join(WARNING_LINE.format(name) for name in WRAPPED_SUBCKTS[:-1])
    with pytest.raises(RestoreError, match=f"no redefinition warning for {WRAPPED_SUBCKTS[-1]},"):
        check_restored(VECTORS, PATHS, log)


def test_check_log_warning_of_other_subckt():
    log = LOG.replace("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_high_po_0p35")
    with pytest.raises(RestoreError, match="no redefinition warning for sky130_fd_pr__res_xhigh_po_0p35,"):
        check_restored(VECTORS, PATHS, log)


# INSTANCES

def test_instances_two_segments_and_other_device():
    netlist = """* cell
XRrst_0 in mid vss sky130_fd_pr__res_xhigh_po_0p35 l=19.39
xm1 out in vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4
Xrrst_1 mid out vss
+ sky130_fd_pr__res_xhigh_po_0p35 l = 19.39 mult=1
"""
    assert xhigh_instances(netlist) == ["xrrst_0", "xrrst_1"]


def test_instances_skip_comments_and_other_resistors():
    netlist = """* Xr0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=19.39
xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=10
r2 a b 1k
"""
    assert xhigh_instances(netlist) == []


def test_instances_generic_body():
    with pytest.raises(RestoreError, match="xr0 instantiates the generic sky130_fd_pr__res_xhigh_po"):
        xhigh_instances("xr0 a b vss sky130_fd_pr__res_xhigh_po l=19.39 w=0.35\n")


def test_instances_garbled():
    with pytest.raises(RestoreError, match="continuation line with nothing to continue"):
        xhigh_instances("+ sky130_fd_pr__res_xhigh_po_0p35 l=19.39\n")
    with pytest.raises(RestoreError, match="instance line without a subcircuit name"):
        xhigh_instances("xr0 l=19.39\n")


def test_instances_of_the_bias_filter_in_csa_amp():
    sizes = netlist.load_sizes(ROOT / "design" / "sizes.json")
    text = netlist.render("csa_amp", sizes, ROOT / "templates")
    segments = sizes["resistors"]["rbias"]["segments"]
    assert xhigh_instances(text) == [f"xrbias_{index}" for index in range(segments)]
