# Bench times

Wall time of each bench at the typical corner, one run each, no mismatch samples, from `make sim`
(signoff sim, with the five drawn blocks extracted and the bias bank, servo and pseudo-resistor from
the schematic) on 2026-12-24 on an 8-core build machine, one ngspice thread a run. The whole
`signoff run signoff/ctia.toml` of the same day (every bench at its corners, with the mismatch samples
of the rows that have them) took 339 s in its spec check and 32 s in its faults check on the same
machine; the model bench was timed alone with `signoff sim`. Each drawn block's own
configuration (drc, lvs, pex and its row) took under 30 s.

| bench | kind | seconds |
|---|---|---|
| func | deck | 14.6 |
| ac | deck | 16.7 |
| noise | deck | 9.6 |
| power | deck | 14.2 |
| startup | deck | 11.4 |
| stab_dm | deck | 8.3 |
| stab_cmfb | deck | 8.1 |
| stab_servo | deck | 8.0 |
| stab_sink | deck | 8.1 |
| trim | command (ctia/tester.py) | 16.4 |
| tempco | command (ctia/tester.py) | 28.7 |
| model | command (ctia/model_bench.py) | 25.9 |
| ota | deck | 4.2 |
| pr | deck | 2.6 |
| sink | deck | 2.7 |
| trim_ron | deck | 1.9 |
| large | deck | 20.4 |
