# Calibration of the CSA equations

Before a sizing script relies on the design equations of the CSA, they are held against ngspice, the way Section III of *Practical Aspects of Script-Based Analog Design Using Precomputed Lookup Tables* does it. `make calibrate` runs a fixed set of points of two models, predicts the unity-gain frequency and phase margin of the reset-open loop with equations (1) and (2) of the reference, and predicts the ENC of the CSA with a series-plus-flicker equation. The refined equations must agree with ngspice within 10 % on fu, 5° on PM and 20 % on ENC. A point that misses stands in `signoff/pending` as `calibration:miss:POINT`, and `make calibrate` fails on any miss that is not listed there, on a listed point that no longer misses, on a point that cannot be simulated and on a missing table.

## Models

- **VCCS model.** The high-level model of Fig. 3 of the reference (gm1 into R1 and C1, gm2 into R2 and C2, Cc between the stage outputs) stands in for `csa_amp`, and Cf with the reset path stands in for `csa_fb`. `benches/vccs_loop.sp.j2` renders it and appends the loop bench `benches/loop.sp`, so Cdet, the 1 GH DC path and the Tian probe are the bench's own. The input capacitance of the pair is an extra capacitor Cin at `in`.
- **Transistor netlist.** A transistor point is `design/sizes.json` with the changes it lists, rendered through the cell templates and run in the same loop bench. An .op in that run prints every device's gm, gds, capacitances, current and terminal voltages. From them the tool forms gm1, R1, C1, gm2, R2, C2, Cc and Cin (C1 and C2 hold the device capacitances at each node, Cc the gate-drain capacitance of the second stage, and Cf in series with Cdet and Cin loads the output). The same parameters are also formed from the tt lookup tables at each device's simulated current, VDS and VSB, and the high-level model is simulated at the transistor point's parameters.

## Equations

Equations (1) are ωu = β·gm1/Cc, ωp2 = gm2/C2 and PM = 90° - atan(ωu/ωp2), with β = Cf/(Cf + Cdet + Cin) and C2 including Cf·(1 - β).

The refined set carries:

- ωu of equation (2), β·gm1·R1·gm2·R2 / (R1·(C1 + Cc·(1 + gm2·R2)) + R2·(C2 + Cc)), whose denominator is also the dominant time constant.
- the second pole gm2·Cc / (C1·C2 + Cc·(C1 + C2)), the pole split of the same denominator. The second-pole expression as printed in our copy of the reference reads gm2/C1 · 1/(1 + (C2 + Cc)/C1), which is gm2/(C1 + C2 + Cc). It does not reduce to gm2/C2 for a small C1, and at the first-cut design point it gave 39 MHz against 281 MHz for the pole split, so it is not used.
- the Miller zero gm2/Cc in the right half plane. It cost 6.2° at the first-cut design point, the largest term after the second pole there.
- the crossover of the two-pole, one-zero loop gain in place of its gain-bandwidth product, and the phase of all three terms at that crossover. With the gain-bandwidth product alone, fu was 7 % to 8 % low at the points of least margin on the first-cut sizes, because the Miller zero lifts the gain near the crossover.
- for transistor points, the mirror load's doublet, a pole at gm3/Cm and a zero at twice that. The planned load (L = 2 µm, 37 fingers a side) puts the pole near 54 MHz. Without the doublet small_cc, whose crossover is near 29 MHz, missed by 11.8°.

The pair's gate-drain zero is left out. It sits near 1.6 GHz on the first-cut sizes.

## Points

`design/calibration.toml` holds the design point at Cdet 2 pF and 5 pF for each model and, for each model, three points at which (1) and (2) differ by 8° or more, where a well-compensated CSA alone cannot tell them apart. The tool fails when fewer than three such points remain for a model.

| Point | Model | Change from the design point |
|---|---|---|
| design_2p, design_5p | transistor | none, Cdet 2 pF and 5 pF (ENC at both) |
| small_cc | transistor | Cc cut to an eighth |
| half_cc | transistor | Cc cut to a half |
| low_second_stage | transistor | second stage at a third of its current, one finger each |
| wide_second_stage | transistor | second-stage input about three times as wide at the same current, more C1 |
| vccs_design_2p, vccs_design_5p | VCCS | the design point's parameters, rounded from its operating point |
| vccs_small_cc | VCCS | Cc cut to an eighth |
| vccs_low_gm2 | VCCS | second stage at a quarter of its current |
| vccs_large_c1 | VCCS | three times C1 |

## Table I of our design point

From the `make calibrate` run of 25 December 2026 on the sizes of the design plan (tt, 27 °C, 1.8 V, `vref_csa` at the plan's 0.19 V, Cdet 2 pF, 11 points in 13 s on 8 cores).

| | Calculated using (1) | Calculated using (2) | (2) from the tables | VCCS simulation | Transistor simulation |
|---|---|---|---|---|---|
| fu (MHz) | 4.900 | 4.504 | 4.514 | 4.519 | 4.478 |
| PM (deg) | 89.2 | 73.0 | 72.2 | 75.4 | 73.0 |

As in the reference, (1) predicts a margin far too high (here by 16.2°), and (2) lands on the simulation. The VCCS column has no mirror doublet, so it sits 2.4° above the transistor netlist.

## Results

Every point of the same run passes. The largest errors of the refined set against its own simulation are -3.3 % on fu (small_cc) and -2.7° on PM (vccs_low_gm2, 36.5° against 39.3°). Every point at Cdet 2 pF differs between (1) and (2) by 8° or more (from 14.1° at vccs_design_2p to 51.5° at low_second_stage); at 5 pF they differ by 6.4° (transistor) and 5.5° (VCCS). The planted fault `tests/faults/first_order_pm.patch`, which swaps in the first-order margin, makes small_cc miss by 41.5° (84.6° against 43.1°) and is caught in the fault stage of `signoff run`. On the first-cut sizes, before the plan, the same set passed as well, with Table I at 89.4°, 83.2° and 82.8° for (1), (2) and the transistor netlist.

## ENC

The ENC equation takes gm, the thermal noise (gamma) and the flicker PSD at 1 Hz with its exponent from the tables, at each device's simulated current. With the CR-RC weighting at τ = 1 µs, normalised to the peak of a step, a charge PSD S_Q(f) = W + F·f^-α gives ENC² = e²·(W/(8τ) + F·(2πτ)^(α-1)·B((3-α)/2, (1+α)/2)/2)/q². The terms are:

- input pair and mirror load: each drain current PSD times (Ct/gm1)², with Ct = Cdet + Cin + Cf + the xhigh_po capacitance at `in`.
- tail: the tail current moves the pair's common source by i/(gm1a + gm1b), and the gate-source and gate-well capacitance of the pair's side at `in` turns that into charge. This term does not grow with Cdet.
- bias mirrors and the bias filter: the noise voltage of m10, m9 and m8 at `pbias` reaches the gate of the tail m5 through the filter's pole 1/(1 + s·τf), τf = (Rbias + 1/gm10)·(Cbias + the gate capacitance of m5 and m7), and the tail turns it into charge as above. The thermal noise 4kT·Rbias of `rbias` takes the same path. Rbias is the sized value and Cbias the MiM capacitance of the operating point. With the pole the CR-RC weighting stays in closed form (white noise keeps 1/(1 + τf/τ)² of its weight).
- Rrst: with the reset open, the Rrst ladder is open at the switch, and its noise current into the held input is 4kT·ω²·ΣR·C², a white charge PSD.
- the second stage (m6, m7) and the off switch are not carried here (the plan carries the second stage up to the loop bandwidth).

The bench `benches/enc.sp` runs `csa_amp` and `csa_fb` with the reset open, the 1 GH DC path, a noiseless CR-RC of ideal buffers and `noisy=0` resistors, and a 2 fC injection for the gain. It includes `benches/xhigh_po_noise.spice` before the kit's library to restore the body noise of every xhigh_po segment (Rrst in `csa_fb` and `rbias` in `csa_amp`) and fails unless every segment of both cells shows its restoring resistor.

The loop bench instances the drawn `csa_reference` beside the CSA, so the transistor points include its netlist, and the VCCS points stand in for it with a source at `vref_csa`. The operating point of every device is printed to a file of its own (`op_values.txt` in the point's folder) rather than into the log, because ngspice's unbuffered warnings can split a line of the buffered log.

With the bias filter, from `make calibrate` run on the sizes of the plan in the design plan note (Chosen point), before they were committed:

| Point | Equation (e-) | .noise (e-) | Difference |
|---|---|---|---|
| design_2p | 166.4 | 164.3 | +1.2 % |
| design_5p | 373.7 | 358.2 | +4.3 % |

Per device at Cdet 2 pF (.noise against equation, e-): m3a 102.5 against 104.7, m3b 104.6 against 104.7, m1a 58.1 against 53.2, m1b 46.0 against 53.2, rbias 8.3 against 7.8, m5 7.2 against 6.7, Rrst 2.1 against 2.2, m8 0.9 against 0.9, m9 0.4 against 0.4, m10 0.3 against 0.3. The second stage gives 4.0 e- (m6) and 1.8 e- (m7) in .noise, and the heads of `rbias` 0.2 e-. The same run misses on the point low_second_stage, where PM from the tables is 30.0° against 37.3° simulated (-7.3°) with the tail group at L = 2 µm. That miss is not on the pending list yet.

Before the bias filter, on the sizes of the first plan:

| Point | Equation (e-) | .noise (e-) | Difference |
|---|---|---|---|
| design_2p | 191.8 | 189.8 | +1.0 % |
| design_5p | 405.4 | 390.5 | +3.8 % |

Per device, from the same run at Cdet 2 pF (.noise against equation, e-): m3a 106.1 against 107.6, m3b 107.9 against 107.6, m8 71.3 against 73.6, m1a 60.9 against 56.9, m1b 51.7 against 56.9, m9 33.1 against 32.9, m10 24.8 against 24.7, m5 6.6 against 6.0, Rrst 2.2 against 2.2. The second stage gives 4.1 e- (m6) and 2.2 e- (m7) in .noise.

On the first-cut sizes, with `vref_csa` at 0.4 V, the same bench gave 348.6 e- at 2 pF against 345.3 e- from the equation. The mirror load's flicker noise was about 310 e- of that, and the 2 µA bias diode m8, which reaches the tail with a current gain of 70, about 100 e-. The design plan sized the load for its flicker noise and filters the tail gate (see the design plan note), which takes the bias chain from about 80 e- to about 1 e-.

## Hazards

- The calibration runs at tt only. The tables of every corner exist, and the plan evaluates its points at all of them.
- The cell templates write no drain and source areas, so the schematic netlists carry almost no junction capacitance while the tables do. The effect on C1 and C2 shows as the small gap between the op-data and table columns.
- ngspice applies no temperature coefficient to the xhigh_po body, so neither the benches nor the restored noise follow the resistor's drift with temperature.
- The restoring resistor of `benches/xhigh_po_noise.spice` sits across the whole segment, heads included, so it overstates the noise by about Rhead/Rbody (+0.16 % in V/√Hz for a 19.39 µm segment of 0p35). It carries the nominal body value, so a Monte Carlo noise run restores the nominal noise. An `m=` on an xhigh_po instance is a fatal error with the wrapper, which the project's netlists never write.
