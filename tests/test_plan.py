import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from bocage_gmid import calibration, equations, kit, passives, plan, reference, table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "design" / "plan.toml"
LUTS = ROOT / "build" / "luts"
SIZES = ROOT / "design" / "sizes.json"
PREDICTION_ENC_RELATIVE = 0.25
PREDICTION_PM_DEG = 5.0
TAU_S = 1e-6
HAND_RELATIVE = 1e-9
VREF_SH_C2 = 1.39e-36          # about 20 e-, a stand-in for the reference's term


@pytest.fixture(scope="module")
def config():
    return plan.load_config(CONFIG)


@pytest.fixture(scope="module")
def tables(config):
    if not (LUTS / "pfet_01v8_ss_cold.npz").is_file():
        pytest.fail("tables missing; run `make luts`")
    return plan.load_tables(config, LUTS)


# CHOICE

def row(enc, current=170.0, reason=""):
    return {"enc_corner_e": enc, "csa_ua": current, "reason": reason}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_enc_in_both_orders(config, order):
    rows = [row(150.0), row(140.0)]
    rows = [rows[index] for index in order]
    assert rows[plan.choose(config, rows)]["enc_corner_e"] == 140.0


def test_point_just_over_budget_is_rejected(config):
    budget = config["budget"]["csa_ua"]
    rows = [row(120.0, budget * 1.001), row(150.0, budget)]
    assert plan.choose(config, rows) == 1


def test_dropped_point_is_not_chosen(config):
    rows = [row(100.0, reason="window empty at ss_cold"), row(150.0)]
    assert plan.choose(config, rows) == 1


def test_nothing_usable_fails_with_the_reasons(config):
    with pytest.raises(plan.PlanError, match="window empty at ss_cold"):
        plan.choose(config, [row(100.0, reason="window empty at ss_cold")])


# PHASE-MARGIN FILTER

@pytest.mark.parametrize("open_offset, closed_offset, met", [
    (0.01, 0.01, True), (-0.01, 0.01, False), (0.01, -0.01, False)])
def test_pm_filter_edges(config, open_offset, closed_offset, met):
    loop = config["loop"]
    margin = loop["pm_margin_deg"]
    result = {"pm_open_deg": np.array(loop["pm_open_deg"] + margin + open_offset),
              "pm_closed_deg": np.array(loop["pm_closed_deg"] + margin + closed_offset)}
    assert bool(plan.pm_met(config, result)) is met


@pytest.mark.parametrize("open_deg, closed_deg, met", [
    (60.01, 45.01, True), (59.99, 45.01, False), (60.01, 44.99, False)])
def test_pm_filter_at_the_limits_without_design_margin(config, open_deg, closed_deg, met):
    bare = copy.deepcopy(config)
    bare["loop"]["pm_margin_deg"] = 0.0
    result = {"pm_open_deg": np.array(open_deg), "pm_closed_deg": np.array(closed_deg)}
    assert bool(plan.pm_met(bare, result)) is met


# WINDOW

def window_case(config, top=0.40, floor=0.10, upper=0.90, corner="tt", temp=27.0):
    bounds = {name: (np.array(0.5), np.array(0.05), np.array(1.0), 27.0) for name in config["check_corners"]}
    bounds[corner] = (np.array(top), np.array(floor), np.array(upper), temp)
    return plan.reference_window(config, bounds)


def spread(config, corner, temp):
    return reference.spread(config, corner, temp)


@pytest.mark.parametrize("bound", ["top", "floor", "upper"])
def test_window_10_mv_past_each_bound_is_dropped(config, bound):
    low, high = spread(config, "tt", 27.0)
    # a window exactly as wide as the spread of a 0.25 V reference, then 10 mV narrower on one side
    edges = {"top": 0.25 * high, "floor": 0.25 * low, "upper": 0.25 * high}
    _, reasons = window_case(config, top=edges["top"], floor=edges["floor"], upper=edges["upper"])
    assert reasons[()] == ""
    shifted = dict(edges)
    shifted[bound] += 0.01 if bound == "floor" else -0.01
    _, reasons = window_case(config, **shifted)
    assert reasons[()] == "window empty at tt"


def test_reference_spread_past_the_window_at_slow_cold_resistors_high(config):
    low, high = spread(config, "ss_cold", -40.0)
    assert high > 1.3      # resistors high and the card's factor at -40 C
    nominal = 0.20
    _, reasons = window_case(config, top=nominal * high - 0.01, floor=nominal * low, corner="ss_cold", temp=-40.0)
    assert reasons[()] == "window empty at ss_cold"
    _, reasons = window_case(config, top=nominal * high + 0.01, floor=nominal * low, corner="ss_cold", temp=-40.0)
    assert reasons[()] == ""


def test_temperature_factor_of_the_card(config):
    assert passives.temperature_factor(config, -40.0) == pytest.approx(1.17, abs=0.01)
    assert passives.temperature_factor(config, 100.0) == pytest.approx(0.83, abs=0.01)


def test_switch_passes_hot_and_fails_cold(config, tables):
    # an overdrive limit between the two corners' overdrives
    levels = np.array(0.2)
    overdrive = {}
    for corner in ("ss", "ss_cold"):
        nfet = tables["nfet_01v8", corner]
        _, high = reference.spread(config, corner, nfet.temp_c)
        level = 0.2 * high
        vgs = config["vdd_low_v"] - level
        overdrive[corner] = vgs - float(nfet.lookup("vth_v", config["reset"]["switch_l_um"], vgs, plan.SWITCH_VDS_V,
                                                     level))
    assert overdrive["ss"] > overdrive["ss_cold"]
    varied = copy.deepcopy(config)
    varied["check_corners"] = ["ss", "ss_cold"]
    varied["reset"]["overdrive_min_v"] = (overdrive["ss"] + overdrive["ss_cold"]) / 2
    reasons = plan.switch_reasons(varied, tables, levels, np.array("", dtype=object))
    assert str(reasons) == f"reset switch overdrive below {varied['reset']['overdrive_min_v']:g} V at ss_cold"
    varied["check_corners"] = ["ss"]
    assert str(plan.switch_reasons(varied, tables, levels, np.array("", dtype=object))) == ""


# INPUTS

def test_missing_crossing_table_fails_naming_it(config, tmp_path):
    for path in LUTS.glob("*.npz"):
        if "ss_cold" not in path.name:
            (tmp_path / path.name).symlink_to(path)
    with pytest.raises(table.TableError, match="corner ss_cold"):
        plan.load_tables(config, tmp_path)


def test_garbled_plan_input_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(CONFIG.read_text().replace("[budget]", "[budget", 1))
    with pytest.raises(plan.PlanError, match="cannot be read"):
        plan.load_config(path)


def test_missing_plan_input_fails(tmp_path):
    with pytest.raises(plan.PlanError, match="plan input not found"):
        plan.load_config(tmp_path / "plan.toml")


def test_unknown_kit_fails(config):
    varied = dict(config, kit="nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        plan.load_tables(varied, LUTS)


# FORWARD EVALUATION

def test_forward_evaluation_repeats_from_its_seed(config, tables, tmp_path):
    small = copy.deepcopy(config)
    small["forward"]["points"] = 2000
    small["noise"].update(shaper_rs_ohm=250e3, shaper_rf_ohm=680e3, shaper_ota_c2=0.0, vref_sh_c2=VREF_SH_C2)
    small = plan.bias_filter_config(small, small["bias_filter"]["resistor_min_ohm"])
    first, second = plan.forward(small, tables), plan.forward(small, tables)
    plan.write_columns(tmp_path / "a.csv", first)
    plan.write_columns(tmp_path / "b.csv", second)
    assert (tmp_path / "a.csv").read_text() == (tmp_path / "b.csv").read_text()
    assert np.count_nonzero(first["pm_met"]) > 0


# PREDICTION AGAINST THE RESIZED CSA

@pytest.mark.ngspice
def test_plan_prediction_against_the_resized_csa(tmp_path):
    sizes = json.loads(SIZES.read_text())
    estimates = sizes["estimates"]
    calibration_config = calibration.load_config(ROOT / "design" / "calibration.toml")
    tables = calibration.load_tables(calibration_config, LUTS)
    point = {"name": "planned", "cdet_f": 2e-12, "enc": True, "change": {}}
    result = calibration.run_transistor(calibration_config, ROOT, point, sizes, tables, tmp_path)
    print(f"ENC planned {estimates['enc_csa_2pf_e']:.1f} e-, simulated {result.enc_simulated_e:.1f} e-; "
          f"PM planned {estimates['pm_deg']:.1f} deg, simulated {result.simulated_pm_deg:.1f} deg")
    assert abs(estimates["enc_csa_2pf_e"] / result.enc_simulated_e - 1) <= PREDICTION_ENC_RELATIVE
    assert abs(estimates["pm_deg"] - result.simulated_pm_deg) <= PREDICTION_PM_DEG


def test_calibration_bench_holds_vref_csa_at_the_plans_nominal():
    # the calibration's noise deck of the bare CSA still holds vref_csa from a source; the channel's benches run
    # on csa_reference (tests/test_benches.py)
    import re
    text = (ROOT / "benches" / "enc.sp").read_text()
    match = re.search(r"^\.param\b.*\bvref_csa=([0-9.]+)", text, re.MULTILINE)
    if not match:
        pytest.fail("benches/enc.sp sets no vref_csa")
    nominal = json.loads(SIZES.read_text())["estimates"]["vref_csa_v"]
    assert abs(float(match.group(1)) - nominal) <= 0.01


def test_drawn_reference_sits_at_the_plans_nominal():
    estimates = json.loads(SIZES.read_text())["estimates"]
    assert abs(estimates["reference_level_v"] - estimates["vref_csa_v"]) <= 0.001
    assert estimates["vref_sh_low_v"] < estimates["shaper_reference_low_v"]
    assert estimates["shaper_reference_high_v"] < estimates["vref_sh_high_v"]


# BIAS FILTER

def test_filtered_white_weight_against_hand_calculation():
    # white noise through 1/(1 + s RC) and the CR-RC: 1/(8 tau) of the unfiltered weight over (1 + RC/tau)^2
    for pole in (0.3e-6, 40e-6):
        hand = 1 / (8 * TAU_S) / (1 + pole / TAU_S) ** 2
        assert equations.crrc_weight(0.0, TAU_S, pole) == pytest.approx(hand, rel=HAND_RELATIVE)


def test_filtered_flicker_weight_against_hand_calculation():
    # 1/f: the integral of x / ((1 + x^2)^2 (1 + b x^2)) is (b ln b / (b - 1)^2 - 1 / (b - 1)) / 2, b = (RC/tau)^2
    pole = 40e-6
    b = (pole / TAU_S) ** 2
    hand = (b * math.log(b) / (b - 1) ** 2 - 1 / (b - 1)) / 2
    assert equations.crrc_weight(1.0, TAU_S, pole) == pytest.approx(hand, rel=1e-9)
    near = equations.crrc_weight(np.array([0.999, 1.001]), TAU_S, pole)
    assert near == pytest.approx([hand, hand], rel=0.01)


def test_bias_filter_terms_against_hand_calculation():
    kt = equations.thermal_energy_j(27.0)
    side = {"gm": 1.2e-3, "cgs": 0.3e-12, "cgb": 0.05e-12, "thermal": 1e-23, "flicker": 1e-16, "exponent": 1.0}
    devices = {"m1a": side, "m1b": side, "m3a": side, "m3b": side,
               "m5": dict(side, gm=2e-3), "m10": dict(side, gm=0.12e-3, flicker=0.0),
               "m9": dict(side, gm=0.12e-3, flicker=0.0), "m8": dict(side, gm=24e-6, flicker=0.0)}
    bias_filter = {"r_ohm": 20e6, "c_f": 5e-12, "temp_c": 27.0}
    terms = equations.csa_device_noise(devices, 2.5e-12, 2.4e-3, bias_filter)
    pole = (20e6 + 1 / 0.12e-3) * 5e-12
    factor = 1 / (1 + pole / TAU_S) ** 2
    tail = 0.35e-12 / 2.4e-3
    volts_to_charge = tail * 2e-3
    hand_rbias = 4 * kt * 20e6 * volts_to_charge ** 2 / (8 * TAU_S) * factor
    assert terms["rbias"].squared(TAU_S) == pytest.approx(hand_rbias, rel=HAND_RELATIVE)
    hand_m10 = 1e-23 * (volts_to_charge / 0.12e-3) ** 2 / (8 * TAU_S) * factor
    assert terms["m10"].squared(TAU_S) == pytest.approx(hand_m10, rel=HAND_RELATIVE)
    unfiltered = equations.csa_device_noise(devices, 2.5e-12, 2.4e-3)
    assert "rbias" not in unfiltered
    assert unfiltered["m10"].squared(TAU_S) == pytest.approx(hand_m10 / factor, rel=HAND_RELATIVE)
    assert terms["m5"].squared(TAU_S) == unfiltered["m5"].squared(TAU_S)


def without_section(text, name):
    lines, skipping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            skipping = line.split("]")[0] == f"[{name}"
        if not skipping:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_missing_bias_filter_section_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(without_section(CONFIG.read_text(), "bias_filter"))
    with pytest.raises(plan.PlanError, match=r"no \[bias_filter\] section"):
        plan.load_config(path)


def test_garbled_bias_filter_value_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(re.sub(r"(?m)^term_max_e = .*$", 'term_max_e = "five"', CONFIG.read_text()))
    with pytest.raises(plan.PlanError, match=r"\[bias_filter\] term_max_e = 'five' is not a positive number"):
        plan.load_config(path)
    path.write_text(re.sub(r"(?m)^term_max_e = .*$", "", CONFIG.read_text()))
    with pytest.raises(plan.PlanError, match=r"\[bias_filter\] has no term_max_e"):
        plan.load_config(path)


def test_cbias_just_over_its_area_fails(config):
    count, side, _ = plan.bias_filter_parts(config, 10e6)[0]
    area = count * side ** 2
    varied = copy.deepcopy(config)
    varied["bias_filter"]["area_max_um2"] = area * 1.001
    plan.bias_filter_parts(varied, 10e6)
    varied["bias_filter"]["area_max_um2"] = area * 0.999
    with pytest.raises(plan.PlanError, match="above \\[bias_filter\\] area_max_um2"):
        plan.bias_filter_parts(varied, 10e6)


def fake_terms(rbias_e):
    return {"enc_bias_m8_e": 1.0, "enc_bias_m9_e": 1.0, "enc_bias_m10_e": 1.0, "enc_rbias_e": rbias_e}


def test_rbias_grows_until_its_term_fits(config):
    config = copy.deepcopy(config)
    limit = config["bias_filter"]["term_max_e"]
    start = config["bias_filter"]["resistor_min_ohm"]
    config["bias_filter"]["resistor_max_ohm"] = 8 * start

    # a term that falls as 1/sqrt(R), twice the limit at the start
    def evaluate(varied):
        ohm = varied["noise"]["bias_filter_ohm"]
        return (fake_terms(2 * limit * math.sqrt(start / ohm)), fake_terms(0.0))

    wanted = plan.size_bias_filter(config, evaluate)
    assert wanted >= 4 * start * 0.99
    assert plan.bias_filter_excess(config, evaluate(plan.bias_filter_config(config, wanted))) <= 1


def test_rbias_past_its_largest_fails(config):
    limit = config["bias_filter"]["term_max_e"]
    with pytest.raises(plan.PlanError, match="stay above \\[bias_filter\\] term_max_e"):
        plan.size_bias_filter(config, lambda varied: (fake_terms(limit * 100), fake_terms(0.0)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bias_filter_excess_takes_the_largest_in_both_orders(config, order):
    limit = config["bias_filter"]["term_max_e"]
    results = [fake_terms(limit * 0.5), fake_terms(limit * 1.2)]
    results = [results[index] for index in order]
    assert plan.bias_filter_excess(config, results) == pytest.approx(1.2)


# ENC TERMS AND CORNERS

def test_missing_vref_sh_term_fails(config):
    varied = copy.deepcopy(config)
    varied["noise"].pop("vref_sh_c2", None)
    with pytest.raises(plan.PlanError, match="\\[noise\\] has no vref_sh_c2"):
        plan.vref_sh_c2(varied, "ss")
    varied["noise"]["vref_sh_c2"] = VREF_SH_C2
    assert plan.vref_sh_c2(varied, "ss") == VREF_SH_C2


def test_passives_at_ss_and_ff(config):
    resistor, capacitor = plan.passive_factors(config, "ss", 100.0)
    assert resistor == pytest.approx(1.15 * passives.temperature_factor(config, 100.0))
    assert capacitor == config["shaper"]["trim"]["cap_high_factor"]
    resistor, capacitor = plan.passive_factors(config, "ff", -40.0)
    assert resistor == pytest.approx(0.85 * passives.temperature_factor(config, -40.0))
    assert capacitor == config["loop"]["cf_low_factor"]


def corner_terms(pair, load):
    return {"enc_e": math.hypot(pair, load), "enc_csa_e": 0.0, "enc_pair_e": pair, "enc_load_e": load}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stopping_term_is_the_largest_in_both_orders(config, order):
    values = [130.0, 90.0]
    pair, load = (values[index] for index in order)
    name, value, without = plan.stopping_term(config, corner_terms(pair, load))
    assert value == 130.0
    assert name == ("pair" if order == (0, 1) else "load")
    assert without == pytest.approx(90.0)


def test_stopping_term_only_past_the_target(config):
    target = config["budget"]["enc_target_ss_e"]
    assert plan.stopping_term(config, corner_terms(target * 0.6, target * 0.799)) is None
    assert plan.stopping_term(config, corner_terms(target * 0.6, target * 0.801)) is not None
