# Design plan of the CSA

`make plan` sizes `csa_amp`, `csa_fb` and `shaper` from the lookup tables and writes `design/sizes.json`, following the knowledge-based plan of Section IV of *Practical Aspects of Script-Based Analog Design Using Precomputed Lookup Tables*. The two knobs are the input pair's gm/ID (6 to 26 S/A) and L (every L of the pfet_01v8 table from 0.5 µm up) at Cdet = 2 pF. The shaper is sized first (see Shaper below), so that the ENC of every point carries its drawn resistors and its amplifier. The inputs are in `design/plan.toml`. CI runs the plan again and compares the sizes with the committed file.

## Method

For each knob point and each candidate of the mirror load (L of 1 to 8 µm, gm/ID of 8 to 21 S/A), the plan:

- takes ID/W, gm, gds and the capacitances per µm from the tt tables at the estimated node voltages,
- sets Cc for a loop bandwidth β·gm1/(2π·Cc) of 5 MHz,
- finds by bisection the least second-stage current for which the refined equations of the calibration (with the mirror doublet) give 63° with the reset open and 48° with it closed (the limits plus 3°), the pair taking the rest of the 180 µA share,
- computes the ENC at τ = 1 µs from the calibrated equation with every term: pair, load, tail, the bias mirrors through the tail, the second stage up to the loop bandwidth, Rrst, the reference filter's R·C² (at the plan's 10 MΩ into 13 pF, until that cell exists), and the drawn shaper's resistors and amplifier,
- checks the headroom window and the reset switch at every corner and crossing with a table (tt, ss, ff, ss at -40 °C, ff at 100 °C) at the lowest supply of 1.60 V.

The window's top is VDD less the tail's vdsat (plus 20 mV) and the pair's VSG, its floor is the second-stage input's vdsat, and the level plus a 50 fC step at cap low must stay below VDD less the second-stage load's vdsat. The reference `vref_csa` is planned as I·R in xhigh_po. Its spread at each corner is the resistor corner (±15 %, high at ss and ss -40 °C, low at ff and ff 100 °C), the model card's temperature factor (tc1 = -2.47·10⁻³/K, tc2 = 2.7·10⁻⁶/K² from 25 °C, applied by hand), ±2 % of mirror mismatch and ±5 % of `ibias`. The whole spread must fit every corner's window, and the nominal sits at the geometric middle of what fits. The reset switch needs VGS - Vth ≥ 0.2 V at VSB equal to the highest reset level of each corner. A point that fails is dropped with the corner named in `build/plan/sweep.csv`.

The least-ENC point that passes is completed: every transistor of `csa_amp` is drawn with the 5 µm finger of the tables, so the tables hold the drawn device; the finger counts are rounded, the currents follow the mirror ratios, Cc is drawn as a square MiM, the loop is evaluated again with the drawn sizes, and the second stage is raised one finger at a time (the pair giving up as much) until both margins hold.

## Chosen point

From the `make plan` run of 25 December 2026 (sweep 34.5 s, forward evaluation of 10⁵ points 7.5 s, on 8 cores with one Python thread):

| Figure | Plan | Simulated |
|---|---|---|
| pair gm/ID, L | 15 S/A, 0.5 µm (16 fingers in each of 2 instances per side) | |
| load (m3a, m3b, m6) | L = 2 µm, 18 S/A | |
| pair current per side, second stage | 83.3 µA, 13.3 µA (180 µA in all) | |
| bias mirrors | 12 µA (m10 and m9 at 10 µA, m8 at 2 µA) | |
| Cc | 1.712 pF | |
| PM, reset open | 71.4° | 73.0° at tt (`make calibrate`); 69.6° to 72.3° at tt, ss and ff and at least 70.9° over the tt mismatch samples (`signoff run`) |
| PM, reset closed | 53.0° | 51.9° to 53.1° at tt, ss and ff (`signoff run`) |
| ENC of the CSA at 2 pF | 191.3 e- | 189.8 e- (`benches/enc.sp`, `make calibrate`) |
| ENC of the CSA at 5 pF | 405.0 e- | 390.5 e- (the same run) |
| ENC with reference filter and shaper, 2 pF / 5 pF | 202.9 / 420.3 e- with the shaper resistors at 275 kΩ and 725 kΩ and no amplifier term; 215.2 / 426.3 e- with the drawn shaper (see Shaper) | not measured yet |
| nominal `vref_csa` | 0.19 V | the loop and noise benches run at 0.19 V |

The first-cut CSA had 348.6 e- at 2 pF in the same bench (with `vref_csa` at 0.4 V). The plan's load (L = 2 µm, 37 fingers per side) cuts the load's flicker noise from about 310 e- to about 150 e-, and the bias chain through the tail still gives about 80 e- (m8, m9 and m10), because the architecture's RC filter on the tail gate is not built yet.

Of the 168 knob points, 75 pass every check, 75 cannot meet the margins within the budget (high gm/ID at long L, where the pair is large), and 18 have an empty window (low gm/ID, where the pair's VSG is high, at tt or ff). The forward evaluation draws L and gm/ID of the pair, the load and the tail group and both branch currents from seed 20261225. 43,070 of its 10⁵ points meet both margins, 29,963 of those fit the budget, and the least ENC among them is 185.1 e- with the reference and shaper terms, below the plan's 215.2 e-, because the forward draws also move the tail group's gm/ID and L, which the sweep holds at 12 S/A and 1 µm.

## Open points

- `vref_csa` is still a port. The benches hold it at the plan's nominal, and a test keeps the two within 10 mV. The reference cell and its spread in simulation come later.
- The plan evaluates the margins at tt only. `signoff run` measures them at tt, ss and ff and they pass there.
- The design target of 150 e- at ss is not met at tt yet (215.2 e- with the drawn shaper and the planned reference). The 300 e- limit is met by the prediction.
- The window check uses the table's vdsat as the saturation edge, which is conservative in weak inversion.

## Shaper

The plan sizes every device of `shaper` with the names of its template. Rs and Rf are chains of one res_xhigh_po_0p35 segment. The plan takes the fewest segments whose ratio lies within 1 % of the ratio for 10 mV/fC and the length of one segment of Rs from a table of the segment's resistance against its length (the xhigh_po segment study in the Studies note). Cd and Cd2 are each drawn as a fixed part of 0.73 of their nominal and three binary-weighted segments of 0.077, so C(code) = Cnom·(0.73 + 0.077·code) with the nominal between codes 3 and 4. A part larger than one 30 µm square is split into equal squares.

Two figures of the extracted `front` enter the passives. The pulse bench on the extracted `front` at tt, on the sizes before they were added, found the peak 1.166 times Rs·Cd after the charge (code 2) and a gain of 0.901 of (Rf/Rs)/(e·Cf). The CSA's and the shaper amplifier's own time constants and the wiring capacitance across Cf and Cd2 set both. The plan therefore takes Cnom = τ/(1.166·R) and the ratio e·Cf·10 mV/fC/0.901, so that the trim's middle lands on 1 µs and the gain on 10 mV/fC at tt after extraction. Both figures are `peaking_over_tau` and `gain_over_ideal` in `design/plan.toml`.

The amplifier is found by a search over the pair's gm/ID (12 to 24 S/A) and L (0.5 to 4 µm), the pfet load's gm/ID (8 to 18 S/A) and L (0.5 to 2 µm, shared with ms6 at the same current density), the second-stage current (8 to 32 µA) and Rz·gm6 (1 and 1.5). ms5 and ms7 mirror the m8 diode of `csa_amp` finger for finger, so the tail takes the rest of the 50 µA share in 2 µA fingers. For each candidate the plan:

- draws Cc as the greatest MiM of at most 3.6 pF (two 30 µm squares) whose crossover at unity feedback stays at 2 MHz or above at every corner, and Rz as the candidate's Rz·gm6 divided by gm6 at tt, but at least one segment of the shortest length that Magic draws clean (0.6 µm, 4.21 kΩ; a 0.5 µm segment fails its rule P+poly.1a),
- holds the phase margin at unity feedback to 60° at every corner at 1.60 V, with the whole Cd2 at code 7 and capacitors high plus 0.1 pF for the discriminator at `out`, and Rz at each corner's resistor factor,
- holds the slew of both stages to twice the steepest slope of the largest pulse,
- computes the amplifier's ENC term from its own devices in the shaper's closed loop with `csa_out` held, integrated from 1 Hz to 100 MHz like the noise bench, over the 10 fC peak.

The candidates are then taken in order of that term, and the first whose exact `vref_sh` window is at least 0.12 V wide and whose loop holds at the window's nominal is kept. The window is evaluated at 1.60 V on a 1 mV grid at every corner with a table. Its top is the least of three bounds: the pair must keep its VDS 50 mV over vdsat under the pfet mirror (vdd - VSG3 + VGS1 - vdsat1), the Cd/Rs node (`vref_sh` plus the 0.565 V step of 50 fC at cap low) must stay within 0.4 V above vdd, and the output at `vref_sh` must keep ms6 saturated with 70 dB of open-loop gain. Its bottom is the lowest output at which ms7 stays saturated with 70 dB, plus the 0.625 V pulse of 50 fC at 12.5 mV/fC, or the tail's saturation, whichever is higher. The nominal sits at the geometric middle of the window left by every corner, and a corner with no level fails naming it.

Each switch is sized from the lvt on-resistance sweep at 1.60 V to 0.8 of its limit over its node's whole range at every corner, because the sweep's finger is 5 µm and narrower switches are scaled from it. Of the pfet-to-nfet width ratios 1 to 3, the one of least gate area is kept. The drawn switches are then held to the limits themselves, and the plan fails naming the switch and the corners where one is above.

### Chosen shaper

From the `make plan` run of 25 December 2026 on the committed `design/plan.toml` (shaper 21.8 s, sweep 44.3 s, forward evaluation of 10⁵ points 8.9 s, figures also in `build/plan/plan.md`). The CSA's entries in `design/sizes.json` did not change.

| Device | Size | Operating point at tt, 1.80 V |
|---|---|---|
| ms1a, ms1b (nfet_01v8) | 11 × 5 µm / 0.5 µm | 13 µA, gm/ID 22.1 S/A |
| ms3a, ms3b (pfet_01v8) | 7 × 5 µm / 0.5 µm | 13 µA, gm/ID 16.0 S/A |
| ms6 (pfet_01v8) | 13 × 5 µm / 0.5 µm | 24 µA, gm/ID 16.0 S/A |
| ms5, ms7 (nfet_01v8) | 13 and 12 × 5 µm / 8 µm | 26 µA and 24 µA |
| ccs, rz | 2 squares of 29.85 µm (3.60 pF), 1 segment of 0.6 µm (4.21 kΩ) | |
| rs, rf | 1 and 3 segments of 33.94 µm (250.0 kΩ, 750.0 kΩ) | |
| cd_fixed, cd_0 to cd_2 | 2 squares of 24.87 µm (2.50 pF), squares of 11.35, 16.12, 22.86 µm (0.26, 0.53, 1.06 pF) | |
| cd2_fixed, cd2_0 to cd2_2 | squares of 20.28, 6.49, 9.24, 13.13 µm (0.83, 0.09, 0.18, 0.35 pF) | |
| mtdn, mtdp | 2.85 µm / 0.15 µm, 2.85 µm / 0.35 µm | |
| mtfn, mtfp | 0.55 µm / 0.15 µm, 1.10 µm / 0.35 µm | |
| mrfn, mrfp | 0.65 µm / 0.15 µm, 0.65 µm / 0.35 µm | |
| mrx | 0.65 µm / 0.35 µm | |
| minvn, minvp | 0.5 µm and 1 µm / 0.15 µm, as drawn by hand | |

Rs·Cd and Rf·Cd2 run from 0.626 µs at code 0 to 1.089 µs at code 7 and agree within 1 ns at every code. With the peaking factor of 1.166, that is a peaking time of 0.73 µs to 1.27 µs at tt.

| Corner | `vref_sh` bottom (V) | set by | top (V) | set by | crossover (MHz) | PM (°) | least gain across the swing (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.856 | the lowest linear output | 1.109 | the output's ceiling | 12.58 | 87.9 | 74.3 |
| ss | 0.896 | the lowest linear output | 1.162 | the output's ceiling | 10.14 | 77.6 | 74.1 |
| ff | 0.821 | the lowest linear output | 1.027 | the output's ceiling | 16.74 | 99.7 | 73.0 |
| ss at -40 °C | 0.843 | the tail's saturation | 1.035 | the output's ceiling | 30.66 | 106.0 | 74.1 |
| ff at 100 °C | 0.901 | the lowest linear output | 1.137 | the output's ceiling | 10.06 | 65.3 | 73.1 |

The window left by every corner is 0.901 V (ff at 100 °C) to 1.027 V (ff), and the nominal `vref_sh` is 0.962 V. It lies below the architecture's "about 1.1 V" because the top at 1.60 V is low at ff and at ss and -40 °C. At ss and -40 °C the pfet mirror's VSG of 1.134 V leaves the pair saturated only up to 1.097 V, and at every corner 70 dB at the top of the swing needs ms6's VSD of about 0.57 V. The loop and gain figures in the table are those at the nominal.

| Switch | Node range (V) | Limit (kΩ) | tt | ss | ff | ss, -40 °C | ff, 100 °C |
|---|---|---|---|---|---|---|---|
| Cd segment (mtdn, mtdp) at `csa_out` | 0.124 to 0.837 | 10 | 2.29 | 3.05 | 1.61 | 7.95 | 1.36 |
| Cd2 segment (mtfn, mtfp) at vm | 0.901 to 1.027 | 30 | 10.44 | 12.61 | 8.21 | 22.01 | 7.65 |
| feedback reset (mrfn, mrfp) at `out` | 0.276 to 1.027 | 50 | 16.27 | 19.46 | 12.93 | 38.14 | 12.06 |
| input reset (mrx) at the Cd/Rs node | 0.901 to 1.592 | 50 | 21.73 | 26.22 | 17.26 | 38.86 | 17.66 |

The `csa_out` range runs from the lowest to the highest reset level of the planned `vref_csa` spread plus the 50 fC step, vm over the `vref_sh` window, `out` from the window's bottom less the pulse to its top, and the Cd/Rs node from the window's bottom to its top plus the step.

### Noise of the shaper

The drawn Rs and Rf give 49.9 e- and the amplifier 73.2 e- at tt, so the ENC with the reference filter and the shaper is 215.2 e- at 2 pF. The amplifier's term is large because its own noise reaches `out` with a noise gain near 1 from 1 Hz up to the loop's crossover, and above it the second stage's noise sees the output's impedance of about 1/gm6 up to 100 MHz, where only the discriminator's input loads `out`. Of the 73.2 e-, the pair gives 50.2 e-, the load 25.7 e-, ms6 26.8 e- and ms7 38.1 e- (each alone). A larger Cc lowers the first stage's part, and the second stage's part falls only with more capacitance at `out`. The shaper amplifier study at tt (Studies, run on these sizes) gives 74.0 e- from .noise with the switches and the m8 diode included, a 10 fC peak of 109.5 mV at code 4 for an ideal `csa_out` step of 100 mV, and no excursion above the baseline after the pulse.

The m8 diode's noise reaches `out` through ms7 with the mirror ratio of 12, but the gates at `nbias` (6.8 pF of ms5, ms7, m8 and m9 in the sizes) with gm8 of 23.5 µS filter it above about 0.55 MHz, and the loop holds `out` below that, so the plan leaves it out. The shaper amplifier study keeps m8's noise, and its figure agrees with the plan's term within 2 %.

### Open points of the shaper

- The discriminator's input at `out` is taken as 0.1 pF until it is built. It enters the phase margin and the amplifier's ENC term.
- The `vref_sh` reference is not built. Its whole spread must fit 0.901 V to 1.027 V, a ratio of 1.14. The vref_sh candidates study (Studies) ran six simple vss-referred circuits over the five corners at 1.60 V, the resistor corners and the xhigh_po temperature factor applied by hand, with mismatch estimated by hand. An nfet at its zero-temperature-coefficient point with its VGS scaled by a ratio of xhigh_po resistors spans 0.910 V to 1.018 V and rejects ripple by about 40 dB, but its estimated 3σ mismatch of about 11.5 mV at the study's sizes is 2 mV more than its margin, and a VGS plus PTAT circuit spans 0.924 V to 0.999 V with about 30 dB of rejection. A window about 20 mV wider, mainly a lower bottom at ff and 100 °C, would leave room for either.
- Rz sits at the shortest segment that Magic draws clean, above the candidate's Rz·gm6 at tt.

## Reference of vref_csa

The plan also sizes `csa_reference`, the vss-referred source of `vref_csa`, which is drawn but not yet placed in `front`. An nfet_01v8 copy of the 2 µA `ibias` diode (W 5 µm, L 8 µm, mr1) feeds a pfet_01v8 mirror (W 5 µm, L 4 µm, mr2 and mr3), whose copy flows into one xhigh_po segment of 12.82 µm (94.3 kΩ) to vss, the level at the nominal `vref_csa` of 0.1886 V. The level reaches `vref_csa` through 35 segments of 39.04 µm (10.07 MΩ) into eight MiM squares of 28.35 µm to vss (13.0 pF), so R·C² is 1.70·10⁻¹⁵ Ω·F². The plan draws the filter's resistor long enough for R·C² to hold its least value after the length grid's rounding, and the ENC's reference term uses the drawn filter.

The reference corners study (Studies) runs the schematic at 1.60 V with the kit's corner sections (nominal passives). It gives a level of 0.1866 V at tt, 0.1875 V at ss, 0.1852 V at ff, 0.1846 V at ss and -40 °C and 0.1879 V at ff and 100 °C. Before the filter the level carries -39.9 dB of a 100 kHz supply ripple at tt, -42.2 dB at ss, -37.2 dB at ff, -35.9 dB at ss and -40 °C and -42.6 dB at ff and 100 °C, and after the filter about -74 dB to -81 dB. The ripple comes through the output conductance of the nfet copy mr1, whose drain follows the supply. In two variants of the study deck, each run once at the corners and not kept, mr1 replaced by an ideal current gave -61 dB, and mr1 as two devices in series, each of two fingers (W 10 µm, L 16 µm in all), gave -40.3 dB to -47.0 dB, but its current fell about 7 % below the copy's and moved the level to about 0.175 V. The architecture asks for 40 dB before the filter, so mr1 needs a cascode, which comes with the references work.

