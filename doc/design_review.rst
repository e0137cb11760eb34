Design review
=============

The plan of the CSA channel went through one design review before any design work, and a second set of cases was raised later from the plan and the specification. This table keeps each finding with its severity, the fix taken or the reason for none, and the test or run that covers it. A finding whose covering test or run is not built yet stays open in ``signoff/pending`` under ``review:``.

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
     - The supply bench printing ``csa_out`` and the second-stage current at each corner comes with the supply bench. Open.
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
     - ``tests/test_plan.py`` drops a reference whose spread is 10 mV past the window at ss, -40 °C with resistors high, and the plan carries that spread at every corner. The crossing run comes with the reference. Open for that part.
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
