# CI run times

CI runs `bash .ci/run` on a clean clone of main. Each step prints its wall time and its CPU time, and the run ends with both totals. The CPU time of a step is the user and system time of every process that the step started and waited for, read from the shell's `times` before and after the step. It is printed because the run-time budget in the bocage-gmid architecture (section Run time) is given in CPU-minutes.

## A run with the references and the supply bench

Commit bc3ee97 placed `csa_reference` and `shaper_reference` in `front`, added the bias filter to `csa_amp`, moved the loop and pulse benches onto the drawn references and added the supply bench, whose CPU time `make bench-times` now prints too. The run below was made on that commit from a fresh clone beside the shared folder, with an empty HOME and `CI=true`, held to two cores with `taskset -c 0,1`. Other work of ours ran on the other six cores of the machine during the run, so its wall time is an upper bound. It ended with `SIGNOFF OPEN`, the ENC row (no noise bench yet) its only open item, and exit 0.

| Step | 2 cores, wall (s) | 2 cores, CPU (s) |
|---|---|---|
| packages | 2 | 1.9 |
| tables (with the Python environment) | 182 | 300.5 |
| table-checks | 2 | 2.8 |
| calibration | 34 | 59.7 |
| plan (now with the tail group in the sweep and ENC at ss) | 67 | 67.0 |
| tests | 263 | 269.3 |
| views | 9 | 9.5 |
| signoff | 929 | 1794.5 |
| bench-times | 1 | 0.9 |
| **all steps** | **1489** | **2506.1** |

| Part of the sign-off step | Runs | Analysis CPU (s), a run | Budget line (CPU-minutes) |
|---|---|---|---|
| loop bench | 43 | 30.5, 0.71 | 2 |
| pulse bench | 43 | 407.6, 9.48 | 11 |
| supply bench | 43 | 5.7, 0.13 | 5 |
| faults stage, bench runs | 120 | 808.9, 6.74 | 21 |

The whole run used 41.8 CPU-minutes and took 24.8 minutes on two cores, inside the 60-minute limit and the 45-minute target. The pulse bench's analysis rose from 5.2 s to 9.5 s a run with the two references in `front`, because every res_xhigh_po segment is a behavioural element that ngspice evaluates at every Newton iteration. With the chains drawn in segments of up to 40 µm, an earlier run of the pulse bench in a private copy took 28 s to 52 s of analysis a run at the three corners. The plan now draws every long chain in segments of up to 160 µm, 47 segments for the two references and the bias filter, which gave the figure above.

## Runs with the shaper and the pulse bench

Commit fb66b02 added the shaper, `front`, the pulse bench and the `cf_doubled` and `shaper_r_doubled` faults. CI now also prints, after the sign-off step, the CPU time of the loop and pulse benches and of the faults stage's bench runs, read by `make bench-times` from the `Total analysis time` line that each bench prints at its end (`rusage time` in ngspice). That figure leaves out the model load and parse of each run, about 0.6 s, and the faults stage's rebuilds and extractions, so the sign-off step's own CPU time is the upper bound. `tests/test_runtime.py` holds the analysis time of one ngspice run within 30 % of the CPU time that the kernel charges to the process (1.678 s against 1.696 s in its run).

Both runs below were made on commit fb66b02, each from a fresh clone beside the shared folder, with an empty HOME and `CI=true`, one after the other on the same 8-core machine. The first ran on all 8 cores. The second was held to two cores with `taskset -c 0,1`, while other simulations of ours ran on the machine for part of its sign-off step, so its wall time there is an upper bound. Both ended with `SIGNOFF OPEN`, every failing item on the pending list, and exit 0.

| Step | 8 cores, wall (s) | 8 cores, CPU (s) | 2 cores, wall (s) | 2 cores, CPU (s) |
|---|---|---|---|---|
| packages | 2 | 2.4 | 2 | 2.0 |
| tables (with the Python environment) | 133 | 389.1 | 201 | 331.0 |
| table-checks | 3 | 3.8 | 3 | 3.0 |
| calibration | 13 | 48.3 | 29 | 56.8 |
| plan (now with the shaper) | 81 | 82.4 | 87 | 87.7 |
| tests | 184 | 194.2 | 193 | 197.4 |
| views | 5 | 7.3 | 7 | 6.9 |
| signoff | 319 | 1025.8 | 550 | 1047.7 |
| bench-times | 1 | 2.0 | 1 | 0.8 |
| **all steps** | **741** | **1755.5** | **1073** | **1733.3** |

| Part of the sign-off step | Runs | 8 cores: analysis CPU (s), a run | 2 cores: analysis CPU (s), a run | Budget line (CPU-minutes) |
|---|---|---|---|---|
| loop bench | 43 | 16.7, 0.39 | 16.1, 0.37 | 2 |
| pulse bench | 43 | 222.7, 5.18 | 227.5, 5.29 | 11 |
| faults stage, bench runs | 120 | 412.3, 3.44 | 438.2, 3.65 | 21 |

The whole run used 29.3 CPU-minutes on 8 cores and 28.9 on two, and the two-core run took 17.9 minutes, inside the 60-minute limit. The pulse bench takes 3.7 CPU-minutes of its 11, at 5.2 s of analysis a run against the architecture's aim of about 15 s. The faults stage's 80 pulse runs and 40 loop runs take 6.9 CPU-minutes of analysis, and the stage took 270 s of wall time on 8 cores. The ringing figure of the pulse bench came after these runs. In three runs each of the tt nominal alone, the bench's analysis took 4.27 s to 4.95 s before it and 4.26 s to 4.41 s after.

## Two runs on commit 34eecf3

Both runs below were made on commit 34eecf3, each from a fresh clone beside the shared folder, with an empty HOME and `CI=true`, one after the other on the same 8-core machine. The first was held to two cores with `taskset -c 0,1`, and the project's own steps then sized their pools of ngspice runs to two. The second ran on all 8 cores. Both ended with `SIGNOFF OPEN`, every failing item on the pending list, and exit 0.

| Step | 2 cores, wall (s) | 2 cores, CPU (s) | 8 cores, wall (s) | 8 cores, CPU (s) |
|---|---|---|---|---|
| packages | 3 | 2.4 | 2 | 2.8 |
| tables (with the Python environment) | 144 | 245.7 | 122 | 337.7 |
| table-checks | 3 | 2.9 | 2 | 3.7 |
| calibration | 23 | 44.4 | 12 | 42.3 |
| plan | 39 | 38.9 | 40 | 40.4 |
| tests (455 passed) | 130 | 133.8 | 103 | 109.4 |
| views | 4 | 4.3 | 3 | 5.0 |
| signoff | 126 | 243.7 | 35 | 185.4 |
| **all steps** | **472** | **716.1** | **319** | **726.7** |

The two-core run took 7.9 minutes, well inside the 60-minute limit. The whole run used 11.9 CPU-minutes on two cores and 12.1 on eight, against the 15 CPU-minutes that the budget gives its first line (set-up, lookup tables, calibration, plan, unit tests and the CSA cells' sign-off). The channel's benches, the sequencer and their faults are not built yet, so the rest of the budget is not measured.

## Reading the figures

- The CPU time of one step differs between the two runs by up to about 40 % (tables and signoff), in both directions, while the totals agree within 2 %. We did not measure where the difference comes from, so steps are compared with the budget by their sum.
- The plan runs in one process, so its wall time does not fall with more cores. The table step's wall time is set by its longest sweep.
- A process that a step leaves running in the background is not counted. No step of the current run leaves one.
