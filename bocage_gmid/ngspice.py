import os
import shutil
import subprocess
import threading
from pathlib import Path

from spicelib import RawRead

TIMEOUT_S = 600


class SimulationError(Exception):
    pass


def run(deck_text, folder, name="deck", on_line=None, started=None, timeout_s=TIMEOUT_S):
    """Run one batch ngspice deck in its own folder, on one thread, and return the log text.

    on_line sees each line of the log as it comes, and started sees the process once it runs, so that a
    caller can kill it."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # ngspice ignores OMP_NUM_THREADS and runs two threads unless num_threads is set
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout_s, expire)
    timer.start()
    lines = []
    try:
        if started:
            started(process)
        for line in process.stdout:
            lines.append(line)
            if on_line:
                on_line(line)
        process.wait()
    finally:
        timer.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()
    log = "".join(lines)
    (folder / f"{name}.out").write_text(log)
    if expired.is_set():
        raise SimulationError(f"ngspice timed out after {timeout_s} s on {deck}")
    for line in log.splitlines():
        if "operating point could not be simulated" in line or line.startswith("op simulation(s) aborted"):
            raise SimulationError(f"ngspice found no operating point on {deck}: {line.strip()}")
        if "simulation(s) aborted" in line:
            raise SimulationError(f"ngspice aborted an analysis on {deck}: {line.strip()}")
    if process.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {process.returncode}):\n{log[-2000:]}")
    for line in log.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "could not find a valid modelname" in low or "warning: can't find" in low:
            raise SimulationError(f"ngspice reported an error on {deck}: {line.strip()}")
    return log


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file not written: {path}")
    # all traces in one pass: read one at a time, spicelib reads the whole data block again for each
    raw = RawRead(str(path), traces_to_read="*", verbose=False)
    return {name.lower(): raw.get_trace(name).get_wave(0) for name in raw.get_trace_names()}
