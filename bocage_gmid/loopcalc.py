import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

FIGURE_LINE = re.compile(r"^\s*([@A-Za-z_][\w.@\[\]\-]*)\s*=\s*(\S*)\s*$")
SEARCH_HZ = (1e2, 1e10)


class LoopCalcError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    beta: float
    gm1_s: float
    cc_f: float
    gain_ratio: float          # mid-band loss of the Miller integrator and the mirror
    dominant_pole_hz: float
    second_pole_hz: float
    rhp_zero_hz: float         # gm2 / Cc
    mirror_pole_hz: float
    mirror_ratio: float
    pair_zero_hz: float        # gm1 over the pair's gate-to-drain transcapacitance


# FIGURES

def read_figures(text, names):
    """Values of the `name = value` lines for each of names; a name that is missing, repeated or not a number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise LoopCalcError(f"figure {name}: {len(values)} lines, expected exactly one")
        try:
            value = float(values[0])
        except ValueError:
            raise LoopCalcError(f"figure {name}: cannot read '{values[0]}' as a number") from None
        if not math.isfinite(value):
            raise LoopCalcError(f"figure {name} is not finite ({values[0]})")
        figures[name] = value
    return figures


# OPERATING POINT

@dataclass(frozen=True)
class Core:
    """Small-signal model of csa_amp with csa_fb, reset open: the two stages of the high-level model."""
    gm1_s: float               # one side of the pair
    g1_s: float                # first-stage output conductance, 1/R1
    c1_f: float                # first-stage output node n1
    gm2_s: float
    g2_s: float                # 1/R2
    c2_f: float                # amplifier's own load at out, without the feedback network
    cc_f: float                # Cc plus the second-stage gate-drain capacitance
    cf_f: float
    cin_f: float               # pair's share of the input node, the tail following half the input
    mirror_g_s: float
    mirror_c_f: float
    mirror_ratio: float
    transcapacitance_f: float  # pair's gate-to-drain transcapacitance

    def beta(self, cdet_f):
        return self.cf_f / (self.cf_f + cdet_f + self.cin_f)

    def load_f(self, cdet_f):
        """Load at out with the feedback network, Cf in series with the input node."""
        return self.c2_f + self.cf_f * (1 - self.beta(cdet_f))


def _get(op, device, quantity):
    try:
        return op[device][quantity]
    except KeyError:
        raise LoopCalcError(f"operating point has no {quantity} of {device}") from None


def _side(op, prefix):
    names = sorted(name for name in op if re.fullmatch(rf"{prefix}(_\d+)?", name))
    if not names:
        raise LoopCalcError(f"operating point has no device {prefix}")
    return names


def devices_from_op(op):
    """Per-device gm, gds and capacitances (positive, intrinsic plus overlap) from ngspice's BSIM4 quantities."""
    devices = {}
    for name, quantities in op.items():
        if "capacitance" in quantities or "c_start" in quantities:
            continue    # a capacitor or a resistor segment
        get = lambda quantity: _get(op, name, quantity)
        devices[name] = {
            "gm": get("gm"), "gds": get("gds"),
            "cgs": -get("cgs") + get("cgso"), "cgd": -get("cgd") + get("cgdo"), "cgb": -get("cgb") + get("cgbo"),
            "cdb": get("capbd"), "transcapacitance": get("cgdo") - get("cdg"),
        }
    return devices


def core_from_devices(devices, cc_f, cf_f):
    """The two-stage model from per-device small-signal data (gm, gds, cgs, cgd, cgb, cdb, transcapacitance)."""
    get = lambda device, quantity: _get(devices, device, quantity)
    side_a, side_b = _side(devices, "m1a"), _side(devices, "m1b")
    gm1 = sum(get(m, "gm") for m in side_a)
    gm2 = get("m6", "gm")

    # input node, the tail following half the input
    cin = sum((get(m, "cgs") + get(m, "cgb")) / 2 + get(m, "cgd") for m in side_a)

    # mirror node
    g_mirror = get("m3a", "gm") + get("m3a", "gds") + sum(get(m, "gds") for m in side_a)
    c_mirror = get("m3a", "cdb") + get("m3b", "cgd")
    for m in ("m3a", "m3b"):
        c_mirror += get(m, "cgs") + get(m, "cgb")
    for m in side_a:
        c_mirror += get(m, "cdb") + get(m, "cgd")

    # first-stage output n1 and second-stage output
    g1 = get("m3b", "gds") + sum(get(m, "gds") for m in side_b)
    c1 = get("m6", "cgs") + get("m6", "cgb") + get("m3b", "cdb") + get("m3b", "cgd")
    c1 += sum(get(m, "cdb") + get(m, "cgd") for m in side_b)
    # cbias holds the gate of m7, so its Cgd loads out as a plain capacitor
    g2 = get("m6", "gds") + get("m7", "gds")
    c2 = get("m6", "cdb") + get("m7", "cdb") + get("m7", "cgd")
    return Core(
        gm1_s=gm1, g1_s=g1, c1_f=c1, gm2_s=gm2, g2_s=g2, c2_f=c2, cc_f=cc_f + get("m6", "cgd"), cf_f=cf_f,
        cin_f=cin, mirror_g_s=g_mirror, mirror_c_f=c_mirror, mirror_ratio=get("m3b", "gm") / g_mirror,
        transcapacitance_f=sum(get(m, "transcapacitance") for m in side_a),
    )


def core_from_op(op):
    return core_from_devices(devices_from_op(op), _get(op, "cc", "capacitance"), _get(op, "cf", "capacitance"))


def loop_from_core(core, cdet_f):
    beta = core.beta(cdet_f)
    g1, g2, c1, cc, gm2 = core.g1_s, core.g2_s, core.c1_f, core.cc_f, core.gm2_s
    c2 = core.load_f(cdet_f)

    # two-stage Miller denominator a0 + a1 s + a2 s^2
    a0 = g1 * g2
    a1 = g1 * (c2 + cc) + g2 * (c1 + cc) + gm2 * cc
    a2 = c1 * c2 + cc * (c1 + c2)

    two_pi = 2 * math.pi
    return Loop(
        beta=beta, gm1_s=core.gm1_s, cc_f=cc,
        gain_ratio=gm2 * cc / a1 * (1 + core.mirror_ratio) / 2,
        dominant_pole_hz=a0 / a1 / two_pi, second_pole_hz=a1 / a2 / two_pi,
        rhp_zero_hz=gm2 / cc / two_pi,
        mirror_pole_hz=core.mirror_g_s / core.mirror_c_f / two_pi, mirror_ratio=core.mirror_ratio,
        pair_zero_hz=core.gm1_s / core.transcapacitance_f / two_pi,
    )


def loop_from_op(op, cdet_f):
    """Reset-open loop of csa_amp and csa_fb from the operating point of every device (op[device][quantity])."""
    return loop_from_core(core_from_op(op), cdet_f)


# PREDICTION

def loop_gain(loop, frequency_hz):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    w = lambda hz: 2 * math.pi * hz
    mirror = (1 + loop.mirror_ratio * w(loop.mirror_pole_hz) / (s + w(loop.mirror_pole_hz))) / (1 + loop.mirror_ratio)
    return (loop.beta * loop.gm1_s * loop.gain_ratio / loop.cc_f / (s + w(loop.dominant_pole_hz))
            * (1 - s / w(loop.rhp_zero_hz)) / (1 + s / w(loop.second_pole_hz))
            * (1 - s / w(loop.pair_zero_hz)) * mirror)


def simple_crossover_hz(loop):
    return loop.beta * loop.gm1_s / (2 * math.pi * loop.cc_f)


def simple_phase_margin_deg(loop):
    """90 degrees less the second pole, the Cc zero and the mirror doublet, at the simple crossover."""
    f = simple_crossover_hz(loop)
    loss = (math.atan(f / loop.second_pole_hz) + math.atan(f / loop.rhp_zero_hz)
            + math.atan(f / loop.mirror_pole_hz) - math.atan(f / (2 * loop.mirror_pole_hz)))
    return 90 - math.degrees(loss)


def last_crossover_hz(gain):
    """The last frequency at which the loop gain gain(f) falls through 1."""
    grid = np.geomspace(*SEARCH_HZ, 801)
    above = np.abs(gain(grid)) > 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise LoopCalcError(f"the loop gain does not fall through 1 between {SEARCH_HZ[0]:g} and {SEARCH_HZ[1]:g} Hz")
    excess = lambda log_f: math.log(abs(gain(math.exp(log_f))))
    return math.exp(brentq(excess, math.log(grid[falls[-1]]), math.log(grid[falls[-1] + 1]), xtol=1e-12))


def margin_deg(gain):
    """180 degrees plus the phase at the last crossover, the phase followed up from the lowest frequency."""
    grid = np.geomspace(SEARCH_HZ[0], last_crossover_hz(gain), 4000)
    return 180 + float(np.degrees(np.unwrap(np.angle(gain(grid))))[-1])


def crossover_hz(loop):
    return last_crossover_hz(lambda f: loop_gain(loop, f))


def phase_margin_deg(loop):
    return margin_deg(lambda f: loop_gain(loop, f))
