import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import find_peaks

from . import lut, pending, table
from .table import TableError, load_corner, table_path

BOLTZMANN_J_PER_K = 1.380649e-23
ELECTRON_CHARGE_C = 1.602176634e-19
KELVIN_OFFSET_K = 273.15
GRID_TOLERANCE_V = 1e-9            # grid voltages are sums of 25 mV steps

PLATEAU_FLATNESS_MAX = 1.10        # largest over smallest gm/ID
PLATEAU_SPAN_MIN_V = 0.1
SLOPE_FACTOR_MIN = 1.0             # plateau at most 1/UT
SLOPE_FACTOR_MAX = 2.0             # plateau at least 1/(2 UT)
# Strong inversion starts near an inversion coefficient of 10, where the EKV model puts VGS - Vt near
# 6 n UT: 10 UT for n up to 1.7, so 0.26 V at 27 C and 0.32 V at 100 C.
OVERDRIVE_MIN_UT = 10.0
SQUARE_LAW_TOLERANCE = 0.02        # gm/ID above 2/(VGS - Vt) by more is a crossing, not rounding
# Mobility degradation and velocity saturation pull gm/ID well below 2/(VGS - Vt) at high overdrive,
# but a table below half of it at every overdrive has lost the square law altogether.
SQUARE_LAW_FLOOR = 0.5
# The sweep's curves are smooth to far below 0.1 %, so a fall of 0.2 % of the largest fT is a real peak.
FT_PROMINENCE_FRACTION = 0.002
GAMMA_MIN = 0.5
GAMMA_MAX = 3.0
SATURATION_MARGIN_V = 0.1          # VDS above vdsat
SATURATION_VDS_MIN_V = 0.1
CHECK_VDS_V = 0.9                  # middle of the supply
CHECK_VSB_V = 0.0
CURVE_CHECKS = ("plateau", "asymptote", "ft_peak")
REQUIRED_DATA = ("gm_id", "vth_v", "gm_cgg", "vdsat_v")


@dataclass(frozen=True)
class Finding:
    check: str
    device: str
    corner: str
    l_um: float | None
    vds_v: float | None            # None for gamma, whose message names the VDS
    vsb_v: float | None
    message: str

    @property
    def where(self):
        parts = []
        if self.l_um is not None:
            parts.append(f"L = {self.l_um:g} um")
        parts.append(f"VDS = {self.vds_v:.3f} V" if self.vds_v is not None else "saturated VGS and VDS")
        if self.vsb_v is not None:
            parts.append(f"VSB = {self.vsb_v:g} V")
        return ", ".join(parts)

    def __str__(self):
        return f"{self.device} {self.corner} {self.check} at {self.where}: {self.message}"


def thermal_voltage_v(temp_c):
    return BOLTZMANN_J_PER_K * (temp_c + KELVIN_OFFSET_K) / ELECTRON_CHARGE_C


def _thermal_voltage_or_none(temp_c):
    try:
        temp_c = float(temp_c)
    except (TypeError, ValueError):
        return None
    if not math.isfinite(temp_c) or temp_c <= -KELVIN_OFFSET_K:
        return None
    return thermal_voltage_v(temp_c)


# INPUTS

def _curves(named):
    """The named values as float arrays, and the problems that keep them from being 1-D curves of one length."""
    arrays, problems = {}, []
    for label, values in named.items():
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            problems.append(f"{label} is not numeric")
            continue
        if array.ndim != 1:
            problems.append(f"{label} is not a 1-D curve (shape {array.shape})")
        elif array.size == 0:
            problems.append(f"{label} is empty")
        arrays[label] = array
    if not problems:
        sizes = {label: array.size for label, array in arrays.items()}
        if len(set(sizes.values())) > 1:
            listed = ", ".join(f"{label} {size}" for label, size in sizes.items())
            problems.append(f"curves of unequal length ({listed} points)")
    return arrays, problems


def _not_finite(label, values, place):
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size == 0:
        return []
    return [f"{label} is not finite at {bad.size} of {values.size} points, first at {place(bad[0])}"]


def _vgs_problems(vgs):
    problems = _not_finite("VGS", vgs, lambda index: f"point {index}")
    if not problems and vgs.size > 1 and not np.all(np.diff(vgs) > 0):
        problems.append("VGS is not strictly increasing")
    return problems


def _at_vgs(vgs):
    return lambda index: f"VGS = {vgs[index]:.3f} V"


def _gm_id_curve(vgs, gm_id, vth):
    """VGS, gm/ID and Vt as arrays, and the problems that keep them from being one finite, ordered curve."""
    arrays, problems = _curves({"VGS": vgs, "gm/ID": gm_id, "Vt": vth})
    if problems:
        return (None, None, None), problems
    vgs, gm_id, vth = arrays["VGS"], arrays["gm/ID"], arrays["Vt"]
    problems = _vgs_problems(vgs)
    if not problems:
        problems = _not_finite("gm/ID", gm_id, _at_vgs(vgs)) + _not_finite("Vt", vth, _at_vgs(vgs))
    return (vgs, gm_id, vth), problems


# CHECKS

def check_plateau(vgs, gm_id, vth, temp_c):
    """gm/ID flat within 10 % over at least 100 mV of VGS below Vt, every plateau point within 1/(2 UT) to 1/UT."""
    (vgs, gm_id, vth), problems = _gm_id_curve(vgs, gm_id, vth)
    if _thermal_voltage_or_none(temp_c) is None:
        problems.append(f"temperature {temp_c} C is not a physical temperature")
    if problems:
        return problems
    temp_c = float(temp_c)

    below = vgs < vth
    if not below.any():
        return [f"no VGS of the grid lies below Vt (VGS {vgs[0]:.3f} to {vgs[-1]:.3f} V, "
                f"Vt {vth.min():.3f} to {vth.max():.3f} V)"]

    # longest flat stretch below Vt
    best = None
    for start in np.flatnonzero(below & (gm_id > 0)):
        low = high = gm_id[start]
        stop = start
        while stop + 1 < vgs.size and below[stop + 1] and gm_id[stop + 1] > 0:
            low_next, high_next = min(low, gm_id[stop + 1]), max(high, gm_id[stop + 1])
            if high_next / low_next > PLATEAU_FLATNESS_MAX:
                break
            low, high, stop = low_next, high_next, stop + 1
        span = vgs[stop] - vgs[start]
        if best is None or span > best[0] + GRID_TOLERANCE_V:
            best = (span, start, stop)
    if best is None:
        return ["gm/ID is not positive at any VGS below Vt"]
    span, start, stop = best
    stretch = f"VGS {vgs[start]:.3f} to {vgs[stop]:.3f} V"
    if span < PLATEAU_SPAN_MIN_V - GRID_TOLERANCE_V:
        return [f"no weak-inversion plateau: the longest stretch below Vt that is flat within "
                f"{(PLATEAU_FLATNESS_MAX - 1) * 100:.0f} % spans {span * 1e3:.0f} mV ({stretch}), "
                f"less than {PLATEAU_SPAN_MIN_V * 1e3:.0f} mV"]

    # plateau value against 1/(n UT)
    ut = thermal_voltage_v(temp_c)
    window = gm_id[start:stop + 1]
    greatest = start + int(np.argmax(window))
    least = start + int(np.argmin(window))
    upper, lower = 1 / (SLOPE_FACTOR_MIN * ut), 1 / (SLOPE_FACTOR_MAX * ut)
    if gm_id[greatest] > upper:
        problems.append(f"plateau ({stretch}) reaches gm/ID = {gm_id[greatest]:.2f} S/A at VGS = "
                        f"{vgs[greatest]:.3f} V, above 1/UT = {upper:.2f} S/A at {temp_c:g} C "
                        f"(slope factor {1 / (gm_id[greatest] * ut):.3f} < {SLOPE_FACTOR_MIN})")
    if gm_id[least] < lower:
        problems.append(f"plateau ({stretch}) falls to gm/ID = {gm_id[least]:.2f} S/A at VGS = "
                        f"{vgs[least]:.3f} V, below 1/(2 UT) = {lower:.2f} S/A at {temp_c:g} C "
                        f"(slope factor {1 / (gm_id[least] * ut):.3f} > {SLOPE_FACTOR_MAX})")
    return problems


def check_asymptote(vgs, gm_id, vth, temp_c):
    """gm/ID approaches 2/(VGS - Vt) from below in strong inversion, VGS - Vt of at least 10 UT."""
    (vgs, gm_id, vth), problems = _gm_id_curve(vgs, gm_id, vth)
    if problems:
        return problems

    ut = _thermal_voltage_or_none(temp_c)
    if ut is None:
        return [f"temperature {temp_c} C is not a physical temperature"]
    onset = OVERDRIVE_MIN_UT * ut
    overdrive = vgs - vth
    strong = np.flatnonzero(overdrive >= onset - GRID_TOLERANCE_V)
    if strong.size == 0:
        return [f"no VGS of the grid reaches VGS - Vt = {onset:.3f} V "
                f"(largest {overdrive.max():.3f} V), so strong inversion cannot be checked"]
    ratio = gm_id[strong] * overdrive[strong] / 2
    greatest = strong[int(np.argmax(ratio))]
    largest = ratio.max()
    point = f"VGS = {vgs[greatest]:.3f} V (VGS - Vt = {overdrive[greatest]:.3f} V)"
    if largest > 1 + SQUARE_LAW_TOLERANCE:
        return [f"gm/ID = {gm_id[greatest]:.2f} S/A is {largest:.3f} times 2/(VGS - Vt) at {point}, "
                f"above {1 + SQUARE_LAW_TOLERANCE:.2f}: it crosses the square-law asymptote"]
    if largest < SQUARE_LAW_FLOOR:
        return [f"gm/ID stays below {SQUARE_LAW_FLOOR} times 2/(VGS - Vt) over VGS - Vt from "
                f"{onset:.3f} to {overdrive[strong].max():.3f} V: its largest ratio is {largest:.3f} "
                f"at {point}"]
    return []


def check_ft_peak(vgs, ft_hz):
    """fT against VGS has exactly one interior peak, of prominence at least 0.2 % of its largest value."""
    arrays, problems = _curves({"VGS": vgs, "fT": ft_hz})
    if problems:
        return problems
    vgs, ft_hz = arrays["VGS"], arrays["fT"]
    problems = _vgs_problems(vgs) or _not_finite("fT", ft_hz, _at_vgs(vgs))
    if problems:
        return problems
    largest = ft_hz.max()
    if largest <= 0:
        return [f"fT is never positive (largest {largest:.3g} Hz)"]

    peaks, _ = find_peaks(ft_hz, prominence=FT_PROMINENCE_FRACTION * largest)
    listed = ", ".join(f"{ft_hz[index] / 1e9:.3f} GHz at VGS = {vgs[index]:.3f} V" for index in peaks)
    edges = [index for index in (0, vgs.size - 1) if ft_hz[index] == largest]
    top = f"{largest / 1e9:.3f} GHz"
    if len(peaks) > 1:
        problems.append(f"fT has {len(peaks)} peaks ({listed}); exactly one is expected")
    if edges:
        trend = "rises to" if edges[0] == vgs.size - 1 else "falls from"
        problems.append(f"fT {trend} its largest value {top} at the grid edge VGS = {vgs[edges[0]]:.3f} V"
                        + (f", beyond its peak ({listed})" if len(peaks) == 1 else ""))
    elif len(peaks) == 0:
        top_index = int(np.argmax(ft_hz))
        problems.append(f"fT has no peak with a prominence of at least {FT_PROMINENCE_FRACTION * 100:.1f} % "
                        f"of its largest value ({top} at VGS = {vgs[top_index]:.3f} V)")
    return problems


def check_gamma(vgs, vds, gamma, vdsat):
    """gamma from 0.5 to 3 at every point in saturation (VDS >= vdsat + 0.1 V and VDS >= 0.1 V).

    The arrays hold one bias point each, in any order (a curve, or a flattened VGS and VDS grid)."""
    arrays, problems = _curves({"VGS": vgs, "VDS": vds, "gamma": gamma, "vdsat": vdsat})
    if problems:
        return problems
    vgs, vds, gamma, vdsat = arrays["VGS"], arrays["VDS"], arrays["gamma"], arrays["vdsat"]

    def place(index):
        return f"VGS = {vgs[index]:.3f} V, VDS = {vds[index]:.3f} V"

    problems = (_not_finite("VGS", vgs, lambda index: f"point {index}")
                + _not_finite("VDS", vds, lambda index: f"point {index}")
                + _not_finite("vdsat", vdsat, place))
    if problems:
        return problems

    saturated = np.flatnonzero((vds >= vdsat + SATURATION_MARGIN_V - GRID_TOLERANCE_V)
                               & (vds >= SATURATION_VDS_MIN_V - GRID_TOLERANCE_V))
    if saturated.size == 0:
        return [f"no point is in saturation (VDS >= vdsat + {SATURATION_MARGIN_V} V and "
                f"VDS >= {SATURATION_VDS_MIN_V} V), so gamma cannot be checked"]
    values = gamma[saturated]
    unknown = saturated[~np.isfinite(values)]
    if unknown.size:
        problems.append(f"gamma is not finite at {unknown.size} of {saturated.size} saturated points, "
                        f"first at {place(unknown[0])}")
    known = saturated[np.isfinite(values)]
    if known.size == 0:
        return problems
    least = known[int(np.argmin(gamma[known]))]
    greatest = known[int(np.argmax(gamma[known]))]
    if gamma[least] < GAMMA_MIN:
        count = int(np.sum(gamma[known] < GAMMA_MIN))
        problems.append(f"least gamma {gamma[least]:.3f} at {place(least)} is below {GAMMA_MIN} "
                        f"({count} of {saturated.size} saturated points below)")
    if gamma[greatest] > GAMMA_MAX:
        count = int(np.sum(gamma[known] > GAMMA_MAX))
        problems.append(f"greatest gamma {gamma[greatest]:.3f} at {place(greatest)} is above {GAMMA_MAX} "
                        f"({count} of {saturated.size} saturated points above)")
    return problems


# TABLES

def _index_of(axis, value):
    hits = np.flatnonzero(np.abs(np.asarray(axis, dtype=float) - value) <= GRID_TOLERANCE_V)
    return int(hits[0]) if hits.size else None


def check_table(table):
    """Every check on one table: the curve checks at VSB = 0 and the VDS nearest 0.9 V for each L, gamma on
    the saturated part of the noise grid for each L."""
    missing = [name for name in REQUIRED_DATA if name not in table.data] + \
              [name for name in ("gamma",) if name not in table.noise]
    if missing:
        raise TableError(f"table {table.path} has no {', '.join(missing)}")
    device, corner = table.meta.get("device", "?"), table.meta.get("corner", "?")
    axes = table.axes
    vgs = np.asarray(axes["vgs_v"], dtype=float)
    vds_axis = np.asarray(axes["vds_v"], dtype=float)
    vds_index = int(np.argmin(np.abs(vds_axis - CHECK_VDS_V)))
    vds = float(vds_axis[vds_index])
    vsb_index = _index_of(axes["vsb_v"], CHECK_VSB_V)
    noise_index = _index_of(table.noise_vsb_v, CHECK_VSB_V)
    findings = []

    def add(check, length, vds_v, problems):
        vsb_v = CHECK_VSB_V if vsb_index is not None else None
        findings.extend(Finding(check, device, corner, length, vds_v, vsb_v, problem) for problem in problems)

    # operating-point curves
    if vsb_index is None:
        for check in CURVE_CHECKS:
            add(check, None, vds, [f"table has no VSB = {CHECK_VSB_V:g} V"])
    else:
        for l_index, length in enumerate(axes["l_um"]):
            def curve(name):
                return table.data[name][l_index, :, vds_index, vsb_index]
            length = float(length)
            add("plateau", length, vds, check_plateau(vgs, curve("gm_id"), curve("vth_v"), table.meta.get("temp_c")))
            add("asymptote", length, vds, check_asymptote(vgs, curve("gm_id"), curve("vth_v"), table.temp_c))
            add("ft_peak", length, vds, check_ft_peak(vgs, curve("gm_cgg") / (2 * math.pi)))

    # noise
    if vsb_index is None or noise_index is None:
        add("gamma", None, None, [f"table has no noise at VSB = {CHECK_VSB_V:g} V"])
    else:
        vgs_grid, vds_grid = np.meshgrid(vgs, vds_axis, indexing="ij")
        for l_index, length in enumerate(axes["l_um"]):
            gamma = table.noise["gamma"][l_index, :, :, noise_index]
            vdsat = table.data["vdsat_v"][l_index, :, :, vsb_index]
            add("gamma", float(length), None,
                check_gamma(vgs_grid.ravel(), vds_grid.ravel(), np.ravel(gamma), np.ravel(vdsat)))
    return findings


def check_folder(folder, devices, corners):
    """Findings for the table of every device at every corner; a missing table fails and says which."""
    if not devices or not corners:
        raise TableError("no devices or no corners to check")
    missing = [f"{device} at {corner} ({table_path(folder, device, corner)})"
               for device in devices for corner in corners if not table_path(folder, device, corner).is_file()]
    if missing:
        raise TableError(f"no table for {'; '.join(missing)}; `make luts` builds the tables")
    findings = []
    for device in devices:
        for corner in corners:
            findings.extend(check_table(load_corner(folder, device, corner)))
    return findings


# GATE

REPORT_TITLE = "Lookup-table checks"


def main(config_path, folder, synthetic_path, report_path, pending_path):
    """Check every table of the configuration and the synthetic gamma table, write the report, and gate the
    findings against the pending list: a check that fails must stand there as a listed miss, and a listed
    check that no longer fails must leave it."""
    config = lut.load_config(config_path)
    corners = [corner["name"] for corner in config["corner"]]
    findings = check_folder(folder, config["devices"], corners)
    synthetic = check_table(table.load_table(synthetic_path))
    failing = {}
    for finding in findings:
        failing.setdefault(f"lut:check:{finding.check}", f"{finding.device} {finding.corner} {finding.where}: "
                                                          f"{finding.message}")
    if not any(finding.check == "gamma" for finding in synthetic):
        failing["lut:check:synthetic_gamma"] = f"{synthetic_path} is not flagged by the gamma check"
    others = sorted({finding.check for finding in synthetic} - {"gamma"})
    if others:
        failing["lut:check:synthetic_gamma"] = f"{synthetic_path} is flagged by {', '.join(others)} too"
    rows = pending.read_pending(pending_path)
    problems = pending.gate(rows, "lut:check:", failing)
    write_report(report_path, findings, synthetic, synthetic_path, failing, rows)
    for key in sorted(failing):
        state = "listed miss" if pending.listed(rows, key) else "NOT LISTED"
        print(f"{key}: {state}: {failing[key]}")
    print(f"tables checked = {len(config['devices']) * len(corners)}")
    print(f"findings = {len(findings)}")
    print(f"wrote {report_path}")
    for problem in problems:
        print(f"check-luts: {problem}", file=sys.stderr)
    return 1 if problems else 0


def write_report(path, findings, synthetic, synthetic_path, failing, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {REPORT_TITLE}", "",
             "Written by `make check-luts` (bocage-gmid check) from the tables in build/luts.", "",
             "| Check | Findings | State |", "|---|---|---|"]
    for check in CURVE_CHECKS + ("gamma",):
        count = sum(finding.check == check for finding in findings)
        key = f"lut:check:{check}"
        state = "passes" if key not in failing else ("listed miss" if pending.listed(rows, key) else "fails")
        lines.append(f"| {check} | {count} | {state} |")
    flagged = ", ".join(sorted({finding.check for finding in synthetic})) or "nothing"
    lines += ["", f"The synthetic table {synthetic_path} (gamma 0.2) is flagged by: {flagged}.", "",
              "## Findings", "", "| Check | Device | Corner | Where | Message |", "|---|---|---|---|---|"]
    for finding in findings:
        lines.append(f"| {finding.check} | {finding.device} | {finding.corner} | {finding.where} | {finding.message} |")
    path.write_text("\n".join(lines) + "\n")
