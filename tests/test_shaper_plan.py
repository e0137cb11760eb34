import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from bocage_gmid import (netlist, passives, plan, shaper_amplifier, shaper_network, shaper_search, shaper_switches,
                         shaper_window)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "design" / "plan.toml"
LUTS = ROOT / "build" / "luts"
SIZES = ROOT / "design" / "sizes.json"
TEMPLATES = ROOT / "templates"
STEP_V = 0.01                 # past each bound


@pytest.fixture(scope="module")
def config():
    return plan.load_config(CONFIG)


@pytest.fixture(scope="module")
def tables(config):
    if not (LUTS / "nfet_01v8_ss_cold.npz").is_file():
        pytest.fail("tables missing; run `make luts`")
    return plan.load_tables(config, LUTS)


@pytest.fixture(scope="module")
def sweeps(config):
    return shaper_switches.load_sweeps(config, LUTS)


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def design(sizes):
    devices, capacitors, resistors = sizes["devices"], sizes["capacitors"], sizes["resistors"]
    value = lambda number: np.array(float(number))
    return shaper_amplifier.Design(value(devices["ms1a"]["l_um"]), value(devices["ms1a"]["nf"]),
                                   value(devices["ms3a"]["l_um"]), value(devices["ms3a"]["nf"]),
                                   value(devices["ms6"]["nf"]), value(devices["ms5"]["nf"]), value(devices["ms7"]["nf"]),
                                   value(capacitors["ccs"]["c_f"]), value(resistors["rz"]["r_ohm"]))


@pytest.fixture(scope="module")
def windows(config, tables, design):
    return [shaper_window.corner_window(config, tables, corner, design) for corner in config["check_corners"]]


# VREF_SH WINDOW

@pytest.mark.parametrize("bound", ["low", "high"])
def test_level_10_mv_past_each_bound_fails_at_the_corner_that_sets_it(config, tables, design, windows, bound):
    window = shaper_window.combine(windows)
    corner = window[f"{bound}_corner"]
    edge = window[f"{bound}_v"]
    outward = -STEP_V if bound == "low" else STEP_V
    causes = shaper_window.level_causes(config, tables, corner, design, np.array([edge + outward, edge - outward]))
    assert causes[0] == window[f"{bound}_cause"]
    assert causes[1] == ""
    reason = shaper_window.level_reasons(windows, edge + outward)
    assert f"at {corner} " in reason
    assert shaper_window.level_reasons(windows, edge - outward) == ""


def test_nominal_vref_sh_lies_inside_every_window(windows, sizes):
    nominal = sizes["estimates"]["vref_sh_v"]
    assert shaper_window.level_reasons(windows, nominal) == ""
    window = shaper_window.combine(windows)
    assert window["low_v"] < nominal < window["high_v"]
    assert nominal == pytest.approx(window["nominal_v"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_level_reason_names_the_corner_missed_by_the_most_in_both_orders(order):
    windows = [synthetic("ss", 0.88, 1.10), synthetic("ff_hot", 0.90, 1.05)]
    windows = [windows[index] for index in order]
    assert shaper_window.level_reasons(windows, 0.87).startswith("vref_sh 0.870 V below the bottom 0.900 V at ff_hot")
    assert shaper_window.level_reasons(windows, 1.12).startswith("vref_sh 1.120 V above the top 1.050 V at ff_hot")
    assert shaper_window.level_reasons(windows, 1.07) == ("vref_sh 1.070 V above the top 1.050 V at ff_hot "
                                                          "(top of ff_hot)")


def synthetic(corner, low, high):
    return shaper_window.Window(corner, low, high, f"bottom of {corner}", f"top of {corner}")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_combined_window_takes_the_binding_corner_in_both_orders(order):
    windows = [synthetic("ss_cold", 0.90, 1.00), synthetic("ff_hot", 0.85, 1.05)]
    windows = [windows[index] for index in order]
    window = shaper_window.combine(windows)
    assert (window["low_corner"], window["low_v"]) == ("ss_cold", 0.90)
    assert (window["high_corner"], window["high_v"]) == ("ss_cold", 1.00)
    windows = [synthetic("ss_cold", 0.80, 1.00), synthetic("ff_hot", 0.85, 1.05)]
    windows = [windows[index] for index in order]
    window = shaper_window.combine(windows)
    assert (window["low_corner"], window["high_corner"]) == ("ff_hot", "ss_cold")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_empty_combined_window_fails_naming_both_corners(order):
    windows = [synthetic("ss_cold", 0.80, 0.95), synthetic("ff_hot", 0.96, 1.10)]
    windows = [windows[index] for index in order]
    with pytest.raises(plan.PlanError, match="bottom 0.960 V at ff_hot .* top 0.950 V at ss_cold"):
        shaper_window.combine(windows)


def test_window_empty_at_a_corner_fails_naming_it(config, tables, design):
    varied = copy.deepcopy(config)
    varied["shaper"]["gain_top_mv_fc"] = 40.0          # a 2 V pulse fits nowhere
    with pytest.raises(plan.PlanError, match="vref_sh window empty at ss_cold"):
        shaper_window.corner_window(varied, tables, "ss_cold", design)


# SWITCH RULE

@pytest.fixture(scope="module")
def switch_plan(config, tables, sweeps, sizes):
    estimates = sizes["estimates"]
    window = {"low_v": estimates["vref_sh_low_v"], "high_v": estimates["vref_sh_high_v"]}
    temps = {corner: tables["nfet_01v8", corner].temp_c for corner in config["check_corners"]}
    ranges = shaper_switches.switch_ranges(config, temps, window, estimates["vref_csa_v"])
    return ranges, shaper_switches.size_switches(config, sweeps, ranges)


def scaled(sized, factor):
    return {kind: (width * factor, length) for kind, (width, length) in sized.items()}


@pytest.mark.parametrize("name", [entry[0] for entry in shaper_switches.SWITCHES])
@pytest.mark.parametrize("past", [1.001, 0.999])
def test_switch_just_past_its_limit_fails_naming_the_corner(config, sweeps, switch_plan, name, past):
    ranges, sized = switch_plan
    limit_key = next(entry[3] for entry in shaper_switches.SWITCHES if entry[0] == name)
    limit = config["shaper"]["switch"][limit_key]
    table = shaper_switches.switch_table(config, sweeps, sized, ranges)
    worst_ohm, worst_corner = max((ohm, corner) for corner, (ohm, _) in table[name].items())
    # a transmission gate or a lone pfet scaled in width scales its on-resistance by the inverse
    varied = dict(sized, **{name: scaled(sized[name], worst_ohm / (limit * past))})
    reasons = shaper_switches.switch_reasons(config, shaper_switches.switch_table(config, sweeps, varied, ranges))
    if past > 1:
        assert len(reasons) == 1
        assert reasons[0].startswith(f"{name} switch")
        assert f"at {worst_corner} (" in reasons[0]
    else:
        assert reasons == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_switch_reasons_list_the_worse_corner_first_in_both_orders(config, order):
    limit = config["shaper"]["switch"]["cd2_segment_ohm"]
    rows = [("ss", (limit * 1.1, 0.95)), ("ss_cold", (limit * 1.3, 0.90))]
    rows = [rows[index] for index in order]
    rule = config["shaper"]["switch"]
    table = {name: {"tt": (rule[limit_key] / 2, 0.9)} for name, _, _, limit_key in shaper_switches.SWITCHES}
    table["Cd2 segment"] = dict(rows)
    reasons = shaper_switches.switch_reasons(config, table)
    assert len(reasons) == 1
    assert re.search(r"at ss_cold \(39\.00 kOhm at 0\.900 V\), ss \(33\.00 kOhm", reasons[0])


@pytest.mark.parametrize("reverse", [False, True])
def test_switch_width_follows_the_worst_corner_in_both_orders(config, sweeps, switch_plan, reverse):
    ranges, sized = switch_plan
    varied = copy.deepcopy(config)
    if reverse:
        varied["check_corners"] = list(reversed(varied["check_corners"]))
    assert shaper_switches.size_switches(varied, sweeps, ranges) == sized


def test_sized_switches_meet_their_limits_with_the_design_factor(config, sweeps, switch_plan):
    ranges, sized = switch_plan
    table = shaper_switches.switch_table(config, sweeps, sized, ranges)
    rule = config["shaper"]["switch"]
    for name, _, _, limit_key in shaper_switches.SWITCHES:
        assert max(ohm for ohm, _ in table[name].values()) <= rule[limit_key] * rule["design_factor"]


# INPUTS

def test_missing_lvt_sweep_fails_naming_the_corner(config, tmp_path):
    for path in LUTS.glob("*.npz"):
        if path.name != "switches_ss_cold.npz":
            (tmp_path / path.name).symlink_to(path)
    with pytest.raises(plan.PlanError, match="no switch sweep for corner ss_cold"):
        shaper_switches.load_sweeps(config, tmp_path)


def test_damaged_lvt_sweep_fails_naming_the_corner(config, tmp_path):
    for path in LUTS.glob("switches_*.npz"):
        (tmp_path / path.name).symlink_to(path)
    (tmp_path / "switches_ff.npz").unlink()
    (tmp_path / "switches_ff.npz").write_bytes(b"not an archive")
    with pytest.raises(plan.PlanError, match="switch sweep .* of corner ff is not a readable NumPy archive"):
        shaper_switches.load_sweeps(config, tmp_path)


@pytest.mark.parametrize("change, message", [
    (("\n[shaper] ", "\n[shaperx] "), r"\[shaper\] has no budget_ua"),
    (("budget_ua = 50.0 ", 'budget_ua = "fifty" '), r"\[shaper\] budget_ua = 'fifty' is not a positive number"),
    (("cd2_segment_ohm = 30e3\n", ""), r"\[shaper.switch\] has no cd2_segment_ohm"),
    (("gm_id = [12.0, 14.0", "gm_id = [-12.0, 14.0"), r"\[shaper.pair\] gm_id = -12.0 is not a positive number"),
    (("[shaper.trim]\n", "[shaper.trimmed]\n"), r"has no \[shaper.trim\] table"),
    (("ua = [8.0,", "ua = [9.0,"), r"\[shaper.second\] ua = 9 is not a whole number"),
    (("noise_band_hz = [1.0, 100e6]", "noise_band_hz = [100e6, 1.0]"), r"noise_band_hz must rise"),
])
def test_garbled_shaper_section_fails(tmp_path, change, message):
    text = CONFIG.read_text()
    assert change[0] in text
    path = tmp_path / "plan.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(plan.PlanError, match=message):
        plan.load_config(path)


def test_missing_shaper_section_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(CONFIG.read_text().split("\n[shaper] ")[0])
    with pytest.raises(plan.PlanError, match="plan.toml has no shaper"):
        plan.load_config(path)


def test_unreadable_shaper_table_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(CONFIG.read_text().replace("[shaper.pair]", "[shaper.pair", 1))
    with pytest.raises(plan.PlanError, match="cannot be read"):
        plan.load_config(path)


# RESISTORS AND CAPACITORS

def test_rs_and_rf_give_the_gain_from_one_unit(config, sizes):
    resistors, cf = sizes["resistors"], sizes["capacitors"]["cf"]["c_f"]
    rs, rf = resistors["rs"], resistors["rf"]
    assert rs["l_um"] == rf["l_um"] and rs["model"] == rf["model"]
    assert rs["r_ohm"] == pytest.approx(config["shaper"]["rs_ohm"], rel=0.01)
    gain = rf["r_ohm"] / rs["r_ohm"] / math.e / cf * config["shaper"]["gain_over_ideal"]
    assert gain * 1e-15 / 1e-3 == pytest.approx(config["shaper"]["gain_mv_fc"], rel=config["shaper"]["ratio_tolerance"])
    assert rf["r_ohm"] / rs["r_ohm"] == pytest.approx(rf["segments"] / rs["segments"], rel=1e-4)


@pytest.mark.parametrize("ratio, expected", [(2.71746, (7, 19)), (3.0, (1, 3)), (2.5, (2, 5))])
def test_fewest_segments_for_a_ratio(config, ratio, expected):
    assert shaper_network.segment_counts(config, ratio) == expected


def test_segment_length_outside_the_table_fails(config):
    with pytest.raises(plan.PlanError, match="outside the resistance table"):
        passives.segment_length(config, 1e3)


def test_trim_moves_both_time_constants_together(config, sizes):
    capacitors, resistors = sizes["capacitors"], sizes["resistors"]
    trim = config["shaper"]["trim"]

    def at_code(prefix, code):
        return capacitors[f"{prefix}_fixed"]["c_f"] + sum(capacitors[f"{prefix}_{bit}"]["c_f"] for bit in range(3)
                                                          if code >> bit & 1)

    for code in range(8):
        tau1 = resistors["rs"]["r_ohm"] * at_code("cd", code)
        tau2 = resistors["rf"]["r_ohm"] * at_code("cd2", code)
        expected = (config["tau_s"] / config["shaper"]["peaking_over_tau"]
                    * (1 - trim["range"] + 2 * trim["range"] * code / 7))
        assert tau1 == pytest.approx(expected, rel=0.01)
        assert tau2 == pytest.approx(tau1, rel=0.005)


def test_large_capacitor_splits_into_equal_squares():
    count, side, total = passives.mim_squares(4e-12)
    assert count == 3 and passives.MIM_SIDE_UM[0] <= side <= passives.MIM_SIDE_UM[1]
    assert total == pytest.approx(4e-12, rel=0.005)
    with pytest.raises(plan.PlanError, match="outside 2.0 to 30.0 um"):
        passives.mim_squares(5e-15)


# CHOICE

def figures(enc, met=(True, True), low=(0.9, 0.9), high=(1.05, 1.05)):
    return {"enc_e": np.array(enc), "met": np.array(met), "window_low_v": np.array(low),
            "window_high_v": np.array(high)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_enc_candidate_first_in_both_orders(config, order):
    enc = np.array([80.0, 75.0])[list(order)]
    ranked = shaper_search.candidate_order(config, figures(enc))
    assert enc[ranked[0]] == 75.0


def test_candidate_failing_the_loop_or_the_window_is_not_ranked(config):
    least = config["shaper"]["window_min_v"]
    assert shaper_search.candidate_order(config, figures([70.0, 80.0], met=(False, True))) == [1]
    assert shaper_search.candidate_order(config, figures([70.0, 80.0], low=(1.01, 0.9))) == [1]
    narrow = figures([70.0, 80.0], low=(0.9, 0.9), high=(0.9 + least - 0.001, 0.9 + least + 0.001))
    assert shaper_search.candidate_order(config, narrow) == [1]
    with pytest.raises(plan.PlanError, match="no shaper amplifier"):
        shaper_search.candidate_order(config, figures([70.0, 80.0], met=(False, False)))


# LOOP LIMITS

@pytest.fixture(scope="module")
def evaluated(config, tables, design, sizes):
    drawn = shaper_network.passives(config, sizes["capacitors"]["cf"]["c_f"])
    column = shaper_amplifier.Design(**{key: np.atleast_1d(value) for key, value in vars(design).items()})
    points, nominal = shaper_search.corner_points(config, tables, column, sizes["estimates"]["vref_sh_v"])
    return column, drawn, points, nominal, shaper_search.evaluate(config, tables, column, drawn, points, nominal)


@pytest.mark.parametrize("key, figure", [("pm_min_deg", "pm_deg"), ("bandwidth_min_hz", "fu_hz"),
                                         ("slew_factor", "slew_v_s")])
@pytest.mark.parametrize("past", [1.001, 0.999])
def test_loop_limit_just_past_the_least_figure(config, tables, evaluated, key, figure, past):
    column, drawn, points, nominal, result = evaluated
    varied = copy.deepcopy(config)
    least = float(result[figure][0])
    if key == "slew_factor":
        least /= math.e * shaper_window.swing_v(config) / config["tau_s"]
    varied["shaper"][key] = least * past
    met = bool(shaper_search.evaluate(varied, tables, column, drawn, points, nominal)["met"][0])
    assert met is (past < 1)


def test_committed_figures_repeat_at_the_nominal(evaluated, sizes):
    *_, result = evaluated
    estimates = sizes["estimates"]
    assert float(result["enc_e"][0]) == pytest.approx(estimates["enc_shaper_ota_e"], rel=1e-4)
    assert float(result["pm_deg"][0]) == pytest.approx(estimates["shaper_pm_deg"], rel=1e-4)
    assert bool(result["met"][0])


@pytest.mark.parametrize("reverse", [False, True])
def test_least_loop_figures_over_the_corners_in_both_orders(config, tables, evaluated, reverse):
    column, drawn, points, nominal, result = evaluated
    order = list(reversed(config["check_corners"])) if reverse else config["check_corners"]
    reordered = shaper_search.evaluate(config, tables, column, drawn, {corner: points[corner] for corner in order},
                                       nominal)
    for key, index in (("fu_hz", 0), ("pm_deg", 1)):
        least = min(float(values[index][0]) for values in result["per_corner"].values())
        assert float(reordered[key][0]) == least == float(result[key][0])


# NOISE

def test_enc_fails_without_the_shaper_terms(config):
    rows = np.array([0.0])
    with pytest.raises(plan.PlanError, match="has no shaper_rs_ohm, shaper_rf_ohm, shaper_ota_c2"):
        plan.enc_terms(config, {}, {"cin_f": rows, "gm1_s": rows}, 2e-12)


@pytest.mark.parametrize("rs, rf, hand", [(725e3 / math.e, 725e3, 52.5), (1.1e6, 2.9e6, 107.4)])
def test_shaper_resistor_term_against_a_hand_figure(config, rs, rf, hand):
    # hand figures of (Cf/q) sqrt(kT Rf (1 + Rf/(2 Rs)) / tau) e Rs / Rf at 27 C, Cf = 100 fF and tau = 1 us
    kt = 1.380649e-23 * 300.15
    squared = plan.shaper_resistor_c2(rs, rf, 100e-15, kt, 1e-6)
    assert math.e * math.sqrt(squared) / 1.602176634e-19 == pytest.approx(hand, abs=0.1)


def test_sizes_carry_the_shaper_in_the_enc(sizes):
    estimates = sizes["estimates"]
    for key in ("enc_shaper_ota_e", "enc_shaper_resistors_e"):
        assert estimates[key] > 0
    assert estimates["enc_2pf_e"] > math.hypot(estimates["enc_csa_2pf_e"], estimates["enc_shaper_ota_e"])


# SIZES

def test_sizes_hold_every_shaper_device_of_the_template(sizes):
    text = (TEMPLATES / "shaper.spice.j2").read_text()
    transistors = set(re.findall(r'd\.mos\("(\w+)",', text)) | set(re.findall(r'size="(\w+)"', text))
    capacitors = set(re.findall(r'd\.mim\("(\w+)",', text))
    capacitors |= {f"{prefix}_{bit}" for prefix in re.findall(r'd\.mim\("(\w+)_" ~ bit', text) for bit in range(3)}
    resistors = set(re.findall(r'd\.chain\("(\w+)",', text))
    assert len(transistors) == 16 and len(capacitors) == 9 and resistors == {"rs", "rf", "rz"}
    for kind, names in (("devices", transistors), ("capacitors", capacitors), ("resistors", resistors)):
        for name in names:
            assert sizes[kind][name]["cell"] == "shaper", name
    for name in capacitors:
        assert passives.MIM_SIDE_UM[0] <= sizes["capacitors"][name]["w_um"] <= passives.MIM_SIDE_UM[1]
    rendered = netlist.render("shaper", sizes, TEMPLATES)
    for name in ("Xcd_fixed_0", "Xcd_fixed_1", "Xccs_0", "Xccs_1", "Xrz_0", "Xms1a_0", "Xmrx"):
        assert re.search(rf"^{name} ", rendered, re.MULTILINE), name


def test_shaper_current_within_its_share(config, sizes):
    devices = sizes["devices"]
    total = devices["ms5"]["id_ua"] + devices["ms7"]["id_ua"]
    assert total <= config["shaper"]["budget_ua"] + 1e-9
    unit = config["budget"]["reference_ua"]
    assert devices["ms5"]["nf"] * unit == pytest.approx(devices["ms5"]["id_ua"])
    assert devices["ms7"]["nf"] * unit == pytest.approx(devices["ms7"]["id_ua"])
    assert devices["ms5"]["l_um"] == devices["ms7"]["l_um"] == devices["m8"]["l_um"]
