import os
import resource
import shutil
import subprocess

import pytest

from bocage_gmid import runtime

LOG_TAIL = "No. of Data Rows : 101\n{line}\nNote: Simulation executed from .control section\n"


def write_log(path, seconds="1.5"):
    path.parent.mkdir(parents=True, exist_ok=True)
    line = f"Total analysis time (seconds) = {seconds}" if seconds is not None else "pm_deg = 70.1"
    path.write_text("Circuit: bench\n" + LOG_TAIL.format(line=line))
    return path


def signoff_folder(root, loop=("1.0", "2.0"), pulse=("6.0", "7.0", "8.0"), supply=("0.5", "0.25"), faults=("5.0",)):
    for index, seconds in enumerate(loop):
        write_log(root / "spec" / "loop" / f"tt_sample_{index}" / "run.log", seconds)
    for index, seconds in enumerate(pulse):
        write_log(root / "spec" / "pulse" / f"tt_sample_{index}" / "run.log", seconds)
    for index, seconds in enumerate(supply):
        write_log(root / "spec" / "supply" / f"tt_sample_{index}" / "run.log", seconds)
    for index, seconds in enumerate(faults):
        write_log(root / "faults" / "cf_doubled" / "run" / "spec" / "pulse" / f"tt_{index}" / "run.log", seconds)
    return root


def test_analysis_time_is_read_from_the_log(tmp_path):
    assert runtime.analysis_seconds(write_log(tmp_path / "run.log", "7.25")) == 7.25


@pytest.mark.parametrize("seconds, message", [(None, "no 'Total analysis time'"), ("7.2.5", "unreadable"),
                                              ("nan", "not a time"), ("-1", "not a time")])
def test_missing_or_garbled_time_fails(tmp_path, seconds, message):
    with pytest.raises(runtime.RunTimeError, match=message):
        runtime.analysis_seconds(write_log(tmp_path / "run.log", seconds))


def test_missing_log_fails(tmp_path):
    with pytest.raises(runtime.RunTimeError, match="not found"):
        runtime.analysis_seconds(tmp_path / "run.log")


def test_summary_adds_each_bench_and_the_faults_stage(tmp_path):
    lines = runtime.summary(signoff_folder(tmp_path))
    assert lines[0].startswith("loop bench: 2 runs, 3.0 s")
    assert lines[1].startswith("pulse bench: 3 runs, 21.0 s") and "7.00 s a run" in lines[1]
    assert lines[2].startswith("supply bench: 2 runs, 0.8 s")
    assert lines[3].startswith("faults stage: 1 runs, 5.0 s") and "budget's 21 CPU-minutes" in lines[3]


@pytest.mark.parametrize("missing", ["loop", "pulse", "supply"])
def test_summary_fails_without_a_bench(tmp_path, missing):
    root = signoff_folder(tmp_path)
    for log in (root / "spec" / missing).glob("*/run.log"):
        log.unlink()
    with pytest.raises(runtime.RunTimeError, match=f"no runs of the {missing} bench"):
        runtime.summary(root)


def test_summary_fails_without_the_faults_stage(tmp_path):
    root = signoff_folder(tmp_path, faults=())
    with pytest.raises(runtime.RunTimeError, match="faults stage"):
        runtime.summary(root)


def test_summary_fails_on_one_run_without_its_time(tmp_path):
    root = signoff_folder(tmp_path)
    write_log(root / "spec" / "pulse" / "ss" / "run.log", None)
    with pytest.raises(runtime.RunTimeError, match="ss/run.log"):
        runtime.summary(root)


RC_LADDER = """RC ladder for the CPU time
v1 n0 0 pulse(0 1 0 1n 1n 5u 10u)
{ladder}
.control
tran 1n 40u
rusage time
.endc
.end
"""


@pytest.mark.ngspice
def test_analysis_time_agrees_with_the_process_cpu_time(tmp_path):
    # a second measurement: the CPU time that the kernel charges to the ngspice process, which also holds
    # the parse and set-up that the analysis time leaves out, so the two agree within a factor well under 2
    ladder = "\n".join(f"r{i} n{i} n{i + 1} 1k\nc{i} n{i + 1} 0 1p" for i in range(200))
    deck = tmp_path / "ladder.sp"
    deck.write_text(RC_LADDER.format(ladder=ladder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice not found on PATH")
    result = subprocess.run([program, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    process_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    analysis_s = runtime.analysis_seconds(tmp_path / "run.log")
    print(f"analysis {analysis_s:.3f} s, process {process_s:.3f} s")
    assert process_s > 0.5
    assert 0.7 * process_s <= analysis_s <= 1.05 * process_s
