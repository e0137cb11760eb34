import os
import shutil
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from spicelib import RawRead

TIMEOUT_S = 600


class SimulationError(Exception):
    pass


class Stop:
    """Shared by the runs of one command: once set, every running ngspice process is killed and none starts.

    A writer holds the lock while it checks the stop and writes, so that set() waits for a write under way and
    no write starts after it."""

    def __init__(self):
        self.event = threading.Event()
        self.lock = threading.Lock()
        self.processes = set()

    def is_set(self):
        return self.event.is_set()

    def add(self, process):
        with self.lock:
            if self.event.is_set():
                process.kill()
            self.processes.add(process)

    def discard(self, process):
        with self.lock:
            self.processes.discard(process)

    def set(self):
        with self.lock:
            self.event.set()
            for process in self.processes:
                process.kill()


def run_all(function, items, jobs, stop=None):
    """function(item, stop) for every item on jobs threads, with the results in order.

    The first exception, from any run or raised in the calling thread by a signal, sets the stop and waits for
    every thread before it goes on, so that no ngspice process outlives it."""
    stop = stop or Stop()
    pool = ThreadPoolExecutor(max_workers=jobs)
    results = None
    try:
        futures = [pool.submit(function, item, stop) for item in items]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception():
                raise future.exception()
        results = [future.result() for future in futures]
        return results
    except BaseException:
        stop.set()
        raise
    finally:
        # A signal raises only once, so where it cuts one set() short the other one runs through.
        if results is None:
            stop.set()
        pool.shutdown(wait=True, cancel_futures=True)


def run(deck_text, folder, name="deck", on_line=None, stop=None, timeout_s=TIMEOUT_S):
    """Run one batch ngspice deck in its own folder, on one thread, and return the log text.

    on_line sees each line of the log as it comes. A stop that is set kills the process, or keeps it from
    starting."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    if stop and stop.is_set():
        raise SimulationError(f"stopped before ngspice started in {folder}")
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
        if stop:
            stop.add(process)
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
        if stop:
            stop.discard(process)
    log = "".join(lines)
    (folder / f"{name}.out").write_text(log)
    if stop and stop.is_set():
        raise SimulationError(f"ngspice was stopped on {deck}")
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
