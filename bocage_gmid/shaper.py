import math

import numpy as np

from . import equations, kit, switches
from .config import PlanError
from .passives import XHIGH_PO_W_UM, chain, mim_squares
from .shaper_amplifier import NFET, PFET, currents, output_noise_v2, ota_squared_c2, stage
from .shaper_network import CODES, TRIM_BITS, network, passives, trimmed_f
from .shaper_search import candidate_order, corner_points, evaluate, search
from .shaper_switches import SWITCHES
from .shaper_window import combine, corner_window, pair_tops, swing_gains

CELL = "shaper"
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


# AMPLIFIER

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


def enc_parts(config, design, drawn, nominal):
    """The amplifier's ENC term split by device group (e-)."""
    model = stage(config, nominal, design, config["shaper"]["comparator_f"])
    peak = equations.ELECTRON_C * drawn["ratio"] / (math.e * drawn["cf_f"])
    return {part: float(np.sqrt(output_noise_v2(config, nominal, model, network(drawn, nominal["pair"]["cgg"]),
                                                (part,)))[0] / peak)
            for part in ("pair", "load", "second", "sink")}


def noise_config(config, amplifier):
    """A copy of config whose [noise] holds the drawn Rs and Rf and the amplifier's ENC term (C^2), for
    plan.enc_terms."""
    drawn = amplifier["drawn"]
    varied = dict(config)
    varied["noise"] = dict(config["noise"], shaper_rs_ohm=drawn["rs_ohm"], shaper_rf_ohm=drawn["rf_ohm"],
                           shaper_ota_c2=float(ota_squared_c2(amplifier["result"]["noise_v2"][0],
                                                              drawn["cf_f"], drawn["ratio"])))
    return varied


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
    return {"cell": CELL, "model": kit.full_name(config["shaper"]["resistor"]["model"]), "w_um": XHIGH_PO_W_UM,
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
