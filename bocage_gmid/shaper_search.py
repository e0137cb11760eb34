import math

import numpy as np

from . import equations
from .config import PlanError
from .passives import mim_squares, resistor_factor
from .shaper_amplifier import (NFET, PFET, Design, bias_vgs, currents, loop_figures, operating_point, output_noise_v2,
                               stage, unit_current_a)
from .shaper_network import network
from .shaper_window import swing_v

COARSE_STEP_V = 0.01          # output grid of the search's approximate window
CHUNK = 2000                  # candidates evaluated at once


# CANDIDATES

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


def output_load_f(config, drawn):
    """Load at out for the loop at unity feedback: the whole Cd2 at code 7 with capacitors high, and the
    discriminator's input."""
    shaper = config["shaper"]
    return drawn["cd2_max_f"] * shaper["trim"]["cap_high_factor"] + shaper["comparator_f"]


def corner_points(config, tables, design, level):
    """Operating points of every check corner at the lowest supply and of the design corner at the nominal
    supply (with noise), at one vref_sh level and the output at that level."""
    points = {corner: operating_point(config, tables, corner, design, config["vdd_low_v"], level)
              for corner in config["check_corners"]}
    nominal = operating_point(config, tables, config["design_corner"], design, config["vdd_v"], level, noise=True)
    return points, nominal


# LOOP AND COMPENSATION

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


# SEARCH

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


def candidate_order(config, figures):
    """Candidates that meet the loop and the slew with an approximate window of the least width, least ENC
    term first."""
    usable = figures["met"] & (figures["window_high_v"] - figures["window_low_v"] >= config["shaper"]["window_min_v"])
    if not usable.any():
        raise PlanError("no shaper amplifier of the search meets the loop, the slew and the vref_sh window at "
                        "every corner")
    return sorted(np.flatnonzero(usable), key=lambda index: (figures["enc_e"][index], index))
