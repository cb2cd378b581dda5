# Bench times (DR12)

Wall time of each bench at the typical corner, one run each, no mismatch samples, from `make sim`
(signoff sim, schematic) on 2026-12-24 on an 8-core build machine, one ngspice thread a run. The whole
`signoff run signoff/ctia.toml` of the same day (every bench at tt, slow and fast, with the mismatch
rows: 8 samples of trim and func at each corner, 4 of startup at slow) took 82 s in its spec check.

| bench | kind | seconds |
|---|---|---|
| func | deck | 5.6 |
| ac | deck | 3.3 |
| noise | deck | 1.7 |
| power | deck | 4.6 |
| startup | deck | 5.2 |
| stab_dm | deck | 2.3 |
| stab_cmfb | deck | 2.2 |
| trim | command (ctia/tester.py) | 5.7 |
| tempco | command (ctia/tester.py) | 16.4 |
| ota | deck | 1.1 |
| pr | deck | 2.9 |
| sink | deck | 13.1 |
| trim_ron | deck | 1.1 |
| large | deck | 13.2 |
