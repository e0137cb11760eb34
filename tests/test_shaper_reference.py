import copy
from pathlib import Path

import pytest

from bocage_gmid import equations, plan, shaper_reference

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "design" / "plan.toml"
LUTS = ROOT / "build" / "luts"
WINDOW = {"low_v": 0.901, "high_v": 1.027, "nominal_v": 0.962}
MARGIN_V = 0.003


@pytest.fixture(scope="module")
def config():
    loaded = plan.load_config(CONFIG)
    shaper_reference.check_config(loaded, CONFIG)
    loaded["noise"] = dict(loaded["noise"], shaper_rs_ohm=250e3, shaper_rf_ohm=750e3, shaper_ota_c2=0.0)
    return loaded


@pytest.fixture(scope="module")
def tables(config):
    return plan.load_tables(config, LUTS)


@pytest.fixture(scope="module")
def levels(config, tables):
    ratio, divider = shaper_reference.design_ratio(config, tables, WINDOW)
    return shaper_reference.spread(config, tables, ratio, divider)


# CONFIGURATION

def test_missing_section_fails(tmp_path):
    loaded = plan.load_config(CONFIG)
    del loaded["shaper_reference"]
    with pytest.raises(plan.PlanError, match=r"no \[shaper_reference\] section"):
        shaper_reference.check_config(loaded, tmp_path / "plan.toml")


@pytest.mark.parametrize("key, value, message", [
    ("divider_ua", "0.1x", "not a number"),
    ("filter_f", -1e-12, "not a number of zero or more"),
    ("mirror_ratio", 1.5, "not a whole number"),
    ("level_l_um", True, "not a number"),
    ("sigma", 0.0, "not a positive number"),
])
def test_garbled_value_fails_naming_it(key, value, message):
    loaded = copy.deepcopy(plan.load_config(CONFIG))
    loaded["shaper_reference"][key] = value
    with pytest.raises(plan.PlanError, match=rf"\[shaper_reference\] {key} = .*{message}"):
        shaper_reference.check_config(loaded, CONFIG)


def test_missing_key_fails_naming_it():
    loaded = copy.deepcopy(plan.load_config(CONFIG))
    del loaded["shaper_reference"]["filter_ohm"]
    with pytest.raises(plan.PlanError, match=r"\[shaper_reference\] has no filter_ohm"):
        shaper_reference.check_config(loaded, CONFIG)


# SPREAD AGAINST THE WINDOW

def test_plan_fits_the_window(config, tables):
    parts = shaper_reference.plan(config, tables, WINDOW)
    estimates = parts["estimates"]
    assert estimates["shaper_reference_low_v"] >= WINDOW["low_v"] + MARGIN_V
    assert estimates["shaper_reference_high_v"] <= WINDOW["high_v"] - MARGIN_V
    for group in ("devices", "resistors", "capacitors"):
        assert all(entry["cell"] == "shaper_reference" for entry in parts[group].values())
    assert 0 < estimates["enc_shaper_reference_e"] <= config["shaper_reference"]["enc_max_e"]


def test_filter_over_its_noise_share_fails(config, tables):
    # the same filter with its share set just under the term it leaves
    term = shaper_reference.plan(config, tables, WINDOW)["estimates"]["enc_shaper_reference_e"]
    varied = copy.deepcopy(config)
    varied["shaper_reference"]["enc_max_e"] = term * 0.99
    with pytest.raises(plan.PlanError, match="over its share"):
        shaper_reference.plan(varied, tables, WINDOW)


def test_narrow_window_fails(config, tables):
    narrow = dict(WINDOW, low_v=0.93, high_v=0.99)
    with pytest.raises(plan.PlanError, match=r"shaper_reference: the (lowest|highest) vref_sh"):
        shaper_reference.plan(config, tables, narrow)


def test_cold_slow_high_resistors_past_the_top_fails(config, levels):
    assert config["reference"]["resistor_corner"]["ss_cold"] == 1
    lowest = min(level["low_v"] for level in levels.values())
    window = {"low_v": lowest - MARGIN_V - 0.005, "high_v": levels["ss_cold"]["high_v"] + MARGIN_V - 0.010}
    with pytest.raises(plan.PlanError, match=r"highest vref_sh .* at ss_cold lies above the window's top"):
        shaper_reference.check_spread(levels, window, MARGIN_V)


def test_hot_fast_low_resistors_past_the_bottom_fails(config, levels):
    assert config["reference"]["resistor_corner"]["ff_hot"] == -1
    highest = max(level["high_v"] for level in levels.values())
    window = {"low_v": levels["ff_hot"]["low_v"] - MARGIN_V + 0.010, "high_v": highest + MARGIN_V + 0.005}
    with pytest.raises(plan.PlanError, match=r"lowest vref_sh .* at ff_hot lies below the window's bottom"):
        shaper_reference.check_spread(levels, window, MARGIN_V)


def test_just_inside_passes(levels):
    lowest = min(level["low_v"] for level in levels.values())
    highest = max(level["high_v"] for level in levels.values())
    window = {"low_v": lowest - MARGIN_V - 0.001, "high_v": highest + MARGIN_V + 0.001}
    shaper_reference.check_spread(levels, window, MARGIN_V)


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_worst_corner_is_named_in_either_order(order):
    window = {"low_v": 0.9, "high_v": 1.0}
    found = {"ss_cold": {"low_v": 0.95, "high_v": 1.004}, "ff_hot": {"low_v": 0.890, "high_v": 0.95}}
    levels = {corner: found[corner] for corner in order}
    with pytest.raises(plan.PlanError, match=r"lowest vref_sh 0.8900 V at ff_hot.*1 more bounds"):
        shaper_reference.check_spread(levels, window, 0.0)
    found = {"ss_cold": {"low_v": 0.95, "high_v": 1.012}, "ff_hot": {"low_v": 0.897, "high_v": 0.95}}
    levels = {corner: found[corner] for corner in order}
    with pytest.raises(plan.PlanError, match=r"highest vref_sh 1.0120 V at ss_cold"):
        shaper_reference.check_spread(levels, window, 0.0)


def test_window_without_a_level_fails(config, tables):
    with pytest.raises(plan.PlanError, match=r"window's high_v"):
        shaper_reference.plan(config, tables, {"low_v": 0.9, "nominal_v": 0.96})


# ENC TERM

def test_enc_falls_with_the_filter_capacitor(config, tables):
    parts = shaper_reference.plan(config, tables, WINDOW)
    larger = dict(parts, filter_f=2 * parts["filter_f"])
    assert shaper_reference.enc_c2(config, larger) < parts["enc_c2"]


def test_enc_of_the_filter_alone_is_at_least_kt_over_c(config, tables):
    parts = shaper_reference.plan(config, tables, WINDOW)
    quiet = dict(parts, filter_ohm=1e3, noise=dict(parts["noise"], white_v2_hz=0.0, flicker=[]))
    kt = equations.thermal_energy_j(config["temp_c"])
    # a 1 kohm filter puts its corner above the band, where the noise gain is 1 or more
    expected = kt / parts["filter_f"] / (1.602176634e-19 * config["shaper"]["gain_mv_fc"] * 1e-3 / 1e-15) ** 2
    found = equations.charge_to_electrons(shaper_reference.enc_c2(config, quiet)) ** 2
    assert found > expected
