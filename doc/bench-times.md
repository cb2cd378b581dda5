# Bench times

Wall time of each bench at the typical corner, one run each, no mismatch samples, from `make sim`
(signoff sim, schematic) on 2026-12-24 on an 8-core build machine, one ngspice thread a run. The whole
`signoff run signoff/ctia.toml` of the same day (every bench at its corners, with the mismatch samples
of the rows that have them) took 185 s in its spec check on the same machine.

| bench | kind | seconds |
|---|---|---|
| func | deck | 7.9 |
| ac | deck | 7.7 |
| noise | deck | 2.9 |
| power | deck | 6.0 |
| startup | deck | 5.0 |
| stab_dm | deck | 3.3 |
| stab_cmfb | deck | 4.1 |
| stab_servo | deck | 4.1 |
| stab_sink | deck | 5.8 |
| trim | command (ctia/tester.py) | 11.4 |
| tempco | command (ctia/tester.py) | 20.7 |
| ota | deck | 1.6 |
| pr | deck | 3.2 |
| sink | deck | 2.1 |
| trim_ron | deck | 1.2 |
| large | deck | 13.6 |
