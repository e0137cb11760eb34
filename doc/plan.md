# Design plan of the CSA

`make plan` sizes `csa_amp`, `csa_fb` and `shaper` from the lookup tables and writes `design/sizes.json`, following the knowledge-based plan of Section IV of *Practical Aspects of Script-Based Analog Design Using Precomputed Lookup Tables*. The knobs are the input pair's gm/ID (6 to 26 S/A) and L (every L of the pfet_01v8 table from 0.5 µm up) and the tail group's gm/ID (8, 10 and 12 S/A) and L (1 and 2 µm), at Cdet = 2 pF. The point of least ENC at ss is kept, because ss is the corner where the ENC is highest and where the design target of 150 e- applies. The shaper is sized first (see Shaper below), so that the ENC of every point carries its drawn resistors and its amplifier. The inputs are in `design/plan.toml`. CI runs the plan again and compares the sizes with the committed file.

## Method

For each knob point and each candidate of the mirror load (L of 1, 2, 3, 4 and 8 µm, gm/ID of 8 to 21 S/A), the plan:

- takes ID/W, gm, gds and the capacitances per µm from the tt tables at the estimated node voltages,
- sets Cc for a loop bandwidth β·gm1/(2π·Cc) of 5 MHz,
- finds by bisection the least second-stage current for which the refined equations of the calibration (with the mirror doublet) give 63° with the reset open and 48° with it closed (the limits plus 3°), the pair taking the rest of the 180 µA share,
- computes the ENC at τ = 1 µs at tt from the calibrated equation with every term (see ENC terms below),
- computes the same ENC at ss, with the point's widths and currents looked up in the ss tables (100 °C) at 1.60 V and the passives at their ss values,
- checks the headroom window and the reset switch at every corner and crossing with a table (tt, ss, ff, ss at -40 °C, ff at 100 °C) at the lowest supply of 1.60 V,
- checks that the bias filter's terms stay at 8 e- or less at tt and at ss with `rbias` at 30 MΩ.

The window's top is VDD less the tail's vdsat (plus 20 mV) and the pair's VSG, its floor is the second-stage input's vdsat, and the level plus a 50 fC step at cap low must stay below VDD less the second-stage load's vdsat. The reference `vref_csa` is planned as I·R in xhigh_po, with the spread of the drawn `csa_reference` at each corner (section Reference of vref_csa). The whole spread must fit every corner's window, and the nominal sits at the geometric middle of what fits. The reset switch needs VGS - Vth ≥ 0.2 V at VSB equal to the highest reset level of each corner. A point that fails is dropped with the corner named in `build/plan/sweep.csv`.

The point of least ENC at ss that passes is completed: every transistor of `csa_amp` is drawn with the 5 µm finger of the tables, so the tables hold the drawn device; the finger counts are rounded (the pair gives up a tail finger where the rounding passes the budget), the currents follow the mirror ratios, Cc is drawn as a square MiM, the loop is evaluated again with the drawn sizes, and the second stage is raised one finger at a time (the pair giving up as much) until both margins hold. The drawn point is then evaluated at tt and at ss once more, and `rbias` is cut to the least chain that keeps the filter's terms within 8 e-.

## Bias filter

The tail m5 and the second-stage load m7 mirror the m10 diode. Their gates no longer sit on the diode node `pbias` but on `pgate`, which `rbias` (a res_xhigh_po_0p35 chain, body at vss) feeds from `pbias` and `cbias` (MiM) holds to vdd. Without the filter the noise voltage of m8, m9 and m10 at `pbias` moved the tail current and, through the gate-source capacitance of the pair's side at `in`, the input charge, about 80 e- in the calibration of the first plan.

| Net | Devices |
|---|---|
| `pbias` | drain and gate of m10, drain of m9, first segment of `rbias` |
| `pgate` | last segment of `rbias`, top plate of `cbias`, gates of m5 and m7 |
| vdd | bottom plate of `cbias`, sources of m5, m7 and m10 |

`cbias` returns to vdd, so that the gates of m5 and m7 follow the supply with their sources and VSG stays constant under ripple. Returned to vss, the filter would hold the gates still while the sources move, and nearly the whole ripple would reach the pair's common source.

The mirrors' noise and the thermal noise 4kTR of `rbias` reach the gates through one pole, 1/(1 + s·τf) with τf = (R + 1/gm10)·(Cbias + Cgg,5 + Cgg,7). The gates of m5 and m7 (2.9 pF at the chosen point) add to the 4 pF of `cbias`. The ENC equation refers the `rbias` voltage to the input as it does the m10 noise voltage, through gm5 and the gate-source and gate-well capacitance of the pair's side at `in` over the pair's gm. The CR-RC weighting with the pole is in closed form (the partial fractions of the integrand in f², see `equations.crrc_weight`). White noise keeps 1/(1 + τf/τ)² of its unfiltered weight. The resistor's term falls only as 1/√R above the pole, because its own noise grows with R, so the chain, not the capacitor, sets the filter's cost.

The plan draws `cbias` from `[bias_filter] capacitance_f` (4 pF as three 25.67 µm squares, 1,977 µm² of MiM against the section's 2,000 µm²). The sweep holds `rbias` at 30 MΩ and drops points whose filtered mirror terms or `rbias` term pass 8 e- at tt or ss. The chosen point's chain then starts from 10 MΩ and grows until every one of those terms is 8 e- or less at both corners, and the plan fails where 30 MΩ does not reach that.

| Part | Plan (`make plan` on commit d410af6) |
|---|---|
| `rbias` | 19 segments of 157.59 µm, 22.07 MΩ |
| `cbias` | 3 squares of 25.67 µm, 4.00 pF |
| pole with the gates | 1.05 kHz |
| `rbias` term, tt / ss | 7.6 / 8.0 e- |
| m8, m9, m10 through the filter, ss | 0.9, 0.4, 0.3 e- |

At power-up the gates of m5 and m7 follow `pbias` with τf of about 0.15 ms, so the tail and the second stage settle to their current within about 1 ms of `ibias`. The gate leakage of m5 and m7 at 100 °C flows through `rbias` and offsets `pgate` from `pbias`. It is not in the tables and has not been checked.

The term limit of 8 e- is a choice of ours, and 8 e- adds about 0.14 e- to the ENC at ss in quadrature. Because the `rbias` term falls as 1/√R, a limit of 5 e- would need about 56 MΩ at the chosen point.

## Chosen point

From `make plan` on commit d410af6, which prints the same figures in `build/plan/plan.md`. Its steps took 21.7 s (shaper), 32.5 s (sweep) and 6.45 s (forward evaluation of 10⁵ points) on a shared 8-core machine with one Python thread. In the Simulated column, the margins and the reset level are from `signoff run signoff/csa_channel.toml` on commit d410af6 (loop bench on the extracted layouts at tt), and the ENC of the CSA is from `make calibrate` on the same CSA sizes before they were committed (the calibration note, section ENC).

| Figure | Plan | Simulated |
|---|---|---|
| pair gm/ID, L | 16 S/A, 0.5 µm (25 fingers in each of 2 instances per side) | |
| load (m3a, m3b, m6) | L = 2 µm, 18 S/A | |
| tail group (m10, m5, m7) | L = 2 µm, 10 S/A (9.2 S/A at the drawn fingers) | |
| pair current per side, second stage | 83.3 µA, 13.3 µA (180 µA in all) | |
| bias mirrors | 12 µA (m10 and m9 at 10 µA, m8 at 2 µA) | |
| Cc | 1.754 pF | |
| loop bandwidth | 4.59 MHz | 4.23 MHz |
| PM, reset open | 70.8° | 71.0° |
| PM, reset closed | 52.3° | 52.0° |
| ENC of the CSA at 2 pF, tt | 166.8 e- | 164.3 e- (`benches/enc.sp`) |
| ENC of the CSA at 5 pF, tt | 375.0 e- | 358.2 e- (`benches/enc.sp`) |
| ENC with references and shaper, 2 pF / 5 pF, tt | 195.7 / 399.1 e- | not measured (no noise bench yet) |
| ENC of the CSA at 2 pF, ss | 191.9 e- | not measured |
| ENC with references and shaper at 2 pF, ss | 229.0 e- | not measured |
| nominal `vref_csa` | 0.189 V | 0.1894 V (`csa_out` with the reset open) |

## ENC terms

Every term alone, in electrons at 2 pF, from `make plan` on commit d410af6. At ss the tables are those of ss at 100 °C, the supply is 1.60 V, the resistors (Rrst, `rbias`, the reference filter, Rs and Rf) are at 1.15 times their nominal with the model card's temperature factor at 100 °C applied by hand (0.954 in all), and the capacitors (Cf, Cc, `cbias`, the reference filter) are high (1.115). The shaper amplifier's term at ss comes from its own devices in the ss tables at 1.60 V, with Rs and Rf at the corner and Cd and Cd2 at the trim that holds τ. The reference filter's term uses the drawn `csa_reference` filter. The `vref_sh` term is computed by the plan's sizing of `shaper_reference` at tt (section Reference of vref_sh) and held at both corners.

| Term | tt | ss |
|---|---|---|
| input pair m1a, m1b | 75.2 | 88.2 |
| mirror load m3a, m3b | 148.5 | 170.1 |
| tail m5 | 6.5 | 7.5 |
| m10, m9, m8 through the bias filter | 0.3, 0.4, 0.8 | 0.3, 0.4, 0.9 |
| `rbias` | 7.6 | 8.0 |
| second stage m6, m7 | 1.9 | 2.8 |
| Rrst | 2.2 | 2.4 |
| `vref_csa` reference filter | 44.9 | 45.9 |
| shaper Rs, Rf | 49.9 | 60.5 |
| shaper amplifier | 73.2 | 96.1 |
| `vref_sh` reference | 24.9 | 24.9 |
| **total** | **195.7** | **229.0** |

The chosen point misses the design target of 150 e- at ss by 79.0 e-. The term that stops it is the mirror load m3a, m3b (170.1 e- at ss, its flicker noise). Without it the ENC at ss would be 153.4 e-, and the shaper amplifier (96.1 e-) and the pair (88.2 e-) come next. The 300 e- limit is met by the prediction at both corners. `build/plan/plan.md` prints the same table and names the stopping term on every run, and `design/sizes.json` carries `enc_ss_2pf_e`, `enc_csa_ss_2pf_e` and the five largest terms at ss (`enc_ss_terms_e`).

## Tail group and the forward evaluation

With the filter, the tail group moves the ENC only through m5's own noise, the gain from the gate of m5 to the input (which sets the `rbias` term) and the window. In the sweep of `make plan` on commit d410af6 (`build/plan/sweep.csv`, before the chosen point is drawn), the least ENC at ss that passes every check is:

| Tail gm/ID | L = 1 µm | L = 2 µm |
|---|---|---|
| 8 S/A | 248.8 e- | 243.2 e- |
| 10 S/A | 248.8 e- | 228.3 e- |
| 12 S/A | 257.6 e- | 228.3 e- |

At 8 S/A the tail's vdsat narrows the window, and at 1 µm those terms cost 6 e- to 29 e- at ss. Of the 1,008 knob points (168 of the pair times 6 of the tail group), 36 pass every check, 577 cannot meet the margins within the budget and 395 have an empty window at some corner (289 at tt, 68 with the floor at ff and 100 °C against the top at ss and -40 °C, 37 at ss and -40 °C, 1 at ff).

The forward evaluation draws L and gm/ID of the pair, the load and the tail group (tail L from 0.5 µm to 4 µm) and both branch currents from seed 20261225, with the chosen `rbias`. In the same run 43,429 of its 10⁵ points meet both margins and 30,196 of those fit the budget. Their least ENC at tt is 175.0 e-, below the sweep's 195.7 e-, but the forward evaluation checks neither the window nor the filter's terms. We ran the plan's window, switch and filter checks and its ENC at ss (`plan.check_points`, `plan.filter_reasons` and `plan.evaluate_corner` on the same tables, `rbias` at 22.07 MΩ) on the 200 best points of that run's `build/plan/forward.csv`:

- 180 have an empty window, 159 of them with the floor at ff and 100 °C against the top at ss and -40 °C. 116 of the 180 have the load at L = 4 µm and 61 at 3 µm, and 106 have a load gm/ID below 12 S/A, whose second-stage vdsat raises the floor.
- 13 have a filter term above 8 e- at tt.
- 7 pass. The best has 187.6 e- at tt and 224.1 e- at ss, with the pair at 15.0 S/A and 0.5 µm, the load at L = 3 µm and 17.0 S/A, and the tail group at 1.5 µm and 13.9 S/A.

That point lies off the sweep's grid (tail gm/ID up to 12 S/A, tail L of 1 and 2 µm, load gm/ID 15 and 18 S/A) and gains 4.2 e- at ss against the sweep's best of 228.3 e-, before its fingers are rounded.

## Open points

- The design target of 150 e- at ss is missed by 79.0 e-, set by the mirror load's flicker noise. The forward evaluation finds 4.2 e- at ss off the sweep's grid, far less than the load's term.
- The `vref_sh` term is computed at tt and held at ss.
- The plan evaluates the margins at tt only. `signoff run` measures them at tt, ss and ff.
- The loop model of the calibration (`loopcalc`) still lets Cgd of m7 feed back through the `pbias` diode, while `cbias` now holds the gate of m7. The plan's own model drops that term.
- The window check uses the table's vdsat as the saturation edge, which is conservative in weak inversion.

## Shaper

The plan sizes every device of `shaper` with the names of its template. Rs and Rf are chains of one res_xhigh_po_0p35 segment. The plan takes the fewest segments whose ratio lies within 1 % of the ratio for 10 mV/fC and the length of one segment of Rs from a table of the segment's resistance against its length (the xhigh_po segment study in the Studies note). That table reaches 160 µm, and every xhigh_po chain that the plan sizes is drawn in segments of at most that length (`rbias` 157.59 µm, the reference filters 151.73 µm and 150.74 µm, the divider of `vref_sh` 142.61 µm and 145.70 µm). Cd and Cd2 are each drawn as a fixed part of 0.73 of their nominal and three binary-weighted segments of 0.077, so C(code) = Cnom·(0.73 + 0.077·code) with the nominal between codes 3 and 4. A part larger than one 30 µm square is split into equal squares.

Two figures of the extracted `front` enter the passives. The pulse bench on the extracted `front` at tt, on the sizes before they were added, found the peak 1.166 times Rs·Cd after the charge (code 2) and a gain of 0.901 of (Rf/Rs)/(e·Cf). The CSA's and the shaper amplifier's own time constants and the wiring capacitance across Cf and Cd2 set both. The plan therefore takes Cnom = τ/(1.166·R) and the ratio e·Cf·10 mV/fC/0.901, so that the trim's middle lands on 1 µs and the gain on 10 mV/fC at tt after extraction. Both figures are `peaking_over_tau` and `gain_over_ideal` in `design/plan.toml`.

The amplifier is found by a search over the pair's gm/ID (12 to 24 S/A) and L (0.5 to 4 µm), the pfet load's gm/ID (8 to 18 S/A) and L (0.5 to 2 µm, shared with ms6 at the same current density), the second-stage current (8 to 32 µA) and Rz·gm6 (1 and 1.5). ms5 and ms7 mirror the m8 diode of `csa_amp` finger for finger, so the tail takes the rest of the 50 µA share in 2 µA fingers. For each candidate the plan:

- draws Cc as the greatest MiM of at most 3.6 pF (two 30 µm squares) whose crossover at unity feedback stays at 2 MHz or above at every corner, and Rz as the candidate's Rz·gm6 divided by gm6 at tt, but at least one segment of the shortest length that Magic draws clean (0.6 µm, 4.21 kΩ; a 0.5 µm segment fails its rule P+poly.1a),
- holds the phase margin at unity feedback to 60° at every corner at 1.60 V, with the whole Cd2 at code 7 and capacitors high plus 0.1 pF for the discriminator at `out`, and Rz at each corner's resistor factor,
- holds the slew of both stages to twice the steepest slope of the largest pulse,
- computes the amplifier's ENC term from its own devices in the shaper's closed loop with `csa_out` held, integrated from 1 Hz to 100 MHz like the noise bench, over the 10 fC peak.

The candidates are then taken in order of that term, and the first whose exact `vref_sh` window is at least 0.12 V wide and whose loop holds at the window's nominal is kept. The window is evaluated at 1.60 V on a 1 mV grid at every corner with a table. Its top is the least of three bounds: the pair must keep its VDS 50 mV over vdsat under the pfet mirror (vdd - VSG3 + VGS1 - vdsat1), the Cd/Rs node (`vref_sh` plus the 0.565 V step of 50 fC at cap low) must stay within 0.4 V above vdd, and the output at `vref_sh` must keep ms6 saturated with 70 dB of open-loop gain. Its bottom is the lowest output at which ms7 stays saturated with 70 dB, plus the 0.625 V pulse of 50 fC at 12.5 mV/fC, or the tail's saturation, whichever is higher. The nominal sits at the geometric middle of the window left by every corner, and a corner with no level fails naming it.

Each switch is sized from the lvt on-resistance sweep at 1.60 V to 0.8 of its limit over its node's whole range at every corner, because the sweep's finger is 5 µm and narrower switches are scaled from it. Of the pfet-to-nfet width ratios 1 to 3, the one of least gate area is kept. The drawn switches are then held to the limits themselves, and the plan fails naming the switch and the corners where one is above.

### Chosen shaper

From `make plan` on commit d410af6 (figures also in `build/plan/plan.md`).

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
| mtdn, mtdp | 1.85 µm / 0.15 µm, 3.70 µm / 0.35 µm | |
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
| Cd segment (mtdn, mtdp) at `csa_out` | 0.113 to 0.861 | 10 | 2.82 | 3.55 | 2.11 | 7.96 | 1.75 |
| Cd2 segment (mtfn, mtfp) at vm | 0.901 to 1.027 | 30 | 10.44 | 12.61 | 8.21 | 22.01 | 7.65 |
| feedback reset (mrfn, mrfp) at `out` | 0.276 to 1.027 | 50 | 16.27 | 19.46 | 12.93 | 38.14 | 12.06 |
| input reset (mrx) at the Cd/Rs node | 0.901 to 1.592 | 50 | 21.73 | 26.22 | 17.26 | 38.86 | 17.66 |

The `csa_out` range runs from the lowest to the highest reset level of the planned `vref_csa` spread plus the 50 fC step, vm over the `vref_sh` window, `out` from the window's bottom less the pulse to its top, and the Cd/Rs node from the window's bottom to its top plus the step.

### Noise of the shaper

The drawn Rs and Rf give 49.9 e- and the amplifier 73.2 e- at tt, within the 195.7 e- at 2 pF of the whole channel (section ENC terms). The amplifier's term is large because its own noise reaches `out` with a noise gain near 1 from 1 Hz up to the loop's crossover, and above it the second stage's noise sees the output's impedance of about 1/gm6 up to 100 MHz, where only the discriminator's input loads `out`. Of the 73.2 e-, the pair gives 50.2 e-, the load 25.7 e-, ms6 26.8 e- and ms7 38.1 e- (each alone). A larger Cc lowers the first stage's part, and the second stage's part falls only with more capacitance at `out`. The shaper amplifier study at tt (Studies, run on these sizes) gives 74.0 e- from .noise with the switches and the m8 diode included, a 10 fC peak of 109.5 mV at code 4 for an ideal `csa_out` step of 100 mV, and no excursion above the baseline after the pulse.

The m8 diode's noise reaches `out` through ms7 with the mirror ratio of 12, but the gates at `nbias` (6.8 pF of ms5, ms7, m8 and m9 in the sizes) with gm8 of 23.5 µS filter it above about 0.55 MHz, and the loop holds `out` below that, so the plan leaves it out. The shaper amplifier study keeps m8's noise, and its figure agrees with the plan's term within 2 %.

### Open points of the shaper

- The discriminator's input at `out` is taken as 0.1 pF until it is built. It enters the phase margin and the amplifier's ENC term.
- The `vref_sh` window of 0.901 V to 1.027 V (a ratio of 1.14) is narrow for a reference. `shaper_reference` fits it with a margin of 4.4 mV at the bottom and 5.0 mV at the top (section Reference of vref_sh), so a change of the shaper amplifier that narrows the window needs that reference sized again.
- Rz sits at the shortest segment that Magic draws clean, above the candidate's Rz·gm6 at tt.

## Reference of vref_csa

The plan also sizes `csa_reference`, the vss-referred source of `vref_csa`. An nfet_01v8 copy of the 2 µA `ibias` diode (W 5 µm, L 8 µm, mr1, matched to m8) sits under a cascode mr1c of four nfet_01v8_lvt fingers (W 5 µm, L 0.5 µm) whose gate is also on `nbias`. The lvt device's lower threshold holds the drain of mr1 near 0.2 V, so mr1 no longer sees the supply and the cascode needs no bias branch and no pin. The copy feeds a pfet_01v8 mirror (W 5 µm, L 4 µm, mr2 and mr3), whose output flows into one xhigh_po segment of 13.21 µm (97.2 kΩ) to vss. Because mr1 sits at a lower drain voltage than the m8 diode, the copied current is 0.972 of the `ibias` current at tt and 1.60 V, and the plan draws the level resistor for the nominal `vref_csa` of 0.1886 V with that ratio. The level reaches `vref_csa` through 9 segments of 151.73 µm (10.07 MΩ) into eight MiM squares of 28.35 µm to vss (13.0 pF), so R·C² is 1.70·10⁻¹⁵ Ω·F². The reference draws 4 µA from `vdd`.

| Port | Direction | Description |
|---|---|---|
| `vref_csa` | analog out | filtered level, observation only in `front` |
| `nbias` | analog in | gate and drain of the m8 diode of `csa_amp` |
| `vdd`, `vss` | supply | |

### Corners

The sizes are those of `make plan` on commit d410af6. The reference corners study runs the schematic of those sizes with nominal passives at each corner's temperature, at 1.60 V and at a second supply (decks `csa_reference_corners_tt.sp`, `_ss.sp`, `_ff.sp`, `_ss_cold.sp` and `_ff_hot.sp` under Studies). The ripple is the level's response to 1 V at 100 kHz on `vdd`, and the margins are VDS - VDSAT.

| Corner | Supply (V) | Level (V) | Copy ratio | Ripple before filter (dB) | Ripple at `vref_csa` (dB) | mr1 margin (V) | mr1c margin (V) | mr3 margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 1.60 | 0.1890 | 0.972 | -52.3 | -90.6 | 0.060 | 0.108 | 1.22 |
| tt 27 °C | 1.80 | 0.1893 | 0.974 | -55.1 | -93.4 | 0.063 | 0.305 | 1.42 |
| ss 100 °C | 1.60 | 0.1890 | 0.972 | -52.5 | -90.8 | 0.044 | 0.159 | 1.19 |
| ss 100 °C | 1.95 | 0.1896 | 0.975 | -55.3 | -93.6 | 0.049 | 0.505 | 1.54 |
| ff -40 °C | 1.60 | 0.1885 | 0.969 | -50.7 | -89.0 | 0.076 | 0.064 | 1.25 |
| ff -40 °C | 1.95 | 0.1890 | 0.972 | -56.2 | -94.5 | 0.082 | 0.408 | 1.60 |
| ss -40 °C | 1.60 | 0.1874 | 0.964 | -48.6 | -86.9 | 0.060 | 0.056 | 1.25 |
| ss -40 °C | 1.95 | 0.1880 | 0.967 | -55.4 | -93.7 | 0.066 | 0.401 | 1.60 |
| ff 100 °C | 1.60 | 0.1902 | 0.978 | -53.8 | -92.1 | 0.061 | 0.167 | 1.20 |
| ff 100 °C | 1.95 | 0.1907 | 0.981 | -56.2 | -94.5 | 0.066 | 0.513 | 1.55 |

Before the filter the level rejects supply ripple by 48.6 dB or more, against the 40 dB that the architecture asks for. The first cut without the cascode gave 35.9 dB at ss and -40 °C. The worst case is ss at -40 °C and 1.60 V, where the mirror's gate leaves mr1c only 56 mV above its VDSAT. The remaining ripple comes mostly through the output conductance of mr3, whose drain stays at the level while its source follows `vdd`.

### Spread

`reference.spread` gives the reference's lowest and highest level per volt of nominal at a corner, and the plan's window check uses it. It multiplies these terms:

- the resistor corner (±15 %, high at ss and ss_cold, low at ff and ff_hot),
- the model card's temperature factor of xhigh_po from 25 °C, applied by hand because ngspice leaves it out,
- the mismatch at 3σ of the copied current and of the level resistor, taken together,
- the copy's residual of ±1 %, which covers the copy ratio's departure from 0.972 over the corners and from 1.60 V to 1.95 V in the table above,
- the ±5 % tolerance of the `ibias` current.

The mismatch of the copied current takes the kit's Vth matching constants (3.356 mV·µm for nfet_01v8 and 5.856 mV·µm for pfet_01v8), applied to each device as the constant over the root of its area, for m8 against mr1 and mr2 against mr3. With the highest gm/ID of each pair over the corners (13.9 S/A for m8 and 10.2 S/A for mr2, from the corners study at ff and -40 °C) it is 6.5 % at 3σ. The level resistor's mismatch takes the kit's xhigh_po constant (4.64 % over the root of W·L in µm) for the least level resistor that the plan draws (80 kΩ, 10.88 µm), 7.1 % at 3σ. Together they give 9.6 % at 3σ.

The mismatch study (`csa_reference_mismatch.sp` under Studies, 40 samples of the kit's `tt_mm` section with seeds 1000 to 1039, on the sizes of commit d410af6) measures both at tt and 1.60 V:

| Figure | Hand, at the tt gm/ID of the corners study and the drawn 13.21 µm segment (σ) | Samples (σ) | Samples, lowest and highest against their mean |
|---|---|---|---|
| copied current | 1.84 % | 1.65 % | -3.4 % and +2.7 % |
| level | 2.84 % | 2.25 % | -4.0 % and +5.4 % |

The hand figures lie 12 % and 26 % above the samples.

At the plan's chosen point (`make plan` on commit d410af6) the window's top at ss and -40 °C (0.300 V) and its floor at ff and 100 °C (0.112 V) then allow a nominal from 0.187 V to 0.191 V. The nominal at the geometric middle is 0.1889 V. The pulse and supply benches of the signoff run on commit d410af6 measure 0.1891 V and 0.1893 V at tt, 0.2171 V and 0.2173 V at ss, and 0.1604 V and 0.1607 V at ff. signoff's ss and ff corners set the resistors 15 % high and low, which the corners study leaves nominal.

## Reference of vref_sh

`shaper_reference` is the vss-referred source of `vref_sh`, placed in `front` as `xshref`. An nfet_01v8 copy of the 2 µA `ibias` diode (mh1, W 5 µm, L 8 µm, the geometry of m8) feeds a pfet_01v8 mirror (mh2 of two fingers and mh3 of four, W 5 µm, L 8 µm), so about 4 µA flows into the level node. There an nfet_01v8 (mh4, W 5 µm, L 8 µm) works as a VGS multiplier. Its gate sits on the tap of an xhigh_po divider from the level to vss, so the level is VGS of mh4 times (1 + Rhupper/Rhlower). The ratio of two chains of the same resistor sets the level, and the sheet value and its temperature factor enter only through the 0.1 µA that the divider takes from mh4. A MiM across Rhupper (chcomp) cancels the pole at the tap, so the loop has one pole at the level. The level reaches `vref_sh` through an xhigh_po chain into a MiM to vss. The cell draws 5.9 µA to 6.0 µA.

| Port | Description |
|---|---|
| vref_sh | the filtered level, to the shaper's non-inverting input |
| nbias | the gate and drain of the m8 diode of `csa_amp` (front's `ibias`) |
| vdd, vss | supply |

mh4 runs at about 0.78 µA/µm. Its zero-temperature-coefficient density at L = 8 µm lies near 1.6 µA/µm, which needs about 8 µA, so mh4 keeps some of the negative temperature coefficient of VGS. That drift sets most of the spread, from ss at -40 °C at the top to ff at 100 °C at the bottom.

The plan takes the window from the shaper's amplifier and draws the divider so that the middle of the spread over the corners sits at the window's geometric middle. At each corner's temperature it takes VGS of mh4 from the tables at its current, which is the mirror's copy at 1.60 V (mh1 and mh3 at their own drain voltages) less the divider's current at the corner's resistor factor. `ibias` goes to ±5 %, and the mismatch enters at 3σ from the drawn areas and the kit's coefficients (the copy against m8 and the pfet mirror through 1/(gm/ID) of mh4, the threshold of mh4, and the ratio of the chains). The whole spread must lie 3 mV inside the window at every corner, and the plan fails naming the corner and the bound otherwise.

| Part | Size |
|---|---|
| mh1, mh4 (nfet_01v8) | 1 × 5 µm / 8 µm each |
| mh2, mh3 (pfet_01v8) | 2 and 4 × 5 µm / 8 µm |
| rhupper, rhlower | 2 segments of 142.61 µm (2.10 MΩ), 7 segments of 145.70 µm (7.52 MΩ), ratio 1.2797 |
| chcomp | 1 square of 22.21 µm (1.0 pF) |
| rhfilter, chfilter | 9 segments of 150.74 µm (10.0 MΩ), 6 squares of 28.72 µm (10.0 pF) |

The sizes and the plan's levels are those of `make plan` on commit d410af6, with the window 0.901 V to 1.027 V. The study's levels and ripple come from the shaper_reference corner decks (Studies) on those sizes at 1.60 V, with the kit's corner sections and nominal resistors.

| Corner | Plan, lowest (V) | Plan, nominal (V) | Plan, highest (V) | Study (V) | Ripple before / after the filter (dB) |
|---|---|---|---|---|---|
| tt | 0.9504 | 0.9645 | 0.9786 | 0.9642 | -41.5 / -77.4 |
| ss at 100 °C | 0.9491 | 0.9645 | 0.9800 | 0.9637 | -42.3 / -76.7 |
| ff at -40 °C | 0.9538 | 0.9668 | 0.9794 | 0.9668 | -40.5 / -77.8 |
| ss at -40 °C | 0.9967 | 1.0095 | 1.0220 | 1.0088 | -39.1 / -76.5 |
| ff at 100 °C | 0.9054 | 0.9205 | 0.9354 | 0.9211 | -42.9 / -77.3 |

- The whole spread is 0.9054 V to 1.0220 V, 4.4 mV inside the window's bottom and 5.0 mV inside its top. The plan's nominal levels and the study agree within 1 mV.
- The plan's 3σ mismatch is 6.4 mV at tt. The mismatch deck gives σ = 2.03 mV (3σ = 6.1 mV) over 40 samples at tt, with levels from 0.9603 V to 0.9689 V.
- At 1.80 V (1.95 V at ff) the ripple before the filter is -44.5 dB to -45.7 dB.
- A 5 % step of the reference current moves the level by 6.1 mV to 8.7 mV and settles without overshoot at every corner (the corner decks).
- The pulse and supply benches of the signoff run on commit d410af6 measure `vref_sh` at 0.9646 V and 0.9656 V at tt, 0.9644 V and 0.9652 V at ss, and 0.9669 V and 0.9681 V at ff.

The noise of `vref_sh` reaches `out` with the shaper's noise gain 1 + Zf/Zi, which is 1 at low frequency and peaks at 2.5 near 186 kHz. The plan integrates the level's noise and 4kT·R of the filter chain through the filter's pole and that gain from 1 Hz to 100 MHz, over the peak of 10 mV/fC. The term is 24.9 e- at tt (`make plan` on commit d410af6), within the reference's share of 25 e- in `design/plan.toml`. The noise deck (Studies), with the xhigh_po noise restored and an ideal shaper of the same Rs, Rf and time constants, gives 24.4 e- on the same sizes. The filter's corner lies at 1.6 kHz.

### Open points of the reference of vref_sh

- The cell draws 6 µA, while the bias mirrors and references have about 4 µA left of their 20 µA share. With mh4 at 2 µA the spread over the corners (about 1.15:1 with `ibias` at ±5 %) would not fit the window of 1.14:1.
- Before the filter the ripple at ss, -40 °C and 1.60 V is -39.1 dB, short of the 40 dB that the architecture asks for. It comes through the output conductance of the copy mh1, whose drain sits only about 0.3 V above vss there. After the filter it is -76.5 dB or lower at every corner.
- The cell takes 23,437 µm² in the signoff run on commit d410af6, because its chains run in bands under the shaper (the note on the CSA amplifier and feedback cell, section Layout).
