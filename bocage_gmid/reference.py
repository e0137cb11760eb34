import math

from . import kit, shaper
from .plan import PlanError

CELL = "csa_reference"
KEYS = ("current_ua", "nfet_model", "nfet_l_um", "pfet_model", "pfet_l_um", "rc2_min")


def check_config(config, path):
    section = config.get("csa_reference")
    if not isinstance(section, dict):
        raise PlanError(f"{path}: no [csa_reference] section")
    missing = [key for key in KEYS if key not in section]
    if missing:
        raise PlanError(f"{path}: [csa_reference] has no {', '.join(missing)}")
    for key in ("current_ua", "nfet_l_um", "pfet_l_um", "rc2_min"):
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PlanError(f"{path}: [csa_reference] {key} = {value!r} is not a positive number")


def filter_parts(config):
    """The filter's MiM squares and its resistor chain, drawn so that R C^2 holds its least value."""
    noise, least = config["noise"], config["csa_reference"]["rc2_min"]
    squares = shaper.mim_squares(noise["reference_filter_f"])
    capacitance = squares[2]
    wanted = max(noise["reference_filter_ohm"], least / capacitance ** 2)
    count, length, ohm = shaper.chain(config, wanted)
    grid = config["shaper"]["resistor"]["l_grid_um"]
    # the length grid may round the chain just below what R C^2 needs
    while ohm * capacitance ** 2 < least:
        length = round(length + grid, 6)
        ohm = count * shaper.segment_ohm(config, length)
    return squares, (count, length, ohm)


def noise_config(config):
    """A copy of config whose [noise] holds the drawn filter, for plan.enc_terms."""
    (_, _, capacitance), (_, _, ohm) = filter_parts(config)
    varied = dict(config)
    varied["noise"] = dict(config["noise"], reference_filter_ohm=ohm, reference_filter_f=capacitance)
    return varied


def sizes_entries(config, vref_csa_v):
    """Devices, resistors and capacitors of csa_reference for design/sizes.json, with the names of its template:
    a copy of the ibias diode, a pfet mirror, the level resistor and the filter."""
    section = config["csa_reference"]
    current = section["current_ua"] * 1e-6
    if not vref_csa_v > 0:
        raise PlanError(f"{CELL}: the nominal vref_csa of {vref_csa_v!r} V is not a level")
    level = shaper.chain(config, vref_csa_v / current)
    squares, chain = filter_parts(config)
    mos = lambda model, length: {"cell": CELL, "model": kit.full_name(model), "w_um": config["finger_w_um"],
                                 "l_um": float(length), "nf": 1, "instances": 1, "id_ua": section["current_ua"]}
    devices = {"mr1": mos(section["nfet_model"], section["nfet_l_um"]),
               "mr2": mos(section["pfet_model"], section["pfet_l_um"]),
               "mr3": mos(section["pfet_model"], section["pfet_l_um"])}
    resistor = lambda part: {"cell": CELL, "model": kit.full_name(config["shaper"]["resistor"]["model"]),
                             "w_um": 0.35, "l_um": part[1], "segments": part[0], "r_ohm": round(part[2], 1)}
    count, side, capacitance = squares
    capacitor = {"cell": CELL, "model": kit.full_name("cap_mim_m3_1"), "w_um": side, "l_um": side,
                 "c_f": float(f"{capacitance:.5g}")}
    if count > 1:
        capacitor["instances"] = count
    estimates = {"reference_level_v": round(level[2] * current, 4),
                 "reference_rc2": float(f"{chain[2] * capacitance ** 2:.4g}")}
    return devices, {"rlevel": resistor(level), "rfilter": resistor(chain)}, {"cfilter": capacitor}, estimates
