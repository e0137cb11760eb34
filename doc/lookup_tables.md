# Lookup tables

The sizing tool reads the small-signal behaviour of nfet_01v8 and pfet_01v8 from precomputed tables, as in *Practical Aspects of Script-Based Analog Design Using Precomputed Lookup Tables*, Section II. `make luts` sweeps each device at each corner in batch ngspice and writes one table to `build/luts/{device}_{corner}.npz`, with a plot of the tt tables beside it. `make check-luts` holds every table to device physics (Section V.A of the same paper) and writes `build/reports/lut_checks.md`. CI builds every table from source on every run.

## Grid and corners

The sweep is set in `design/luts.toml`. Every table device is one finger of W = 5 µm, which sits in the kit's 5 µm to 7 µm width bin, with the drain and source areas of a single finger (0.29 µm of contacted diffusion on each side).

| Axis | Values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 8 µm |
| VGS | 0 V to 1.8 V in 25 mV steps |
| VDS | 0 V to 1.8 V in 25 mV steps |
| VSB | 0, 0.4, 0.8, 1.2 V |
| noise | every VGS and VDS of the grid at VSB = 0 |

| Table corner | Process | Temperature |
|---|---|---|
| tt | tt | 27 °C |
| ss | ss | 100 °C |
| ff | ff | -40 °C |
| ss_cold | ss | -40 °C |
| ff_hot | ff | 100 °C |

The first three are the CI corners of the specification, and the last two are the crossings that the headroom window and the switch checks need. A step that asks for a corner with no table fails and names the device and the corner.

## Stored quantities

Voltages are stored as magnitudes, so a pfet's VSG, VSD and VBS are positive numbers, and every extensive quantity is divided by the width. The file also records the grid, the corner, the process, the temperature, the kit, the model file, the width and the diffusion.

| Name | Unit | Definition |
|---|---|---|
| `id_w` | A/µm | drain current |
| `gm_w`, `gds_w`, `gmb_w` | S/µm | BSIM4 gm, gds and gmbs of the device |
| `cgg_w` | F/µm | total gate capacitance, intrinsic cgg plus the three overlap capacitances |
| `cgs_w`, `cgd_w` | F/µm | gate to source and gate to drain, intrinsic plus overlap |
| `cdd_w` | F/µm | drain capacitance, intrinsic plus gate overlap plus the drain junction |
| `vth_v`, `vdsat_v` | V | BSIM4 threshold and saturation voltage |
| `gm_id` | S/A | gm over ID, undefined (NaN) at VDS = 0 |
| `gm_cgg` | rad/s | gm over the total gate capacitance, 2π fT |
| `sth_w` | A²/Hz/µm | thermal part (`id`) of the drain current noise from the .noise summary, at 10 MHz |
| `sfl_w` | A²/Hz/µm | flicker part (`1overf`) of the drain current noise at 1 Hz |
| `flicker_exponent` | 1 | slope of the flicker part between 1 Hz and 1 kHz |
| `gamma` | 1 | `sth_w` over 4kT `gm_w` |

Gamma is taken from the thermal part alone, so it is valid where flicker noise still dominates at 10 MHz, as it does for a short nfet_01v8 in strong inversion.

## How the sweep runs

Each device and corner is one ngspice process on one thread, and the processes run in parallel across the cores. Inside a process the kit's `libs.tech/combined/sky130.lib.spice` is read once, and L changes through `alterparam` and `reset`. For each L the netlist holds one device for every VGS of the grid, each with its own gate source, on a shared drain source and a shared body source. A two-dimensional .dc sweep of the drain and body sources then gives every operating point of that L. For noise, the drain source is set to each VDS of the grid in turn and one .noise run gives the noise of all 73 devices at once. Their drain currents all flow into the drain source, a CCVS of 1 Ω turns the sum into the output, and the noise summary lists each device's thermal and flicker parts. spicelib reads the raw files. The table is written to a temporary file and renamed, and an interrupted sweep kills its ngspice processes and writes nothing.

The interruption is tested at fixed points, so that no test depends on how the processes are scheduled. One case sets the sweep's stop once ngspice has ended and its raw files are read, the last point before the write, and expects no table. The planted fault `tests/faults/table_before_stop.patch` moves the check after the write, and the case must fail on it, both in `make test` (on a patched copy of the package) and in the fault stage of `signoff run`. Two more cases run `bocage-gmid lut` as a user would, while a stand-in for ngspice (`tests/cases/ngspice_hold.py`) holds after the real run has ended, so the signal always lands before the sweep can end. One sends SIGTERM. The other sends SIGINT to a command whose parent started it with SIGINT ignored, as a background job of a non-interactive shell does. Every command that starts ngspice (`lut`, `switches` and `calibrate`) installs its own handlers for both signals, so either one kills its ngspice runs, leaves no table or result file and no process behind, and ends the command with one line that names the signal and an exit status of 128 plus the signal's number. `tests/test_switches.py` and `tests/test_calibration.py` hold the same SIGTERM case for the other two commands. Each case waits for the stand-in's hold and for the command's end by a bounded number of polls.

A sweep of nfet_01v8 at tt takes about 25 s on one core here, and the whole set of ten tables took 122 s of wall time in a CI run on this machine (8 cores, the Python environment set up in the same step).

## Checks

| Check | Rule | Result on the tables |
|---|---|---|
| plateau | gm/ID flat within 10 % over at least 100 mV of VGS below Vt, every plateau point between 1/(2 UT) and 1/UT | pfet_01v8 at L = 0.15 µm and 0.18 µm dips to 11.7 S/A to 18.3 S/A, a slope factor of 2.5 to 2.8, at every corner |
| asymptote | in strong inversion (VGS - Vt of at least 10 UT) gm/ID stays below 1.02 times 2/(VGS - Vt) and reaches at least half of it | nfet_01v8 at 100 °C (ss, ff_hot), L of 1.5 µm and up, reaches 1.03 to 1.05 times the square law at 0.33 V to 0.35 V of overdrive |
| ft_peak | fT against VGS has exactly one peak inside the grid, with a prominence of at least 0.2 % of its largest value | pfet_01v8 fT still rises at VGS = 1.8 V for the longer lengths at every corner |
| gamma | 0.5 to 3 wherever VDS is at least vdsat + 0.1 V | below 0.5 in deep weak inversion (VGS up to about 0.15 V) and above 3 near VGS = 1.8 V, in every table |

The checks run at VDS = 0.9 V and VSB = 0 for every L, and gamma over the whole saturated noise grid. Each result above is from `make check-luts` on the tables of this release. A check that fails on a real table stays in `signoff/pending` as a listed miss under `lut:check:`, and `make check-luts` fails when a check fails without its row, or when a row stands under which nothing fails. A synthetic table (an analytic EKV-like nfet written by `tests/cases/synthetic_table.py`) passes every check, and its copy with gamma 0.2 must be flagged by the gamma check alone, both in the tests and in `make check-luts`.

We read the misses as the kit's models rather than the sweep. In a one-off script, the pfet's gm/ID at tt (L = 0.15 µm and 0.5 µm, VGS 0.6 V to 1.15 V) agreed within 7 % with a central difference (25 mV steps) of the stored current, shoulder included. The weak-inversion plateau of nfet_01v8 at L = 3 µm and tt (27.0 S/A) lies within 1 % of 1/(n·UT) = 27.2 S/A worked by hand from the model card (n = 1 + NFACTOR·Cdep/Cox = 1.421). In deep weak inversion the kit's thermal-noise model falls far below shot noise (S/2qI of 0.02 at VGS = 0 for nfet_01v8 at L = 0.5 µm and tt, in a one-off run of the sweep's deck), and no bias of the channel sits there.

## Against a second simulation

`tests/test_lut_sweep.py` compares one grid point of each tt table with a direct ngspice run of one device: .op for ID and gm, .ac for gm and the total gate capacitance from the terminal currents, and .noise of the drain current at 1 GHz, where the flicker part has fallen well below the thermal part.

| Device, L, VGS, VDS | Figure | Table | Direct | Tolerance |
|---|---|---|---|---|
| nfet_01v8, 2 µm, 0.8 V, 0.9 V | ID | 19.254 µA | 19.254 µA | 0.1 % |
| | gm | 152.49 µS | 152.11 µS (.ac) | 3 % |
| | Cgg | 58.35 fF | 58.25 fF (.ac) | 3 % |
| | gamma | 2.242 | 2.258 | 10 % |
| pfet_01v8, 2 µm, 1.1 V, 0.9 V | ID | 0.9389 µA | 0.9389 µA | 0.1 % |
| | gm | 13.325 µS | 13.315 µS (.ac) | 3 % |
| | Cgg | 46.64 fF | 46.61 fF (.ac) | 3 % |
| | gamma | 0.855 | 0.859 | 10 % |

The direct figures come from the test's own deck, run on 2026-12-25. The .ac gm is a little lower than the table's because the kit's subcircuit adds source and drain resistance outside the BSIM4 device.

## Lookup

`bocage_gmid.table` loads a table (`load_corner(folder, device, corner)`) and looks up any stored quantity or ratio of two (`lookup("gm_w/gds_w", l_um, vgs_v, vds_v, vsb_v)`) at any number of points at once, interpolating linearly in VGS, VDS and VSB and in log L. `vgs_for(gm_id, ...)` gives VGS for a gm/ID on the strong-inversion side of the curve, and `at_gm_id(name, gm_id, ...)` gives any quantity there, such as ID/W or gm/Cgg at a chosen gm/ID and L. A point outside the grid fails with a message that names the axis, and noise exists at VSB = 0 only.

## Performance

`python studies/lut_speed.py` times, in one run, the whole table set swept by `bocage-gmid lut` on every core, one nfet_01v8 table at tt swept by the same command on one core, and the same grid swept the usual way: one ngspice process for each L that reads the models again, one device, a nested .dc of VGS and VDS for each VSB, and .noise one bias point at a time with the same saved vectors. The usual way's time covers ngspice alone, ours the whole command with the reading of the raw files and the writing of the table. Every ngspice run has one thread.

| Figure | Value |
|---|---|
| whole set, ten tables, wall time on 8 cores | 76.0 s (259.3 CPU-s) |
| one table, ours, one core | 23.6 s |
| one table, the usual way, one core | 56.9 s |
| speedup | 2.41 |
| lookup of 10⁶ random points (`Table.lookup("gm_id", ...)`) | 2.0·10⁶ points/s |

These are from one run of the script as committed, on 2026-12-25 on this machine, with nothing else running. A repeat of our one-table command three times after one warm-up run gave a median of 22.5 s of wall time (21.8 s to 22.9 s), with a peak of 103 MiB. Three earlier runs of the benchmark gave speedups of 2.82 (quiet machine), 3.02 (another job running) and 2.36 (two ngspice threads), and the lookup rate ranged from 1.6·10⁶ to 3.2·10⁶ points/s.

The speedup misses our target of 5, and the miss stands in `signoff/pending`. One .noise point of one device costs about 0.3 ms here, not the 12 ms the plan assumed, so the usual way spends most of its time (about 37 s of 57 s) reading the models twelve times. Our one table spends about 3 s reading the models, 3 s in the twelve `reset`s, 2 s in the .dc sweeps, 8 s in .noise and 3 s reading the raw files and writing the table. Three layouts were tried on this table:

| Layout of the sweep deck | ngspice time, one table |
|---|---|
| one L at a time (73 devices), `alterparam` and `reset` between them | 15.6 s |
| two L at a time (146 devices), six `reset`s | 23.0 s |
| all twelve L at once (876 devices), no `reset` | 81 s for the whole command |

ngspice's time for .dc and .noise grows faster than the number of devices in one netlist, so larger batches are slower, and the first layout is the one in use.

## Switches

The shaper's switches will be lvt devices, so `make luts` also sweeps the on-resistance of nfet_01v8_lvt and pfet_01v8_lvt (`design/switches.toml`, `bocage_gmid/switches.py`), without .noise, at the same five corners. Each device has drain and source at the swept signal voltage (0 V to 1.95 V in 25 mV steps), its gate at the supply (nfet) or at ground (pfet), and the pfet's n-well at the supply, for supplies of 1.60 V, 1.80 V and 1.95 V. The resistance is the ratio of a ±1 mV step across the channel to the change in current, because the model's gds leaves out the kit's drain and source diffusion resistors (about 26 Ω for an nfet finger and 87 Ω for a pfet finger of 5 µm). A transmission gate is the parallel of its two devices. The files are `build/luts/switches_{corner}.npz`, in ohms times micrometres of width.

In the sweep of 25 December 2026 (all five corners in 2.9 s on 8 cores), a gate of a 10 µm nfet (L = 0.15 µm) and a 10 µm pfet (L = 0.35 µm) stays at or below 2.48 kΩ from 0.1 V to 1.3 V at ss, -40 °C and 1.60 V (its worst point is 0.875 V), and at or below 1.06 kΩ at tt. Either device alone is off over part of that range. A direct simulation of one finger matches the stored value within 0.5 % (`tests/test_switches.py`).

## Hazards

- The kit's models are binned by the width on the netlist line. The tables hold one finger of 5 µm, so a device drawn with fingers of another bin (below 5 µm or from 7 µm up) has a somewhat different current density. The first-cut sizes still come from their own small probe at the drawn finger width for that reason.
- The kit's pfet_01v8 shows a second shoulder in gm/ID between about 0.85 V and 1.0 V of VSG at L = 0.5 µm (17 S/A to 18 S/A), right where the first-cut input pair sits.
- gm and gds are the BSIM4 device's own. The kit's subcircuit adds about 13 Ω of source resistance at W = 5 µm, which lowers the terminal gm by about 1 % at 150 µS and more at higher current.
- ngspice does not apply the kit's temperature coefficient to res_xhigh_po, which is why the tables hold no resistor. The kit's models print negative Eta0 and Pdibl1 warnings at the ss and ff corners, which the sweep leaves in its log.
- `gds_w` is the model's gds, which leaves out the kit's drain and source diffusion resistors. For a short nfet in strong inversion at VDS = 0 it reads about 15 % low, so a switch's resistance comes from the switch sweep, never from `gds_w`.
