import itertools
import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FORMAT = 1
AXES = ("l_um", "vgs_v", "vds_v", "vsb_v")
QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vth_v", "vdsat_v",
              "gm_id", "gm_cgg")
NOISE_QUANTITIES = ("sth_w", "sfl_w", "flicker_exponent", "gamma")
# gm_id, gamma and the flicker exponent are undefined where no current flows, so only these may hold NaN
MAY_BE_NAN = ("gm_id", "gamma", "flicker_exponent")
META_KEYS = ("format", "device", "model", "corner", "process", "temp_c", "kit", "model_file", "width_um",
             "diffusion", "thermal_hz", "flicker_hz", "flicker_fit_hz", "units", "created_by")
UNITS = {
    "l_um": "um", "vgs_v": "V", "vds_v": "V", "vsb_v": "V", "noise_vsb_v": "V",
    "id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "gmb_w": "S/um",
    "cgg_w": "F/um", "cgs_w": "F/um", "cgd_w": "F/um", "cdd_w": "F/um",
    "vth_v": "V", "vdsat_v": "V", "gm_id": "S/A", "gm_cgg": "rad/s",
    "sth_w": "A^2/Hz/um", "sfl_w": "A^2/Hz/um", "flicker_exponent": "1", "gamma": "1",
}
CHUNK_POINTS = 65536           # points per block of VGS columns in the inverse lookup


class TableError(Exception):
    pass


@dataclass
class Table:
    """One device at one corner: grid axes, operating-point data on the full grid, noise on its own VSB axis.

    Voltages are magnitudes (a pfet's VSG, VSD and VBS are stored as positive numbers), and every
    extensive quantity is divided by the device width."""
    path: Path
    meta: dict
    axes: dict
    noise_vsb_v: np.ndarray
    data: dict
    noise: dict
    _grids: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    @property
    def device(self):
        return self.meta["device"]

    @property
    def corner(self):
        return self.meta["corner"]

    @property
    def temp_c(self):
        return float(self.meta["temp_c"])

    @property
    def shape(self):
        return tuple(len(self.axes[axis]) for axis in AXES)

    # LOOKUP

    def lookup(self, name, l_um, vgs_v, vds_v, vsb_v=0.0):
        """name (a quantity or a ratio "a/b" of two) at every point, multilinear with log(L) as the L coordinate.

        Arguments broadcast like numpy. A point outside the grid fails; the result is NaN only where the
        table itself holds NaN (gm_id and gamma at VDS = 0 and between VDS = 0 and the next VDS of the grid)."""
        grid, vsb_axis = self._grid(name)
        shape, points = _points(l_um=l_um, vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v)
        located = [self._locate("l_um", self.axes["l_um"], points["l_um"], log=True),
                   self._locate("vgs_v", self.axes["vgs_v"], points["vgs_v"]),
                   self._locate("vds_v", self.axes["vds_v"], points["vds_v"]),
                   self._locate("vsb_v", vsb_axis, points["vsb_v"], noise=vsb_axis is self.noise_vsb_v)]
        return _interpolate(grid, located, span=None).reshape(shape)

    def gm_id_range(self, l_um, vds_v, vsb_v=0.0):
        """Lowest and highest gm/ID that vgs_for can reach at each point (the strong-inversion side of the curve)."""
        shape, points = _points(l_um=l_um, vds_v=vds_v, vsb_v=vsb_v)
        low = np.empty(points["l_um"].size)
        high = np.empty(points["l_um"].size)
        for block in _blocks(points["l_um"].size):
            columns = self._gm_id_columns({key: values[block] for key, values in points.items()}, block.start)
            low[block], high[block] = _strong_side(columns)[1:]
        return low.reshape(shape), high.reshape(shape)

    def vgs_for(self, gm_id, l_um, vds_v, vsb_v=0.0):
        """VGS at which gm/ID equals gm_id, on the strong-inversion side of the curve.

        The gm/ID column over the VGS axis is interpolated at each point's L, VDS and VSB. The curve's
        strong-inversion side runs from its highest gm/ID to the top of the VGS axis, and the crossing of the
        target at the highest VGS is taken, so a rippled weak-inversion plateau is never picked. A target
        outside the range of that side fails."""
        shape, points = _points(gm_id=gm_id, l_um=l_um, vds_v=vds_v, vsb_v=vsb_v)
        vgs_axis = self.axes["vgs_v"]
        result = np.empty(points["gm_id"].size)
        for block in _blocks(result.size):
            part = {key: values[block] for key, values in points.items()}
            columns = self._gm_id_columns(part, block.start)
            result[block] = self._crossing(columns, part, vgs_axis, block.start)
        return result.reshape(shape)

    def at_gm_id(self, name, gm_id, l_um, vds_v, vsb_v=0.0):
        """name (a quantity or a ratio) at the VGS that vgs_for gives for gm_id."""
        self._grid(name)
        vgs = self.vgs_for(gm_id, l_um, vds_v, vsb_v)
        return self.lookup(name, l_um, vgs, vds_v, vsb_v)

    def vgs_for_current(self, id_w, l_um, vds_v, vsb_v=0.0, reach=None):
        """VGS at which the current density ID/W equals id_w, interpolated in log(ID/W) along the VGS axis, for
        any number of points at once.

        A density outside the table's range fails, unless reach is a list: then the VGS is taken at the nearer
        end of the range and a mask of the points within it is appended to reach."""
        shape, points = _points(id_w=id_w, l_um=l_um, vds_v=vds_v, vsb_v=vsb_v)
        axis = self.axes["vgs_v"]
        columns = self.lookup("id_w", points["l_um"][:, None], axis[None, :], points["vds_v"][:, None],
                              points["vsb_v"][:, None])
        # a zero current below the threshold is left out of the interpolation
        usable = columns > 0
        logs = np.where(usable, np.log(np.where(usable, columns, 1.0)), -np.inf)
        highest_before = np.maximum.accumulate(logs, axis=1)[:, :-1]
        falling = (usable[:, 1:] & (logs[:, 1:] <= highest_before)).any(axis=1) | ~usable.any(axis=1)
        if falling.any():
            first = int(np.flatnonzero(falling)[0])
            raise TableError(f"{self.device} at {self.corner}: ID/W does not rise with VGS at "
                             f"{_describe(points, first)}")
        rows = np.arange(logs.shape[0])
        lowest = np.argmax(usable, axis=1)
        target = points["id_w"]
        outside = (target < columns[rows, lowest]) | (target > columns[:, -1])
        if reach is not None:
            reach.append(~outside.reshape(shape))
            target = np.clip(target, columns[rows, lowest], columns[:, -1])
        elif outside.any():
            first = int(np.flatnonzero(outside)[0])
            raise TableError(f"{self.device} at {self.corner}: ID/W = {target[first]:.4g} A/um lies outside "
                             f"{columns[first, lowest[first]]:.4g} to {columns[first, -1]:.4g} at "
                             f"{_describe(points, first)}")
        wanted = np.log(target)
        index = np.clip((logs < wanted[:, None]).sum(axis=1) - 1, lowest, axis.size - 2)
        slope = (axis[index + 1] - axis[index]) / (logs[rows, index + 1] - logs[rows, index])
        return (slope * (wanted - logs[rows, index]) + axis[index]).reshape(shape)

    def _grid(self, name):
        """Grid array of name and the VSB axis it lives on; a ratio is formed on the grid and kept."""
        known = QUANTITIES + NOISE_QUANTITIES
        if not isinstance(name, str):
            raise TableError(f"unknown quantity {name!r}; known: {', '.join(known)}, or a ratio a/b of two of them")
        if name in self._grids:
            return self._grids[name]
        parts = name.split("/")
        unknown = [part for part in parts if part not in known]
        if len(parts) > 2 or unknown:
            raise TableError(f"unknown quantity {name!r} ({', '.join(map(repr, unknown)) or 'too many parts'}); "
                             f"known: {', '.join(known)}, or a ratio a/b of two of them")
        if any(part in NOISE_QUANTITIES for part in parts):
            # operating-point data at the noise VSB values only, so a ratio with a noise part fits its grid
            columns = np.searchsorted(self.axes["vsb_v"], self.noise_vsb_v)
            arrays = [self.noise[part] if part in NOISE_QUANTITIES else self.data[part][..., columns]
                      for part in parts]
            vsb_axis = self.noise_vsb_v
        else:
            arrays = [self.data[part] for part in parts]
            vsb_axis = self.axes["vsb_v"]
        if len(arrays) == 2:
            with np.errstate(divide="ignore", invalid="ignore"):
                grid = arrays[0] / arrays[1]
            grid[~np.isfinite(grid)] = np.nan
        else:
            grid = arrays[0]
        entry = (np.ascontiguousarray(grid, dtype=float), vsb_axis)
        self._grids[name] = entry
        return entry

    def _locate(self, axis, nodes, values, log=False, noise=False):
        """Lower grid index of every value and the weight of the upper node (None on a one-node axis)."""
        outside = (values < nodes[0]) | (values > nodes[-1])
        if outside.any():
            first = int(np.flatnonzero(outside)[0])
            count = int(np.count_nonzero(outside))
            where = f" (point {first}; {count} of {values.size} points outside)" if values.size > 1 else ""
            unit = UNITS[axis]
            if noise and nodes.size == 1:
                grid = f"noise exists at {axis} = {nodes[0]:g} {unit} only"
            else:
                grid = (f"the {'noise ' if noise else ''}grid range is {nodes[0]:g} {unit} to {nodes[-1]:g} {unit}")
            raise TableError(f"{axis} = {float(values[first])}{where} is outside the table of {self.device} at "
                             f"{self.corner}: {grid}")
        if nodes.size == 1:
            return np.zeros(values.size, dtype=np.intp), None
        coordinates = np.log(nodes) if log else nodes
        positions = np.log(values) if log else values
        index = np.clip(np.searchsorted(coordinates, positions, side="right") - 1, 0, nodes.size - 2)
        weight = (positions - coordinates[index]) / (coordinates[index + 1] - coordinates[index])
        return index, weight

    def _gm_id_columns(self, points, offset):
        """gm/ID over the whole VGS axis at each point's L, VDS and VSB; a column holding NaN fails."""
        grid, _ = self._grid("gm_id")
        located = [self._locate("l_um", self.axes["l_um"], points["l_um"], log=True), None,
                   self._locate("vds_v", self.axes["vds_v"], points["vds_v"]),
                   self._locate("vsb_v", self.axes["vsb_v"], points["vsb_v"])]
        columns = _interpolate(grid, located, span=grid.shape[1])
        undefined = np.isnan(columns).any(axis=1)
        if undefined.any():
            first = int(np.flatnonzero(undefined)[0])
            raise TableError(f"gm_id of {self.device} at {self.corner} is undefined on part of the VGS axis at "
                             f"point {offset + first} ({_describe(points, first)}), because the table holds NaN "
                             f"there (as it does at vds_v = 0 V, where no current flows)")
        return columns

    def _crossing(self, columns, points, vgs_axis, offset):
        peak, low, high = _strong_side(columns)
        target = points["gm_id"]
        outside = (target < low) | (target > high)
        if outside.any():
            first = int(np.flatnonzero(outside)[0])
            raise TableError(f"gm_id = {float(target[first])} at point {offset + first} ({_describe(points, first)}) "
                             f"is outside the reachable range {low[first]:g} S/A to {high[first]:g} S/A of the "
                             f"strong-inversion side of {self.device} at {self.corner}")
        steps = np.arange(vgs_axis.size - 1)
        lower = columns[:, :-1]
        upper = columns[:, 1:]
        crosses = (lower >= target[:, None]) & (upper <= target[:, None]) & (steps >= peak[:, None])
        # highest crossing; one exists because the side falls from high to low through every target between
        last = steps.size - 1 - np.argmax(crosses[:, ::-1], axis=1)
        rows = np.arange(target.size)
        above = lower[rows, last]
        below = upper[rows, last]
        drop = above - below
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = np.where(drop > 0, (above - target) / drop, 1.0)
        start = vgs_axis[last]
        stop = vgs_axis[last + 1]
        # this form lands on the nodes exactly, and the clip keeps rounding from leaving the grid
        return np.clip((1.0 - fraction) * start + fraction * stop, start, stop)


def _points(**named):
    """Flat float arrays of the broadcast arguments and their common shape; a NaN argument fails."""
    arrays = [np.asarray(values, dtype=float) for values in named.values()]
    try:
        arrays = np.broadcast_arrays(*arrays)
    except ValueError as error:
        shapes = ", ".join(f"{key} {array.shape}" for key, array in zip(named, arrays))
        raise TableError(f"arguments do not broadcast: {shapes}") from error
    points = {key: array.ravel() for key, array in zip(named, arrays)}
    for key, values in points.items():
        missing = np.isnan(values)
        if missing.any():
            raise TableError(f"{key} is NaN at {np.count_nonzero(missing)} of {values.size} points "
                             f"(first at point {int(np.flatnonzero(missing)[0])})")
    return arrays[0].shape, points


def _interpolate(grid, located, span):
    """Multilinear interpolation over the located axes; with span, axis 1 is kept whole (a column per point).

    A corner of weight zero adds nothing even where the grid holds NaN, so a grid point returns its stored
    value exactly and a NaN reaches only the points whose cell touches it."""
    strides = [stride // grid.itemsize for stride in grid.strides]
    flat = grid.ravel()
    size = next(entry[0].size for entry in located if entry is not None)
    base = np.zeros(size, dtype=np.intp)
    for axis, entry in enumerate(located):
        if entry is not None:
            base += entry[0] * strides[axis]
    if span is not None:
        base = base[:, None] + np.arange(span) * strides[1]
    active = [axis for axis, entry in enumerate(located) if entry is not None and entry[1] is not None]
    has_nan = bool(np.isnan(grid).any())
    result = np.zeros(base.shape)
    for corner in itertools.product((0, 1), repeat=len(active)):
        weight = np.ones(size)
        offset = 0
        for axis, upper in zip(active, corner):
            fraction = located[axis][1]
            weight = weight * (fraction if upper else 1.0 - fraction)
            offset += upper * strides[axis]
        if span is not None:
            weight = weight[:, None]
        term = weight * flat[base + offset]
        if has_nan:
            term = np.where(weight > 0, term, 0.0)
        result += term
    return result


def _strong_side(columns):
    """Index of the gm/ID peak of each column and the lowest and highest gm/ID from the peak up."""
    peak = np.argmax(columns, axis=1)
    high = columns[np.arange(columns.shape[0]), peak]
    after = np.arange(columns.shape[1]) >= peak[:, None]
    low = np.where(after, columns, np.inf).min(axis=1)
    return peak, low, high


def _blocks(size):
    return [slice(start, min(start + CHUNK_POINTS, size)) for start in range(0, max(size, 1), CHUNK_POINTS)]


def _describe(points, index):
    return ", ".join(f"{key} = {float(values[index]):g}" for key, values in points.items() if key != "gm_id")


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


# WRITE

def write_table(path, axes, data, noise, noise_vsb_v, meta):
    """Write the table to a temporary file beside path and rename it, so that no partial table is ever left."""
    path = Path(path)
    arrays = {axis: np.asarray(axes[axis], dtype=float) for axis in AXES}
    arrays["noise_vsb_v"] = np.asarray(noise_vsb_v, dtype=float)
    arrays.update({name: np.asarray(data[name], dtype=float) for name in QUANTITIES})
    arrays.update({name: np.asarray(noise[name], dtype=float) for name in NOISE_QUANTITIES})
    full = dict(meta, format=FORMAT, units=UNITS)
    arrays["meta"] = np.array(json.dumps(full, sort_keys=True))
    _validate(arrays, full, path)
    return save_atomic(path, arrays)


def save_atomic(path, arrays):
    """Write a compressed npz beside path and rename it, so that an interrupted write leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(tmp, "wb") as handle:
            np.savez_compressed(handle, **arrays)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


# READ

def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table not found: {path}")
    # a damaged archive raises from zipfile, zlib or the npy header parser (tokenize), so every error counts
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except Exception as error:
        raise TableError(f"table {path} is not a readable NumPy archive ({error})") from error
    if "meta" not in arrays:
        raise TableError(f"table {path} has no metadata")
    try:
        meta = json.loads(str(arrays["meta"]))
    except json.JSONDecodeError as error:
        raise TableError(f"table {path} has garbled metadata ({error})") from error
    _validate(arrays, meta, path)
    return Table(path=path, meta=meta, axes={axis: arrays[axis] for axis in AXES},
                 noise_vsb_v=arrays["noise_vsb_v"], data={name: arrays[name] for name in QUANTITIES},
                 noise={name: arrays[name] for name in NOISE_QUANTITIES})


def load_corner(folder, device, corner):
    """The table of device at corner; a corner with no table fails and says which."""
    path = table_path(folder, device, corner)
    if not path.is_file():
        raise TableError(f"no table for {device} at corner {corner} ({path}); `make luts` builds the tables")
    table = load_table(path)
    if table.device != device or table.corner != corner:
        raise TableError(f"table {path} holds {table.device} at {table.corner}, not {device} at {corner}")
    return table


def _validate(arrays, meta, path):
    if not isinstance(meta, dict):
        raise TableError(f"table {path}: metadata is not a mapping")
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise TableError(f"table {path}: metadata has no {', '.join(missing)}")
    if meta["format"] != FORMAT:
        raise TableError(f"table {path}: format {meta['format']}, expected {FORMAT}")
    missing = [name for name in AXES + ("noise_vsb_v",) + QUANTITIES + NOISE_QUANTITIES if name not in arrays]
    if missing:
        raise TableError(f"table {path} has no {', '.join(missing)}")
    for axis in AXES + ("noise_vsb_v",):
        values = arrays[axis]
        if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
            raise TableError(f"table {path}: axis {axis} is empty or not finite")
        if values.size > 1 and not np.all(np.diff(values) > 0):
            raise TableError(f"table {path}: axis {axis} is not strictly increasing")
    if not np.all(np.isin(arrays["noise_vsb_v"], arrays["vsb_v"])):
        raise TableError(f"table {path}: noise_vsb_v is not part of the vsb_v axis")
    shape = tuple(arrays[axis].size for axis in AXES)
    noise_shape = shape[:3] + (arrays["noise_vsb_v"].size,)
    for names, expected in ((QUANTITIES, shape), (NOISE_QUANTITIES, noise_shape)):
        for name in names:
            values = arrays[name]
            if values.shape != expected:
                raise TableError(f"table {path}: {name} has shape {values.shape}, expected {expected}")
            if name not in MAY_BE_NAN and not np.all(np.isfinite(values)):
                raise TableError(f"table {path}: {name} holds values that are not finite")
