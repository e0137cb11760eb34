import importlib.util
import math
import os
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

import held_command
from bocage_gmid import cli, kit, lut, ngspice, table
from bocage_gmid.lut import LutError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
SMALL = CASES / "lut_small.toml"
PROJECT = ROOT / "design" / "luts.toml"
LUTS = ROOT / "build" / "luts"
BOLTZMANN_J_PER_K = 1.380649e-23
CHARGE_C = 1.602176634e-19
HOLD_GUARD_S = 120             # a held process that nobody kills ends by itself, so that a failing case ends


def small_text():
    return SMALL.read_text()


def write_config(tmp_path, text):
    path = tmp_path / "luts.toml"
    path.write_text(text)
    return path


# CONFIGURATION

def test_project_configuration_reads():
    config = lut.load_config(PROJECT)
    assert config["axes"]["vgs_v"].size == 73 and config["axes"]["vds_v"].size == 73
    assert config["axes"]["vsb_v"].tolist() == [0.0, 0.4, 0.8, 1.2]
    assert config["axes"]["l_um"].size == 12
    names = [corner["name"] for corner in config["corner"]]
    assert names == ["tt", "ss", "ff", "ss_cold", "ff_hot"]


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(LutError, match="not found"):
        lut.load_config(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(LutError, match="not valid TOML"):
        lut.load_config(write_config(tmp_path, "kit = [\n"))


@pytest.mark.parametrize("old, new, message", [
    ('width_um = 5.0\n', '', "no 'width_um'"),
    ('vsb_v = [0.0, 0.6]', 'vsb_v = [0.0, 0.6, 1.0]', "evenly spaced"),
    ('vgs_v = {start = 0.0, stop = 1.8, step = 0.1}', 'vgs_v = {start = 0.0, stop = 1.8, step = 0.7}',
     "whole number of steps"),
    ('vgs_v = {start = 0.0,', 'vgs_v = {start = 0.1,', "must start at 0 V"),
    ('l_um = [0.5, 2.0]', 'l_um = [2.0, 0.5]', "strictly increasing"),
    ('[noise]\nvsb_v = [0.0]', '[noise]\nvsb_v = [0.0, 0.6]', "VSB = 0 only"),
    ('thermal_hz = 1e7', 'thermal_hz = 2e7', "whole number of decades"),
    ('flicker_fit_hz = 1e3', 'flicker_fit_hz = 1e8', "whole number of decades"),
    ('process = "ss"', 'process = "xx"', "unknown process"),
    ('name = "ss_cold"', 'name = "tt"', "names a corner twice"),
    ('devices = ["nfet_01v8", "pfet_01v8"]', 'devices = ["nfet_01v8", "nfet_9v9"]', "unknown table device"),
])
def test_bad_configuration_fails(tmp_path, old, new, message):
    text = small_text()
    assert old in text
    with pytest.raises(LutError, match=message):
        lut.load_config(write_config(tmp_path, text.replace(old, new)))


def test_unknown_corner_is_named():
    config = lut.load_config(SMALL)
    with pytest.raises(LutError, match="no corner named 'ff_hot'"):
        lut.corner_of(config, "ff_hot")


def test_made_up_kit_fails_before_any_run(tmp_path):
    config = lut.load_config(write_config(tmp_path, small_text().replace('kit = "sky130A"', 'kit = "nokit"')))
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        lut.sweep_all(config, tmp_path / "out", tmp_path / "work")
    assert not (tmp_path / "out").exists()


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    config = lut.load_config(SMALL)
    with pytest.raises(kit.KitError, match="model file of kit 'sky130A' not found"):
        lut.sweep_all(config, tmp_path / "out", tmp_path / "work")


# DECK

def test_deck_reads_the_models_once_and_steps_every_length():
    config = lut.load_config(SMALL)
    text = lut.deck(config, "pfet_01v8", lut.corner_of(config, "ss_cold"), "/models/sky130.lib.spice")
    lines = text.splitlines()
    assert sum(line.startswith(".lib") for line in lines) == 1
    assert ".lib /models/sky130.lib.spice ss" in lines
    assert ".temp -40" in lines
    assert [line for line in lines if line.startswith("alterparam")] == ["alterparam length=0.5",
                                                                        "alterparam length=2.0"]
    assert sum(line == "reset" for line in lines) == 2
    assert sum(line.startswith("noise ") for line in lines) == 2 * 7
    # a pfet is swept with negative drain and gate voltages and a positive body voltage
    assert "dc vd 0 -1.8 -0.3 vb 0 0.6 0.6" in lines
    assert "vg18 g18 0 -1.8" in lines
    assert sum(line.startswith("xm") for line in lines) == 19


def test_nfet_deck_steps_the_body_below_the_source():
    config = lut.load_config(SMALL)
    text = lut.deck(config, "nfet_01v8", lut.corner_of(config, "tt"), "/models/sky130.lib.spice")
    assert "dc vd 0 1.8 0.3 vb 0 -0.6 -0.6" in text.splitlines()


# SWEEP

@pytest.fixture(scope="module")
def small_tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("luts")
    work = tmp_path_factory.mktemp("work")
    config = lut.load_config(SMALL)
    paths = lut.sweep_all(config, out, work, jobs=2, corners=["tt"], progress=lambda line: None)
    return config, out, work, paths


@pytest.mark.ngspice
def test_small_sweep_writes_both_devices(small_tables):
    config, out, _, paths = small_tables
    assert sorted(path.name for path in paths) == ["nfet_01v8_tt.npz", "pfet_01v8_tt.npz"]
    for device in config["devices"]:
        data = table.load_corner(out, device, "tt")
        assert data.shape == (2, 19, 7, 2)
        assert data.noise["gamma"].shape == (2, 19, 7, 1)
        assert data.meta["kit"] == "sky130A" and data.meta["temp_c"] == 27
        assert data.meta["model_file"].endswith("libs.tech/combined/sky130.lib.spice")
        # magnitudes for both polarities: current and threshold positive, more current at more VGS
        assert np.all(data.data["id_w"][:, -1, -1, 0] > data.data["id_w"][:, 9, -1, 0])
        assert np.all(data.data["vth_v"] > 0.2)
        # body bias raises the threshold
        assert np.all(data.data["vth_v"][:, :, 3, 1] > data.data["vth_v"][:, :, 3, 0])
        assert np.all(np.isnan(data.data["gm_id"][:, :, 0, :]))
    assert not list(out.glob("*.tmp")) and not list(out.glob(".*.tmp"))


@pytest.mark.ngspice
def test_missing_raw_file_fails(small_tables, tmp_path):
    config, _, _, _ = small_tables
    corner = lut.corner_of(config, "tt")
    folder = tmp_path / "run"
    lut.run_ngspice(lut.deck(config, "nfet_01v8", corner, kit.model_file("sky130A")), folder, "nfet tt")
    # ngspice runs two threads unless told
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    (folder / "noise_1_3.raw").unlink()
    with pytest.raises(LutError, match="noise_1_3.raw"):
        lut.assemble(config, "nfet_01v8", corner, folder)


@pytest.mark.ngspice
def test_garbled_raw_file_fails(small_tables, tmp_path):
    config, _, _, _ = small_tables
    corner = lut.corner_of(config, "tt")
    folder = tmp_path / "run"
    lut.run_ngspice(lut.deck(config, "nfet_01v8", corner, kit.model_file("sky130A")), folder, "nfet tt")
    path = folder / "dc_0.raw"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(LutError, match="dc_0.raw"):
        lut.assemble(config, "nfet_01v8", corner, folder)


@pytest.mark.ngspice
def test_simulation_error_leaves_no_table(tmp_path):
    # 0.05 um is below every bin of the kit's models
    config = lut.load_config(write_config(tmp_path, small_text().replace("l_um = [0.5, 2.0]", "l_um = [0.05, 0.5]")))
    with pytest.raises(LutError):
        lut.sweep(config, "nfet_01v8", "tt", tmp_path / "out", tmp_path / "work")
    assert not (tmp_path / "out").exists() or not list((tmp_path / "out").iterdir())


def stopped_sweep_leaves(module, monkeypatch, tmp_path):
    """Sweep the small nfet table with a stop set once the last ngspice run has ended and its raw files are
    read, the latest point before the table is written, and return what is left in the output folder."""
    stop = module.Stop()
    assemble = module.assemble

    def assemble_then_stop(*args):
        arrays = assemble(*args)
        stop.set()
        return arrays

    monkeypatch.setattr(module, "assemble", assemble_then_stop)
    out = tmp_path / "out"
    with pytest.raises(module.LutError, match="nfet_01v8 tt: the sweep was stopped"):
        module.sweep(module.load_config(SMALL), "nfet_01v8", "tt", out, tmp_path / "work", stop=stop)
    return sorted(path.name for path in out.iterdir()) if out.exists() else []


def import_copy(folder, name):
    """Import a copied package under another name, beside the product's own."""
    spec = importlib.util.spec_from_file_location(name, folder / "__init__.py",
                                                  submodule_search_locations=[str(folder)])
    package = importlib.util.module_from_spec(spec)
    sys.modules[name] = package
    spec.loader.exec_module(package)
    return importlib.import_module(f"{name}.lut")


@pytest.mark.ngspice
def test_stopped_sweep_leaves_no_table(tmp_path, monkeypatch):
    assert stopped_sweep_leaves(lut, monkeypatch, tmp_path) == []


@pytest.mark.ngspice
def test_stopped_sweep_case_catches_a_table_written_before_the_check(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "bocage_gmid", copy / "bocage_gmid", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "table_before_stop.patch")], cwd=copy, check=True)
    patched = import_copy(copy / "bocage_gmid", "bocage_gmid_table_before_stop")
    assert stopped_sweep_leaves(patched, monkeypatch, tmp_path) == ["nfet_01v8_tt.npz"]


def test_wrapper_starts_the_command_with_sigint_ignored():
    shown = subprocess.run([sys.executable, "-c", held_command.IGNORING_SIGINT, "-c",
                            "import signal\nprint(signal.getsignal(signal.SIGINT) == signal.SIG_IGN)"],
                           capture_output=True, text=True, check=True)
    assert shown.stdout.strip() == "True"


@pytest.mark.ngspice
@pytest.mark.parametrize("number, ignore_sigint", [(signal.SIGTERM, False), (signal.SIGINT, True)],
                         ids=["sigterm", "sigint_ignored_by_parent"])
def test_interrupted_command_line_sweep_leaves_no_table(tmp_path, number, ignore_sigint):
    # the stand-in runs the real ngspice and then holds, so the signal always lands before the sweep ends
    out = tmp_path / "out"
    run = held_command.stop_held_command(ROOT, tmp_path, [
        "lut", "--config", str(SMALL), "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "1",
        "--corner", "tt", "--device", "nfet_01v8"], number, ignore_sigint)
    assert run.problems("lut", number) == []
    assert "nfet_01v8 tt: held after the last length" in run.log, run.log[-2000:]
    assert not out.exists() or not list(out.iterdir())


def holding_process():
    return subprocess.Popen([sys.executable, "-c", "import signal\nwhile True:\n    signal.pause()"])


def test_stop_kills_a_running_process():
    stop = lut.Stop()
    process = holding_process()
    stop.add(process)
    stop.set()
    assert process.wait() == -signal.SIGKILL
    with pytest.raises(LutError, match="nfet_01v8 tt: the sweep was stopped"):
        stop.check("nfet_01v8 tt")


def test_stop_kills_a_process_that_starts_after_it():
    stop = lut.Stop()
    stop.check("nfet_01v8 tt")
    stop.set()
    process = holding_process()
    stop.add(process)
    assert process.wait() == -signal.SIGKILL


def test_stopped_run_starts_no_ngspice(tmp_path):
    stop = ngspice.Stop()
    stop.set()
    with pytest.raises(ngspice.SimulationError, match="stopped before ngspice started"):
        ngspice.run("never run\n.end\n", tmp_path / "run", stop=stop)
    assert not (tmp_path / "run").exists()


class Signalled(Exception):
    pass


def holding_run(processes, started=None):
    def hold(item, stop):
        process = subprocess.Popen([sys.executable, "-c", f"import time\ntime.sleep({HOLD_GUARD_S})"])
        processes.append(process)
        stop.add(process)
        if started:
            started()
        process.wait()
        stop.discard(process)
        return item
    return hold


def test_failed_run_stops_a_run_ahead_of_it():
    processes = []
    held = threading.Event()
    hold = holding_run(processes, held.set)

    def one(item, stop):
        if item == "fail":
            assert held.wait(60), "the holding run never started"
            raise ngspice.SimulationError("failed run")
        return hold(item, stop)

    with pytest.raises(ngspice.SimulationError, match="failed run"):
        ngspice.run_all(one, ["hold", "fail"], jobs=2)
    assert [process.returncode for process in processes] == [-signal.SIGKILL]


def test_signal_in_the_calling_thread_stops_every_run():
    processes = []

    def raise_signalled(number, frame):
        raise Signalled

    previous = signal.signal(signal.SIGUSR1, raise_signalled)
    try:
        with pytest.raises(Signalled):
            ngspice.run_all(holding_run(processes, lambda: os.kill(os.getpid(), signal.SIGUSR1)), ["hold"], jobs=1)
    finally:
        signal.signal(signal.SIGUSR1, previous)
    # run_all returns only once the holding run's thread has seen its process end
    assert [process.returncode for process in processes] == [-signal.SIGKILL]


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["sigterm", "sigint"])
def test_either_signal_stops_a_command_that_inherited_sigint_ignored(number):
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        with cli.stopping_on_signals():
            with pytest.raises(cli.Stopped) as stopped:
                os.kill(os.getpid(), number)
            # a second signal is ignored while the first one's stop runs
            os.kill(os.getpid(), number)
        assert signal.getsignal(signal.SIGINT) == signal.SIG_IGN
    finally:
        signal.signal(signal.SIGINT, previous)
    assert stopped.value.number == number and str(stopped.value) == number.name


def test_interrupted_write_leaves_no_table(tmp_path, monkeypatch):
    axes = {"l_um": [0.5, 1.0], "vgs_v": [0.0, 0.9, 1.8], "vds_v": [0.0, 0.9, 1.8], "vsb_v": [0.0]}
    shape = (2, 3, 3, 1)
    data = {name: np.ones(shape) for name in table.QUANTITIES}
    noise = {name: np.ones(shape) for name in table.NOISE_QUANTITIES}
    meta = {"device": "nfet_01v8", "model": "sky130_fd_pr__nfet_01v8", "corner": "tt", "process": "tt",
            "temp_c": 27, "kit": "sky130A", "model_file": "sky130.lib.spice", "width_um": 5.0, "diffusion": {},
            "thermal_hz": 1e7, "flicker_hz": 1.0, "flicker_fit_hz": 1e3, "created_by": "test"}

    def stop(*args, **kwargs):
        raise KeyboardInterrupt

    monkeypatch.setattr(np, "savez_compressed", stop)
    with pytest.raises(KeyboardInterrupt):
        table.write_table(tmp_path / "nfet_01v8_tt.npz", axes, data, noise, [0.0], meta)
    assert list(tmp_path.iterdir()) == []


# AGAINST A SECOND SIMULATION

def direct_point(device, length_um, vgs, vds, process="tt", temp_c=27, folder=None):
    """One device at one bias: .op for ID and gm, .ac for gm and Cgg from the terminal currents, .noise of the
    drain current at 1 GHz, where the flicker part has fallen well below the thermal part."""
    config = lut.load_config(PROJECT)
    junction = lut.diffusion(config)
    sign = lut.polarity(device)
    model = kit.full_name(device)
    deck = "\n".join([
        f"direct operating point of {device}",
        kit.lib_line("sky130A", process),
        f".temp {temp_c}",
        "* DEVICE UNDER TEST",
        f"xm d g 0 0 {model} w={config['width_um']} l={length_um} nf=1 ad={junction['ad_um2']} "
        f"as={junction['as_um2']} pd={junction['pd_um']} ps={junction['ps_um']}",
        "* SOURCES",
        f"vg g 0 {sign * vgs} ac 1",
        f"vd d 0 {sign * vds}",
        "hout out 0 vd 1",
        "* ANALYSIS",
        ".control",
        "op",
        f"let id_a = abs(@m.xm.m{model}[id])",
        f"let gm_op = @m.xm.m{model}[gm]",
        "echo \"id_a = $&id_a\"",
        "echo \"gm_op = $&gm_op\"",
        "ac lin 1 1e6 1e6",
        "let gm_ac = abs(real(i(vd)))",
        "let cgg_ac = abs(imag(i(vg)))/(2*pi*1e6)",
        "echo \"gm_ac = $&gm_ac\"",
        "echo \"cgg_ac = $&cgg_ac\"",
        "noise v(out) vg lin 1 1e9 1e9",
        "setplot noise1",
        "let drain_noise = onoise_spectrum^2",
        "echo \"drain_noise = $&drain_noise\"",
        ".endc",
        ".end", ""])
    log = ngspice.run(deck, folder, "direct")
    figures = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("id_a", "gm_op", "gm_ac", "cgg_ac", "drain_noise"):
            figures[name] = float(value)
    assert len(figures) == 5, log[-2000:]
    return figures


@pytest.mark.ngspice
@pytest.mark.parametrize("device, length_um, vgs", [("nfet_01v8", 2.0, 0.8), ("pfet_01v8", 2.0, 1.1)])
def test_table_point_matches_a_direct_simulation(tmp_path, device, length_um, vgs):
    data = table.load_corner(LUTS, device, "tt")
    vds = 0.9
    index = (int(np.argmin(np.abs(data.axes["l_um"] - length_um))), int(np.argmin(np.abs(data.axes["vgs_v"] - vgs))),
             int(np.argmin(np.abs(data.axes["vds_v"] - vds))), 0)
    assert data.axes["l_um"][index[0]] == length_um and data.axes["vgs_v"][index[1]] == pytest.approx(vgs)
    width = data.meta["width_um"]
    direct = direct_point(device, length_um, vgs, vds, folder=tmp_path)
    kt = BOLTZMANN_J_PER_K * (27 + 273.15)
    id_w = data.data["id_w"][index]
    gm_w = data.data["gm_w"][index]
    cgg_w = data.data["cgg_w"][index]
    gamma = data.noise["gamma"][index]
    # the terminal gm of .ac is degenerated by the source and drain resistance of the kit's subcircuit
    assert id_w * width == pytest.approx(direct["id_a"], rel=1e-3)
    assert gm_w * width == pytest.approx(direct["gm_op"], rel=1e-3)
    assert gm_w * width == pytest.approx(direct["gm_ac"], rel=0.03)
    assert cgg_w * width == pytest.approx(direct["cgg_ac"], rel=0.03)
    assert gamma == pytest.approx(direct["drain_noise"] / (4 * kt * direct["gm_ac"]), rel=0.10)


# BY HAND

# nshort_model.11 of the kit (L 2 um to 4 um, W 5 um to 7 um): NFACTOR with its small L and W terms,
# NDEP, TOXE and EPSROX, at TNOM = 30 C; CIT and CDSC are zero and the CDSCD term vanishes at L = 3 um.
NFACTOR = 2.672677675829692
NDEP_PER_M3 = 1.7e23
TOXE_M = 4.148e-9
EPSROX = 3.9
TNOM_K = 303.15
EPSILON0_F_PER_M = 8.85418e-12
EPSSI_F_PER_M = 1.03594e-10


def slope_factor_by_hand():
    """n = 1 + NFACTOR Cdep/Coxe, as BSIM4 sets it in weak inversion, with phi at TNOM as BSIM4 takes it."""
    vtm0 = BOLTZMANN_J_PER_K * TNOM_K / CHARGE_C
    eg0 = 1.16 - 7.02e-4 * TNOM_K ** 2 / (TNOM_K + 1108.0)
    ni_per_cm3 = 1.45e10 * (TNOM_K / 300.15) ** 1.5 * math.exp(21.5565981 - eg0 / (2 * vtm0))
    phi = 0.4 + vtm0 * math.log(NDEP_PER_M3 * 1e-6 / ni_per_cm3)
    xdep = math.sqrt(2 * EPSSI_F_PER_M * phi / (CHARGE_C * NDEP_PER_M3))
    coxe = EPSROX * EPSILON0_F_PER_M / TOXE_M
    return 1 + NFACTOR * (EPSSI_F_PER_M / xdep) / coxe


def test_slope_factor_by_hand_is_plausible():
    assert slope_factor_by_hand() == pytest.approx(1.421, abs=0.005)


@pytest.mark.ngspice
def test_weak_inversion_gm_id_matches_one_over_n_ut():
    data = table.load_corner(LUTS, "nfet_01v8", "tt")
    length = int(np.flatnonzero(data.axes["l_um"] == 3.0)[0])
    drain = int(np.argmin(np.abs(data.axes["vds_v"] - 0.9)))
    ut = BOLTZMANN_J_PER_K * (data.temp_c + 273.15) / CHARGE_C
    expected = 1 / (slope_factor_by_hand() * ut)
    curve = data.data["gm_id"][length, :, drain, 0]
    vgs = data.axes["vgs_v"]
    plateau = curve[(vgs >= 0.2) & (vgs <= 0.3)]
    assert np.all(np.abs(plateau / expected - 1) < 0.03), (plateau, expected)


def test_missing_crossing_table_is_named(tmp_path):
    # a step that needs the slow and cold crossing must fail when only the CI corners are built
    (tmp_path / "pfet_01v8_tt.npz").write_bytes(b"")
    with pytest.raises(table.TableError, match="pfet_01v8 at corner ss_cold"):
        table.load_corner(tmp_path, "pfet_01v8", "ss_cold")
