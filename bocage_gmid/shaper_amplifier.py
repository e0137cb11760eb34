import math
from dataclasses import dataclass

import numpy as np

NFET = "nfet_01v8"
PFET = "pfet_01v8"
DIODE_PASSES = 4
BODY_PASSES = 4
LOOP_BAND_HZ = (1e2, 1e11)
LOOP_POINTS_PER_DECADE = 40
NOISE_POINTS_PER_DECADE = 20


# DEVICE DATA

def diode_vgs(lut, density, l_um, reach=None):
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


def device_noise(lut, width, density, l_um, vds):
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
    return float(diode_vgs(nfet, np.array(unit_current_a(config) / fw), length))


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
    vsg3 = diode_vgs(pfet, d3, design.load_l_um, reach)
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
        data["pair"].update(device_noise(nfet, w1, d1, design.pair_l_um, vds1))
        data["load"].update(device_noise(pfet, w3, d3, design.load_l_um, vsg3))
        data["second"].update(device_noise(pfet, w6, d6, design.load_l_um, vsd6))
        data["sink"].update(device_noise(nfet, w7, flow["second"] / w7, lb, np.clip(out, 0.05, 1.8)))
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
