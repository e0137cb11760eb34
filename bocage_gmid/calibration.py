import copy
import csv
import io
import json
import math
import os
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import equations, kit, loopcalc, netlist, ngspice, pending, restore, table

LOOP_BENCH = "benches/loop.sp"
ENC_BENCH = "benches/enc.sp"
VCCS_TEMPLATE = "benches/vccs_loop.sp.j2"
INSTANCES = {"csa_amp": "xamp", "csa_fb": "xfb"}
LADDER_RESISTORS = ("rrst",)
BENCH_CELLS = ("csa_reference",)   # instanced by the loop bench beside the CSA, read but not calibrated
# the high-level model's stand-in for the drawn reference that the loop bench instances
REFERENCE_MODEL = """.subckt csa_reference vref_csa nbias vdd vss
vlevel vref_csa vss 0.19
.ends csa_reference
"""
MOS_QUANTITIES = ("gm", "gds", "cgs", "cgd", "cgb", "cdg", "capbd", "capbs", "cgso", "cgdo", "cgbo", "id", "vgs", "vds", "vbs")
VOLTAGES = ("vgs", "vds", "vbs")
LOOP_FIGURES = ("loop_bandwidth_hz", "pm_deg")
ENC_FIGURES = ("csa_out", "noise_rms_v", "peak_v", "charge_c", "enc_e")
STAGE_KEYS = ("gm1_s", "r1_ohm", "c1_f", "gm2_s", "r2_ohm", "c2_f", "cc_f", "cf_f", "cdet_f")
TOLERANCE_KEYS = ("fu_relative", "pm_deg", "enc_relative")
CORNER_KEYS = ("name", "process", "temp_c", "vdd_v")
POINT_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
DEVICE_LINE = re.compile(r"^x(\S+)\s.*\b(sky130_fd_pr__(?:nfet_01v8|pfet_01v8|cap_mim_m3_1|res_xhigh_po_\w+))\b",
                         re.IGNORECASE)
FINGER_SUFFIX = re.compile(r"(_\d+)+$")
CDET_PARAM = re.compile(r"^(\.param\b.*\bcdet=)(\S+)", re.MULTILINE | re.IGNORECASE)
NODESET_LINE = re.compile(r"^\.nodeset\b.*\n", re.MULTILINE | re.IGNORECASE)
MOS_NOISE = re.compile(r"^onoise\.m\.x[a-z0-9]+\.x([a-z0-9]+?)(?:_\d+)*\.m[a-z0-9_]+$")
RESISTOR_NOISE = re.compile(r"^onoise_r\.x[a-z0-9]+\.x([a-z0-9]+?)(?:_\d+)*\.(rnoise|x0\.rend[12])$")
TABLE_DEVICES = ("m1a", "m1b", "m3a", "m3b", "m5", "m6", "m7", "m8", "m9", "m10")
NOISE_DEVICES = ("m1a", "m1b", "m3a", "m3b", "m5", "m8", "m9", "m10")
GRST_VOLT_OHM = 1e6            # stand-in reset conductance is v(rst) / (this times vdd)
ZERO_VSB_V = 1e-3
SUM_CHECK_RELATIVE = 0.01
MISS_PREFIX = "calibration:miss:"
# ngspice's warnings come through unbuffered and can split a line of the buffered log, so the operating
# point goes to a file of its own
OP_VALUES = "op_values.txt"


class CalibrationError(Exception):
    pass


# CONFIGURATION

def _number(table_, key, where, positive=True):
    if key not in table_:
        raise CalibrationError(f"{where} has no {key}")
    value = table_[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CalibrationError(f"{where}: {key} = {value!r} is not a number")
    if positive and value <= 0:
        raise CalibrationError(f"{where}: {key} = {value!r} must be positive")
    return float(value)


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"calibration points not found: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CalibrationError(f"calibration points {path} cannot be read: {error}") from error
    for key in ("kit", "sizes", "design_point", "corner", "tolerance", "vccs", "transistor"):
        if key not in config:
            raise CalibrationError(f"calibration points {path} have no '{key}'")
    config["tau_s"] = _number(config, "tau_s", path)
    config["separating_deg"] = _number(config, "separating_deg", path)
    config["separating_points"] = int(_number(config, "separating_points", path))
    corner = config["corner"]
    for key in CORNER_KEYS:
        if key not in corner:
            raise CalibrationError(f"{path}: corner has no {key}")
    corner["temp_c"] = _number(corner, "temp_c", f"{path} corner", positive=False)
    corner["vdd_v"] = _number(corner, "vdd_v", f"{path} corner")
    for key in TOLERANCE_KEYS:
        config["tolerance"][key] = _number(config["tolerance"], key, f"{path} tolerance")
    names = set()
    for kind in ("vccs", "transistor"):
        if not isinstance(config[kind], list) or not config[kind]:
            raise CalibrationError(f"{path}: [[{kind}]] holds no point")
        for point in config[kind]:
            name = point.get("name")
            if not isinstance(name, str) or not POINT_NAME.match(name):
                raise CalibrationError(f"{path}: a {kind} point has no valid name ({name!r})")
            if name in names:
                raise CalibrationError(f"{path}: point {name} is listed twice")
            names.add(name)
            where = f"{path} point {name}"
            if kind == "vccs":
                for key in STAGE_KEYS:
                    point[key] = _number(point, key, where)
                point["cin_f"] = _number(point, "cin_f", where, positive=False) if "cin_f" in point else 0.0
                unknown = set(point) - set(STAGE_KEYS) - {"name", "cin_f", "about"}
            else:
                point["cdet_f"] = _number(point, "cdet_f", where)
                point.setdefault("enc", False)
                point.setdefault("change", {})
                if not isinstance(point["enc"], bool) or not isinstance(point["change"], dict):
                    raise CalibrationError(f"{where}: enc must be true or false and change a table")
                unknown = set(point) - {"name", "cdet_f", "enc", "change", "about"}
            if unknown:
                raise CalibrationError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    if config["design_point"] not in {point["name"] for point in config["transistor"]}:
        raise CalibrationError(f"{path}: design_point {config['design_point']} is not a transistor point")
    return config


def apply_change(sizes, change, where):
    """A copy of sizes with each dotted path of change set; a path that does not exist fails."""
    varied = copy.deepcopy(sizes)
    for dotted, value in change.items():
        keys = dotted.split(".")
        node = varied
        for key in keys[:-1]:
            if not isinstance(node, dict) or key not in node:
                raise CalibrationError(f"{where}: change {dotted}: no {key} in the sizes")
            node = node[key]
        if not isinstance(node, dict) or keys[-1] not in node:
            raise CalibrationError(f"{where}: change {dotted}: no {keys[-1]} in the sizes")
        old = node[keys[-1]]
        if isinstance(old, bool) or not isinstance(old, (int, float)) or type(value) is not type(old):
            raise CalibrationError(f"{where}: change {dotted} = {value!r} must be a {type(old).__name__} "
                                   f"like the sizes' {old!r}")
        node[keys[-1]] = value
    return varied


# DECKS

def read_bench(root, relative):
    path = Path(root) / relative
    if not path.is_file():
        raise CalibrationError(f"bench not found: {path}")
    return path.read_text()


def bench_body(text, cdet_f, keep_nodeset=True):
    """The bench without its title line, with Cdet set; a bench without a cdet parameter fails."""
    body = "\n".join(text.splitlines()[1:]) + "\n"
    body, count = CDET_PARAM.subn(lambda match: f"{match.group(1)}{cdet_f:.6g}", body)
    if count != 1:
        raise CalibrationError(f"the bench has {count} .param lines with cdet, expected one")
    return body if keep_nodeset else NODESET_LINE.sub("", body)


def kit_header(title, config, includes, before_kit=()):
    corner = config["corner"]
    lines = [title] + [f".include {path}" for path in before_kit]
    lines += [kit.lib_line(config["kit"], corner["process"]), f".param vdd={corner['vdd_v']:g}",
              f".temp {corner['temp_c']:g}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n"


def op_vectors(paths):
    """ngspice vector of every operating-point quantity of the cells, mapped to (device, quantity)."""
    vectors = {}
    for path in paths:
        cell = Path(path).stem
        for line in Path(path).read_text().splitlines():
            match = DEVICE_LINE.match(line)
            if not match:
                continue
            device, model = match.group(1).lower(), match.group(2).lower()
            instance = f"{INSTANCES[cell]}.x{device}"
            if model.endswith("cap_mim_m3_1"):
                vectors[f"@c.{instance}.c1[capacitance]"] = (device, "capacitance")
            elif "res_xhigh_po" in model:
                # only Rrst's ladder needs the segment capacitances
                if FINGER_SUFFIX.sub("", device) not in LADDER_RESISTORS:
                    continue
                # the kit's poly-to-substrate capacitance, half at each end of the segment
                vectors[f"@c.{instance}.x0.xc0.c0[capacitance]"] = (device, "c_start")
                vectors[f"@c.{instance}.x0.xc1.c0[capacitance]"] = (device, "c_end")
            else:
                for quantity in MOS_QUANTITIES:
                    vectors[f"@m.{instance}.m{model}[{quantity}]"] = (device, quantity)
    if not vectors:
        raise CalibrationError("no devices found in the cell netlists")
    return vectors


def insert_after_first_op(body, lines):
    match = re.search(r"^op\s*$", body, re.MULTILINE)
    if not match:
        raise CalibrationError("the bench's control block has no op line")
    return body[:match.end()] + "\n" + "\n".join(lines) + body[match.end():]


def loop_deck(config, root, cells, cdet_f, vectors, title):
    body = bench_body(read_bench(root, LOOP_BENCH), cdet_f)
    body = insert_after_first_op(body, [f"print {vector} {'>' if index == 0 else '>>'} {OP_VALUES}"
                                        for index, vector in enumerate(vectors)])
    return kit_header(title, config, cells) + body


def enc_deck(config, root, cells, cdet_f, title):
    wrapper = restore.wrapper_path(root)
    return kit_header(title, config, cells, before_kit=[wrapper]) + bench_body(read_bench(root, ENC_BENCH), cdet_f)


def vccs_deck(root, stages, vdd_v, title):
    path = Path(root) / VCCS_TEMPLATE
    if not path.is_file():
        raise CalibrationError(f"VCCS deck template not found: {path}")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.from_string(path.read_text())
    # the high-level model has no mirror; the mirror doublet stays with the transistor netlist
    values = {key: f"{getattr(stages, key):.8g}" for key in STAGE_KEYS + ("cin_f",)}
    body = REFERENCE_MODEL + bench_body(read_bench(root, LOOP_BENCH), stages.cdet_f, keep_nodeset=False)
    return template.render(title=title, vdd_v=f"{vdd_v:g}", grst=f"{1 / (GRST_VOLT_OHM * vdd_v):.8g}",
                           loop_bench=body, **values)


# OPERATING POINT

def fold_fingers(values, vectors):
    """Per-device quantities from per-finger vectors: currents and capacitances add, voltages must agree."""
    op = {}
    voltages = {}
    for vector, (device, quantity) in vectors.items():
        value = values[vector]
        base = FINGER_SUFFIX.sub("", device)
        if quantity in VOLTAGES:
            voltages.setdefault((base, quantity), []).append(value)
            continue
        quantities = op.setdefault(base, {})
        if quantity in ("c_start", "c_end"):
            quantities.setdefault(quantity, []).append(value)
        else:
            quantities[quantity] = quantities.get(quantity, 0.0) + value
    for (base, quantity), found in voltages.items():
        if max(found) - min(found) > 1e-6:
            raise CalibrationError(f"fingers of {base} disagree on {quantity}: {min(found):.6g} to {max(found):.6g}")
    for (base, quantity), found in voltages.items():
        op[base][quantity] = found[0]
    return op


def stages_from_core(core, cdet_f):
    return equations.Stages(gm1_s=core.gm1_s, r1_ohm=1 / core.g1_s, c1_f=core.c1_f, gm2_s=core.gm2_s,
                            r2_ohm=1 / core.g2_s, c2_f=core.c2_f, cc_f=core.cc_f, cf_f=core.cf_f, cdet_f=cdet_f,
                            cin_f=core.cin_f, mirror_pole_hz=core.mirror_g_s / core.mirror_c_f / (2 * math.pi))


def table_devices(op, sizes, tables):
    """Each device's small-signal data from the tables at its simulated current, VDS and VSB."""
    devices = {}
    for name in TABLE_DEVICES:
        size = sizes["devices"].get(name)
        if size is None or name not in op:
            raise CalibrationError(f"device {name} is missing from the sizes or the operating point")
        model = size["model"].removeprefix(kit.DEVICE_PREFIX)
        if model not in tables:
            raise CalibrationError(f"no table for {model}")
        lut = tables[model]
        width = size["w_um"] * size["nf"] * size["instances"]
        # ngspice gives BSIM4 terminal voltages with the polarity taken out, positive for a pfet that conducts
        vds, vsb = op[name]["vds"], -op[name]["vbs"]
        if vds <= 0 or vsb < -ZERO_VSB_V:
            raise CalibrationError(f"{name} is not in forward operation (VDS {vds:.3g} V, VSB {vsb:.3g} V)")
        vsb = max(vsb, 0.0)
        current = abs(op[name]["id"])
        vgs = float(lut.vgs_for_current(current / width, size["l_um"], vds, vsb))
        at = lambda quantity: float(lut.lookup(quantity, size["l_um"], vgs, vds, vsb)) * width
        cgs, cgd, cgg = at("cgs_w"), at("cgd_w"), at("cgg_w")
        devices[name] = {"gm": at("gm_w"), "gds": at("gds_w"), "cgs": cgs, "cgd": cgd, "cgb": cgg - cgs - cgd,
                         "cdb": at("cdd_w") - cgd, "transcapacitance": cgd, "id": current, "vgs": vgs,
                         "vds": vds, "vsb": vsb, "width_um": width, "l_um": size["l_um"], "model": model}
        if name in NOISE_DEVICES:
            if vsb > ZERO_VSB_V:
                raise CalibrationError(f"{name} sits at VSB = {vsb:.3g} V, and the tables hold noise at VSB = 0 only")
            noise = lambda quantity: float(lut.lookup(quantity, size["l_um"], vgs, vds, 0.0))
            devices[name].update(thermal=noise("sth_w") * width, flicker=noise("sfl_w") * width,
                                 exponent=noise("flicker_exponent"), gamma=noise("gamma"))
    return devices


# ENC EQUATION

def enc_terms(devices, core, op, sizes, cdet_f, temp_c):
    """The ENC equation's terms, each a ChargeNoise keyed by device (rrst and rbias for the restored resistor
    bodies), and the total capacitance at the input."""
    resistances, capacitances, input_end = rrst_ladder(op, sizes)
    total_input = cdet_f + core.cin_f + core.cf_f + input_end
    terms = equations.csa_device_noise(devices, total_input, core.gm1_s, bias_filter(devices, op, sizes, temp_c))
    terms["rrst"] = equations.ladder_noise(resistances, capacitances, temp_c)
    return terms, total_input


def bias_filter(devices, op, sizes, temp_c):
    """rbias, and cbias with the gates of m5 and m7, from the sizes and the operating point."""
    resistor = sizes["resistors"].get("rbias")
    capacitor = op.get("cbias", {}).get("capacitance")
    if resistor is None or capacitor is None:
        raise CalibrationError("the sizes or the operating point have no bias filter (rbias, cbias)")
    gates = sum(devices[name]["cgs"] + devices[name]["cgd"] + devices[name]["cgb"] for name in ("m5", "m7"))
    return {"r_ohm": resistor["r_ohm"], "c_f": capacitor + gates, "temp_c": temp_c}


def rrst_ladder(op, sizes):
    """Segments of Rrst from in to the switch, the capacitance of the node after each segment, and the
    capacitance that the first segment puts on in."""
    resistor = sizes["resistors"]["rrst"]
    segments = resistor["segments"]
    chain = op.get("rrst", {})
    starts, ends = chain.get("c_start", []), chain.get("c_end", [])
    if len(starts) != segments or len(ends) != segments:
        raise CalibrationError(f"operating point has the capacitances of {len(starts)} rrst segments, "
                               f"the sizes have {segments}")
    switch = op.get("msw")
    if switch is None:
        raise CalibrationError("operating point has no msw")
    # the off switch's source side: junction and gate overlap to AC grounds
    far_end = switch["capbs"] + switch["cgso"] - switch["cgs"]
    capacitances = [ends[index] + (starts[index + 1] if index + 1 < segments else far_end)
                    for index in range(segments)]
    return [resistor["r_ohm"] / segments] * segments, capacitances, starts[0]


# NOISE SIMULATION

def device_contributions(waves, peak_v, charge_c):
    """ENC in electrons of each device from the per-device output noise PSDs of the noise1 plot.

    A resistor's restored body is keyed by its name, its two heads by the name and _heads. The devices must
    add up to the total output noise, so a source that this reading misses fails."""
    frequency = np.real(waves.get("frequency", np.array([])))
    if frequency.size < 2 or "onoise_spectrum" not in waves:
        raise CalibrationError("the noise run wrote no frequency axis or no onoise_spectrum")
    power = {}
    for name, wave in waves.items():
        mos, resistor = MOS_NOISE.match(name), RESISTOR_NOISE.match(name)
        if mos:
            device = mos.group(1)
        elif resistor:
            device = resistor.group(1) + ("" if resistor.group(2) == "rnoise" else "_heads")
        else:
            continue
        power[device] = power.get(device, 0.0) + float(np.trapezoid(np.abs(wave) ** 2, frequency))
    if not power:
        raise CalibrationError("the noise run wrote no per-device noise")
    total = float(np.trapezoid(np.abs(waves["onoise_spectrum"]) ** 2, frequency))
    summed = sum(power.values())
    if not total > 0 or abs(summed / total - 1) > SUM_CHECK_RELATIVE:
        raise CalibrationError(f"the per-device noise adds to {summed:.4g} V^2 against the total {total:.4g} V^2")
    to_electrons = charge_c / peak_v / equations.ELECTRON_C
    return {device: math.sqrt(value) * to_electrons for device, value in power.items()}


# RESULTS

@dataclass
class PointResult:
    name: str
    model: str                       # vccs or transistor
    cdet_f: float
    stages: equations.Stages
    first: equations.Prediction
    refined: equations.Prediction
    simulated_fu_hz: float
    simulated_pm_deg: float
    tables: equations.Prediction = None
    vccs_fu_hz: float = math.nan
    vccs_pm_deg: float = math.nan
    enc_equation_e: float = math.nan
    enc_simulated_e: float = math.nan
    enc_terms: dict = field(default_factory=dict)
    enc_devices: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def relative_error(predicted, simulated):
    return predicted / simulated - 1


def fu_within(predicted, simulated, tolerance):
    return abs(relative_error(predicted, simulated)) <= tolerance


def pm_within(predicted, simulated, tolerance_deg):
    return abs(predicted - simulated) <= tolerance_deg


def enc_within(predicted, simulated, tolerance):
    return abs(relative_error(predicted, simulated)) <= tolerance


def judge(result, tolerance):
    """The misses of one point: the refined equations against its simulation, and the ENC equation."""
    misses = []
    views = [("equations", result.refined)]
    if result.tables is not None:
        views.append(("tables", result.tables))
    for view, prediction in views:
        if not fu_within(prediction.fu_hz, result.simulated_fu_hz, tolerance["fu_relative"]):
            misses.append(f"fu from the {view} {prediction.fu_hz / 1e6:.3f} MHz against "
                          f"{result.simulated_fu_hz / 1e6:.3f} MHz "
                          f"({relative_error(prediction.fu_hz, result.simulated_fu_hz):+.1%})")
        if not pm_within(prediction.pm_deg, result.simulated_pm_deg, tolerance["pm_deg"]):
            misses.append(f"PM from the {view} {prediction.pm_deg:.1f} deg against "
                          f"{result.simulated_pm_deg:.1f} deg ({prediction.pm_deg - result.simulated_pm_deg:+.1f} deg)")
    if math.isfinite(result.enc_simulated_e) and not enc_within(result.enc_equation_e, result.enc_simulated_e,
                                                                 tolerance["enc_relative"]):
        misses.append(f"ENC from the equation {result.enc_equation_e:.1f} e- against "
                      f"{result.enc_simulated_e:.1f} e- ({relative_error(result.enc_equation_e, result.enc_simulated_e):+.1%})")
    return misses


def worst(results, error):
    """The result with the largest absolute error(result), and that error; the first one wins a tie."""
    if not results:
        raise CalibrationError("no results to pick from")
    best = max(results, key=lambda result: abs(error(result)))
    return best, error(best)


def separating(results, model, degrees):
    return [result.name for result in results
            if result.model == model and abs(result.first.pm_deg - result.refined.pm_deg) >= degrees]


# RUNS

def run_vccs(root, point, vdd_v, folder, stop=None):
    stages = equations.Stages(**{key: point[key] for key in STAGE_KEYS + ("cin_f",)})
    deck = vccs_deck(root, stages, vdd_v, f"VCCS model of the CSA loop, point {point['name']}")
    log = ngspice.run(deck, folder, "vccs", stop=stop)
    figures = loopcalc.read_figures(log, LOOP_FIGURES)
    return stages, figures


def run_transistor(config, root, point, sizes, tables, folder, stop=None):
    where = f"point {point['name']}"
    varied = apply_change(sizes, point["change"], where)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.json").write_text(json.dumps(varied, indent=2) + "\n")
    try:
        cells = netlist.render_all(folder / "sizes.json", Path(root) / "templates", folder / "cells")
    except netlist.NetlistError as error:
        raise CalibrationError(f"{where}: {error}") from error
    support = [path.resolve() for path in cells if path.stem in BENCH_CELLS]
    # the CSA's own cells only, csa_amp first
    cells = [path.resolve() for path in cells if path.stem in INSTANCES]
    vectors = op_vectors(cells)
    deck = loop_deck(config, root, cells + support, point["cdet_f"], vectors,
                     f"CSA loop for calibration, point {point['name']}")
    log = ngspice.run(deck, folder / "loop", "loop", stop=stop)
    figures = loopcalc.read_figures(log, LOOP_FIGURES)
    written = folder / "loop" / OP_VALUES
    if not written.is_file():
        raise CalibrationError(f"{where}: ngspice wrote no operating point to {written}")
    values = loopcalc.read_figures(written.read_text(), tuple(vectors))
    op = fold_fingers(values, vectors)
    core = loopcalc.core_from_op(op)
    stages = stages_from_core(core, point["cdet_f"])
    devices = table_devices(op, varied, tables)
    table_core = loopcalc.core_from_devices(devices, op["cc"]["capacitance"], op["cf"]["capacitance"])
    table_stages = stages_from_core(table_core, point["cdet_f"])
    vccs_log = ngspice.run(vccs_deck(root, stages, config["corner"]["vdd_v"],
                                     f"VCCS model at the operating point of {point['name']}"), folder / "vccs", "vccs",
                           stop=stop)
    vccs = loopcalc.read_figures(vccs_log, LOOP_FIGURES)
    result = PointResult(
        name=point["name"], model="transistor", cdet_f=point["cdet_f"], stages=stages,
        first=equations.first_order(stages), refined=equations.refined(stages),
        simulated_fu_hz=figures["loop_bandwidth_hz"], simulated_pm_deg=figures["pm_deg"],
        tables=equations.refined(table_stages), vccs_fu_hz=vccs["loop_bandwidth_hz"], vccs_pm_deg=vccs["pm_deg"])
    if point["enc"]:
        terms, _ = enc_terms(devices, table_core, op, varied, point["cdet_f"], config["corner"]["temp_c"])
        result.enc_terms = {name: term.enc_e(config["tau_s"]) for name, term in terms.items()}
        result.enc_equation_e = equations.root_sum_square(result.enc_terms.values())
        enc_log = ngspice.run(enc_deck(config, root, cells, point["cdet_f"], f"CSA noise for calibration, point "
                                       f"{point['name']}"), folder / "enc", "enc", stop=stop)
        enc = loopcalc.read_figures(enc_log, ENC_FIGURES)
        waves = ngspice.read_raw(folder / "enc" / "enc_noise.raw")
        instances = [f"{INSTANCES[cell.stem]}.{name}" for cell in cells
                     for name in restore.xhigh_instances(cell.read_text())]
        try:
            restore.check_restored(list(waves), instances, enc_log)
        except restore.RestoreError as error:
            raise CalibrationError(f"{where}: {error}") from error
        result.enc_devices = device_contributions(waves, enc["peak_v"], enc["charge_c"])
        result.enc_simulated_e = enc["enc_e"]
    return result


def vccs_result(point, stages, figures):
    return PointResult(name=point["name"], model="vccs", cdet_f=point["cdet_f"], stages=stages,
                       first=equations.first_order(stages), refined=equations.refined(stages),
                       simulated_fu_hz=figures["loop_bandwidth_hz"], simulated_pm_deg=figures["pm_deg"])


def load_tables(config, luts):
    tables = {}
    for device in ("nfet_01v8", "pfet_01v8"):
        lut = table.load_corner(luts, device, config["corner"]["name"])
        if lut.meta.get("process") != config["corner"]["process"] or lut.temp_c != config["corner"]["temp_c"]:
            raise CalibrationError(f"table {lut.path} is {lut.meta.get('process')} at {lut.temp_c:g} C, the "
                                   f"calibration runs {config['corner']['process']} at {config['corner']['temp_c']:g} C")
        tables[device] = lut
    return tables


def calibrate(config, root, luts, work, jobs=None):
    """Every point simulated and predicted; a point that cannot be simulated fails the whole run."""
    root, work = Path(root), Path(work)
    kit.model_file(config["kit"])
    tables = load_tables(config, luts)
    sizes = netlist.load_sizes(root / config["sizes"])
    jobs = jobs or os.cpu_count() or 1

    def one(task, stop):
        kind, point = task
        folder = work / point["name"]
        try:
            if kind == "vccs":
                stages, figures = run_vccs(root, point, config["corner"]["vdd_v"], folder, stop)
                return vccs_result(point, stages, figures)
            return run_transistor(config, root, point, sizes, tables, folder, stop)
        except (ngspice.SimulationError, loopcalc.LoopCalcError, equations.EquationError,
                table.TableError) as error:
            raise CalibrationError(f"point {point['name']} cannot be simulated: {error}") from error

    points = [("transistor", point) for point in config["transistor"]] + [("vccs", point) for point in config["vccs"]]
    results = ngspice.run_all(one, points, jobs)
    for result in results:
        result.misses = judge(result, config["tolerance"])
    return results


# REPORT

def _mhz(value):
    return f"{value / 1e6:.3f}" if math.isfinite(value) else ""


def _deg(value):
    return f"{value:.1f}" if math.isfinite(value) else ""


def _e(value):
    return f"{value:.1f}" if math.isfinite(value) else ""


def verdict(result):
    return "miss" if result.misses else "pass"


def csv_rows(results):
    for result in results:
        tables = result.tables or equations.Prediction(math.nan, math.nan, math.nan)
        row = {"point": result.name, "model": result.model, "cdet_f": f"{result.cdet_f:.4g}"}
        row.update({key: f"{getattr(result.stages, key):.6g}" for key in STAGE_KEYS + ("cin_f",)})
        row.update({
            "fu1_hz": f"{result.first.fu_hz:.6g}", "fu2_hz": f"{result.refined.fu_hz:.6g}",
            "fu2_tables_hz": f"{tables.fu_hz:.6g}", "fu_vccs_hz": f"{result.vccs_fu_hz:.6g}",
            "fu_simulated_hz": f"{result.simulated_fu_hz:.6g}",
            "fu2_error": f"{relative_error(result.refined.fu_hz, result.simulated_fu_hz):+.4f}",
            "pm1_deg": f"{result.first.pm_deg:.3f}", "pm2_deg": f"{result.refined.pm_deg:.3f}",
            "pm2_tables_deg": f"{tables.pm_deg:.3f}", "pm_vccs_deg": f"{result.vccs_pm_deg:.3f}",
            "pm_simulated_deg": f"{result.simulated_pm_deg:.3f}",
            "pm2_error_deg": f"{result.refined.pm_deg - result.simulated_pm_deg:+.3f}",
            "enc_equation_e": f"{result.enc_equation_e:.2f}", "enc_noise_e": f"{result.enc_simulated_e:.2f}",
            "enc_error": (f"{relative_error(result.enc_equation_e, result.enc_simulated_e):+.4f}"
                          if math.isfinite(result.enc_simulated_e) else "nan"),
            "verdict": verdict(result), "misses": "; ".join(result.misses),
        })
        yield row


def write_atomic(path, text):
    """Write beside path and rename, so that a stop during the write leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with partial.open("w", newline="") as handle:
            handle.write(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def csv_text(results):
    rows = list(csv_rows(results))
    buffer = io.StringIO(newline="")
    writer = csv.DictWriter(buffer, fieldnames=list(rows[0]))
    writer.writeheader()
    writer.writerows(rows)
    return buffer.getvalue()


def report(results, config, seconds):
    tolerance = config["tolerance"]
    by_name = {result.name: result for result in results}
    design = by_name[config["design_point"]]
    lines = ["# Calibration of the CSA equations", "",
             f"Written by `make calibrate` ({len(results)} points, {seconds:.0f} s) at {config['corner']['process']}, "
             f"{config['corner']['temp_c']:g} C, {config['corner']['vdd_v']:g} V, tables of corner "
             f"{config['corner']['name']}. Acceptance of the refined equations: fu within "
             f"{tolerance['fu_relative']:.0%}, PM within {tolerance['pm_deg']:g} deg, ENC within "
             f"{tolerance['enc_relative']:.0%}.", "",
             f"## Table I at the design point ({design.name}, Cdet {design.cdet_f * 1e12:g} pF)", "",
             "| | Calculated using (1) | Calculated using (2) | (2) from the tables | VCCS simulation | "
             "Transistor simulation |", "|---|---|---|---|---|---|",
             f"| fu (MHz) | {_mhz(design.first.fu_hz)} | {_mhz(design.refined.fu_hz)} | {_mhz(design.tables.fu_hz)} | "
             f"{_mhz(design.vccs_fu_hz)} | {_mhz(design.simulated_fu_hz)} |",
             f"| PM (deg) | {_deg(design.first.pm_deg)} | {_deg(design.refined.pm_deg)} | {_deg(design.tables.pm_deg)} | "
             f"{_deg(design.vccs_pm_deg)} | {_deg(design.simulated_pm_deg)} |", "",
             "Equation (2) as used here carries these terms:", ""]
    lines += [f"- {term}" for term in equations.REFINED_TERMS]
    lines += ["", "## Every point", "",
              "fu in MHz and PM in degrees. A transistor point is simulated with its transistor netlist, a VCCS "
              "point with the high-level model; the VCCS column of a transistor point is the high-level model at "
              "that point's operating point.", "",
              "| Point | Model | Cdet (pF) | fu (1) | fu (2) | fu (2) tables | fu VCCS | fu simulated | "
              "PM (1) | PM (2) | PM (2) tables | PM VCCS | PM simulated | Verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        tables = result.tables or equations.Prediction(math.nan, math.nan, math.nan)
        lines.append(
            f"| {result.name} | {result.model} | {result.cdet_f * 1e12:g} | {_mhz(result.first.fu_hz)} | "
            f"{_mhz(result.refined.fu_hz)} | {_mhz(tables.fu_hz)} | {_mhz(result.vccs_fu_hz)} | "
            f"{_mhz(result.simulated_fu_hz)} | {_deg(result.first.pm_deg)} | {_deg(result.refined.pm_deg)} | "
            f"{_deg(tables.pm_deg)} | {_deg(result.vccs_pm_deg)} | {_deg(result.simulated_pm_deg)} | "
            f"{verdict(result)} |")
    for model in ("vccs", "transistor"):
        names = separating(results, model, config["separating_deg"])
        lines += ["", f"Points of the {model} model where (1) and (2) differ by {config['separating_deg']:g} deg or "
                      f"more: {', '.join(names) if names else 'none'}."]
    fu_point, fu_error = worst(results, lambda result: relative_error(result.refined.fu_hz, result.simulated_fu_hz))
    pm_point, pm_error = worst(results, lambda result: result.refined.pm_deg - result.simulated_pm_deg)
    lines += ["", f"Largest error of (2): fu {fu_error:+.1%} at {fu_point.name}, PM {pm_error:+.1f} deg at "
                  f"{pm_point.name}."]
    noise = [result for result in results if math.isfinite(result.enc_simulated_e)]
    if noise:
        lines += ["", f"## ENC with the CR-RC at tau = {config['tau_s'] * 1e6:g} us", "",
                  "The equation takes gm, gamma and the flicker PSD from the tables at each device's simulated "
                  "current. .noise runs the transistor CSA with a noiseless CR-RC and the xhigh_po body noise "
                  "restored. Figures in electrons.", "",
                  "| Point | Cdet (pF) | Equation | .noise | Difference | Verdict |", "|---|---|---|---|---|---|"]
        for result in noise:
            lines.append(f"| {result.name} | {result.cdet_f * 1e12:g} | {_e(result.enc_equation_e)} | "
                         f"{_e(result.enc_simulated_e)} | "
                         f"{relative_error(result.enc_equation_e, result.enc_simulated_e):+.1%} | "
                         f"{'pass' if enc_within(result.enc_equation_e, result.enc_simulated_e, tolerance['enc_relative']) else 'miss'} |")
        devices = sorted({name for result in noise for name in result.enc_devices} |
                         {name for result in noise for name in result.enc_terms})
        header = " | ".join(f"{result.name} .noise | {result.name} equation" for result in noise)
        lines += ["", "Per device (a blank equation cell is a device the equation does not carry):", "",
                  f"| Device | {header} |", "|---|" + "---|" * (2 * len(noise))]
        for device in devices:
            cells = " | ".join(f"{_e(result.enc_devices.get(device, math.nan))} | "
                               f"{_e(result.enc_terms.get(device, math.nan))}" for result in noise)
            lines.append(f"| {device} | {cells} |")
    missed = [result for result in results if result.misses]
    lines += ["", "## Misses", ""]
    lines += [f"- {MISS_PREFIX}{result.name}: {'; '.join(result.misses)}" for result in missed] or ["None."]
    return "\n".join(lines) + "\n"


# GATE

def gate(results, config, rows):
    """Problems that fail `make calibrate`: an unlisted miss, a listed point that no longer misses, and a point
    set that cannot tell (1) from (2)."""
    failing = {f"{MISS_PREFIX}{result.name}": "; ".join(result.misses) for result in results if result.misses}
    problems = pending.gate(rows, MISS_PREFIX, failing)
    for model in ("vccs", "transistor"):
        names = separating(results, model, config["separating_deg"])
        if len(names) < config["separating_points"]:
            problems.append(f"only {len(names)} {model} points ({', '.join(names) or 'none'}) where (1) and (2) "
                            f"differ by {config['separating_deg']:g} deg or more; {config['separating_points']} "
                            "are needed to tell them apart")
    return problems


def main(config_path, root, luts, work, report_path, csv_path, pending_path, jobs=None):
    start = time.monotonic()
    config = load_config(config_path)
    rows = pending.read_pending(pending_path)
    results = calibrate(config, root, luts, work, jobs)
    seconds = time.monotonic() - start
    report_text, table_text = report(results, config, seconds), csv_text(results)
    write_atomic(report_path, report_text)
    write_atomic(csv_path, table_text)
    for result in results:
        print(f"{result.name}: fu {_mhz(result.refined.fu_hz)} MHz (simulated {_mhz(result.simulated_fu_hz)}), "
              f"PM {_deg(result.refined.pm_deg)} deg (simulated {_deg(result.simulated_pm_deg)}), "
              f"{verdict(result)}")
        for miss in result.misses:
            print(f"  {MISS_PREFIX}{result.name}: {miss}")
    problems = gate(results, config, rows)
    for problem in problems:
        print(f"calibration: {problem}")
    print(f"wrote {report_path} and {csv_path} in {seconds:.0f} s")
    return 1 if problems else 0
