import math
from dataclasses import dataclass

import numpy as np

from .config import PlanError
from .shaper_amplifier import dc_gain_db, operating_point

LEVEL_STEP_V = 0.001          # grid of the exact vref_sh window
LEVEL_SPAN_V = (0.2, 1.6)


# BOUNDS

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


# WINDOW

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


# FIGURES ACROSS THE WINDOW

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


def swing_gains(config, tables, design, window):
    """Least open-loop gain across the output swing at the nominal vref_sh at every corner (dB)."""
    level = window["nominal_v"]
    outputs = np.arange(level - swing_v(config), level + LEVEL_STEP_V / 2, LEVEL_STEP_V * 5)
    gains = {}
    for corner in config["check_corners"]:
        data = operating_point(config, tables, corner, design, config["vdd_low_v"], level, outputs)
        gains[corner] = float(np.min(dc_gain_db(data)))
    return gains
