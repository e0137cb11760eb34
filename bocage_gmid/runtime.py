import re
from pathlib import Path

ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
# CPU-minutes of the run-time budget's lines for our benches and the faults stage
BUDGET_MIN = {"loop": 2.0, "pulse": 11.0, "supply": 5.0, "faults": 21.0}


class RunTimeError(Exception):
    pass


def analysis_seconds(log):
    """ngspice's CPU time of the analyses in one run log, from the bench's closing `rusage time`."""
    log = Path(log)
    if not log.is_file():
        raise RunTimeError(f"run log not found: {log}")
    found = ANALYSIS_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise RunTimeError(f"{log}: no 'Total analysis time' line; the run ended early or the bench has no rusage")
    try:
        seconds = float(found[-1])
    except ValueError as error:
        raise RunTimeError(f"{log}: unreadable analysis time '{found[-1]}'") from error
    if not seconds >= 0:
        raise RunTimeError(f"{log}: analysis time {found[-1]} is not a time")
    return seconds


def bench_logs(spec_folder):
    """Run logs of each bench under a signoff spec folder, {bench: [run.log, ...]}."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise RunTimeError(f"no spec folder: {spec_folder}")
    logs = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted(bench.glob("*/run.log"))
        if runs:
            logs[bench.name] = runs
    return logs


def summary(signoff_folder):
    """Lines of the CI log: runs and CPU time of each budgeted bench and of the faults stage."""
    signoff_folder = Path(signoff_folder)
    logs = bench_logs(signoff_folder / "spec")
    lines = []
    for bench in ("loop", "pulse", "supply"):
        if bench not in logs:
            raise RunTimeError(f"{signoff_folder}: no runs of the {bench} bench")
        lines.append(line(f"{bench} bench", logs[bench], BUDGET_MIN[bench]))
    faults = signoff_folder / "faults"
    fault_runs = sorted(faults.glob("*/run/spec/*/*/run.log")) if faults.is_dir() else []
    if not fault_runs:
        raise RunTimeError(f"{signoff_folder}: no bench runs in the faults stage")
    lines.append(line("faults stage", fault_runs, BUDGET_MIN["faults"]))
    return lines


def line(name, runs, budget_min):
    seconds = sum(analysis_seconds(log) for log in runs)
    return (f"{name}: {len(runs)} runs, {seconds:.1f} s of ngspice analysis CPU ({seconds / len(runs):.2f} s a run), "
            f"{seconds / 60:.2f} of the budget's {budget_min:g} CPU-minutes")


def main(folder):
    for text in summary(folder):
        print(text)
    return 0
