import os
import re
import struct
import time
import zipfile

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from bocage_gmid import table
from bocage_gmid.table import AXES, NOISE_QUANTITIES, QUANTITIES, TableError, load_corner, load_table, write_table

THERMAL_V = 0.02585
SLOPE = 1.3
BOLTZMANN_J_PER_K = 1.380649e-23
TEMP_K = 300.15
SPECIFIC_CURRENT_A_UM = 2e-7      # per um of width at L = 1 um
VT0_V = 0.45
BODY_V_SQRT = 0.4
SURFACE_V = 0.8                   # twice the Fermi potential
DIBL = 0.03                       # threshold shift per volt of VDS
LAMBDA_PER_V = 0.08
SATURATION_V = 0.12
COX_F_PER_UM2 = 8.5e-15
OVERLAP_F_PER_UM = 0.3e-15
JUNCTION_F_PER_UM = 0.9e-15
GRID = {
    "l_um": [0.15, 0.3, 1.0, 4.0],
    "vgs_v": np.round(np.arange(0.0, 1.8001, 0.1), 10),
    "vds_v": np.round(np.arange(0.0, 1.8001, 0.3), 10),
    "vsb_v": [0.0, 0.6, 1.2],
}
LUT_GRID = {                      # shape of the sweep in design/luts.toml
    "l_um": [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0],
    "vgs_v": np.linspace(0.0, 1.8, 73),
    "vds_v": np.linspace(0.0, 1.8, 73),
    "vsb_v": [0.0, 0.4, 0.8, 1.2],
}
SEED = 11
THROUGHPUT_POINTS = 10 ** 6
DAMAGE_TRIALS = 200


# SYNTHETIC TABLES

def meta(device="nfet_01v8", corner="tt"):
    return {"device": device, "model": device, "corner": corner, "process": "tt", "temp_c": 27.0,
            "kit": "sky130A", "model_file": "synthetic", "width_um": 5.0, "diffusion": {"ad_um2": 1.45},
            "thermal_hz": 1e7, "flicker_hz": 1.0, "flicker_fit_hz": 1e3,
            "created_by": "tests/test_table.py, an analytic EKV-like device"}


def ekv_arrays(noise_vsb_v=(0.0,), grid=GRID):
    """Analytic device on grid: EKV current with body effect, DIBL and a VDS saturation factor."""
    length, vgs, vds, vsb = np.meshgrid(*(np.asarray(grid[axis], dtype=float) for axis in AXES), indexing="ij")
    vth = (VT0_V + 0.05 * np.exp(-length / 0.3) - DIBL * vds
           + BODY_V_SQRT * (np.sqrt(SURFACE_V + vsb) - np.sqrt(SURFACE_V)))
    x = (vgs - vth) / (2 * SLOPE * THERMAL_V)
    f = np.log1p(np.exp(x))
    sigmoid = 1 / (1 + np.exp(-x))
    saturation = np.tanh(vds / SATURATION_V) * (1 + LAMBDA_PER_V * vds)
    specific = SPECIFIC_CURRENT_A_UM / length
    current = specific * f ** 2 * saturation
    gm = specific * 2 * f * sigmoid / (2 * SLOPE * THERMAL_V) * saturation
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(vds > 0, gm / current, np.nan)
    cgg = COX_F_PER_UM2 * length * (0.3 + 0.7 * sigmoid) + 2 * OVERLAP_F_PER_UM
    data = {
        "id_w": current, "gm_w": gm, "gds_w": current * LAMBDA_PER_V + 1e-12, "gmb_w": 0.25 * gm,
        "cgg_w": cgg, "cgs_w": 0.6 * cgg, "cgd_w": 0.2 * cgg + OVERLAP_F_PER_UM,
        "cdd_w": JUNCTION_F_PER_UM / np.sqrt(1 + (vds + vsb) / 0.7), "vth_v": vth,
        "vdsat_v": 2 * THERMAL_V + 0.5 * np.maximum(vgs - vth, 0), "gm_id": gm_id, "gm_cgg": gm / cgg,
    }
    columns = np.searchsorted(grid["vsb_v"], noise_vsb_v)
    gamma_full = np.where(vds > 0, 2 / 3 + 0.2 * sigmoid + 0.1 * vsb, np.nan)
    thermal = 4 * BOLTZMANN_J_PER_K * TEMP_K * np.nan_to_num(gamma_full) * gm
    noise = {
        "sth_w": thermal[..., columns], "sfl_w": (1e-24 * current / length)[..., columns],
        "flicker_exponent": (0.95 + 0.05 * sigmoid)[..., columns], "gamma": gamma_full[..., columns],
    }
    return data, noise


def write_ekv(folder, device="nfet_01v8", corner="tt", noise_vsb_v=(0.0,), name=None, grid=GRID):
    data, noise = ekv_arrays(noise_vsb_v, grid)
    path = table.table_path(folder, device, name or corner)
    return write_table(path, grid, data, noise, list(noise_vsb_v), meta(device, corner))


@pytest.fixture
def device(tmp_path):
    return load_table(write_ekv(tmp_path))


def curve_table(folder, gm_id_curve):
    """A table whose gm/ID is one given curve over VGS at every L, VDS above 0 and VSB."""
    data, noise = ekv_arrays()
    gm_id = np.broadcast_to(np.asarray(gm_id_curve)[None, :, None, None], data["gm_id"].shape).copy()
    gm_id[:, :, 0, :] = np.nan
    data["gm_id"] = gm_id
    path = table.table_path(folder, "pfet_01v8", "tt")
    return load_table(write_table(path, GRID, data, noise, [0.0], meta("pfet_01v8", "tt")))


def stored(device, name, l_index, vgs_index, vds_index, vsb_index):
    source = device.noise if name in NOISE_QUANTITIES else device.data
    return source[name][l_index, vgs_index, vds_index, vsb_index]


def reference(device, name, points):
    """Independent multilinear reference on log L from scipy."""
    axes = (np.log(device.axes["l_um"]), device.axes["vgs_v"], device.axes["vds_v"], device.axes["vsb_v"])
    interpolator = RegularGridInterpolator(axes, device.data[name], method="linear", bounds_error=True)
    return interpolator(np.column_stack([np.log(points[0]), points[1], points[2], points[3]]))


def random_points(device, count, seed, vds_low_v=None):
    generator = np.random.default_rng(seed)
    l_axis = device.axes["l_um"]
    length = np.exp(generator.uniform(np.log(l_axis[0]), np.log(l_axis[-1]), count))
    vgs = generator.uniform(device.axes["vgs_v"][0], device.axes["vgs_v"][-1], count)
    low = device.axes["vds_v"][0] if vds_low_v is None else vds_low_v
    vds = generator.uniform(low, device.axes["vds_v"][-1], count)
    vsb = generator.uniform(device.axes["vsb_v"][0], device.axes["vsb_v"][-1], count)
    return length, vgs, vds, vsb


# FORWARD LOOKUP

@pytest.mark.parametrize("name", QUANTITIES + NOISE_QUANTITIES)
def test_grid_points_return_stored_values(device, name):
    generator = np.random.default_rng(SEED)
    shape = device.shape
    for _ in range(20):
        l_index, vgs_index, vds_index = (int(generator.integers(size)) for size in shape[:3])
        vsb_index = 0 if name in NOISE_QUANTITIES else int(generator.integers(shape[3]))
        value = device.lookup(name, device.axes["l_um"][l_index], device.axes["vgs_v"][vgs_index],
                              device.axes["vds_v"][vds_index], device.axes["vsb_v"][vsb_index])
        expected = stored(device, name, l_index, vgs_index, vds_index, vsb_index)
        if np.isnan(expected):
            assert np.isnan(value)
        else:
            assert value == expected


def test_grid_corners_return_stored_values(device):
    for l_index in (0, -1):
        for vgs_index in (0, -1):
            for vds_index in (0, -1):
                for vsb_index in (0, -1):
                    value = device.lookup("id_w", device.axes["l_um"][l_index], device.axes["vgs_v"][vgs_index],
                                          device.axes["vds_v"][vds_index], device.axes["vsb_v"][vsb_index])
                    assert value == device.data["id_w"][l_index, vgs_index, vds_index, vsb_index]


def test_linear_between_nodes_of_vgs_vds_vsb(device):
    axes = device.axes
    values = device.data["cgg_w"]
    fraction = 0.3
    vgs = axes["vgs_v"][4] + fraction * (axes["vgs_v"][5] - axes["vgs_v"][4])
    expected = (1 - fraction) * values[1, 4, 2, 1] + fraction * values[1, 5, 2, 1]
    assert device.lookup("cgg_w", axes["l_um"][1], vgs, axes["vds_v"][2], axes["vsb_v"][1]) == pytest.approx(
        expected, rel=1e-12)
    vds = axes["vds_v"][2] + fraction * (axes["vds_v"][3] - axes["vds_v"][2])
    expected = (1 - fraction) * values[1, 4, 2, 1] + fraction * values[1, 4, 3, 1]
    assert device.lookup("cgg_w", axes["l_um"][1], axes["vgs_v"][4], vds, axes["vsb_v"][1]) == pytest.approx(
        expected, rel=1e-12)
    vsb = axes["vsb_v"][1] + fraction * (axes["vsb_v"][2] - axes["vsb_v"][1])
    values = device.data["cdd_w"]
    expected = (1 - fraction) * values[1, 4, 2, 1] + fraction * values[1, 4, 2, 2]
    assert device.lookup("cdd_w", axes["l_um"][1], axes["vgs_v"][4], axes["vds_v"][2], vsb) == pytest.approx(
        expected, rel=1e-12)


def test_linear_in_log_length(device):
    axes = device.axes
    values = device.data["id_w"]
    middle = np.sqrt(axes["l_um"][1] * axes["l_um"][2])
    expected = 0.5 * (values[1, 10, 3, 0] + values[2, 10, 3, 0])
    value = device.lookup("id_w", middle, axes["vgs_v"][10], axes["vds_v"][3], 0.0)
    assert value == pytest.approx(expected, rel=1e-12)
    linear_middle = 0.5 * (values[1, 10, 3, 0] + values[2, 10, 3, 0])
    arithmetic = device.lookup("id_w", 0.5 * (axes["l_um"][1] + axes["l_um"][2]), axes["vgs_v"][10],
                               axes["vds_v"][3], 0.0)
    assert arithmetic != pytest.approx(linear_middle, rel=1e-3)


def test_random_points_match_reference(device):
    points = random_points(device, 2000, SEED)
    for name in ("id_w", "cgg_w", "vth_v", "gm_cgg"):
        assert np.allclose(device.lookup(name, *points), reference(device, name, points), rtol=1e-12, atol=0)


def test_ratio_is_formed_on_the_grid(device):
    axes = device.axes
    gain = device.data["gm_w"] / device.data["gds_w"]
    assert device.lookup("gm_w/gds_w", axes["l_um"][2], axes["vgs_v"][9], axes["vds_v"][4], axes["vsb_v"][1]) == (
        gain[2, 9, 4, 1])
    vgs = 0.5 * (axes["vgs_v"][9] + axes["vgs_v"][10])
    expected = 0.5 * (gain[2, 9, 4, 1] + gain[2, 10, 4, 1])
    value = device.lookup("gm_w/gds_w", axes["l_um"][2], vgs, axes["vds_v"][4], axes["vsb_v"][1])
    assert value == pytest.approx(expected, rel=1e-12)
    parts = (device.lookup("gm_w", axes["l_um"][2], vgs, axes["vds_v"][4], axes["vsb_v"][1])
             / device.lookup("gds_w", axes["l_um"][2], vgs, axes["vds_v"][4], axes["vsb_v"][1]))
    assert value != pytest.approx(parts, rel=1e-6)
    inverse = device.lookup("id_w/gm_w", axes["l_um"][0], axes["vgs_v"][12], axes["vds_v"][5], 0.0)
    assert inverse == device.data["id_w"][0, 12, 5, 0] / device.data["gm_w"][0, 12, 5, 0]


def test_ratio_with_a_noise_part(device):
    axes = device.axes
    value = device.lookup("sth_w/gm_w", axes["l_um"][1], axes["vgs_v"][8], axes["vds_v"][3], 0.0)
    assert value == device.noise["sth_w"][1, 8, 3, 0] / device.data["gm_w"][1, 8, 3, 0]
    with pytest.raises(TableError, match="vsb_v"):
        device.lookup("sth_w/gm_w", axes["l_um"][1], axes["vgs_v"][8], axes["vds_v"][3], 0.6)


def test_broadcasting_shapes(device):
    length = np.array([[0.15], [0.5], [2.0]])
    vgs = np.array([0.4, 0.8, 1.2, 1.6])
    result = device.lookup("gm_id", length, vgs, 0.9)
    assert isinstance(result, np.ndarray) and result.shape == (3, 4)
    assert result[1, 2] == device.lookup("gm_id", 0.5, 1.2, 0.9)
    scalar = device.lookup("id_w", 1.0, 0.9, 0.9, 0.6)
    assert isinstance(scalar, np.ndarray) and scalar.shape == ()
    assert device.lookup("id_w", [1.0], 0.9, 0.9).shape == (1,)
    assert device.lookup("id_w", 1.0, np.full((2, 3, 5), 0.9), [0.3, 0.6, 0.9, 1.2, 1.5], 0.0).shape == (2, 3, 5)
    with pytest.raises(TableError, match="broadcast"):
        device.lookup("id_w", [1.0, 2.0], [0.5, 0.6, 0.7], 0.9)


def test_one_call_of_many_points(device):
    points = random_points(device, 10 ** 5, SEED + 1)
    result = device.lookup("id_w", *points)
    assert result.shape == (10 ** 5,)
    assert np.allclose(result, reference(device, "id_w", points), rtol=1e-12, atol=0)


def test_noise_between_several_noise_vsb_values(tmp_path):
    device = load_table(write_ekv(tmp_path, noise_vsb_v=(0.0, 0.6)))
    axes = device.axes
    gamma = device.noise["gamma"]
    value = device.lookup("gamma", axes["l_um"][2], axes["vgs_v"][6], axes["vds_v"][3], 0.3)
    assert value == pytest.approx(0.5 * (gamma[2, 6, 3, 0] + gamma[2, 6, 3, 1]), rel=1e-12)
    assert device.lookup("gamma", axes["l_um"][2], axes["vgs_v"][6], axes["vds_v"][3], 0.6) == gamma[2, 6, 3, 1]
    with pytest.raises(TableError, match=r"vsb_v = 0\.600001.*noise grid range is 0 V to 0\.6 V"):
        device.lookup("gamma", axes["l_um"][2], axes["vgs_v"][6], axes["vds_v"][3], 0.600001)


# FORWARD LOOKUP FAILURES

EDGE_CASES = [(axis, side) for axis in AXES for side in ("low", "high")]


def edge_point(device, axis, side, step):
    """A mid-grid point with axis moved to its low or high edge, then step beyond it (outward)."""
    point = {"l_um": 1.0, "vgs_v": 0.85, "vds_v": 0.75, "vsb_v": 0.3}
    nodes = device.axes[axis]
    edge = nodes[0] if side == "low" else nodes[-1]
    if axis == "l_um":
        point[axis] = edge * (1 - step) if side == "low" else edge * (1 + step)
    else:
        point[axis] = edge - step if side == "low" else edge + step
    return point


@pytest.mark.parametrize("axis, side", EDGE_CASES)
def test_just_past_each_edge_fails_naming_the_axis(device, axis, side):
    point = edge_point(device, axis, side, 1e-6)
    nodes = device.axes[axis]
    unit = table.UNITS[axis]
    expected = (rf"{axis} = {re.escape(str(point[axis]))} is outside .*{re.escape(f'{nodes[0]:g} {unit}')} to "
                rf"{re.escape(f'{nodes[-1]:g} {unit}')}")
    with pytest.raises(TableError, match=expected):
        device.lookup("id_w", **point)
    with pytest.raises(TableError, match=rf"^{axis} = "):
        device.lookup("cgg_w/gm_w", **point)


@pytest.mark.parametrize("axis, side", EDGE_CASES)
def test_exactly_on_each_edge_passes(device, axis, side):
    point = edge_point(device, axis, side, 0.0)
    value = device.lookup("cgg_w", **point)
    assert np.isfinite(value)
    assert value == pytest.approx(reference(device, "cgg_w", [point[axis] for axis in AXES])[0], rel=1e-12)


def test_one_bad_point_among_many_fails(device):
    vgs = np.linspace(0.1, 1.7, 50)
    vgs[17] = 1.95
    with pytest.raises(TableError, match=r"vgs_v = 1\.95 \(point 17; 1 of 50 points outside\)"):
        device.lookup("id_w", 1.0, vgs, 0.9)


@pytest.mark.parametrize("axis", AXES)
def test_nan_input_fails_naming_the_axis(device, axis):
    point = {"l_um": [1.0, 2.0], "vgs_v": [0.85, 0.9], "vds_v": [0.75, 0.8], "vsb_v": [0.3, 0.4]}
    point[axis] = [point[axis][0], np.nan]
    with pytest.raises(TableError, match=rf"{axis} is NaN at 1 of 2 points"):
        device.lookup("id_w", **point)


@pytest.mark.parametrize("name", ["gm_x", "gm_w/foo", "gm_w/gds_w/id_w", "", "GM_W", None])
def test_unknown_quantity_fails(device, name):
    with pytest.raises(TableError, match=rf"unknown quantity {re.escape(repr(name))}.*known: id_w, gm_w"):
        device.lookup(name, 1.0, 0.9, 0.9)


def test_noise_at_vsb_off_the_noise_axis_fails(device):
    for name in NOISE_QUANTITIES:
        with pytest.raises(TableError, match=r"vsb_v = 0\.4 .*noise exists at vsb_v = 0 V only"):
            device.lookup(name, 1.0, 0.9, 0.9, 0.4)
    assert np.isfinite(device.lookup("gamma", 1.0, 0.9, 0.9, 0.0))


# INVERSE LOOKUP

def test_round_trip(device):
    generator = np.random.default_rng(SEED + 2)
    count = 500
    length, _, vds, vsb = random_points(device, count, SEED + 3, vds_low_v=device.axes["vds_v"][1])
    low, high = device.gm_id_range(length, vds, vsb)
    target = low + generator.uniform(0.0, 1.0, count) * (high - low)
    vgs = device.vgs_for(target, length, vds, vsb)
    assert vgs.shape == (count,)
    assert np.allclose(device.lookup("gm_id", length, vgs, vds, vsb), target, rtol=1e-9, atol=0)


def test_round_trip_on_a_monotonic_curve_gives_back_the_bias(device):
    length, _, vds, vsb = random_points(device, 300, SEED + 4, vds_low_v=device.axes["vds_v"][1])
    vgs = np.random.default_rng(SEED + 5).uniform(0.3, 1.7, 300)
    target = device.lookup("gm_id", length, vgs, vds, vsb)
    assert np.allclose(device.vgs_for(target, length, vds, vsb), vgs, rtol=0, atol=1e-9)


def test_reachable_range_between_nodes(device):
    axes = device.axes
    middle = np.sqrt(axes["l_um"][1] * axes["l_um"][2])
    column = 0.5 * (device.data["gm_id"][1, :, 3, 1] + device.data["gm_id"][2, :, 3, 1])
    low, high = device.gm_id_range(middle, axes["vds_v"][3], axes["vsb_v"][1])
    assert low == pytest.approx(column.min(), rel=1e-12)
    assert high == pytest.approx(column.max(), rel=1e-12)


@pytest.mark.parametrize("l_index, vds_index, vsb_index", [(0, 1, 0), (2, 3, 1), (3, 6, 2)])
def test_targets_past_the_reachable_range_fail(device, l_index, vds_index, vsb_index):
    axes = device.axes
    point = {"l_um": axes["l_um"][l_index], "vds_v": axes["vds_v"][vds_index], "vsb_v": axes["vsb_v"][vsb_index]}
    column = device.data["gm_id"][l_index, :, vds_index, vsb_index]
    high, low = column.max(), column.min()
    assert device.vgs_for(high, **point) == axes["vgs_v"][np.argmax(column)]
    assert device.vgs_for(low, **point) == axes["vgs_v"][-1]
    reachable = rf"reachable range {re.escape(f'{low:g}')} S/A to {re.escape(f'{high:g}')} S/A"
    for target in (high * (1 + 1e-6), low * (1 - 1e-6)):
        with pytest.raises(TableError, match=rf"gm_id = {re.escape(str(target))} .*{reachable}"):
            device.vgs_for(target, **point)
        with pytest.raises(TableError, match=rf"gm_id = {re.escape(str(target))}"):
            device.at_gm_id("id_w", target, **point)


def test_gm_id_undefined_at_zero_vds_fails(device):
    for vds in (0.0, 0.5 * device.axes["vds_v"][1]):
        with pytest.raises(TableError, match=r"gm_id .* undefined .*vds_v = "):
            device.vgs_for(15.0, 1.0, vds)


@pytest.mark.parametrize("axis", ["l_um", "vds_v", "vsb_v"])
def test_inverse_lookup_outside_the_grid_fails(device, axis):
    point = {"l_um": 1.0, "vds_v": 0.9, "vsb_v": 0.0}
    point[axis] = device.axes[axis][-1] * (1 + 1e-6)
    with pytest.raises(TableError, match=rf"^{axis} = "):
        device.vgs_for(15.0, **point)
    with pytest.raises(TableError, match="gm_id is NaN"):
        device.vgs_for(np.nan, 1.0, 0.9)


def test_plateau_with_ripple_gives_the_strong_inversion_crossing(tmp_path):
    curve = [28.0, 28.6, 27.6, 28.6, 27.6, 28.6, 20.0, 12.0, 8.0, 6.0, 5.0, 4.3, 3.8, 3.4, 3.0, 2.8, 2.6, 2.4, 2.2]
    device = curve_table(tmp_path, curve)
    vgs_axis = device.axes["vgs_v"]
    for target in (28.0, 28.6, 27.6, 28.3):
        expected = vgs_axis[5] + (28.6 - target) / (28.6 - 20.0) * (vgs_axis[6] - vgs_axis[5])
        assert device.vgs_for(target, 1.0, 0.9) == pytest.approx(expected, abs=1e-12)
    assert device.vgs_for(2.2, 1.0, 0.9) == vgs_axis[-1]


def test_leakage_side_is_not_reachable(tmp_path):
    curve = [1.0, 10.0, 25.0, 29.0, 29.5, 28.0, 20.0, 12.0, 8.0, 6.0, 5.0, 4.3, 3.8, 3.4, 3.0, 2.8, 2.6, 2.4, 2.2]
    device = curve_table(tmp_path, curve)
    vgs_axis = device.axes["vgs_v"]
    expected = vgs_axis[7] + (12.0 - 10.0) / (12.0 - 8.0) * (vgs_axis[8] - vgs_axis[7])
    assert device.vgs_for(10.0, 1.0, 0.9) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(TableError, match=r"gm_id = 1\.5 .*reachable range 2\.2 S/A to 29\.5 S/A"):
        device.vgs_for(1.5, 1.0, 0.9)


def test_unequal_targets_in_both_orders(device):
    targets = np.array([22.0, 6.0, 12.0])
    lengths = np.array([0.3, 4.0, 0.15])
    single = [float(device.vgs_for(target, length, 0.9)) for target, length in zip(targets, lengths)]
    assert len(set(single)) == 3
    forward = device.vgs_for(targets, lengths, 0.9)
    backward = device.vgs_for(targets[::-1], lengths[::-1], 0.9)
    assert list(forward) == single
    assert list(backward) == single[::-1]
    same_length = device.vgs_for([6.0, 22.0], 1.0, 0.9)
    swapped = device.vgs_for([22.0, 6.0], 1.0, 0.9)
    assert same_length[0] > same_length[1]
    assert list(swapped) == list(same_length[::-1])


def test_at_gm_id(device):
    axes = device.axes
    length, vds, vsb = np.array([0.3, 1.0, 4.0]), np.array([0.6, 0.9, 1.5]), np.array([0.0, 0.6, 0.0])
    target = np.array([18.0, 10.0, 5.0])
    vgs = device.vgs_for(target, length, vds, vsb)
    for name in ("id_w", "gm_cgg", "gm_w/gds_w", "cgg_w/gm_w"):
        assert np.array_equal(device.at_gm_id(name, target, length, vds, vsb),
                              device.lookup(name, length, vgs, vds, vsb))
    assert np.allclose(device.at_gm_id("gm_id", target, length, vds, vsb), target, rtol=1e-9, atol=0)
    assert device.at_gm_id("id_w", target[:, None], length, vds, vsb).shape == (3, 3)
    with pytest.raises(TableError, match="vsb_v = 0.6"):
        device.at_gm_id("gamma", target, length, vds, vsb)
    assert np.isfinite(device.at_gm_id("gamma", 10.0, 1.0, 0.9)).all()
    with pytest.raises(TableError, match="unknown quantity 'gm'"):
        device.at_gm_id("gm", 10.0, axes["l_um"][0], 0.9)


# LOADER FAILURES

def test_garbled_file_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt.npz"
    path.write_bytes(np.random.default_rng(SEED).bytes(4096))
    with pytest.raises(TableError, match=r"not a readable NumPy archive"):
        load_table(path)


def test_truncated_table_fails(tmp_path):
    path = write_ekv(tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2])
    with pytest.raises(TableError, match=r"not a readable NumPy archive"):
        load_table(path)


def test_table_with_damaged_data_fails(tmp_path):
    path = write_ekv(tmp_path)
    content = bytearray(path.read_bytes())
    middle = len(content) // 2
    content[middle:middle + 64] = np.random.default_rng(SEED).bytes(64)
    path.write_bytes(bytes(content))
    with pytest.raises(TableError, match=r"not a readable NumPy archive"):
        load_table(path)


def test_table_with_a_broken_compressed_stream_fails(tmp_path):
    path = write_ekv(tmp_path)
    content = bytearray(path.read_bytes())
    with zipfile.ZipFile(path) as archive:
        member = archive.getinfo("gm_w.npy")
    header = member.header_offset
    name_length, extra_length = struct.unpack("<HH", content[header + 26:header + 30])
    # a final deflate block of the reserved type 3
    content[header + 30 + name_length + extra_length] = 0b111
    path.write_bytes(bytes(content))
    with pytest.raises(TableError, match=r"not a readable NumPy archive"):
        load_table(path)


def test_table_with_a_garbled_array_header_fails(tmp_path):
    path = write_ekv(tmp_path)
    arrays = saved_arrays(path)
    del arrays["gm_w"]
    np.savez_compressed(path, **arrays)
    header = b"{'descr': '<f8', 'fortran_order': False, 'shape': (4, 19,"
    with zipfile.ZipFile(path, "a") as archive:
        archive.writestr("gm_w.npy", b"\x93NUMPY\x01\x00" + struct.pack("<H", len(header)) + header)
    with pytest.raises(TableError, match=r"not a readable NumPy archive"):
        load_table(path)


def test_damage_anywhere_fails_or_leaves_the_data_intact(tmp_path):
    path = write_ekv(tmp_path)
    content = path.read_bytes()
    original = load_table(path)
    generator = np.random.default_rng(SEED)
    failures = 0
    for _ in range(DAMAGE_TRIALS):
        damaged = bytearray(content)
        position = int(generator.integers(0, len(content) - 16))
        damaged[position:position + 16] = generator.bytes(16)
        path.write_bytes(bytes(damaged))
        try:
            loaded = load_table(path)
        except TableError:
            failures += 1
            continue
        for name in AXES + QUANTITIES:
            source = loaded.axes if name in AXES else loaded.data
            expected = original.axes if name in AXES else original.data
            assert np.array_equal(source[name], expected[name], equal_nan=True)
    assert failures > DAMAGE_TRIALS // 2


def saved_arrays(path):
    with np.load(path, allow_pickle=False) as archive:
        return {name: archive[name] for name in archive.files}


def test_table_with_an_array_missing_fails(tmp_path):
    path = write_ekv(tmp_path)
    arrays = saved_arrays(path)
    del arrays["gm_w"]
    np.savez_compressed(path, **arrays)
    with pytest.raises(TableError, match=r"has no gm_w"):
        load_table(path)


@pytest.mark.parametrize("text, message", [("{\"device\": \"nfet_01v8\", ", "garbled metadata"),
                                           ("[1, 2]", "metadata is not a mapping"),
                                           ("{\"device\": \"nfet_01v8\"}", "metadata has no format, model, corner")])
def test_garbled_metadata_fails(tmp_path, text, message):
    path = write_ekv(tmp_path)
    arrays = saved_arrays(path)
    arrays["meta"] = np.array(text)
    np.savez_compressed(path, **arrays)
    with pytest.raises(TableError, match=message):
        load_table(path)


def test_missing_corner_names_device_and_corner(tmp_path):
    write_ekv(tmp_path)
    assert load_corner(tmp_path, "nfet_01v8", "tt").corner == "tt"
    with pytest.raises(TableError, match=r"no table for nfet_01v8 at corner ss"):
        load_corner(tmp_path, "nfet_01v8", "ss")
    with pytest.raises(TableError, match=r"no table for pfet_01v8 at corner tt"):
        load_corner(tmp_path, "pfet_01v8", "tt")


def test_metadata_of_another_corner_fails(tmp_path):
    write_ekv(tmp_path, corner="ff", name="tt")
    with pytest.raises(TableError, match=r"holds nfet_01v8 at ff, not nfet_01v8 at tt"):
        load_corner(tmp_path, "nfet_01v8", "tt")


def test_failed_write_leaves_no_file(tmp_path):
    data, noise = ekv_arrays()
    data["gm_w"] = data["gm_w"][:, :-1]
    folder = tmp_path / "luts"
    path = table.table_path(folder, "nfet_01v8", "tt")
    with pytest.raises(TableError, match=r"gm_w has shape"):
        write_table(path, GRID, data, noise, [0.0], meta())
    assert not folder.exists() or os.listdir(folder) == []
    write_ekv(folder)
    data["id_w"] = np.full_like(data["id_w"], np.nan)
    data["gm_w"] = ekv_arrays()[0]["gm_w"]
    before = path.read_bytes()
    with pytest.raises(TableError, match=r"id_w holds values that are not finite"):
        write_table(path, GRID, data, noise, [0.0], meta())
    assert os.listdir(folder) == [path.name]
    assert path.read_bytes() == before


# THROUGHPUT

def test_lookup_throughput(tmp_path):
    device = load_table(write_ekv(tmp_path, grid=LUT_GRID))
    points = random_points(device, THROUGHPUT_POINTS, SEED + 6)
    start = time.perf_counter()
    result = device.lookup("gm_w/gds_w", *points)
    elapsed = time.perf_counter() - start
    assert result.shape == (THROUGHPUT_POINTS,) and np.isfinite(result).all()
    print(f"\nlookup_points_per_s = {THROUGHPUT_POINTS / elapsed:.3g}")


# CURRENT DENSITY

def test_vgs_for_current_returns_the_grid_vgs(device):
    l_um, vds = device.axes["l_um"][2], device.axes["vds_v"][-3]
    vgs = device.axes["vgs_v"][12]
    id_w = float(device.lookup("id_w", l_um, vgs, vds))
    assert float(device.vgs_for_current(id_w, l_um, vds)) == pytest.approx(vgs, abs=1e-9)


def test_vgs_for_current_between_nodes_reproduces_the_current(device):
    l_um, vds = device.axes["l_um"][3], device.axes["vds_v"][-2]
    vgs = 0.5 * (device.axes["vgs_v"][9] + device.axes["vgs_v"][10])
    id_w = float(device.lookup("id_w", l_um, vgs, vds))
    found = float(device.vgs_for_current(id_w, l_um, vds))
    assert float(device.lookup("id_w", l_um, found, vds)) == pytest.approx(id_w, rel=0.02)


@pytest.mark.parametrize("scale", [1e-3, 1e3])
def test_vgs_for_current_outside_the_table_fails(device, scale):
    l_um, vds = device.axes["l_um"][2], device.axes["vds_v"][-3]
    column = device.lookup("id_w", l_um, device.axes["vgs_v"], vds)
    target = column[column > 0][0] * scale if scale < 1 else column[-1] * scale
    with pytest.raises(TableError, match="lies outside"):
        device.vgs_for_current(target, l_um, vds)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_vgs_for_current_with_reach_clips_each_point_and_marks_it(device, order):
    l_um, vds = device.axes["l_um"][2], device.axes["vds_v"][-3]
    column = device.lookup("id_w", l_um, device.axes["vgs_v"], vds)
    inside = float(device.lookup("id_w", l_um, device.axes["vgs_v"][12], vds))
    targets = np.array([inside, column[-1] * 1e3])[list(order)]
    reach = []
    found = device.vgs_for_current(targets, l_um, vds, reach=reach)
    within = reach[0]
    assert list(within) == [targets[index] == inside for index in range(2)]
    assert found[within][0] == pytest.approx(device.axes["vgs_v"][12], abs=1e-9)
    assert found[~within][0] == pytest.approx(device.axes["vgs_v"][-1], abs=1e-9)


def test_vgs_for_current_of_many_points_matches_each_alone(device):
    l_um = device.axes["l_um"][[0, 2, 3]]
    vds = device.axes["vds_v"][[-2, -3, -4]]
    densities = np.array([float(device.lookup("id_w", length, device.axes["vgs_v"][index] + 0.01, drain))
                          for length, index, drain in zip(l_um, (5, 9, 14), vds)])
    together = device.vgs_for_current(densities, l_um, vds)
    alone = [float(device.vgs_for_current(density, length, drain))
             for density, length, drain in zip(densities, l_um, vds)]
    assert together == pytest.approx(alone, abs=1e-12)
