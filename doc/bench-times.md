# Bench times

Wall time of each bench at the typical corner from `make sim` in the working tree of e7a3e53 (signoff
sim, the whole macro and every block extracted from the layouts) on 2026-12-24, on an 8-core build
machine with nothing else running, one ngspice thread a run. A bench with rows at the ends of the
reference current runs three times there (IREF 8, 10 and 12 uA), side by side. The netlist column
says what the bench simulates (README, "Layout"). `make sim` took 9 min 28 s in all.

| bench | kind | netlist | runs at tt | seconds |
|---|---|---|---|---|
| func | deck | macro | 3 | 30.7 |
| ac | deck | macro | 3 | 24.4 |
| noise | deck | macro | 3 | 19.2 |
| power | deck | macro | 1 | 32.2 |
| startup | deck | macro | 1 | 26.3 |
| stab_dm | deck | blocks, routes lumped | 3 | 19.5 |
| stab_cmfb | deck | blocks, routes lumped | 3 | 23.2 |
| stab_servo | deck | blocks, routes lumped | 3 | 22.8 |
| stab_sink | deck | blocks, output pair schematic | 3 | 38.1 |
| trim | command (ctia/tester.py) | macro | 1 | 35.7 |
| tempco | command (ctia/tester.py) | macro | 1 | 48.7 |
| model | command (ctia/model_bench.py) | macro and blocks | 1 | 78.7 |
| ota | deck | blocks | 3 | 8.6 |
| pr | deck | blocks | 1 | 13.5 |
| sink | deck | blocks | 3 | 8.8 |
| trim_ron | deck | block | 1 | 2.6 |
| large | deck | macro | 3 | 69.8 |
| sat | deck | macro | 3 | 17.7 |
| cm | deck | macro | 3 | 18.5 |
| rej | deck | macro | 3 | 28.7 |

`.ci/run` on a fresh clone of e7a3e53 with an empty HOME took 19 min 39 s: the macro's spec check
1080 s and faults check 75 s, with the whole macro's configuration and the eight blocks' running
niced beside it (their spec checks 5 to 627 s, the servo's and the CMFB's mismatch runs the longest;
all of them had ended 11 min in). The spec check's runs took 8871 s in all, the large bench's 31 runs
the most (1781 s). The same run of 363d76b, before the transient step of the tester and of the func
bench went from 5 to 10 ns, took 21 min 47 s; at tt the 10 ns step moved the func bench's Zt by
0.003 % (306.502 against 306.493 kOhm) and the tester's trimmed Zt by 0.003 % (299.21 against 299.22
kOhm), and halved each transient's time. The large bench keeps its 20 ns step at 100 kHz
(doc/failures.md, F32).

## With the second range

`.ci/run` on a fresh clone of 791140c with an empty HOME took 29 min 53 s (206 CPU minutes): the
macro's spec check 1486 s for 84 rows and faults 290 s, the blocks' configurations running niced
beside it. That is over the 20 minutes asked for this macro and near the specification's 30-minute
aim. The second range added about a third to the spec check's runs: every RANGE = 1 row runs at the
nine corners on the extracted macro, the bias-dependent ones again at IREF 8 and 12 uA, the
trimmed gain under mismatch, and the range-change transient (two runs of 115 us at a 20 ns step a
corner). The runs' wall times in that check, summed by bench and read from the run folders' file
times (so with eight runs sharing the machine), were: large 2789 s for 58 runs, trim 1139 s for 33,
ac 1088 s for 62, func 848 s for 51, rej 806 s for 51, cm 648 s for 90, model 625 s for 9, and every
other bench under 550 s.

The macro's first operating point takes about 9 s (a single `op` of the tt extraction, 9.1 s, with
dynamic gmin stepping), and a rebuilt circuit (alterparam and reset) pays it again. The ac bench and
the tester therefore set the trim and RANGE pins by altering their sources, so that each later
operating point starts from the last: the ac bench's six tt runs took 86.5 s one after another, with
the same figures to the last digit as before. The tester and the func bench read over 5 cycles
instead of 10 (299.84 kOhm at tt either way), and the large bench takes its small-signal Zt from an
.ac instead of a second transient at a tenth of the amplitude. The range-change bench stepped at
40 ns in 791140c and read up to 0.35 % at ss, 1.62 V, -20 C, res and cap low, where 20 ns reads
0.018 %, so it steps at 20 ns again: `.ci/run` on a fresh clone of fc52273 then took 32 min 16 s,
the spec check 1464 s and faults 458 s (the planted slip of the switched array runs the range-change
bench at the nine corners). None of this brings CI under 20 minutes; the runs that remain are the
rows' own.
