# CSA amplifier and feedback cell

The charge-sensitive amplifier is built from two cells. `csa_amp` is a two-stage Miller OTA: a pfet_01v8 input pair at L = 0.5 µm and gm/ID = 16 S/A (83.3 µA per side), an nfet_01v8 mirror load at L = 2 µm, an nfet_01v8 common-source second stage (13.3 µA) with a pfet_01v8 current-source load, and a MiM compensation capacitor Cc of about 1.7 pF from the first-stage output to the output. A 2 µA reference current at `ibias` is mirrored five times into a pfet diode at 10 µA, which biases the tail (50 fingers against 3) and the second-stage load (4 against 3) through the bias filter (`rbias` and `cbias`, the design plan note, section Bias filter). The input pair sits in its own n-well tied to its common source, so it has no body effect, inside a closed n-tap guard ring, in one common-centroid row A B B A. `csa_fb` holds the feedback capacitor Cf (about 100 fF of cap_mim_m3_1, top plate on `in`) and the reset path across it: about 1 MΩ of res_xhigh_po in seven series segments from `in`, then an nfet_01v8 switch to `out`. The switch sits on the output side so that most of its channel charge goes to the driven output when it opens.

The sizes come from the design plan (see the design plan note). `make plan` writes the finger counts, lengths and Cc to `design/sizes.json`, and every transistor of `csa_amp` is drawn with the tables' 5 µm finger. The shaper and `front`, which joins the three cells, have a note of their own.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| csa_amp | in | analog in | inverting input, the detector node |
| csa_amp | vref_csa | analog in | non-inverting input, the reset level (0.189 V, the plan's nominal, from `csa_reference` in `front`) |
| csa_amp | out | analog out | amplifier output, `csa_out` in the channel |
| csa_amp | ibias | analog in | 2 µA reference current into the cell |
| csa_amp | vdd, vss | supply | 1.8 V nominal and ground |
| csa_fb | in | analog | detector node, Cf top plate and one end of Rrst |
| csa_fb | out | analog | CSA output, Cf bottom plate and the switch |
| csa_fb | rst | digital in | reset, asserted high |
| csa_fb | vss | supply | switch body and resistor substrate |

## Results

All figures below are from `signoff run signoff/csa_channel.toml` on the extracted layouts of commit d410af6 (verdict SIGNOFF OPEN, with only the ENC row open because the noise bench is not built). The loop bench instances `csa_reference` beside `csa_amp` and `csa_fb`, closes the DC loop through the bench-only 1 GH inductor and measures the loop gain with a Tian probe between the `csa_amp` output and `csa_fb`. The supply bench (`benches/supply.sp`) measures the current from `vdd` of `front` with its references at 1.8 V.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Phase margin, reset open (deg) | 71.05 | 69.05 | 72.16 | at least 60 |
| Phase margin, reset open, 40 mismatch samples at tt (deg) | 70.83 to 71.33 | | | at least 60 |
| Loop crossover, reset open (MHz) | 4.23 | 3.68 | 5.05 | |
| Phase margin, reset closed (deg) | 52.01 | 52.19 | 50.88 | goal: at least 45 |
| `csa_out` at the operating point, loop bench (V) | 0.1894 | 0.2173 | 0.1607 | |
| `csa_out` at the operating point, supply bench (V) | 0.1894 | 0.2173 | 0.1607 | |
| `csa_out` after the reset, pulse bench, less the loop bench (mV) | -2.57 | -1.54 | -4.06 | goal: within 10 mV |
| Supply current of `front` and `ibias` at 1.8 V (µA) | 249.2 | 248.2 | 249.6 | at most 300 |
| Supply current, 40 mismatch samples at tt (µA) | 243.3 to 253.5 | | | at most 300 |

`csa_out` follows `vref_csa`, which the reference sets from the resistor corner (15 % high at ss and low at ff in signoff's corners).

| Cell | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|
| csa_amp | 15,857.3 | 1,163.6 |
| csa_fb | 328.6 | 17.5 |
| csa_reference | 11,572.8 | 714.0 |

The loop bench took 0.65 s of ngspice analysis CPU a run and the supply bench 0.12 s (`make bench-times` on the same run).

The first-cut sizes, which the plan replaced, had 81.3° to 82.6° with the reset open and 64.1° to 66.1° with it closed, and `csa_amp` took 2641.8 µm². The plan trades margin for noise: the ENC of the CSA at 2 pF is 164.3 e- in `benches/enc.sp` on the plan's sizes against 348.6 e- for the first cut (the calibration note, section ENC).

The phase margin at tt was compared with a hand calculation from the operating point by `tests/test_loop_bench.py` on the schematic netlists: on the first-cut sizes the hand crossover was 4.803 MHz against 4.784 MHz from the bench, and the hand phase margin 82.90° against 82.80°; the test runs on every CI run. The same test shows that a factor of 2 in gm1, Cc, β or the second pole moves one of the two comparisons past its tolerance (2 % on the crossover, 5 % on 90° minus the phase margin). The probe itself is checked against ideal stand-in cells whose loop gain is known in closed form.

A study of the reset switch opening at tt (`studies/reset_pedestal_tt.sp`, schematic netlists) gives a step of +1.40 mV at `csa_out`, +0.140 fC with Cf. With the switch on the input side of Rrst the same deck gives +0.519 fC.

## Layout

`csa_amp` is drawn as one strip around a channel of metal2 trunks, one for each net. The NMOS row (mirror load, second stage and bias mirror) lies below the channel, and the input pair and the bias row (m5, m7 and m10 in one n-well) lie above it. Every device drops one metal3 line per net to its trunk. Right of the devices follow Cc, the squares of cbias and the chain rbias, each of them across the channel:

- Cc and every cbias square take the top plate from a metal4 tab to a via stack on its trunk and the bottom plate from a metal3 tab. No wire runs over a plate on metal3 or metal4. The trunks of `vdd` and `pgate` pass under Cc on metal2 to the squares, and those of `pbias`, `pgate` and `vss` pass under Cc and the squares to the chain.
- rbias is turned a quarter, so that its long segments lie along the strip and the chain is about as tall as the squares. Its guard ring has contacts on one side only, which the turn brings to the bottom. The first end (`pbias`), the last end (`pgate`) and the ring (`vss`) drop on metal3 to their trunks, so the ends must lie above and below the channel. A chain of too few segments for that fails with a message that names the count.

`csa_reference` and `shaper_reference` are each drawn around a channel of metal2 trunks. The devices and any short chain lie in a row above the channel, with the MiM squares of the filter packed beside and above that row. A chain of two or more segments that are longer than the side of the cell's squares would stand above a row of squares, so it is turned a quarter like rbias and lies in a band below the channel:

- Its guard ring has contacts on one side only, which the turn brings to the bottom. Its ends come onto metal2 bars and its ring onto a metal1 bar, each across the band, and they rise on metal3 to their trunks.
- Several turned chains may share one band, stacked one above the other. The n-channel devices may lie beside the bands below the channel.
- A turned chain of one segment would have both ends in one line, so such a chain stays upright.

Each generator tries every way to group its turned chains into bands, with the n-channel devices above or below the channel and the devices left or right of the bands. It packs the squares for the place that its cell takes in `front`:

- `csa_reference` is packed for the room right of the shaper below the amplifier. Its width is what the amplifier leaves after the shaper, the gaps and the tracks of the reference's own corridor.
- `shaper_reference` is packed for the room below the shaper, which is as wide as the amplifier and the room below the feedback cell together. Under the shaper and the corridor of `csa_reference` it must stay low, so no square and no device above the channel lies there. Its squares lie further right, below `csa_reference`.
- Of the packings that fit, the generator takes the lowest, because every micrometre of depth costs the whole width of `front`. When none fits, it takes the packing of least area.

The widths come from the saved layouts of `csa_amp`, `csa_fb` and `shaper`, so those cells must be drawn before the references (`make layout` draws them in that order). A reference generator that finds one of them missing fails with a message that names it.

In `front`, `csa_reference` and `shaper_reference` (when the sizes hold its entries) each take one of three places: below the shaper, right of the shaper below the amplifier, or right of the amplifier. The generator takes the arrangement of least area in which every port has a clear way out, so a reference that fits no room still finds a place. The shaper and a reference right of it are placed a gap below the lowest shape of the amplifier over their own width, not below its box, so they rise into the room that the amplifier's strip leaves beside its taller bias filter chain. A reference right of the shaper leaves to the left into a corridor of its own between the shaper and the reference, and a bus directly below the shaper and the feedback cell joins that corridor to the one on the left edge. A reference below the shaper starts at the left edge of the feedback cell and joins the corridor on the left edge like the shaper. It is placed as high as its shapes keep a gap below the shaper, the bus, the corridor and the references right of the shaper, so its bands and channel run under the shaper and its squares lie below `csa_reference`. In the corridor on the left edge the tracks of `vref_csa` and `vref_sh` are the outermost, furthest from the track of `in`, and they carry the port labels of `front`.

The Area column below is from the signoff run on commit d410af6, in which DRC, LVS and extraction pass for all six cells. The widths and heights and the areas with upright chains are from `make netlists layout` and `signoff run signoff/csa_channel.toml --only drawn` on the same sizes (segments of up to 160 µm) on a working tree based on commit ebab458, before and after the chains of the references were turned.

| Cell | Area with upright chains (µm²) | Area (µm²) | Width x height (µm) |
|---|---|---|---|
| csa_amp | 15857 | 15857 | 531.1 x 29.9 |
| csa_fb | 328.6 | 328.6 | 8.8 x 37.4 |
| shaper | 13893 | 13893 | 236.5 x 58.9 |
| csa_reference | 11734 | 11573 | 267.6 x 43.3 |
| shaper_reference | 15432 | 23437 | 537.4 x 43.7 |
| front | 143570 | 67010 | 554.9 x 120.8 |

`shaper_reference` grows as a cell because its bands run the width of `front` under the shaper, where the upright chains left an empty column before.

## Hazards and special cases

- The locked phase-margin row runs its 40 mismatch samples at tt only, so the project adds a row with the same bound at tt, ss and ff. The reset-closed margin is printed as a project row and bounded by a goal.
- The kit's models are binned by the width on the netlist line. A line with the total width and `nf` would pick the bin of a much wider device than the drawn finger (the bias mirror then carried 61 % of its planned current), so the netlists give one line per finger, as the extraction does, and the plan draws every finger at the tables' width.
- The loop bench sets `.nodeset` values near the operating point. Without them Newton fails from zero, and the gmin stepping that follows overflowed the xhigh_po body expression in one mismatch sample with the reset closed, which voids the run.
- Magic's extraction adds the overlap of metal4 over metal3 to each MiM as wiring capacitance (about 4.9 fF across Cf), which raises the effective Cf by about 5 %.
- `vref_csa` comes from `csa_reference` inside `front`, and the loop bench instances the extracted `csa_reference` beside `csa_amp` and `csa_fb`. No bench drives `vref_csa` or `vref_sh` (`tests/test_benches.py` fails a bench deck that does). The calibration's noise deck of the bare CSA (`benches/enc.sp`) still holds `vref_csa` from a source, because it is also the .noise input there, and the reference's noise is a term of its own in the plan.
- The layout generator reads Magic's .mag files with its own parser (`bocage_gmid/layout/magfile.py`). KLayout's Python module (0.30.12 in `$PYTHON_EXE`) reads .mag too, and we tried it on the generated devices. It keeps the shapes, labels and cell-level metadata (lambda, technology, timestamp), but it drops each cell's `<< properties >>` section, where Magic's device generators store the parameters that they actually drew (`nf`, `nx` and every value that their check step may have changed). The generator reads those properties to fail when a device differs from the request and to find fingers and segments, so the hand parser stays. It reads the few record types that Magic writes for our cells and fails on any other line.
