import math
from dataclasses import dataclass, field

import numpy as np
from scipy.special import gamma as gamma_function

BOLTZMANN_J_PER_K = 1.380649e-23
ELECTRON_C = 1.602176634e-19
KELVIN_OFFSET_K = 273.15
CROSSOVER_BISECTIONS = 64       # the bisection on log(w) stops moving after about 60 halvings
POLE_NEAR_TAU = 1e-3            # relative

REFINED_TERMS = (
    "unity-gain frequency of equation (2)",
    "second pole gm2 Cc / (C1 C2 + Cc (C1 + C2)), C2 with the feedback network",
    "Miller zero gm2 / Cc in the right half plane",
    "crossover of the two-pole, one-zero loop gain instead of its gain-bandwidth product",
    "mirror-load doublet, a pole at gm3/Cm and a zero at twice that (transistor points only)",
)


class EquationError(Exception):
    pass


# LOOP

@dataclass(frozen=True)
class Stages:
    """High-level model of the two-stage amplifier (Fig. 3 of the reference) in the CSA's feedback network.

    c2_f is the amplifier's own load at out; Cf in series with Cdet and Cin is added to it here."""
    gm1_s: float
    r1_ohm: float
    c1_f: float
    gm2_s: float
    r2_ohm: float
    c2_f: float
    cc_f: float
    cf_f: float
    cdet_f: float
    cin_f: float = 0.0
    mirror_pole_hz: float = math.inf   # the high-level model has no mirror

    def __post_init__(self):
        for name, value in vars(self).items():
            if name == "mirror_pole_hz" and value == math.inf:
                continue
            if not math.isfinite(value) or value < 0 or (value == 0 and name != "cin_f"):
                raise EquationError(f"model parameter {name} = {value!r} must be positive")

    @property
    def beta(self):
        return self.cf_f / (self.cf_f + self.cdet_f + self.cin_f)

    @property
    def load_f(self):
        return self.c2_f + self.cf_f * (1 - self.beta)


@dataclass(frozen=True)
class Prediction:
    fu_hz: float
    pm_deg: float
    second_pole_hz: float
    zero_hz: float = math.inf
    terms: tuple = field(default=(), compare=False)


def first_order(stages):
    """Equations (1): beta gm1 / Cc, gm2 / C2 and 90 degrees less the second pole."""
    wu = stages.beta * stages.gm1_s / stages.cc_f
    wp2 = stages.gm2_s / stages.load_f
    pm = 90 - math.degrees(math.atan(wu / wp2))
    return Prediction(fu_hz=wu / (2 * math.pi), pm_deg=pm, second_pole_hz=wp2 / (2 * math.pi))


def refined(stages):
    """Equations (2) with the terms of REFINED_TERMS, reset open."""
    s = stages
    crossover, margin, wp2, wz = refined_arrays(s.gm1_s, s.r1_ohm, s.c1_f, s.gm2_s, s.r2_ohm, s.c2_f, s.cc_f, s.cf_f,
                                                s.cdet_f, s.cin_f, mirror=2 * math.pi * s.mirror_pole_hz)
    if not np.isfinite(crossover):
        raise EquationError("the loop gain does not fall through 1 (no loop gain at DC, or a zero that cancels "
                            "the second pole)")
    return Prediction(fu_hz=float(crossover) / (2 * math.pi), pm_deg=float(margin),
                      second_pole_hz=float(wp2) / (2 * math.pi), zero_hz=float(wz) / (2 * math.pi),
                      terms=REFINED_TERMS)


def refined_arrays(gm1, r1, c1, gm2, r2, c2, cc, cf, cdet, cin, rrst=None, mirror=math.inf):
    """Crossover (rad/s), phase margin (deg), second pole and Miller zero (rad/s) of the refined loop, for
    arrays of parameters. With rrst, the reset is closed: Rrst across Cf gives the feedback factor a zero at
    1/(Rrst Cf) and a pole at 1/(Rrst Ct), and it is 1 at DC. mirror (rad/s) is the mirror load's pole, whose
    path carries half the signal, so a zero follows at twice it. NaN where the loop gain never falls through 1."""
    mirror = np.asarray(mirror, dtype=float)
    gm1, r1, c1, gm2, r2, c2, cc, cf, cdet, cin = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (gm1, r1, c1, gm2, r2, c2, cc, cf, cdet, cin)))
    total = cf + cdet + cin
    beta = cf / total
    load = c2 + cf * (1 - beta)
    gain = gm1 * r1 * gm2 * r2
    tau_dominant = r1 * (c1 + cc * (1 + gm2 * r2)) + r2 * (load + cc)
    wp1 = 1 / tau_dominant
    wp2 = gm2 * cc / (c1 * load + cc * (c1 + load))
    wz = gm2 / cc
    if rrst is None:
        feedback_zero = feedback_pole = None
        low_beta = beta
    else:
        feedback_zero, feedback_pole = 1 / (rrst * cf), 1 / (rrst * total)
        low_beta = np.ones_like(beta)

    def log_magnitude(w):
        value = np.log(gain * np.hypot(1, w / wz) / (np.hypot(1, w / wp1) * np.hypot(1, w / wp2))
                       * np.hypot(1, w / (2 * mirror)) / np.hypot(1, w / mirror))
        if feedback_zero is None:
            return value + np.log(beta)
        return value + np.log(np.hypot(1, w / feedback_zero) / np.hypot(1, w / feedback_pole))

    low = np.log(wp1 * 1e-3)
    high = np.log(np.maximum.reduce([gain * low_beta * wp1, wp2, wz]) * 1e6)
    valid = (log_magnitude(np.exp(low)) > 0) & (log_magnitude(np.exp(high)) < 0)
    for _ in range(CROSSOVER_BISECTIONS):
        middle = (low + high) / 2
        above = log_magnitude(np.exp(middle)) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    wc = np.exp((low + high) / 2)
    loss = np.arctan(wc / wp1) + np.arctan(wc / wp2) + np.arctan(wc / wz)
    loss += np.arctan(wc / mirror) - np.arctan(wc / (2 * mirror))
    if feedback_zero is not None:
        loss -= np.arctan(wc / feedback_zero) - np.arctan(wc / feedback_pole)
    margin = 180 - np.degrees(loss)
    return np.where(valid, wc, np.nan), np.where(valid, margin, np.nan), wp2, wz


# NOISE

def thermal_energy_j(temp_c):
    return BOLTZMANN_J_PER_K * (temp_c + KELVIN_OFFSET_K)


def crrc_weight(exponent, tau_s, pole_s=0.0):
    """Integral over f of f^-exponent |H|^2 for the CR-RC s tau / (1 + s tau)^2, one-sided, in Hz^(1 - exponent),
    with an optional first-order low-pass 1 / (1 + s pole_s) in front of the source.

    With x = 2 pi f tau the integral is (2 pi tau)^(exponent - 1) times the Mellin integral of
    x^2 / (1 + x^2)^2, which is B(m/2, 2 - m/2) / 2 with m = 3 - exponent: 1/(8 tau) for white noise,
    1/2 for 1/f, tau/8 per (2 pi)^2 for 1/f^2. With the low-pass (a = pole_s / tau, b = a^2) the integrand's
    1 / ((1 + x^2)^2 (1 + b x^2)) splits into partial fractions in x^2 with the weights -c, 1/(1 - b) and b c,
    c = b / (b - 1)^2, whose Mellin integrals are P, (1 - m/2) P and a^-m P with P = pi / (2 sin(m pi / 2)).
    With d = m - 2 the sum is -(c (a^-d - 1) / d - 1 / (2 (1 - b))) / sinc(d/2), which holds at 1/f too.
    White noise gets 1 / (1 + a)^2 of its unfiltered weight."""
    exponent = np.asarray(exponent, dtype=float)
    m = 3 - exponent
    if not np.all((m > 0) & (m < 4)):
        raise EquationError(f"the CR-RC integral diverges for a spectrum of f^-{np.max(exponent):g}")
    mellin = gamma_function(m / 2) * gamma_function(2 - m / 2) / 2
    a = np.asarray(pole_s, dtype=float) / tau_s
    if np.any(a < 0) or not np.all(np.isfinite(a)):
        raise EquationError(f"a filter time constant of {np.min(pole_s)!r} s is not a time constant")
    if np.any(a > 0):
        # the partial fractions divide by b - 1, so a pole at exactly tau is moved off it
        a = np.where(np.abs(a - 1) < POLE_NEAR_TAU, 1 + POLE_NEAR_TAU, a)
        b = a * a
        d = m - 2
        with np.errstate(divide="ignore", invalid="ignore"):
            log_a = np.log(a)
            growth = np.where(np.abs(d) < 1e-9, -log_a, np.expm1(-d * log_a) / np.where(d == 0, 1.0, d))
            filtered = -(b / (b - 1) ** 2 * growth - 1 / (2 * (1 - b))) / np.sinc(d / 2)
        mellin = np.where(a > 0, filtered, mellin)
    weight = (2 * math.pi * tau_s) ** (exponent - 1) * mellin
    return float(weight) if np.ndim(weight) == 0 else weight


@dataclass(frozen=True)
class ChargeNoise:
    """Equivalent input charge PSD of one source: white (C^2/Hz) plus flicker (C^2/Hz at 1 Hz, f^-exponent),
    low-passed by a first-order pole of time constant pole_s where it is not zero."""
    white: float
    flicker: float = 0.0
    exponent: float = 1.0
    pole_s: float = 0.0

    def squared(self, tau_s):
        """Square of the equivalent charge after the CR-RC at tau_s, before the 1/e peak normalisation (C^2)."""
        value = self.white * crrc_weight(0.0, tau_s, self.pole_s)
        if np.any(self.flicker):
            value = value + self.flicker * crrc_weight(self.exponent, tau_s, self.pole_s)
        return value

    def enc_e(self, tau_s):
        """ENC in electrons after the CR-RC at tau_s, normalised to the peak of a step (1/e)."""
        return charge_to_electrons(self.squared(tau_s))


def charge_to_electrons(squared_c2):
    value = math.e * np.sqrt(squared_c2) / ELECTRON_C
    return float(value) if np.ndim(value) == 0 else value


def drain_noise_as_charge(thermal_a2_hz, flicker_a2_hz, exponent, charge_per_ampere_s, pole_s=0.0):
    """A drain current PSD (thermal, flicker at 1 Hz) referred to the input through a gain in C/A."""
    scale = charge_per_ampere_s ** 2
    return ChargeNoise(white=thermal_a2_hz * scale, flicker=flicker_a2_hz * scale, exponent=exponent, pole_s=pole_s)


def bias_filter_pole_s(resistance_ohm, capacitance_f, gm10_s):
    """Time constant of the bias filter: rbias and the m10 diode's 1/gm in series, into cbias and the gates."""
    return (resistance_ohm + 1 / gm10_s) * capacitance_f


def csa_device_noise(devices, total_input_f, gm1_s, bias_filter=None):
    """The calibrated equation's terms of the CSA's transistors, each a ChargeNoise keyed by device.

    devices maps m1a, m1b, m3a, m3b, m5, m8, m9 and m10 to their gm, cgs, cgb, thermal and flicker drain PSDs
    (at 1 Hz) and flicker exponent, as numbers or arrays. The pair and the mirror load refer to the input
    through Ct/gm1. The tail moves the pair's common source, and the gate-source and gate-well capacitance of
    the side at in turns that into charge; the bias mirrors reach the tail through their mirror ratios.

    bias_filter holds r_ohm, c_f (cbias with the gates of m5 and m7) and temp_c of the RC between pbias and the
    gates of m5 and m7. The mirrors' noise voltage at pbias then reaches the tail through its pole, and rbias
    adds 4kTR at pbias through the same pole (the term rbias)."""
    series = total_input_f / gm1_s
    pair = devices["m1a"]
    tail = (pair["cgs"] + pair["cgb"]) / (pair["gm"] + devices["m1b"]["gm"])
    bias = tail * devices["m5"]["gm"] / devices["m10"]["gm"]
    gains = {"m1a": series, "m1b": series, "m3a": series, "m3b": series, "m5": tail, "m10": bias, "m9": bias,
             "m8": bias * devices["m9"]["gm"] / devices["m8"]["gm"]}
    pole = 0.0
    if bias_filter is not None:
        pole = bias_filter_pole_s(bias_filter["r_ohm"], bias_filter["c_f"], devices["m10"]["gm"])
    terms = {name: drain_noise_as_charge(devices[name]["thermal"], devices[name]["flicker"], devices[name]["exponent"],
                                         gain, pole if name in ("m8", "m9", "m10") else 0.0)
             for name, gain in gains.items()}
    if bias_filter is not None:
        volts_to_charge = tail * devices["m5"]["gm"]
        terms["rbias"] = ChargeNoise(white=4 * thermal_energy_j(bias_filter["temp_c"]) * bias_filter["r_ohm"]
                                     * volts_to_charge ** 2, pole_s=pole)
    return terms


def ladder_noise(resistances_ohm, node_capacitances_f, temp_c):
    """Charge noise into a held node from an RC ladder whose far end is open.

    The ladder's admittance is s Ctotal - s^2 M + ..., so its short-circuit noise current is 4kT omega^2 M, a
    white charge PSD of 4kT M, with M the sum over segments of R times the square of the capacitance beyond it.
    node_capacitances_f[k] sits after resistances_ohm[k]."""
    if len(resistances_ohm) != len(node_capacitances_f) or not resistances_ohm:
        raise EquationError("a ladder needs one node capacitance after each of its resistors")
    moment = 0.0
    for index, resistance in enumerate(resistances_ohm):
        moment += resistance * sum(node_capacitances_f[index:]) ** 2
    return ChargeNoise(white=4 * thermal_energy_j(temp_c) * moment)


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))
