import json
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, lut, ngspice, table

FORMAT = 1
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
DEVICES = (NFET, PFET)
DRAIN_STEP_V = 0.001           # drain offset on each side of the signal
RESOLUTION_A = 1e-11           # ten times ngspice's absolute current tolerance
OFF_OHM = round(2 * DRAIN_STEP_V / RESOLUTION_A)
SAVES_PER_LINE = 40            # ngspice refuses a save command with too many arguments
GRID_TOLERANCE = 1e-9
RAW_NAME = "switches.raw"
CREATED_BY = "bocage_gmid.switches (sweep_all)"
META_KEYS = ("format", "corner", "process", "temp_c", "kit", "model_file", "created_by", "devices", "width_um",
             "diffusion", "drain_step_v", "off_ron_w", "units")
UNITS = {"signal_v": "V", "supply_v": "V", "l_um": "um", "ron_w": "ohm*um", "off_ron_w": "ohm*um", "width_um": "um",
         "temp_c": "C"}


class SwitchError(Exception):
    pass


@dataclass
class Switches:
    """On-resistance of every swept device at one corner, times the finger width.

    ron_w[device] has the shape (L, supply, signal)."""
    path: Path
    meta: dict
    signal_v: np.ndarray
    supply_v: np.ndarray
    lengths: dict
    ron_w: dict

    @property
    def corner(self):
        return self.meta["corner"]


# CONFIGURATION

def _number(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SwitchError(f"switch configuration {path}: {name} must be a number, not {value!r}")
    return float(value)


def _rising(values, name, path):
    if not isinstance(values, list) or not values:
        raise SwitchError(f"switch configuration {path}: {name} must be a non-empty list of numbers")
    array = np.array([_number(value, name, path) for value in values])
    if np.any(array <= 0):
        raise SwitchError(f"switch configuration {path}: {name} must be positive")
    if np.any(np.diff(array) <= 0):
        raise SwitchError(f"switch configuration {path}: {name} must be strictly increasing")
    return array


def _signal_axis(spec, path):
    if not isinstance(spec, dict) or not {"start", "stop", "step"} <= set(spec):
        raise SwitchError(f"switch configuration {path}: signal_v must be a table with start, stop and step")
    start, stop, step = (_number(spec[key], f"signal_v.{key}", path) for key in ("start", "stop", "step"))
    if start < 0 or step <= 0 or stop <= start:
        raise SwitchError(f"switch configuration {path}: signal_v needs start >= 0, a positive step and stop "
                          f"above start")
    count = int(round((stop - start) / step)) + 1
    values = np.round(start + step * np.arange(count), 6)
    if abs(values[-1] - stop) > GRID_TOLERANCE:
        raise SwitchError(f"switch configuration {path}: signal_v stop {stop} is not a whole number of steps of "
                          f"{step} from {start}")
    return values, step


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise SwitchError(f"switch configuration not found: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SwitchError(f"switch configuration {path} is not valid TOML: {error}") from error
    for key in ("kit", "width_um", "diffusion_um", "supply_v", "signal_v", "device", "corner"):
        if key not in config:
            raise SwitchError(f"switch configuration {path} has no '{key}'")
    if not isinstance(config["kit"], str) or not config["kit"]:
        raise SwitchError(f"switch configuration {path}: kit must be a name")
    for key in ("width_um", "diffusion_um"):
        if _number(config[key], key, path) <= 0:
            raise SwitchError(f"switch configuration {path}: {key} must be positive")

    # devices and lengths
    if not isinstance(config["device"], dict) or not config["device"]:
        raise SwitchError(f"switch configuration {path}: device must hold a table for each device")
    lengths = {}
    for device, entry in config["device"].items():
        if device not in DEVICES:
            raise SwitchError(f"switch configuration {path}: unknown switch device '{device}' "
                              f"(known: {', '.join(DEVICES)})")
        if not isinstance(entry, dict) or "l_um" not in entry:
            raise SwitchError(f"switch configuration {path}: device.{device} has no 'l_um'")
        lengths[device] = _rising(entry["l_um"], f"device.{device}.l_um", path)

    # corners
    corners = config["corner"]
    if not isinstance(corners, list) or not corners:
        raise SwitchError(f"switch configuration {path}: corner must be a list of tables")
    for corner in corners:
        if not isinstance(corner, dict):
            raise SwitchError(f"switch configuration {path}: corner must be a list of tables")
        for key in ("name", "process", "temp_c"):
            if key not in corner:
                raise SwitchError(f"switch configuration {path}: a corner has no '{key}'")
        if corner["process"] not in kit.PROCESSES:
            raise SwitchError(f"switch configuration {path}: corner {corner['name']} has unknown process "
                              f"'{corner['process']}' (known: {', '.join(kit.PROCESSES)})")
        _number(corner["temp_c"], f"temp_c of corner {corner['name']}", path)
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise SwitchError(f"switch configuration {path} names a corner twice")

    signal, step = _signal_axis(config["signal_v"], path)
    return {
        "path": path, "kit": config["kit"], "width_um": float(config["width_um"]),
        "diffusion_um": float(config["diffusion_um"]), "supply_v": _rising(config["supply_v"], "supply_v", path),
        "signal_v": signal, "signal_step_v": step, "lengths": lengths, "corner": corners,
    }


def corner_of(config, name):
    for corner in config["corner"]:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in config["corner"])
    raise SwitchError(f"no corner named '{name}' in the switch configuration (known: {known})")


# DECK

def instances(config):
    """(device, L index, supply index) of every instance, in deck order."""
    return [(device, l_index, s_index) for device, lengths in config["lengths"].items()
            for l_index in range(lengths.size) for s_index in range(config["supply_v"].size)]


def deck(config, corner):
    """One deck for every device, L and supply at one corner, with the models read once.

    Drain and source of each device sit at the swept signal node, the drain through a source that steps by
    DRAIN_STEP_V to either side of VDS = 0. The on-resistance is the central difference of the drain current,
    not 1/gds, because the model's gds leaves out the kit's diffusion resistors (rsh times nrd and nrs, outside
    the BSIM4 channel): about 26 ohm of a 5 um nfet finger and 87 ohm of a pfet finger at tt."""
    signal = config["signal_v"]
    # Explicit ad/as/pd/ps of one finger as in the lookup tables, so that the junction leakage across an off
    # switch and the pfet junction forward-biased above its n-well are those of a real finger.
    junction = lut.diffusion(config)
    placed = instances(config)
    sizes = (f"w={config['width_um']:g} nf=1 ad={junction['ad_um2']} as={junction['as_um2']} "
             f"pd={junction['pd_um']} ps={junction['ps_um']}")
    lines = [f"on-resistance sweep of the lvt switches at {corner['name']}",
             kit.lib_line(config["kit"], corner["process"]),
             f".temp {corner['temp_c']}",
             "", "* DEVICE UNDER TEST"]
    for index, (device, l_index, s_index) in enumerate(placed):
        length = config["lengths"][device][l_index]
        model = kit.full_name(device)
        if device == NFET:
            lines.append(f"x{index} d{index} supply{s_index} sig 0 {model} l={length:g} {sizes}")
        else:
            lines.append(f"x{index} d{index} 0 sig supply{s_index} {model} l={length:g} {sizes}")

    lines += ["", "* SOURCES", "vsig sig 0 0", "vstep step sig 0"]
    lines += [f"vsupply{s_index} supply{s_index} 0 {supply:g}" for s_index, supply in enumerate(config["supply_v"])]
    lines += [f"vi{index} step d{index} 0" for index in range(len(placed))]

    lines += ["", "* ANALYSIS", ".control", "set filetype=binary"]
    saves = [f"i(vi{index})" for index in range(len(placed))]
    lines += ["save " + " ".join(saves[start:start + SAVES_PER_LINE]) for start in range(0, len(saves), SAVES_PER_LINE)]
    lines += [f"dc vsig {signal[0]:g} {signal[-1]:g} {config['signal_step_v']:g} "
              f"vstep {-DRAIN_STEP_V:g} {DRAIN_STEP_V:g} {2 * DRAIN_STEP_V:g}",
              f"write {RAW_NAME}", ".endc", ".end", ""]
    return "\n".join(lines)


# RUN

def _vector(waves, names, path, size):
    for name in names:
        if name in waves:
            values = np.real(np.asarray(waves[name])).astype(float)
            if values.size != size or not np.all(np.isfinite(values)):
                raise SwitchError(f"{path}: vector {name} has {values.size} points or values that are not finite, "
                                  f"expected {size}")
            return values
    raise SwitchError(f"{path} has no vector {names[0]}")


def assemble(config, folder):
    """On-resistance times width of every device from the raw file of one run."""
    path = Path(folder) / RAW_NAME
    try:
        waves = ngspice.read_raw(path)
    except ngspice.SimulationError as error:
        raise SwitchError(str(error)) from error
    except Exception as error:  # spicelib raises plain exceptions on damaged files
        raise SwitchError(f"cannot read raw file {path}: {error}") from error
    signal = config["signal_v"]
    size = 2 * signal.size
    sweep = _vector(waves, ("v-sweep", "v(v-sweep)"), path, size)
    if not np.allclose(sweep, np.tile(signal, 2), atol=1e-9):
        raise SwitchError(f"{path}: the signal sweep does not match the grid")
    supplies = config["supply_v"].size
    ron_w = {device: np.empty((lengths.size, supplies, signal.size)) for device, lengths in config["lengths"].items()}
    for index, (device, l_index, s_index) in enumerate(instances(config)):
        current = _vector(waves, (f"i(vi{index})", f"vi{index}#branch"), path, size).reshape(2, signal.size)
        change = current[1] - current[0]
        # Below RESOLUTION_A the solver's tolerance and the junctions' gmin set the change, so the point reads
        # as off (OFF_OHM, far above any switch limit).
        resolved = change >= RESOLUTION_A
        ron = np.where(resolved, 2 * DRAIN_STEP_V / np.where(resolved, change, 1.0), OFF_OHM)
        ron_w[device][l_index, s_index] = ron * config["width_um"]
    return ron_w


def sweep_corner(config, corner, model_file, work, stop=None):
    """Run one corner and return its arrays and metadata; nothing is written here."""
    folder = Path(work) / f"switches_{corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW_NAME).unlink(missing_ok=True)
    start = time.monotonic()
    try:
        ngspice.run(deck(config, corner), folder, "switches", stop=stop)
    except ngspice.SimulationError as error:
        raise SwitchError(f"switch sweep at {corner['name']}: {error}") from error
    ron_w = assemble(config, folder)
    (folder / RAW_NAME).unlink()
    meta = {
        "format": FORMAT, "corner": corner["name"], "process": corner["process"], "temp_c": corner["temp_c"],
        "kit": config["kit"], "model_file": str(model_file), "created_by": CREATED_BY,
        "devices": list(config["lengths"]), "width_um": config["width_um"], "diffusion": lut.diffusion(config),
        "drain_step_v": DRAIN_STEP_V, "off_ron_w": OFF_OHM * config["width_um"], "units": UNITS,
        "sweep_s": round(time.monotonic() - start, 1),
    }
    return ron_w, meta


def sweep_all(config, out, work, jobs=None):
    """Every corner in its own ngspice run, in parallel; nothing is written unless every corner succeeds."""
    model_file = kit.model_file(config["kit"])
    corners = config["corner"]
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(corners)))
    results = ngspice.run_all(lambda corner, stop: sweep_corner(config, corner, model_file, work, stop), corners,
                              jobs)
    return [write_switches(switches_path(out, meta["corner"]), config, ron_w, meta) for ron_w, meta in results]


# STORE

def switches_path(folder, corner):
    return Path(folder) / f"switches_{corner}.npz"


def write_switches(path, config, ron_w, meta):
    """Write to a temporary file beside path and rename it, so that no partial file is ever left."""
    path = Path(path)
    arrays = {"signal_v": config["signal_v"], "supply_v": config["supply_v"], "meta": np.array(json.dumps(meta))}
    for device, lengths in config["lengths"].items():
        arrays[f"l_um_{device}"] = lengths
        arrays[f"ron_w_{device}"] = np.asarray(ron_w[device], dtype=float)
    _validate(arrays, meta, path)
    return table.save_atomic(path, arrays)


def load_switches(folder, corner):
    path = switches_path(folder, corner)
    if not path.is_file():
        raise SwitchError(f"no switch sweep for corner {corner} ({path})")
    # a damaged archive raises from zipfile, zlib or the npy header parser, so every error counts
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except Exception as error:
        raise SwitchError(f"switch sweep {path} of corner {corner} is not a readable NumPy archive ({error})") \
            from error
    if "meta" not in arrays:
        raise SwitchError(f"switch sweep {path} of corner {corner} has no metadata")
    try:
        meta = json.loads(str(arrays["meta"]))
    except json.JSONDecodeError as error:
        raise SwitchError(f"switch sweep {path} of corner {corner} has garbled metadata ({error})") from error
    _validate(arrays, meta, path)
    if meta["corner"] != corner:
        raise SwitchError(f"switch sweep {path} holds corner {meta['corner']}, not {corner}")
    return Switches(path=path, meta=meta, signal_v=arrays["signal_v"], supply_v=arrays["supply_v"],
                    lengths={device: arrays[f"l_um_{device}"] for device in meta["devices"]},
                    ron_w={device: arrays[f"ron_w_{device}"] for device in meta["devices"]})


def _validate(arrays, meta, path):
    if not isinstance(meta, dict):
        raise SwitchError(f"switch sweep {path}: metadata is not a mapping")
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise SwitchError(f"switch sweep {path}: metadata has no {', '.join(missing)}")
    if meta["format"] != FORMAT:
        raise SwitchError(f"switch sweep {path}: format {meta['format']}, expected {FORMAT}")
    devices = meta["devices"]
    if not isinstance(devices, list) or not devices or any(device not in DEVICES for device in devices):
        raise SwitchError(f"switch sweep {path}: metadata lists devices {devices!r}")
    names = ["signal_v", "supply_v"] + [f"{kind}_{device}" for device in devices for kind in ("l_um", "ron_w")]
    missing = [name for name in names if name not in arrays]
    if missing:
        raise SwitchError(f"switch sweep {path} has no {', '.join(missing)}")
    for axis in ["signal_v", "supply_v"] + [f"l_um_{device}" for device in devices]:
        values = arrays[axis]
        if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
            raise SwitchError(f"switch sweep {path}: axis {axis} is empty or not finite")
        if np.any(np.diff(values) <= 0):
            raise SwitchError(f"switch sweep {path}: axis {axis} is not strictly increasing")
    if arrays["signal_v"].size < 2:
        raise SwitchError(f"switch sweep {path}: the signal axis needs two points at least")
    for device in devices:
        values = arrays[f"ron_w_{device}"]
        expected = (arrays[f"l_um_{device}"].size, arrays["supply_v"].size, arrays["signal_v"].size)
        if values.shape != expected:
            raise SwitchError(f"switch sweep {path}: ron_w_{device} has shape {values.shape}, expected {expected}")
        if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values > meta["off_ron_w"] * (1 + 1e-9)):
            raise SwitchError(f"switch sweep {path}: ron_w_{device} holds values that are not finite, positive and "
                              f"at most the off reading {meta['off_ron_w']:g} ohm*um")


# LOOKUP

def _match(axis, value, name, data, device=None):
    value = float(value)
    hits = np.flatnonzero(np.abs(axis - value) <= GRID_TOLERANCE)
    if hits.size != 1:
        grid = ", ".join(f"{node:g}" for node in axis)
        owner = f"{device} at {data.corner}" if device else f"corner {data.corner}"
        raise SwitchError(f"{name} = {value:g} is not on the switch sweep of {owner} (grid: {grid})")
    return int(hits[0])


def ron_ohm(data, device, l_um, width_um, vdd_v, signal_v):
    """On-resistance in ohm of one device at each signal voltage.

    L and the supply must lie on the grid and are matched, not interpolated: the switch rule checks drawn
    lengths at named supplies. The signal is interpolated linearly. The width counts as parallel fingers of
    the swept finger width, so the resistance scales as 1/W. An off point reads as OFF_OHM at the finger width
    (meta["off_ron_w"] / width_um)."""
    if device not in data.ron_w:
        raise SwitchError(f"no {device} in the switch sweep of corner {data.corner} (holds: "
                          f"{', '.join(data.ron_w)})")
    width = float(width_um)
    if not width > 0:
        raise SwitchError(f"width of {device} must be positive, not {width_um!r}")
    l_index = _match(data.lengths[device], l_um, "l_um", data, device)
    s_index = _match(data.supply_v, vdd_v, "vdd_v", data)
    signal = np.asarray(signal_v, dtype=float)
    if np.any(np.isnan(signal)):
        raise SwitchError(f"signal_v is NaN for {device} at {data.corner}")
    low, high = data.signal_v[0], data.signal_v[-1]
    outside = (signal < low - GRID_TOLERANCE) | (signal > high + GRID_TOLERANCE)
    if np.any(outside):
        first = float(signal[outside].flat[0])
        raise SwitchError(f"signal_v = {first:g} V is outside the switch sweep of {device} at {data.corner} "
                          f"({low:g} V to {high:g} V)")
    curve = data.ron_w[device][l_index, s_index]
    return np.interp(np.clip(signal, low, high), data.signal_v, curve) / width


def transmission_gate_ohm(data, nfet_width_um, pfet_width_um, l_n, l_p, vdd_v, signal_v):
    """On-resistance of an nfet_01v8_lvt and a pfet_01v8_lvt in parallel."""
    nfet = ron_ohm(data, NFET, l_n, nfet_width_um, vdd_v, signal_v)
    pfet = ron_ohm(data, PFET, l_p, pfet_width_um, vdd_v, signal_v)
    return nfet * pfet / (nfet + pfet)


# COMMAND

def main(config_path, out, work, jobs=None):
    start = time.monotonic()
    try:
        config = load_config(config_path)
        paths = sweep_all(config, out, work, jobs)
    except (SwitchError, kit.KitError, ngspice.SimulationError) as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    print(f"corners = {len(paths)}")
    print(f"wall_time_s = {time.monotonic() - start:.1f}")
    return 0
