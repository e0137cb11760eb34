# Studies

Short ngspice decks that answer the second review of the channel plan. Each prints `name = value` lines. The decks that include `../build/cells/` need `make netlists` first. Run a deck from this folder, so that ngspice reads the local `.spiceinit` (one thread, `ngbehavior=hsa`):

    cd studies && OMP_NUM_THREADS=1 ngspice -b switch_ron_ss_cold.sp

| Deck | Corner | Shows |
|---|---|---|
| `switch_ron_ss_cold.sp`, `switch_ron_ss_hot.sp`, `switch_ron_tt.sp` | ss -40 °C 1.60 V, ss 100 °C 1.60 V, tt 27 °C 1.80 V | on-resistance of nfet_01v8, pfet_01v8, their transmission gate, the lvt versions and pfets with body at source, W = 1 µm and 5 µm, from 0.45 V to 1.1 V of signal |
| `shaper_switch_tolerance.sp` | ideal elements | gain and peaking time of an ideal CR-RC shaper (Rs 250 kΩ, Cd 4 pF, τ = 1 µs, trim code 4) against a series switch resistance on the MSB segment of Cd and of Cd2 |
| `psrr_reference.sp` | tt | transfer from `vref_csa` to `csa_out` at 100 kHz with Cdet 2 pF, supply ripple of a diode replica and of a vss-referred reference through 10 MΩ and 13 pF, and the PSRR estimate for an ideal, a replica and a vss-referred reference |
| `psrr_amp_bias.sp` | tt | supply ripple at `csa_out` with an ideal `vref_csa`, first-cut `csa_amp` against two what-if bias variants (longer tail and longer pbias sink) |
| `reference_noise.sp` | tt | ENC added by each reference through the filter, by .noise weighted with a noiseless CR-RC, and spot noise at the gate |
| `csa_headroom_ss_cold.sp` | ss -40 °C 1.60 V, res and cap low | two 50 fC hits with no reset between them, and a 10 fC staircase showing where the second stage leaves saturation |
| `lut_speed.py` | tt | wall time of the whole table set, one nfet_01v8 table swept by `bocage-gmid lut` against the same grid swept the usual way (one process per L, models read each time, .noise one point at a time), and the lookup rate; run as `python studies/lut_speed.py` from the project's root |
| `reset_pedestal_tt.sp` | tt | sign and size of the `csa_out` step when the `csa_fb` switch opens, 1 ns and 10 ns edges, and a what-if with the switch on the input side of Rrst (the earlier placement) |
| `xhigh_po_segment.sp` | tt | resistance of one res_xhigh_po_0p35 segment against its length (0.6 µm, the shortest that Magic draws clean, to 160 µm) at 0.9 V with 10 mV across; the plan's resistance table for every xhigh_po chain |
| `shaper_amplifier_tt.sp` | tt, trim code 4, ideal `csa_out` | the planned shaper's output noise (amplifier, m8 diode and switches, the xhigh_po bodies being noiseless) as ENC against the 10 fC peak, the peak itself and any ringing above the baseline after the pulse |
| `shaper_trim_ss_cold.sp` | ss -40 °C 1.60 V, res and cap nominal | gain and peaking time of `front` for a 10 fC hit at trim codes 0 and 7, each against a run without charge, the ratio of the two peaking times and the ratio Cd(7)/Cd(0) of the drawn capacitors |
| `shaper_trim_tt.sp` | tt 27 °C 1.80 V | the same figures as `shaper_trim_ss_cold.sp`, for comparison |
| `shaper_trim_circuit.sp` | (included) | `front`, its bench elements and the analysis shared by the two shaper trim decks above, not run by itself |
| `vref_sh_candidates_tt.sp`, `vref_sh_candidates_ss.sp`, `vref_sh_candidates_ss_res_high.sp`, `vref_sh_candidates_ss_res_low.sp`, `vref_sh_candidates_ff.sp`, `vref_sh_candidates_ff_res_low.sp`, `vref_sh_candidates_ff_res_high.sp` | tt 27 °C, ss 100 °C and -40 °C, ff -40 °C and 100 °C, all at 1.60 V, res and cap nominal, high or low as named | level of six `vref_sh` candidates (I·R from a 2 µA copy, VGS·(1 + R2/R1) at the m8 density and at the nfet's zero-temperature-coefficient density, VGS plus a ΔVGS term, the pnp's VEB plus the same term, a self-biased current-mode bandgap) at the reference current's -5 %, 0 and +5 % (every xhigh_po body scaled by the model card's temperature factor from 25 °C), the change from 1.60 V to 1.95 V, the ripple at 100 kHz for 1 V on `vdd`, the current drawn, the lowest and highest level over the deck against 0.901 V to 1.027 V, and each temperature against its own corner's window |
| `vref_sh_candidates_circuit.sp` | (included) | the candidates and the analysis shared by the decks above, not run by itself |
| `csa_reference_corners_tt.sp`, `csa_reference_corners_ss.sp`, `csa_reference_corners_ff.sp`, `csa_reference_corners_ss_cold.sp`, `csa_reference_corners_ff_hot.sp` | tt 27 °C, ss 100 °C, ff -40 °C, ss -40 °C and ff 100 °C, each at 1.60 V and at the corner's own supply (tt 1.80 V, ff 1.95 V) or 1.95 V (ss), res and cap nominal | level of `csa_reference` (the drawn vss-referred source of `vref_csa`) before and after its filter, the copied current over the `ibias` current, VDS - VDSAT of mr1, its cascode mr1c and mr3, gm/ID of m8 and mr2, and the ripple at both nodes for 1 V at 100 kHz on vdd |
| `csa_reference_corners_circuit.sp` | (included) | `csa_reference`, its bench elements and the analysis shared by the five decks above, not run by itself |
| `csa_reference_mismatch.sp` | tt 27 °C 1.60 V, the kit's `tt_mm` section | copied current of `csa_reference` over the `ibias` current and its level (with the level resistor's own mismatch) in 40 mismatch samples (seeds 1000 to 1039): mean, relative sigma, lowest and highest of each |
| `shaper_reference_corners.sp`, `shaper_reference_corners_ss.sp`, `shaper_reference_corners_ff.sp`, `shaper_reference_corners_ss_cold.sp`, `shaper_reference_corners_ff_hot.sp` | tt 27 °C, ss 100 °C, ff -40 °C, ss -40 °C, ff 100 °C, each at 1.60 V and 1.80 V (1.95 V at ff), res and cap nominal | level of `shaper_reference` (the drawn source of `vref_sh`) and `vref_sh` after its filter, the current drawn, the level at the reference current's -5 % and +5 %, the ripple at 100 kHz for 1 V on vdd before and after the filter, and the level's step and overshoot for a 5 % step of the reference current (every xhigh_po body scaled by the model card's temperature factor from 25 °C) |
| `shaper_reference_circuit.sp` | (included) | the cell, its sources and the analysis shared by the corner decks above, not run by itself |
| `shaper_reference_mismatch.sp` | tt 27 °C, 1.60 V, the kit's `tt_mm` section, seed 20261225 | mean, sigma, 3 sigma, lowest and highest level of `shaper_reference` over 40 mismatch samples |
| `shaper_reference_noise.sp` | tt 27 °C, 1.80 V | ENC of the `vref_sh` noise at `out` through an ideal shaper (Rs 250 kΩ, Rf 750 kΩ, noiseless) at 10 mV/fC, integrated from 1 Hz to 100 MHz, with the xhigh_po noise restored |

The ss -40 °C deck with res and cap low includes the kit's parameter and model files directly, in the order of the kit's own `.lib` sections, because the kit has no section with ss devices and low passives. The shaper figures assume a CR-RC with Rf/Rs = e and τ = 1 µs, whose gain at 100 kHz is 1.22.
