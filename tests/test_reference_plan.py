import copy
import re
from pathlib import Path

import pytest

from bocage_gmid import plan, reference, shaper

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "design" / "plan.toml"
TEMPLATE = ROOT / "templates" / "csa_reference.spice.j2"
VREF_V = 0.18855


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
    assert ohm == pytest.approx(segments * shaper.segment_ohm(config, length))
    assert capacitance == pytest.approx(count * plan.mim_capacitance_f(side))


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
    current = config["csa_reference"]["current_ua"] * 1e-6
    assert estimates["reference_level_v"] == pytest.approx(resistors["rlevel"]["r_ohm"] * current, abs=1e-4)
    assert estimates["reference_level_v"] == pytest.approx(VREF_V, rel=0.01)


@pytest.mark.parametrize("level", [0.0, -0.19, float("nan")])
def test_level_that_is_not_a_level_fails(config, level):
    with pytest.raises(plan.PlanError, match="is not a level"):
        reference.sizes_entries(config, level)
