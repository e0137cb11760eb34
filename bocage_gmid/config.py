import math
import tomllib
from pathlib import Path

BIAS_FILTER_KEYS = ("resistor_min_ohm", "resistor_max_ohm", "capacitance_f", "area_max_um2", "term_max_e")


class PlanError(Exception):
    pass


def _require(mapping, keys, where):
    for key in keys:
        if key not in mapping:
            raise PlanError(f"{where} has no {key}")


def read_config(path):
    """The plan input with its common sections checked; each cell's module checks its own section."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"plan input not found: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"plan input {path} cannot be read: {error}") from error
    _require(config, ("kit", "design_corner", "check_corners", "enc_corner", "vdd_v", "vdd_low_v", "temp_c", "tau_s",
                      "finger_w_um", "budget", "loop", "knobs", "estimates", "pair", "load", "pbias", "nbias",
                      "window", "reference", "reset", "noise", "forward", "shaper"), path)
    _require(config["budget"], ("csa_ua", "bias_branch_ua", "reference_ua", "enc_target_ss_e"), f"{path} [budget]")
    _require(config["loop"], ("cdet_f", "cdet_stretch_f", "cf_f", "cf_low_factor", "fu_hz", "pm_open_deg",
                              "pm_closed_deg", "pm_margin_deg", "charge_max_c"), f"{path} [loop]")
    _require(config["reference"], ("resistor_spread", "tc1_per_k", "tc2_per_k2", "tnom_c",
                                   "ibias_tolerance", "resistor_corner"), f"{path} [reference]")
    for corner in config["check_corners"]:
        if corner not in config["reference"]["resistor_corner"]:
            raise PlanError(f"{path}: [reference] resistor_corner has no entry for corner {corner}")
    for key in ("design_corner", "enc_corner"):
        if config[key] not in config["check_corners"]:
            raise PlanError(f"{path}: {key} {config[key]} is not among the check corners")
    start, stop, step = config["knobs"]["gm_id"]
    if not 0 < start < stop or step <= 0:
        raise PlanError(f"{path}: knobs.gm_id must be [start, stop, step] with 0 < start < stop")
    for section, keys in (("load", ("l_um", "gm_id")), ("pbias", ("l_um", "gm_id"))):
        for key in keys:
            values = config[section][key]
            if not isinstance(values, list) or not values or any(not isinstance(v, (int, float)) or v <= 0
                                                                  for v in values):
                raise PlanError(f"{path}: [{section}] {key} must be a list of positive numbers")
    for section in ("loop", "budget", "estimates", "window", "noise"):
        for key, value in config[section].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlanError(f"{path}: [{section}] {key} = {value!r} is not a number")
    check_bias_filter(config, path)
    return config


def check_bias_filter(config, path):
    section = config.get("bias_filter")
    if not isinstance(section, dict):
        raise PlanError(f"{path}: no [bias_filter] section (rbias and cbias between pbias and the gates of m5 "
                        "and m7)")
    missing = [key for key in BIAS_FILTER_KEYS if key not in section]
    if missing:
        raise PlanError(f"{path}: [bias_filter] has no {', '.join(missing)}")
    for key in BIAS_FILTER_KEYS:
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PlanError(f"{path}: [bias_filter] {key} = {value!r} is not a positive number")
