# bocage-gmid

bocage-gmid sizes low-noise detector front ends on sky130 from gm/ID data and builds one channel from those sizes: a charge-sensitive amplifier (CSA) with MiM feedback and pulsed reset, a CR-RC shaper, a discriminator and a reset sequencer. Every size comes out of a script, every cell netlist and layout is generated from the same sizes file, and every figure of the channel is measured by ngspice on the extracted layout and judged by `signoff`. The specification is `signoff/csa_channel.limits.toml`.

The sizing tool starts from gm/ID lookup tables of nfet_01v8 and pfet_01v8, swept in ngspice at the CI corners and the two crossings (ss at -40 °C, ff at 100 °C) and held to device physics by a set of checks. The design equations of the CSA (unity-gain frequency, phase margin and ENC) are then calibrated against ngspice at a fixed set of points (see the calibration note). A design plan then sizes the CSA and the shaper from the tables (see the design plan note). This release holds those tables, the calibration, the plan and the analog front end without its discriminator. `csa_amp` is a two-stage Miller OTA with a PMOS input pair, an NMOS mirror load, an NMOS second stage and a MiM compensation capacitor, biased from a 2 µA reference current, with an RC filter of xhigh_po and MiM (returned to `vdd`) on the gates of its tail and second-stage load. `csa_fb` holds the feedback capacitor Cf and the reset path across it (an nfet switch in series with about 1 MΩ of xhigh_po). `shaper` is the CR-RC shaper with its own two-stage OTA, a 3-bit peaking-time trim of both capacitors and its reset switches. `csa_reference` makes `vref_csa` (a cascoded copy of the reference current into xhigh_po to vss, filtered by about 10 MΩ into 13 pF) and `shaper_reference` makes `vref_sh` (the VGS of an nfet times a ratio of two xhigh_po resistors, filtered by 10 MΩ into 10 pF). `front` joins the five cells, and `vref_csa` and `vref_sh` are its pins for observation only. The loop bench measures the phase margin of the CSA loop with the reset open and closed, the pulse bench measures gain, peaking time and nonlinearity of `front` with the trim code that a production test would choose, and the supply bench measures the quiescent current of `front`, all on the drawn references. The discriminator, the sequencer and the whole channel are not built yet, and each of them stands in `signoff/pending`.

## Set-up and use

On a fresh machine, from the project's root, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | the main job: creates `.venv`, sweeps every lookup table and runs its checks, calibrates the CSA equations, runs the design plan, renders every cell netlist and draws every layout from source, then runs `signoff run signoff/csa_channel.toml` |
| `make test` | creates `.venv`, builds the netlists and the lookup tables, and runs the project's tests |

Other targets: `make luts` sweeps the tables and the on-resistance of the lvt switches into `build/luts/` (with plots of the tt corner), `make check-luts` runs the physics checks and writes `build/reports/lut_checks.md`, `make calibrate` holds the CSA equations against ngspice and writes `build/reports/calibration.md` and `.csv` (it needs the tables and fails without them), `make plan` sizes the CSA and the shaper from the tables and writes `design/sizes.json` with the sweep, the forward evaluation and their plots under `build/plan/`, `make check-plan` checks that a fresh plan reproduces the committed sizes, `make netlists` and `make layout` build the views alone, and `make lock` refreshes the locked copies under `signoff/` from the shared lock folder beside the project. CI runs `bash .ci/run`, which installs what it uses, sweeps and checks the tables, runs `make calibrate`, checks that a fresh plan reproduces the sizes, runs `make test`, builds the views, runs `signoff run signoff/csa_channel.toml` whole, prints the CPU time of the loop, pulse and supply benches and of the faults stage from the run's logs (`make bench-times`), and prints `signoff/pending`, with the wall time and CPU time of each step and of the whole run in its log (the note on CI run times holds such runs).

## Tools

The project needs these tools on PATH, with `PDK_ROOT` pointing at a folder that holds sky130A:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice (batch mode, one thread per run), Magic and Netgen, KLayout.
- Python 3.11. The Python packages are pinned in `pyproject.toml` (numpy, scipy, pandas, matplotlib, pytest, jinja2, spicelib) and are installed into `.venv` by either command.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bocage_gmid/` | the Python package and its command line (`python -m bocage_gmid`) |
| `design/` | the design plan's inputs (`plan.toml`), the table sweep (`luts.toml`), the lvt switch sweep (`switches.toml`), the calibration points (`calibration.toml`) and the sizes that `make plan` writes (`sizes.json`) |
| `templates/` | Jinja2 templates of the cell netlists |
| `benches/` | ngspice benches that signoff runs, the calibration's noise bench and VCCS deck template, and the xhigh_po noise wrapper for noise benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `studies/` | short ngspice decks and scripts that answer a design question, and the table benchmark |
| `doc/` | design notes (`lookup_tables.md`, `calibration.md`, `plan.md`, `csa.md`, `shaper.md`), the CI run times (`ci.md`) and the design review table |

## Open items

`signoff/pending` holds every row, cell and fault of the specification that is not met or not built yet, each with its reason. CI prints it. No release is cut while it holds a row.
