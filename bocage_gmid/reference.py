import math

from . import kit, passives
from .config import PlanError

CELL = "csa_reference"
KEYS = ("current_ua", "nfet_model", "nfet_l_um", "pfet_model", "pfet_l_um", "cascode_model", "cascode_l_um",
        "cascode_fingers", "copy_ratio", "copy_residual", "nfet_gm_id", "pfet_gm_id", "rc2_min", "level_ohm_min",
        "resistor_mismatch_um")
POSITIVE_KEYS = ("current_ua", "nfet_l_um", "pfet_l_um", "cascode_l_um", "copy_ratio", "nfet_gm_id", "pfet_gm_id",
                 "rc2_min", "level_ohm_min", "resistor_mismatch_um")
SIGMAS = 3.0

# Vth matching constants in V um, sw_mm_vth0_sky130_fd_pr__<model> of the "Matching constants" section of the
# kit's libs.tech/combined/continuous/models_global.spice. Each device's delvto in models_fet.spice adds
# constant * AGAUSS(0, 1, 1) / sqrt(l w mult) under MC_MM_SWITCH, so two devices differ by the root of the sum of
# their squares. nfet_01v8 scales its term by a width and length factor of about 1.01 at 5 um by 8 um, left out.
VTH_MATCH_V_UM = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}


def check_config(config, path):
    section = config.get("csa_reference")
    if not isinstance(section, dict):
        raise PlanError(f"{path}: no [csa_reference] section")
    missing = [key for key in KEYS if key not in section]
    if missing:
        raise PlanError(f"{path}: [csa_reference] has no {', '.join(missing)}")
    for key in POSITIVE_KEYS:
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PlanError(f"{path}: [csa_reference] {key} = {value!r} is not a positive number")
    fingers = section["cascode_fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise PlanError(f"{path}: [csa_reference] cascode_fingers = {fingers!r} is not a whole number of fingers")
    residual = section["copy_residual"]
    if isinstance(residual, bool) or not isinstance(residual, (int, float)) or not 0 <= residual < 0.5:
        raise PlanError(f"{path}: [csa_reference] copy_residual = {residual!r} is not a fraction from 0 to 0.5")
    for key in ("nfet_model", "pfet_model"):
        if section[key] not in VTH_MATCH_V_UM:
            raise PlanError(f"{path}: [csa_reference] {key} = {section[key]!r} has no matching constant "
                            f"(known: {', '.join(VTH_MATCH_V_UM)})")
    if section["nfet_model"] != config["nbias"]["model"] or section["nfet_l_um"] != config["nbias"]["l_um"]:
        raise PlanError(f"{path}: [csa_reference] mr1 ({section['nfet_model']}, L {section['nfet_l_um']} um) "
                        f"must match the ibias diode m8 ({config['nbias']['model']}, L {config['nbias']['l_um']} um)")


def mirror_mismatch(config):
    """Mismatch of the copied current at SIGMAS, as a fraction: m8 against mr1 and mr2 against mr3, each pair of
    one finger of finger_w_um, from the kit's Vth matching constants and the pairs' gm/ID."""
    section = config["csa_reference"]
    width = config["finger_w_um"]
    sigma = 0.0
    for model, length, gm_id in ((section["nfet_model"], section["nfet_l_um"], section["nfet_gm_id"]),
                                 (section["pfet_model"], section["pfet_l_um"], section["pfet_gm_id"])):
        pair_vth = VTH_MATCH_V_UM[model] * math.sqrt(2 / (width * length))
        sigma = math.hypot(sigma, gm_id * pair_vth)
    return SIGMAS * sigma


def level_mismatch(config):
    """Mismatch of the level resistor at SIGMAS, as a fraction, for the least level resistor that the plan draws
    (sizes_entries fails on a smaller one), from the kit's relative xhigh_po constant over sqrt(W L)."""
    section = config["csa_reference"]
    length = passives.segment_length(config, section["level_ohm_min"])
    return SIGMAS * section["resistor_mismatch_um"] / math.sqrt(passives.XHIGH_PO_W_UM * length)


def spread(config, corner, temp_c):
    """Lowest and highest level of the drawn reference at a corner, per volt of nominal: resistor corner, the
    model card's temperature factor, the mismatch of the copied current and of the level resistor, the copy's
    residual over corners and supply, and ibias."""
    section = config["csa_reference"]
    mismatch = math.hypot(mirror_mismatch(config), level_mismatch(config))
    return passives.level_spread(config, corner, temp_c,
                                 (section["copy_residual"], mismatch, config["reference"]["ibias_tolerance"]))


def filter_parts(config):
    """The filter's MiM squares and its resistor chain, drawn so that R C^2 holds its least value."""
    noise, least = config["noise"], config["csa_reference"]["rc2_min"]
    squares = passives.mim_squares(noise["reference_filter_f"])
    capacitance = squares[2]
    wanted = max(noise["reference_filter_ohm"], least / capacitance ** 2)
    count, length, ohm = passives.chain(config, wanted)
    grid = config["shaper"]["resistor"]["l_grid_um"]
    # the length grid may round the chain just below what R C^2 needs
    while ohm * capacitance ** 2 < least:
        length = round(length + grid, 6)
        ohm = count * passives.segment_ohm(config, length)
    return squares, (count, length, ohm)


def noise_config(config):
    """A copy of config whose [noise] holds the drawn filter, for plan.enc_terms."""
    (_, _, capacitance), (_, _, ohm) = filter_parts(config)
    varied = dict(config)
    varied["noise"] = dict(config["noise"], reference_filter_ohm=ohm, reference_filter_f=capacitance)
    return varied


def sizes_entries(config, vref_csa_v):
    """Devices, resistors and capacitors of csa_reference for design/sizes.json, with the names of its template:
    a cascoded copy of the ibias diode, a pfet mirror, the level resistor and the filter. The level resistor
    carries the copied current, which the study of the corners puts at copy_ratio of the ibias current."""
    section = config["csa_reference"]
    current = section["current_ua"] * 1e-6
    if not vref_csa_v > 0:
        raise PlanError(f"{CELL}: the nominal vref_csa of {vref_csa_v!r} V is not a level")
    copied = current * section["copy_ratio"]
    level = passives.chain(config, vref_csa_v / copied)
    if level[0] != 1 or level[2] < section["level_ohm_min"]:
        raise PlanError(f"{CELL}: the level resistor of {level[2] / 1e3:.1f} kOhm in {level[0]} segments is not the "
                        f"one segment of at least {section['level_ohm_min'] / 1e3:g} kOhm whose mismatch the spread "
                        "carries")
    squares, chain = filter_parts(config)
    mos = lambda model, length, fingers=1: {"cell": CELL, "model": kit.full_name(model), "w_um": config["finger_w_um"],
                                            "l_um": float(length), "nf": fingers, "instances": 1,
                                            "id_ua": section["current_ua"]}
    devices = {"mr1": mos(section["nfet_model"], section["nfet_l_um"]),
               "mr1c": mos(section["cascode_model"], section["cascode_l_um"], section["cascode_fingers"]),
               "mr2": mos(section["pfet_model"], section["pfet_l_um"]),
               "mr3": mos(section["pfet_model"], section["pfet_l_um"])}
    resistor = lambda part: {"cell": CELL, "model": kit.full_name(config["shaper"]["resistor"]["model"]),
                             "w_um": passives.XHIGH_PO_W_UM, "l_um": part[1], "segments": part[0],
                             "r_ohm": round(part[2], 1)}
    count, side, capacitance = squares
    capacitor = {"cell": CELL, "model": kit.full_name("cap_mim_m3_1"), "w_um": side, "l_um": side,
                 "c_f": float(f"{capacitance:.5g}")}
    if count > 1:
        capacitor["instances"] = count
    estimates = {"reference_level_v": round(level[2] * copied, 4),
                 "reference_rc2": float(f"{chain[2] * capacitance ** 2:.4g}")}
    return devices, {"rlevel": resistor(level), "rfilter": resistor(chain)}, {"cfilter": capacitor}, estimates
