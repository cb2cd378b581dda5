Design review
=============

We keep here every fault that a review of the design showed, with its answer. The first two sets of
cases come from readings of the plan and the specification in which nothing was simulated. The third
is the review of the common-mode servo on S, made before the servo was built, which worked its cases
through on the schematic at the worst corner. The fourth comes from runs of the first circuit at
corners, mismatch samples and reference currents that CI did not then cover. The next three come from
the review of the finished specification, from drawing the bias bank, servo and pseudo-resistor, and
from the review of the pseudo-resistor's well follower before it was drawn. The last is the review of
the second gain range, made before the switched array was built.

Unless another run is named, a figure below is from ``signoff run signoff/ctia.toml`` on the schematic
(2026-12-24), at the nine corners of that file: the specification's tt, slow and fast, and six
crossings kept as corners (tt at 1.62 V; ss at 1.62 V, -20 C, res and cap low; ss at 1.62 V, 85 C;
ff at 1.62 V, 85 C, res and cap low and high; sf at 1.62 V, -20 C), run before any block was drawn.
The same rows were run again with the five core blocks extracted from their layouts, and every row,
the model's agreement among them, is met there too. Those figures are in the README's results. Rows not in the locked
limits are the project's own, in signoff/ctia.toml. The F numbers are entries of doc/failures.md.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - DR1. The trim code ran the wrong way, so a high gain picked a higher code.
     - serious
     - Trim law G = G0 (1.2 - code/80), T = 1 turns a branch on (ip/gen_trim.py).
     - pytest ``test_gain_3pct_high_selects_lower_code``, ``test_gain_3pct_low_selects_higher_code``;
       zt_trimmed 298.3 to 301.7 kOhm.
     - met
   * - DR2. One gate-biased pseudo-resistor can't carry the leak current.
     - serious
     - A stack of 8 with a gate driver a pair that follows its own tap (ip/gen_pseudores.py).
     - pseudo_resistance 121.9 to 154.8 MOhm; pseudo_linear_current 1.21 nA or more each way;
       function_mismatch.
     - met
   * - DR3. f_low was budgeted with nominal C2.
     - serious
     - C2 = 3 units with C1 = 57 (ip/gen_cfb.py).
     - f_low 17.7 kHz at fast; ``make crossings`` (doc/crossings.md) at the cold, cap-low crossings.
     - met
   * - DR4. The DC window was closed at the slow corner.
     - serious
     - VCM = 2/9 VDD from like units; M1's body at S.
     - g_headroom 238 mV or more spare at G; function_corners. S's upper bound at the slow corner is
       lower than planned (doc/failures.md, D1).
     - met
   * - DR5. The common-mode loop fixes G, not the voltage across Rp.
     - serious
     - First an M1 replica for VREF. It did not hold under mismatch (F12), so a slow servo now sets
       VREF from S's common mode.
     - cm_offset -6.9 to +1.8 mV (8 samples at each corner, limit +-15 mV); cm_offset_iref.
     - met
   * - DR6. The CMFB divider capped the OTA's gain.
     - serious
     - 3 MOhm divider a side (F1).
     - ota_gain 60.4 dB worst (ff, 1.62 V, 85 C, res and cap low), with 0.4 dB to spare.
     - met, thin
   * - DR7. The gain centre ignored the capacitance at S and the loop loss.
     - serious
     - R0 centred on the simulated untrimmed Zt, now 13.55 kOhm on the whole macro extracted
       (F3, F16, F21, F36, F39); the prediction is clamped to 0..31 and judged by its measurement.
     - function_typical 298.3 kOhm; function_corners 249.4 to 352.3 kOhm (250.4 to 351.8 with the
       blocks extracted; 252.5 to 351.0 on the drawn macro, ``.ci/run`` of e7a3e53; 251.6 to
       352.7 with the second range drawn, ``.ci/run`` of fc52273);
       pytest
       ``test_prediction_beyond_31_is_clamped_and_judged_by_measurement``.
     - met
   * - DR8. S overloads at low frequency.
     - serious
     - The largest input is 10 nA peak at 100 kHz, and the tester's tone is 10 nA.
     - largest_input_distortion 0.57 % and largest_input_compression 0.39 % worst; their mismatch
       rows at slow.
     - met
   * - DR9. Nanoamp bias nodes start slowly.
     - serious
     - The VPR branch at 2.8 uA, the gate drivers' line fed 8 I0 (F10).
     - startup 91.8 us worst; startup_mismatch 113.2 us worst (limit 200 us).
     - met
   * - DR10. The output pole left out the trim array.
     - serious
     - The array's capacitance is counted in the ac bench. Its poly is now 0.7 um wide, not 0.35 um,
       because the kit's width bias spread Rd past the trim's reach (F16).
     - band_flatness 1.30 dB and peaking 0.26 dB worst at codes 0, 16, 31. The array's own
       capacitance at 0.7 um is in doc/failures.md, D3. Bit 0 is now 0.35 um again, because its
       0.7 um string upset the 1 MHz trim steps (F20).
     - met
   * - DR11. The CMFB divider's own pole sat near the common-mode crossover.
     - serious
     - A MIM across each divider resistor (ip/ctia_cmfb.sp).
     - cmfb_pm 75.5 degrees worst; cmfb_pm_mismatch; cmfb_pm_iref.
     - met
   * - DR12. CI time.
     - serious
     - Two transients a part in the usual trim; one ngspice session a part.
     - doc/bench-times.md; the spec check of ``signoff run`` took 185 s on 8 cores on the schematic
       and 324 s with the five drawn blocks extracted.
     - recorded
   * - DR13. The tester could read a stale or wrong value.
     - serious
     - Fresh record files named by request, the code read back from the pins, exit status and
       ngspice errors checked.
     - pytest ``test_stale_reading_fails_the_part``, ``test_swapped_trim_bit_order_fails_the_part``,
       ``test_pin_readback_mismatch_fails_the_part``.
     - met
   * - The CMFB's sense ports, wired to S, would lift the 100 kHz gain by about 10 dB.
     - minor
     - The ports are GP/GN and sense G.
     - ip/ctia.sp; ``ac`` at 100 kHz.
     - met
   * - stab_dm must break G_p and G_n together, or the common-mode loop mixes in.
     - minor
     - benches/stab_dm.sp breaks both with a differential probe.
     - dm_loop_pm 67.0 degrees worst.
     - met
   * - A 30 MOhm sink puts the bias zero at 5.3 kHz.
     - minor
     - The sinks are regulated cascodes.
     - sink_output_resistance 45.2 MOhm worst over S's swing (limit 32).
     - met
   * - The head resistance of res_high_po is 3.8 % of the base branch.
     - minor
     - ip/gen_trim.py counts the head in each length.
     - trim; function_typical.
     - met
   * - res_high_po moves Zt by +3.4 % at 85 C and -2.1 % at -20 C.
     - minor
     - None in the circuit; the tempco stretch row watches it.
     - trim_tempco 3.72 % worst (stretch limit 5 %).
     - met
   * - A 4 mV offset costs about 50 um2 of gate a device at X.
     - minor
     - Input pair 41 um2 a device.
     - noise_10m 0.74 pA/rtHz worst; dm_loop_pm.
     - met
   * - f_low is near its limit cold with cap low too.
     - minor
     - The crossing is in the crossing sweep.
     - ``make crossings`` (doc/crossings.md).
     - run

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - R2-1. A stack with one shared gate is linear over about U_T, not N U_T. It would carry 15 nA
       one way and saturate at 0.25 nA the other at 106 mV.
     - serious
     - Held on the pseudo-resistor's block bench: 0.24 nA one way and 3.9 nA the other for a shared
       gate. Each pair of devices now has a gate driver that follows its own tap and draws nothing from
       the stack; a MIM from each gate to its tap keeps the drivers from lagging at 100 kHz (F9).
     - pseudo_linear_current; largest_input_distortion and largest_input_compression at 100 kHz at
       every corner.
     - fixed
   * - R2-2. A 10-cycle reading is too noisy on silicon for the 1 % ratio check (0.63 % rms a reading
       at 0.2 pA/rtHz).
     - serious
     - Held. ctia/trim.py refuses a production reading shorter than 1 ms and allows the short reading
       only from a noiseless simulator.
     - pytest ``test_noise_at_1ms_keeps_good_parts``, ``test_noise_at_10us_would_reject_good_parts``,
       ``test_short_production_reading_fails_the_part``.
     - fixed
   * - R2-3. The DC window left out S's swing, so the sink loses compliance at low supply.
     - serious
     - Held. A plain cascode sink fell to 0.3 MOhm at 0.22 V (F7). The sinks are regulated cascodes
       whose bottom drain is held near 80 mV by a self-cascoded bias (F13, F14).
     - sink_output_resistance over VCM +- 140 mV (down to 0.22 V at 1.62 V); the ``large`` rows at
       100 kHz at every corner, S down to 233 mV.
     - fixed

Common-mode servo on S
----------------------

The change: a slow servo compares S's common mode with VCM and sets the CMFB's reference VREF, in place
of the M1 replica. The reviewer had the specification and a short note of the change, and worked its
cases at sf, 1.62 V, -20 C and at the ends of IREF on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - The servo drives VREF while the CMFB senses G through its divider, whose lag doublet (pole
       0.42 MHz, zero 1.33 MHz) cut the common-mode margin to about 55 degrees at sf, -20 C, IREF
       12 uA with 0.6 uA tails.
     - serious
     - The servo's integrator set at 3 pF and its tails meant for 0.25 uA. As first built, the tails
       were single 1 um devices, which carried 0.53 to 0.59 uA and sat out of saturation at sf,
       1.62 V, -20 C (F26). They are now stacks of 20 of the bias bank's 20 um fingers in series,
       which carry 0.25 uA.
     - servo_pm and servo_pm_iref at the nine corners; saturation_margin; cmfb_pm and its mismatch
       and IREF rows.
     - fixed
   * - The budget "divider pole at least 5 times the crossover" fails as written (0.42 MHz against
       50 MHz).
     - minor
     - The divider's doublet is judged by the loop's margin, which the rows above measure.
     - cmfb_pm, servo_pm.
     - fixed
   * - The servo's tail had 141 mV of headroom at sf, 1.62 V, -20 C.
     - minor
     - The pairs' n-wells at their tails (35 mV less V_SG) and the tails at 0.25 uA/um.
     - cm_offset at sf, 1.62 V, -20 C.
     - fixed
   * - Held: one DC state at 135 operating points and at start-up; residual offset -2 to -3 mV with
       sigma 2.7 to 3.3 mV; the outer loop alone at 76 to 89 degrees; 21 fF added at S (+1.4 % gain);
       linearity, noise and IREF unharmed.
     - none
     - No change needed.
     - cm_offset, startup, startup_mismatch, noise_10m, the ``large`` rows.
     - held

Runs of the first circuit at added corners
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - S's common mode left +-20 mV under mismatch (-37.6 mV at slow), at sf, 1.62 V, -20 C
       (-22.0 mV) and at IREF 7 or 13 uA.
     - serious
     - The common-mode servo above (F12).
     - cm_offset at all nine corners with 8 samples; cm_offset_iref at 8 and 12 uA.
     - fixed
   * - The sinks fell to 5.4 to 24.3 MOhm at S = 0.22 V and 1.62 V.
     - serious
     - VBN1C from devices, not a resistor: first a triode replica (F13), then a self-cascoded diode
       after the replica ran away under mismatch (F14).
     - sink_output_resistance at the nine corners, sink_output_resistance_mismatch.
     - fixed
   * - Compression 1.10 % at ss, 1.62 V, -20 C, res and cap low.
     - serious
     - The servo took out S's offset; the sinks got more room and a faster boost loop (F15).
     - largest_input_compression 0.29 % at that corner, 0.39 % worst over nine corners.
     - fixed
   * - Peaking over 1 dB at code 0 with IREF 7 uA (1.07 dB at tt, 1.20 dB at slow).
     - minor
     - No change was made for it. IREF is specified from 8 to 12 uA, so the rows run at 8 and 12 uA.
       At 7 uA the peaking is now 0.22 dB at tt and 0.26 dB at slow (``signoff sim signoff/ctia.toml
       ac --corner tt --samples 0 --at iref=7u``, and slow). It left with the sink and servo changes;
       which of them took it out was not isolated.
     - peaking_iref 0.21 dB at 8 uA; peaking at the nine corners.
     - met
   * - Untrimmed Zt 360.7 kOhm at ff, 1.62 V, 85 C, res and cap high, past the trim's reach.
     - serious
     - Trim poly 0.7 um wide and R0 recentred (F16).
     - function_corners 249.4 to 352.3 kOhm.
     - fixed
   * - The trim command passed a part its procedure had rejected.
     - serious
     - The command exits 1 with no figure on a rejected part (F17).
     - pytest ``test_rejected_part_fails_the_trim_command``.
     - fixed
   * - The boost amplifiers' loops were not shown stable.
     - serious
     - A bench that breaks each loop at the cascode gate (benches/stab_sink.sp) and a MIM on the
       amplifier's output (F18).
     - sink_loop_pm 55.5 degrees worst; sink_loop_pm_iref.
     - fixed
   * - Held: the trim law is monotonic with steps of 0.99 to 1.59 %; 16 supply-ramp start-ups reach
       one operating point; overload at 10 times the largest input recovers within 33 us.
     - none
     - No change needed. These runs were made on the first circuit and not repeated.
     - trim; startup and startup_mismatch.
     - held

Review of the finished specification
------------------------------------

Every row was met with the five core blocks extracted when the finished circuit was read again and
rerun outside CI at added crossings and at the ends of the reference current. The cases below are
that reading's. Each was reproduced before it was mended. Figures are from ``signoff run
signoff/ctia.toml`` of 2026-12-24 with all eight blocks extracted unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - 1. The IREF rows ran at tt only. At ff, 1.62 V, 85 C, R and C low the OTA's gain was 59.46 dB
       at IREF 8 uA and the sinks 29.1 MOhm at 12 uA (36.5 uA a sink).
     - serious
     - CMFB divider 10 x 500 kOhm a side (F24); sink cascode 60 um and the VBN1 top 135 um (F25).
     - Every bias-dependent row at 8 and 12 uA at all nine corners (the *_iref rows): OTA gain 62.8 dB
       and sinks 43.1 MOhm at worst.
     - fixed
   * - 2. The servo's 1 um tails carried 0.53 uA and sat out of saturation at sf, 1.62 V, -20 C; the
       OTA tail (46 mV), CMFB pair (18 mV) and OTA top sources (59 mV) were thin there at 12 uA.
     - serious
     - Servo tails as 20 of the VBP finger in series, pairs 8 um (F26); input pair 10 fingers, steered
       sources and CMFB loads at L 0.5 (F27). The servo's entry above is corrected.
     - saturation_margin (benches/sat.sp), >= 50 mV at nine corners and IREF 8, 10, 12 uA: 63.8 mV at
       worst.
     - fixed
   * - 3. Zt was referred to the pin current only; the sensor's own 0.5 pF keeps 0.65 % of the source
       current at 1 MHz and 8.5 % at 10 MHz.
     - serious
     - The tester reads the input impedance and centres the pin and source-referred Zt, accepting a
       part only when both lie within 2.5 %. The locked rows stay.
     - zt_trimmed_source and its mismatch row (296.2 to 301.5 kOhm), band_flatness_source,
       peaking_source, noise_10m_source; pytest ``test_trim_centres_pin_and_source_referred_zt``,
       ``test_missing_input_impedance_fails_the_part`` and four more.
     - fixed
   * - 4. C_S came from M1's drain current, the same ratio that sets the transistors' Zt.
     - serious
     - C_S from the S node's admittance, less M1's coupling into its drain (F29); three comparisons
       on figures no parameter is taken from.
     - model_agreement 1.34 % at worst; model_f_low 5.9 %; model_zt_10m (6.3 %) and model_noise_10m
       (13.3 %) miss and stand in signoff/pending (F31).
     - open
   * - 5. The datasheet claimed 3 % at every temperature; the 27 C code drifts 3.5 %.
     - minor
     - The headline says 27 C; the drift has its own line.
     - doc/datasheet.md; trim_tempco (stretch) 4.22 % at worst.
     - fixed
   * - 6. C2's units of the two sides did not share a centroid (columns 6.0 and 6.33).
     - minor
     - P at columns 5, 5, 8 and N at 4, 7, 7, both on column 6.0, row 5.33 (layout/ctia_cfb.tcl).
     - signoff/ctia_cfb.toml, SIGNOFF PASS with its layout fault caught.
     - fixed
   * - 7. sink, pr and trim_ron measured side P only; the large-input bench hid the second harmonic at
       S.
     - minor
     - Each prints the worse side; benches/large.sp prints hd2_sp_pct, with no row.
     - sink_output_resistance, pseudo_resistance, pseudo_linear_current, switch_resistance.
     - fixed
   * - 8. The Monte Carlo gave the trim branches no mismatch, so its 100 % held by construction.
     - minor
     - Branch conductances and current gain drawn together from the mismatch samples' covariance.
     - pytest ``test_branch_fit_known_answer``, ``test_spread_keeps_the_samples_correlation``;
       ``make monte-carlo`` (doc/datasheet.md).
     - fixed
   * - 9. ``make sim`` printed a missing GDS for every bench and exited 0 on a fresh clone.
     - minor
     - The target builds the layouts and exits 1 naming a failed bench (F28).
     - ``make sim`` on a fresh clone.
     - fixed

Drawing the bias bank, servo and pseudo-resistor
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - The drawn pseudo-resistor's deep n-wells put a 1.6 dB bump in Zt near 84 kHz and up to 3.8 %
       compression.
     - serious
     - A follower of each pair's tap carries its deep n-well (F30).
     - peaking, peaking_iref, the large-input rows: 0.94 dB and 0.72 % at worst. Thin.
     - fixed
   * - The pseudo-resistor's Rp under mismatch reaches 85 MOhm (its block bench, 30 samples at slow),
       under the 100 MOhm that its row holds at nominal corners.
     - minor
     - No change; f_low, the specification's figure, is now held under mismatch.
     - f_low_mismatch, 13.9 to 17.0 kHz at fast (limit 30); listed in signoff/pending.
     - listed

The well follower was reviewed before it was drawn, by a reader who had the specification and a
short note of the change and ran decks of the follower alone at the worst corners. It found no
serious fault. Its three minor cases:

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - The follower's source carries about 90 nA, not the 0.3 uA of the note.
     - minor
     - The netlist's comment gives 0.1 uA; the figure is not critical (pole near 9 MHz).
     - ip/gen_pseudores.py.
     - fixed
   * - Eight 10 um / 2 um sources slowed VPR's start-up by 17 us at ss, 1.62 V, -20 C.
     - minor
     - The sources are 2 um / 1 um.
     - startup, startup_mismatch (171.6 us at worst, limit 200).
     - fixed
   * - The follower's headroom binds at sf, 1.62 V, -20 C, where W tracks T up to about 0.52 V.
     - minor
     - No change; at the largest input T stays under 0.5 V.
     - The large-input rows at sf, 1.62 V, -20 C.
     - held

Second gain range
-----------------

The change: a static pin RANGE moves six units a side from C1 to C2 (F held at VSS or joined to X by
NMOS switches in ctia_cfb), and a new block, ctia_rcomp, switches a 430 fF MIM onto each G at
RANGE = 1. The reviewer had the specification and a short note of the change, worked the cases by hand
and with decks of the kit's devices alone (ss, 1.62 V, -20 C; ff, 1.98 V and 1.62 V, 85 C), and read
no file of the project. The answers below come from ``signoff run signoff/ctia.toml`` in ``.ci/run``
on a clone of fc52273 (2026-12-25), on the extracted macro at the nine corners, unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - The ratio of the two gains has no budget, and its systematic errors (X to S coupling, the
       loop's finite gain, the units' mismatch, the trim's residual) all push RANGE = 1 high: 2.6 to
       3.5 % on paper, past the tester's 2.5 %.
     - serious
     - No change to the ratio. Both ranges share S's load, the trims of F38 add alike to every C2 and
       switched unit, and the extracted ratio at tt is 2.9966. The row and the tester judge the
       result.
     - range1_zt_trimmed, 100.0 to 100.9 kOhm; range1_zt_trimmed_mismatch, 100.0 to 101.1 kOhm
       (limit 97 to 103); the tester's 100 kOhm +-2.5 %.
     - held
   * - ctia_rcomp pulls K from G's level to VSS in a nanosecond on the 0 to 1 edge. G's common mode
       falls by about half (1.00 to 0.50 V at ss, -20 C in the reviewer's deck), M1 turns off and the
       servo is kicked.
     - serious
     - No change. The kick is common mode, the CMFB restores G within microseconds and the servo
       restores S. The range-change bench reads both edges 100 us later with the real OTA, CMFB and
       servo.
     - range_change_zt, 0.009 to 0.018 %; range_change_cm, -2.9 to -2.3 mV (limits 1 % and 15 mV).
     - held
   * - At 30 nA the pseudo-resistor sees the same 106 mV as at 10 nA at RANGE = 0, and about 7 % of
       the signal current flows through it at 100 kHz: up to 3 % third harmonic on paper for an
       expansive pseudo-resistor.
     - serious
     - No change; the pseudo-resistor's gate drivers keep it linear over that swing.
     - range1_largest_input_distortion and _compression at the nine corners and at IREF 8 and 12 uA:
       at most 0.16 % and 0.30 %.
     - held
   * - The three RANGE buffers can disagree, and a compensation switch that fails moves Zt at 1 MHz by
       0.03 % only: the tester can't see it, and such a part keeps the margin of F37's first figures.
     - minor
     - No change; one buffer would not make a failed switch visible either. The datasheet and README
       list it as an escape of the production test.
     - README, Gain ranges.
     - listed
   * - The PMOS that shorts the compensation MIM at RANGE = 0 is 222 kOhm at ss, -20 C with G at 1 V.
     - minor
     - None needed: G then sees only K's few fF, and K settles to G within about 1 us.
     - rcomp_c_off, 15.5 to 15.6 fF (limit 40), ctia_rcomp's own configuration.
     - held
   * - The note showed peaking and margin at tt and slow only, and noise at RANGE = 1 on the schematic
       with 4.7 % to spare.
     - minor
     - Every row of the range runs at the nine corners on the extracted macro, the rows that depend
       on bias also at IREF 8 and 12 uA.
     - range1_noise_10m and _iref, at most 1.46 pA/rtHz (ss, 1.62 V, 85 C, IREF 12 uA; limit 1.5);
       range1_peaking and _iref, at most 0.37 dB.
     - held

Two more cases came from runs made while the range was built:

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - At RANGE = 1 the servo's margin fell to 54.6 degrees at slow with IREF 12 uA (``signoff sim
       signoff/ctia.toml stab_servo --at range=1 --at iref=12u``, extracted), under its 55, because the
       switched MIMs on G slow the CMFB that the servo drives.
     - serious
     - A third ctia_rcomp on VREF adds 430 fF to the servo's 3 pF at RANGE = 1 only, which slows the
       servo as the CMFB slows: 58.9 degrees in the same run.
     - range1_servo_pm and range1_servo_pm_iref.
     - fixed
   * - An unused unit's plate left floating (the F to VSS switch missing) changes Zt alike before and
       after a range change, so the range-change row can't see it: 0.10 % on the schematic at tt.
     - minor
     - Such a part reads about 254 kOhm at code 16 and 110 kOhm at RANGE = 1 after its trim, so the
       tester and range1_zt_trimmed reject it. The planted circuit slip for the range-change row is
       instead tests/faults/cfb_switch_crossed.patch (each side's switched units joined to the other
       side's X, in the netlist and the layout alike), which range_change_cm catches.
     - range1_zt_trimmed; the tester's RANGE = 1 reading; the fault.
     - held


The third ctia_rcomp, on VREF, was reviewed before it was drawn in the same way, by a reader with the
specification and a note of that change, who ran decks of the block's own devices with the servo as
a current-limited integrator. It found no fault that fails a row:

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 26 8

   * - Case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - On the 0 to 1 edge K swings from VREF (1.40 V at ss, -20 C) to VSS and kicks VREF by -170 mV,
       so S's common mode falls about 117 mV below VCM and is back within 15 mV 3.0 to 3.6 us later.
     - minor
     - No change; the row reads 100 us after the edge. A fixed MIM would avoid the kick but slow the
       servo at RANGE = 0 as well.
     - range_change_cm at the nine corners.
     - held
   * - The 1 to 0 edge, the PMOS hold at VREF, leakage into VREF at ff, 85 C (at most 1.1 nA against
       the servo's 0.25 uA tails) and supply ripple through the PMOS: nothing a row could see.
     - none
     - None needed.
     - range_change_cm; cm_rejection and supply_rejection.
     - held
   * - The servo's start-up with RANGE held at 1 charges 3.43 pF instead of 3 pF, and the start-up
       bench had run only at RANGE = 0; the rejection rows likewise.
     - minor
     - Rows added at RANGE = 1.
     - range1_startup, range1_cm_rejection, range1_supply_rejection.
     - fixed
