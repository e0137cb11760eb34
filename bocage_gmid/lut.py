import math
import os
import shutil
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import kit, ngspice, table

BOLTZMANN_J_PER_K = 1.380649e-23
KELVIN_OFFSET_K = 273.15
SUPPLY_MAX_V = 1.8
DC_QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo",
                 "capbd")
NOISE_PARTS = ("id", "1overf")
SAVES_PER_LINE = 40        # ngspice refuses a save command with too many arguments
TIMEOUT_S = 1800
CREATED_BY = "bocage-gmid lut (make luts)"


class LutError(Exception):
    pass


class Stop(ngspice.Stop):
    """Shared by the workers of one sweep: once set, running ngspice processes are killed and no table is written."""

    def check(self, label):
        if self.is_set():
            raise LutError(f"{label}: the sweep was stopped")


# CONFIGURATION

def _axis(spec, name):
    if isinstance(spec, list):
        values = np.asarray(spec, dtype=float)
    elif isinstance(spec, dict) and {"start", "stop", "step"} <= set(spec):
        start, stop, step = (float(spec[key]) for key in ("start", "stop", "step"))
        if step <= 0 or stop < start:
            raise LutError(f"grid {name}: step must be positive and stop at least start")
        count = int(round((stop - start) / step)) + 1
        values = np.round(start + step * np.arange(count), 6)
        if abs(values[-1] - stop) > 1e-9:
            raise LutError(f"grid {name}: {stop} is not a whole number of steps of {step} from {start}")
    else:
        raise LutError(f"grid {name} must be a list or a table with start, stop and step")
    if values.size == 0 or not np.all(np.isfinite(values)) or (values.size > 1 and np.any(np.diff(values) <= 0)):
        raise LutError(f"grid {name} is empty or not strictly increasing")
    return values


def _uniform_step(values, name):
    if values.size == 1:
        return 0.0
    steps = np.diff(values)
    if not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
        raise LutError(f"grid {name} must be evenly spaced, because the .dc sweep steps it")
    return float(steps[0])


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise LutError(f"table configuration not found: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LutError(f"table configuration {path} is not valid TOML: {error}") from error
    for key in ("kit", "devices", "width_um", "diffusion_um", "grid", "noise", "corner"):
        if key not in config:
            raise LutError(f"table configuration {path} has no '{key}'")
    for key in ("l_um", "vgs_v", "vds_v", "vsb_v"):
        if key not in config["grid"]:
            raise LutError(f"table configuration {path} has no grid.{key}")
    for key in ("vsb_v", "thermal_hz", "flicker_hz", "flicker_fit_hz"):
        if key not in config["noise"]:
            raise LutError(f"table configuration {path} has no noise.{key}")
    axes = {name: _axis(config["grid"][name], name) for name in table.AXES}
    for name in ("vgs_v", "vds_v", "vsb_v"):
        if axes[name][0] != 0.0:
            raise LutError(f"grid {name} must start at 0 V")
        _uniform_step(axes[name], name)
    if axes["l_um"][0] <= 0:
        raise LutError("grid l_um must be positive")
    noise_vsb = np.asarray(config["noise"]["vsb_v"], dtype=float)
    if noise_vsb.tolist() != [0.0]:
        raise LutError("noise.vsb_v must be [0.0]: the sweep runs .noise at VSB = 0 only")
    low, fit, high = (float(config["noise"][key]) for key in ("flicker_hz", "flicker_fit_hz", "thermal_hz"))
    frequencies = _noise_frequencies(low, high)
    for value in (fit, high):
        if not np.any(np.isclose(frequencies, value, rtol=1e-9)):
            raise LutError(f"noise frequency {value:g} Hz is not a whole number of decades above {low:g} Hz")
    if not low < fit < high:
        raise LutError("noise frequencies must rise: flicker_hz < flicker_fit_hz < thermal_hz")
    if config["width_um"] <= 0 or config["diffusion_um"] <= 0:
        raise LutError("width_um and diffusion_um must be positive")
    names = [corner.get("name") for corner in config["corner"]]
    if len(set(names)) != len(names):
        raise LutError(f"table configuration {path} names a corner twice")
    for corner in config["corner"]:
        for key in ("name", "process", "temp_c"):
            if key not in corner:
                raise LutError(f"table configuration {path}: a corner has no '{key}'")
        if corner["process"] not in kit.PROCESSES:
            raise LutError(f"corner {corner['name']}: unknown process '{corner['process']}'")
    for device in config["devices"]:
        if device not in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
            raise LutError(f"unknown table device '{device}'")
    config["axes"] = axes
    config["noise_vsb_v"] = noise_vsb
    return config


def _noise_frequencies(low_hz, high_hz):
    decades = math.log10(high_hz / low_hz)
    if decades < 1 or abs(decades - round(decades)) > 1e-9:
        raise LutError(f"thermal_hz {high_hz:g} is not a whole number of decades above flicker_hz {low_hz:g}")
    return low_hz * 10.0 ** np.arange(round(decades) + 1)


def corner_of(config, name):
    for corner in config["corner"]:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in config["corner"])
    raise LutError(f"no corner named '{name}' in the table configuration (known: {known})")


# DECK

def polarity(device):
    return -1 if device.startswith("pfet") else 1


def _instance(device, index):
    return f"m.xm{index}.m{kit.full_name(device)}"


def diffusion(config):
    width, length = config["width_um"], config["diffusion_um"]
    area = round(width * length, 6)
    perimeter = round(2 * (width + length), 6)
    return {"ad_um2": area, "as_um2": area, "pd_um": perimeter, "ps_um": perimeter}


def deck(config, device, corner, model_file):
    """One deck for one device at one corner: the models are read once, and L changes by alterparam and reset.

    Each L holds one device for every VGS of the grid. A .dc sweep of the shared drain and body sources gives
    the operating points, then one .noise run for each VDS gives every device's drain noise at once, because
    each drain current flows into the same source and a CCVS turns their sum into the output."""
    axes = config["axes"]
    sign = polarity(device)
    model = kit.full_name(device)
    junction = diffusion(config)
    frequencies = _noise_frequencies(config["noise"]["flicker_hz"], config["noise"]["thermal_hz"])
    lines = [f"lookup table sweep of {device} at {corner['name']}",
             f".lib {model_file} {corner['process']}",
             f".temp {corner['temp_c']}",
             f".param length={axes['l_um'][0]}",
             "", "* DEVICE UNDER TEST"]
    for index in range(axes["vgs_v"].size):
        lines.append(f"xm{index} d g{index} 0 b {model} w={config['width_um']} l={{length}} nf=1 "
                     f"ad={junction['ad_um2']} as={junction['as_um2']} pd={junction['pd_um']} ps={junction['ps_um']}")
    lines += ["", "* SOURCES"]
    for index, vgs in enumerate(axes["vgs_v"]):
        lines.append(f"vg{index} g{index} 0 {sign * vgs:.6g}")
    lines += ["vd d 0 0", "vb b 0 0", "hout out 0 vd 1", "vin in 0 0 ac 1", "", "* ANALYSIS", ".control",
              "set filetype=binary"]
    dc_saves = [f"@{_instance(device, index)}[{quantity}]"
                for index in range(axes["vgs_v"].size) for quantity in DC_QUANTITIES]
    noise_saves = ["onoise_spectrum", "onoise_total"] + [f"onoise.{_instance(device, index)}.{part}"
                                         for index in range(axes["vgs_v"].size) for part in NOISE_PARTS]
    vds_step = _uniform_step(axes["vds_v"], "vds_v")
    vsb_step = _uniform_step(axes["vsb_v"], "vsb_v")
    vds_stop, vsb_stop = axes["vds_v"][-1], axes["vsb_v"][-1]
    for index, length in enumerate(axes["l_um"]):
        lines += [f"alterparam length={length}", "reset"]
        lines += _chunks("save", dc_saves)
        # body steps opposite to the source for both polarities: VB = -VSB for an nfet, +VSB for a pfet
        body = (f" vb 0 {-sign * vsb_stop:.6g} {-sign * vsb_step:.6g}" if axes["vsb_v"].size > 1
                else " vb 0 0 1")
        lines.append(f"dc vd 0 {sign * vds_stop:.6g} {sign * vds_step:.6g}{body}")
        lines += [f"write dc_{index}.raw", "destroy all", "delete all"]
        lines += _chunks("save", noise_saves)
        for point, vds in enumerate(axes["vds_v"]):
            lines += [f"alter vd dc = {sign * vds:.6g}",
                      f"noise v(out) vin dec 1 {frequencies[0]:g} {frequencies[-1]:g} 1",
                      "setplot noise1", f"write noise_{index}_{point}.raw", "destroy all"]
        lines += ["delete all", f"echo progress {index + 1} of {axes['l_um'].size} lengths"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _chunks(command, items):
    return [f"{command} " + " ".join(items[start:start + SAVES_PER_LINE])
            for start in range(0, len(items), SAVES_PER_LINE)]


# RUN

def run_ngspice(deck_text, folder, label, progress=None, stop=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    def relay(line):
        if line.startswith("progress") and progress:
            progress(f"{label}: {line.split(' ', 1)[1].strip()}")

    try:
        return ngspice.run(deck_text, folder, "sweep", relay, stop, TIMEOUT_S)
    except ngspice.SimulationError as error:
        if stop:
            stop.check(label)
        raise LutError(f"{label}: {error}") from error


def _read(path):
    if not path.is_file():
        raise LutError(f"raw file not written: {path}")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:  # spicelib raises plain exceptions on damaged files
        raise LutError(f"cannot read raw file {path}: {error}") from error
    return {name.lower(): np.asarray(raw.get_trace(name).get_wave(0)) for name in raw.get_trace_names()}


def _vector(waves, name, path, size):
    for candidate in (name, f"v({name})", f"i({name})"):
        if candidate in waves:
            values = np.real(waves[candidate]).astype(float)
            if values.size != size or not np.all(np.isfinite(values)):
                raise LutError(f"{path}: vector {name} has {values.size} points or values that are not finite, "
                               f"expected {size}")
            return values
    raise LutError(f"{path} has no vector {name}")


def assemble(config, device, corner, folder):
    """Read the raw files of one sweep into the table's arrays."""
    folder = Path(folder)
    axes = config["axes"]
    sign = polarity(device)
    n_l, n_vgs, n_vds, n_vsb = (axes[name].size for name in table.AXES)
    width = config["width_um"]
    raw = {quantity: np.empty((n_l, n_vgs, n_vds, n_vsb)) for quantity in DC_QUANTITIES}
    thermal = np.empty((n_l, n_vgs, n_vds, 1))
    flicker = np.empty((n_l, n_vgs, n_vds, 1))
    flicker_fit = np.empty((n_l, n_vgs, n_vds, 1))
    frequencies = _noise_frequencies(config["noise"]["flicker_hz"], config["noise"]["thermal_hz"])
    pick = {key: int(np.argmin(np.abs(np.log(frequencies / config["noise"][key]))))
            for key in ("flicker_hz", "flicker_fit_hz", "thermal_hz")}
    expected_sweep = sign * np.tile(axes["vds_v"], n_vsb)
    for index in range(n_l):
        path = folder / f"dc_{index}.raw"
        waves = _read(path)
        sweep = _vector(waves, "v-sweep", path, n_vds * n_vsb)
        if not np.allclose(sweep, expected_sweep, atol=1e-9):
            raise LutError(f"{path}: the drain sweep does not match the grid")
        for point in range(n_vgs):
            for quantity in DC_QUANTITIES:
                values = _vector(waves, f"@{_instance(device, point)}[{quantity}]", path, n_vds * n_vsb)
                raw[quantity][index, point] = values.reshape(n_vsb, n_vds).T
        for drain in range(n_vds):
            path = folder / f"noise_{index}_{drain}.raw"
            waves = _read(path)
            scale = _vector(waves, "frequency", path, frequencies.size)
            if not np.allclose(scale, frequencies, rtol=1e-9):
                raise LutError(f"{path}: the noise frequencies do not match {frequencies}")
            for point in range(n_vgs):
                name = f"onoise.{_instance(device, point)}"
                channel = _vector(waves, f"{name}.id", path, frequencies.size)
                one_over_f = _vector(waves, f"{name}.1overf", path, frequencies.size)
                thermal[index, point, drain, 0] = channel[pick["thermal_hz"]] ** 2
                flicker[index, point, drain, 0] = one_over_f[pick["flicker_hz"]] ** 2
                flicker_fit[index, point, drain, 0] = one_over_f[pick["flicker_fit_hz"]] ** 2

    # OPERATING POINT
    current = np.abs(raw["id"])
    gm = np.abs(raw["gm"])
    cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    data = {
        "id_w": current / width,
        "gm_w": gm / width,
        "gds_w": np.abs(raw["gds"]) / width,
        "gmb_w": np.abs(raw["gmbs"]) / width,
        "cgg_w": cgg / width,
        "cgs_w": (raw["cgso"] - raw["cgs"]) / width,
        "cgd_w": (raw["cgdo"] - raw["cgd"]) / width,
        "cdd_w": (raw["cdd"] + raw["cgdo"] + raw["capbd"]) / width,
        "vth_v": np.abs(raw["vth"]),
        "vdsat_v": np.abs(raw["vdsat"]),
    }
    flowing = (current > 0) & (axes["vds_v"][None, None, :, None] > 0)
    data["gm_id"] = np.where(flowing, gm / np.where(flowing, current, 1.0), np.nan)
    data["gm_cgg"] = gm / cgg

    # NOISE
    gm_noise = gm[..., :1]
    kt = BOLTZMANN_J_PER_K * (corner["temp_c"] + KELVIN_OFFSET_K)
    conducting = gm_noise > 0
    measurable = (flicker > 0) & (flicker_fit > 0)
    ratio = np.where(measurable, flicker / np.where(measurable, flicker_fit, 1.0), 1.0)
    decades = math.log(config["noise"]["flicker_fit_hz"] / config["noise"]["flicker_hz"])
    noise = {
        "sth_w": thermal / width,
        "sfl_w": flicker / width,
        "flicker_exponent": np.where(measurable, np.log(ratio) / decades, np.nan),
        "gamma": np.where(conducting, thermal / (4 * kt * np.where(conducting, gm_noise, 1.0)), np.nan),
    }
    return data, noise


def sweep(config, device, corner_name, out, work, progress=None, stop=None):
    """Sweep one device at one corner and write its table; nothing is written unless the whole sweep succeeds."""
    corner = corner_of(config, corner_name)
    model_file = kit.model_file(config["kit"])
    folder = Path(work) / f"{device}_{corner_name}"
    label = f"{device} {corner_name}"
    stop = stop or Stop()
    start = time.monotonic()
    run_ngspice(deck(config, device, corner, model_file), folder, label, progress, stop)
    data, noise = assemble(config, device, corner, folder)
    meta = {
        "device": device, "model": kit.full_name(device), "corner": corner_name, "process": corner["process"],
        "temp_c": corner["temp_c"], "kit": config["kit"], "model_file": str(model_file),
        "width_um": config["width_um"], "diffusion": diffusion(config),
        "thermal_hz": config["noise"]["thermal_hz"], "flicker_hz": config["noise"]["flicker_hz"],
        "flicker_fit_hz": config["noise"]["flicker_fit_hz"], "created_by": CREATED_BY,
        "sweep_s": round(time.monotonic() - start, 1),
    }
    with stop.lock:
        stop.check(label)
        path = table.write_table(table.table_path(out, device, corner_name), config["axes"], data, noise,
                                 config["noise_vsb_v"], meta)
    for raw_file in folder.glob("*.raw"):
        raw_file.unlink()
    return path


def sweep_all(config, out, work, jobs=None, corners=None, devices=None, progress=print):
    """Every device at every corner, one ngspice process each, in parallel across the cores."""
    kit.model_file(config["kit"])
    corners = corners or [corner["name"] for corner in config["corner"]]
    devices = devices or config["devices"]
    for name in corners:
        corner_of(config, name)
    tasks = [(device, corner) for corner in corners for device in devices]
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(tasks)))
    lock = threading.Lock()

    def report(line):
        with lock:
            progress(line)
            sys.stdout.flush()

    def one(task, stop):
        path = sweep(config, *task, out, work, report, stop)
        report(f"wrote {path}")
        return path

    # a signal or a failed table stops every other run, and no table is written after it
    return ngspice.run_all(one, tasks, jobs, Stop())
