import math

import numpy as np

from .config import PlanError

MIM_CA_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15              # sw_cap_mim_dw at cap nominal
MIM_SIDE_UM = (2.0, 30.0)
XHIGH_PO_W_UM = 0.35


# MIM CAPACITORS

def mim_capacitance_f(side_um):
    return MIM_CA_F_PER_UM2 * (side_um + MIM_DW_UM) ** 2


def mim_side_um(capacitance_f):
    side = math.sqrt(capacitance_f / MIM_CA_F_PER_UM2) - MIM_DW_UM
    low, high = MIM_SIDE_UM
    if not low <= side <= high:
        raise PlanError(f"a square MiM of {capacitance_f * 1e15:.1f} fF needs a side of {side:.2f} um, "
                        f"outside {low} to {high} um")
    return round(side, 2)


def mim_squares(capacitance_f, down=False):
    """Equal square MiM parts of capacitance_f: (count, side in um, drawn capacitance); down rounds the side
    down instead of to the nearest grid step."""
    low, high = MIM_SIDE_UM
    count = max(1, math.ceil(capacitance_f / mim_capacitance_f(high) - 1e-9))
    side = math.sqrt(capacitance_f / count / MIM_CA_F_PER_UM2) - MIM_DW_UM
    side = math.floor(side * 100 + 1e-9) / 100 if down else round(side, 2)
    if not low <= side <= high:
        raise PlanError(f"a square MiM of {capacitance_f / count * 1e15:.1f} fF needs a side of {side:.2f} um, "
                        f"outside {low} to {high} um")
    return count, side, count * mim_capacitance_f(side)


def mim_area_um2(squares):
    """Drawn area of MiM squares given as (count, side in um, capacitance)."""
    count, side, _ = squares
    return count * side ** 2


# XHIGH_PO RESISTORS

def segment_ohm(config, l_um):
    resistor = config["shaper"]["resistor"]
    lengths, ohms = resistor["segment_l_um"], resistor["segment_ohm"]
    if not lengths[0] <= l_um <= lengths[-1]:
        raise PlanError(f"a {resistor['model']} segment of {l_um:g} um lies outside the resistance table "
                        f"({lengths[0]:g} um to {lengths[-1]:g} um)")
    return float(np.interp(l_um, lengths, ohms))


def segment_length(config, r_ohm):
    """Length of one segment of r_ohm on the length grid, from the resistance table."""
    resistor = config["shaper"]["resistor"]
    lengths, ohms = resistor["segment_l_um"], resistor["segment_ohm"]
    if not ohms[0] <= r_ohm <= ohms[-1]:
        raise PlanError(f"a {resistor['model']} segment of {r_ohm:.4g} ohm lies outside the resistance table "
                        f"({ohms[0]:.4g} ohm to {ohms[-1]:.4g} ohm)")
    grid = resistor["l_grid_um"]
    return round(round(float(np.interp(r_ohm, ohms, lengths)) / grid) * grid, 6)


def chain(config, r_ohm):
    """Segments and length of a resistor of r_ohm in the fewest segments that the resistance table holds."""
    longest = config["shaper"]["resistor"]["segment_ohm"][-1]
    count = max(1, math.ceil(r_ohm / longest))
    length = segment_length(config, r_ohm / count)
    return count, length, count * segment_ohm(config, length)


# CORNERS

def temperature_factor(config, temp_c):
    reference = config["reference"]
    delta = temp_c - reference["tnom_c"]
    return 1 + reference["tc1_per_k"] * delta + reference["tc2_per_k2"] * delta ** 2


def resistor_factor(config, corner, temp_c):
    """Factor of an xhigh_po resistor at a corner: the resistor corner with the model card's temperature factor
    applied by hand."""
    reference = config["reference"]
    return (1 + reference["resistor_spread"] * reference["resistor_corner"][corner]) * temperature_factor(config,
                                                                                                        temp_c)


def level_spread(config, corner, temp_c, tolerances):
    """Lowest and highest of a level that a current sets across an xhigh_po resistor, per volt of nominal: the
    resistor's factor at the corner with each fractional tolerance taken low and high."""
    factor = resistor_factor(config, corner, temp_c)
    return factor * math.prod(1 - part for part in tolerances), factor * math.prod(1 + part for part in tolerances)
