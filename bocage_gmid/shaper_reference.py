import math

import numpy as np

from . import equations, kit, passives
from .config import PlanError
from .shaper_amplifier import device_noise, diode_vgs
from .shaper_network import gain_v_per_c

CELL = "shaper_reference"
NFET = "nfet_01v8"
PFET = "pfet_01v8"
LEVEL_PASSES = 6
NOISE_POINTS_PER_DECADE = 40
NUMBERS = ("copy_ua", "level_l_um", "pfet_l_um", "pfet_nf", "mirror_ratio", "level_nf", "divider_ua", "filter_ohm",
           "filter_f", "compensation_f", "margin_v", "sigma", "nfet_mismatch_v_um", "pfet_mismatch_v_um",
           "resistor_mismatch_um", "enc_max_e")
WHOLE = ("pfet_nf", "mirror_ratio", "level_nf")


def check_config(config, path):
    section = config.get("shaper_reference")
    if not isinstance(section, dict):
        raise PlanError(f"{path}: no [shaper_reference] section")
    missing = [key for key in NUMBERS if key not in section]
    if missing:
        raise PlanError(f"{path}: [shaper_reference] has no {', '.join(missing)}")
    for key in NUMBERS:
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise PlanError(f"{path}: [shaper_reference] {key} = {value!r} is not a number of zero or more")
        if key in WHOLE and (value != int(value) or value < 1):
            raise PlanError(f"{path}: [shaper_reference] {key} = {value!r} is not a whole number of one or more")
    for key in ("copy_ua", "divider_ua", "filter_ohm", "filter_f", "sigma", "enc_max_e"):
        if not section[key] > 0:
            raise PlanError(f"{path}: [shaper_reference] {key} = {section[key]!r} is not a positive number")


# LEVEL

def source_a(config):
    section = config["shaper_reference"]
    return section["copy_ua"] * 1e-6 * section["mirror_ratio"]


def source_at(config, nfet, pfet, level):
    """Current of mh3 into the level at the lowest supply: the copy mh1 at the drain voltage that the diode mh2
    leaves it, against m8 at its own VGS, and mh3 at its own drain voltage against mh2."""
    section = config["shaper_reference"]
    finger = config["finger_w_um"]
    copy = section["copy_ua"] * 1e-6
    vdd = config["vdd_low_v"]
    vgs8 = diode_vgs(nfet, copy / finger, config["nbias"]["l_um"])
    vsg2 = diode_vgs(pfet, copy / (finger * section["pfet_nf"]), section["pfet_l_um"])
    copy_l = config["nbias"]["l_um"]
    copied = copy * nfet.lookup("id_w", copy_l, vgs8, vdd - vsg2) / nfet.lookup("id_w", copy_l, vgs8, vgs8)
    length = section["pfet_l_um"]
    mirrored = pfet.lookup("id_w", length, vsg2, vdd - level) / pfet.lookup("id_w", length, vsg2, vsg2)
    return section["mirror_ratio"] * copied * mirrored


def level_v(config, nfet, pfet, ratio, divider_ohm, factor, scale):
    """Level of the multiplier at one corner: VGS of mh4 at its current times (1 + Rhupper/Rhlower), where mh4 takes
    the source's current (times scale, for the tolerance of ibias) less the divider's (at the corner's resistor
    factor)."""
    section = config["shaper_reference"]
    width = section["level_nf"] * config["finger_w_um"]
    level = np.full(np.shape(scale), 0.9)
    for _ in range(LEVEL_PASSES):
        current = source_at(config, nfet, pfet, level) * scale - level / (divider_ohm * factor)
        level = ratio * nfet.vgs_for_current(current / width, section["level_l_um"], level)
    return level


def gm_id(table, density, l_um, vds_v):
    vgs = table.vgs_for_current(density, l_um, vds_v)
    return float(table.lookup("gm_w", l_um, vgs, vds_v) / table.lookup("id_w", l_um, vgs, vds_v))


def mismatch_v(config, tables, corner, ratio, divider, level):
    """One sigma of the level from the drawn areas: the copy against m8 and the pfet mirror as a current error
    through 1/(gm/ID) of mh4, the threshold of mh4, and the ratio of the two chains."""
    section = config["shaper_reference"]
    nfet, pfet = tables[NFET, corner], tables[PFET, corner]
    finger = config["finger_w_um"]
    nbias = config["nbias"]
    copy = section["copy_ua"] * 1e-6
    area_m8 = finger * nbias["l_um"]
    area_diode = finger * section["pfet_l_um"] * section["pfet_nf"]
    area_source = area_diode * section["mirror_ratio"]
    copy_gm_id = gm_id(nfet, copy / finger, nbias["l_um"], 0.6)
    pfet_gm_id = gm_id(pfet, copy / (finger * section["pfet_nf"]), section["pfet_l_um"], 0.6)
    copy_sigma = copy_gm_id * section["nfet_mismatch_v_um"] * math.sqrt(2 / area_m8)
    mirror_sigma = pfet_gm_id * section["pfet_mismatch_v_um"] * math.sqrt(1 / area_diode + 1 / area_source)
    width = section["level_nf"] * finger
    current = source_a(config) - level / divider["total_ohm"]
    level_gm_id = gm_id(nfet, current / width, section["level_l_um"], level)
    current_part = ratio * math.hypot(copy_sigma, mirror_sigma) * (source_a(config) / current) / level_gm_id
    threshold_part = ratio * section["nfet_mismatch_v_um"] / math.sqrt(width * section["level_l_um"])
    chains = [segments_sigma(config, divider[name]) for name in ("rhupper", "rhlower")]
    ratio_part = level * (ratio - 1) / ratio * math.hypot(*chains)
    return math.sqrt(current_part ** 2 + threshold_part ** 2 + ratio_part ** 2)


def segments_sigma(config, part):
    count, length, _ = part
    return config["shaper_reference"]["resistor_mismatch_um"] / math.sqrt(passives.XHIGH_PO_W_UM * length * count)


def spread(config, tables, ratio, divider):
    """Lowest and highest level at every check corner: ibias at its tolerance, the resistors at the corner's
    factor, and the mismatch at sigma from the drawn areas."""
    section = config["shaper_reference"]
    tolerance = config["reference"]["ibias_tolerance"]
    levels = {}
    for corner in config["check_corners"]:
        nfet, pfet = tables[NFET, corner], tables[PFET, corner]
        factor = passives.resistor_factor(config, corner, nfet.temp_c)
        low, nominal, high = (float(value) for value in level_v(
            config, nfet, pfet, ratio, divider["total_ohm"], factor, np.array([1 - tolerance, 1.0, 1 + tolerance])))
        deviation = section["sigma"] * mismatch_v(config, tables, corner, ratio, divider, nominal)
        levels[corner] = {"low_v": low - deviation, "nominal_v": nominal, "high_v": high + deviation,
                          "mismatch_v": deviation}
    return levels


def check_spread(levels, window, margin_v):
    """The corner whose level leaves the window by the most, with the bound it breaks; PlanError naming both."""
    misses = []
    for corner, level in levels.items():
        if level["high_v"] > window["high_v"] - margin_v:
            misses.append((level["high_v"] - window["high_v"] + margin_v, corner,
                           f"the highest vref_sh {level['high_v']:.4f} V at {corner} lies above the window's top "
                           f"{window['high_v']:.3f} V less the margin of {margin_v * 1e3:g} mV"))
        if level["low_v"] < window["low_v"] + margin_v:
            misses.append((window["low_v"] + margin_v - level["low_v"], corner,
                           f"the lowest vref_sh {level['low_v']:.4f} V at {corner} lies below the window's bottom "
                           f"{window['low_v']:.3f} V plus the margin of {margin_v * 1e3:g} mV"))
    if misses:
        _, _, text = max(misses, key=lambda miss: (miss[0], miss[1]))
        others = f", and {len(misses) - 1} more bounds are broken" if len(misses) > 1 else ""
        raise PlanError(f"{CELL}: {text}{others}")


# PARTS

def divider_parts(config, ratio_wanted, level):
    """Rhupper and Rhlower as chains for the divider current at the nominal level, each from the resistance table."""
    total = level / (config["shaper_reference"]["divider_ua"] * 1e-6)
    lower = passives.chain(config, total / ratio_wanted)
    upper = passives.chain(config, total - lower[2])
    return {"rhupper": upper, "rhlower": lower, "total_ohm": upper[2] + lower[2]}


def design_ratio(config, tables, window):
    """The ratio (1 + Rhupper/Rhlower) that puts the middle of the spread over the corners at the window's middle."""
    # VGS of mh4 near 0.75 V as the first guess
    ratio = window["nominal_v"] / 0.75
    divider = divider_parts(config, ratio, window["nominal_v"])
    for _ in range(4):
        levels = spread(config, tables, ratio, divider)
        lowest = min(level["low_v"] for level in levels.values())
        highest = max(level["high_v"] for level in levels.values())
        ratio *= math.sqrt(window["low_v"] * window["high_v"]) / math.sqrt(lowest * highest)
        divider = divider_parts(config, ratio, window["nominal_v"])
        ratio = 1 + divider["rhupper"][2] / divider["rhlower"][2]
    return ratio, divider


def level_noise(config, tables, ratio, divider, level):
    """Level's PSD at the design corner as a white part and flicker parts (at 1 Hz, with their exponents) in
    V^2/Hz: the drain noise of mh4, mh3 and (with the mirror's ratio) of mh1, m8 and mh2 into the level's
    impedance ratio/gm4, and the divider's 4kT Rhupper ratio."""
    section = config["shaper_reference"]
    corner = config["design_corner"]
    nfet, pfet = tables[NFET, corner], tables[PFET, corner]
    finger = config["finger_w_um"]
    kt = equations.thermal_energy_j(config["temp_c"])
    width = section["level_nf"] * finger
    current = source_a(config) - level / divider["total_ohm"]
    vgs = nfet.vgs_for_current(current / width, section["level_l_um"], level)
    gm = float(nfet.lookup("gm_w", section["level_l_um"], vgs, level)) * width
    impedance = ratio / gm
    parts = [device_noise(nfet, width, current / width, section["level_l_um"], level)]
    source_width = finger * section["pfet_nf"] * section["mirror_ratio"]
    parts.append(device_noise(pfet, source_width, source_a(config) / source_width, section["pfet_l_um"],
                               config["vdd_v"] - level))
    # the copy, m8 and the diode reach the level current with the mirror's ratio
    copy = section["copy_ua"] * 1e-6
    diode_width = finger * section["pfet_nf"]
    mirrored = [device_noise(nfet, finger, copy / finger, config["nbias"]["l_um"], 0.7),
                device_noise(nfet, finger, copy / finger, config["nbias"]["l_um"], 0.7),
                device_noise(pfet, diode_width, copy / diode_width, section["pfet_l_um"], 0.9)]
    for part in mirrored:
        parts.append({key: part[key] * (section["mirror_ratio"] ** 2 if key != "exponent" else 1) for key in part})
    white = sum(float(part["thermal"]) for part in parts) * impedance ** 2
    flicker = [(float(part["flicker"]) * impedance ** 2, float(part["exponent"])) for part in parts]
    return {"white_v2_hz": white + 4 * kt * divider["rhupper"][2] * ratio, "flicker": flicker,
            "impedance_ohm": impedance}


def filter_parts(config):
    section = config["shaper_reference"]
    squares = passives.mim_squares(section["filter_f"])
    return squares, passives.chain(config, section["filter_ohm"])


def enc_c2(config, parts):
    """The ENC term of the vref_sh reference in C^2, as plan.enc_terms holds its squared terms.

    The filter passes the level's noise S(f) (white, and flicker over f^a) and adds 4kT R of its chain, both
    through its pole 1/(1 + jf/fc) with fc = 1/(2 pi Rfilter Cfilter). vref_sh reaches out with the shaper's
    noise gain 1 + Zf/Zi, where Zi = Rs + 1/(jw Cd) and Zf = Rf || 1/(jw Cd2) and Rs Cd = Rf Cd2 = tau over
    the peaking factor. The output variance integrated over the noise band, over the peak per charge
    (gain_mv_fc), is an input charge; dividing by e gives the square before the 1/e normalisation."""
    noise, shaper_section = config["noise"], config["shaper"]
    kt = equations.thermal_energy_j(config["temp_c"])
    low, high = shaper_section["noise_band_hz"]
    frequency = np.logspace(math.log10(low), math.log10(high),
                            int(NOISE_POINTS_PER_DECADE * math.log10(high / low)) + 1)
    level = parts["noise"]
    source = level["white_v2_hz"] + 4 * kt * parts["filter_ohm"]
    for at_one_hz, exponent in level["flicker"]:
        source = source + at_one_hz / frequency ** exponent
    corner_hz = 1 / (2 * math.pi * parts["filter_ohm"] * parts["filter_f"])
    filtered = source / (1 + (frequency / corner_hz) ** 2)
    s = 2j * math.pi * frequency
    tau = config["tau_s"] / shaper_section["peaking_over_tau"]
    rs, rf = noise["shaper_rs_ohm"], noise["shaper_rf_ohm"]
    inner = rs + rs / (s * tau)
    outer = rf / (1 + s * tau)
    gain = np.abs(1 + outer / inner) ** 2
    variance = np.trapezoid(filtered * gain * frequency, np.log(frequency))
    return float(variance / (math.e * gain_v_per_c(config)) ** 2)


def plan(config, tables, window):
    """The drawn parts of shaper_reference for the window (low_v, high_v, nominal_v of the shaper's amplifier):
    its sizes entries, its level over the corners and its ENC term; PlanError naming the corner and bound where
    the whole spread leaves the window."""
    section = config["shaper_reference"]
    for key in ("low_v", "high_v", "nominal_v"):
        if not isinstance(window.get(key), (int, float)) or not 0 < window[key] < config["vdd_low_v"]:
            raise PlanError(f"{CELL}: the window's {key} of {window.get(key)!r} V is not a level")
    ratio, divider = design_ratio(config, tables, window)
    levels = spread(config, tables, ratio, divider)
    check_spread(levels, window, section["margin_v"])

    nominal = levels[config["design_corner"]]["nominal_v"]
    squares, chain = filter_parts(config)
    parts = {"ratio": ratio, "divider": divider, "levels": levels, "filter_ohm": chain[2], "filter_f": squares[2],
             "noise": level_noise(config, tables, ratio, divider, nominal)}
    parts["enc_c2"] = enc_c2(config, parts)
    enc_e = equations.charge_to_electrons(parts["enc_c2"])
    if not enc_e <= section["enc_max_e"]:
        raise PlanError(f"{CELL}: the filter of {chain[2] / 1e6:.2f} MOhm into {squares[2] * 1e12:.2f} pF leaves "
                        f"{enc_e:.1f} e- of vref_sh noise, over its share of {section['enc_max_e']:g} e-")
    parts["devices"], parts["resistors"], parts["capacitors"] = sizes_entries(config, divider, squares, chain)
    parts["estimates"] = estimates(config, parts)
    return parts


def sizes_entries(config, divider, squares, chain):
    section = config["shaper_reference"]
    copy = section["copy_ua"]

    def mos(model, length, nf, current):
        return {"cell": CELL, "model": kit.full_name(model), "w_um": config["finger_w_um"], "l_um": float(length),
                "nf": int(nf), "instances": 1, "id_ua": round(current, 4)}

    level_ua = source_a(config) * 1e6 - section["divider_ua"]
    devices = {"mh1": mos(NFET, config["nbias"]["l_um"], 1, copy),
               "mh2": mos(PFET, section["pfet_l_um"], section["pfet_nf"], copy),
               "mh3": mos(PFET, section["pfet_l_um"], section["pfet_nf"] * section["mirror_ratio"],
                          source_a(config) * 1e6),
               "mh4": mos(NFET, section["level_l_um"], section["level_nf"], level_ua)}

    def resistor(part):
        return {"cell": CELL, "model": kit.full_name(config["shaper"]["resistor"]["model"]),
                "w_um": passives.XHIGH_PO_W_UM, "l_um": part[1], "segments": part[0], "r_ohm": round(part[2], 1)}

    def capacitor(part):
        count, side, capacitance = part
        entry = {"cell": CELL, "model": kit.full_name("cap_mim_m3_1"), "w_um": side, "l_um": side,
                 "c_f": float(f"{capacitance:.5g}")}
        if count > 1:
            entry["instances"] = count
        return entry

    resistors = {"rhupper": resistor(divider["rhupper"]), "rhlower": resistor(divider["rhlower"]),
                 "rhfilter": resistor(chain)}
    capacitors = {"chfilter": capacitor(squares)}
    if section["compensation_f"] > 0:
        capacitors["chcomp"] = capacitor(passives.mim_squares(section["compensation_f"]))
    return devices, resistors, capacitors


def estimates(config, parts):
    section = config["shaper_reference"]
    levels = parts["levels"]
    values = {"shaper_reference_ratio": round(parts["ratio"], 5),
              "shaper_reference_ua": round(section["copy_ua"] * (1 + section["mirror_ratio"]), 3),
              "shaper_reference_low_v": round(min(level["low_v"] for level in levels.values()), 4),
              "shaper_reference_high_v": round(max(level["high_v"] for level in levels.values()), 4),
              "enc_shaper_reference_e": round(equations.charge_to_electrons(parts["enc_c2"]), 2)}
    for corner, level in levels.items():
        values[f"shaper_reference_{corner}_low_v"] = round(level["low_v"], 4)
        values[f"shaper_reference_{corner}_v"] = round(level["nominal_v"], 4)
        values[f"shaper_reference_{corner}_high_v"] = round(level["high_v"], 4)
    return values
