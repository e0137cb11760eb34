Design review
=============

The plan of the CSA channel went through one design review before any design work, and a second set of cases was raised later from the plan and the specification. This table keeps each finding with its severity, the fix taken or the reason for none, and the test or run that covers it. A finding of the first two reviews whose covering test or run is not built yet stays open in ``signoff/pending`` under ``review:``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With a falling CSA output the second stage leaves saturation above about 43 fC at ss and 17 fC at the slow-cold crossing, because the reset level equals ``vref_csa`` and a PMOS pair leaves no room below it.
     - high
     - The channel reads negative charge, so ``csa_out`` rises from a low reset level. The inverting shaper uses an NMOS pair at a high baseline. ``vref_csa`` follows a replica of the input device, and the plan checks the headroom window at every corner and crossing with Cf at cap low.
     - ``csa_amp`` sits at the low reset level (the loop bench prints ``csa_out``). ``tests/test_plan.py`` drops a point 10 mV past each bound of the window. The pulse bench prints the lowest and highest ``csa_out`` over its six charges at every corner on the extracted ``front``. At ss they are -0.011 V and 0.876 V in the CI run named in the shaper note (Results). The low figure is a dip of a few tens of nanoseconds at the 50 fC edge, from the right-half-plane zero of the Miller amplifier, not a level that the output holds. The slow-cold crossing run stays with the crossing runs (``crossings:*`` in ``signoff/pending``).
   * - 2
     - A 1 TΩ bench resistor does not set the operating point, because gmin and the reset switch's leakage offset ``csa_out`` by 0.7 V to 2 V through it.
     - high
     - The noise, loop, psrr and supply benches close the DC loop through a bench-only 1 GH inductor.
     - The loop bench prints ``csa_out`` and ``csa_out_minus_in`` at tt, ss, ff and over the mismatch samples. ``csa_out_minus_in`` is zero across the inductor on every design, so no goal holds it. Three goals hold the loop bench's ``csa_out`` within 10 mV of the pulse bench's settled post-reset level of ``csa_out`` at tt, ss and ff (-4.9 mV, -3.7 mV and -5.6 mV in the CI run named in the shaper note). ``tests/test_loop_bench.py`` runs the loop bench with a 1 TΩ resistor in place of the inductor, whose ``csa_out_minus_in`` must leave the ±10 mV window that the inductor keeps.
   * - 3
     - An .op with the reset open leaves ``in`` held only by gmin and the off switch, so the supply bench measures a railed CSA, about 40 µA low.
     - medium
     - The supply bench uses the same bench-only DC path and prints ``csa_out``.
     - ``benches/supply.sp`` closes the DC loop through the bench-only inductor and prints ``idd_ua`` with ``csa_out`` and ``csa_out_minus_in`` at tt, ss and ff and over the 40 samples. Three goals hold its ``csa_out`` within 10 mV of the pulse bench's settled post-reset level (+2.6 mV, +1.5 mV and +4.1 mV in the sign-off run on commit d410af6, where ``idd_ua`` is 243.3 µA to 253.5 µA over the samples). The second-stage current cannot be read at the top of the extracted ``front``, which has one ``vdd`` pin, so ``tests/test_supply_bench.py`` reads each branch's current on the schematic at tt (m7 at 13.5 µA) and holds ``idd_ua`` against the sum of the branch currents in ``design/sizes.json`` within 3 %, a tolerance that a missing second stage (about 5 % of the total) fails.
   * - 4
     - With a bare reset switch the CSA has 12° to 29° of phase margin while the reset is closed, and none at ss with the unnulled Cc zero.
     - high
     - Rrst of about 1 MΩ of res_xhigh_po in series with the switch in ``csa_fb``. The loop bench measures both loop states.
     - ``pm_reset_deg`` of the loop bench, held at 45° or more by a goal, at tt, ss and ff and over the mismatch samples. The discharge without ringing in the reset bench comes with the reset bench. Open for that part.
   * - 5
     - Doubling Rs or Rf alone moves the untrimmed peak by 39 %, and the trim search takes it back, so the named fault is not caught.
     - medium
     - Rs and Rf are built from one unit segment and the fault doubles the unit. The trim search prints a flag when it ends on code 0 or 7.
     - The ``shaper_r_doubled`` fault of ``signoff run`` doubles the unit segment and must fail the peaking row: its 40 samples at tt peak at 1.41 µs to 1.44 µs with the trim at code 0. ``tests/test_pulse_bench.py`` doubles Rf alone on the schematic of ``front`` at tt, where the search moves from code 4 to code 0, the peaking time stays inside the row (0.96 µs) and the gain leaves it (14.8 mV/fC). The pulse bench prints the trim code and a flag at code 0 or 7.
   * - 6
     - The reference ``vref_csa`` (about 220 e- at tt) and the shaper resistors (about 105 e-) are left out of the noise budget, which then exceeds 300 e- at ss.
     - high
     - An RC filter at the reference gate with R·C² ≥ 1.7·10⁻¹⁵ Ω·F², and Rs and Rf scaled down by four. The plan's ENC equation carries every source.
     - ``make calibrate`` holds the ENC equation against .noise of the CSA at Cdet 2 pF and 5 pF with per-device contributions, within 20 % (+1.0 % and +3.8 % in its run on the planned sizes), and the design plan carries every term, the reference filter and the shaper resistors at the plan's values. The noise bench at ss with per-device contributions comes with the reference, the shaper and the channel's noise bench. Open for that part.
   * - 7
     - The headroom check used ss at 100 °C, where the pfet threshold is about 0.2 V lower than at -40 °C, and the tables did not reach the crossings.
     - high
     - Tables are also built for ss at -40 °C and ff at 100 °C. A step that names a corner without a table fails and names it.
     - CI builds the nfet_01v8 and pfet_01v8 tables at ss -40 °C and ff 100 °C with the CI corners. ``tests/test_lut_sweep.py`` loads the ss -40 °C table from a folder that holds only tt, which must fail naming the device and the corner. ``tests/test_plan.py`` runs the plan without the ss -40 °C table, which must fail naming the corner. The crossing runs of the pulse and noise benches come with those benches. Open for those parts.
   * - 8
     - The reset switch rule ignored body effect and cold. At ss and -40 °C the switch runs in weak inversion and a hold derived at 100 °C covers a third of the discharge.
     - medium
     - The tables get a VSB axis, the switch is checked at ss, -40 °C and 1.60 V with VGS - Vth ≥ 0.2 V at VSB equal to the reset level, and the hold is at least twice the longest discharge.
     - The reset bench at ss, -40 °C and 1.60 V printing the discharge time and the residual at the end of the hold. Comes with the reset bench. Open.
   * - 9
     - The CSA's return step at reset gives an inverted shaper pulse and about 7 µs of dead time.
     - low
     - A shaper reset, asserted with ``rst``, holds the shaper at its baseline while the CSA settles.
     - ``dead_time_us`` in the reset bench, and the pulse bench printing the baseline before each hit. Comes with the shaper and the reset bench. Open.

Second review
-------------

These cases were raised by reading the plan and the specification. Each was run through the shortest simulation that would show it, with the decks in ``studies/`` (see the studies README for how to run them), on the first-cut schematics of ``csa_amp`` and ``csa_fb``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - S1
     - The shaper's trim and reset switches sit near ``vref_sh`` (about 1.1 V) and cannot turn on at ss, -40 °C and 1.60 V, while CI's ss corner at 100 °C hides it. The case holds in part. A short pfet_01v8 still conducts at 1.1 V (8.1 kΩ at W = 5 µm), but over 0.45 V to 1.1 V a standard transmission gate of W = 5 µm reaches 372 kΩ and the nfet is off (``switch_ron_ss_cold.sp``). The lvt transmission gate of W = 5 µm stays at or below 4.9 kΩ.
     - high
     - Trim switches from pfet_01v8_lvt (W ≥ 5 µm) and shaper reset switches from lvt transmission gates. The shaper's description carries the rule that every switch's on-resistance is checked from the tables over its node's whole voltage range at every corner and crossing, at most 10 kΩ for a Cd segment, 30 kΩ for a Cd2 segment and 50 kΩ for a reset switch (``shaper_switch_tolerance.sp`` gives -0.58 % of gain for 30 kΩ on a Cd segment), failing with the corner's name.
     - The plan sizes every shaper switch from the lvt sweep over its node's range at every corner and crossing at 1.60 V, and fails naming the switch and the corner where one is over its limit. ``tests/test_shaper_plan.py`` scales each switch to 0.1 % past its limit at its worst corner, which must fail naming that corner, and 0.1 % inside, which must pass. The study ``shaper_trim_ss_cold.sp`` runs the schematic of ``front`` at ss, -40 °C and 1.60 V with codes 0 and 7: code 7 stretches the peaking time 1.664 times against 1.740 for the drawn capacitors, and 1.655 times at tt, so every trim switch conducts at the cold corner. The pulse and reset benches at that crossing stay with the crossing runs and the reset bench.
   * - S2
     - The reset sequencer is left out of the signed-off layout, so a channel whose ``rst`` has no driver could pass, the supply and area rows leave out the clocked logic, and no clock port or frequency is given although the hold is counted in cycles. The case holds against the requirements, which name the sequencer as part of the channel that is clean in DRC and LVS.
     - medium
     - The sequencer is to be synthesised and laid out inside ``channel`` with a ``clk`` port of stated frequency, every delay given in µs with its cycle count, and it is to be in DRC, LVS, extraction, supply current and area. This changes the plan and gets its own design review when the sequencer is built.
     - The channel's DRC, LVS and pex with the sequencer inside, the supply bench with the clock running, and the sequencer's Icarus bench checking each count at the stated frequency. Open.
   * - S3
     - Supply ripple through ``vref_csa`` limits the PSRR. The case holds. At tt and 100 kHz a diode replica passes 0.992 of the ripple, the 10 MΩ and 13 pF filter leaves 0.0121, and the gain from ``vref_csa`` to ``csa_out`` is 21.0 (not 29), which gives an estimated 10.1 dB with a CR-RC gain of 1.22 (``psrr_reference.sp``). With an ideal reference ``csa_amp`` alone gives 28.2 dB, because its tail node carries 9.5 mV/V of ripple, and a vss-referred reference (2 µA mirrored into 200 kΩ) gives 29.3 dB (``psrr_amp_bias.sp``).
     - high
     - ``vref_csa`` from a vss-referred source with at least 40 dB of rejection before the filter and at most 50 e- through it (``reference_noise.sp`` gives 52 e- for a mirror of four times the area), sitting at or below 0.31 V at ss, -40 °C and 1.60 V. ``csa_amp`` needs its own supply-ripple budget (a longer tail and pbias sink reach 34.7 dB in the study). ``vref_sh`` is also vss-referred.
     - The psrr bench with on-chip references only, printing the ripple at ``vref_csa``, ``csa_out`` and ``out`` at tt, ss, ff and the ss -40 °C crossing. Comes with the reference and the psrr bench. Open.
   * - S4
     - A hit between reset release and re-arm leaves its charge on Cf if the sequencer acts on edges only. The case holds. At ss, -40 °C and 1.60 V with caps low, two 50 fC hits without a reset take ``csa_out`` from 0.310 V to 1.460 V, and the next 10 fC step reaches only 0.88 of its size before the output clips at 1.561 V (``csa_headroom_ss_cold.sp``).
     - medium
     - The sequencer latches any ``hit`` seen from ``rst`` falling until re-arm and runs another reset before re-arming. The sequencer's description carries the rule that ``hit`` is sampled as a level at re-arm.
     - An Icarus case with a hit one cycle after release and one cycle before re-arm, which must give a second ``rst``, and a reset-bench case of three 50 fC hits with the second inside the recovery window. Comes with the sequencer. Open.
   * - S5
     - A negative reset pedestal of any size would pass a row with only a maximum. The case holds for the definition. The row's figure is to be the magnitude of the step times Cf, so that both signs are judged. The first-cut ``csa_fb`` also steps ``csa_out`` by +5.18 mV when the switch opens at tt, +0.518 fC, past the 0.5 fC stretch limit, and a switch on the output side of Rrst gives +0.140 fC (``reset_pedestal_tt.sp``).
     - medium
     - The reset bench prints ``pedestal_fc`` as the magnitude of the settled step times Cf and the signed step under a name no row uses. The reset switch is moved to the output side of Rrst in ``csa_fb``.
     - Measurement cases with steps of each sign at 0.51 fC, which must fail, and 0.49 fC, which must pass, and the reset bench at tt, ss and ff. Comes with the reset bench. Open.

Review of the plan's second revision
------------------------------------

The plan was revised to answer the second set of cases and reviewed once more against the requirements, the specification and the revised plan. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - With the switch on the output side of Rrst, opening the reset raises ``csa_out`` by 1.9 mV to 2.5 mV, in the hit direction. At ``out`` this is a pulse above a threshold at 5 × the ENC limit, so an idle reset reads as a hit and the channel resets in a loop. The magnitude row passes and hides the sign.
     - high
     - ``pedestal_signed_fc`` is held by a goal of ours at 0.05 fC or less in the hit direction at every corner. At most one extra reset follows a hit, then the channel re-arms.
     - Reset-bench cases with an idle reset and no hit, and with ``vth`` at 5 × the ENC limit, in which the channel must re-arm. Comes with the reset bench and the sequencer. Open.
   * - R2
     - A vss-referred ``vref_csa`` of I·R in xhigh_po spreads about 1.9:1 over the resistor corner and the model card's temperature factor, which ngspice does not apply. A nominal 0.30 V is 0.41 V at slow, cold and resistors high, where the window's top is 0.24 V to 0.35 V.
     - high
     - The window check carries the whole spread of the reference, with the temperature factor applied by hand. The crossing study adds slow, cold and resistors high, and the window limits the pair's L.
     - The plan's window check carries the spread of the drawn ``csa_reference`` (resistor corner, the model card's temperature factor by hand, the mismatch of the copied current and of the level resistor, the copy's residual and the tolerance of ``ibias``) at every corner and crossing. ``tests/test_reference_plan.py`` fails a level whose spread is 10 mV past the top or the floor at ss, -40 °C with resistors high and at ff, 100 °C with resistors low, and passes one just inside. The crossing run stays with the crossing runs (``crossings:*``).
   * - R3
     - The sequencer had no reset, so its power-up state was undefined, and the first idle reset can land on the reset bench's first hit.
     - medium
     - An active-low ``rst_n`` on the sequencer and the channel, held low at the start of every bench. Every unused state code decodes to idle.
     - The sequencer's gate-level simulation from all ones and from random starts, and the reset bench starting from ``rst_n`` low. Comes with the sequencer. Open.
   * - R4
     - .op and .ac cannot run a clock, .noise cannot see clock feedthrough, a transistor-level sequencer simulates at about 5 s per µs, and the unbudgeted benches would take the 2-core CI past 60 minutes.
     - medium
     - Supply as .op of ``channel`` with ``clk`` still plus a 2 µs transient, psrr as .ac of ``front``, a clock bench for the feedthrough added to the ENC by a goal, rows with mismatch samples on ``front``, and the run-time budget in CPU-minutes for 2 cores.
     - The CI log's step times against the budget (the calibration step records its own), and the clock bench. Comes with the channel's benches. Open.
   * - R5
     - With no switch at the Cd/Rs node, the shaper reset leaves that node 26 mV off at release and ``out`` beyond 1 % until 8.4 µs after a 50 fC hit, and a lone pfet_01v8_lvt trim switch is off below about 0.65 V at ss and -40 °C.
     - medium
     - A pfet_01v8_lvt with its n-well at vdd at the Cd/Rs node, and lvt transmission gates for the Cd trim (about 2.3 kΩ at W = 10 µm).
     - The extracted ``front`` holds one transistor on the Cd/Rs node, ``mrx``, a pfet_01v8_lvt with its n-well on ``vdd``, read from the extracted netlist of the CI run named in the shaper note. The Cd segments switch through lvt transmission gates on the ``csa_out`` side, and the plan's switch rule holds them (row S1). ``dead_time_us`` in the reset bench stays with row 9 and the reset bench.
   * - R6
     - ngspice turns the res_xhigh_po body, a resistor whose value is an expression of its own voltage, into a behavioural source without noise, so Rrst, the shaper resistors and the reference filter resistor vanish from .noise.
     - high
     - ``benches/xhigh_po_noise.spice`` wraps each xhigh_po width with a noisy linear resistor of the body's value beside a noiseless VCCS of -1/R, and is read before the kit's library. A noise bench fails unless every xhigh_po instance shows its restoring resistor in the noise summary. The ENC equation carries the same term as the ladder noise of Rrst.
     - ``tests/test_restore.py`` holds the restored noise of one 19.39 µm segment against 10·√(4kTR) by hand (within 1 %, 0.16 % in its run) and fails the wrapper read after the kit or left out. ``make calibrate`` restores Rrst in ``benches/enc.sp`` and lists the restored body (2.2 e- at Cdet 2 pF) beside the equation's term (2.2 e-). Covered.

Review of the work orders for the shaper, the references and the sequencer
--------------------------------------------------------------------------

One more review read the work orders that follow the first cells and hunted faults between the parts. Its findings changed the plan before the work began. A finding whose covering test belongs to a part not built yet is held by that part's row in ``signoff/pending`` (the sequencer, the discriminator or the channel).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - T1
     - Detector leakage charges Cf as a ramp, and the CR-RC turns it into a steady shift of ``out`` of about 17 e- per pA. At 100 pA that is 1,700 e-, past a threshold at 5 × the ENC limit.
     - high
     - The channel is rated for 10 pA (170 e-) inside a threshold budget of four terms, and the datasheet states the shift per pA.
     - The reset bench's idle and threshold cases with 10 pA drawn out of ``in``. Comes with the reset bench (``block:sequencer``).
   * - T2
     - The idle reset fires only after 50 µs, so a reset bench on ``channel`` and a supply transient of 2 µs for 40 samples would take CI past 60 minutes on 2 cores.
     - high
     - The mode cases run on ``front`` with the RTL co-simulated, one single-hit case of at most 12 µs runs ``channel``, and the supply bench's clock transient is 0.5 µs.
     - Each bench's CPU time in the CI log against the run-time table (``make bench-times``). The reset and clock benches come with the sequencer.
   * - T3
     - The references move into ``front`` while the binding rows stay on bench sources, and ``vref_sh`` has no window. An I·R ``vref_sh`` spreads from about 0.78 V to 1.48 V in silicon against a window of about 0.93 V to 1.3 V.
     - high
     - ``vref_csa`` and ``vref_sh`` are observation pins of ``front``, driven by ``csa_reference`` and ``shaper_reference`` inside it. Every bench runs on them, the loop bench with the extracted ``csa_reference`` beside ``csa_amp`` and ``csa_fb``. The plan gives ``vref_sh`` a window of its own, and ``shaper_reference`` sets its level by a VGS times a ratio of two xhigh_po resistors, so the level does not follow the sheet value.
     - ``tests/test_benches.py`` fails a bench of the sign-off configuration that connects anything but the reference cell to ``vref_csa`` or ``vref_sh``, with cases in ``tests/cases/`` for a source, a resistor, a sensing source, a missing or doubled reference and a garbled line. The gain, peaking, nonlinearity and phase-margin rows are judged on the drawn references at tt, ss and ff and over the 40 samples in the sign-off run on commit d410af6, all met. ``tests/test_shaper_reference.py`` fails a ``vref_sh`` spread 10 mV past each bound of its window at ss, -40 °C with resistors high and at ff, 100 °C with resistors low. The crossing run stays with the crossing runs (``crossings:*``).
   * - T4
     - The discriminator's offset goal of 3σ below 1,500 e- used up the whole threshold, which gives false hits at about 13 kHz at idle for a sample at +2σ.
     - high
     - The threshold budget gives the offset 400 e- at 3σ, and a check of ours sums the measured terms and holds them at 1,500 e- or less.
     - The threshold-budget check and the reset bench's threshold case. Comes with the discriminator and the reset bench (``block:discriminator``, ``block:sequencer``).
   * - T5
     - A fault that must fail a row with mismatch samples reruns that row's bench over the 40 samples, so ``cf_doubled`` and ``shaper_r_doubled`` run the pulse bench 80 more times, and a 60 µs pulse bench would take CI past 60 minutes on 2 cores.
     - high
     - The budget counts the faults stage, and the pulse bench simulates about 15 µs in all.
     - ``make bench-times`` prints the CPU time of each bench and of the faults stage in the CI log, and the project's CI run times note keeps them against the run-time table.
   * - Noise bench trim
     - Untrimmed, ss peaks at about 1.28 µs and ff at about 0.75 µs, which moves the white part of the ENC by -12 % and +15 %.
     - low
     - The noise bench uses the pulse bench's trim rule and prints the code.
     - Comes with the noise bench (``spec:enc*``).
   * - Bias filter return
     - Returned to ``vss``, the filter capacitors on the tail and second-stage load gates hold the gate still while the source moves, and pass nearly the whole supply ripple to the pair's source.
     - medium
     - ``csa_amp`` holds an RC filter of res_xhigh_po (``rbias``, 22.07 MΩ) and MiM (``cbias``, 4.0 pF) between the ``pbias`` diode and the gates of m5 and m7, with the capacitor's bottom plate on ``vdd``.
     - ``tests/test_bias_filter.py`` runs ``csa_amp`` at tt with 1 V of ripple on ``vdd`` at 100 kHz, where the filtered gate follows the supply by 0.99, and the same cell with ``cbias`` moved to ``vss``, where it follows by 0.41 and the test must fail. The plan's ENC equation and the calibration carry the filtered mirrors (m10, m9 and m8 at 0.3 e-, 0.4 e- and 0.9 e- in ``make calibrate`` at Cdet 2 pF, about 80 e- before the filter, each agreeing with .noise) and ``rbias``'s own term (7.8 e- in the equation against 8.3 e- from .noise). The comparison of the ripple at ``vref_csa`` with a hand calculation comes with the psrr bench.
   * - Stale discharge time
     - The ``rst`` width check read a discharge time from the CI corners (about 0.9 µs), while the plan's rule needs the slow-cold crossing with Rrst scaled by hand (about 1.5 µs).
     - medium
     - The run at ss, -40 °C and 1.60 V with Rrst scaled writes the figure with the hash of the sizes, and the sequencer's timing test fails when they have changed.
     - Comes with the sequencer's Icarus bench (``sequencer:icarus_bench``).

Review of the references
------------------------

The architecture leaves the circuits of ``vref_csa`` and ``vref_sh`` to the designer, so both got a review of their own. A reviewer who had no part in them was given the requirements (the architecture's sections on the channel, noise, supply current, supply rejection and swing and headroom, and the specification) and the plan of both references (the design plan note's sections Reference of vref_csa and Reference of vref_sh, the templates, their rendered netlists and the plan's inputs). The reviewer worked cases by hand and with short ngspice runs on the kit's models, in ordinary operation, at limits and mode changes (start-up, supply ramps and steps, the crossings, the kit's skew sections, the model card's temperature factor, ``ibias`` at ±5 %) and against the budgets. These are the findings that held. The cases that did not fail include the loop of the VGS multiplier (74.3° to 75.1° of phase margin with its MiM across the upper resistor, 40.6° to 51.5° without it), start-up from zero and from late ``ibias`` (no wrong or zero-current state, both levels within 1 mV after 0.7 ms to 1.4 ms), a supply step from 1.60 V to 1.95 V, the kick of each pair on its reference (47 µV on ``vref_csa`` for a staircase of 5 fC steps, ±0.14 mV on ``vref_sh`` for a 0.58 V hit), the ripple after both filters (-85.7 dB or lower on ``vref_csa``, -74.4 dB or lower on ``vref_sh``) and the mismatch of ``vref_sh`` (3σ of 6.0 mV over 40 samples against the plan's 6.4 mV).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - V1
     - At the kit's sf section (the slow-pfet extreme), -40 °C and 1.60 V with resistors high and the cold factor, ``vref_csa`` reaches 0.255 V, 0.268 V with ``ibias`` at +5 % and 0.293 V with +3σ, while the tail keeps 20 mV of margin only up to about 0.265 V and leaves saturation near 0.286 V.
     - medium
     - No fix in this release. The architecture's corners are tt, ss and ff with the crossings ss at -40 °C and ff at 100 °C, and the plan's window holds at all five. The skew sections sf and fs are added to the crossing runs, which run outside CI before the corners count as closed.
     - The crossing runs (``crossings:*`` in ``signoff/pending``), with sf and fs at -40 °C and 100 °C.
   * - V2
     - ``vref_sh`` sets the baseline of ``out``, which moves by -0.29 mV/K to -0.34 mV/K (about 180 e- to 215 e- per kelvin) and by 2.1 mV to 2.4 mV from 1.60 V to 1.95 V, while the discriminator compares ``out`` with an absolute ``vth`` 2.4 mV from the baseline.
     - medium
     - Taken to the discriminator, which is not built yet. Either its threshold is referred to ``vref_sh`` or the threshold budget gets a term for the baseline's drift over a stated temperature and supply window, and the datasheet states the drift.
     - The discriminator bench and the threshold-budget check (``block:discriminator``).
   * - V3
     - The spread of ``vref_csa`` carried the mismatch of the copied current only. One xhigh_po segment of 0.35 µm by 13 µm adds σ of 2.2 %, and over 200 samples the level has σ of 2.77 % to 2.97 % against 1.87 % to 2.17 % of the current alone.
     - medium
     - The spread now carries the level resistor's mismatch from the kit's constant at the least level resistor that the plan draws (80 kΩ), and the plan fails when the drawn resistor is smaller. The window still holds.
     - ``tests/test_reference_plan.py`` holds the resistor term against a hand figure and fails a level resistor just under its least value, and the plan's window check carries the wider spread at every corner.
   * - V4
     - The two references take 27,176 µm², 91 % of the 30,000 µm² area stretch row, which the other cells already pass.
     - medium (stretch)
     - The ``vref_sh`` filter was cut from 28 MΩ into 16 pF to 10 MΩ into 10 pF (24.9 e- against 19.5 e-), and the long chains are drawn in segments of up to 160 µm. No further fix in this release, because the filters set the noise of both references. The area row is measured on ``channel``.
     - The area stretch row with the channel layout (``block:channel``), and the cell areas printed by ``signoff run``.
   * - V5
     - At sf, -40 °C, 1.60 V and ``ibias`` at +5 %, ``csa_reference`` rejects ripple by 37.8 dB to 40.4 dB before its filter, because the cascode keeps only 10 mV to 16 mV above its VDSAT there.
     - low
     - No fix in this release, for the reason of V1. At the five corners of the plan the rejection before the filter is 48.6 dB or more (the reference corners study).
     - The crossing runs with sf and fs, and the psrr bench (``spec:psrr`` stretch row).
   * - V6
     - In silicon the I·R level falls when hot, to 0.118 V to 0.178 V at 100 °C, where the CSA's open-loop gain is 52 dB to 66 dB and its INL rises to 0.22 %.
     - low
     - None needed for the row, which allows 1 %. The pulse bench's crossing run with the level segment scaled by the model card's factor measures it.
     - The crossing runs (``crossings:*``).
   * - V7
     - The ``vref_csa`` filter term is 47 e- at 27 °C and reaches 70 e- at 100 °C with resistors and capacitors low, and no bench measures it with the drawn reference.
     - low
     - The plan carries the term at tt and ss (44.9 e- and 45.9 e-). The noise bench on ``front`` measures it with the drawn reference and the xhigh_po noise restored.
     - The noise bench (``spec:enc*``).
   * - V8
     - The bias mirrors and references draw 21.8 µA against their 20 µA share of the supply budget.
     - low
     - The reserve of 15 µA covers it. One copy branch shared by both references would save about 2 µA and is left for a later revision.
     - The supply bench (244 µA to 255 µA over the 40 samples at tt against 300 µA).
   * - V9
     - ``shaper_reference`` rejects ripple by 36.1 dB to 39.1 dB before its filter at -40 °C.
     - low
     - None in this release. The 40 dB rule names the source of ``vref_csa``, and after its filter ``vref_sh`` carries -74.4 dB or less.
     - The psrr bench, which prints the ripple at ``vref_csa``, ``csa_out`` and ``out``.

Repairs found in the code
-------------------------

Two faults of the sizing tool itself were found by measuring it, not by a review of the plan. Both are repaired without a change of any size, netlist or layout.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C1
     - ``plan.py``, ``shaper.py``, ``reference.py`` and ``shaper_reference.py`` imported each other, and ``plan.py`` loaded two of them inside functions to dodge the circle, so no module owned the kit's passives and every new cell would join the same knot.
     - medium
     - The MiM and xhigh_po helpers, the model card's temperature factor and the spread of a resistor-referred level moved to ``passives.py``, and the plan's config error and common config checks to ``config.py``. Imports run one way (config, passives, the shaper's parts, the references, the shaper, the plan, the command line). ``shaper.py`` split into its amplifier model, window, trimmed network, candidate search and switch sizing.
     - ``tests/test_imports.py`` walks every import of the package, including those inside functions, fails on any circle, and must find the circle that ``tests/faults/import_circle.patch`` (a deliberate test bug) plants in a copy of the package. It also imports each module alone in a fresh interpreter. ``make plan netlists layout`` gave a byte-identical ``design/sizes.json`` and netlists before and after the change, and ``.mag`` files that differ only in their timestamp lines.
   * - C2
     - The table sweep's stop relied on ``KeyboardInterrupt``. A command started from a background job of a non-interactive shell inherits SIGINT ignored and never stopped, and SIGTERM, which a batch scheduler or a CI runner sends, ended Python at once and left its ngspice runs behind.
     - medium
     - ``lut``, ``switches`` and ``calibrate``, the commands that start ngspice, install their own handlers for SIGINT and SIGTERM, whatever disposition they inherit. Either signal kills every ngspice run of the command, no table or result file is written after the signal, and the command exits with one line that names the signal.
     - ``tests/test_lut_sweep.py`` stops the command-line sweep once by SIGTERM and once by SIGINT with SIGINT ignored by the parent, while a stand-in ngspice holds after its run. ``tests/test_switches.py`` and ``tests/test_calibration.py`` stop theirs by SIGTERM. Each case checks that no file was written and no process of the command is left, by a bounded number of polls.
