# algid-ctia

A hard macro on SKY130: a fully differential capacitive-feedback transimpedance amplifier (C-TIA)
that reads out nanomechanical resonators, 300 kOhm from 100 kHz to 10 MHz, from 1.62 to 1.98 V and
-20 to 85 C, with a 5-bit production gain trim and the tester procedure that sets it. Each side's
input current flows through a small capacitor C2; a follower M1 then carries that current times
(C1 + C2)/C2 = 20 into a trimmed drain resistor Rd, so Zt = 20 Rd with no large feedback resistor
setting gain or noise. A stacked MOS pseudo-resistor across C2 holds the DC level.

The circuit is SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only; no layout
is drawn yet, so every figure below is from the schematic (with junction areas and estimated wire
loads).

## Block diagram (per side; the N side mirrors it)

```
 sensor: +i_d/2, 0.5 pF, 10 MOhm to VCM                          VDD
      |                                            TRIM4..0 -> ctia_trim: Rd(code), 5-bit parallel
      |           ctia_ota                                         |        res_high_po array
 INP = X_p --+--> folded cascode --- G_p --------> M1p (ctia_outpair, body at S) ---> OUTP (200 fF)
             |    (CMC <- ctia_cmfb: divider on G_p, G_n vs VREF)  |
             |                                                     S_p --+-- C1 = 57 units -- VSS
             |                                                     |     +-- regulated-cascode sink
             +<---------- C2 = 3 units (ctia_cfb) || Rp (ctia_pseudores, 8 NMOS, a gate driver a pair)
 ctia_bias: IREF -> VBN VBP VBPC VBNC VBN1 VBN1C VPR;  VDD -> VCM = 2/9 VDD;  VREF = VCM + V_GS(M1 replica)
```

Files: ip/ (one block a file; ip/ctia.sp is the top), benches/ (plain ngspice decks), ctia/ (the
tester's trim procedure, its lock-in and the ngspice-backed tester), tests/ (pytest), signoff/ (the
sign-off configuration, the project's copy of the locked limits, the pending list), docs/
(failures.md, review.md, bench-times.md). ip/ctia_cfb.sp, ip/ctia_trim.sp and ip/ctia_pseudores.sp are
typed out by the scripts beside them (ip/gen_*.py) and say so; `make netlists` types them out again,
and a pytest case checks that the committed files are what the scripts write.

## Results

From `signoff run signoff/ctia.toml` on 2026-12-24 (the run's spec table is
build/signoff/ctia/spec/table.md); all schematic, at the limits file's corners: tt (1.8 V, 27 C),
slow (ss, 1.62 V, -20 C, res and cap high), fast (ff, 1.98 V, 85 C, res and cap low).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| Zt at 1 MHz after trim, 27 C (kOhm; code) | 291 to 309 | 298.8 (16) | 300.6 (9) | 301.0 (25) | met |
| the same under mismatch, 8 samples a corner (kOhm) | 291 to 309 | 299.0 to 301.8 | 298.5 to 301.2 | 298.8 to 302.0 | met |
| Zt untrimmed, mid code, transient (kOhm) | 285 to 315 (tt); 244 to 360 | 298.8 | 319.6 | 278.8 | met |
| band flatness 100 kHz to 10 MHz, codes 0/16/31 (dB) | <= 3 | 0.41 | 0.53 | 0.25 | met |
| peaking (dB) | <= 1 | 0.48 | 0.45 | 0.52 | met |
| f_low (kHz) | <= 30 at fast | 16.2 | 14.9 | 16.4 | met |
| input noise at 10 MHz (pA/rtHz) | <= 1.5 (stretch 1.0) | 0.60 | 0.56 | 0.67 | met, stretch met |
| power (mW) | <= 1.0 at tt | 0.443 | | | met |
| CMFB loop phase margin (deg) | >= 55 | 77.8 | 82.8 | 76.9 | met |
| differential loop phase margin (deg) | >= 45 | 68.7 | 65.6 | 71.2 | met |
| start-up (us) | <= 200 | 69.2 | 91.6 | 46.2 | met |
| trimmed Zt over -20 to 85 C with the 27 C code (%) | <= 5 (stretch) | 3.47 | 3.94 | 4.61 | met |
| model against transistors (%) | <= 2 | | | | the model is not built yet |

The project's own rows (docs/review.md says which finding each answers):

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| Zt untrimmed under mismatch, 8 samples a corner (kOhm) | 244 to 360 | 298.1 to 301.0 | 319.2 to 321.0 | 277.2 to 282.8 | met |
| start-up under mismatch, 4 samples (us) | <= 200 | | 96.0 to 134.4 | | met |
| S's common mode against VCM (mV) | -20 to 20 | 0.7 | -19.2 | 17.4 | met, under 1 mV to spare at slow |
| G's spare headroom (mV) | >= 150 | 443 | 269 | 627 | met |
| OTA gain with its real load (dB) | >= 60 | 63.0 | 64.0 | 61.3 | met |
| pseudo-resistor Rp (MOhm) | 100 to 250 | 131.6 | 121.9 | 144.3 | met |
| pseudo-resistor current at +-290 mV (nA) | >= 1 | 1.33 | 1.25 | 1.37 | met |
| largest trim switch (Ohm) | <= 700 | 419 | 531 | 366 | met |
| sinks' least output resistance over S's swing (MOhm) | >= 32 | 62.6 | 42.8 | 40.0 | met |
| harmonics at i_d = 10 nA, 100 kHz (%) | <= 1 | 0.20 | 0.31 | 0.14 | met |
| Zt change 10 nA against 1 nA at 100 kHz (%) | <= 1 | 0.10 | 0.47 | 0.52 | met |

Open items, each with its figure and reason, are in signoff/pending; CI prints that list.

## Commands

    make sim     every bench at the typical corner, with its time (signoff sim)
    make test    what CI runs: pytest, then signoff run on each configuration in signoff/, then the
                 pending list

`signoff` is a tool this project needs (installed at /opt/signoff on the build machines; `signoff help`).
Only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN: what
fails is on the pending list (the model row, whose model is not built), and the layouts, planted
faults and datasheet are not built yet. CI is `.ci/run`, which installs what it uses and calls
`make test`.
