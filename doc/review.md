# Design review: what answers each finding

The findings are those of the design review of the first plan (DR1 to DR13) and of a second reading of
the plan (R2-1 to R2-3; nothing was simulated in either review). "Met" means the named row passed in
`signoff run signoff/ctia.toml` on the schematic at tt, slow and fast (2026-12-24); no layout exists
yet, so no answer below is on an extracted netlist. Rows not in the locked file are the project's own,
in signoff/ctia.toml.

| finding | what answers it | status |
|---|---|---|
| DR1 trim code ran the wrong way | the trim law G = G0 (1.2 - code/80) in ip/gen_trim.py; pytest `test_gain_3pct_high_selects_lower_code`, `test_gain_3pct_low_selects_higher_code`, `test_garbled_reading_fails_the_part`; `trim` on transistors (code 9 at slow where Zt16 is 328 kOhm, 25 at fast where it is 267 kOhm) | met |
| DR2 one pseudo-resistor can't carry the leak current | stack of 8 with a gate driver a pair (ip/gen_pseudores.py); rows zt_trimmed_mismatch, function_mismatch (8 samples at tt, slow, fast, each at its own temperature), startup_mismatch (4 samples at slow), pseudo_linear_current (>= 1 nA each way) | met |
| DR3 f_low budgeted with nominal C2 | C2 = 3 units (ip/gen_cfb.py); locked row f_low (16.4 kHz at fast); the cold, cap-low crossing is not run yet (pending `crossings`) | row met; crossing open |
| DR4 DC window closed at the slow corner | VCM = 2/9 VDD from like units; M1 body at S; rows function_corners and g_headroom (>= 150 mV spare at G; 269 mV at slow); crossings not run; the plan's upper bound on S is lower than written (pending `plan:dc_window`) | rows met; crossing open |
| DR5 CMFB fixes G, not the voltage across Rp | VREF from an M1 replica at VCM (ip/ctia_bias.sp); `ac` prints delta_mv; row cm_offset (+-20 mV): -19.2 / +0.7 / +17.4 mV (slow / tt / fast), under 1 mV to spare at slow and not run under mismatch (F5) | met, thin |
| DR6 CMFB divider capped the OTA's gain | 3 MOhm divider (F1); row ota_gain (>= 60 dB: 61.3 dB at fast); function_typical | met |
| DR7 gain centre ignored C at S and loop loss | R0 centred on the simulated Zt (F3); pytest `test_prediction_beyond_31_is_clamped_and_judged_by_measurement`; function_typical | met |
| DR8 S overloads at low frequency | `large`: 10 nA peak at 100 kHz at every corner; rows largest_input_distortion (0.31% worst) and largest_input_compression (0.52% worst, after the G-T MIMs of F9); tester tone 10 nA (ctia/tester.py) | met |
| DR9 nanoamp bias nodes start slowly | VPR branch and NB line sized for start-up (F10); rows startup and startup_mismatch (91.6 and 134.4 us worst, at slow) | met |
| DR10 output pole left out the trim array | resistors 0.35 um wide; rows band_flatness and peaking at codes 0, 16, 31; the array's capacitance is above the plan's figure (pending `plan:trim_capacitance`) | rows met |
| DR11 CMFB divider's pole near the CM crossover | MIM across each divider half (ip/ctia_cmfb.sp); row cmfb_pm (76.9 deg worst) | met |
| DR12 CI time | one session a part and two transients in the usual trim; `make sim` prints each bench's time (docs/bench-times.md); the spec check of `signoff run` took 82 s on 8 cores | recorded |
| DR13 tester could read a stale or wrong value | fresh record files named by request, the code read back from the pins, exit status and ngspice errors checked (ctia/tester.py); pytest `test_stale_reading_fails_the_part`, `test_swapped_trim_bit_order_fails_the_part`, `test_pin_readback_mismatch_fails_the_part` | met |
| R2-1 a shared-gate stack is linear over U_T, not N U_T | held: the pseudo-resistor block bench gave 0.24 nA saturation one way and 3.9 nA the other at 106 mV for a shared gate, against +0.72/-0.76 nA with a gate driver a pair; at 100 kHz the drivers lagged until a MIM from each gate to its tap was added (F9); rows pseudo_linear_current, largest_input_distortion and largest_input_compression at every corner | fixed |
| R2-2 a 10-cycle reading is too noisy on silicon | held (0.63% rms a reading at 0.2 pA/rtHz over 10 us): ctia/trim.py refuses a production reading under 1 ms and allows the short reading only from a noiseless simulator; pytest `test_noise_at_1ms_keeps_good_parts`, `test_noise_at_10us_would_reject_good_parts`, `test_short_production_reading_fails_the_part` | fixed |
| R2-3 the DC window left out S's swing | held: a plain cascode sink fell to 0.3 MOhm at 0.22 V (F7); regulated cascode; rows sink_output_resistance (>= 32 MOhm over VCM +- 140 mV, 0.22 V at slow: 42.8 MOhm) and the `large` rows at every corner, slow included (S's lowest point 243 mV) | fixed |
