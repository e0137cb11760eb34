import os
import sys
import zipfile
from pathlib import Path

import numpy as np

from bocage_gmid.table import write_table

CREATED_BY = "tests/cases/synthetic_table.py (python tests/cases/synthetic_table.py)"
SYNTHETIC = "analytic EKV-like nfet, not simulated"
PASSING = "lut_synthetic.npz"
LOW_GAMMA = "lut_gamma_0p2.npz"

# GRID
L_UM = (0.15, 1.0, 8.0)
VGS_V = np.linspace(0.0, 1.8, 37)
VDS_V = np.linspace(0.0, 1.8, 7)
VSB_V = (0.0, 0.8)
NOISE_VSB_V = (0.0,)

# DEVICE
TEMP_C = 27.0
BOLTZMANN_J_PER_K = 1.380649e-23
ELECTRON_CHARGE_C = 1.602176634e-19
KELVIN_OFFSET_K = 273.15
SLOPE_FACTOR = 1.4
VTH0_V = 0.45
BODY_COEFFICIENT_SQRT_V = 0.4
SURFACE_POTENTIAL_V = 0.8          # 2 phi_F
DIBL_UM = 0.005                    # DIBL of 0.005 V/V at 1 um, inversely with L
MOBILITY_COX_A_PER_V2 = 300e-6
MOBILITY_DEGRADATION_PER_V = 0.3
VELOCITY_SATURATION_UM_PER_V = 0.15    # adds to the degradation inversely with L
COX_F_PER_UM2 = 8.5e-15
OVERLAP_F_PER_UM = 0.25e-15        # each of source and drain
JUNCTION_F_PER_UM = 0.8e-15
JUNCTION_POTENTIAL_V = 0.8
JUNCTION_GRADING = 0.4
GAMMA_SATURATION = 2 / 3
GAMMA_LOW = 0.2
FLICKER_V2_F = 1e-25               # input-referred flicker coefficient
DERIVATIVE_STEP_V = 1e-6
ARCHIVE_DATE = (1980, 1, 1, 0, 0, 0)


def thermal_energy_j():
    return BOLTZMANN_J_PER_K * (TEMP_C + KELVIN_OFFSET_K)


def thermal_voltage_v():
    return thermal_energy_j() / ELECTRON_CHARGE_C


def threshold_v(length, vds, vsb):
    body = BODY_COEFFICIENT_SQRT_V * (np.sqrt(SURFACE_POTENTIAL_V + vsb) - np.sqrt(SURFACE_POTENTIAL_V))
    return VTH0_V + body - DIBL_UM / length * vds


def inversion(x):
    return np.logaddexp(0.0, x / 2) ** 2


def levels(length, vgs, vds, vsb):
    """Forward and reverse inversion levels of the EKV model."""
    ut = thermal_voltage_v()
    pinch = (vgs - threshold_v(length, vds, vsb)) / SLOPE_FACTOR
    return inversion(pinch / ut), inversion((pinch - vds) / ut)


def drain_current(length, vgs, vds, vsb):
    ut = thermal_voltage_v()
    forward, reverse = levels(length, vgs, vds, vsb)
    specific = 2 * SLOPE_FACTOR * MOBILITY_COX_A_PER_V2 / length * ut ** 2
    overdrive = 2 * SLOPE_FACTOR * ut * np.sqrt(forward)
    degradation = MOBILITY_DEGRADATION_PER_V + VELOCITY_SATURATION_UM_PER_V / length
    return specific * (forward - reverse) / (1 + degradation * overdrive) ** 2


def charge(level):
    """Normalised inversion charge, sqrt(1/4 + i) - 1/2 without the cancellation."""
    return level / (np.sqrt(0.25 + level) + 0.5)


def build():
    length, vgs, vds, vsb = np.meshgrid(np.asarray(L_UM), VGS_V, VDS_V, np.asarray(VSB_V), indexing="ij")
    step = DERIVATIVE_STEP_V
    ut = thermal_voltage_v()
    kt = thermal_energy_j()

    # operating point
    current = drain_current(length, vgs, vds, vsb)
    gm = (drain_current(length, vgs + step, vds, vsb) - drain_current(length, vgs - step, vds, vsb)) / (2 * step)
    gds = (drain_current(length, vgs, vds + step, vsb) - drain_current(length, vgs, vds - step, vsb)) / (2 * step)
    gmb = (drain_current(length, vgs, vds, vsb - step) - drain_current(length, vgs, vds, vsb + step)) / (2 * step)
    forward, reverse = levels(length, vgs, vds, vsb)
    source_charge, drain_charge = charge(forward), charge(reverse)

    # Meyer capacitances faded in with inversion, depletion below
    channel = COX_F_PER_UM2 * length
    inverted = source_charge / (1 + source_charge)
    ratio = drain_charge / source_charge
    cgs = inverted * 2 / 3 * channel * (1 - (ratio / (1 + ratio)) ** 2) + OVERLAP_F_PER_UM
    cgd = inverted * 2 / 3 * channel * (1 - (1 / (1 + ratio)) ** 2) + OVERLAP_F_PER_UM
    cgb = (1 - inverted) * channel * (SLOPE_FACTOR - 1) / SLOPE_FACTOR
    cgg = cgs + cgd + cgb
    junction = JUNCTION_F_PER_UM / (1 + (vds + vsb) / JUNCTION_POTENTIAL_V) ** JUNCTION_GRADING

    flowing = vds > 0
    data = {
        "id_w": current, "gm_w": gm, "gds_w": gds, "gmb_w": gmb,
        "cgg_w": cgg, "cgs_w": cgs, "cgd_w": cgd, "cdd_w": cgd + junction,
        "vth_v": threshold_v(length, vds, vsb),
        "vdsat_v": 2 * ut * np.sqrt(forward) + 4 * ut,
        "gm_id": np.where(flowing, gm / np.where(flowing, current, 1.0), np.nan),
        "gm_cgg": gm / cgg,
    }

    # noise at VSB = 0: gamma in saturation, the channel conductance towards VDS = 0
    noise_slice = (..., slice(0, len(NOISE_VSB_V)))
    gm_noise = gm[noise_slice]
    thermal = 4 * kt * (GAMMA_SATURATION * gm_noise + gds[noise_slice] * ratio[noise_slice])
    noise = {
        "sth_w": thermal,
        "sfl_w": FLICKER_V2_F * gm_noise ** 2 / channel[noise_slice],
        "flicker_exponent": np.ones_like(gm_noise),
        "gamma": gamma_of(thermal, gm_noise),
    }
    axes = {"l_um": L_UM, "vgs_v": VGS_V, "vds_v": VDS_V, "vsb_v": VSB_V}
    return axes, data, noise


def gamma_of(thermal, gm):
    kt = thermal_energy_j()
    conducting = gm > 0
    return np.where(conducting, thermal / (4 * kt * np.where(conducting, gm, 1.0)), np.nan)


def low_gamma(data, noise):
    """The same table with a thermal noise of gamma 0.2 wherever gm is not 0."""
    kt = thermal_energy_j()
    gm_noise = data["gm_w"][..., :len(NOISE_VSB_V)]
    thermal = 4 * kt * GAMMA_LOW * gm_noise
    return dict(noise, sth_w=thermal, gamma=gamma_of(thermal, gm_noise))


def meta(gamma_saturation):
    return {
        "device": "nfet_01v8", "model": SYNTHETIC, "corner": "tt", "process": "tt", "temp_c": TEMP_C,
        "kit": "none", "model_file": "none", "width_um": 1.0, "diffusion": "none",
        "thermal_hz": 1e7, "flicker_hz": 1.0, "flicker_fit_hz": 1e3, "created_by": CREATED_BY,
        "synthetic": f"{SYNTHETIC}: n = {SLOPE_FACTOR}, gamma {gamma_saturation:.3f} in saturation",
    }


def fix_dates(path):
    """Rewrite the archive with fixed member dates; numpy stamps each member with the time of writing, and the
    committed files must not change when the script runs again."""
    with zipfile.ZipFile(path) as archive:
        members = [(info.filename, archive.read(info)) for info in archive.infolist()]
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with zipfile.ZipFile(temporary, "w", zipfile.ZIP_DEFLATED) as archive:
            for name, payload in members:
                archive.writestr(zipfile.ZipInfo(name, date_time=ARCHIVE_DATE), payload,
                                 compress_type=zipfile.ZIP_DEFLATED)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def write_cases(folder):
    folder = Path(folder)
    axes, data, noise = build()
    paths = []
    for name, gamma_saturation, table_noise in ((PASSING, GAMMA_SATURATION, noise),
                                                (LOW_GAMMA, GAMMA_LOW, low_gamma(data, noise))):
        path = write_table(folder / name, axes, data, table_noise, NOISE_VSB_V, meta(gamma_saturation))
        fix_dates(path)
        paths.append(path)
    return paths


if __name__ == "__main__":
    for written in write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent):
        print(f"wrote {written}")
