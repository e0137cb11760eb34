import math
from dataclasses import dataclass, field

from scipy.optimize import brentq
from scipy.special import gamma as gamma_function

BOLTZMANN_J_PER_K = 1.380649e-23
ELECTRON_C = 1.602176634e-19
KELVIN_OFFSET_K = 273.15
CROSSOVER_SEARCH_DECADES = 6

REFINED_TERMS = (
    "unity-gain frequency of equation (2)",
    "second pole gm2 Cc / (C1 C2 + Cc (C1 + C2)), C2 with the feedback network",
    "Miller zero gm2 / Cc in the right half plane",
    "crossover of the two-pole, one-zero loop gain instead of its gain-bandwidth product",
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

    def __post_init__(self):
        for name, value in vars(self).items():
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
    """Equations (2) with the terms of REFINED_TERMS."""
    s = stages
    c2 = s.load_f
    gain = s.beta * s.gm1_s * s.r1_ohm * s.gm2_s * s.r2_ohm
    if gain <= 1:
        raise EquationError(f"loop gain at DC is {gain:.3g}, so the loop never crosses over")
    tau_dominant = s.r1_ohm * (s.c1_f + s.cc_f * (1 + s.gm2_s * s.r2_ohm)) + s.r2_ohm * (c2 + s.cc_f)
    wu2 = gain / tau_dominant
    wp1 = 1 / tau_dominant
    wp2 = s.gm2_s * s.cc_f / (s.c1_f * c2 + s.cc_f * (s.c1_f + c2))
    wz = s.gm2_s / s.cc_f

    def excess(log_w):
        w = math.exp(log_w)
        magnitude = (gain * math.hypot(1, w / wz)
                     / (math.hypot(1, w / wp1) * math.hypot(1, w / wp2)))
        return math.log(magnitude)

    low, high = math.log(wp1), math.log(wu2) + CROSSOVER_SEARCH_DECADES * math.log(10)
    if excess(high) >= 0:
        raise EquationError("the loop gain stays above 1, the zero cancelling the second pole")
    wc = math.exp(brentq(excess, low, high, xtol=1e-12))
    loss = math.atan(wc / wp1) + math.atan(wc / wp2) + math.atan(wc / wz)
    return Prediction(fu_hz=wc / (2 * math.pi), pm_deg=180 - math.degrees(loss),
                      second_pole_hz=wp2 / (2 * math.pi), zero_hz=wz / (2 * math.pi), terms=REFINED_TERMS)


# NOISE

def thermal_energy_j(temp_c):
    return BOLTZMANN_J_PER_K * (temp_c + KELVIN_OFFSET_K)


def crrc_weight(exponent, tau_s):
    """Integral over f of f^-exponent |H|^2 for the CR-RC s tau / (1 + s tau)^2, one-sided, in Hz^(1 - exponent).

    With x = 2 pi f tau the integral is (2 pi tau)^(exponent - 1) times the Mellin integral of
    x^2 / (1 + x^2)^2, which is B(m/2, 2 - m/2) / 2 with m = 3 - exponent: 1/(8 tau) for white noise,
    1/2 for 1/f, tau/8 per (2 pi)^2 for 1/f^2."""
    m = 3 - exponent
    if not 0 < m < 4:
        raise EquationError(f"the CR-RC integral diverges for a spectrum of f^-{exponent:g}")
    mellin = gamma_function(m / 2) * gamma_function(2 - m / 2) / 2
    return (2 * math.pi * tau_s) ** (exponent - 1) * mellin


@dataclass(frozen=True)
class ChargeNoise:
    """Equivalent input charge PSD of one source: white (C^2/Hz) plus flicker (C^2/Hz at 1 Hz, f^-exponent)."""
    white: float
    flicker: float = 0.0
    exponent: float = 1.0

    def enc_e(self, tau_s):
        """ENC in electrons after the CR-RC at tau_s, normalised to the peak of a step (1/e)."""
        squared = self.white * crrc_weight(0.0, tau_s)
        if self.flicker:
            squared += self.flicker * crrc_weight(self.exponent, tau_s)
        return math.e * math.sqrt(squared) / ELECTRON_C


def drain_noise_as_charge(thermal_a2_hz, flicker_a2_hz, exponent, charge_per_ampere_s):
    """A drain current PSD (thermal, flicker at 1 Hz) referred to the input through a gain in C/A."""
    scale = charge_per_ampere_s ** 2
    return ChargeNoise(white=thermal_a2_hz * scale, flicker=flicker_a2_hz * scale, exponent=exponent)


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
