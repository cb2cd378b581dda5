# Bench times (DR12)

Wall time of each bench at the typical corner, one run each, no mismatch samples, from `make sim`
(signoff sim, schematic) on 2026-12-24 on an 8-core build machine, one ngspice thread a run. The whole
`signoff run signoff/ctia.toml` of the same day (every bench at tt, slow and fast, with the mismatch
rows: 8 samples of trim and func at each corner, 4 of startup at slow) took 79 s in its spec check.

| bench | kind | seconds |
|---|---|---|
| func | deck | 5.1 |
| ac | deck | 2.9 |
| noise | deck | 1.6 |
| power | deck | 3.9 |
| startup | deck | 4.0 |
| stab_dm | deck | 1.8 |
| stab_cmfb | deck | 1.9 |
| trim | command (ctia/tester.py) | 5.1 |
| tempco | command (ctia/tester.py) | 13.4 |
| ota | deck | 1.0 |
| pr | deck | 2.8 |
| sink | deck | 12.1 |
| trim_ron | deck | 0.9 |
| large | deck | 11.5 |
