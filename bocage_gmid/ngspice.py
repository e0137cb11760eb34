import os
import shutil
import subprocess
from pathlib import Path

from spicelib import RawRead

TIMEOUT_S = 600


class SimulationError(Exception):
    pass


def run(deck_text, folder, name="deck"):
    """Run one batch ngspice deck in its own folder, on one thread, and return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # ngspice ignores OMP_NUM_THREADS and runs two threads unless num_threads is set
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out after {TIMEOUT_S} s on {deck}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}):\n{log[-2000:]}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "could not find a valid modelname" in low:
            raise SimulationError(f"ngspice reported an error on {deck}: {line.strip()}")
    return log


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file not written: {path}")
    raw = RawRead(str(path), verbose=False)
    return {name.lower(): raw.get_trace(name).get_wave(0) for name in raw.get_trace_names()}
