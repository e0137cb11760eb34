# Calibration of the CSA equations

Before a sizing script relies on the design equations of the CSA, they are held against ngspice, the way Section III of *Practical Aspects of Script-Based Analog Design Using Precomputed Lookup Tables* does it. `make calibrate` runs a fixed set of points of two models, predicts the unity-gain frequency and phase margin of the reset-open loop with equations (1) and (2) of the reference, and predicts the ENC of the CSA with a series-plus-flicker equation. The refined equations must agree with ngspice within 10 % on fu, 5° on PM and 20 % on ENC. A point that misses stands in `signoff/pending` as `calibration:miss:POINT`, and `make calibrate` fails on any miss that is not listed there, on a listed point that no longer misses, on a point that cannot be simulated and on a missing table.

## Models

- **VCCS model.** The high-level model of Fig. 3 of the reference (gm1 into R1 and C1, gm2 into R2 and C2, Cc between the stage outputs) stands in for `csa_amp`, and Cf with the reset path stands in for `csa_fb`. `benches/vccs_loop.sp.j2` renders it and appends the loop bench `benches/loop.sp`, so Cdet, the 1 GH DC path and the Tian probe are the bench's own. The input capacitance of the pair is an extra capacitor Cin at `in`.
- **Transistor netlist.** A transistor point is `design/sizes.json` with the changes it lists, rendered through the cell templates and run in the same loop bench. An .op in that run prints every device's gm, gds, capacitances, current and terminal voltages. From them the tool forms gm1, R1, C1, gm2, R2, C2, Cc and Cin (C1 and C2 hold the device capacitances at each node, Cc the gate-drain capacitance of the second stage, and Cf in series with Cdet and Cin loads the output). The same parameters are also formed from the tt lookup tables at each device's simulated current, VDS and VSB, and the high-level model is simulated at the transistor point's parameters.

## Equations

Equations (1) are ωu = β·gm1/Cc, ωp2 = gm2/C2 and PM = 90° - atan(ωu/ωp2), with β = Cf/(Cf + Cdet + Cin) and C2 including Cf·(1 - β).

The refined set carries:

- ωu of equation (2), β·gm1·R1·gm2·R2 / (R1·(C1 + Cc·(1 + gm2·R2)) + R2·(C2 + Cc)), whose denominator is also the dominant time constant.
- the second pole gm2·Cc / (C1·C2 + Cc·(C1 + C2)), the pole split of the same denominator. The second-pole expression as printed in our copy of the reference reads gm2/C1 · 1/(1 + (C2 + Cc)/C1), which is gm2/(C1 + C2 + Cc). It does not reduce to gm2/C2 for a small C1, and at our design point it gives 39 MHz against 281 MHz for the pole split, so it is not used.
- the Miller zero gm2/Cc in the right half plane. It costs 6.2° at the design point, the largest term after the second pole.
- the crossover of the two-pole, one-zero loop gain in place of its gain-bandwidth product, and the phase of all three terms at that crossover. With the gain-bandwidth product alone, fu is 7 % to 8 % low at the points of least margin (low_second_stage and vccs_low_gm2), because the Miller zero lifts the gain near the crossover.

The mirror doublet and the pair's gate-drain zero are left out. By the loop hand calculation of `tests/test_loop_bench.py` (mirror pole near 520 MHz, pair zero near 1.6 GHz) they cost about 0.4° at the design point and about 3° at small_cc, whose crossover is near 36 MHz, where the refined set is 2.3° high.

## Points

`design/calibration.toml` holds the design point at Cdet 2 pF and 5 pF for each model and, for each model, three points at which (1) and (2) differ by 8° or more, where a well-compensated CSA alone cannot tell them apart. The tool fails when fewer than three such points remain for a model.

| Point | Model | Change from the design point |
|---|---|---|
| design_2p, design_5p | transistor | none, Cdet 2 pF and 5 pF (ENC at both) |
| small_cc | transistor | Cc cut to an eighth |
| low_second_stage | transistor | second stage at 10 µA instead of 40 µA |
| half_second_stage | transistor | second stage at 20 µA |
| wide_second_stage | transistor | second-stage input four times as wide at the same current, more C1 |
| vccs_design_2p, vccs_design_5p | VCCS | the design point's parameters, rounded from its operating point |
| vccs_small_cc | VCCS | Cc cut to an eighth |
| vccs_low_gm2 | VCCS | second stage at a quarter of its current |
| vccs_large_c1 | VCCS | C1 of 0.6 pF |

## Table I of our design point

From the `make calibrate` run of 25 December 2026 on the first-cut sizes (tt, 27 °C, 1.8 V, Cdet 2 pF, 11 points in 17 s on 8 cores).

| | Calculated using (1) | Calculated using (2) | (2) from the tables | VCCS simulation | Transistor simulation |
|---|---|---|---|---|---|
| fu (MHz) | 5.130 | 4.859 | 4.921 | 4.864 | 4.793 |
| PM (deg) | 89.4 | 83.2 | 82.8 | 83.2 | 82.8 |

As in the reference, (1) predicts a margin several degrees too high, and (2) lands within half a degree of the simulation.

## Results

Every point of the same run passes. The largest errors of the refined set against its own simulation are +2.2 % on fu (wide_second_stage) and +2.3° on PM (small_cc, 75.4° against 73.1°). The separating points differ between (1) and (2) by 10.0° (small_cc), 23.4° (low_second_stage) and 12.2° (half_second_stage) for the transistor netlist, and by 10.2°, 23.4° and 8.6° for the VCCS model. The planted fault `tests/faults/first_order_pm.patch`, which swaps in the first-order margin, makes small_cc miss by 12.4° and is caught in the fault stage of `signoff run`.

## ENC

The ENC equation takes gm, the thermal noise (gamma) and the flicker PSD at 1 Hz with its exponent from the tables, at each device's simulated current. With the CR-RC weighting at τ = 1 µs, normalised to the peak of a step, a charge PSD S_Q(f) = W + F·f^-α gives ENC² = e²·(W/(8τ) + F·(2πτ)^(α-1)·B((3-α)/2, (1+α)/2)/2)/q². The terms are:

- input pair and mirror load: each drain current PSD times (Ct/gm1)², with Ct = Cdet + Cin + Cf + the xhigh_po capacitance at `in`.
- tail: the tail current moves the pair's common source by i/(gm1a + gm1b), and the gate-source and gate-well capacitance of the pair's side at `in` turns that into charge. The bias mirrors (m10, m9, m8) reach the tail through their mirror ratios. This term does not grow with Cdet.
- Rrst: with the reset open, the Rrst ladder is open at the switch, and its noise current into the held input is 4kT·ω²·ΣR·C², a white charge PSD.
- the second stage (m6, m7) and the off switch are not carried. The .noise run gives them 6 e- and 2 e- at 2 pF.

The bench `benches/enc.sp` runs `csa_amp` and `csa_fb` with the reset open, the 1 GH DC path, a noiseless CR-RC of ideal buffers and `noisy=0` resistors, and a 2 fC injection for the gain. It includes `benches/xhigh_po_noise.spice` before the kit's library to restore the body noise of every xhigh_po segment and fails unless every segment shows its restoring resistor.

| Point | Equation (e-) | .noise (e-) | Difference |
|---|---|---|---|
| design_2p | 345.3 | 348.6 | -1.0 % |
| design_5p | 766.5 | 763.5 | +0.4 % |

Per device, from the same run at Cdet 2 pF (.noise against equation, e-): m3a 222.1 against 221.8, m3b 228.3 against 222.0, m8 102.1 against 102.5, m1a 65.3 against 62.0, m1b 57.1 against 62.0, m9 45.8 against 45.7, m10 19.8 against 20.1, m5 6.0 against 5.3, Rrst 2.2 against 2.2.

The first-cut CSA is over the 300 e- limit. The mirror load's flicker noise gives about 310 e- of the 349 e-, and the 2 µA bias diode m8 reaches the tail with a current gain of 70 and adds about 100 e-. Both are for the design plan to size (a longer, wider load with a low gm3/gm1, and a filtered tail bias).

## Hazards

- The calibration runs at tt only. The tables of every corner exist, and the plan evaluates its points at all of them.
- The cell templates write no drain and source areas, so the schematic netlists carry almost no junction capacitance while the tables do. The effect on C1 and C2 shows as the small gap between the op-data and table columns.
- ngspice applies no temperature coefficient to the xhigh_po body, so neither the benches nor the restored noise follow the resistor's drift with temperature.
