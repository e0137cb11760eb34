import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from bocage_gmid import calibration, kit, loopcalc, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.sp"
CELLS = ROOT / "build" / "cells"
STANDIN = ROOT / "tests" / "cases" / "loop_standin.spice"
REFERENCE_STANDIN = ROOT / "tests" / "cases" / "bench_reference_standin.spice"
REFERENCE_CELL = "csa_reference"
STANDIN_VREF_CSA_V = 0.19
KIT = "sky130A"
PROCESS = "tt"
VDD_V = 1.8
TEMP_C = 27
INSTANCES = {"csa_amp": "xamp", "csa_fb": "xfb"}
QUANTITIES = ("gm", "gds", "cgg", "cgs", "cgd", "cgb", "cdg", "capbd", "cgso", "cgdo", "cgbo")
FIGURES = ("csa_out", "csa_out_minus_in", "loop_bandwidth_hz", "pm_deg",
           "csa_out_reset", "loop_bandwidth_reset_hz", "pm_reset_deg")
NODESET_LINE = re.compile(r"^\.nodeset\b.*\n", re.MULTILINE | re.IGNORECASE)

# hand calculation against the bench
CROSSOVER_TOLERANCE = 0.02        # relative
PHASE_LOSS_TOLERANCE = 0.05       # relative, on 90 - PM
SCALED_INPUTS = ("gm1_s", "cc_f", "beta", "second_pole_hz")

# probe check on the stand-ins
PROBE_CROSSOVER_TOLERANCE = 0.003
PROBE_PM_TOLERANCE_DEG = 0.05
RRST_OHM = 1e6
STANDIN_CASES = {
    "pm52": {"gm1": 1e-3, "r1": 1e6, "c1": 10e-12, "gm2": 1e-3, "r2": 1e4, "c2": 2e-12, "cf": 100e-15},
    "pm85": {"gm1": 0.5e-3, "r1": 1e6, "c1": 10e-12, "gm2": 1e-3, "r2": 1e4, "c2": 0.3e-12, "cf": 100e-15},
}
TIAN_LINE = "let t = -1/(1 - 1/(2*(i1*v(amp_out) - v1*i(vprobe)) + v1 + i(vprobe)))"
MUTATIONS = {
    "swapped sign": "let t = -1/(1 - 1/(2*(v1*i(vprobe) - i1*v(amp_out)) + v1 + i(vprobe)))",
    "swapped runs": "let t = -1/(1 - 1/(2*(i(vprobe)*v1 - v(amp_out)*i1) + v(amp_out) + i1))",
}


# DECKS

def bench_body():
    if not BENCH.is_file():
        pytest.fail(f"loop bench not found: {BENCH}")
    return "\n".join(BENCH.read_text().splitlines()[1:]) + "\n"


def bench_value(body, pattern, what):
    match = re.search(pattern, body, re.MULTILINE | re.IGNORECASE)
    if not match:
        pytest.fail(f"benches/loop.sp: cannot find {what}")
    return float(match.group(1))


def bench_cdet_f(body):
    return bench_value(body, r"^\.param\b.*\bcdet=([0-9.]+)p\b", "cdet in pF") * 1e-12


def bench_inductance_h(body):
    return bench_value(body, r"^ldc\s+csa_out\s+in\s+(\S+)\s*$", "the DC-path inductor ldc")


def cell_netlists():
    paths = [CELLS / f"{cell}.spice" for cell in INSTANCES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"cell netlists missing ({', '.join(missing)}); run `make netlists`")
    return paths


def reference_netlist():
    path = CELLS / f"{REFERENCE_CELL}.spice"
    if not path.is_file():
        pytest.fail(f"cell netlist missing ({path}); run `make netlists`")
    return path


def kit_header(title):
    lines = [title, kit.lib_line(KIT, PROCESS), f".param vdd={VDD_V}", f".temp {TEMP_C}"]
    lines += [f".include {path}" for path in cell_netlists() + [reference_netlist()]]
    return "\n".join(lines) + "\n"


def op_deck(body, vectors):
    circuit = body.split(".control")[0]
    prints = "\n".join(f"print {vector}" for vector in vectors)
    return (kit_header("CSA loop operating point for the hand calculation, tt")
            + circuit + "* ANALYSIS\n.control\nop\n" + prints + "\n.endc\n.end\n")


def standin_deck(case, body):
    # the bench's start values name inner nodes of the real cells, which the stand-ins do not have
    body = NODESET_LINE.sub("", body)
    values = dict(STANDIN_CASES[case], grst=1 / (RRST_OHM * VDD_V), vref_csa=STANDIN_VREF_CSA_V, vref_sh=0.0)
    parameters = " ".join(f"standin_{name}={value!r}" for name, value in values.items())
    return (f"Loop probe check on ideal stand-ins, case {case}\n.param vdd={VDD_V}\n.param {parameters}\n"
            f".include {STANDIN}\n.include {REFERENCE_STANDIN}\n" + body)


# CLOSED FORM OF THE STAND-IN LOOP

def standin_loop_gain(case, frequency_hz, reset_closed, cdet_f, inductance_h):
    """Return ratio of the stand-in loop: two VCCS stages into the capacitive divider Cf, Cdet with the
    inductor (and, reset closed, the reset conductance) across Cf."""
    p = STANDIN_CASES[case]
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    g_reset = 1 / RRST_OHM if reset_closed else 0.0
    first = p["gm1"] * p["r1"] / (1 + s * p["r1"] * p["c1"])
    source = 1 / (1 / p["r2"] + s * p["c2"])
    feedback = s * p["cf"] + 1 / (s * inductance_h) + g_reset
    detector = s * cdet_f
    load = 1 / feedback + 1 / detector
    return first * p["gm2"] * source * load / (source + load) * feedback / (feedback + detector)


def standin_expected(case, body):
    cdet_f, inductance_h = bench_cdet_f(body), bench_inductance_h(body)
    expected = {}
    for closed, suffix in ((False, ""), (True, "_reset")):
        gain = lambda f: standin_loop_gain(case, f, closed, cdet_f, inductance_h)
        expected[f"loop_bandwidth{suffix}_hz"] = loopcalc.last_crossover_hz(gain)
        expected[f"pm{suffix}_deg"] = loopcalc.margin_deg(gain)
    return expected


def probe_mismatches(figures, expected):
    mismatches = []
    for name, value in expected.items():
        if name.startswith("pm"):
            if abs(figures[name] - value) > PROBE_PM_TOLERANCE_DEG:
                mismatches.append(f"{name} = {figures[name]:.4f}, closed form {value:.4f}")
        elif abs(figures[name] / value - 1) > PROBE_CROSSOVER_TOLERANCE:
            mismatches.append(f"{name} = {figures[name]:.6g}, closed form {value:.6g}")
    return mismatches


# HAND CALCULATION

@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    body = bench_body()
    log = ngspice.run(kit_header("CSA loop bench, tt, against the hand calculation") + body, folder, "loop")
    figures = loopcalc.read_figures(log, FIGURES)
    vectors = calibration.op_vectors(cell_netlists())
    values = loopcalc.read_figures(ngspice.run(op_deck(body, vectors), folder, "op"), tuple(vectors))
    # the netlist has one line per finger; parallel fingers add up
    op = calibration.fold_fingers(values, vectors)
    return figures, loopcalc.loop_from_op(op, bench_cdet_f(body))


def hand_errors(loop, figures):
    crossover = loopcalc.crossover_hz(loop) / figures["loop_bandwidth_hz"] - 1
    loss = (90 - loopcalc.phase_margin_deg(loop)) / (90 - figures["pm_deg"]) - 1
    return crossover, loss


def hand_agrees(loop, figures):
    crossover, loss = hand_errors(loop, figures)
    return abs(crossover) <= CROSSOVER_TOLERANCE and abs(loss) <= PHASE_LOSS_TOLERANCE


@pytest.mark.ngspice
@pytest.mark.listed_miss("misses:loop_hand_crossover")
def test_hand_calculation_matches_bench(loop_run):
    figures, loop = loop_run
    crossover, loss = hand_errors(loop, figures)
    for name, value in dataclasses.asdict(loop).items():
        print(f"{name} = {value:.5g}")
    print(f"simple_crossover_hz = {loopcalc.simple_crossover_hz(loop):.5g}")
    print(f"simple_pm_deg = {loopcalc.simple_phase_margin_deg(loop):.4f}")
    print(f"hand_crossover_hz = {loopcalc.crossover_hz(loop):.5g}")
    print(f"hand_pm_deg = {loopcalc.phase_margin_deg(loop):.4f}")
    for name in FIGURES:
        print(f"bench_{name} = {figures[name]:.6g}")
    print(f"crossover_error = {crossover:+.4f}")
    print(f"phase_loss_error = {loss:+.4f}")
    assert abs(crossover) <= CROSSOVER_TOLERANCE, f"hand crossover off the bench by {crossover:+.2%}"
    assert abs(loss) <= PHASE_LOSS_TOLERANCE, f"hand phase loss off the bench by {loss:+.2%}"


@pytest.mark.ngspice
@pytest.mark.parametrize("factor", (2.0, 0.5))
@pytest.mark.parametrize("field", SCALED_INPUTS)
def test_hand_comparison_catches_factor_two(loop_run, field, factor):
    figures, loop = loop_run
    scaled = dataclasses.replace(loop, **{field: getattr(loop, field) * factor})
    crossover, loss = hand_errors(scaled, figures)
    print(f"{field} x {factor}: crossover_error = {crossover:+.4f}, phase_loss_error = {loss:+.4f}")
    assert not hand_agrees(scaled, figures)


def test_hand_calculation_needs_every_device():
    quantities = {quantity: 1e-15 for quantity in QUANTITIES}
    op = {"cc": {"capacitance": 1e-12}, "cf": {"capacitance": 1e-13}, "m1a_0": dict(quantities)}
    with pytest.raises(loopcalc.LoopCalcError, match="no device m1b"):
        loopcalc.loop_from_op(op, 2e-12)
    op["m1b_0"] = dict(quantities)
    with pytest.raises(loopcalc.LoopCalcError, match="no gm of m6"):
        loopcalc.loop_from_op(op, 2e-12)
    del op["m1b_0"]["capbd"]
    with pytest.raises(loopcalc.LoopCalcError, match="no capbd of m1b_0"):
        loopcalc.loop_from_op(op, 2e-12)


def ideal_loop(**changes):
    far_hz = 1e15
    loop = loopcalc.Loop(beta=0.05, gm1_s=1e-3, cc_f=1e-12, gain_ratio=1.0, dominant_pole_hz=1e3,
                         second_pole_hz=far_hz, rhp_zero_hz=far_hz, mirror_pole_hz=far_hz, mirror_ratio=1.0,
                         pair_zero_hz=far_hz)
    return dataclasses.replace(loop, **changes)


def test_hand_loop_of_an_integrator():
    loop = ideal_loop()
    assert loopcalc.crossover_hz(loop) == pytest.approx(loopcalc.simple_crossover_hz(loop), rel=1e-4)
    assert loopcalc.phase_margin_deg(loop) == pytest.approx(90, abs=0.02)
    assert loopcalc.simple_phase_margin_deg(loop) == pytest.approx(90, abs=1e-4)


@pytest.mark.parametrize("second_pole_hz, zero_hz", [(7.958e6, 1e15), (1e15, 7.958e6)])
def test_hand_loop_loses_45_degrees_at_a_pole_or_rhp_zero(second_pole_hz, zero_hz):
    loop = ideal_loop(second_pole_hz=second_pole_hz, rhp_zero_hz=zero_hz)
    assert loopcalc.simple_crossover_hz(loop) == pytest.approx(7.958e6, rel=1e-3)
    assert loopcalc.simple_phase_margin_deg(loop) == pytest.approx(45, abs=0.01)


def bumped(f, first_hz, second_hz):
    # falls through 1 at first_hz, rises above 1 again near the resonance, falls through 1 at second_hz
    resonance = np.sqrt(first_hz * second_hz)
    peak = 40 * np.exp(-np.log(f / resonance) ** 2 / 0.02)
    return (first_hz / f) * (1 + peak) + 0j


@pytest.mark.parametrize("first_hz, second_hz", [(1e5, 1e7), (1e6, 3e7)])
def test_last_crossover_is_the_last_fall(first_hz, second_hz):
    gain = lambda f: bumped(np.asarray(f, dtype=float), first_hz, second_hz)
    falls = np.geomspace(first_hz / 10, second_hz * 10, 20001)
    above = np.abs(gain(falls)) > 1
    crossings = falls[1:][above[:-1] & ~above[1:]]
    assert len(crossings) >= 2
    assert loopcalc.last_crossover_hz(gain) == pytest.approx(crossings[-1], rel=1e-3)


def test_loop_gain_that_never_falls_through_one_fails():
    with pytest.raises(loopcalc.LoopCalcError, match="does not fall through 1"):
        loopcalc.last_crossover_hz(lambda f: np.full(np.shape(f), 0.5 + 0j))


# FIGURE LINES

def test_read_figures_takes_exact_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nfc = 1\npm_deg = 83.5\nloop_bandwidth_hz = 3.2E+06\n"
    assert loopcalc.read_figures(text, ("pm_deg", "loop_bandwidth_hz")) == {"pm_deg": 83.5,
                                                                          "loop_bandwidth_hz": 3.2e6}


@pytest.mark.parametrize("text, message", [
    ("loop_bandwidth_hz = 3e6\n", "pm_deg: 0 lines"),
    ("pm_deg = \nloop_bandwidth_hz = 3e6\n", "cannot read ''"),
    ("Error: &pm: no such variable.\npm_deg = \n", "cannot read"),
    ("pm_deg = 83.5x\n", "cannot read '83.5x'"),
    ("pm_deg = nan\n", "not finite"),
    ("pm_deg = 83.5\npm_deg = 60\n", "2 lines"),
])
def test_read_figures_rejects_missing_or_garbled(text, message):
    with pytest.raises(loopcalc.LoopCalcError, match=re.escape(message)):
        loopcalc.read_figures(text, ("pm_deg",))


# PROBE CHECK

@pytest.mark.ngspice
@pytest.mark.parametrize("case", STANDIN_CASES)
def test_probe_matches_closed_form(tmp_path, case):
    body = bench_body()
    log = ngspice.run(standin_deck(case, body), tmp_path, "standin")
    figures = loopcalc.read_figures(log, FIGURES)
    expected = standin_expected(case, body)
    for name, value in expected.items():
        print(f"{case} {name}: bench {figures[name]:.6g}, closed form {value:.6g}")
    assert not probe_mismatches(figures, expected)


def test_standin_cases_are_apart():
    body = bench_body()
    margins = [value for case in STANDIN_CASES for name, value in standin_expected(case, body).items()
               if name.startswith("pm")]
    gaps = [abs(a - b) for i, a in enumerate(margins) for b in margins[i + 1:]]
    assert min(gaps) > 10 * PROBE_PM_TOLERANCE_DEG, margins


@pytest.mark.ngspice
@pytest.mark.parametrize("mutation", MUTATIONS)
@pytest.mark.parametrize("case", STANDIN_CASES)
def test_probe_check_catches_mutated_formula(tmp_path, case, mutation):
    body = bench_body()
    if body.count(TIAN_LINE) != 2:
        pytest.fail("the Tian line of benches/loop.sp changed; the mutation no longer applies")

    # the unchanged bench must pass in the same place, so that a failed run of the mutant means the mutant
    expected = standin_expected(case, body)
    control = loopcalc.read_figures(ngspice.run(standin_deck(case, body), tmp_path, "control"), FIGURES)
    assert not probe_mismatches(control, expected)

    try:
        log = ngspice.run(standin_deck(case, body.replace(TIAN_LINE, MUTATIONS[mutation])), tmp_path, "mutant")
        figures = loopcalc.read_figures(log, FIGURES)
    except (ngspice.SimulationError, loopcalc.LoopCalcError):
        return
    assert probe_mismatches(figures, expected)


# DC PATH
# csa_out - in across the bench-only inductor is zero on every design, so this is a test of the bench's
# wiring only; the agreement with the pulse bench's post-reset level comes with the pulse bench.

DC_PATH_WINDOW_V = (-0.01, 0.01)


@pytest.mark.ngspice
def test_one_teraohm_path_leaves_the_dc_window(tmp_path):
    # a large resistor in place of the bench-only inductor lets gmin and the switch leakage offset csa_out
    body = bench_body()
    inductor = re.compile(r"^ldc\s+csa_out\s+in\s+\S+\s*$", re.MULTILINE)
    if not inductor.search(body):
        pytest.fail("benches/loop.sp: cannot find the DC-path inductor ldc")
    low, high = DC_PATH_WINDOW_V
    offsets = {}
    for name, element in (("inductor", None), ("resistor", "rdc csa_out in 1e12")):
        deck = body if element is None else inductor.sub(element, body)
        log = ngspice.run(kit_header(f"CSA loop bench, tt, DC path by {name}") + deck, tmp_path / name, "loop")
        offsets[name] = loopcalc.read_figures(log, ("csa_out_minus_in",))["csa_out_minus_in"]
    print(f"csa_out_minus_in: inductor {offsets['inductor']:.4g} V, 1 Tohm {offsets['resistor']:.4g} V")
    assert low <= offsets["inductor"] <= high
    assert not low <= offsets["resistor"] <= high
