import copy
import dataclasses
import math
import re
import signal
from pathlib import Path

import numpy as np
import pytest

import held_command
from bocage_gmid import calibration, equations, kit, loopcalc, ngspice, pending, table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "design" / "calibration.toml"
LUTS = ROOT / "build" / "luts"

# hand calculation: a point where C1, R1 and R2 all matter
HAND = equations.Stages(gm1_s=1e-3, r1_ohm=1e6, c1_f=0.5e-12, gm2_s=0.5e-3, r2_ohm=10e3, c2_f=0.1e-12,
                        cc_f=1e-12, cf_f=0.1e-12, cdet_f=2e-12, cin_f=0.2e-12)
HAND_FU_RELATIVE = 1e-3
HAND_PM_DEG = 0.05

# VCCS deck against its closed form
VCCS_POINT = {"name": "vccs_check", "gm1_s": 1e-3, "r1_ohm": 200e3, "c1_f": 0.4e-12, "gm2_s": 0.2e-3,
              "r2_ohm": 300e3, "c2_f": 0.05e-12, "cc_f": 0.5e-12, "cf_f": 0.1e-12, "cdet_f": 2e-12,
              "cin_f": 0.15e-12}
PROBE_FU_RELATIVE = 0.003
PROBE_PM_DEG = 0.05
DC_PATH_H = 1e9
TOLERANCE = {"fu_relative": 0.10, "pm_deg": 5.0, "enc_relative": 0.20}


# HAND CALCULATION

def hand_prediction(stages):
    """Equations (2) and the named terms, written out: the crossover from the quadratic in w^2 that holds
    well above the dominant pole, the phase with all three terms."""
    beta = stages.cf_f / (stages.cf_f + stages.cdet_f + stages.cin_f)
    c2 = stages.c2_f + stages.cf_f * (stages.cdet_f + stages.cin_f) / (stages.cf_f + stages.cdet_f + stages.cin_f)
    a0 = beta * stages.gm1_s * stages.r1_ohm * stages.gm2_s * stages.r2_ohm
    tau = (stages.r1_ohm * (stages.c1_f + stages.cc_f * (1 + stages.gm2_s * stages.r2_ohm))
           + stages.r2_ohm * (c2 + stages.cc_f))
    wu = a0 / tau
    wp2 = stages.gm2_s * stages.cc_f / (stages.c1_f * c2 + stages.cc_f * (stages.c1_f + c2))
    wz = stages.gm2_s / stages.cc_f
    # wu^2 (1 + x / wz^2) = x (1 + x / wp2^2) with x = w^2
    x = max(np.roots([1 / wp2 ** 2, 1 - wu ** 2 / wz ** 2, -wu ** 2]).real)
    w = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(w * tau) + math.atan(w / wp2) + math.atan(w / wz))
    return w / (2 * math.pi), pm


def hand_agrees(prediction, hand):
    fu, pm = hand
    return abs(prediction.fu_hz / fu - 1) <= HAND_FU_RELATIVE and abs(prediction.pm_deg - pm) <= HAND_PM_DEG


def test_refined_equations_against_hand_calculation():
    prediction = equations.refined(HAND)
    fu, pm = hand_prediction(HAND)
    print(f"refined fu = {prediction.fu_hz:.6g} Hz, hand {fu:.6g} Hz; PM = {prediction.pm_deg:.4f}, hand {pm:.4f}")
    assert hand_agrees(prediction, (fu, pm))


@pytest.mark.parametrize("field", ["gm1_s", "cc_f", "c1_f"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_hand_comparison_catches_factor_two(field, factor):
    scaled = dataclasses.replace(HAND, **{field: getattr(HAND, field) * factor})
    assert not hand_agrees(equations.refined(scaled), hand_prediction(HAND))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_hand_comparison_catches_factor_two_in_beta(factor):
    # beta scaled by factor through the capacitance that Cf sees at the input
    beta = HAND.beta * factor
    cdet = HAND.cf_f / beta - HAND.cf_f - HAND.cin_f
    scaled = dataclasses.replace(HAND, cdet_f=cdet)
    assert scaled.beta == pytest.approx(beta)
    assert not hand_agrees(equations.refined(scaled), hand_prediction(HAND))


def test_hand_comparison_catches_swapped_r1_and_r2():
    swapped = dataclasses.replace(HAND, r1_ohm=HAND.r2_ohm, r2_ohm=HAND.r1_ohm)
    assert not hand_agrees(equations.refined(swapped), hand_prediction(HAND))


def test_first_order_equations_by_hand():
    prediction = equations.first_order(HAND)
    wu = HAND.beta * HAND.gm1_s / HAND.cc_f
    wp2 = HAND.gm2_s / HAND.load_f
    assert prediction.fu_hz == pytest.approx(wu / (2 * math.pi), rel=1e-12)
    assert prediction.pm_deg == pytest.approx(90 - math.degrees(math.atan(wu / wp2)), abs=1e-9)


def test_refined_fails_without_loop_gain():
    weak = dataclasses.replace(HAND, gm1_s=1e-9)
    with pytest.raises(equations.EquationError, match="does not fall through 1"):
        equations.refined(weak)


@pytest.mark.parametrize("field, value", [("cc_f", 0.0), ("r1_ohm", -1.0), ("gm2_s", math.nan)])
def test_stages_refuse_a_bad_parameter(field, value):
    with pytest.raises(equations.EquationError, match=field):
        dataclasses.replace(HAND, **{field: value})


# CR-RC WEIGHTS

def test_crrc_weights_against_numerical_integrals():
    tau = 1e-6
    frequency = np.geomspace(1e-2, 1e12, 400001)
    x = 2 * math.pi * frequency * tau
    weight = x ** 2 / (1 + x ** 2) ** 2
    for exponent in (0.0, 0.8, 1.0, 1.2, 2.0):
        numeric = np.trapezoid(frequency ** -exponent * weight, frequency)
        assert equations.crrc_weight(exponent, tau) == pytest.approx(numeric, rel=1e-3), exponent
    assert equations.crrc_weight(0.0, tau) == pytest.approx(1 / (8 * tau))
    assert equations.crrc_weight(1.0, tau) == pytest.approx(0.5)


def test_white_enc_matches_the_plan_formula():
    # ENC^2 = 0.924 Ct^2 en^2 / tau for a white series source
    ct, en2, tau = 2.5e-12, (5e-9) ** 2, 1e-6
    enc = equations.ChargeNoise(white=ct ** 2 * en2).enc_e(tau)
    assert enc == pytest.approx(math.sqrt(math.e ** 2 / 8 * ct ** 2 * en2 / tau) / equations.ELECTRON_C, rel=1e-9)


def test_crrc_weight_refuses_a_divergent_spectrum():
    with pytest.raises(equations.EquationError, match="diverges"):
        equations.crrc_weight(3.0, 1e-6)


def test_ladder_noise_of_one_segment_by_hand():
    # one R into C: Re Y = w^2 R C^2 at low frequency, a white charge PSD of 4kT R C^2
    noise = equations.ladder_noise([1e6], [5e-15], 27.0)
    assert noise.white == pytest.approx(4 * 1.380649e-23 * 300.15 * 1e6 * 25e-30)
    two = equations.ladder_noise([1e6, 1e6], [2e-15, 3e-15], 27.0)
    assert two.white == pytest.approx(4 * 1.380649e-23 * 300.15 * (1e6 * 25e-30 + 1e6 * 9e-30))


# VCCS DECK AGAINST ITS CLOSED FORM

def probe_return_ratio(point, frequency_hz):
    """The loop bench's Tian formula applied to a nodal solution of the same circuit."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    result = []
    for sk in s:
        y_feedback = sk * point["cf_f"] + 1 / (sk * DC_PATH_H)

        def solve(v_probe, i_probe):
            # unknowns: v(in), v(n1), v(amp_out), v(csa_out), i(vprobe)
            a = np.zeros((5, 5), dtype=complex)
            b = np.zeros(5, dtype=complex)
            a[0, 0] = sk * (point["cdet_f"] + point["cin_f"]) + y_feedback
            a[0, 3] = -y_feedback
            a[1, 1] = 1 / point["r1_ohm"] + sk * (point["c1_f"] + point["cc_f"])
            a[1, 2] = -sk * point["cc_f"]
            a[1, 0] = -point["gm1_s"]
            a[2, 2] = 1 / point["r2_ohm"] + sk * (point["c2_f"] + point["cc_f"])
            a[2, 1] = -sk * point["cc_f"] + point["gm2_s"]
            a[2, 4] = 1
            b[2] = i_probe
            a[3, 3] = y_feedback
            a[3, 0] = -y_feedback
            a[3, 4] = -1
            a[4, 2], a[4, 3] = 1, -1
            b[4] = v_probe
            return np.linalg.solve(a, b)

        first, second = solve(1, 0), solve(0, 1)
        v1, i1 = first[2], first[4]
        v2, i2 = second[2], second[4]
        result.append(-1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2)))
    return np.array(result)


def probe_gain(point):
    def gain(frequency_hz):
        values = probe_return_ratio(point, np.atleast_1d(frequency_hz))
        return values if np.ndim(frequency_hz) else values[0]
    return gain


@pytest.mark.ngspice
def test_vccs_deck_against_closed_form(tmp_path):
    stages, figures = calibration.run_vccs(ROOT, VCCS_POINT, 1.8, tmp_path / "vccs")
    gain = probe_gain(VCCS_POINT)
    fu = loopcalc.last_crossover_hz(gain)
    pm = loopcalc.margin_deg(gain)
    print(f"deck fu = {figures['loop_bandwidth_hz']:.6g} Hz, closed form {fu:.6g} Hz; "
          f"deck PM = {figures['pm_deg']:.4f}, closed form {pm:.4f}")
    assert abs(figures["loop_bandwidth_hz"] / fu - 1) <= PROBE_FU_RELATIVE
    assert abs(figures["pm_deg"] - pm) <= PROBE_PM_DEG
    refined = equations.refined(stages)
    print(f"refined fu = {refined.fu_hz:.6g} Hz, PM = {refined.pm_deg:.4f}")


def test_closed_form_catches_a_doubled_cc():
    doubled = dict(VCCS_POINT, cc_f=2 * VCCS_POINT["cc_f"])
    base = loopcalc.last_crossover_hz(probe_gain(VCCS_POINT))
    other = loopcalc.last_crossover_hz(probe_gain(doubled))
    assert abs(other / base - 1) > 10 * PROBE_FU_RELATIVE


# TOLERANCES

@pytest.mark.parametrize("predicted, within", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_fu_tolerance_edges(predicted, within):
    assert calibration.fu_within(predicted * 4e6, 4e6, TOLERANCE["fu_relative"]) is within


@pytest.mark.parametrize("predicted, within", [(84.99, True), (85.01, False), (75.01, True), (74.99, False)])
def test_pm_tolerance_edges(predicted, within):
    assert calibration.pm_within(predicted, 80.0, TOLERANCE["pm_deg"]) is within


@pytest.mark.parametrize("predicted, within", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_enc_tolerance_edges(predicted, within):
    assert calibration.enc_within(predicted * 150, 150, TOLERANCE["enc_relative"]) is within


def fake_result(name, model="vccs", fu_error=0.0, pm_error=0.0, enc_error=None, separation=0.0):
    simulated_fu, simulated_pm = 5e6, 70.0
    refined = equations.Prediction(fu_hz=simulated_fu * (1 + fu_error), pm_deg=simulated_pm + pm_error,
                                   second_pole_hz=1e8)
    first = equations.Prediction(fu_hz=simulated_fu, pm_deg=refined.pm_deg + separation, second_pole_hz=1e8)
    result = calibration.PointResult(name=name, model=model, cdet_f=2e-12, stages=HAND, first=first,
                                     refined=refined, simulated_fu_hz=simulated_fu, simulated_pm_deg=simulated_pm)
    if enc_error is not None:
        result.enc_simulated_e, result.enc_equation_e = 150.0, 150.0 * (1 + enc_error)
    result.misses = calibration.judge(result, TOLERANCE)
    return result


@pytest.mark.parametrize("fu_error, pm_error, enc_error, count", [
    (0.099, 4.9, 0.19, 0), (0.101, 0.0, None, 1), (0.0, -5.1, None, 1), (0.0, 0.0, -0.201, 1), (-0.2, 6.0, 0.3, 3)])
def test_judge_counts_each_miss(fu_error, pm_error, enc_error, count):
    result = fake_result("point", fu_error=fu_error, pm_error=pm_error, enc_error=enc_error)
    assert len(result.misses) == count, result.misses


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_in_both_orders(order):
    results = [fake_result("small", pm_error=-1.0), fake_result("large", pm_error=-3.0)]
    picked, error = calibration.worst([results[index] for index in order], lambda result: result.refined.pm_deg
                                      - result.simulated_pm_deg)
    assert picked.name == "large" and error == pytest.approx(-3.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_relative_fu_in_both_orders(order):
    results = [fake_result("over", fu_error=0.04), fake_result("under", fu_error=-0.06)]
    picked, _ = calibration.worst([results[index] for index in order], lambda result: calibration.relative_error(
        result.refined.fu_hz, result.simulated_fu_hz))
    assert picked.name == "under"


def test_worst_of_nothing_fails():
    with pytest.raises(calibration.CalibrationError, match="no results"):
        calibration.worst([], lambda result: 0.0)


# GATE

GATE_CONFIG = {"separating_deg": 8.0, "separating_points": 3}


def separated_set(misses=()):
    results = [fake_result(f"v{index}", "vccs", separation=9.0) for index in range(3)]
    results += [fake_result(f"t{index}", "transistor", separation=9.0) for index in range(3)]
    for name in misses:
        results.append(fake_result(name, "transistor", pm_error=6.0))
    return results


def test_gate_passes_a_clean_set():
    assert calibration.gate(separated_set(), GATE_CONFIG, {}) == []


def test_gate_fails_an_unlisted_miss_and_passes_a_listed_one():
    results = separated_set(misses=["bad"])
    problems = calibration.gate(results, GATE_CONFIG, {})
    assert any("calibration:miss:bad fails" in problem for problem in problems)
    assert calibration.gate(results, GATE_CONFIG, {"calibration:miss:bad": "listed miss"}) == []


def test_gate_fails_a_listed_point_that_is_met():
    problems = calibration.gate(separated_set(), GATE_CONFIG, {"calibration:miss:t0": "listed"})
    assert any("remove the row" in problem for problem in problems)


def test_gate_fails_a_set_that_cannot_tell_the_equations_apart():
    results = separated_set()
    results[0] = fake_result("v0", "vccs", separation=7.9)
    problems = calibration.gate(results, GATE_CONFIG, {})
    assert len(problems) == 1 and "only 2 vccs points" in problems[0]


# CONFIGURATION

def test_design_points_load():
    config = calibration.load_config(CONFIG)
    assert config["design_point"] == "design_2p"
    cdets = {point["cdet_f"] for point in config["transistor"] if point["enc"]}
    assert cdets == {2e-12, 5e-12}


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="calibration points not found"):
        calibration.load_config(tmp_path / "calibration.toml")


def test_garbled_points_file_fails(tmp_path):
    path = tmp_path / "calibration.toml"
    path.write_text(CONFIG.read_text().replace("[tolerance]", "[tolerance", 1))
    with pytest.raises(calibration.CalibrationError, match="cannot be read"):
        calibration.load_config(path)


@pytest.mark.parametrize("old, new, message", [
    ('fu_relative = 0.10', 'fu_relative = "ten"', "fu_relative = 'ten' is not a number"),
    ('name = "small_cc"', 'name = "design_5p"', "design_5p is listed twice"),
    ('cdet_f = 5e-12', 'cdet_f = -5e-12', "must be positive"),
    ('design_point = "design_2p"', 'design_point = "vccs_design_2p"', "not a transistor point"),
    ('enc = true', 'enc = true\nspeed = 1', "unknown keys speed"),
])
def test_bad_points_fail(tmp_path, old, new, message):
    path = tmp_path / "calibration.toml"
    text = CONFIG.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(calibration.CalibrationError, match=re.escape(message)):
        calibration.load_config(path)


def test_change_of_a_missing_size_fails():
    sizes = {"devices": {"m6": {"nf": 4}}}
    with pytest.raises(calibration.CalibrationError, match="no m66"):
        calibration.apply_change(sizes, {"devices.m66.nf": 2}, "point x")
    with pytest.raises(calibration.CalibrationError, match="must be a int"):
        calibration.apply_change(sizes, {"devices.m6.nf": 2.5}, "point x")
    assert calibration.apply_change(sizes, {"devices.m6.nf": 2}, "point x")["devices"]["m6"]["nf"] == 2
    assert sizes["devices"]["m6"]["nf"] == 4


def test_missing_table_fails(tmp_path):
    config = calibration.load_config(CONFIG)
    with pytest.raises(table.TableError, match="no table for nfet_01v8 at corner tt"):
        calibration.calibrate(config, ROOT, tmp_path, tmp_path / "work")


def test_unknown_kit_fails(tmp_path):
    config = calibration.load_config(CONFIG)
    config["kit"] = "nokit"
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        calibration.calibrate(config, ROOT, LUTS, tmp_path / "work")


@pytest.mark.ngspice
def test_point_without_operating_point_fails(tmp_path, monkeypatch):
    if not (LUTS / "nfet_01v8_tt.npz").is_file():
        pytest.fail("tables missing; run `make luts`")
    config = calibration.load_config(CONFIG)
    config["transistor"] = [point for point in config["transistor"] if point["name"] == "design_2p"]
    config["vccs"] = []
    original = calibration.read_bench

    def starved(root, relative):
        # no iteration, no stepping and no transient start: Newton from the start values alone must fail
        text = original(root, relative)
        return text.replace(".control\n", ".options itl1=3 gminsteps=0 srcsteps=0 noopiter\n.control\n"
                                          "optran 0 0 0 0 0 0\n", 1).replace(".nodeset", "* .nodeset")

    monkeypatch.setattr(calibration, "read_bench", starved)
    with pytest.raises(calibration.CalibrationError, match="design_2p cannot be simulated: ngspice found no "
                                                           "operating point"):
        calibration.calibrate(config, ROOT, LUTS, tmp_path / "work")


@pytest.mark.ngspice
def test_calibration_stopped_by_sigterm_writes_no_result(tmp_path):
    if not (LUTS / "nfet_01v8_tt.npz").is_file():
        pytest.fail("tables missing; run `make luts`")
    # the stand-in runs the first point's real loop run and then holds, so the signal lands inside the pool
    reports = tmp_path / "reports"
    run = held_command.stop_held_command(ROOT, tmp_path, [
        "calibrate", "--config", str(CONFIG), "--luts", str(LUTS), "--work", str(tmp_path / "work"),
        "--report", str(reports / "calibration.md"), "--csv", str(reports / "calibration.csv"), "--jobs", "1"],
        signal.SIGTERM)
    assert run.problems("calibrate", signal.SIGTERM) == []
    assert not reports.exists() or not list(reports.iterdir())


# NOISE READING

def noise_waves(devices, total_scale=1.0):
    frequency = np.geomspace(10, 1e9, 50)
    waves = {"frequency": frequency}
    total = np.zeros_like(frequency)
    for name, level in devices.items():
        waves[name] = np.full_like(frequency, level)
        total += level ** 2
    waves["onoise_spectrum"] = np.sqrt(total * total_scale)
    return waves


def test_device_contributions_sum_fingers_and_parts():
    waves = noise_waves({"onoise.m.xamp.xm1a_0_0.msky130_fd_pr__pfet_01v8": 3e-9,
                         "onoise.m.xamp.xm1a_0_1.msky130_fd_pr__pfet_01v8": 4e-9,
                         "onoise_r.xfb.xrrst_0.rnoise": 1e-9, "onoise_r.xfb.xrrst_0.x0.rend1": 1e-10})
    contributions = calibration.device_contributions(waves, 1e-3, 1.602176634e-16)
    span = math.sqrt(np.trapezoid(np.ones(50), waves["frequency"]))
    assert contributions["m1a"] == pytest.approx(5e-9 * span / 1e-3 * 1000, rel=1e-9)
    assert set(contributions) == {"m1a", "rrst", "rrst_heads"}


def test_device_contributions_key_the_bias_filter_resistor():
    waves = noise_waves({"onoise_r.xamp.xrbias_0.rnoise": 1e-9, "onoise_r.xamp.xrbias_12.rnoise": 1e-9,
                         "onoise_r.xamp.xrbias_12.x0.rend2": 1e-10, "onoise_r.xfb.xrrst_0.rnoise": 1e-9})
    contributions = calibration.device_contributions(waves, 1e-3, 1.602176634e-16)
    assert set(contributions) == {"rbias", "rbias_heads", "rrst"}
    assert contributions["rbias"] == pytest.approx(contributions["rrst"] * math.sqrt(2), rel=1e-9)


def filter_devices():
    gate = {"cgs": 1e-12, "cgd": 0.1e-12, "cgb": 0.2e-12}
    return {"m5": gate, "m7": dict(gate, cgs=0.1e-12)}


def test_bias_filter_adds_the_gates_to_cbias():
    sizes = {"resistors": {"rbias": {"r_ohm": 20e6}}}
    found = calibration.bias_filter(filter_devices(), {"cbias": {"capacitance": 4e-12}}, sizes, 27.0)
    assert found == {"r_ohm": 20e6, "c_f": pytest.approx(4e-12 + 1.3e-12 + 0.4e-12, rel=1e-12), "temp_c": 27.0}


@pytest.mark.parametrize("sizes, op", [({"resistors": {}}, {"cbias": {"capacitance": 4e-12}}),
                                       ({"resistors": {"rbias": {"r_ohm": 20e6}}}, {})])
def test_bias_filter_missing_part_fails(sizes, op):
    with pytest.raises(calibration.CalibrationError, match="no bias filter"):
        calibration.bias_filter(filter_devices(), op, sizes, 27.0)


def test_device_contributions_fail_when_a_source_is_missed():
    waves = noise_waves({"onoise.m.xamp.xm1a_0_0.msky130_fd_pr__pfet_01v8": 3e-9}, total_scale=1.05)
    with pytest.raises(calibration.CalibrationError, match="adds to"):
        calibration.device_contributions(waves, 1e-3, 1e-15)


def test_device_contributions_fail_without_axis():
    with pytest.raises(calibration.CalibrationError, match="no frequency axis"):
        calibration.device_contributions({"onoise_spectrum": np.ones(3)}, 1e-3, 1e-15)


def test_closed_reset_costs_the_feedback_zero_by_hand():
    # with Rrst across Cf the feedback factor gains a zero at 1/(Rrst Cf) and a pole at 1/(Rrst Ct)
    rrst = 1e6
    model = dataclasses.astuple(HAND)[:10]     # the high-level model, no mirror
    _, open_margin, _, _ = equations.refined_arrays(*model)
    wc, closed_margin, _, _ = equations.refined_arrays(*model, rrst=rrst)
    total = HAND.cf_f + HAND.cdet_f + HAND.cin_f
    lead = math.degrees(math.atan(wc * rrst * HAND.cf_f) - math.atan(wc * rrst * total))
    assert lead < -10
    assert closed_margin == pytest.approx(open_margin + lead, abs=2.0)


def test_mirror_doublet_by_hand():
    # a pole at the mirror and a zero at twice it cost atan(w/wm) - atan(w/2wm) at the crossover
    mirror_hz = 20e6
    with_mirror = dataclasses.replace(HAND, mirror_pole_hz=mirror_hz)
    plain, doublet = equations.refined(HAND), equations.refined(with_mirror)
    w = doublet.fu_hz
    cost = math.degrees(math.atan(w / mirror_hz) - math.atan(w / (2 * mirror_hz)))
    assert cost > 1
    assert plain.pm_deg - doublet.pm_deg == pytest.approx(cost, abs=0.3)


def test_refined_arrays_match_the_scalar_form():
    scaled = [dataclasses.replace(HAND, cc_f=HAND.cc_f * factor) for factor in (0.3, 1.0, 3.0)]
    columns = [np.array([getattr(stages, name) for stages in scaled]) for name in
               ("gm1_s", "r1_ohm", "c1_f", "gm2_s", "r2_ohm", "c2_f", "cc_f", "cf_f", "cdet_f", "cin_f")]
    wc, margin, _, _ = equations.refined_arrays(*columns)
    for index, stages in enumerate(scaled):
        prediction = equations.refined(stages)
        assert wc[index] / (2 * math.pi) == pytest.approx(prediction.fu_hz, rel=1e-9)
        assert margin[index] == pytest.approx(prediction.pm_deg, abs=1e-9)
