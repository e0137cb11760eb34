import copy
import re
from pathlib import Path

import numpy as np
import pytest

from bocage_gmid import passives, plan, reference

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "design" / "plan.toml"
TEMPLATE = ROOT / "templates" / "csa_reference.spice.j2"
VREF_V = 0.18855
TEMP_C = {"tt": 27.0, "ss": 100.0, "ff": -40.0, "ss_cold": -40.0, "ff_hot": 100.0}
# top and floor of the reset level at the chosen point, from plan.window_bounds, rounded by hand
TOP_V = {"ss_cold": 0.301, "ff_hot": 0.548}
FLOOR_V = {"ss_cold": 0.074, "ff_hot": 0.112}
UPPER_V = 0.82
WIDE = (0.9, 0.0, UPPER_V)


@pytest.fixture(scope="module")
def config():
    return plan.load_config(CONFIG)


def without(text, line_start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(line_start)) + "\n"


def test_missing_section_fails(tmp_path):
    text = CONFIG.read_text()
    start = text.index("[csa_reference]")
    end = text.index("\n[", start + 1)
    path = tmp_path / "plan.toml"
    path.write_text(text[:start] + text[end + 1:])
    with pytest.raises(plan.PlanError, match=r"no \[csa_reference\] section"):
        plan.load_config(path)


@pytest.mark.parametrize("key", reference.KEYS)
def test_missing_key_fails_naming_it(tmp_path, key):
    text = CONFIG.read_text()
    start = text.index("[csa_reference]")
    end = text.index("\n[", start + 1)
    section = without(text[start:end], f"{key} =")
    path = tmp_path / "plan.toml"
    path.write_text(text[:start] + section + text[end:])
    with pytest.raises(plan.PlanError, match=f"has no {key}"):
        plan.load_config(path)


@pytest.mark.parametrize("value", ["0.0", "-2.0", '"two"'])
def test_garbled_current_fails(tmp_path, value):
    path = tmp_path / "plan.toml"
    path.write_text(CONFIG.read_text().replace("current_ua = 2.0", f"current_ua = {value}"))
    with pytest.raises(plan.PlanError, match="current_ua"):
        plan.load_config(path)


def test_filter_holds_the_least_r_c2(config):
    (count, side, capacitance), (segments, length, ohm) = reference.filter_parts(config)
    assert ohm * capacitance ** 2 >= config["csa_reference"]["rc2_min"]
    assert ohm == pytest.approx(segments * passives.segment_ohm(config, length))
    assert capacitance == pytest.approx(count * passives.mim_capacitance_f(side))


@pytest.mark.parametrize("factor", [1.0005, 1.002])
def test_filter_lengthens_the_chain_when_the_grid_rounds_below(config, factor):
    # the least R C^2 just above what the planned chain gives, so the grid's rounding must be made up
    varied = copy.deepcopy(config)
    (_, _, capacitance), (_, _, ohm) = reference.filter_parts(config)
    varied["csa_reference"]["rc2_min"] = ohm * capacitance ** 2 * factor
    (_, _, capacitance), (_, _, longer) = reference.filter_parts(varied)
    assert longer * capacitance ** 2 >= varied["csa_reference"]["rc2_min"]
    assert longer > ohm


def test_entries_carry_the_template_names(config):
    devices, resistors, capacitors, estimates = reference.sizes_entries(config, VREF_V)
    text = TEMPLATE.read_text()
    assert set(devices) == set(re.findall(r'd\.mos\("(\w+)"', text))
    assert set(resistors) == set(re.findall(r'd\.chain\("(\w+)"', text))
    assert set(capacitors) == set(re.findall(r'd\.mim\("(\w+)"', text))
    assert all(entry["cell"] == reference.CELL for entry in [*devices.values(), *resistors.values(),
                                                              *capacitors.values()])
    # the level is the copied current through the drawn level resistor, by hand
    copied = config["csa_reference"]["current_ua"] * 1e-6 * config["csa_reference"]["copy_ratio"]
    assert estimates["reference_level_v"] == pytest.approx(resistors["rlevel"]["r_ohm"] * copied, abs=1e-4)
    assert devices["mr1c"]["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert devices["mr1c"]["nf"] == config["csa_reference"]["cascode_fingers"]
    assert estimates["reference_level_v"] == pytest.approx(VREF_V, rel=0.01)


@pytest.mark.parametrize("level", [0.0, -0.19, float("nan")])
def test_level_that_is_not_a_level_fails(config, level):
    with pytest.raises(plan.PlanError, match="is not a level"):
        reference.sizes_entries(config, level)


@pytest.mark.parametrize("key, value, words", [
    ("cascode_fingers", "2.5", "cascode_fingers"),
    ("cascode_fingers", "0", "cascode_fingers"),
    ("copy_residual", "0.7", "copy_residual"),
    ("copy_ratio", '"one"', "copy_ratio"),
    ("nfet_gm_id", "-13.9", "nfet_gm_id"),
    ("pfet_model", '"pfet_99"', "no matching constant"),
    ("nfet_l_um", "4.0", "must match the ibias diode m8"),
])
def test_garbled_value_fails_naming_it(tmp_path, key, value, words):
    text = CONFIG.read_text()
    start = text.index("[csa_reference]")
    end = text.index("\n[", start + 1)
    section = "\n".join(f"{key} = {value}" if line.startswith(f"{key} =") else line
                        for line in text[start:end].splitlines())
    path = tmp_path / "plan.toml"
    path.write_text(text[:start] + section + text[end:])
    with pytest.raises(plan.PlanError, match=words):
        plan.load_config(path)


def test_mismatch_against_hand_figure(config):
    # 3 sigma of m8 against mr1 (5 um by 8 um) and mr2 against mr3 (5 um by 4 um)
    nfet = 13.9 * 3.356e-3 * (2 / 40) ** 0.5
    pfet = 10.2 * 5.856e-3 * (2 / 20) ** 0.5
    assert reference.mirror_mismatch(config) == pytest.approx(3 * (nfet ** 2 + pfet ** 2) ** 0.5, rel=1e-6)


def test_level_mismatch_against_hand_figure(config):
    # 3 sigma of one 0.35 um segment of 80 kOhm, about 10.9 um at 7374 ohm/um less its heads
    length = passives.segment_length(config, 80e3)
    assert 10.5 < length < 11.3
    assert reference.level_mismatch(config) == pytest.approx(3 * 4.64e-2 / (0.35 * length) ** 0.5, rel=1e-6)


def test_level_resistor_under_its_least_fails(config):
    # a nominal that needs a level resistor just under level_ohm_min
    level = 0.99 * config["csa_reference"]["level_ohm_min"] * 2e-6 * config["csa_reference"]["copy_ratio"]
    with pytest.raises(plan.PlanError, match="level resistor"):
        reference.sizes_entries(config, level)


@pytest.mark.parametrize("corner", list(TEMP_C))
def test_plan_spread_is_the_drawn_reference(config, corner):
    low, high = reference.spread(config, corner, TEMP_C[corner])
    factor = ((1 + config["reference"]["resistor_spread"] * config["reference"]["resistor_corner"][corner])
              * passives.temperature_factor(config, TEMP_C[corner]))
    assert low < factor < high


def test_spread_is_widest_slow_cold_and_lowest_fast_hot(config):
    highs = {corner: reference.spread(config, corner, temp)[1] for corner, temp in TEMP_C.items()}
    lows = {corner: reference.spread(config, corner, temp)[0] for corner, temp in TEMP_C.items()}
    assert max(highs, key=highs.get) == "ss_cold"
    assert min(lows, key=lows.get) == "ff_hot"


def window(config, corner, top, floor):
    bounds = {corner: (top, floor, UPPER_V, TEMP_C[corner])}
    other = "ff_hot" if corner == "ss_cold" else "ss_cold"
    bounds[other] = WIDE + (TEMP_C[other],)
    vref, reasons = plan.reference_window(config, {key: tuple(np.array([value]) for value in bound)
                                                   for key, bound in bounds.items()})
    return float(vref[0]), str(reasons[0])


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_high_end_over_the_top_fails_naming_the_corner(config, corner):
    low, high = reference.spread(config, corner, TEMP_C[corner])
    # the least nominal that clears the floor reaches this high end
    high_end = FLOOR_V[corner] / low * high
    _, reason = window(config, corner, high_end - 0.010, FLOOR_V[corner])
    assert reason == f"window empty at {corner}"


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_low_end_under_the_floor_fails_naming_the_corner(config, corner):
    low, high = reference.spread(config, corner, TEMP_C[corner])
    # the greatest nominal under the top reaches down to this low end
    low_end = TOP_V[corner] / high * low
    _, reason = window(config, corner, TOP_V[corner], low_end + 0.010)
    assert reason == f"window empty at {corner}"


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_spread_just_inside_passes(config, corner):
    low, high = reference.spread(config, corner, TEMP_C[corner])
    top = FLOOR_V[corner] / low * high + 0.010
    vref, reason = window(config, corner, top, FLOOR_V[corner])
    assert reason == ""
    assert FLOOR_V[corner] <= vref * low and vref * high <= top
