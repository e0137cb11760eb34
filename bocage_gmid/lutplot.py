import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import table  # noqa: E402

PLOT_VDS_V = 0.9
PLOT_LENGTHS = 6


def _lengths(axis):
    picks = np.unique(np.round(np.linspace(0, axis.size - 1, min(PLOT_LENGTHS, axis.size))).astype(int))
    return [int(index) for index in picks]


def plot_table(data, path):
    axes = data.axes
    drain = int(np.argmin(np.abs(axes["vds_v"] - PLOT_VDS_V)))
    vgs = axes["vgs_v"]
    figure, panels = plt.subplots(2, 2, figsize=(11, 8))
    for index in _lengths(axes["l_um"]):
        label = f"L = {axes['l_um'][index]:g} um"
        gm_id = data.data["gm_id"][index, :, drain, 0]
        ft = data.data["gm_cgg"][index, :, drain, 0] / (2 * math.pi)
        id_w = data.data["id_w"][index, :, drain, 0]
        gain = data.data["gm_w"][index, :, drain, 0] / data.data["gds_w"][index, :, drain, 0]
        panels[0, 0].plot(vgs, gm_id, label=label)
        panels[0, 1].semilogy(vgs[ft > 0], ft[ft > 0], label=label)
        panels[1, 0].semilogy(gm_id, id_w * 1e6, label=label)
        panels[1, 1].plot(gm_id, gain, label=label)
    titles = (("VGS (V)", "gm/ID (S/A)"), ("VGS (V)", "fT (Hz)"), ("gm/ID (S/A)", "ID/W (uA/um)"),
              ("gm/ID (S/A)", "gm/gds"))
    for panel, (xlabel, ylabel) in zip(panels.flat, titles):
        panel.set_xlabel(xlabel)
        panel.set_ylabel(ylabel)
        panel.grid(True, which="both", alpha=0.3)
    panels[0, 0].legend(fontsize=8)
    figure.suptitle(f"{data.device} at {data.corner} ({data.temp_c:g} C), VDS = {axes['vds_v'][drain]:g} V, "
                    f"VSB = 0, W = {data.meta['width_um']:g} um")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def plot_corner(folder, devices, corner):
    written = []
    for device in devices:
        data = table.load_corner(folder, device, corner)
        written.append(plot_table(data, Path(folder) / f"{device}_{corner}.png"))
    return written
