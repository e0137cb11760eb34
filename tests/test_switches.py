import json
import shutil
import signal
import tomllib
from pathlib import Path

import numpy as np
import pytest

import held_command
from bocage_gmid import kit, lut, ngspice, switches
from bocage_gmid.switches import NFET, PFET, SwitchError

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "switches_small.toml"
PROJECT = ROOT / "design" / "switches.toml"
LUT_CONFIG = ROOT / "design" / "luts.toml"


def small_text():
    return SMALL.read_text()


def write_config(tmp_path, text):
    path = tmp_path / "switches.toml"
    path.write_text(text)
    return path


# CONFIGURATION

def test_project_configuration_reads():
    config = switches.load_config(PROJECT)
    assert config["kit"] == "sky130A"
    assert config["supply_v"].tolist() == [1.6, 1.8, 1.95]
    assert config["signal_v"].size == 79 and config["signal_v"][-1] == 1.95
    assert config["lengths"][NFET][0] == 0.15 and config["lengths"][PFET][0] == 0.35


def test_project_corners_are_those_of_the_tables():
    corners = tomllib.loads(LUT_CONFIG.read_text())["corner"]
    assert switches.load_config(PROJECT)["corner"] == corners


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SwitchError, match="switch configuration not found"):
        switches.load_config(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(SwitchError, match="not valid TOML"):
        switches.load_config(write_config(tmp_path, "kit = [\n"))


@pytest.mark.parametrize("old, new, message", [
    ('width_um = 5.0\n', '', "no 'width_um'"),
    ('width_um = 5.0', 'width_um = 0.0', "width_um must be positive"),
    ('width_um = 5.0', 'width_um = "5"', "width_um must be a number"),
    ('supply_v = [1.60, 1.80]', 'supply_v = [1.80, 1.60]', "supply_v must be strictly increasing"),
    ('supply_v = [1.60, 1.80]', 'supply_v = []', "supply_v must be a non-empty list"),
    ('signal_v = {start = 0.0, stop = 1.95, step = 0.05}', 'signal_v = {start = 0.0, stop = 1.95, step = 0.04}',
     "whole number of steps"),
    ('signal_v = {start = 0.0,', 'signal_v = {start = -0.1,', "start >= 0"),
    ('signal_v = {start = 0.0, stop = 1.95, step = 0.05}', 'signal_v = [0.0, 1.95]', "start, stop and step"),
    ('l_um = [0.15, 0.5]', 'l_um = [0.5, 0.15]', "l_um must be strictly increasing"),
    ('l_um = [0.15, 0.5]', 'l_um = [-0.15, 0.5]', "l_um must be positive"),
    ('[device.pfet_01v8_lvt]', '[device.pfet_01v8]', "unknown switch device 'pfet_01v8'"),
    ('[device.pfet_01v8_lvt]\nl_um = [0.35]', '[device.pfet_01v8_lvt]\nlength = [0.35]', "has no 'l_um'"),
    ('process = "tt"', 'process = "xx"', "unknown process 'xx'"),
    ('temp_c = 27', 'temp_c = "hot"', "temp_c of corner tt must be a number"),
    ('[[corner]]\nname = "tt"', '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp_c = 27\n[[corner]]\nname = "tt"',
     "names a corner twice"),
])
def test_bad_configuration_fails(tmp_path, old, new, message):
    text = small_text()
    assert old in text
    with pytest.raises(SwitchError, match=message):
        switches.load_config(write_config(tmp_path, text.replace(old, new, 1)))


def test_unknown_corner_is_named():
    config = switches.load_config(SMALL)
    with pytest.raises(SwitchError, match="no corner named 'ss_cold'"):
        switches.corner_of(config, "ss_cold")


def nokit_config(tmp_path):
    return switches.load_config(write_config(tmp_path, small_text().replace('kit = "sky130A"', 'kit = "nokit"')))


def test_made_up_kit_fails_in_the_deck(tmp_path):
    config = nokit_config(tmp_path)
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        switches.deck(config, config["corner"][0])


def test_made_up_kit_fails_before_any_run(tmp_path, capsys):
    config = nokit_config(tmp_path)
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        switches.sweep_all(config, tmp_path / "out", tmp_path / "work")
    assert not (tmp_path / "out").exists() and not (tmp_path / "work").exists()
    assert switches.main(write_config(tmp_path, small_text().replace("sky130A", "nokit")), tmp_path / "out",
                         tmp_path / "work") == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_main_fails_on_a_missing_configuration(tmp_path, capsys):
    assert switches.main(tmp_path / "none.toml", tmp_path / "out", tmp_path / "work") == 1
    assert "switch configuration not found" in capsys.readouterr().err


# DECK

def test_deck_reads_the_models_once_and_places_every_device():
    config = switches.load_config(SMALL)
    lines = switches.deck(config, config["corner"][0]).splitlines()
    assert lines[0].startswith("on-resistance sweep")
    assert sum(line.startswith(".lib") for line in lines) == 1
    assert lines[1] == kit.lib_line("sky130A", "tt")
    assert ".temp 27" in lines
    devices = [line for line in lines if line.startswith("x")]
    # (2 nfet lengths + 1 pfet length) x 2 supplies
    assert len(devices) == 6
    assert devices[0].startswith("x0 d0 supply0 sig 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 ")
    assert devices[5].startswith("x5 d5 0 sig supply1 sky130_fd_pr__pfet_01v8_lvt l=0.35 w=5 ")
    assert all("ad=1.45 as=1.45 pd=10.58 ps=10.58" in line for line in devices)
    assert "vsupply1 supply1 0 1.8" in lines
    assert "dc vsig 0 1.95 0.05 vstep -0.001 0.001 0.002" in lines


# SWEEP

@pytest.fixture(scope="module")
def small_sweep(tmp_path_factory):
    out = tmp_path_factory.mktemp("luts")
    work = tmp_path_factory.mktemp("work")
    config = switches.load_config(SMALL)
    paths = switches.sweep_all(config, out, work, jobs=1)
    return config, out, paths


@pytest.mark.ngspice
def test_small_sweep_writes_its_corner(small_sweep):
    config, out, paths = small_sweep
    assert [path.name for path in paths] == ["switches_tt.npz"]
    data = switches.load_switches(out, "tt")
    assert data.meta["kit"] == "sky130A" and data.meta["temp_c"] == 27 and data.meta["process"] == "tt"
    assert data.meta["model_file"].endswith("libs.tech/combined/sky130.lib.spice")
    assert data.meta["created_by"].startswith("bocage_gmid.switches")
    assert data.ron_w[NFET].shape == (2, 2, 40) and data.ron_w[PFET].shape == (1, 2, 40)
    assert not list(out.glob(".*.tmp"))


@pytest.mark.ngspice
def test_sweep_follows_the_devices(small_sweep):
    _, out, _ = small_sweep
    data = switches.load_switches(out, "tt")
    nfet = switches.ron_ohm(data, NFET, 0.15, 5.0, 1.6, [0.2, 0.6])
    pfet = switches.ron_ohm(data, PFET, 0.35, 5.0, 1.6, [0.8, 1.4])
    assert nfet[1] > nfet[0] and pfet[1] < pfet[0]
    # more gate drive, less resistance; a longer channel, more
    assert switches.ron_ohm(data, NFET, 0.15, 5.0, 1.8, 0.6) < nfet[1]
    assert switches.ron_ohm(data, NFET, 0.5, 5.0, 1.6, 0.6) > nfet[1]
    assert switches.ron_ohm(data, NFET, 0.15, 10.0, 1.6, 0.6) == pytest.approx(nfet[1] / 2)
    # an nfet at its own supply is off
    off = data.meta["off_ron_w"] / 5.0
    assert switches.ron_ohm(data, NFET, 0.15, 5.0, 1.6, 1.6) == pytest.approx(off)


def direct_ohm(folder, device, length_um, supply_v, signal_v, current_a):
    """Resistance of one finger from the drop across it for a small current pushed into its drain."""
    config = switches.load_config(SMALL)
    junction = lut.diffusion(config)
    model = kit.full_name(device)
    gate, body = (supply_v, 0.0) if device == NFET else (0.0, supply_v)
    deck = "\n".join([
        f"direct on-resistance of {device}",
        kit.lib_line("sky130A", "tt"),
        ".temp 27",
        "* DEVICE UNDER TEST",
        f"x1 d g s b {model} w={config['width_um']:g} l={length_um} nf=1 ad={junction['ad_um2']} "
        f"as={junction['as_um2']} pd={junction['pd_um']} ps={junction['ps_um']}",
        "* SOURCES",
        f"vs s 0 {signal_v}",
        f"vg g 0 {gate}",
        f"vb b 0 {body}",
        f"itest 0 d {current_a}",
        "* ANALYSIS",
        ".control",
        "op",
        f"let ron = (v(d) - v(s)) / {current_a}",
        "echo \"ron = $&ron\"",
        ".endc",
        ".end", ""])
    log = ngspice.run(deck, folder, "direct")
    values = [float(line.split(" = ")[1]) for line in log.splitlines() if line.startswith("ron = ")]
    assert len(values) == 1, log[-2000:]
    return values[0]


@pytest.mark.ngspice
@pytest.mark.parametrize("device, length_um, signal_v, current_a", [
    (NFET, 0.15, 0.5, 1e-6),
    (NFET, 0.15, 0.9, 5e-8),
    (PFET, 0.35, 1.0, 1e-7),
])
def test_sweep_matches_a_direct_simulation(small_sweep, tmp_path, device, length_um, signal_v, current_a):
    _, out, _ = small_sweep
    data = switches.load_switches(out, "tt")
    direct = direct_ohm(tmp_path, device, length_um, 1.6, signal_v, current_a)
    assert switches.ron_ohm(data, device, length_um, 5.0, 1.6, signal_v) == pytest.approx(direct, rel=0.03)


@pytest.mark.ngspice
def test_transmission_gate_is_the_parallel_of_its_parts(small_sweep):
    _, out, _ = small_sweep
    data = switches.load_switches(out, "tt")
    signal = np.array([0.1, 0.725, 1.3])
    nfet = switches.ron_ohm(data, NFET, 0.15, 10.0, 1.6, signal)
    pfet = switches.ron_ohm(data, PFET, 0.35, 20.0, 1.6, signal)
    gate = switches.transmission_gate_ohm(data, 10.0, 20.0, 0.15, 0.35, 1.6, signal)
    assert gate == pytest.approx(1 / (1 / nfet + 1 / pfet))
    assert np.all(gate < np.minimum(nfet, pfet))


@pytest.mark.ngspice
@pytest.mark.parametrize("signal_v, inside", [(-0.001, False), (0.0, True), (1.95, True), (1.951, False)])
def test_signal_past_each_edge_fails(small_sweep, signal_v, inside):
    _, out, _ = small_sweep
    data = switches.load_switches(out, "tt")
    if inside:
        assert switches.ron_ohm(data, PFET, 0.35, 5.0, 1.8, signal_v) > 0
    else:
        with pytest.raises(SwitchError, match=fr"signal_v = {signal_v:g} V is outside .* \(0 V to 1.95 V\)"):
            switches.ron_ohm(data, PFET, 0.35, 5.0, 1.8, [1.0, signal_v])
        with pytest.raises(SwitchError, match="outside"):
            switches.transmission_gate_ohm(data, 5.0, 5.0, 0.15, 0.35, 1.8, signal_v)


@pytest.mark.ngspice
@pytest.mark.parametrize("device, l_um, width_um, vdd_v, message", [
    (NFET, 0.18, 5.0, 1.6, "l_um = 0.18 is not on the switch sweep of nfet_01v8_lvt at tt"),
    (NFET, 0.15, 5.0, 1.7, "vdd_v = 1.7 is not on the switch sweep of corner tt"),
    (NFET, 0.15, 0.0, 1.6, "width of nfet_01v8_lvt must be positive"),
    ("nfet_01v8", 0.15, 5.0, 1.6, "no nfet_01v8 in the switch sweep"),
])
def test_point_off_the_grid_fails(small_sweep, device, l_um, width_um, vdd_v, message):
    _, out, _ = small_sweep
    data = switches.load_switches(out, "tt")
    with pytest.raises(SwitchError, match=message):
        switches.ron_ohm(data, device, l_um, width_um, vdd_v, 0.5)


@pytest.mark.ngspice
def test_length_with_no_model_bin_fails_and_writes_nothing(tmp_path):
    # 0.14 um is below the smallest bin of nfet_01v8_lvt
    config = switches.load_config(write_config(tmp_path, small_text().replace("l_um = [0.15, 0.5]",
                                                                              "l_um = [0.14, 0.5]")))
    with pytest.raises(SwitchError, match="switch sweep at tt"):
        switches.sweep_all(config, tmp_path / "out", tmp_path / "work")
    assert not (tmp_path / "out").exists()


@pytest.mark.ngspice
def test_sweep_stopped_by_sigterm_leaves_no_file(tmp_path):
    # the stand-in runs the real ngspice and then holds, so the signal always lands before the sweep ends
    out = tmp_path / "out"
    run = held_command.stop_held_command(ROOT, tmp_path, [
        "switches", "--config", str(SMALL), "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "1"],
        signal.SIGTERM)
    assert run.problems("switches", signal.SIGTERM) == []
    assert not out.exists() or not list(out.iterdir())


@pytest.fixture(scope="module")
def raw_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    config = switches.load_config(SMALL)
    ngspice.run(switches.deck(config, config["corner"][0]), folder, "switches")
    return config, folder


@pytest.mark.ngspice
def test_missing_raw_file_fails(raw_run, tmp_path):
    config, folder = raw_run
    shutil.copytree(folder, tmp_path / "run")
    (tmp_path / "run" / switches.RAW_NAME).unlink()
    with pytest.raises(SwitchError, match="raw file not written"):
        switches.assemble(config, tmp_path / "run")


@pytest.mark.ngspice
def test_garbled_raw_file_fails(raw_run, tmp_path):
    config, folder = raw_run
    shutil.copytree(folder, tmp_path / "run")
    path = tmp_path / "run" / switches.RAW_NAME
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(SwitchError, match=switches.RAW_NAME):
        switches.assemble(config, tmp_path / "run")


# STORED FILE

def test_missing_corner_file_is_named(tmp_path):
    with pytest.raises(SwitchError, match="no switch sweep for corner ss_cold"):
        switches.load_switches(tmp_path, "ss_cold")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "switches_tt.npz").write_bytes(b"PK\x03\x04 not an archive")
    with pytest.raises(SwitchError, match="corner tt is not a readable NumPy archive"):
        switches.load_switches(tmp_path, "tt")


@pytest.mark.ngspice
def test_truncated_file_fails(small_sweep, tmp_path):
    _, out, _ = small_sweep
    text = (out / "switches_tt.npz").read_bytes()
    (tmp_path / "switches_tt.npz").write_bytes(text[: len(text) // 2])
    with pytest.raises(SwitchError, match="not a readable NumPy archive"):
        switches.load_switches(tmp_path, "tt")


def synthetic_arrays(meta=None):
    config = switches.load_config(SMALL)
    ron_w = {device: np.full((lengths.size, 2, config["signal_v"].size), 1e3)
             for device, lengths in config["lengths"].items()}
    meta = meta or {"format": switches.FORMAT, "corner": "tt", "process": "tt", "temp_c": 27, "kit": "sky130A",
                    "model_file": "sky130.lib.spice", "created_by": "test", "devices": [NFET, PFET],
                    "width_um": 5.0, "diffusion": {}, "drain_step_v": 0.001, "off_ron_w": 1e9, "units": {}}
    return config, ron_w, meta


def test_garbled_metadata_fails(tmp_path):
    config, ron_w, meta = synthetic_arrays()
    path = switches.write_switches(tmp_path / "switches_tt.npz", config, ron_w, meta)
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["meta"] = np.array("{corner: tt")
    np.savez(path, **arrays)
    with pytest.raises(SwitchError, match="garbled metadata"):
        switches.load_switches(tmp_path, "tt")


def test_file_of_another_corner_fails(tmp_path):
    config, ron_w, meta = synthetic_arrays()
    switches.write_switches(tmp_path / "switches_ss.npz", config, ron_w, meta)
    with pytest.raises(SwitchError, match="holds corner tt, not ss"):
        switches.load_switches(tmp_path, "ss")


@pytest.mark.parametrize("value", [0.0, np.nan, 2e9])
def test_stored_resistance_out_of_range_fails(tmp_path, value):
    config, ron_w, meta = synthetic_arrays()
    ron_w[PFET][0, 1, 3] = value
    with pytest.raises(SwitchError, match="ron_w_pfet_01v8_lvt holds values"):
        switches.write_switches(tmp_path / "switches_tt.npz", config, ron_w, meta)


def test_metadata_without_corner_fails(tmp_path):
    config, ron_w, meta = synthetic_arrays()
    del meta["corner"]
    with pytest.raises(SwitchError, match="metadata has no corner"):
        switches.write_switches(tmp_path / "switches_tt.npz", config, ron_w, meta)


def test_interrupted_write_leaves_no_file(tmp_path, monkeypatch):
    config, ron_w, meta = synthetic_arrays()

    def stop(*args, **kwargs):
        raise KeyboardInterrupt

    monkeypatch.setattr(np, "savez_compressed", stop)
    with pytest.raises(KeyboardInterrupt):
        switches.write_switches(tmp_path / "switches_tt.npz", config, ron_w, meta)
    assert list(tmp_path.iterdir()) == []


def test_written_metadata_reads_back(tmp_path):
    config, ron_w, meta = synthetic_arrays()
    switches.write_switches(tmp_path / "switches_tt.npz", config, ron_w, meta)
    data = switches.load_switches(tmp_path, "tt")
    assert data.meta == json.loads(json.dumps(meta))
    assert data.lengths[NFET].tolist() == [0.15, 0.5]
