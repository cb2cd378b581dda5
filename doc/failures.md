# Design failures

Each entry: what was seen (bench, corner, figure), the cause, the fix, and the run that showed the fix.
F1 to F18 are from the schematic, before any block was drawn; F19 onwards name whether their figures
are schematic or extracted. "Block bench" means a deck run by hand on
one block outside CI, whose deck is not in the repository; every other run named here is
`signoff sim signoff/ctia.toml BENCH --corner C` on the project as it stood then, or
`signoff run signoff/ctia.toml`.

## F1. The OTA's DC gain fell under 60 dB at the fast corner with a 2 MOhm CMFB divider
- Seen: OTA block bench at ff, 1.98 V, 85 C: 58.9 dB with the plan's load (budget >= 60 dB).
- Cause: gm_in falls to 0.55 mS hot and the divider to 1.9 MOhm at res low; gm_in x R_div caps the
  gain at 60.4 dB whatever the OTA's own output resistance.
- Fix: the divider in ctia_cmfb is 3 MOhm a side (6 x 500 kOhm).
- Shown by: `ota` at tt, slow, fast: 63.0, 64.0, 61.3 dB.

## F2. The bias bank's VBN port floated
- Seen: `func` at tt: the operating point failed (singular matrix at xdut.vbn) and the supply drew 9 uA.
- Cause: the IREF diode's gate was the IREF node, and the VBN port, a separate node of the subcircuit,
  had nothing on it.
- Fix: VBN is the IREF diode's voltage through a 500 kOhm / 0.5 pF low-pass inside ctia_bias (no DC
  current in it; it also keeps pickup on the IREF pin off the OTA's sinks).
- Shown by: `func` at tt: operating point found, VBN = 0.971 V.

## F3. The untrimmed Zt came out 6% high with R0 = 15 kOhm
- Seen: `func` at tt: 318.5 kOhm at code 16 (function_typical allows 285 to 315).
- Cause: the capacitance at S (M1, the sinks, wiring) adds to C1 and raises the current gain over
  (C1 + C2)/C2 = 20, as doc/design_review.rst foresaw for the gain centre.
- Fix: R0 centred on the simulated Zt: R0 = 15 k x 300/318.46 = 14.13 kOhm (ip/gen_trim.py).
- Shown by: `func` at tt: 299.98 kOhm; now 298.8 kOhm after F6 and F7.

## F4. The common-mode loop's phase margin was 54.7 deg
- Seen: `stab_cmfb` at tt: 54.7 deg at 17.8 MHz (row cmfb_pm: 55).
- Cause: the pole at CMC (the 5 uA diode's 1/gm against the OTA's steered sources' gates, about 1 pF)
  sat near the crossover.
- Fix: loads at 10 uA (twice the gm), briefly an 8 kOhm degeneration (93 deg); the OTA's compensation of
  F6 then lowered the crossover, and the degeneration was taken out again for F5.
- Shown by: `stab_cmfb` at tt, slow, fast: 76.3, 80.9, 75.9 deg (crossover 10 to 11 MHz).

## F5. S's common mode sat off VCM
- Seen: `func`/`ac` at tt: delta = -54 mV with simple diode loads, then -41, -17, and over corners
  -38 / +4.5 / +34 mV (slow / tt / fast), against the plan's +-20 mV.
- Causes, in turn: (1) the CMFB's diode loads ran at V_SD = 1.07 V against 0.19 V at the OTA's steered
  sources, so the 1:1 mirror was 2.7 uA off; (2) the CMFB tail, an OTA folding-sink unit with
  V_dsat = 0.36 V, sat in triode at 0.27 V; (3) the current the CMFB must steer changes with the
  corner (10.2 uA at ff to 12.8 uA at ss: the OTA's tail loses saturation margin at ss), and the
  degenerated pair (about 50 uS) turned that into 40 mV; (4) the VREF replica runs at V_DS = V_GS
  while M1 sees 0.97 V (DIBL), and at 2.59 uA against M1's 2.36 uA a finger.
- Fixes, as recorded attempts: (a) cascoded loads gated by VBPC (a port added to ctia_cmfb);
  (b) tails from VBN1 (near weak inversion) at 11 uA a side, degeneration removed, pair W = 20 um;
  (c) the replica fed 2.35 uA; these left +5.5 / -13.9 / +22.4 mV (tt / slow / fast). Trying M1 and its
  replica at L = 0.5 um gained 2 mV and raised the peaking to 0.7 dB, so it was undone. (d) The CMFB's
  side current centred at 10.5 uA, so that its error (the OTA needs 12.8 uA steered at ss, 10.2 uA at
  ff) and the replica's DIBL (about +10 mV at ff) split the corners evenly.
- Now: `ac`: +0.7 (tt), -19.2 (slow), +17.4 mV (fast); the row cm_offset is met, with under 1 mV to
  spare at slow, on the nominal corners only (no mismatch run of this row). Mismatch and the added
  corners then showed more (F12), and the replica gave way to a servo.

## F6. The main loop had 54 deg and Zt peaked 1.9 dB at code 0
- Seen: `stab_dm` at tt: 53.9 deg at 24 MHz; `ac` at tt: peaking 1.94 dB at code 0, 1.01 dB at code 16.
- Cause: the OTA's 175 fF compensation was sized for GBW 255 MHz into the plan's load; in the closed
  loop the crossover sat at 24 MHz against M1's source pole, and the peaking shows most at code 0,
  where the output pole is highest and hides least of it.
- Fix: 430 fF a side (w = l = 14.5 um).
- Shown by: `stab_dm` 68.7 / 65.6 / 71.2 deg (tt / slow / fast), crossover 13 to 17 MHz; `ac` peaking
  0.48 / 0.43 / 0.53 dB and band flatness 0.40 / 0.55 / 0.25 dB.

## F7. A plain cascode sink had 2 to 6 MOhm over S's swing
- Seen: sink block bench (outside CI), tt and ss: 5.9 MOhm at S = 0.4 V, 0.3 MOhm at 0.22 V, with
  the bottom device held at 0.17 V; longer and wider devices gave at most 14 MOhm.
- Cause: with the bottom device at 0.1 to 0.17 V, the cascode gets 0.2 V or less and its r_o stays low
  in this kit; the plan's 32 MOhm (bias zero) and the largest input's swing (S down to 0.22 V at ss)
  both need more.
- Fix: a regulated cascode: a PMOS-input boost amplifier (2 uA a side) holds the bottom drain at
  VBN1C = 0.13 V (its bias later changed twice, F13 and F14).
- Shown by: `sink`: the least output resistance over VCM +- 140 mV is 62.6 / 42.8 / 40.0 MOhm
  (tt / slow / fast).

## F8. Binary-scaled trim switches exceeded 1% of the smallest segment
- Seen: trim block bench at ss: bits 3 to 0 at 889 Ohm to 8.3 kOhm (the limit: 1% of the 75 kOhm bit-4
  branch, about 750 Ohm).
- Cause: the switch widths halved with the bit weight (R_on/R equal in every bit).
- Fix: every switch W >= 8 um (bit 4: 10 um), about 7 fF more at the output at code 31.
- Shown by: `trim_ron`: the largest switch 419 / 531 / 366 Ohm (tt / slow / fast), under 700 Ohm
  (697 Ohm since R0 moved to 13.95 kOhm in F16).

## F9. Zt at 100 kHz moved with the input level through the pseudo-resistor
- Seen: pseudo-resistor block bench, 106 mV peak at 100 kHz across the stack: 11% second harmonic in
  the stack's current (tt), against 56% for a shared gate line. `large`: Zt at 100 kHz at i_d = 10 nA
  peak 1.75% under its 1 nA value at fast, 1.11% at slow, 0.74% at tt (row: 1%); the harmonics of v_od
  stayed under 0.5% (the even ones cancel between the sides).
- Analysed: with the stack replaced by a linear 144 MOhm resistor (an experiment outside the project)
  the change was 0.08%, so the stack caused it; yet the stack's own conductance at 100 kHz falls by
  only 3 to 5% from 10 to 106 mV, worth about 0.1% of Zt. What moved was the small-signal Zt: `ac` at
  fast gave 280.0 kOhm at 100 kHz against 278.6 at 1 MHz (272.3 with the linear resistor), a bump from
  the gate drivers, whose G nodes (the replica diode at 6.25 nA against the gates on G) have their pole
  near 300 kHz, so G lagged T and V_GS moved with the signal through the stack's small capacitances.
- Attempt 1: the level shifter at 4 I0 (the replica left at I0): 1.92% at fast, worse, undone (G's pole
  is set by the replica diode, not by the shifter).
- Attempt 2, the fix: a MIM from each pair's G to its T (88 fF; 20 fF gave 1.41%, 136 fF 0.24% at
  fast), so that G follows T capacitively above the driver's pole while the driver sets V_GS at DC.
- Shown by: `large`: 0.10 / 0.47 / 0.52% (tt / slow / fast), harmonics 0.20 / 0.31 / 0.14%.
- Cost: start-up is slower, 69 / 92 / 46 us (tt / slow / fast; X is the last node to settle), and
  96 to 134 us under mismatch at slow, against 200 us; 16 MIMs of 66 um2.

## F10. The pseudo-resistor's first bias started in 56 us
- Seen: pseudo-resistor block bench: VPR settled in 56 us, the gate drivers in 84 us (the design review asks it settled within 50 us).
- Cause: one 6.25 nA branch charged the shared NB gate line of 16 sinks.
- Fix: the NB diode is 8 units fed with 8 I0.
- Shown by: `startup` at tt / slow / fast: 39.8 / 46.8 / 33.0 us for the whole macro (before the G-T
  MIMs of F9, which made it 69 / 92 / 46 us).

## F11. Two bench faults found while building the benches
- `ac` at tt gave the same Zt at codes 16 and 31: `alterparam b4=1 b3=1 ...` sets only the first
  parameter of the line. Every bench and ctia/tester.py now sets one parameter a command; the tester
  reads the code back from the pins, so a wrong code can't pass unseen.
- `stab_dm` printed a loop gain of -53 dB: the AC magnitudes of the injection sources were parameters,
  and alterparam with reset did not change them. The benches now switch the injection with `alter`.

## F12. S's common mode left +-15 mV under mismatch, at sf and at the ends of IREF
- Seen: `ac` outside CI: 4 mismatch samples at slow gave -15.1, -33.0, -25.0 and -37.6 mV, at fast
  +21.2 mV; sf at 1.62 V and -20 C gave -22.0 mV; IREF 7 uA at fast +26.4 mV, 13 uA at slow -28.3 mV.
- Cause: VREF was set open loop. The CMFB pair's V_GS step carried the corner's change of steered
  current (6.99 against 12.90 uA at sf, -20 C), and the replica's mismatch and its current's tracking
  with IREF passed straight to S.
- Fix: a slow servo (ip/ctia_cmservo.sp) compares S's common mode with VCM in two PMOS pairs and
  sets VREF on a 3 pF integrator. The replica left the bias bank. The change was reviewed before it
  was built (doc/design_review.rst). The review's worst case, sf at -20 C and IREF 12 uA, had only
  55 degrees with 0.6 uA tails, so the tails are 0.25 uA.
- Shown by: `signoff run signoff/ctia.toml`: cm_offset -6.9 to +1.8 mV over 8 samples at each of
  the nine corners, -1.87 and -1.83 mV at IREF 8 and 12 uA; servo_pm 84.2 degrees or more.

## F13. The sinks lost their output resistance at 1.62 V
- Seen: `sink` at S = 0.22 V: 24.3 MOhm at tt and 1.62 V; 7.1, 10.2 and 5.4 MOhm at 1.62 V and
  85 C (ss res high, ff res low, ff res high), against 32 MOhm.
- Cause: VBN1C came from 2.5 uA in res_high_po and followed the resistor corner (108 to 166 mV),
  while the cascode's and the bottom's V_dsat add up to about 188 mV at 85 C.
- Fix: VBN1C from a triode replica, 6.9 uA forced into two bottom fingers (0.92 of their saturated
  current), and longer boost amplifiers with a 0.5 pF MIM.
- Shown by: `sink`: 62.8 MOhm or more at every corner. F14 then replaced the replica.

## F14. The triode replica's drain ran away under mismatch
- Seen: `func` at slow, mismatch sample 8: Zt 544.7 kOhm at -24.5 degrees. VBN1C sat at 358 mV
  instead of 122 mV, and both boost amplifiers had railed. `sink` under mismatch had already shown
  VBN1C from 107 to 167 mV over 4 samples.
- Cause: a current forced into the knee of a device. With 8 % between the copy's current and the
  two fingers' saturated current, a few percent of mirror mismatch pushed the copy past it, and the
  drain rose until channel-length modulation took the surplus.
- Attempt 1: 10 bottom fingers at 0.75 of their saturated current. VBN1C held (59 to 75 mV, sigma
  3 mV), but the sink's capacitance at S rose from 179 to 323 fF at 1 MHz and Zt by 9 %, because the
  bottom's lower r_o cut the boost loop's crossover. Attempt 2, 9 fingers, gave 250 fF. Both undone.
- Fix: VBN1 comes from a self-cascoded diode. Its middle node, between a bottom finger and a top 24
  times its W/L, is VBN1C, so VBN1C is a ratio of two devices. The sinks copy that finger at the same
  V_GS and V_DS. The CMFB tail, also on VBN1, was resized for the 12 % denser saturated current.
- Shown by: `sink`: VBN1C 70 to 94 mV over the corners, sigma 0.5 mV under mismatch, sink current
  28.2 to 31.8 uA; `func` under mismatch 268 to 327 kOhm.

## F15. Compression at the bottom of S's swing
- Seen: `large`, first circuit: 1.097 % at ss, 1.62 V, -20 C, res and cap low (S down to 212 mV).
  After F12 to F14 that corner gave 0.36 %, but ff, 1.62 V, 85 C, res and cap low gave 0.905 %
  compression and 0.909 % harmonics (S down to 233 mV), against 1 %.
- Cause: with an ideal current source in place of each sink (an experiment on a copy of the netlist)
  the compression was 0.02 %. Above its amplifier's pole the regulated cascode looks like a
  capacitance 1/(omega_T r_oc) at S, and that changes over the swing as the cascode nears triode at
  85 C. The first circuit's S offset (18 mV low) was taken out by the servo (F12).
- Tried: a 1 um cascode, 3.1 % (its gate slowed the amplifier); a 120 um cascode, 1.03 %.
- Fix: the bias finger and the sinks' bottom at 15 um (VBN1C about 80 mV, more room for the
  cascode), the cascode 40 um / 0.5 um, the boost amplifier's tail 8 uA and its MIM 0.3 pF, so the
  boost loop crosses over at 7 to 12 MHz.
- Shown by: `signoff run`: compression 0.39 % and harmonics 0.57 % worst over the nine corners;
  0.28 % and 0.70 % under mismatch at slow.

## F16. Untrimmed Zt past the trim's reach at ff, 1.62 V, 85 C, res and cap high
- Seen: `func`: 360.7 kOhm on the first circuit. After F12 and F13, 369.9 kOhm there and 247.5 kOhm at
  ss, 1.62 V, -20 C, res and cap low, a 1.494 : 1 spread against the 1.475 : 1 that 244 to 360 allows.
- Cause: Rd alone spread from 11.42 to 17.18 kOhm (1.504 : 1) over those corners, measured on the trim
  array at code 16. Besides the res corner and temperature, the kit's poly width bias follows the fet
  corner (sw_polycd) and moved a 0.35 um line by 3.4 % each way.
- Fix: the trim poly is 0.7 um wide (1.6 % each way) and R0 moved to 13.95 kOhm, centring the nine
  corners in the trim's reach. 1 um gave a 1.39 : 1 spread but 2.09 dB of band flatness at code 31.
- Shown by: `signoff run`: 249.4 to 352.3 kOhm over the nine corners, 298.3 kOhm at tt; band
  flatness 1.30 dB worst.

## F17. The trim command passed a rejected part
- Seen: the trim command bench printed its last reading and exited 0 on a part that its procedure
  had failed, and signoff judged zt_trimmed met at 308.33 kOhm.
- Cause: ctia/tester.py printed zt_kohm whatever the verdict.
- Fix: a rejected part raises PartFailed, and the command prints no figure and exits 1.
- Shown by: pytest `test_rejected_part_fails_the_trim_command` and
  `test_passing_part_prints_its_trimmed_zt`.

## F18. The boost amplifiers' loops had under 30 degrees
- Seen: `stab_sink`, written for these loops: without a MIM on the amplifier's output the loop
  crossed over near 20 MHz with under 30 degrees.
- Cause: the long input pair and mirror add slow poles.
- Fix: a 0.5 pF MIM on AMP, 0.3 pF since F15.
- Shown by: `stab_sink`: 55.5 to 61.1 degrees over the nine corners, 58.3 and 59.0 at IREF 8 and
  12 uA.

## F19. The C1/C2 array broke the MIM spacing rules and loaded S with 160 fF
- Seen: the first drawing of layout/ctia_cfb.tcl, at a 5.75 x 5.69 um pitch with each column's S line
  over the bottom plates, gave 3228 capm.11 and 84 capm.2b errors (`signoff run signoff/ctia_cfb.toml`)
  and 160 fF from S to VSS in the extraction.
- Cause: a MIM's bottom plate needs 1.2 um to any other met3 and its capm 1.34 um, and an S line over a
  grounded bottom plate couples to it along the whole column.
- Fix: a 6.5 x 7.5 um pitch, the X lines in the gap between the two middle rows, and each S line
  beside its units rather than over them. The units' own top-plate fringe, about 1.3 fF a unit, stays.
- Shown by: `signoff run signoff/ctia_cfb.toml`: no DRC error, current gain (C1 + C2 + C_S)/C2 of
  20.64 to 20.88 extracted against 20.00 on the schematic.

## F20. The trim's least step read 0.7 % at 1 MHz
- Seen: `signoff run signoff/ctia.toml` with the five blocks extracted rejected three trims, for
  example at slow: Zt(5)/Zt(16) = 0.8703 against 0.8791 from the trim law, beyond the tester's 1 %
  check. An .ac deck run by hand on the whole macro (schematic, tt, not in the repository) gave steps
  alternating between 0.7 % (bit 0) and 1.9 %, although the array's DC conductance followed the law
  within 0.01 %.
- Cause: bit 0's 1.1 MOhm string of 0.7 um poly held about 170 fF. Switched off, it hangs from D with
  its far end open, and at 1 MHz (omega R C = 1.2) it still draws about half its on-conductance through
  that capacitance. The extracted blocks raised Zt16 enough that the trim reached codes across the
  MSB, where the error adds up.
- Fix: bit 0 of 0.35 um poly at half the length, two units stacked in each column, which quarters its
  capacitance (ip/gen_trim.py, layout/ctia_trim.tcl). The array's 1 MHz resistance then follows its DC
  resistance within 0.2 % at every code (an .ac deck run by hand on ctia_trim alone at tt, schematic).
- Shown by: `signoff run signoff/ctia.toml`, drawn blocks extracted: every part of zt_trimmed and
  zt_trimmed_mismatch accepted, 298.0 to 302.2 kOhm, including code 5 at ff, 1.62 V, 85 C, res and
  cap high.

## F21. Untrimmed Zt 0.4 % over its limit with the blocks extracted
- Seen: `signoff run signoff/ctia.toml` with the five blocks extracted: function_corners 361.4 kOhm at
  ff, 1.62 V, 85 C, res and cap high (limit 360), 257.7 kOhm at the low end.
- Cause: the C1/C2 array adds about 150 fF a side at S (F19), which raises the current gain by about
  4 %.
- Fix: R0 centred again on the extracted circuit, 13.95 to 13.55 kOhm. The switch-resistance limit,
  1 % of bit 4's branch, tightens with it from 697 to 677 Ohm.
- Shown by: `signoff run signoff/ctia.toml`, drawn blocks extracted: function_corners 250.4 to
  351.8 kOhm over the nine corners.

## F22. The model read Zt 1.4 % high and the noise 40 % high
- Seen: the first model bench (`signoff sim signoff/ctia.toml model --corner tt`) gave 302.9 kOhm at
  code 16 against 298.6 kOhm from the tester's trim, err_pct 1.43, and 0.96 pA/rtHz at 10 MHz against
  0.68 pA/rtHz from `noise`.
- Cause: the capacitance at S was read with M1's gate, source and drain all moving together, so the
  current that G's swing drives through C_gd into the drain (about 20 fF of the 1.8 pF) was left out.
  An .ac deck run by hand on the closed loop (tt, drawn blocks extracted, not in the repository) gave
  a drain current of 1784 fF times j omega v(S), against 1805 fF from the block. The sinks' noise was
  taken a side and added twice, but most of it comes from VBN1, which both sinks share, so it cancels
  in v_od.
- Fix: C_S is read from the drain's side, with M1 as a follower whose drain is held
  (ctia/model_bench.py, `follower_block`), and the sinks' noise is read differentially.
- Shown by: `signoff sim signoff/ctia.toml model` at tt, slow and fast: err_pct 0.39, 0.59 and 0.49,
  noise 0.70, 0.65 and 0.76 pA/rtHz against 0.68, 0.64 and 0.72 from `noise`.

## F23. The func bench read a latched loop as 294 kOhm
- Seen: with the planted fault tests/faults/ota_outputs_uncrossed.patch (the OTA's outputs not crossed
  over), benches/func.sp at tt printed zt_kohm = 294.2 with a phase of -112 degrees, inside the
  function rows' limits.
- Cause: the bench printed the lock-in's magnitude whatever its phase, and the latched circuit still
  passed part of the tone to the outputs.
- Fix: the bench prints no zt_kohm when the phase at 1 MHz lies beyond 60 degrees, as the tester
  already does, so a latched loop fails the function rows.
- Shown by: the same fault at tt gives no zt_kohm and a g_headroom of -344.5 mV; the clean circuit
  reads 298.6 kOhm at -3.4 degrees.

## F24. The OTA's gain fell under 60 dB at IREF 8 uA
- Seen: `signoff sim signoff/ctia.toml ota --corner ff_1v62_hot_plow --at iref=8u` (drawn blocks
  extracted): 59.46 dB against the project's 60 dB. The *_iref rows ran at tt only, so no row saw it.
- Cause: the CMFB divider (3 MOhm a side) sets most of the OTA's output resistance, and gm_in falls
  with the reference current, so the gain falls with it.
- Fix: the divider is 10 x 500 kOhm a side (ip/ctia_cmfb.sp, layout/ctia_cmfb.tcl); the input pair's
  extra fingers of F27 add a little gm_in.
- Shown by: the same crossing on the schematic, 62.76 dB with the divider alone and 62.83 dB with both
  changes (`signoff sim ... ota --schematic`); every IREF end at the nine corners is in the README's
  results (ota_gain_iref).

## F25. The sinks fell to 29 MOhm at 36 uA
- Seen: `signoff sim signoff/ctia.toml sink --corner ff_1v62_hot_plow --at iref=12u` (extracted):
  29.08 MOhm at S = 0.22 V, the window's floor, against 32 MOhm.
- Cause: at 36.5 uA and 85 C the 40 um cascode nears triode with 0.12 V across it, and the bottom,
  held 95 mV up, has little r_o for the boost loop to multiply.
- Attempts, each on the schematic at that crossing: the cascode at 60 um alone, 36.4 MOhm; the VBN1
  top at 135 um alone (bottom's drain 14 mV higher, nearer saturation), 33.7 MOhm; the top at 180 um,
  34.4 MOhm, because the higher drain then starved the cascode.
- Fix: both, the cascode at 60 um / 0.5 um (ip/ctia_outpair.sp) and the VBN1 top at 135 um / 0.5 um
  (ip/ctia_bias.sp): 43.6 MOhm on the schematic, 43.2 MOhm with the output pair extracted.
- Shown by: sink_output_resistance and sink_output_resistance_iref at the nine corners (README).

## F26. The servo's tails sat out of saturation
- Seen: a bench written for this (benches/sat.sp, whose replicas read V_DSAT from the model) at
  sf, 1.62 V, -20 C, IREF 12 uA: V_DS - V_DSAT = -28.7 mV at 0.59 uA a tail, where the comment
  said 0.25 uA.
- Cause: a 1 um wide PMOS does not copy the bias bank's 20 um VBP finger. Its narrow-width threshold
  gives it twice the current and a V_DSAT of 134 mV.
- Fix: each tail is 20 of the 20 um / 1 um fingers in series (ctia_cmservo_tail), which saturates as
  one finger 20 times as long at the finger's own density, so it carries a twentieth of the finger's
  5 uA. The pairs are 8 um wide, which lowers V_SG by about 20 mV.
- Shown by: `signoff sim ... sat --corner sf_1v62_cold --at iref=12u`: 86 mV for the servo tails.

## F27. The OTA's tail and the CMFB pair had under 50 mV out of triode
- Seen: benches/sat.sp at sf, 1.62 V, -20 C, IREF 12 uA (extracted): the OTA tail 45.8 mV and the
  CMFB pair's CMC side 17.8 mV, against the project's 50 mV.
- Cause: the tail's V_SD is VDD - VCM - V_SG of the input pair, whose |V_T| is 1.15 V there. The CMFB
  pair's drain is CMC, one V_SG of the steered top sources under VDD, while its source sits one V_GS
  under VREF. At this crossing that device carries 16 uA, because the OTA's tail, near triode, gives
  less current and the steered sources must make it up.
- Attempt: the CMFB pair at W 10 / L 2, for a larger V_GS. It left 1.5 mV, because V_DSAT rose with
  it in strong inversion. Undone.
- Fix: the input pair at 10 fingers of 17 um a device (lower V_SG), and the steered top sources with
  the CMFB's loads at L 0.5, so that CMC sits higher. Eight fingers gave 61 mV at the tail.
- Cost: the input capacitance rises, so the noise at 10 MHz rose 4 % at tt (0.629 to 0.656 pA/rtHz,
  `signoff sim ... noise --schematic`).
- Shown by: saturation_margin, 64 mV or more at every corner and IREF end on the schematic, and the
  extracted run in the README.

## F28. `make sim` passed on a fresh clone
- Seen: on a clone with no build folder every bench printed "there is no file
  build/layout/ctia_ota.gds" and the target exited 0.
- Cause: the loop piped signoff's output into `head`, which dropped the status, and the target did
  not build the layouts it needs.
- Fix: `make sim` depends on `make layout`, keeps each bench's log in build/sim/ and exits 1 naming
  the benches that failed.
- Shown by: a bench whose probe names a device that does not exist makes `signoff sim` exit 1, and
  a missing layout does too; the target now passes that on.

## F29. The S node's admittance and M1's drain disagree on C_S
- Seen: `signoff sim signoff/ctia.toml model --corner tt`, once the model took C_S from the S node's
  admittance (every block at S, M1 carrying no current) instead of M1's drain: the S node gives
  143.7 fF, and less M1's own coupling into the drain (41.4 fF, read with G and S moving together)
  102.2 fF, where the drain's current in the follower run reads 125.2 fF. The model's Zt at 1 MHz
  went from 0.39 % to 0.84 % under the transistors'.
- Cause: not isolated. M1's intrinsic charge partition and couplings from the drain to the boost
  amplifier's nodes, which the two runs see differently, are candidates.
- What stands: the model takes C_S from the S node, so no parameter comes from the ratio that sets
  the transistors' Zt, and the follower's figure is printed beside it (cs_check_pct). model_agreement
  stays within its 2 %.

## F30. The drawn pseudo-resistor put a 1.6 dB bump in Zt near 84 kHz
- Seen: `signoff run signoff/ctia.toml` with all eight blocks extracted: peaking 1.46 to 1.97 dB at
  every corner (limit 1 dB), compression at 100 kHz 1.05 to 3.76 % (limit 1 %), where the same rows
  on the schematic gave 0.18 dB and 0.42 % at worst. The bump sat at 84 kHz, the mechanism of F9.
- Cause: each pair's deep n-well. Drawn with its ring on A, its 37 fF junction to the substrate
  hung on the 6 nA follower's output, so A, and with it B and G, lagged T. Deleting those
  capacitors from a copy of the extracted netlist gave 0.56 dB and 0.17 %.
- Attempt 1: the ring on VDD with A's devices in an island of their own. The p-well junctions of T
  and B (6 and 8 fF) then loaded those nodes: 1.50 dB and 3.31 %.
- Attempt 2, on a copy of the first extraction: the driver at 4 and 16 times its current (more unit
  sources on A, more sinks on B). 1.31 and 0.87 dB, with the harmonics rising to 1.5 %. Not taken.
- Fix: a third node W a pair, a PMOS follower of T at about 0.3 uA (ip/gen_pseudores.py), carries
  the deep n-well, so the p-well junctions are bootstrapped and the well's own junction lands on a
  strong node. On a copy of the first extraction with the junctions moved onto W: 0.62 dB at tt,
  0.70 dB at ss, 1.62 V, -20 C, res and cap low, and 0.18 % compression there. W sits 1.35 V up at
  that crossing, 0.27 V under VDD.
- Shown by: `signoff run signoff/ctia.toml`, all eight blocks extracted: peaking 0.75 to 0.94 dB over
  the nine corners and both IREF ends, compression 0.72 % and harmonics 0.65 % at worst. The margin on
  peaking is thin. Each femtofarad that A, G, B or T keeps to a fixed net still costs 0.03 to 0.06 dB
  (a copy of the extraction with those capacitors deleted gave 0.26 dB), so the next gain lies in the
  driver's current or its topology, not the drawing.
- Reviewed: the well follower was put to a reviewer who had only the specification and a note of the
  change (doc/design_review.rst); the follower's source was cut to W 2 / L 1 (about 0.1 uA) after it,
  so that VPR starts as fast as before.

## F31. The model reads |Zt| at 10 MHz and the noise there too low and too high
- Seen: the rows that compare the model with figures no parameter is taken from, in the run of
  F30: model_zt_10m 3.97 to 6.35 % (limit 5), model_noise_10m 5.46 to 13.42 % (limit 10), both worst
  at ff, 1.62 V, 85 C, res and cap low.
- Analysis: from 1 to 10 MHz the transistors' Zt falls 2.2 % at tt and the model's 6.2 %. An .ac
  deck on the macro (tt, not in the repository) splits the transistors' figure into the output node,
  whose v_od over j omega v_s falls 5.6 % as the model's output pole says, and the loop, whose
  omega v_s over i_d rises 3.7 % at 10 MHz and peaks 8.7 % near 20 MHz. The model's pole pair, eq. (5)
  and (6), sits at 44 MHz with a damping of 0.72, so it shows no such rise.
- Attempt 1: C_S from the S node's admittance (F29): the figures above.
- Attempt 2: the OTA block run with the C1/C2 array loading S, as the loop does: omega_0 and A_0
  did not move (74.49 kHz, 66.35 dB at tt), nor did the errors.
- Attempt 3: omega_0 taken from the OTA's gain at 10 MHz instead of its -3 dB point, on the
  schematic: zt10 errors 2.06 and 2.97 % at tt and ff, 1.62 V, 85 C (2.40 and 3.36 % before), noise
  unchanged (4.9 and 9.5 %). Too small a gain to be worth a fit at the compared frequency; undone.
- What stands: both rows are listed in signoff/pending with their figures. model_agreement (1 MHz)
  holds within 1.34 %, and the low corner within 5.9 %. The model needs a loop section that sees the
  pole pair near 20 MHz; which parameter the paper's equations miss is not found yet.

## F32. A coarser step in the large-input bench misread one mismatch sample
- Seen: benches/large.sp with its transient step at 40 ns instead of 20 ns (to save CI time) read
  tt and ss, 1.62 V, -20 C, res and cap low within 0.007 points of the 20 ns figures, but slow,
  mismatch sample 1, at 1.09 % harmonics and 1.08 % compression, against 0.59 and 0.62 % at 20 ns
  (`.ci/run` on a clone of 0c3c07c).
- Cause: the step, not the circuit: the same sample at 20 ns is well inside its limit.
- Fix: the step stays at 20 ns, 500 points a cycle at 100 kHz.

## F33. Two blocks' GDS named different device cells alike
- Seen: reading the eight blocks' GDS into one Magic session for the top cell, the bias bank and the
  pseudo-resistor both hold a cell sky130_fd_pr__pfet_01v8_RH4ARX, with different devices in it.
- Cause: the kit's generator names each device cell with a short random suffix in each session, so
  two blocks drawn in separate runs can repeat a name; the second read would stand in for the first.
- Fix: layout/ctia.tcl renames every device cell of a block, as it reads that block, with the block's
  name in front (bias_sky130_fd_pr__pfet_01v8_RH4ARX), so no two cells share a name.

## F34. The first routes shorted nets where their via stacks landed
- Seen: the first drawing of layout/ctia.tcl failed LVS (`signoff extract signoff/ctia_macro.toml
  ctia`): VDD held 46 PMOS gates (VBP's) and lacked most PMOS bodies, VSS held a capacitor's top
  plate, and several nets went unmatched. A connectivity trace of the drawn metal with the blocks'
  port labels (a KLayout script outside the project) showed the VDD taps of the OTA, servo, CMFB,
  trim array and bias bank open, and a check of each stack against the blocks' metal found the servo's
  VSS tap on a metal3 line of the servo, VREF's exit on a metal4 contact at the servo capacitor's outer
  edge, and the output pair's VBP stack on a metal3 line of that block.
- Cause: the taps were placed inside the bounding box of each port's polygon, which holds other nets
  and gaps, and the metal3 and metal4 above a port were not looked at.
- Fix: every stack now lands where the port's own metal lies under its lowest pad and the layers above
  it are clear of the block's metal; VREF leaves its capacitor's plate at the top edge. LVS then
  matched, and DRC (Magic and KLayout) found four spacing errors, all at stacks beside a block's own
  metal: a second via2 beside the CMFB's own on its GN pin (GN now lands on the CMFB's metal3 pad), a
  metal1 notch at the servo's VDD tap (moved to the VDD ring's wide side), and metal3 and metal4 at
  the GN stack beside the output pair's capacitor and at VBP beside the servo capacitor's contact
  (both moved 0.4 to 0.5 um).

## F35. SN ran beside VBP
- Seen: the flat extraction of the first clean drawing coupled SN to VBP by 14.6 fF, to VPR by 2.7 fF
  and to VCM by 3.3 fF, where SP had 1.0, 0 and 1.4 fF (capacitors of build/extracted/ctia.spice
  between the nets, `signoff extract signoff/ctia_macro.toml ctia`).
- Cause: SN climbed the channel between the bias bank and the OTA 1 um from VBP for 130 um and 2 um
  from it for another 110 um, beside VPR's drop, and crossed under VCM's run to the servo. S carries
  the full signal swing; VBP biases the OTA's tail, the servo and the sinks, VPR the pseudo-resistor.
- Fix: grounded metal4 lines either side of SN in the channel and between SN and VBP above the bank,
  and VCM's run to the servo moved 21 um away from SN's. SP's channel got the same shields, so the two
  S nets load alike. The extraction then gave SN 2.4 fF to VBP, 0.15 fF to VPR and 1.2 fF to VCM, and
  the S nets 267 and 273 fF in all.

## F36. The drawn routes took the untrimmed Zt past 360 kOhm at one crossing
- Seen: with every bench on the macro's flat extraction, function_corners read 360.4 kOhm at ff, 1.62 V,
  85 C, res and cap high, against its limit of 360; the nine corners spanned 259.3 to 360.4 kOhm
  (`.ci/run` on a clone of 363d76b).
- Cause: the routes load S with 49 and 55 fF, where the estimate had 15 fF, and the grounded shields
  beside SN and SP add to that. S's capacitance sits in the current gain (C1 + C2 + C_S)/C2, so Zt rose
  by about 1.7 % at every corner and the range was no longer centred in 244 to 360 kOhm.
- Fix: R0, Rd at code 16, from 13.55 to 13.2 kOhm (ip/gen_trim.py; the trim array's script reads the
  new lengths from its netlist, and only its resistors shorten). The nine corners then span 252.5 to
  351.0 kOhm, tt 299.5 (`signoff sim signoff/ctia.toml func` at each corner, the macro extracted).

## F37. At RANGE = 1 the signal loop lost its margin
- Seen: with six units moved from C1 to C2 and nothing else changed, the differential loop had 52.3
  degrees at tt, 49.5 at slow and 50.4 at ff, 1.62 V, 85 C, res and cap high, and Zt peaked 1.49 dB at
  tt with IREF 8 uA (`signoff sim signoff/ctia.toml stab_dm ac --schematic` at each corner, C2 of nine
  units). Today's rows at RANGE = 0 read 67 to 72 degrees.
- Cause: the loop's feedback factor C2/(C2 + C_X) rises from about 0.09 to 0.23 when C2 triples, and
  the crossover moves up with it, towards the OTA's folding-node pole.
- Fix: ctia_rcomp, one a side, switches a second MIM of the OTA's compensation size onto G at
  RANGE = 1 and shorts it at RANGE = 0. On the schematic the loop then has 62.8 to 65.6 degrees and Zt
  peaks under 0.1 dB at tt, slow and ff, 1.62 V, 85 C (the same runs with `--at range=1`).

## F38. The switched units pushed the array's current gain over its block row
- Seen: with the switched units' bottom plates on S and their S stubs drawn, the array's own bench read
  21.17 at RANGE = 0 and 7.05 at RANGE = 1 at the fast corner, above current_gain_block's 21 and
  current_gain_range1_block's 7.00 (`signoff run signoff/ctia_cfb.toml`, extracted).
- Cause: S's extra plate and wiring capacitance sits in the numerator of (C1 + C2 + C_S)/C2, and the
  F lines could not share the X gap (capm.11 keeps other metal3 1.34 um from a plate), so the stubs
  grew.
- Fix: a metal2 plate under each C2 and switched unit, tied to its top plate, adds about 1.15 fF a
  unit to C2 in both ranges alike, which keeps the ratio of the ranges at 9 to 3. The block then reads
  20.22 to 20.30 and 6.73 to 6.75 over its three corners. Mirroring the switched units instead helped
  RANGE = 0 but gave 7.14 at RANGE = 1, so it was dropped.

## F39. The untrimmed Zt fell 2.5 % with the redrawn array
- Seen: the tester's first reading at tt came to 292.1 kOhm at code 16, and the trim chose code 19
  (`signoff sim signoff/ctia.toml model --corner tt`, the macro extracted, R0 at 13.2 kOhm).
- Cause: the trims of F38 and the switches' coupling add to C2 at RANGE = 0.
- Fix: R0 back to 13.55 kOhm (ip/gen_trim.py), which centres the untrimmed Zt again; the trim array's
  script reads its lengths from the netlist.

## F40. The switched compensation MIM read over its block row at the slow corner
- Seen: with a 14.5 um MIM, ctia_rcomp's c_on_ff read 508 fF at slow, over 500 (extracted).
- Cause: Magic's extraction adds about 19 fF between the two plates on top of the MIM's own model.
- Fix: 14.25 um; the block reads 386 to 491 fF over its corners, 437 at tt.

## F41. At RANGE = 1 the servo's margin fell under 55 degrees at one bias end
- Seen: 54.6 degrees at slow with IREF 12 uA and RANGE = 1 (`signoff sim signoff/ctia.toml stab_servo
  --corner slow --at range=1 --at iref=12u`, blocks extracted, routes lumped), against 57.8 at RANGE = 0.
- Cause: the switched MIMs on G double G's common-mode capacitance, so the CMFB inside the servo's loop
  is slower and costs the servo more phase at its crossover.
- Fix: a third ctia_rcomp on VREF adds 430 fF to the servo's 3 pF at RANGE = 1 only: 58.9 degrees in
  the same run, and 58.9 at worst in `.ci/run` of fc52273 (range1_servo_pm_iref). Shortening the
  switched MIM on G to 12 um gained only 1.4 degrees on the schematic; a larger integrator in the
  servo's own layout had no room beside the shields and SN's line.

## F42. The range-change bench at a 40 ns step read a settling error of its own
- Seen: range_change_zt read 0.35 % at ss, 1.62 V, -20 C, res and cap low in `.ci/run` of 791140c,
  where the same bench at 20 ns reads 0.018 % (`signoff sim signoff/ctia.toml rchange`, nine corners).
- Cause: the transient's own error at 25 points a 1 MHz cycle, which differs between the window before
  the edge and the one 100 us after it.
- Fix: the bench steps at 20 ns again (doc/bench-times.md gives its cost).

# Departures from the first plan

Three budgets of the first plan for the blocks were not met. None is a limit of the specification;
each row that the budget served is met. They stand here as departures, with the figure reached.

## D1. S's upper DC bound at the slow corner
- Seen: the first plan put S's upper bound near 0.52 V at the slow corner. The OTA's block bench at
  ss, 1.62 V, -20 C kept the tail saturated only for inputs up to about 0.42 V, a 0.40 V bound on S.
- Cause: the input pair's |V_T| is about 1.0 V there (its body is tied to its source).
- What stands: S sits at VCM, 2/9 VDD, which is 0.36 V at 1.62 V: 40 mV under that bound, with S held
  at VCM by the servo. `func`, `large` and `sink` meet their rows at every corner (`signoff run`,
  schematic).

## D2. Input pair transconductance
- Seen: the first plan budgeted gm_in near 0.7 mS. The OTA's block bench gave 0.62 mS at tt and
  0.55 mS at ff at the allowed gate area.
- Cause: the same |V_T|, which leaves less overdrive for the current at that area.
- What stands: the noise row is met, 0.74 pA/rtHz worst over the nine corners (`signoff run`,
  schematic).

## D3. Trim array capacitance
- Seen: the first plan allowed the trim array about 40 fF a side. With 0.35 um poly its block bench
  gave 91 fF at DP at code 31 (tt, 1 MHz). Since F16 the poly is 0.7 um wide and twice as long, and
  the same measurement (block bench, an .ac at 1 MHz on DP with DN held, tt) gives 336 fF at code 31
  and 122 fF at code 0.
- Cause: the poly's capacitance to the substrate grows with its area; F16 needed the wider line for
  the trim's reach.
- What stands: band flatness 1.30 dB and peaking 0.26 dB worst over the nine corners (`signoff run`,
  schematic), both met.
