import dataclasses
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from bocage_gmid import lutcheck
from bocage_gmid.table import TableError, load_table

CASES = Path(__file__).resolve().parent / "cases"
PASSING = CASES / "lut_synthetic.npz"
LOW_GAMMA = CASES / "lut_gamma_0p2.npz"
THERMAL_V = 0.025865               # kT/q at 27 C
TEMP_C = 27.0
STEP_V = 0.025
VTH_V = 0.5


def synthetic_script():
    spec = importlib.util.spec_from_file_location("synthetic_table", CASES / "synthetic_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# PLATEAU

def plateau_curve(window, start=4):
    """gm/ID holding window from VGS = 0.1 V, with steps of 30 % everywhere else below Vt = 0.5 V."""
    vgs = np.arange(41) * STEP_V
    window = np.asarray(window, dtype=float)
    level = window.min()
    stop = start + window.size
    gm_id = np.empty(vgs.size)
    gm_id[:start] = level / 1.3 ** np.arange(start, 0, -1)
    gm_id[start:stop] = window
    gm_id[stop:] = level / 1.3 ** np.arange(1, vgs.size - stop + 1)
    return vgs, gm_id, np.full(vgs.size, VTH_V)


def plateau(window, temp_c=TEMP_C):
    vgs, gm_id, vth = plateau_curve(window)
    return lutcheck.check_plateau(vgs, gm_id, vth, temp_c)


def test_plateau_flat_within_9_percent_passes():
    assert plateau(np.linspace(30 * 1.09, 30, 5)) == []


def test_plateau_flat_within_11_percent_fails():
    problems = plateau(np.linspace(30 * 1.11, 30, 5))
    assert len(problems) == 1
    assert "no weak-inversion plateau" in problems[0] and "75 mV" in problems[0]


def test_plateau_of_100_mv_passes():
    assert plateau(np.full(5, 30.0)) == []


def test_plateau_one_step_short_of_100_mv_fails():
    problems = plateau(np.full(4, 30.0))
    assert len(problems) == 1
    assert "spans 75 mV (VGS 0.100 to 0.175 V)" in problems[0]


@pytest.mark.parametrize("slope, passes", [(0.99, False), (1.01, True), (1.99, True), (2.01, False)])
def test_plateau_value_against_the_slope_factor_bounds(slope, passes):
    problems = plateau(np.full(5, 1 / (slope * THERMAL_V)))
    assert (problems == []) == passes, problems
    if not passes:
        assert len(problems) == 1 and f"slope factor {slope:.3f}" in problems[0]


def test_plateau_bounds_follow_the_temperature():
    window = np.full(5, 1 / (1.01 * THERMAL_V))
    problems = plateau(window, temp_c=100.0)
    assert len(problems) == 1 and "above 1/UT" in problems[0] and "at 100 C" in problems[0]


@pytest.mark.parametrize("first", [True, False])
def test_plateau_names_its_greatest_point_in_either_order(first):
    window = np.array([39.5, 37.0, 37.2, 37.4, 37.6])
    window = window if first else window[::-1]
    problems = plateau(window)
    assert len(problems) == 1
    assert "reaches gm/ID = 39.50 S/A" in problems[0]
    assert ("VGS = 0.100 V" if first else "VGS = 0.200 V") in problems[0]


@pytest.mark.parametrize("first", [True, False])
def test_plateau_names_its_least_point_in_either_order(first):
    window = np.array([19.0, 20.0, 20.1, 20.2, 20.3])
    window = window if first else window[::-1]
    problems = plateau(window)
    assert len(problems) == 1
    assert "falls to gm/ID = 19.00 S/A" in problems[0]
    assert ("VGS = 0.100 V" if first else "VGS = 0.200 V") in problems[0]


def test_plateau_picks_the_longest_flat_stretch():
    vgs, gm_id, vth = plateau_curve(np.full(5, 30.0))
    gm_id[12:19] = 25.0
    problems = lutcheck.check_plateau(vgs, gm_id, vth, TEMP_C)
    assert problems == []
    gm_id[12:19] = 45.0
    problems = lutcheck.check_plateau(vgs, gm_id, vth, TEMP_C)
    assert len(problems) == 1 and "VGS 0.300 to 0.450 V" in problems[0]


def test_plateau_counts_only_points_below_vt():
    vgs, gm_id, vth = plateau_curve(np.full(5, 30.0), start=18)
    problems = lutcheck.check_plateau(vgs, gm_id, vth, TEMP_C)
    assert len(problems) == 1 and "spans 25 mV" in problems[0]


def test_plateau_with_no_vgs_below_vt_fails():
    vgs, gm_id, _ = plateau_curve(np.full(5, 30.0))
    problems = lutcheck.check_plateau(vgs, gm_id, np.zeros(vgs.size), TEMP_C)
    assert len(problems) == 1 and "no VGS of the grid lies below Vt" in problems[0]


@pytest.mark.parametrize("temp_c", [np.nan, None, "warm", -300.0])
def test_plateau_with_a_garbled_temperature_fails(temp_c):
    vgs, gm_id, vth = plateau_curve(np.full(5, 30.0))
    problems = lutcheck.check_plateau(vgs, gm_id, vth, temp_c)
    assert len(problems) == 1 and "not a physical temperature" in problems[0]


# ASYMPTOTE

ONSET_V = lutcheck.OVERDRIVE_MIN_UT * lutcheck.thermal_voltage_v(TEMP_C)
ASYMPTOTE_VT_V = 0.45
# first grid VGS in strong inversion: 0.259 V of overdrive above Vt = 0.45 V lands on 0.725 V
FIRST_STRONG_VGS = "0.725"


def asymptote_curve(ratio_at):
    """gm/ID equal to ratio_at(overdrive) times 2/(VGS - Vt) in strong inversion, Vt = 0.45 V."""
    vgs = np.arange(73) * STEP_V
    vth = np.full(vgs.size, ASYMPTOTE_VT_V)
    overdrive = vgs - vth
    gm_id = np.full(vgs.size, 25.0)
    strong = overdrive > ONSET_V - 0.01
    gm_id[strong] = ratio_at(overdrive[strong]) * 2 / overdrive[strong]
    return vgs, gm_id, vth


def falling(first):
    """A ratio of `first` at the onset of strong inversion, falling by a third to the end of the grid."""
    return lambda overdrive: first * (1 - (overdrive - 0.275) / 1.075 / 3)


def asymptote(ratio_at, temp_c=TEMP_C):
    return lutcheck.check_asymptote(*asymptote_curve(ratio_at), temp_c)


def test_asymptote_onset_is_ten_thermal_voltages():
    assert ONSET_V == pytest.approx(0.2587, abs=1e-4)


@pytest.mark.parametrize("first, passes", [(1.019, True), (1.021, False)])
def test_asymptote_ratio_against_the_tolerance(first, passes):
    problems = asymptote(falling(first))
    assert (problems == []) == passes, problems
    if not passes:
        assert f"1.021 times 2/(VGS - Vt) at VGS = {FIRST_STRONG_VGS} V" in problems[0]


@pytest.mark.parametrize("first, passes", [(0.51, True), (0.49, False)])
def test_asymptote_ratio_against_the_floor(first, passes):
    problems = asymptote(falling(first))
    assert (problems == []) == passes, problems
    if not passes:
        assert f"largest ratio is 0.490 at VGS = {FIRST_STRONG_VGS} V" in problems[0]


@pytest.mark.parametrize("rising", [False, True])
def test_asymptote_names_its_greatest_point_in_either_order(rising):
    def ratio_at(overdrive):
        share = (overdrive - 0.275) / 1.075
        return 0.9 + 0.15 * (share if rising else 1 - share)
    problems = asymptote(ratio_at)
    assert len(problems) == 1 and "1.050 times" in problems[0]
    assert ("VGS = 1.800 V" if rising else f"VGS = {FIRST_STRONG_VGS} V") in problems[0]


@pytest.mark.parametrize("rising", [False, True])
def test_asymptote_floor_names_its_greatest_point_in_either_order(rising):
    def ratio_at(overdrive):
        share = (overdrive - 0.275) / 1.075
        return 0.3 + 0.15 * (share if rising else 1 - share)
    problems = asymptote(ratio_at)
    assert len(problems) == 1 and "largest ratio is 0.450" in problems[0]
    assert ("VGS = 1.800 V" if rising else f"VGS = {FIRST_STRONG_VGS} V") in problems[0]


def test_asymptote_ignores_overdrive_below_the_onset():
    vgs, gm_id, vth = asymptote_curve(falling(0.9))
    gm_id[vgs.round(3) == 0.7] = 1.5 * 2 / 0.25
    assert lutcheck.check_asymptote(vgs, gm_id, vth, TEMP_C) == []


def test_asymptote_onset_moves_with_temperature():
    # at 100 C strong inversion starts at 0.322 V, so a crossing at 0.3 V of overdrive is not judged
    vgs, gm_id, vth = asymptote_curve(falling(0.9))
    gm_id[vgs.round(3) == 0.75] = 1.5 * 2 / 0.3
    assert lutcheck.check_asymptote(vgs, gm_id, vth, 100.0) == []
    assert "crosses the square-law asymptote" in lutcheck.check_asymptote(vgs, gm_id, vth, TEMP_C)[0]


def test_asymptote_without_strong_inversion_fails():
    vgs, gm_id, _ = asymptote_curve(falling(0.9))
    problems = lutcheck.check_asymptote(vgs, gm_id, np.full(vgs.size, 1.7), TEMP_C)
    assert len(problems) == 1 and "no VGS of the grid reaches VGS - Vt = 0.259 V" in problems[0]


@pytest.mark.parametrize("temp_c", [np.nan, None, "warm", -300.0])
def test_asymptote_with_a_garbled_temperature_fails(temp_c):
    problems = asymptote(falling(0.9), temp_c)
    assert len(problems) == 1 and "not a physical temperature" in problems[0]


# FT PEAK

FT_VGS = np.arange(73) * STEP_V


def piecewise(points):
    """fT in Hz through (index, value in units of 10 GHz) corners."""
    indices, values = zip(*points)
    return np.interp(np.arange(FT_VGS.size), indices, values) * 1e10


def test_ft_with_one_peak_passes():
    ft = 1e10 * np.exp(-((FT_VGS - 0.9) / 0.4) ** 2)
    assert lutcheck.check_ft_peak(FT_VGS, ft) == []


@pytest.mark.parametrize("higher_first", [True, False])
def test_ft_with_two_peaks_fails_in_either_order(higher_first):
    first, second = (1.0, 0.8) if higher_first else (0.8, 1.0)
    ft = piecewise([(0, 0.0), (20, first), (35, 0.4), (50, second), (72, 0.1)])
    problems = lutcheck.check_ft_peak(FT_VGS, ft)
    assert len(problems) == 1 and "fT has 2 peaks" in problems[0]
    assert "VGS = 0.500 V" in problems[0] and "VGS = 1.250 V" in problems[0]


def test_ft_rising_to_the_grid_edge_fails():
    ft = 1e10 * (1 - np.exp(-FT_VGS / 0.3))
    problems = lutcheck.check_ft_peak(FT_VGS, ft)
    assert len(problems) == 1 and "rises to its largest value" in problems[0] and "VGS = 1.800 V" in problems[0]


def test_ft_falling_from_the_grid_edge_fails():
    ft = 1e10 * np.exp(-FT_VGS / 0.3)
    problems = lutcheck.check_ft_peak(FT_VGS, ft)
    assert len(problems) == 1 and "falls from its largest value" in problems[0] and "VGS = 0.000 V" in problems[0]


def test_ft_peak_below_a_higher_grid_edge_fails():
    ft = piecewise([(0, 0.0), (20, 0.8), (35, 0.4), (72, 1.0)])
    problems = lutcheck.check_ft_peak(FT_VGS, ft)
    assert len(problems) == 1 and "at the grid edge VGS = 1.800 V, beyond its peak" in problems[0]


@pytest.mark.parametrize("bump, passes", [(0.0019, True), (0.0021, False)])
def test_ft_second_bump_against_the_prominence(bump, passes):
    ft = piecewise([(0, 0.0), (20, 1.0), (40, 0.5), (45, 0.5 + bump), (72, 0.3)])
    problems = lutcheck.check_ft_peak(FT_VGS, ft)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("drop, passes", [(0.0021, True), (0.0019, False)])
def test_ft_roll_off_against_the_prominence(drop, passes):
    ft = piecewise([(0, 0.0), (60, 1.0), (72, 1.0 - drop)])
    problems = lutcheck.check_ft_peak(FT_VGS, ft)
    assert (problems == []) == passes, problems
    if not passes:
        assert "no peak with a prominence of at least 0.2 %" in problems[0] and "VGS = 1.500 V" in problems[0]


def test_ft_never_positive_fails():
    problems = lutcheck.check_ft_peak(FT_VGS, np.zeros(FT_VGS.size))
    assert len(problems) == 1 and "never positive" in problems[0]


# GAMMA

def gamma_points():
    """VGS 0.3 to 1.2 V against VDS 0 to 1.8 V: gamma 0.8 in saturation, 5 in triode, NaN at VDS = 0."""
    vgs, vds = np.meshgrid([0.3, 0.6, 0.9, 1.2], np.arange(19) * 0.1, indexing="ij")
    vgs, vds = vgs.ravel(), vds.ravel()
    vdsat = np.maximum(0.1, (vgs - 0.45) / 1.4 + 0.1)
    saturated = (vds >= vdsat + 0.1 - 1e-9) & (vds >= 0.1)
    gamma = np.where(saturated, 0.8, 5.0)
    gamma[vds == 0] = np.nan
    return vgs, vds, gamma, vdsat, saturated


def at(vgs, vds, vgs_value, vds_value):
    return int(np.flatnonzero(np.isclose(vgs, vgs_value) & np.isclose(vds, vds_value))[0])


def test_gamma_of_a_plain_grid_passes():
    vgs, vds, gamma, vdsat, _ = gamma_points()
    assert lutcheck.check_gamma(vgs, vds, gamma, vdsat) == []


@pytest.mark.parametrize("value, passes", [(0.49, False), (0.51, True), (2.99, True), (3.01, False)])
def test_gamma_against_its_bounds(value, passes):
    vgs, vds, gamma, vdsat, _ = gamma_points()
    gamma[at(vgs, vds, 0.9, 1.2)] = value
    problems = lutcheck.check_gamma(vgs, vds, gamma, vdsat)
    assert (problems == []) == passes, problems
    if not passes:
        assert len(problems) == 1 and f"gamma {value:.3f} at VGS = 0.900 V, VDS = 1.200 V" in problems[0]


def test_gamma_nan_in_saturation_fails():
    vgs, vds, gamma, vdsat, _ = gamma_points()
    gamma[at(vgs, vds, 0.6, 0.9)] = np.nan
    problems = lutcheck.check_gamma(vgs, vds, gamma, vdsat)
    assert len(problems) == 1
    assert "gamma is not finite at 1 of" in problems[0] and "VGS = 0.600 V, VDS = 0.900 V" in problems[0]


def test_gamma_at_the_saturation_edge():
    vgs, vds, gamma, vdsat, saturated = gamma_points()
    edge, inside = at(vgs, vds, 1.2, 0.8), at(vgs, vds, 1.2, 0.7)
    assert saturated[edge] and not saturated[inside]
    vdsat[edge] = vdsat[inside] = 0.7            # VDS = 0.8 V is then exactly vdsat + 0.1 V
    gamma[edge] = 0.2
    problems = lutcheck.check_gamma(vgs, vds, gamma, vdsat)
    assert len(problems) == 1 and "VGS = 1.200 V, VDS = 0.800 V" in problems[0]
    gamma[edge], gamma[inside] = 0.8, 0.2
    assert lutcheck.check_gamma(vgs, vds, gamma, vdsat) == []


def test_gamma_at_low_vds():
    vgs = np.array([0.2, 0.2])
    vds = np.array([0.075, 0.1])
    vdsat = np.zeros(2)
    assert lutcheck.check_gamma(vgs, vds, np.array([0.2, 0.8]), vdsat) == []
    problems = lutcheck.check_gamma(vgs, vds, np.array([0.8, 0.2]), vdsat)
    assert len(problems) == 1 and "VDS = 0.100 V" in problems[0]


@pytest.mark.parametrize("worst_first", [True, False])
def test_gamma_names_its_least_point_in_either_order(worst_first):
    vgs, vds, gamma, vdsat, _ = gamma_points()
    early, late = at(vgs, vds, 0.3, 0.5), at(vgs, vds, 1.2, 1.7)
    gamma[early], gamma[late] = (0.3, 0.4) if worst_first else (0.4, 0.3)
    problems = lutcheck.check_gamma(vgs, vds, gamma, vdsat)
    named = "VGS = 0.300 V, VDS = 0.500 V" if worst_first else "VGS = 1.200 V, VDS = 1.700 V"
    assert len(problems) == 1 and f"least gamma 0.300 at {named}" in problems[0] and "(2 of" in problems[0]


@pytest.mark.parametrize("worst_first", [True, False])
def test_gamma_names_its_greatest_point_in_either_order(worst_first):
    vgs, vds, gamma, vdsat, _ = gamma_points()
    early, late = at(vgs, vds, 0.3, 0.5), at(vgs, vds, 1.2, 1.7)
    gamma[early], gamma[late] = (4.0, 3.5) if worst_first else (3.5, 4.0)
    problems = lutcheck.check_gamma(vgs, vds, gamma, vdsat)
    named = "VGS = 0.300 V, VDS = 0.500 V" if worst_first else "VGS = 1.200 V, VDS = 1.700 V"
    assert len(problems) == 1 and f"greatest gamma 4.000 at {named}" in problems[0] and "(2 of" in problems[0]


def test_gamma_reports_both_bounds():
    vgs, vds, gamma, vdsat, _ = gamma_points()
    gamma[at(vgs, vds, 0.3, 0.5)], gamma[at(vgs, vds, 1.2, 1.7)] = 0.3, 4.0
    problems = lutcheck.check_gamma(vgs, vds, gamma, vdsat)
    assert len(problems) == 2 and "least gamma 0.300" in problems[0] and "greatest gamma 4.000" in problems[1]


def test_gamma_without_saturation_fails():
    vgs, vds, gamma, vdsat, _ = gamma_points()
    problems = lutcheck.check_gamma(vgs, vds, gamma, vdsat + 2.0)
    assert len(problems) == 1 and "no point is in saturation" in problems[0]


# GARBLED INPUTS

def curve_calls():
    vgs, gm_id, vth = plateau_curve(np.full(5, 30.0))
    ft = 1e10 * np.exp(-((vgs - 0.5) / 0.2) ** 2)
    return {
        "plateau": (lambda a, b, c: lutcheck.check_plateau(a, b, c, TEMP_C), (vgs, gm_id, vth)),
        "asymptote": (lambda a, b, c: lutcheck.check_asymptote(a, b, c, TEMP_C), (vgs, gm_id, vth)),
        "ft_peak": (lutcheck.check_ft_peak, (vgs, ft)),
        "gamma": (lutcheck.check_gamma, (vgs, vgs, np.full(vgs.size, 0.8), np.zeros(vgs.size))),
    }


@pytest.mark.parametrize("check", ["plateau", "asymptote", "ft_peak", "gamma"])
def test_empty_arrays_fail(check):
    function, arrays = curve_calls()[check]
    problems = function(*[np.array([]) for _ in arrays])
    assert problems and all("is empty" in problem for problem in problems)


@pytest.mark.parametrize("check", ["plateau", "asymptote", "ft_peak", "gamma"])
def test_unequal_lengths_fail(check):
    function, arrays = curve_calls()[check]
    problems = function(arrays[0][:-1], *arrays[1:])
    assert len(problems) == 1 and "curves of unequal length" in problems[0] and "VGS 40," in problems[0]


@pytest.mark.parametrize("check, position, label", [
    ("plateau", 1, "gm/ID"), ("plateau", 2, "Vt"), ("plateau", 0, "VGS"),
    ("asymptote", 1, "gm/ID"), ("asymptote", 2, "Vt"),
    ("ft_peak", 1, "fT"), ("ft_peak", 0, "VGS"),
    ("gamma", 0, "VGS"), ("gamma", 1, "VDS"), ("gamma", 3, "vdsat"),
])
def test_nan_where_a_value_is_needed_fails(check, position, label):
    function, arrays = curve_calls()[check]
    arrays = [array.copy() for array in arrays]
    arrays[position][6] = np.nan
    problems = function(*arrays)
    assert len(problems) == 1 and problems[0].startswith(f"{label} is not finite at 1 of 41 points")


@pytest.mark.parametrize("check", ["plateau", "asymptote", "ft_peak"])
def test_unordered_vgs_fails(check):
    function, arrays = curve_calls()[check]
    vgs = arrays[0].copy()
    vgs[[3, 4]] = vgs[[4, 3]]
    problems = function(vgs, *arrays[1:])
    assert problems == ["VGS is not strictly increasing"]


@pytest.mark.parametrize("check", ["plateau", "asymptote", "ft_peak", "gamma"])
def test_curves_that_are_not_1d_fail(check):
    function, arrays = curve_calls()[check]
    problems = function(np.stack([arrays[0], arrays[0]]), *arrays[1:])
    assert problems and "is not a 1-D curve" in problems[0]


# TABLES

def test_synthetic_table_passes_every_check():
    assert lutcheck.check_table(load_table(PASSING)) == []


def test_low_gamma_table_is_flagged_by_gamma_alone():
    table = load_table(LOW_GAMMA)
    findings = lutcheck.check_table(table)
    assert {finding.check for finding in findings} == {"gamma"}
    assert sorted(finding.l_um for finding in findings) == list(table.axes["l_um"])
    for finding in findings:
        assert finding.vsb_v == 0.0 and "least gamma 0.200" in finding.message and "below 0.5" in finding.message
        assert "saturated VGS and VDS" in str(finding)


def test_committed_tables_match_the_script(tmp_path):
    script = synthetic_script()
    written = script.write_cases(tmp_path)
    assert sorted(path.name for path in written) == sorted([PASSING.name, LOW_GAMMA.name])
    for path in written:
        fresh, committed = load_table(path), load_table(CASES / path.name)
        assert fresh.meta == committed.meta
        assert "synthetic" in committed.meta and committed.meta["created_by"].startswith(
            "tests/cases/synthetic_table.py")
        for group in ("axes", "data", "noise"):
            assert getattr(fresh, group).keys() == getattr(committed, group).keys()
            for name, values in getattr(fresh, group).items():
                assert np.array_equal(values, getattr(committed, group)[name], equal_nan=True), f"{path.name} {name}"
        assert np.array_equal(fresh.noise_vsb_v, committed.noise_vsb_v)


def test_script_output_is_byte_for_byte_repeatable(tmp_path):
    script = synthetic_script()
    first = {path.name: path.read_bytes() for path in script.write_cases(tmp_path / "first")}
    second = {path.name: path.read_bytes() for path in script.write_cases(tmp_path / "second")}
    assert first == second


def test_findings_say_where_at_the_middle_vds():
    table = load_table(PASSING)
    data = dict(table.data)
    gm_id = data["gm_id"].copy()
    gm_id[1] *= 1.5                              # L = 1 um only: plateau above 1/UT, crossing the square law
    data["gm_id"] = gm_id
    findings = lutcheck.check_table(dataclasses.replace(table, data=data))
    assert {finding.check for finding in findings} == {"plateau", "asymptote"}
    for finding in findings:
        assert finding.l_um == 1.0 and abs(finding.vds_v - 0.9) < 1e-9 and finding.vsb_v == 0.0
        assert finding.device == "nfet_01v8" and finding.corner == "tt"
        assert "L = 1 um, VDS = 0.900 V, VSB = 0 V" in str(finding)


def test_curve_checks_use_the_nearest_vds():
    table = load_table(PASSING)
    data = dict(table.data)
    data["gm_id"] = data["gm_id"] * 1.5
    axes = dict(table.axes, vds_v=table.axes["vds_v"] + 0.05)
    findings = lutcheck.check_table(dataclasses.replace(table, axes=axes, data=data))
    plateau_findings = [finding for finding in findings if finding.check == "plateau"]
    assert len(plateau_findings) == len(table.axes["l_um"])
    for finding in plateau_findings:
        assert abs(finding.vds_v - 0.95) < 1e-9 and "VDS = 0.950 V" in str(finding)


def test_table_without_vsb_zero_fails_every_check():
    table = load_table(PASSING)
    axes = dict(table.axes, vsb_v=table.axes["vsb_v"] + 0.4)
    findings = lutcheck.check_table(dataclasses.replace(table, axes=axes, noise_vsb_v=table.noise_vsb_v + 0.4))
    assert sorted(finding.check for finding in findings) == ["asymptote", "ft_peak", "gamma", "plateau"]
    assert all("no" in finding.message and "VSB = 0 V" in finding.message for finding in findings)


def test_table_without_a_quantity_fails():
    table = load_table(PASSING)
    data = {name: values for name, values in table.data.items() if name != "vdsat_v"}
    with pytest.raises(TableError, match="has no vdsat_v"):
        lutcheck.check_table(dataclasses.replace(table, data=data))


def test_check_folder_checks_every_table(tmp_path):
    shutil.copy(PASSING, tmp_path / "nfet_01v8_tt.npz")
    assert lutcheck.check_folder(tmp_path, ["nfet_01v8"], ["tt"]) == []
    shutil.copy(LOW_GAMMA, tmp_path / "nfet_01v8_tt.npz")
    findings = lutcheck.check_folder(tmp_path, ["nfet_01v8"], ["tt"])
    assert findings and {finding.check for finding in findings} == {"gamma"}


def test_check_folder_with_a_missing_table_fails_naming_it(tmp_path):
    shutil.copy(PASSING, tmp_path / "nfet_01v8_tt.npz")
    with pytest.raises(TableError, match="no table for nfet_01v8 at ss .*nfet_01v8_ss.npz") as error:
        lutcheck.check_folder(tmp_path, ["nfet_01v8"], ["tt", "ss"])
    assert "at tt" not in str(error.value)


def test_check_folder_with_nothing_to_check_fails(tmp_path):
    with pytest.raises(TableError, match="no devices or no corners"):
        lutcheck.check_folder(tmp_path, [], ["tt"])
