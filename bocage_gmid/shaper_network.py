import math

from .config import PlanError
from .passives import mim_squares, segment_length, segment_ohm

TRIM_BITS = 3
CODES = 2 ** TRIM_BITS


# RESISTORS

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


# TRIMMED CAPACITORS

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


# NETWORK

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


def network(drawn, cvm_f):
    return {"rs": drawn["rs_ohm"], "rf": drawn["rf_ohm"], "cd": drawn["cd_f"], "cd2": drawn["cd2_f"], "cvm": cvm_f}
