# Bench times

Wall time of each bench at the typical corner from `make sim` on a fresh clone of 0c3c07c
(signoff sim, every block extracted) on 2026-12-24 on an 8-core build machine, one ngspice thread a
run. A bench with rows at the ends of the reference current runs three times there (IREF 8, 10 and
12 uA), side by side. A `.ci/run` of the same commit ran on the other cores at the same time, so
these times overstate a quiet machine's, by up to about half. The whole `signoff run
signoff/ctia.toml` of the same day, alone on the machine, took 821 s in its spec check and 56 s in its
faults check (14 min 38 s in all); the eight drawn blocks' configurations took 470 s side by side on
one core each. Two changes came after this run: the cm bench, 13.4 s for one run at tt during
another CI run, and the large bench back at a 20 ns step, which took 72 s for one run at tt alone
against 42 s at the 40 ns step timed here (doc/failures.md, F32).

| bench | kind | runs at tt | seconds |
|---|---|---|---|
| func | deck | 3 | 55.8 |
| ac | deck | 3 | 33.5 |
| noise | deck | 3 | 27.6 |
| power | deck | 1 | 36.3 |
| startup | deck | 1 | 40.1 |
| stab_dm | deck | 3 | 26.8 |
| stab_cmfb | deck | 3 | 25.3 |
| stab_servo | deck | 3 | 24.9 |
| stab_sink | deck | 3 | 38.0 |
| trim | command (ctia/tester.py) | 1 | 43.1 |
| tempco | command (ctia/tester.py) | 1 | 87.4 |
| model | command (ctia/model_bench.py) | 1 | 70.6 |
| ota | deck | 3 | 10.8 |
| pr | deck | 1 | 15.6 |
| sink | deck | 3 | 13.1 |
| trim_ron | deck | 1 | 3.2 |
| large | deck | 3 | 61.4 |
| sat | deck | 3 | 25.8 |

`.ci/run` on a fresh clone of 4b069d9 with an empty HOME took 16 min 1 s on the same machine: the
macro's spec check 875 s and faults check 67 s, with the eight drawn blocks' configurations running
niced beside it (their spec checks 4 to 518 s, the servo's and the CMFB's mismatch runs the longest).
