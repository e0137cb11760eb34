# Design plan of the CSA

`make plan` sizes `csa_amp` and `csa_fb` from the lookup tables and writes `design/sizes.json`, following the knowledge-based plan of Section IV of *Practical Aspects of Script-Based Analog Design Using Precomputed Lookup Tables*. The two knobs are the input pair's gm/ID (6 to 26 S/A) and L (every L of the pfet_01v8 table from 0.5 µm up) at Cdet = 2 pF. The inputs are in `design/plan.toml`. CI runs the plan again and compares the sizes with the committed file.

## Method

For each knob point and each candidate of the mirror load (L of 1 to 8 µm, gm/ID of 8 to 21 S/A), the plan:

- takes ID/W, gm, gds and the capacitances per µm from the tt tables at the estimated node voltages,
- sets Cc for a loop bandwidth β·gm1/(2π·Cc) of 5 MHz,
- finds by bisection the least second-stage current for which the refined equations of the calibration (with the mirror doublet) give 63° with the reset open and 48° with it closed (the limits plus 3°), the pair taking the rest of the 180 µA share,
- computes the ENC at τ = 1 µs from the calibrated equation with every term: pair, load, tail, the bias mirrors through the tail, the second stage up to the loop bandwidth, Rrst, the reference filter's R·C² and the shaper resistors (the last two at the plan's values, 10 MΩ into 13 pF and 275 kΩ with 725 kΩ, until those cells exist),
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
| ENC with reference filter and shaper, 2 pF / 5 pF | 202.9 / 420.3 e- | not built |
| nominal `vref_csa` | 0.19 V | the loop and noise benches run at 0.19 V |

The first-cut CSA had 348.6 e- at 2 pF in the same bench (with `vref_csa` at 0.4 V). The plan's load (L = 2 µm, 37 fingers per side) cuts the load's flicker noise from about 310 e- to about 150 e-, and the bias chain through the tail still gives about 80 e- (m8, m9 and m10), because the architecture's RC filter on the tail gate is not built yet.

Of the 168 knob points, 75 pass every check, 75 cannot meet the margins within the budget (high gm/ID at long L, where the pair is large), and 18 have an empty window (low gm/ID, where the pair's VSG is high, at tt or ff). The forward evaluation draws L and gm/ID of the pair, the load and the tail group and both branch currents from seed 20261225. 43,070 of its 10⁵ points meet both margins, 29,963 of those fit the budget, and the least ENC among them is 170.7 e- with the reference and shaper terms, below the plan's 202.9 e-, because the forward draws also move the tail group's gm/ID and L, which the sweep holds at 12 S/A and 1 µm.

## Open points

- `vref_csa` is still a port. The benches hold it at the plan's nominal, and a test keeps the two within 10 mV. The reference cell and its spread in simulation come later.
- The plan evaluates the margins at tt only. `signoff run` measures them at tt, ss and ff and they pass there.
- The design target of 150 e- at ss is not met at tt yet (202.9 e- with the planned shaper and reference). The 300 e- limit is met by the prediction.
- The window check uses the table's vdsat as the saturation edge, which is conservative in weak inversion.
