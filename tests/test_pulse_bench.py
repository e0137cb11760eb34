import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import tomllib
from scipy.optimize import brentq

from bocage_gmid import kit, loopcalc, netlist, ngspice, pulse

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pulse.sp"
STANDIN = ROOT / "tests" / "cases" / "pulse_standin.spice"
FRONT_STANDIN = ROOT / "tests" / "cases" / "bench_front_standin.spice"
REFERENCE_STANDIN = ROOT / "tests" / "cases" / "bench_reference_standin.spice"
SIZES = ROOT / "design" / "sizes.json"
LIMITS = ROOT / "signoff" / "csa_channel.limits.toml"
VDD_V = 1.8
CHARGE_FC = 10
EDGE_S = 10e-9
TARGET_S = 1e-6

# stand-in shaper: RS_OHM * CD_F is 1 us, so each code's scale is its tau in us
CF_F = 100e-15
RS_OHM = 250e3
CD_F = 4e-12
RATIO = math.e                    # Rf/Rs, a gain of one at the peak
VREF_CSA_V = 0.19                 # levels of the stand-in references
VREF_SH_V = 0.962
TOLERANCE = 0.02                  # relative, bench against the closed form
SLOPE_MV_FC = 10.0                # synthetic peaks of the nonlinearity cases
WAVEFORM_TAU_S = 1e-6             # synthetic CR-RC of the ringing cases, peaking at tau
WAVEFORM_PEAK_V = 0.5
WAVEFORM_STOP_S = 2e-6
EARLY_S = (1.3e-6, 1.4e-6)        # start and end of a synthetic rebound
LATE_S = (1.9e-6, 2.0e-6)         # ends on the window's last sample
FIGURES = ("trim_code", "trim_at_end", "trim_peaking_us", "baseline_v", "baseline_drift_mv",
           "csa_out_after_reset_v", "vref_csa_v", "vref_sh_v", "gain_mv_fc", "peaking_us", "csa_out_min_v",
           "csa_out_max_v")


def linear(first_us, step_us):
    return tuple(round(first_us + step_us * code, 6) for code in range(8))


# tau of each code in us, the code the search must end on and its flag
SEARCH_CASES = {
    "below_nearer_3_4": (linear(0.73, 0.08), 3, 0),
    "above_nearer_3_4": (linear(0.71, 0.08), 4, 0),
    "below_nearer_5_6": (linear(0.68, 0.06), 5, 0),
    "above_nearer_5_6": (linear(0.66, 0.06), 6, 0),
    "below_nearer_6_7": (linear(0.63, 0.06), 6, 0),
    "above_nearer_0_1": (linear(0.94, 0.08), 1, 0),
    "below_nearer_0_1": (linear(0.98, 0.08), 0, 1),
    "all_above": (linear(1.10, 0.08), 0, 1),
    "all_below": (linear(0.55, 0.05), 7, 1),
}
MEASURED_CASE = "below_nearer_3_4"
TEMPERATURE_TC1 = 2e-3            # per K on Rs and Rf alike, so the gain holds and tau follows
HOT_C = 100

MUTATIONS = {
    "charge doubled": ("let drive = -$charge*1f/charge_step", "let drive = -$charge*2f/charge_step"),
    "reset edge for the injection edge": ("let t_middle = t_inject + t_edge/2",
                                          "let t_middle = @vrst[pulse][2] + t_edge/2"),
}
TEMPERATURE_MUTATION = ("option temp=27\n", "")
INNER_NODESET_LINE = re.compile(r"^\.nodeset\b.*\bxdut\..*\n", re.MULTILINE | re.IGNORECASE)


# CLOSED FORM

def crrc_step(t_s, tau_s):
    """Step response of the CR-RC with both time constants tau, per volt of CSA step."""
    t = np.maximum(t_s, 0.0)
    return RATIO * t / tau_s * np.exp(-t / tau_s)


def crrc_peak(tau_s, charge_fc):
    """Peak magnitude in V and its time from the middle of the injection edge, for the CSA step of charge_fc
    through Cf rising over EDGE_S; the ramp response peaks where the step response has equal values one
    edge apart."""
    step_v = charge_fc * 1e-15 / CF_F
    t_peak = brentq(lambda t: crrc_step(t, tau_s) - crrc_step(t - EDGE_S, tau_s), tau_s, tau_s + EDGE_S,
                    xtol=1e-15)
    integral = lambda t: (RATIO * tau_s * (1 - np.exp(-t / tau_s) * (1 + t / tau_s)) if t > 0 else 0.0)
    peak = step_v * (integral(t_peak) - integral(t_peak - EDGE_S)) / EDGE_S
    return peak, t_peak - EDGE_S / 2


def expected_code(taus_us):
    peaking = [crrc_peak(tau * 1e-6, CHARGE_FC)[1] for tau in taus_us]
    return min(range(8), key=lambda code: abs(peaking[code] - TARGET_S))


# DECKS

def bench_body():
    if not BENCH.is_file():
        pytest.fail(f"pulse bench not found: {BENCH}")
    return "\n".join(BENCH.read_text().splitlines()[1:]) + "\n"


def standin_core():
    """The ideal stand-in of front renamed standin_front, for the stand-in front that adds the references."""
    text = STANDIN.read_text()
    renamed = re.sub(r"^\.subckt front\b", ".subckt standin_front", text, flags=re.MULTILINE)
    renamed = re.sub(r"^\.ends front\b", ".ends standin_front", renamed, flags=re.MULTILINE)
    if renamed.count("standin_front") != 2:
        pytest.fail(f"{STANDIN} no longer holds one subcircuit front")
    return renamed


def standin_deck(taus_us, body, temp_c=27, tc1=0.0):
    # the bench's start values on inner nets name nodes of the real cells, which the stand-in does not have
    body = INNER_NODESET_LINE.sub("", body)
    values = {"cf": CF_F, "cd": CD_F, "cd2": CD_F / RATIO, "rs": RS_OHM, "rf": RS_OHM * RATIO, "tc1": tc1,
              "vref_csa": VREF_CSA_V, "vref_sh": VREF_SH_V}
    values.update({f"scale{code}": tau for code, tau in enumerate(taus_us)})
    parameters = " ".join(f"standin_{name}={value!r}" for name, value in values.items())
    return (f"Pulse bench on the ideal stand-in\n.param vdd={VDD_V}\n.temp {temp_c}\n.param {parameters}\n"
            f"{standin_core()}\n.include {FRONT_STANDIN}\n.include {REFERENCE_STANDIN}\n" + body)


def run_standin(folder, taus_us, body=None, **conditions):
    log = ngspice.run(standin_deck(taus_us, body or bench_body(), **conditions), folder, "run")
    return log, loopcalc.read_figures(log, FIGURES)


def closed_form_mismatches(figures, taus_us, factor=1.0):
    """Gain and peaking time off the closed form of the code that the bench used, tau scaled by factor."""
    code = int(figures["trim_code"])
    if code != figures["trim_code"] or not 0 <= code <= 7:
        return [f"trim_code = {figures['trim_code']:g} is not a code"]
    peak_v, peaking_s = crrc_peak(taus_us[code] * 1e-6 * factor, CHARGE_FC)
    expected = {"gain_mv_fc": 1e3 * peak_v / CHARGE_FC, "peaking_us": 1e6 * peaking_s}
    return [f"{name} = {figures[name]:.6g}, closed form {value:.6g}" for name, value in expected.items()
            if abs(figures[name] / value - 1) > TOLERANCE]


# BENCH AGAINST THE CLOSED FORM

@pytest.mark.ngspice
def test_bench_matches_closed_form(tmp_path):
    taus, code, _ = SEARCH_CASES[MEASURED_CASE]
    body = bench_body()
    log, figures = run_standin(tmp_path, taus, body)
    tau_s = taus[code] * 1e-6
    peak_v, peaking_s = crrc_peak(tau_s, CHARGE_FC)
    print(f"bench gain {figures['gain_mv_fc']:.5g} mV/fC, peaking {figures['peaking_us']:.5g} us; "
          f"closed form {1e3 * peak_v / CHARGE_FC:.5g} mV/fC, {1e6 * peaking_s:.5g} us")
    assert figures["trim_code"] == code
    assert not closed_form_mismatches(figures, taus)

    # the levels the bench prints beside the figures
    assert figures["vref_csa_v"] == pytest.approx(VREF_CSA_V, abs=1e-6)
    assert figures["vref_sh_v"] == pytest.approx(VREF_SH_V, abs=1e-6)
    assert figures["baseline_v"] == pytest.approx(VREF_SH_V, abs=1e-3)
    assert abs(figures["baseline_drift_mv"]) < 0.01
    assert figures["csa_out_after_reset_v"] == pytest.approx(VREF_CSA_V, abs=1e-3)
    assert figures["csa_out_min_v"] == pytest.approx(VREF_CSA_V, abs=1e-3)
    assert figures["csa_out_max_v"] == pytest.approx(VREF_CSA_V + 50e-15 / CF_F, rel=TOLERANCE)

    # an ideal channel is linear
    percent, _ = pulse.nonlinearity(pulse.CHARGES_FC, pulse.read_peaks(log))
    assert percent < 0.05


@pytest.mark.ngspice
def test_post_script_on_standin_run_finds_no_ringing(tmp_path):
    taus = SEARCH_CASES[MEASURED_CASE][0]
    log, _ = run_standin(tmp_path, taus)
    (tmp_path / pulse.LOG_NAME).write_text(log)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = loopcalc.read_figures(result.stdout, ("inl_pct", "inl_worst_fc", "ringing_pct"))
    print(f"stand-in: ringing_pct {figures['ringing_pct']:.6g}, inl_pct {figures['inl_pct']:.6g}")
    assert 0 <= figures["ringing_pct"] < 0.01
    assert figures["inl_pct"] < 0.05

    # the bench wrote the difference at 50 fC, a falling pulse inside the measurement window
    times, values = pulse.read_waveform((tmp_path / pulse.WAVEFORM_NAME).read_text())
    assert times[-1] == pytest.approx(2e-6)
    assert 1000 * -values.min() == pytest.approx(pulse.read_peaks(log)[-1], rel=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("mutation", MUTATIONS)
def test_closed_form_check_catches_mutated_bench(tmp_path, mutation):
    taus = SEARCH_CASES[MEASURED_CASE][0]
    body = bench_body()
    old, new = MUTATIONS[mutation]
    if body.count(old) != 1:
        pytest.fail(f"benches/pulse.sp no longer holds '{old}'; the mutation no longer applies")

    # the unchanged bench must pass in the same place, so that a failed run of the mutant means the mutant
    _, control = run_standin(tmp_path / "control", taus, body)
    assert not closed_form_mismatches(control, taus)

    try:
        _, figures = run_standin(tmp_path / "mutant", taus, body.replace(old, new))
    except (ngspice.SimulationError, loopcalc.LoopCalcError):
        return
    mismatches = closed_form_mismatches(figures, taus)
    print(f"{mutation}: {mismatches}")
    assert mismatches


def test_closed_form_peak_of_a_short_edge():
    # a ramp much shorter than tau peaks at about (Rf/Rs)/e of the step, at tau
    peak_v, peaking_s = crrc_peak(1e-6, CHARGE_FC)
    assert peak_v == pytest.approx(CHARGE_FC * 1e-15 / CF_F, rel=1e-4)
    assert peaking_s == pytest.approx(1e-6, rel=1e-4)


# TRIM SEARCH

def test_search_cases_are_what_they_say():
    for name, (taus, code, _) in SEARCH_CASES.items():
        assert expected_code(taus) == code, name
        if "nearer" in name:
            low, high = (int(part) for part in name.split("_")[-2:])
            peaking = [crrc_peak(taus[c] * 1e-6, CHARGE_FC)[1] for c in (low, high)]
            assert peaking[0] < TARGET_S < peaking[1], name
            distances = (TARGET_S - peaking[0], peaking[1] - TARGET_S)
            assert abs(distances[0] - distances[1]) > 0.01e-6, name


@pytest.mark.ngspice
@pytest.mark.parametrize("case", SEARCH_CASES)
def test_search_picks_nearest_code(tmp_path, case):
    taus, code, at_end = SEARCH_CASES[case]
    _, figures = run_standin(tmp_path, taus)
    print(f"{case}: trim_code {figures['trim_code']:g}, trim_at_end {figures['trim_at_end']:g}, "
          f"trim_peaking_us {figures['trim_peaking_us']:.5g}")
    assert figures["trim_code"] == code
    assert figures["trim_at_end"] == at_end
    assert figures["trim_peaking_us"] == pytest.approx(1e6 * crrc_peak(taus[code] * 1e-6, CHARGE_FC)[1],
                                                       rel=TOLERANCE)


@pytest.mark.ngspice
def test_search_at_27_c_then_measures_at_corner_temperature(tmp_path):
    taus, code, _ = SEARCH_CASES[MEASURED_CASE]
    factor = 1 + TEMPERATURE_TC1 * (HOT_C - 27)
    hot_code = expected_code([tau * factor for tau in taus])
    assert hot_code != code

    body = bench_body()
    _, figures = run_standin(tmp_path / "bench", taus, body, temp_c=HOT_C, tc1=TEMPERATURE_TC1)
    assert figures["trim_code"] == code
    assert figures["trim_peaking_us"] == pytest.approx(1e6 * crrc_peak(taus[code] * 1e-6, CHARGE_FC)[1],
                                                       rel=TOLERANCE)
    assert not closed_form_mismatches(figures, taus, factor)

    # without the switch to 27 C the search runs hot and ends elsewhere
    old, new = TEMPERATURE_MUTATION
    if body.count(old) != 1:
        pytest.fail("benches/pulse.sp no longer switches to 27 C once; the mutation no longer applies")
    _, hot = run_standin(tmp_path / "mutant", taus, body.replace(old, new), temp_c=HOT_C, tc1=TEMPERATURE_TC1)
    assert hot["trim_code"] == hot_code


# NONLINEARITY

def perturbed_for(target_pct, index, sign):
    """Peaks on a line of SLOPE_MV_FC with one peak moved so that the fit gives target_pct, by hand: moving
    peak j by d tilts the fitted slope by d q_j / S, leaves d (1 - q_j^2 / S) at j and less elsewhere."""
    charges = np.array(pulse.CHARGES_FC, dtype=float)
    sum_squares = charges @ charges
    qj, top = charges[index], charges.max()
    kept = 1 - qj * qj / sum_squares
    share = target_pct / 100 * top
    if sign > 0:
        delta = share * SLOPE_MV_FC / (kept - share * qj / sum_squares)
    else:
        delta = -share * SLOPE_MV_FC / (kept + share * qj / sum_squares)
    peaks = SLOPE_MV_FC * charges
    peaks[index] += delta
    return charges, peaks


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("index", (0, -1))
@pytest.mark.parametrize("target_pct, inside", [(0.99, True), (1.01, False)])
def test_nonlinearity_just_inside_and_past_one_percent(target_pct, inside, index, sign):
    charges, peaks = perturbed_for(target_pct, index, sign)
    percent, worst = pulse.nonlinearity(charges, peaks)
    assert percent == pytest.approx(target_pct, rel=1e-9)
    assert bool(percent <= 1.0) is inside
    assert worst == charges[index]

    # the same peaks listed from the largest charge down
    assert pulse.nonlinearity(charges[::-1], peaks[::-1]) == pytest.approx((percent, worst))


# moves of the first and the last peak that leave the larger fitted deviation at one end, then the other
@pytest.mark.parametrize("first_mv, last_mv, worst_fc", [(0.6, 0.2, 5), (0.3, 0.8, 50)])
def test_nonlinearity_takes_the_larger_deviation(first_mv, last_mv, worst_fc):
    charges = np.array(pulse.CHARGES_FC, dtype=float)
    peaks = SLOPE_MV_FC * charges
    peaks[0] += first_mv
    peaks[-1] -= last_mv
    slope = np.linalg.lstsq(charges[:, None], peaks, rcond=None)[0][0]
    deviations = np.abs(peaks - slope * charges)
    ends = sorted((deviations[0], deviations[-1]))
    assert ends[0] < 0.8 * ends[1] and ends[0] > deviations[1:-1].max()
    percent, worst = pulse.nonlinearity(charges, peaks)
    assert worst == worst_fc
    assert percent == pytest.approx(100 * deviations.max() / (slope * 50), rel=1e-9)
    assert pulse.nonlinearity(charges[::-1], peaks[::-1]) == pytest.approx((percent, worst))


@pytest.mark.parametrize("charges, peaks, message", [
    ((5, 10), (50,), "2 charges against 1 peaks"),
    ((10,), (100,), "at least two distinct charges"),
    ((10, 10), (100, 100), "at least two distinct charges"),
    ((5, 10), (50, float("nan")), "not finite"),
    ((5, 10), (50, -100), "must be positive"),
])
def test_nonlinearity_rejects_bad_input(charges, peaks, message):
    with pytest.raises(pulse.PulseError, match=re.escape(message)):
        pulse.nonlinearity(charges, peaks)


# RINGING

def waveform_times():
    """A 20 ns grid with extra points at fixed random times, so that the steps are not uniform; it holds the
    peak at tau and the ends of the synthetic rebounds."""
    grid = np.linspace(0, WAVEFORM_STOP_S, 101)
    extra = np.random.default_rng(7).uniform(0, WAVEFORM_STOP_S, 60)
    return np.unique(np.round(np.concatenate([grid, extra, [WAVEFORM_TAU_S, *EARLY_S, *LATE_S]]), 15))


def crrc_magnitude(times):
    return WAVEFORM_PEAK_V * crrc_step(times, WAVEFORM_TAU_S) / RATIO * math.e


def with_rebound(times, magnitude, span_s, fraction):
    """magnitude, falling after its peak, made to rise by fraction of its peak over span_s and fall again from
    there in parallel to its old course, which puts exactly that rebound on a falling background."""
    start, end = (int(np.flatnonzero(np.isclose(times, edge, rtol=0, atol=1e-15))[0]) for edge in span_s)
    height = fraction * magnitude.max()
    changed = magnitude.copy()
    ramp = slice(start + 1, end + 1)
    changed[ramp] = magnitude[start] + height * (times[ramp] - times[start]) / (times[end] - times[start])
    changed[end + 1:] = magnitude[end + 1:] + magnitude[start] + height - magnitude[end]
    if changed.max() > magnitude.max():
        pytest.fail(f"a rebound of {fraction:g} over {span_s} rises above the peak")
    return changed


def waveform_text(times, values):
    rows = "".join(f" {time:.10e} {value: .10e} \n" for time, value in zip(times, values))
    return " time              excursion        \n" + rows


def test_crrc_waveform_has_no_rebound():
    times = waveform_times()
    magnitude = crrc_magnitude(times)
    assert np.ptp(np.diff(times)) > 10e-9
    percent, peak = pulse.rebound(-magnitude)
    assert percent == 0
    assert peak == pytest.approx(-WAVEFORM_PEAK_V, rel=1e-12)


@pytest.mark.parametrize("span_s", (EARLY_S, LATE_S), ids=("early", "late"))
@pytest.mark.parametrize("target_pct, inside", [(0.99, True), (1.01, False)])
def test_rebound_just_inside_and_past_one_percent(span_s, target_pct, inside):
    times = waveform_times()
    magnitude = with_rebound(times, crrc_magnitude(times), span_s, target_pct / 100)
    assert magnitude.max() == pytest.approx(WAVEFORM_PEAK_V, rel=1e-12)
    percent, _ = pulse.rebound(-magnitude)
    assert percent == pytest.approx(target_pct, rel=1e-9)
    assert bool(percent <= 1.0) is inside

    # a rising pulse of the same shape gives the same figure
    assert pulse.rebound(magnitude)[0] == pytest.approx(percent, rel=1e-12)


@pytest.mark.parametrize("early_pct, late_pct", [(1.01, 0.99), (0.99, 1.01)])
def test_rebound_takes_the_larger_of_two(early_pct, late_pct):
    times = waveform_times()
    magnitude = with_rebound(times, crrc_magnitude(times), EARLY_S, early_pct / 100)
    magnitude = with_rebound(times, magnitude, LATE_S, late_pct / 100)
    percent, _ = pulse.rebound(-magnitude)
    assert percent == pytest.approx(max(early_pct, late_pct), rel=1e-9)


@pytest.mark.parametrize("after_pct", (0, 0.5))
def test_rebound_before_the_peak_does_not_count(after_pct):
    times = waveform_times()
    magnitude = crrc_magnitude(times)
    if after_pct:
        magnitude = with_rebound(times, magnitude, EARLY_S, after_pct / 100)

    # a 10 % dip on the rising edge, 0.4 us to 0.6 us
    dip = np.clip(1 - np.abs(times - 0.5e-6) / 0.1e-6, 0, None)
    magnitude = magnitude - 0.1 * WAVEFORM_PEAK_V * dip
    rising = magnitude[times < WAVEFORM_TAU_S]
    assert np.max(rising - np.minimum.accumulate(rising)) > 0.09 * WAVEFORM_PEAK_V
    percent, _ = pulse.rebound(-magnitude)
    assert percent == pytest.approx(after_pct, rel=1e-9, abs=1e-12)


def test_rebound_after_an_undershoot_counts():
    times = waveform_times()
    magnitude = crrc_magnitude(times)
    # past the zero by 2 % of the peak at 1.5 us, back to zero at 1.7 us, then flat
    magnitude = np.where(times > 1.3e-6, 0.0, magnitude)
    undershoot = np.clip(1 - np.abs(times - 1.5e-6) / 0.2e-6, 0, None)
    magnitude = magnitude - 0.02 * WAVEFORM_PEAK_V * undershoot
    percent, _ = pulse.rebound(-magnitude)
    assert percent == pytest.approx(2.0, rel=1e-6)


def test_read_waveform_takes_uneven_times():
    times = waveform_times()
    read_times, values = pulse.read_waveform(waveform_text(times, -crrc_magnitude(times)))
    assert read_times == pytest.approx(times, rel=1e-9)
    assert values == pytest.approx(-crrc_magnitude(times), rel=1e-9, abs=1e-15)


GOOD_ROWS = " time excursion\n 0 0\n 1e-06 -0.5\n 2e-06 -0.4\n"


@pytest.mark.parametrize("text, message", [
    ("", "waveform file is empty"),
    ("\n  \n", "waveform file is empty"),
    (" time excursion\n", "0 time points"),
    (" time excursion\n 0 0\n 1e-06 -0.5\n", "2 time points"),
    (GOOD_ROWS.replace("time excursion", "time v(out)"), "header is 'time v(out)'"),
    (GOOD_ROWS.replace(" time excursion\n", ""), "header is '0 0'"),
    (GOOD_ROWS.replace("-0.5", "-0.5 -0.5"), "line 3: 3 fields"),
    (GOOD_ROWS.replace(" 2e-06 -0.4\n", " 2e-06\n"), "line 4: 1 fields"),
    (GOOD_ROWS.replace("-0.5", "-O.5"), "line 3: cannot read '1e-06 -O.5'"),
    (GOOD_ROWS.replace("-0.5", "nan"), "line 3: not finite"),
    (GOOD_ROWS.replace("2e-06", "1e-06"), "times do not rise"),
    (GOOD_ROWS.replace("2e-06", "5e-07"), "times do not rise"),
])
def test_read_waveform_rejects_missing_or_garbled(text, message):
    with pytest.raises(pulse.PulseError, match=re.escape(message)):
        pulse.read_waveform(text)


@pytest.mark.parametrize("values, message", [
    ((0.0, 0.0, 0.0), "holds no pulse"),
    ((0.0, -0.3, -0.5), "peaks at the end of its window"),
])
def test_rebound_rejects_no_pulse_or_late_peak(values, message):
    with pytest.raises(pulse.PulseError, match=re.escape(message)):
        pulse.rebound(values)


# LOG LINES AND POST SCRIPT

def peak_lines(peaks=None):
    peaks = peaks or {charge: SLOPE_MV_FC * charge for charge in pulse.CHARGES_FC}
    return "".join(f"peak_{charge}fc_mv = {value}\n" for charge, value in peaks.items())


def test_read_peaks_takes_each_charge():
    text = "Doing analysis at TEMP = 27.000000\ngain_mv_fc = 10\n" + peak_lines()
    assert pulse.read_peaks(text) == [SLOPE_MV_FC * charge for charge in pulse.CHARGES_FC]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("peak_30fc_mv = 300.0\n", ""), "peak_30fc_mv: 0 lines"),
    (lambda text: text + "peak_30fc_mv = 300.0\n", "peak_30fc_mv: 2 lines"),
    (lambda text: text.replace("peak_10fc_mv = 100.0", "peak_10fc_mv = "), "cannot read ''"),
    (lambda text: text.replace("peak_10fc_mv = 100.0", "peak_10fc_mv = 1.0.0"), "cannot read '1.0.0'"),
    (lambda text: text.replace("peak_10fc_mv = 100.0", "peak_10fc_mv = nan"), "not finite"),
    (lambda text: text.replace("peak_10fc_mv = 100.0", "peak_10fc_mv = -100.0"), "not a positive number"),
    (lambda text: text + "peak_15fc_mv = 150\n", "charges not measured: 15"),
    (lambda text: "", "peak_5fc_mv: 0 lines"),
])
def test_read_peaks_rejects_missing_or_garbled(change, message):
    with pytest.raises(pulse.PulseError, match=re.escape(message)):
        pulse.read_peaks(change(peak_lines()))


def run_post(folder):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "bocage_gmid.pulse"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def write_waveform(folder, peak_v=WAVEFORM_PEAK_V, rebound_pct=0.0):
    times = waveform_times()
    magnitude = crrc_magnitude(times) * peak_v / WAVEFORM_PEAK_V
    if rebound_pct:
        magnitude = with_rebound(times, magnitude, LATE_S, rebound_pct / 100)
    (folder / pulse.WAVEFORM_NAME).write_text(waveform_text(times, -magnitude))


def test_post_prints_nonlinearity_and_ringing(tmp_path):
    peaks = {charge: SLOPE_MV_FC * charge for charge in pulse.CHARGES_FC}
    peaks[50] = 495.0
    (tmp_path / pulse.LOG_NAME).write_text("gain_mv_fc = 10\n" + peak_lines(peaks))
    write_waveform(tmp_path, peak_v=0.495, rebound_pct=1.01)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = loopcalc.read_figures(result.stdout, ("inl_pct", "inl_worst_fc", "ringing_pct"))
    assert figures["inl_worst_fc"] == 50
    assert figures["inl_pct"] == pytest.approx(pulse.nonlinearity(pulse.CHARGES_FC, list(peaks.values()))[0],
                                               rel=1e-5)
    assert figures["ringing_pct"] == pytest.approx(1.01, rel=1e-5)


@pytest.mark.parametrize("log", [None, "", "peak_5fc_mv = 50\n", peak_lines().replace("= 200.0", "= 2OO")])
def test_post_fails_without_figures(tmp_path, log):
    if log is not None:
        (tmp_path / pulse.LOG_NAME).write_text(log)
    write_waveform(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pulse post script" in result.stderr


@pytest.mark.parametrize("waveform", [
    None,
    "",
    " time excursion\n",
    " time excursion\n 0 0\n 1e-06 -0.5\n 2e-06 -0.4 -0.4\n",
    " time excursion\n 0 0\n 1e-06 -0.5\n 2e-0",
    " time excursion\n 0 0\n 1e-06 -0.5\n 2e-06 -0.4\x00\n",
    " time excursion\n 0 0\n 1e-06 0.0\n 2e-06 0.0\n",
    # the 10 fC pulse in place of the 50 fC one
    " time excursion\n 0 0\n 1e-06 -0.1\n 2e-06 -0.08\n",
], ids=("missing", "empty", "header_only", "three_fields", "truncated", "nul", "flat", "other_charge"))
def test_post_fails_on_missing_or_garbled_waveform(tmp_path, waveform):
    (tmp_path / pulse.LOG_NAME).write_text(peak_lines())
    if waveform is not None:
        (tmp_path / pulse.WAVEFORM_NAME).write_text(waveform)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pulse post script" in result.stderr


def test_post_fails_without_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert result.stdout == ""


# ONE SHAPER RESISTOR DOUBLED

def row_bounds(name):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[name]["min"], rows[name]["max"]


def run_front(folder, sizes):
    """The pulse bench on the schematic of front, rendered from sizes, at tt and 27 C."""
    folder.mkdir(parents=True)
    (folder / "sizes.json").write_text(json.dumps(sizes))
    cells = netlist.render_all(folder / "sizes.json", ROOT / "templates", folder / "cells")
    # cells that front holds beside those the netlist step renders
    rendered = {path.stem for path in cells}
    front = (folder / "cells" / "front.spice").read_text()
    for line in front.splitlines():
        cell = line.split()[-1] if line.lower().startswith("x") else None
        if cell and cell not in rendered:
            path = folder / "cells" / f"{cell}.spice"
            path.write_text(netlist.render(cell, sizes, ROOT / "templates"))
            cells.append(path)
            rendered.add(cell)
    includes = "".join(f".include {path.resolve()}\n" for path in cells)
    deck = (f"Pulse bench on the schematic of front\n{kit.lib_line('sky130A', 'tt')}\n.temp 27\n"
            f".param vdd={VDD_V}\n{includes}" + bench_body())
    log = ngspice.run(deck, folder, "run")
    return loopcalc.read_figures(log, FIGURES)


@pytest.mark.ngspice
def test_trim_takes_back_a_doubled_rf_while_the_gain_row_fails(tmp_path):
    gain_min, gain_max = row_bounds("gain")
    peaking_min, peaking_max = row_bounds("peaking")
    sizes = json.loads(SIZES.read_text())
    nominal = run_front(tmp_path / "nominal", sizes)

    # Rf alone doubled by twice its segments; Rs keeps the same unit
    rf = sizes["resistors"]["rf"]
    rf["segments"] *= 2
    rf["r_ohm"] *= 2
    doubled = run_front(tmp_path / "rf_doubled", sizes)
    print(f"nominal: code {nominal['trim_code']:g}, peaking {nominal['peaking_us']:.4g} us, "
          f"gain {nominal['gain_mv_fc']:.4g} mV/fC; Rf doubled: code {doubled['trim_code']:g}, "
          f"peaking {doubled['peaking_us']:.4g} us, gain {doubled['gain_mv_fc']:.4g} mV/fC")

    assert gain_min <= nominal["gain_mv_fc"] <= gain_max
    assert doubled["trim_code"] < nominal["trim_code"]
    assert peaking_min <= doubled["peaking_us"] <= peaking_max
    assert doubled["gain_mv_fc"] > gain_max
