import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from bocage_gmid import calibration, kit, plan, table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "design" / "plan.toml"
LUTS = ROOT / "build" / "luts"
SIZES = ROOT / "design" / "sizes.json"
PREDICTION_ENC_RELATIVE = 0.25
PREDICTION_PM_DEG = 5.0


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
    return {"enc_e": enc, "csa_ua": current, "reason": reason}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_enc_in_both_orders(config, order):
    rows = [row(150.0), row(140.0)]
    rows = [rows[index] for index in order]
    assert rows[plan.choose(config, rows)]["enc_e"] == 140.0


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
    return plan.reference_spread(config, corner, temp)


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
    assert plan.temperature_factor(config, -40.0) == pytest.approx(1.17, abs=0.01)
    assert plan.temperature_factor(config, 100.0) == pytest.approx(0.83, abs=0.01)


def test_switch_passes_hot_and_fails_cold(config, tables):
    # an overdrive limit between the two corners' overdrives
    levels = np.array(0.2)
    overdrive = {}
    for corner in ("ss", "ss_cold"):
        nfet = tables["nfet_01v8", corner]
        _, high = plan.reference_spread(config, corner, nfet.temp_c)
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
    small["noise"].update(shaper_rs_ohm=250e3, shaper_rf_ohm=680e3, shaper_ota_c2=0.0)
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


@pytest.mark.parametrize("bench", ["loop.sp", "enc.sp"])
def test_benches_hold_vref_csa_at_the_plans_nominal(bench):
    import re
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.param\b.*\bvref_csa=([0-9.]+)", text, re.MULTILINE)
    if not match:
        pytest.fail(f"benches/{bench} sets no vref_csa")
    nominal = json.loads(SIZES.read_text())["estimates"]["vref_csa_v"]
    assert abs(float(match.group(1)) - nominal) <= 0.01
