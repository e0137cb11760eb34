import os
import select
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

HOLD = Path(__file__).resolve().parent / "cases" / "ngspice_hold.py"
POLL_S = 0.1
HOLD_POLLS = 3000              # the real ngspice runs before the stand-in holds
STOP_POLLS = 300               # the command ends after the signal
# as a background job of a non-interactive shell does, the wrapper ignores SIGINT before it runs the command
IGNORING_SIGINT = ("import os, signal, sys\n"
                   "signal.signal(signal.SIGINT, signal.SIG_IGN)\n"
                   "os.execv(sys.executable, [sys.executable, *sys.argv[1:]])")


@dataclass
class StoppedRun:
    held: int                  # process id of the holding stand-in
    before: list               # processes in the work folder when the signal is sent
    returncode: int            # None if the command had not ended after STOP_POLLS
    after: list                # processes in the work folder once the command has ended
    log: str

    @property
    def last_line(self):
        lines = self.log.strip().splitlines()
        return lines[-1] if lines else ""

    def problems(self, command, number):
        """What the command did wrong after the signal, one sentence each; none for a clean stop."""
        if self.held is None:
            return [f"ngspice never held, log:\n{self.log[-2000:]}"]
        found = []
        if self.held not in self.before:
            found.append(f"the held stand-in {self.held} was not seen in the work folder before the signal")
        if self.returncode is None:
            return found + [f"still running {STOP_POLLS} polls after {number.name}"]
        expected = f"bocage-gmid {command}: stopped by {number.name}"
        if self.returncode == 0:
            found.append(f"exit 0 after {number.name}")
        if self.last_line != expected:
            found.append(f"last line {self.last_line!r}, expected {expected!r}")
        if "Traceback" in self.log:
            found.append(f"a traceback in the log:\n{self.log[-2000:]}")
        if self.after:
            found.append(f"processes left in the work folder: {self.after}")
        return found


def running_in(folder):
    """Process ids of the live processes whose working folder lies in folder (a zombie has none)."""
    folder = Path(folder).resolve()
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if cwd == folder or folder in cwd.parents:
            found.append(int(entry.name))
    return sorted(found)


def wait_for_hold(process, fifo):
    for _ in range(HOLD_POLLS):
        readable, _, _ = select.select([fifo], [], [], POLL_S)
        if readable:
            return int(os.read(fifo, 64).split()[0])
        if process.poll() is not None:
            return None
    return None


def wait_for_end(process):
    for _ in range(STOP_POLLS):
        if process.poll() is not None:
            return process.returncode
        time.sleep(POLL_S)
    return process.poll()


def stop_held_command(root, folder, arguments, number, ignore_sigint=False):
    """Run `python -m bocage_gmid arguments` with ngspice held after its first run, send signal number once it
    holds, and return what was running before and after. The command's work folder must lie in folder.

    Whatever the command leaves running is killed at the end, so that a failing case leaves nothing behind."""
    real = shutil.which("ngspice")
    assert real, "ngspice not found on PATH"
    folder = Path(folder)
    stand_in = folder / "bin"
    stand_in.mkdir()
    (stand_in / "ngspice").symlink_to(HOLD)
    fifo_path = folder / "hold"
    os.mkfifo(fifo_path)
    # the spare writer keeps the FIFO from reading as ended before the stand-in opens it
    fifo = os.open(fifo_path, os.O_RDONLY | os.O_NONBLOCK)
    spare = os.open(fifo_path, os.O_WRONLY | os.O_NONBLOCK)
    env = dict(os.environ, PYTHONPATH=str(root), PATH=f"{stand_in}{os.pathsep}{os.environ['PATH']}",
               NGSPICE_REAL=real, NGSPICE_HOLD_FIFO=str(fifo_path))
    prefix = [sys.executable, "-c", IGNORING_SIGINT] if ignore_sigint else [sys.executable]
    log_path = folder / "command.log"
    held, before, returncode, after = None, [], None, []
    with log_path.open("w") as log:
        process = subprocess.Popen([*prefix, "-m", "bocage_gmid", *arguments], stdout=log,
                                   stderr=subprocess.STDOUT, env=env, cwd=root)
    try:
        held = wait_for_hold(process, fifo)
        if held is not None:
            before = running_in(folder)
            process.send_signal(number)
            returncode = wait_for_end(process)
            if returncode is not None:
                after = running_in(folder)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        for pid in running_in(folder):
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        os.close(fifo)
        os.close(spare)
    return StoppedRun(held=held, before=before, returncode=returncode, after=after, log=log_path.read_text())
