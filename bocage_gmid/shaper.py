import math
from dataclasses import dataclass

import numpy as np

from . import equations, kit, switches
from .plan import (MIM_CA_F_PER_UM2, MIM_DW_UM, MIM_SIDE_UM, PlanError, mim_capacitance_f, reference_spread,
                   temperature_factor)

NFET = "nfet_01v8"
PFET = "pfet_01v8"
CELL = "shaper"
TRIM_BITS = 3
CODES = 2 ** TRIM_BITS
DIODE_PASSES = 4
BODY_PASSES = 4
LOOP_BAND_HZ = (1e2, 1e11)
LOOP_POINTS_PER_DECADE = 40
NOISE_POINTS_PER_DECADE = 20
LEVEL_STEP_V = 0.001          # grid of the exact vref_sh window
COARSE_STEP_V = 0.01          # output grid of the search's approximate window
LEVEL_SPAN_V = (0.2, 1.6)
CHUNK = 2000                  # candidates evaluated at once
EXACT_MAX = 100               # candidates evaluated exactly, in rank order, before the plan gives up
SECTIONS = ("pair", "load", "second", "resistor", "trim", "switch", "inverter")
NUMBERS = ("budget_ua", "rs_ohm", "gain_mv_fc", "gain_top_mv_fc", "ratio_tolerance", "segments_max", "gain_min_db",
           "pm_min_deg", "bandwidth_min_hz", "slew_factor", "cc_max_f", "comparator_f", "over_vdd_v",
           "pair_margin_v", "output_margin_v", "window_min_v", "vref_sh_estimate_v", "peaking_over_tau",
           "gain_over_ideal")
LISTS = {"pair": ("gm_id", "l_um"), "load": ("gm_id", "l_um"), "second": ("ua", "rz_gm6"),
         "resistor": ("segment_l_um", "segment_ohm"), "switch": ("pfet_ratio",)}
SECTION_NUMBERS = {"resistor": ("l_grid_um",), "trim": ("range", "cap_high_factor"),
                   "switch": ("cd_segment_ohm", "cd2_segment_ohm", "reset_ohm", "design_factor", "nfet_l_um",
                              "pfet_l_um", "width_grid_um", "width_min_um"),
                   "inverter": ("nfet_w_um", "pfet_w_um", "l_um")}
# switch, devices, node, limit key
SWITCHES = (("Cd segment", ("mtdn", "mtdp"), "in", "cd_segment_ohm"),
            ("Cd2 segment", ("mtfn", "mtfp"), "vm", "cd2_segment_ohm"),
            ("feedback reset", ("mrfn", "mrfp"), "out", "reset_ohm"),
            ("input reset", ("mrx",), "x", "reset_ohm"))


# CONFIGURATION

def check_config(config, path):
    """The [shaper] section of the plan input; a missing or garbled entry fails naming it."""
    if "shaper" not in config:
        raise PlanError(f"{path} has no [shaper] section")
    section = config["shaper"]
    if not isinstance(section, dict):
        raise PlanError(f"{path}: shaper must be a table")
    for key in NUMBERS:
        if key not in section:
            raise PlanError(f"{path} [shaper] has no {key}")
        _positive(section[key], f"[shaper] {key}", path)
    for name in SECTIONS:
        if not isinstance(section.get(name), dict):
            raise PlanError(f"{path} has no [shaper.{name}] table")
    for name, keys in LISTS.items():
        for key in keys:
            values = section[name].get(key)
            if not isinstance(values, list) or not values:
                raise PlanError(f"{path}: [shaper.{name}] {key} must be a list of positive numbers")
            for value in values:
                _positive(value, f"[shaper.{name}] {key}", path)
    for name, keys in SECTION_NUMBERS.items():
        for key in keys:
            if key not in section[name]:
                raise PlanError(f"{path} [shaper.{name}] has no {key}")
            _positive(section[name][key], f"[shaper.{name}] {key}", path)
    band = section.get("noise_band_hz")
    if not isinstance(band, list) or len(band) != 2:
        raise PlanError(f"{path}: [shaper] noise_band_hz must be [lowest, highest] in Hz")
    for value in band:
        _positive(value, "[shaper] noise_band_hz", path)
    if not band[0] < band[1]:
        raise PlanError(f"{path}: [shaper] noise_band_hz must rise")
    resistor = section["resistor"]
    if not isinstance(resistor.get("model"), str):
        raise PlanError(f"{path} [shaper.resistor] has no model")
    lengths, ohms = resistor["segment_l_um"], resistor["segment_ohm"]
    if len(lengths) != len(ohms) or len(lengths) < 2 or np.any(np.diff(lengths) <= 0) or np.any(np.diff(ohms) <= 0):
        raise PlanError(f"{path}: [shaper.resistor] segment_l_um and segment_ohm must be two rising lists of one "
                        f"length, at least two points")
    if not section["trim"]["range"] < 1:
        raise PlanError(f"{path}: [shaper.trim] range must lie below 1")
    for value in section["second"]["ua"]:
        if abs(value / config["budget"]["reference_ua"] - round(value / config["budget"]["reference_ua"])) > 1e-9:
            raise PlanError(f"{path}: [shaper.second] ua = {value:g} is not a whole number of "
                            f"{config['budget']['reference_ua']:g} uA mirror fingers")


def _positive(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PlanError(f"{path}: {name} = {value!r} is not a positive number")


def load_sweeps(config, luts):
    """The lvt switch sweep of every check corner; a missing or damaged sweep fails naming the corner."""
    sweeps = {}
    for corner in config["check_corners"]:
        try:
            sweeps[corner] = switches.load_switches(luts, corner)
        except switches.SwitchError as error:
            raise PlanError(f"shaper switch rule: {error}; `make luts` builds the lvt switch sweeps") from error
    return sweeps


# RESISTORS AND CAPACITORS

def segment_ohm(config, l_um):
    resistor = config["shaper"]["resistor"]
    lengths, ohms = resistor["segment_l_um"], resistor["segment_ohm"]
    if not lengths[0] <= l_um <= lengths[-1]:
        raise PlanError(f"a {resistor['model']} segment of {l_um:g} um lies outside the resistance table "
                        f"({lengths[0]:g} um to {lengths[-1]:g} um)")
    return float(np.interp(l_um, lengths, ohms))


def segment_length(config, r_ohm):
    """Length of one segment of r_ohm on the length grid, from the resistance table."""
    resistor = config["shaper"]["resistor"]
    lengths, ohms = resistor["segment_l_um"], resistor["segment_ohm"]
    if not ohms[0] <= r_ohm <= ohms[-1]:
        raise PlanError(f"a {resistor['model']} segment of {r_ohm:.4g} ohm lies outside the resistance table "
                        f"({ohms[0]:.4g} ohm to {ohms[-1]:.4g} ohm)")
    grid = resistor["l_grid_um"]
    return round(round(float(np.interp(r_ohm, ohms, lengths)) / grid) * grid, 6)


def gain_v_per_c(config):
    return config["shaper"]["gain_mv_fc"] * 1e-3 / 1e-15


def segment_counts(config, ratio):
    """Segments of Rs and Rf: the fewest in all whose ratio lies within the tolerance of ratio."""
    shaper = config["shaper"]
    for total in range(2, int(shaper["segments_max"]) + 1):
        fits = [(abs((total - count) / count / ratio - 1), count, total - count) for count in range(1, total)]
        error, rs_count, rf_count = min(fits)
        if error <= shaper["ratio_tolerance"]:
            return rs_count, rf_count
    raise PlanError(f"no Rf/Rs of at most {shaper['segments_max']:g} segments lies within "
                    f"{shaper['ratio_tolerance']:g} of {ratio:.4f}")


def resistors(config, cf_f):
    """Rs and Rf from one unit segment, with Rf/Rs for the gain at the drawn Cf."""
    shaper = config["shaper"]
    ratio = gain_v_per_c(config) * math.e * cf_f / shaper["gain_over_ideal"]
    rs_count, rf_count = segment_counts(config, ratio)
    length = segment_length(config, shaper["rs_ohm"] / rs_count)
    unit = segment_ohm(config, length)
    return {"rs": (rs_count, length, rs_count * unit), "rf": (rf_count, length, rf_count * unit), "ratio": ratio}


def chain(config, r_ohm):
    """Segments and length of a resistor of r_ohm in the fewest segments that the resistance table holds."""
    longest = config["shaper"]["resistor"]["segment_ohm"][-1]
    count = max(1, math.ceil(r_ohm / longest))
    length = segment_length(config, r_ohm / count)
    return count, length, count * segment_ohm(config, length)


def mim_squares(capacitance_f, down=False):
    """Equal square MiM parts of capacitance_f: (count, side in um, drawn capacitance); down rounds the side
    down instead of to the nearest grid step."""
    low, high = MIM_SIDE_UM
    count = max(1, math.ceil(capacitance_f / mim_capacitance_f(high) - 1e-9))
    side = math.sqrt(capacitance_f / count / MIM_CA_F_PER_UM2) - MIM_DW_UM
    side = math.floor(side * 100 + 1e-9) / 100 if down else round(side, 2)
    if not low <= side <= high:
        raise PlanError(f"a square MiM of {capacitance_f / count * 1e15:.1f} fF needs a side of {side:.2f} um, "
                        f"outside {low} to {high} um")
    return count, side, count * mim_capacitance_f(side)


def trim_parts(config, nominal_f):
    """Fixed part and the three binary-weighted segments of a trimmed capacitor, nominal between codes 3 and 4."""
    trim = config["shaper"]["trim"]
    step = 2 * trim["range"] / (CODES - 1)
    parts = {"fixed": mim_squares(nominal_f * (1 - trim["range"]))}
    for bit in range(TRIM_BITS):
        parts[bit] = mim_squares(nominal_f * step * 2 ** bit)
    return parts


def trimmed_f(parts, code):
    return parts["fixed"][2] + sum(parts[bit][2] for bit in range(TRIM_BITS) if code >> bit & 1)


# DEVICE DATA

def _diode(lut, density, l_um, reach=None):
    vgs = np.full(np.shape(density), 0.8)
    for passes in range(DIODE_PASSES, 0, -1):
        vgs = lut.vgs_for_current(density, l_um, vgs, reach=reach if passes == 1 else [])
    return vgs


def _quantities(lut, width, l_um, vgs, vds, vsb=0.0, names=("gm_w", "gds_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w",
                                                            "vdsat_v", "vth_v", "id_w")):
    values = {name: lut.lookup(name, l_um, vgs, vds, vsb) for name in names}
    scaled = {name[:-2]: values[name] * width for name in names if name.endswith("_w")}
    scaled.update({name: values[name] for name in names if not name.endswith("_w")})
    scaled["vgs"] = np.asarray(vgs, dtype=float)
    scaled["vds"] = np.asarray(vds, dtype=float)
    return scaled


def _noise(lut, width, density, l_um, vds):
    """Thermal and flicker drain PSD of a device at VSB = 0 and the same current density (the tables hold noise
    at VSB = 0 only)."""
    vgs = lut.vgs_for_current(density, l_um, vds, reach=[])
    return {"thermal": lut.lookup("sth_w", l_um, vgs, vds) * width,
            "flicker": lut.lookup("sfl_w", l_um, vgs, vds) * width,
            "exponent": lut.lookup("flicker_exponent", l_um, vgs, vds)}


@dataclass
class Design:
    """Drawn amplifier of the shaper as arrays over candidates (fingers of finger_w_um, currents in A)."""
    pair_l_um: np.ndarray
    pair_nf: np.ndarray
    load_l_um: np.ndarray
    load_nf: np.ndarray
    second_nf: np.ndarray
    tail_nf: np.ndarray
    sink_nf: np.ndarray
    cc_f: np.ndarray = None
    rz_ohm: np.ndarray = None

    def take(self, index):
        return Design(**{key: (None if value is None else np.asarray(value)[index])
                         for key, value in vars(self).items()})


def unit_current_a(config):
    return config["budget"]["reference_ua"] * 1e-6


def currents(config, design):
    unit = unit_current_a(config)
    return {"pair": design.tail_nf * unit / 2, "tail": design.tail_nf * unit, "second": design.sink_nf * unit}


def bias_vgs(config, nfet):
    """VGS of csa_amp's m8 diode (one finger at the reference current), which ms5 and ms7 mirror."""
    fw, length = config["finger_w_um"], config["nbias"]["l_um"]
    return float(_diode(nfet, np.array(unit_current_a(config) / fw), length))


def operating_point(config, tables, corner, design, vdd, level, out=None, noise=False):
    """Small-signal data of every amplifier device at one corner, supply, vref_sh level and output level.

    design broadcasts against level and out. The pair's n1 and nd sit at vdd less the mirror's VSG, its source at
    level less its VGS (found with the body effect of the well at vss)."""
    nfet, pfet = tables[NFET, corner], tables[PFET, corner]
    fw, lb = config["finger_w_um"], config["nbias"]["l_um"]
    out = level if out is None else out
    flow = currents(config, design)
    w1, w3, w6 = fw * design.pair_nf, fw * design.load_nf, fw * design.second_nf
    w5, w7 = fw * design.tail_nf, fw * design.sink_nf
    d1, d3, d6 = flow["pair"] / w1, flow["pair"] / w3, flow["second"] / w6
    reach = []
    vsg3 = _diode(pfet, d3, design.load_l_um, reach)
    node = vdd - vsg3
    vgs1 = nfet.vgs_for_current(d1, design.pair_l_um, np.clip(node - level + 0.6, 0.05, 1.8), reach=[])
    for _ in range(BODY_PASSES):
        source = np.clip(level - vgs1, 0.0, 1.2)
        vgs1 = nfet.vgs_for_current(d1, design.pair_l_um, np.clip(node - source, 0.05, 1.8), source, reach=[])
    source = level - vgs1
    vds1 = np.clip(node - source, 0.05, 1.8)
    vsb1 = np.clip(source, 0.0, 1.2)
    vgs1 = nfet.vgs_for_current(d1, design.pair_l_um, vds1, vsb1, reach=reach)
    vsd6 = np.clip(vdd - out, 0.05, 1.8)
    second_reach = []
    vsg6 = pfet.vgs_for_current(d6, design.load_l_um, vsd6, reach=second_reach)
    vgs8 = bias_vgs(config, nfet)
    data = {
        "pair": _quantities(nfet, w1, design.pair_l_um, vgs1, vds1, vsb1),
        "load": _quantities(pfet, w3, design.load_l_um, vsg3, vsg3),
        "second": _quantities(pfet, w6, design.load_l_um, vsg6, vsd6),
        "sink": _quantities(nfet, w7, lb, vgs8, np.clip(out, 0.05, 1.8)),
        "tail": _quantities(nfet, w5, lb, vgs8, np.clip(source, 0.05, 1.8)),
    }
    data["pair"]["source"] = source
    data["pair"]["vsb"] = vsb1
    data["load"]["node"] = node
    # a point whose current the tables cannot reach (a pair or an output device far out of saturation)
    data["second"]["reached"] = second_reach[0]
    data["reached"] = np.logical_and.reduce(np.broadcast_arrays(*reach, second_reach[0]))
    if noise:
        data["pair"].update(_noise(nfet, w1, d1, design.pair_l_um, vds1))
        data["load"].update(_noise(pfet, w3, d3, design.load_l_um, vsg3))
        data["second"].update(_noise(pfet, w6, d6, design.load_l_um, vsd6))
        data["sink"].update(_noise(nfet, w7, flow["second"] / w7, lb, np.clip(out, 0.05, 1.8)))
    return data


# LOOP

def stage(config, data, design, load_f, rz_factor=1.0):
    """High-level model of the amplifier: the pair's stage, the mirror doublet and the second stage."""
    pair, load, second, sink = data["pair"], data["load"], data["second"], data["sink"]
    mirror_c = 2 * (load["cgg"] - load["cgd"]) + load["cdd"] + pair["cdd"]
    return {"gm1": pair["gm"], "g1": pair["gds"] + load["gds"],
            "c1": second["cgg"] - second["cgd"] + load["cdd"] + pair["cdd"],
            "mirror": (load["gm"] + load["gds"] + pair["gds"]) / mirror_c,
            "gm6": second["gm"], "g2": second["gds"] + sink["gds"], "c2": second["cdd"] + sink["cdd"] + load_f,
            "cgd6": second["cgd"], "cc": design.cc_f, "rz": design.rz_ohm * rz_factor}


def amplifier_response(model, s, load_y=0.0):
    """Open-loop gain and output impedance of the two-stage amplifier with Miller Cc, nulling Rz and the mirror
    doublet at complex frequencies s (last axis); load_y is an admittance added at the output."""
    m = {key: np.asarray(value, dtype=float)[..., None] for key, value in model.items()}
    transconductance = m["gm1"] * (1 + s / (2 * m["mirror"])) / (1 + s / m["mirror"])
    miller = s * m["cc"] / (1 + s * m["cc"] * m["rz"]) + s * m["cgd6"]
    first = m["g1"] + s * m["c1"]
    output = m["g2"] + s * m["c2"] + load_y
    determinant = first * output + miller * (first + output + m["gm6"])
    return transconductance * (m["gm6"] - miller) / determinant, (first + miller) / determinant


def loop_figures(model):
    """Crossover (Hz) and the least phase margin (deg) over every crossover of the loop at unity feedback; NaN
    where the gain never falls through 1 inside the band."""
    frequency = np.logspace(math.log10(LOOP_BAND_HZ[0]), math.log10(LOOP_BAND_HZ[1]),
                            int(round(math.log10(LOOP_BAND_HZ[1] / LOOP_BAND_HZ[0]) * LOOP_POINTS_PER_DECADE)) + 1)
    gain, _ = amplifier_response(model, 2j * math.pi * frequency)
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain), axis=-1))
    falling = (magnitude[..., :-1] >= 0) & (magnitude[..., 1:] < 0)
    fraction = magnitude[..., :-1] / np.where(falling, magnitude[..., :-1] - magnitude[..., 1:], 1.0)
    margins = 180 + phase[..., :-1] + fraction * (phase[..., 1:] - phase[..., :-1])
    margin = np.where(falling, margins, np.inf).min(axis=-1)
    first = np.argmax(falling, axis=-1)
    logs = np.log(frequency)
    crossover = np.exp(logs[first] + np.take_along_axis(fraction, first[..., None], axis=-1)[..., 0]
                       * (logs[1] - logs[0]))
    found = falling.any(axis=-1)
    return np.where(found, crossover, np.nan), np.where(found, margin, np.nan)


def dc_gain_db(data):
    pair, load, second, sink = data["pair"], data["load"], data["second"], data["sink"]
    return 20 * np.log10(pair["gm"] / (pair["gds"] + load["gds"]) * second["gm"] / (second["gds"] + sink["gds"]))


# NOISE

def noise_frequencies(config):
    low, high = config["shaper"]["noise_band_hz"]
    return np.logspace(math.log10(low), math.log10(high),
                       int(round(math.log10(high / low) * NOISE_POINTS_PER_DECADE)) + 1)


def drain_noise(part, frequency):
    return (part["thermal"][..., None]
            + part["flicker"][..., None] / frequency ** part["exponent"][..., None])


def output_noise_v2(config, data, model, network, parts=("pair", "load", "second", "sink")):
    """Output noise variance from the amplifier's own devices in the shaper's closed loop, with csa_out held,
    over the noise bench's band: the pair and the mirror load of both sides through the input, the second
    stage's devices as a current at the output."""
    f = noise_frequencies(config)
    s = 2j * math.pi * f
    feedback = 1 / network["rf"] + s * network["cd2"]
    source = s * network["cd"] / (1 + s * network["cd"] * network["rs"]) + s * np.asarray(network["cvm"])[..., None]
    beta = feedback / (feedback + source)
    gain, impedance = amplifier_response(model, s, load_y=feedback * source / (feedback + source))
    loop = 1 + gain * beta
    gm1 = np.asarray(model["gm1"])[..., None]
    psd = np.zeros(np.broadcast_shapes(gain.shape))
    for part in ("pair", "load"):
        if part in parts:
            psd = psd + 2 * drain_noise(data[part], f) / gm1 ** 2 * np.abs(gain / loop) ** 2
    for part in ("second", "sink"):
        if part in parts:
            psd = psd + drain_noise(data[part], f) * np.abs(impedance / loop) ** 2
    return np.trapezoid(psd * f, np.log(f), axis=-1)


def ota_squared_c2(variance_v2, cf_f, ratio):
    """Output variance as the square of an input charge before the 1/e normalisation (as in plan.enc_terms)."""
    gain = ratio / (math.e * cf_f)
    return variance_v2 / (math.e * gain) ** 2


# WINDOW

@dataclass
class Window:
    corner: str
    low: float
    high: float
    low_cause: str
    high_cause: str


def level_causes(config, tables, corner, design, levels):
    """For each vref_sh level, the first bound it breaks at the corner and the lowest supply ('' where none)."""
    shaper = config["shaper"]
    vdd = config["vdd_low_v"]
    levels = np.asarray(levels, dtype=float)
    data = operating_point(config, tables, corner, design, vdd, levels)
    pair, load, tail = data["pair"], data["load"], data["tail"]
    step = config["loop"]["charge_max_c"] / (config["loop"]["cf_f"] * config["loop"]["cf_low_factor"])
    swing = swing_v(config)
    causes = np.full(levels.shape, "", dtype=object)

    def mark(broken, text):
        nonlocal causes
        causes = np.where(broken & (causes == ""), text, causes)

    mark(~data["reached"], "an operating point outside the tables")
    mark(load["node"] - pair["source"] < pair["vdsat_v"] + shaper["pair_margin_v"],
         "the pair leaves saturation under the pfet mirror")
    mark(levels + step > vdd + shaper["over_vdd_v"], "the Cd/Rs node rises too far above vdd")
    mark(pair["source"] < tail["vdsat_v"] + shaper["output_margin_v"], "the tail leaves saturation")
    out_low, out_high = output_range(config, tables, corner, design, levels)
    mark(levels > out_high, "the output's ceiling")
    mark(levels - swing < out_low, "the lowest linear output")
    return causes


def swing_v(config):
    return config["loop"]["charge_max_c"] * config["shaper"]["gain_top_mv_fc"] * 1e-3 / 1e-15


def output_range(config, tables, corner, design, levels):
    """Lowest and highest output at which both output devices stay saturated and the open-loop gain stays above
    the limit, for each level (the pair's stage is taken at that level)."""
    shaper = config["shaper"]
    vdd = config["vdd_low_v"]
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    outputs = np.arange(LEVEL_SPAN_V[0] - swing_v(config), vdd, LEVEL_STEP_V * 5)
    outputs = outputs[outputs > 0.05]
    base = operating_point(config, tables, corner, design, vdd, levels)
    first = base["pair"]["gm"] / (base["pair"]["gds"] + base["load"]["gds"])
    swept = operating_point(config, tables, corner, design, vdd, float(np.median(levels)), outputs)
    second, sink = swept["second"], swept["sink"]
    gain2 = second["gm"] / (second["gds"] + sink["gds"])
    saturated = ((outputs >= sink["vdsat_v"] + shaper["output_margin_v"])
                 & (vdd - outputs >= second["vdsat_v"] + shaper["output_margin_v"]) & second["reached"])
    good = saturated[None, :] & (20 * np.log10(first[:, None] * gain2[None, :]) >= shaper["gain_min_db"])
    low = np.full(levels.shape, np.inf)
    high = np.full(levels.shape, -np.inf)
    for index in range(levels.size):
        inside = np.flatnonzero(good[index])
        if inside.size:
            # the contiguous stretch around the middle of the good outputs
            runs = np.split(inside, np.flatnonzero(np.diff(inside) > 1) + 1)
            widest = max(runs, key=len)
            low[index], high[index] = outputs[widest[0]], outputs[widest[-1]]
    return low.reshape(np.shape(levels)), high.reshape(np.shape(levels))


def corner_window(config, tables, corner, design):
    """The vref_sh window at a corner: the contiguous stretch of levels that break no bound, on a 1 mV grid."""
    levels = np.round(np.arange(LEVEL_SPAN_V[0], LEVEL_SPAN_V[1] + LEVEL_STEP_V / 2, LEVEL_STEP_V), 6)
    causes = level_causes(config, tables, corner, design, levels)
    passing = np.flatnonzero(causes == "")
    if passing.size == 0:
        found = sorted(set(causes))
        raise PlanError(f"vref_sh window empty at {corner} ({'; '.join(found)})")
    runs = np.split(passing, np.flatnonzero(np.diff(passing) > 1) + 1)
    if len(runs) > 1:
        raise PlanError(f"vref_sh window split in {len(runs)} parts at {corner}")
    first, last = runs[0][0], runs[0][-1]
    low_cause = causes[first - 1] if first > 0 else "the end of the level grid"
    high_cause = causes[last + 1] if last + 1 < levels.size else "the end of the level grid"
    return Window(corner, float(levels[first]), float(levels[last]), str(low_cause), str(high_cause))


def combine(windows):
    """Lowest and highest vref_sh allowed at every corner, the corners that set them, and the nominal at the
    geometric middle; an empty window fails naming both corners."""
    low = max(windows, key=lambda window: (window.low, window.corner))
    high = min(windows, key=lambda window: (window.high, window.corner))
    if low.low > high.high:
        raise PlanError(f"vref_sh window empty: the bottom {low.low:.3f} V at {low.corner} ({low.low_cause}) lies "
                        f"above the top {high.high:.3f} V at {high.corner} ({high.high_cause})")
    return {"low_v": low.low, "high_v": high.high, "low_corner": low.corner, "high_corner": high.corner,
            "low_cause": low.low_cause, "high_cause": high.high_cause,
            "nominal_v": round(math.sqrt(low.low * high.high), 3)}


def level_reasons(windows, level):
    """Why a vref_sh level fails, naming the corner whose window it misses by the most and how many others it
    misses ('' where it fits every corner's window)."""
    misses = []
    for window in windows:
        if level > window.high:
            misses.append((level - window.high, window.corner,
                           f"above the top {window.high:.3f} V at {window.corner} ({window.high_cause})"))
        elif level < window.low:
            misses.append((window.low - level, window.corner,
                           f"below the bottom {window.low:.3f} V at {window.corner} ({window.low_cause})"))
    if not misses:
        return ""
    _, _, text = max(misses, key=lambda miss: (miss[0], miss[1]))
    others = f", and outside {len(misses) - 1} more corner windows" if len(misses) > 1 else ""
    return f"vref_sh {level:.3f} V {text}{others}"


# SWITCHES

def switch_ranges(config, temps, window, vref_csa_v):
    """The voltage range of each switch's node: csa_out from the lowest reset level to the highest plus the
    largest step, vm over the vref_sh window, the output from its pulse bottom to the window's top, and the
    Cd/Rs node from the window's bottom to its top plus the largest step."""
    loop = config["loop"]
    step = loop["charge_max_c"] / (loop["cf_f"] * loop["cf_low_factor"])
    spreads = [reference_spread(config, corner, temp) for corner, temp in temps.items()]
    low_reset = vref_csa_v * min(low for low, _ in spreads)
    high_reset = vref_csa_v * max(high for _, high in spreads)
    return {"in": (low_reset, high_reset + step), "vm": (window["low_v"], window["high_v"]),
            "out": (window["low_v"] - swing_v(config), window["high_v"]),
            "x": (window["low_v"], window["high_v"] + step)}


def _levels(sweep, low, high):
    grid = sweep.signal_v
    return np.unique(np.concatenate([[low, high], grid[(grid > low) & (grid < high)]]))


def switch_ron(config, sweep, devices, low, high):
    """Greatest on-resistance over the node's range and the level where it occurs, of a transmission gate
    (nfet, pfet) or a lone pfet, each given as (width, length)."""
    levels = _levels(sweep, low, high)
    vdd = config["vdd_low_v"]
    if "nfet" in devices:
        (wn, ln), (wp, lp) = devices["nfet"], devices["pfet"]
        ron = switches.transmission_gate_ohm(sweep, wn, wp, ln, lp, vdd, levels)
    else:
        wp, lp = devices["pfet"]
        ron = switches.ron_ohm(sweep, switches.PFET, lp, wp, vdd, levels)
    worst = int(np.argmax(ron))
    return float(ron[worst]), float(levels[worst])


def _round_up(value, grid, least):
    return max(least, round(math.ceil(value / grid - 1e-9) * grid, 6))


def size_switches(config, sweeps, ranges):
    """Widths of every switch from the rule: the least gate area whose on-resistance stays below the design
    fraction of its limit at every corner over its node's range."""
    rule = config["shaper"]["switch"]
    sized = {}
    for name, devices, node, limit_key in SWITCHES:
        target = rule[limit_key] * rule["design_factor"]
        low, high = ranges[node]
        if len(devices) == 1:
            unit = max(switch_ron(config, sweeps[corner], {"pfet": (1.0, rule["pfet_l_um"])}, low, high)[0]
                       for corner in config["check_corners"])
            sized[name] = {"pfet": (_round_up(unit / target, rule["width_grid_um"], rule["width_min_um"]),
                                    rule["pfet_l_um"])}
            continue
        options = []
        for ratio in rule["pfet_ratio"]:
            unit = max(switch_ron(config, sweeps[corner], {"nfet": (1.0, rule["nfet_l_um"]),
                                                           "pfet": (ratio, rule["pfet_l_um"])}, low, high)[0]
                       for corner in config["check_corners"])
            wn = _round_up(unit / target, rule["width_grid_um"], rule["width_min_um"])
            wp = _round_up(ratio * wn, rule["width_grid_um"], rule["width_min_um"])
            options.append((wn * rule["nfet_l_um"] + wp * rule["pfet_l_um"], ratio, wn, wp))
        _, _, wn, wp = min(options)
        sized[name] = {"nfet": (wn, rule["nfet_l_um"]), "pfet": (wp, rule["pfet_l_um"])}
    return sized


def switch_table(config, sweeps, sized, ranges):
    """On-resistance of each switch at each corner: {switch: {corner: (ohm, level)}}."""
    return {name: {corner: switch_ron(config, sweeps[corner], sized[name], *ranges[node])
                   for corner in config["check_corners"]}
            for name, _, node, _ in SWITCHES}


def switch_reasons(config, table):
    """One line for each switch above its limit, naming the corners where it is, the worst first."""
    rule = config["shaper"]["switch"]
    reasons = []
    for name, devices, _, limit_key in SWITCHES:
        limit = rule[limit_key]
        over = sorted(((ohm, corner, level) for corner, (ohm, level) in table[name].items() if ohm > limit),
                      reverse=True)
        if over:
            places = ", ".join(f"{corner} ({ohm / 1e3:.2f} kOhm at {level:.3f} V)" for ohm, corner, level in over)
            reasons.append(f"{name} switch {'/'.join(devices)} above its {limit / 1e3:g} kOhm limit at {places}")
    return reasons


# SEARCH

def candidates(config, tables):
    """Every combination of the pair's and the load's gm/ID and L, the second-stage current and Rz gm6, the pair
    taking the rest of the shaper's share; fingers rounded at the design corner. Returns the knobs and the
    drawn devices."""
    shaper = config["shaper"]
    corner = config["design_corner"]
    nfet, pfet = tables[NFET, corner], tables[PFET, corner]
    fw = config["finger_w_um"]
    unit = unit_current_a(config)
    grids = np.meshgrid(shaper["pair"]["gm_id"], shaper["pair"]["l_um"], shaper["load"]["gm_id"],
                        shaper["load"]["l_um"], shaper["second"]["ua"], shaper["second"]["rz_gm6"], indexing="ij")
    knobs = dict(zip(("gm_id", "l_um", "load_gm_id", "load_l_um", "second_ua", "rz_gm6"),
                     (grid.ravel().astype(float) for grid in grids)))
    sink_nf = np.round(knobs["second_ua"] * 1e-6 / unit).astype(int)
    tail_nf = np.floor((shaper["budget_ua"] * 1e-6 - sink_nf * unit) / unit + 1e-9).astype(int)
    usable = tail_nf >= 2
    knobs = {key: value[usable] for key, value in knobs.items()}
    sink_nf, tail_nf = sink_nf[usable], tail_nf[usable]
    pair_a = tail_nf * unit / 2
    # the pair's VDS with about 1.1 V across the mirror and 0.7 V of VGS, the diode at its own VSG
    vds1 = config["vdd_v"] - 1.1 - (shaper["vref_sh_estimate_v"] - 0.7)
    density1 = nfet.lookup("id_w", knobs["l_um"], nfet.vgs_for(knobs["gm_id"], knobs["l_um"], vds1), vds1)
    vsg3 = pfet.vgs_for(knobs["load_gm_id"], knobs["load_l_um"], 1.1)
    vsg3 = pfet.vgs_for(knobs["load_gm_id"], knobs["load_l_um"], vsg3)
    density3 = pfet.lookup("id_w", knobs["load_l_um"], vsg3, vsg3)
    pair_nf = np.maximum(1, np.round(pair_a / density1 / fw)).astype(int)
    load_nf = np.maximum(1, np.round(pair_a / density3 / fw)).astype(int)
    second_nf = np.maximum(1, np.round(load_nf * sink_nf * unit / pair_a)).astype(int)
    return knobs, Design(knobs["l_um"], pair_nf, knobs["load_l_um"], load_nf, second_nf, tail_nf, sink_nf)


def network(drawn, cvm_f):
    return {"rs": drawn["rs_ohm"], "rf": drawn["rf_ohm"], "cd": drawn["cd_f"], "cd2": drawn["cd2_f"], "cvm": cvm_f}


def output_load_f(config, drawn):
    """Load at out for the loop at unity feedback: the whole Cd2 at code 7 with capacitors high, and the
    discriminator's input."""
    shaper = config["shaper"]
    return drawn["cd2_max_f"] * shaper["trim"]["cap_high_factor"] + shaper["comparator_f"]


def resistor_factor(config, corner, temp_c):
    reference = config["reference"]
    return (1 + reference["resistor_spread"] * reference["resistor_corner"][corner]) * temperature_factor(config,
                                                                                                        temp_c)


def corner_points(config, tables, design, level):
    """Operating points of every check corner at the lowest supply and of the design corner at the nominal
    supply (with noise), at one vref_sh level and the output at that level."""
    points = {corner: operating_point(config, tables, corner, design, config["vdd_low_v"], level)
              for corner in config["check_corners"]}
    nominal = operating_point(config, tables, config["design_corner"], design, config["vdd_v"], level, noise=True)
    return points, nominal


def loops(config, tables, design, drawn, points):
    """Crossover and phase margin at unity feedback at every corner, Rz at the corner's resistor factor."""
    load = output_load_f(config, drawn)
    return {corner: loop_figures(stage(config, data, design, load,
                                       resistor_factor(config, corner, tables[NFET, corner].temp_c)))
            for corner, data in points.items()}


def compensate(config, tables, design, drawn, points, nominal, rz_gm6):
    """Cc and Rz of each candidate: the greatest Cc up to the area limit whose crossover stays at the least
    bandwidth at every corner, drawn as MiM squares rounded down, and Rz = rz_gm6 / gm6 at the design corner,
    at least one segment of the resistance table's least length."""
    shaper = config["shaper"]
    least = shaper["bandwidth_min_hz"]
    gm1 = np.min([data["pair"]["gm"] for data in points.values()], axis=0)
    target = np.minimum(shaper["cc_max_f"], gm1 / (2 * math.pi * least))
    # no shorter segment than the resistance table's first
    rz = np.maximum(rz_gm6 / nominal["second"]["gm"], config["shaper"]["resistor"]["segment_ohm"][0])
    for _ in range(3):
        cc = np.array([mim_squares(float(value), down=True)[2] for value in np.ravel(target)])
        trial = Design(**{**vars(design), "cc_f": cc, "rz_ohm": rz})
        slowest = np.nan_to_num(np.min([fu for fu, _ in loops(config, tables, trial, drawn, points).values()],
                                       axis=0), nan=0.0)
        short = slowest < least
        if not short.any():
            break
        target = np.where(short, cc * np.clip(slowest / least, 0.5, 0.99), target)
    return trial


def evaluate(config, tables, design, drawn, points, nominal):
    """Least crossover, phase margin and slew over the corners, and the amplifier's ENC term at the design
    corner and the nominal supply; met where the loop and the slew hold at every corner. The open-loop gain
    across the swing belongs to the vref_sh window."""
    shaper = config["shaper"]
    figures = loops(config, tables, design, drawn, points)
    reached = np.logical_and.reduce([data["reached"] for data in points.values()])
    result = {"per_corner": figures}
    for index, key in enumerate(("fu_hz", "pm_deg")):
        values = np.min([np.nan_to_num(pair[index], nan=-np.inf) for pair in figures.values()], axis=0)
        result[key] = np.where(reached, values, -np.inf)
    load = output_load_f(config, drawn)
    flow = currents(config, design)
    result["slew_v_s"] = np.minimum(flow["tail"] / design.cc_f, flow["second"] / (design.cc_f + load))
    model = stage(config, nominal, design, shaper["comparator_f"])
    variance = output_noise_v2(config, nominal, model, network(drawn, nominal["pair"]["cgg"]))
    result["noise_v2"] = variance
    result["enc_e"] = np.sqrt(variance) / (equations.ELECTRON_C * drawn["ratio"] / (math.e * drawn["cf_f"]))
    slope = math.e * swing_v(config) / config["tau_s"]
    result["met"] = ((result["fu_hz"] >= shaper["bandwidth_min_hz"]) & (result["pm_deg"] >= shaper["pm_min_deg"])
                     & (result["slew_v_s"] >= shaper["slew_factor"] * slope) & nominal["reached"])
    return result


def approximate_window(config, tables, design, points, level):
    """Lowest and highest vref_sh of each candidate over the corners, from its operating point at one level and
    the second stage on a coarse output grid with its VSG held at that level (the search's view of the window)."""
    shaper = config["shaper"]
    vdd = config["vdd_low_v"]
    step = config["loop"]["charge_max_c"] / (config["loop"]["cf_f"] * config["loop"]["cf_low_factor"])
    swing = swing_v(config)
    outputs = np.arange(0.1, vdd - 0.05, COARSE_STEP_V)
    low = np.full(np.shape(design.pair_nf), -np.inf)
    high = np.full(np.shape(design.pair_nf), vdd + shaper["over_vdd_v"] - step)
    for corner, data in points.items():
        nfet, pfet = tables[NFET, corner], tables[PFET, corner]
        pair, load, second, tail = data["pair"], data["load"], data["second"], data["tail"]
        high = np.minimum(high, level + (load["node"] - pair["source"]) - pair["vdsat_v"] - shaper["pair_margin_v"])
        low = np.maximum(low, level - pair["source"] + tail["vdsat_v"] + shaper["output_margin_v"])
        width6 = config["finger_w_um"] * design.second_nf[:, None]
        l3 = design.load_l_um[:, None]
        vsg6 = second["vgs"][:, None]
        vsd6 = vdd - outputs[None, :]
        gm6 = pfet.lookup("gm_w", l3, vsg6, vsd6) * width6
        gds6 = pfet.lookup("gds_w", l3, vsg6, vsd6) * width6
        vdsat6 = pfet.lookup("vdsat_v", l3, vsg6, vsd6)
        vgs8 = bias_vgs(config, nfet)
        lb = config["nbias"]["l_um"]
        gds7 = nfet.lookup("gds_w", lb, vgs8, outputs) * config["finger_w_um"] * design.sink_nf[:, None]
        vdsat7 = nfet.lookup("vdsat_v", lb, vgs8, outputs)
        first = pair["gm"] / (pair["gds"] + load["gds"])
        good = ((20 * np.log10(first[:, None] * gm6 / (gds6 + gds7)) >= shaper["gain_min_db"])
                & (outputs[None, :] >= vdsat7[None, :] + shaper["output_margin_v"])
                & (vsd6 >= vdsat6 + shaper["output_margin_v"]) & data["reached"][:, None])
        low = np.maximum(low, np.where(good, outputs[None, :], np.inf).min(axis=1) + swing)
        high = np.minimum(high, np.where(good, outputs[None, :], -np.inf).max(axis=1))
    return low, high


def search(config, tables, drawn):
    """Every candidate with its approximate window and, where the window holds, its Cc, Rz, least loop figures
    over the corners and ENC term; returns the knobs, the drawn devices and the figures as flat arrays."""
    knobs, design = candidates(config, tables)
    level = config["shaper"]["vref_sh_estimate_v"]
    count = design.pair_nf.size
    figures = {key: np.full(count, np.nan) for key in ("fu_hz", "pm_deg", "slew_v_s", "enc_e", "window_low_v",
                                                      "window_high_v")}
    figures["met"] = np.zeros(count, dtype=bool)
    cc, rz = np.full(count, np.nan), np.full(count, np.nan)
    for start in range(0, count, CHUNK):
        index = np.arange(start, min(start + CHUNK, count))
        chunk = design.take(index)
        points = {corner: operating_point(config, tables, corner, chunk, config["vdd_low_v"], level)
                  for corner in config["check_corners"]}
        low, high = approximate_window(config, tables, chunk, points, level)
        figures["window_low_v"][index], figures["window_high_v"][index] = low, high
        open_ = np.flatnonzero(low <= high)
        if open_.size == 0:
            continue
        chunk = chunk.take(open_)
        points, nominal = corner_points(config, tables, chunk, level)
        chunk = compensate(config, tables, chunk, drawn, points, nominal, knobs["rz_gm6"][index[open_]])
        result = evaluate(config, tables, chunk, drawn, points, nominal)
        for key in ("fu_hz", "pm_deg", "slew_v_s", "enc_e", "met"):
            figures[key][index[open_]] = result[key]
        cc[index[open_]], rz[index[open_]] = chunk.cc_f, chunk.rz_ohm
    return knobs, Design(**{**vars(design), "cc_f": cc, "rz_ohm": rz}), figures


# CHOICE

def passives(config, cf_f):
    """Rs and Rf, and Cd and Cd2 with their trim segments, drawn."""
    drawn = resistors(config, cf_f)
    rs_count, _, rs = drawn["rs"]
    rf_count, _, rf = drawn["rf"]
    # the extracted front peaks later than Rs Cd, so the middle code is set for the peaking time
    tau = config["tau_s"] / config["shaper"]["peaking_over_tau"]
    cd = trim_parts(config, tau / rs)
    cd2 = trim_parts(config, tau / rf)
    middle = (CODES - 1) // 2
    return {"rs": drawn["rs"], "rf": drawn["rf"], "rs_ohm": rs, "rf_ohm": rf, "ratio": rf_count / rs_count,
            "cf_f": cf_f, "cd": cd, "cd2": cd2,
            "cd_f": (trimmed_f(cd, middle) + trimmed_f(cd, middle + 1)) / 2,
            "cd2_f": (trimmed_f(cd2, middle) + trimmed_f(cd2, middle + 1)) / 2,
            "cd2_max_f": trimmed_f(cd2, CODES - 1)}


def candidate_order(config, figures):
    """Candidates that meet the loop and the slew with an approximate window of the least width, least ENC
    term first."""
    usable = figures["met"] & (figures["window_high_v"] - figures["window_low_v"] >= config["shaper"]["window_min_v"])
    if not usable.any():
        raise PlanError("no shaper amplifier of the search meets the loop, the slew and the vref_sh window at "
                        "every corner")
    return sorted(np.flatnonzero(usable), key=lambda index: (figures["enc_e"][index], index))


def plan_amplifier(config, tables, cf_f):
    """The shaper's amplifier and passives: the search, then the candidates in order of their ENC term, each
    drawn (Cc in MiM squares, Rz as an xhigh_po chain) and held exactly to the vref_sh window at every corner
    and to the loop and slew at the window's nominal, until one passes."""
    drawn = passives(config, cf_f)
    knobs, design, figures = search(config, tables, drawn)
    order = candidate_order(config, figures)
    reasons = []
    for index in order[:EXACT_MAX]:
        chosen = design.take([index])
        rz_segments, rz_length, rz_ohm = chain(config, float(chosen.rz_ohm[0]))
        chosen.rz_ohm = np.array([rz_ohm])
        try:
            windows = [corner_window(config, tables, corner, chosen.take(0)) for corner in config["check_corners"]]
            window = combine(windows)
        except PlanError as error:
            reasons.append(str(error))
            continue
        width = window["high_v"] - window["low_v"]
        if width < config["shaper"]["window_min_v"]:
            reasons.append(f"vref_sh window {window['low_v']:.3f} V ({window['low_corner']}) to "
                           f"{window['high_v']:.3f} V ({window['high_corner']}) narrower than "
                           f"{config['shaper']['window_min_v']:g} V")
            continue
        points, nominal = corner_points(config, tables, chosen, window["nominal_v"])
        result = evaluate(config, tables, chosen, drawn, points, nominal)
        if not bool(result["met"][0]):
            reasons.append(f"candidate {index}: loop or slew not met at the nominal vref_sh")
            continue
        return {"knobs": {key: float(value[index]) for key, value in knobs.items()}, "design": chosen,
                "drawn": drawn, "rz": (rz_segments, rz_length, rz_ohm), "windows": windows, "window": window,
                "result": result, "nominal": nominal, "gains": swing_gains(config, tables, chosen, window),
                "pair_tops": pair_tops(config, tables, chosen.take(0)),
                "enc_parts": enc_parts(config, chosen, drawn, nominal), "search": (knobs, design, figures)}
    raise PlanError("no shaper amplifier passes the exact checks; " + "; ".join(reasons[:4]))


def pair_tops(config, tables, design):
    """Highest vref_sh at which the pair keeps its VDS over vdsat under the pfet mirror, and the mirror's VSG,
    at every corner at the lowest supply."""
    levels = np.round(np.arange(LEVEL_SPAN_V[0], LEVEL_SPAN_V[1] + LEVEL_STEP_V / 2, LEVEL_STEP_V), 6)
    tops = {}
    for corner in config["check_corners"]:
        data = operating_point(config, tables, corner, design, config["vdd_low_v"], levels)
        pair, load = data["pair"], data["load"]
        saturated = load["node"] - pair["source"] >= pair["vdsat_v"] + config["shaper"]["pair_margin_v"]
        tops[corner] = (float(levels[saturated].max()) if saturated.any() else math.nan,
                        float(np.ravel(load["vgs"])[0]))
    return tops


def enc_parts(config, design, drawn, nominal):
    """The amplifier's ENC term split by device group (e-)."""
    model = stage(config, nominal, design, config["shaper"]["comparator_f"])
    peak = equations.ELECTRON_C * drawn["ratio"] / (math.e * drawn["cf_f"])
    return {part: float(np.sqrt(output_noise_v2(config, nominal, model, network(drawn, nominal["pair"]["cgg"]),
                                                (part,)))[0] / peak)
            for part in ("pair", "load", "second", "sink")}


def swing_gains(config, tables, design, window):
    """Least open-loop gain across the output swing at the nominal vref_sh at every corner (dB)."""
    level = window["nominal_v"]
    outputs = np.arange(level - swing_v(config), level + LEVEL_STEP_V / 2, LEVEL_STEP_V * 5)
    gains = {}
    for corner in config["check_corners"]:
        data = operating_point(config, tables, corner, design, config["vdd_low_v"], level, outputs)
        gains[corner] = float(np.min(dc_gain_db(data)))
    return gains


def noise_config(config, amplifier):
    """A copy of config whose [noise] holds the drawn Rs and Rf and the amplifier's ENC term (C^2), for
    plan.enc_terms."""
    drawn = amplifier["drawn"]
    varied = dict(config)
    varied["noise"] = dict(config["noise"], shaper_rs_ohm=drawn["rs_ohm"], shaper_rf_ohm=drawn["rf_ohm"],
                           shaper_ota_c2=float(ota_squared_c2(amplifier["result"]["noise_v2"][0],
                                                              drawn["cf_f"], drawn["ratio"])))
    return varied


def plan_switches(config, tables, sweeps, amplifier, vref_csa_v):
    """Switch widths from the rule and their on-resistance at every corner; a switch above its limit fails
    naming the corners."""
    temps = {corner: tables[NFET, corner].temp_c for corner in config["check_corners"]}
    ranges = switch_ranges(config, temps, amplifier["window"], vref_csa_v)
    sized = size_switches(config, sweeps, ranges)
    table = switch_table(config, sweeps, sized, ranges)
    reasons = switch_reasons(config, table)
    if reasons:
        raise PlanError("; ".join(reasons))
    return {"ranges": ranges, "sized": sized, "table": table}


# SIZES

def _transistor(config, group, model, nf, length, part):
    current = float(part["id"])
    return {"cell": CELL, "group": group, "model": kit.full_name(model), "w_um": config["finger_w_um"],
            "l_um": float(length), "nf": int(nf), "instances": 1, "id_ua": current * 1e6,
            "gm_id": float(part["gm"]) / current, "vgs_v": round(float(part["vgs"]), 4),
            "vth_v": round(float(part["vth_v"]), 4), "gm_s": float(part["gm"]), "gds_s": float(part["gds"]),
            "cgg_f": float(part["cgg"])}


def _switch(config, model, width, length, ron, limit):
    fingers = max(1, math.ceil(width / config["finger_w_um"] - 1e-9))
    return {"cell": CELL, "group": "switch", "model": kit.full_name(model), "w_um": round(width / fingers, 6),
            "l_um": length, "nf": fingers, "instances": 1, "ron_ohm": ron, "ron_limit_ohm": limit}


def _capacitor(part):
    count, side, capacitance = part
    entry = {"cell": CELL, "model": kit.full_name("cap_mim_m3_1"), "w_um": side, "l_um": side, "c_f": capacitance}
    if count > 1:
        entry["instances"] = count
    return entry


def _resistor(config, part):
    segments, length, ohm = part
    return {"cell": CELL, "model": kit.full_name(config["shaper"]["resistor"]["model"]), "w_um": 0.35,
            "l_um": length, "segments": segments, "r_ohm": ohm}


def sizes_entries(config, amplifier, switch_plan):
    """Devices, capacitors, resistors and estimates of the shaper for design/sizes.json, with exactly the names
    of its template."""
    design, nominal, drawn = amplifier["design"].take(0), amplifier["nominal"], amplifier["drawn"]
    part = {name: {key: np.ravel(value)[0] for key, value in nominal[name].items()}
            for name in ("pair", "load", "second", "sink", "tail")}
    flow = {key: float(np.ravel(value)[0]) for key, value in currents(config, design).items()}
    for name, current in (("pair", flow["pair"]), ("load", flow["pair"]), ("second", flow["second"]),
                          ("sink", flow["second"]), ("tail", flow["tail"])):
        part[name]["id"] = current
    lb = config["nbias"]["l_um"]
    devices = {}
    for name in ("ms1a", "ms1b"):
        devices[name] = _transistor(config, "shaper_pair", NFET, design.pair_nf, design.pair_l_um, part["pair"])
    for name in ("ms3a", "ms3b"):
        devices[name] = _transistor(config, "shaper_load", PFET, design.load_nf, design.load_l_um, part["load"])
    devices["ms5"] = _transistor(config, "shaper_bias", NFET, design.tail_nf, lb, part["tail"])
    devices["ms6"] = _transistor(config, "shaper_second", PFET, design.second_nf, design.load_l_um, part["second"])
    devices["ms7"] = _transistor(config, "shaper_bias", NFET, design.sink_nf, lb, part["sink"])
    rule = config["shaper"]["switch"]
    models = {"nfet": switches.NFET, "pfet": switches.PFET}
    for name, names, _, limit_key in SWITCHES:
        worst = max(ohm for ohm, _ in switch_plan["table"][name].values())
        for device, kind in zip(names, ("nfet", "pfet") if len(names) == 2 else ("pfet",)):
            width, length = switch_plan["sized"][name][kind]
            devices[device] = _switch(config, models[kind], width, length, worst, rule[limit_key])
    inverter = config["shaper"]["inverter"]
    devices["minvn"] = {"cell": CELL, "group": "inverter", "model": kit.full_name(NFET), "w_um": inverter["nfet_w_um"],
                        "l_um": inverter["l_um"], "nf": 1, "instances": 1}
    devices["minvp"] = {"cell": CELL, "group": "inverter", "model": kit.full_name(PFET), "w_um": inverter["pfet_w_um"],
                        "l_um": inverter["l_um"], "nf": 1, "instances": 1}

    capacitors = {"cd_fixed": _capacitor(drawn["cd"]["fixed"])}
    capacitors.update({f"cd_{bit}": _capacitor(drawn["cd"][bit]) for bit in range(TRIM_BITS)})
    capacitors["cd2_fixed"] = _capacitor(drawn["cd2"]["fixed"])
    capacitors.update({f"cd2_{bit}": _capacitor(drawn["cd2"][bit]) for bit in range(TRIM_BITS)})
    capacitors["ccs"] = _capacitor(mim_squares(float(design.cc_f)))
    resistors = {"rs": _resistor(config, drawn["rs"]), "rf": _resistor(config, drawn["rf"]),
                 "rz": _resistor(config, amplifier["rz"])}

    result, window = amplifier["result"], amplifier["window"]
    estimates = {
        "vref_sh_v": window["nominal_v"], "vref_sh_low_v": window["low_v"], "vref_sh_high_v": window["high_v"],
        "shaper_ua": (flow["tail"] + flow["second"]) * 1e6, "shaper_pair_gm_id": amplifier["knobs"]["gm_id"],
        "shaper_pair_l_um": float(design.pair_l_um), "shaper_bandwidth_hz": float(result["fu_hz"][0]),
        "shaper_pm_deg": float(result["pm_deg"][0]), "shaper_gain_db": min(amplifier["gains"].values()),
        "shaper_slew_v_us": float(result["slew_v_s"][0]) * 1e-6,
        "enc_shaper_ota_e": float(result["enc_e"][0]),
    }
    return devices, capacitors, resistors, estimates


# OUTPUTS

def search_columns(amplifier):
    knobs, design, figures = amplifier["search"]
    columns = dict(knobs)
    columns.update({"pair_nf": design.pair_nf, "load_nf": design.load_nf, "second_nf": design.second_nf,
                    "tail_nf": design.tail_nf, "sink_nf": design.sink_nf, "cc_f": design.cc_f,
                    "rz_ohm": design.rz_ohm})
    columns.update({key: np.asarray(value, dtype=float) for key, value in figures.items()})
    return columns


def summary(config, amplifier, switch_plan):
    per_corner = amplifier["result"]["per_corner"]
    return {
        "knobs": amplifier["knobs"], "window": amplifier["window"],
        "windows": [vars(window) for window in amplifier["windows"]],
        "loop": {corner: {"crossover_hz": float(fu[0]), "pm_deg": float(pm[0]),
                          "gain_db": amplifier["gains"][corner]} for corner, (fu, pm) in per_corner.items()},
        "pair_top_v": {corner: top for corner, (top, _) in amplifier["pair_tops"].items()},
        "mirror_vsg_v": {corner: vsg for corner, (_, vsg) in amplifier["pair_tops"].items()},
        "enc_parts_e": amplifier["enc_parts"],
        "switch_ranges_v": {node: list(span) for node, span in switch_plan["ranges"].items()},
        "switch_ron_ohm": {name: {corner: list(value) for corner, value in table.items()}
                           for name, table in switch_plan["table"].items()},
    }


def report(config, amplifier, switch_plan, sizes):
    """The shaper's part of build/plan/plan.md."""
    estimates = sizes["estimates"]
    window = amplifier["window"]
    drawn = amplifier["drawn"]
    lines = ["", "# Shaper", "",
             f"Rs {drawn['rs'][0]} and Rf {drawn['rf'][0]} segments of {drawn['rs'][1]:g} um "
             f"({drawn['rs_ohm'] / 1e3:.1f} kOhm and {drawn['rf_ohm'] / 1e3:.1f} kOhm), Cc "
             f"{sizes['capacitors']['ccs']['c_f'] * 1e12:.2f} pF, Rz {amplifier['rz'][2] / 1e3:.2f} kOhm, ENC term of "
             f"the amplifier {estimates['enc_shaper_ota_e']:.1f} e-, of the resistors "
             f"{estimates['enc_shaper_resistors_e']:.1f} e-.", "",
             "| Corner | vref_sh bottom (V) | set by | top (V) | set by | crossover (MHz) | PM (deg) | least gain "
             "across the swing (dB) |", "|---|---|---|---|---|---|---|---|"]
    for item in amplifier["windows"]:
        fu, pm = amplifier["result"]["per_corner"][item.corner]
        lines.append(f"| {item.corner} | {item.low:.3f} | {item.low_cause} | {item.high:.3f} | {item.high_cause} | "
                     f"{float(fu[0]) / 1e6:.2f} | {float(pm[0]):.1f} | {amplifier['gains'][item.corner]:.1f} |")
    lines += ["", "| Corner | pair saturated up to (V) | mirror VSG (V) |", "|---|---|---|"]
    lines += [f"| {corner} | {top:.3f} | {vsg:.3f} |" for corner, (top, vsg) in amplifier["pair_tops"].items()]
    parts = amplifier["enc_parts"]
    lines += ["", "ENC term of the amplifier by group: " + ", ".join(
        f"{name} {parts[key]:.1f} e-" for key, name in (("pair", "pair ms1a/ms1b"), ("load", "load ms3a/ms3b"),
                                                         ("second", "ms6"), ("sink", "ms7"))) + "."]
    lines += ["", "| Trim code | " + " | ".join(str(code) for code in range(CODES)) + " |",
              "|---|" + "---|" * CODES,
              "| Rs Cd (us) | " + " | ".join(f"{drawn['rs_ohm'] * trimmed_f(drawn['cd'], code) * 1e6:.3f}"
                                           for code in range(CODES)) + " |",
              "| Rf Cd2 (us) | " + " | ".join(f"{drawn['rf_ohm'] * trimmed_f(drawn['cd2'], code) * 1e6:.3f}"
                                            for code in range(CODES)) + " |"]
    lines += ["", f"Nominal vref_sh {window['nominal_v']:.3f} V in {window['low_v']:.3f} V ({window['low_corner']}) to "
              f"{window['high_v']:.3f} V ({window['high_corner']}).", "",
              "| Switch | node range (V) | limit (kOhm) | " + " | ".join(config["check_corners"]) + " |",
              "|---|---|---|" + "---|" * len(config["check_corners"])]
    rule = config["shaper"]["switch"]
    for name, devices, node, limit_key in SWITCHES:
        low, high = switch_plan["ranges"][node]
        values = " | ".join(f"{switch_plan['table'][name][corner][0] / 1e3:.2f}" for corner in config["check_corners"])
        lines.append(f"| {name} ({'/'.join(devices)}) | {low:.3f} to {high:.3f} | {rule[limit_key] / 1e3:g} | "
                     f"{values} |")
    return "\n".join(lines) + "\n"
