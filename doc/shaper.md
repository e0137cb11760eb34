# Shaper and front end

The shaper turns the CSA's rising step into a negative-going CR-RC pulse below a baseline `vref_sh`. Cd and Rs in series at the input of a two-stage Miller OTA and Rf parallel to Cd2 in its feedback give H(s) = -sCdRf / ((1 + sRsCd)(1 + sRfCd2)), with equal time constants. An ideal CR-RC peaks one time constant after the step at (Rf/Rs)/e times it; in the extracted `front` the peak comes 1.17 times Rs·Cd after the charge, so the time constants sit near 0.86 µs at the middle trim code and the pulse peaks near 1 µs. The OTA has an nfet_01v8 input pair at `vref_sh`, a pfet_01v8 mirror load, a pfet_01v8 second stage and nfet_01v8 current sources that mirror the 2 µA diode of `csa_amp` at L = 8 µm, with a MiM Miller capacitor and an xhigh_po nulling resistor. Rs and Rf are chains of one res_xhigh_po_0p35 unit segment (one segment for Rs, three for Rf), so they match and a change of the unit moves both time constants. Cd and Cd2 are each a fixed MiM part and three binary-weighted MiM segments switched by the same code `trim[2:0]`, so the code moves both time constants together and keeps the gain. The Cd segments switch on the `csa_out` side through lvt transmission gates, the Cd2 segments at the virtual ground through lvt transmission gates. While `rst` is high, an lvt transmission gate shorts the feedback and a pfet_01v8_lvt, whose n-well is on `vdd`, ties the Cd/Rs node to the virtual ground, so the shaper sits at its baseline while the CSA discharges. That pfet is the only transistor on the Cd/Rs node, because the node rises above its resting level by the whole CSA step. Four small inverters make the complements of `rst` and the trim bits. Every size comes from `make plan` (the design plan note, section Shaper).

`front` joins `csa_amp`, `csa_fb`, `shaper` and the two references, `csa_reference` for `vref_csa` and `shaper_reference` for `vref_sh` (the design plan note, sections Reference of vref_csa and Reference of vref_sh). The shaper's bias port takes the gate of the `ibias` diode in `csa_amp`, so the whole front end runs from the one 2 µA reference current.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| front | in | analog in | detector input, negative charge, 2 pF nominal detector capacitance. The CSA loop is stable only with the detector's capacitance at `in`. With `in` left open it oscillates. |
| front | csa_out | analog out | CSA output, for observation |
| front | out | analog out | shaper output, a negative-going pulse below the baseline |
| front | rst | digital in | reset of the CSA and the shaper, asserted high |
| front | trim0, trim1, trim2 | digital in | peaking-time trim code `trim[2:0]`, static, trim0 the least significant bit |
| front | vref_csa | analog out | CSA reset level from `csa_reference`, for observation only |
| front | vref_sh | analog out | shaper baseline from `shaper_reference`, for observation only |
| front | ibias | analog in | 2 µA reference current |
| front | vdd, vss | supply | 1.8 V nominal and ground |
| shaper | in | analog in | the CSA output |
| shaper | out, rst, trim0 to trim2, vref_sh, vdd, vss | | as in `front` |
| shaper | nbias | analog in | gate of the 2 µA nfet diode in `csa_amp` |

## Results

All figures are from `signoff run signoff/csa_channel.toml` on the extracted layouts of commit d410af6 (verdict SIGNOFF OPEN, with only the ENC row open because the noise bench is not built). The pulse bench (`benches/pulse.sp`) runs each charge of 5, 10, 20, 30, 40 and 50 fC in its own 2 µs transient that starts with `rst` closed, releases it at 0.1 µs and injects the charge at 0.2 µs through a bench capacitor with a 10 ns edge. A transient without charge is subtracted from each, and the peak is the vertex of a parabola through the lowest sample of the difference and its neighbours. The trim code is chosen at 27 °C as a production test would choose it, by a successive approximation on 10 fC transients that keeps the code nearest 1 µs, and then held at the corner's temperature. `front` makes `vref_csa` and `vref_sh` with its own references, and the bench prints both.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Trim code (flag at code 0 or 7) | 4 | 0 (flagged) | 7 (flagged) | |
| Peaking time at 27 °C with that code (µs) | 1.034 | 0.955 | 0.947 | |
| Gain (mV/fC) | 9.95 | 8.59 | 11.62 | 7.5 to 12.5 |
| Peaking time (µs) | 1.034 | 0.971 | 0.934 | 0.7 to 1.3 |
| Nonlinearity up to 50 fC (%) | 0.110 | 0.149 | 0.113 | at most 1 |
| Ringing after the 50 fC peak (%) | 0 | 0 | 0 | at most 1 |
| Baseline of `out` (V) | 0.9638 | 0.9633 | 0.9663 | |
| Baseline drift over the window (mV) | 1.97 | 1.32 | 2.97 | |
| `vref_csa` (V) | 0.1891 | 0.2171 | 0.1604 | |
| `vref_sh` (V) | 0.9646 | 0.9644 | 0.9669 | |
| `csa_out` settled after the reset opens (V) | 0.1868 | 0.2158 | 0.1567 | goal: within 10 mV of the loop bench |
| The same, less `csa_out` of the loop bench (mV) | -2.57 | -1.54 | -4.06 | |
| Lowest and highest `csa_out` (V) | -0.049, 0.933 | 0.024, 0.881 | -0.124, 0.973 | |

| Figure | 40 mismatch samples at tt | Limit |
|---|---|---|
| Gain (mV/fC) | 9.82 to 10.13 | 7.5 to 12.5 |
| Peaking time (µs) | 0.963 to 1.036 | 0.7 to 1.3 |
| Nonlinearity (%) | 0.104 to 0.129 | at most 1 |

The faults stage of the same run took 120 runs, and the run's verdict leaves only the ENC row open.

| Cell | Area (µm²) |
|---|---|
| shaper | 13,893 |
| shaper_reference | 23,437 |
| front | 67,010 |

The pulse bench took 9.38 s of ngspice analysis CPU a run and the faults stage 775.9 s in all (`make bench-times` on the same run).

`tests/test_pulse_bench.py` runs the bench on an ideal stand-in of `front` and holds its peak and peaking time within 2 % of a closed-form CR-RC in numpy. The same test shows that a doubled charge and a peaking time taken from the reset edge fall outside that tolerance. A single doubled Rf, on the schematic at tt, moves the search from code 4 to code 0, keeps the peaking time inside the row (0.96 µs) and takes the gain out of it (14.8 mV/fC), as the architecture's Timing section predicts.

## Hazards and special cases

- The trim's eight codes cover the process spread of Rs·Cd from about 0.79 to 1.37 times its tt value. ss lies inside (code 0 is the nearest, 0.955 µs at 27 °C, so the flag is raised) and ff lies beyond code 7 (0.947 µs). Both stay well inside the peaking row. The trim's middle was set from two figures of the extracted `front` at tt (the peaking time over Rs·Cd and the gain over its ideal value), which the plan carries as `peaking_over_tau` and `gain_over_ideal`.
- ngspice applies no temperature coefficient to res_xhigh_po, so no bench shows the drift of τ with temperature (about +17 % at -40 °C and -17 % at 100 °C in silicon). The trim code chosen at 27 °C leaves that drift, which the peaking row must absorb. The crossing runs come later.
- The kit's `ss` section has nominal resistors and capacitors. signoff's ss corner sets them high itself. A study at ss, -40 °C with `.lib ... ss` (the shaper trim study) therefore runs with nominal passives.
- At a 50 fC charge with a 10 ns edge, `csa_out` first dips below ground for a few tens of nanoseconds (to -0.124 V at ff), because of the right-half-plane zero of the CSA's Miller compensation, and then overshoots to about 0.97 V before it settles at the reset level plus Q/Cf. The dip forward-biases the drain junctions at `csa_out` by less than 0.1 V. At `out` it shows as an excursion of about 30 mV above the baseline about 75 ns after the charge, before the pulse. The peak, the nonlinearity and the ringing figure do not count it.
- An unused trim segment leaves its switch node floating, set only by leakage. The benches give those nodes a start value at their switched-on level.
- The pulse bench uses Gear integration with a 20 ns step. The trapezoidal rule rang at `out`, sample to sample, after the shaper reset opened, and a 40 ns step let Newton settle at ff on a state with `out` above `vdd` during the CSA's overshoot.
- The pulse bench prints `ringing_pct`, the largest rebound of the 50 fC pulse after its peak over the peak, and a project row holds it at 1 % or less at every corner. It was 0 at tt, ss and ff in the signoff run on commit d410af6. The plan holds the shaper loop at 60° or more at unity feedback at every corner (65.3° at ff, 100 °C is the least). The comparator's ringing comes with the discriminator.
- The shaper amplifier's noise term is 73.2 e- at tt in the plan, larger than that of Rs and Rf (49.9 e-), because its noise reaches `out` up to the loop's crossover and beyond (the design plan note, section Noise of the shaper).
- Magic's extraction of `front` adds wiring capacitance across Cf (6.1 fF, most of it the metal4 over metal3 of the MiM inside `csa_fb`) and across Cd2 (61.7 fF), which lowers the gain below the schematic and lengthens the peak. The plan's two back-annotated figures take both into account.
