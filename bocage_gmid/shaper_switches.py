import math

import numpy as np

from . import reference, switches
from .config import PlanError
from .shaper_amplifier import NFET
from .shaper_window import swing_v

# switch, devices, node, limit key
SWITCHES = (("Cd segment", ("mtdn", "mtdp"), "in", "cd_segment_ohm"),
            ("Cd2 segment", ("mtfn", "mtfp"), "vm", "cd2_segment_ohm"),
            ("feedback reset", ("mrfn", "mrfp"), "out", "reset_ohm"),
            ("input reset", ("mrx",), "x", "reset_ohm"))


# SWEEPS

def load_sweeps(config, luts):
    """The lvt switch sweep of every check corner; a missing or damaged sweep fails naming the corner."""
    sweeps = {}
    for corner in config["check_corners"]:
        try:
            sweeps[corner] = switches.load_switches(luts, corner)
        except switches.SwitchError as error:
            raise PlanError(f"shaper switch rule: {error}; `make luts` builds the lvt switch sweeps") from error
    return sweeps


# RANGES AND ON-RESISTANCE

def switch_ranges(config, temps, window, vref_csa_v):
    """The voltage range of each switch's node: csa_out from the lowest reset level to the highest plus the
    largest step, vm over the vref_sh window, the output from its pulse bottom to the window's top, and the
    Cd/Rs node from the window's bottom to its top plus the largest step."""
    loop = config["loop"]
    step = loop["charge_max_c"] / (loop["cf_f"] * loop["cf_low_factor"])
    spreads = [reference.spread(config, corner, temp) for corner, temp in temps.items()]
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


# SIZING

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
