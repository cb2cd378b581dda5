# algid-ctia

A hard macro on SKY130: a fully differential capacitive-feedback transimpedance amplifier (C-TIA)
that reads out nanomechanical resonators, 300 kOhm from 100 kHz to 10 MHz, from 1.62 to 1.98 V and
-20 to 85 C, with a 5-bit production gain trim and the tester procedure that sets it. Each side's
input current flows through a small capacitor C2 into the source node S of a follower M1. M1 then
carries that current times (C1 + C2)/C2 = 20 into a trimmed drain resistor Rd, so Zt is close to
20 Rd and no large feedback resistor sets gain or noise. A stacked MOS pseudo-resistor across C2
holds the DC level of the input.

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po.
No layout is drawn yet, so every figure below is from the schematic, with junction areas and
estimated wire loads.

## Block diagram

One side is drawn; the N side mirrors it.

```
 sensor: +i_d/2, 0.5 pF, 10 MOhm to VCM                             VDD
      |                                             TRIM4..0 -> ctia_trim: Rd(code), res_high_po
      |           ctia_ota                                           |
 INP = X_p --+--> folded cascode --- G_p ---------> M1p (ctia_outpair, body at S) ---> OUTP (200 fF)
             |    CMC <- ctia_cmfb: G_p, G_n divider against VREF    |
             |                          ^                            S_p --+-- C1 = 57 units -- VSS
             |                          |                            |     +-- regulated-cascode sink
             |                VREF <- ctia_cmservo: (S_p + S_n)/2 against VCM, 3 pF integrator
             +<----------- C2 = 3 units (ctia_cfb) || Rp (ctia_pseudores, 8 devices, gate drivers)
 ctia_bias: IREF -> VBN VBP VBPC VBNC VBN1 VBN1C VPR;  VDD -> VCM = 2/9 VDD
```

The OTA holds X at virtual ground and drives M1's gate G. The fast common-mode loop (ctia_cmfb)
holds G's common mode at VREF, and the slow servo (ctia_cmservo) moves VREF until S's common mode
equals VCM, so the pseudo-resistors carry no DC current. Each sink is a regulated cascode whose
bottom copies a self-cascoded finger in the bias bank.

| block | file | what it is |
|---|---|---|
| OTA | ip/ctia_ota.sp | PMOS-input folded cascode, 80 uA tail, 430 fF compensation a side |
| CMFB | ip/ctia_cmfb.sp | 3 MOhm divider on G_p and G_n, NMOS pair against VREF, drives the OTA's CMC |
| servo | ip/ctia_cmservo.sp | two PMOS pairs compare S_p and S_n with VCM, 3 pF integrator on VREF |
| output pair | ip/ctia_outpair.sp | M1 (12 x 5/0.35 um, body at S) and a 30 uA regulated-cascode sink a side |
| trim array | ip/ctia_trim.sp | Rd a side: base branch and five binary branches of 0.7 um res_high_po, PMOS switches at VDD |
| C1/C2 | ip/ctia_cfb.sp | 25 fF MIM units: C1 = 57, C2 = 3 a side |
| pseudo-resistor | ip/ctia_pseudores.sp | 8 NMOS in series a side, a gate driver for each pair |
| bias bank | ip/ctia_bias.sp | mirrors from IREF, VCM divider, VPR branch |
| top | ip/ctia.sp | the blocks joined, with estimated wire loads |

ip/ctia_cfb.sp, ip/ctia_trim.sp and ip/ctia_pseudores.sp are written by the scripts beside them
(ip/gen_*.py) and say so in their first line. `make netlists` writes them again, and a pytest case
checks that the committed files are what the scripts write.

## Pins

| pin | type | direction | range |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V |
| INP, INN | analog | input | sensor current, up to 10 nA peak differential at 100 kHz; DC at VCM |
| OUTP, OUTN | analog | output | 0.43 V under VDD at DC at tt (the power bench's settled transient, schematic), 200 fF load each |
| VCM | analog | output | 2/9 VDD (0.40 V at 1.8 V), the return for the sensors' 10 MOhm leaks |
| IREF | current | input | 8 to 12 uA into the pin (the benches use a source with 10 MOhm across it) |
| TRIM4..TRIM0 | digital | input | static trim code, CMOS levels at VDD, through inverter buffers |

The trim bits are static pins. The macro has no clocked logic.

## Trim

The code sets Rd's conductance to G0 (1.2 - code/80): code 16 is the centre, code 0 gives 0.833 and
code 31 gives 1.231 of code 16's Zt, in steps of about 1.25 %. R0 (Rd at code 16) is 13.95 kOhm, so
the untrimmed Zt at code 16 stays between 244 and 360 kOhm at every corner and the trim can bring it
to 300 kOhm +-3 %.

The tester procedure (ctia/trim.py, run through ngspice by ctia/tester.py) is:

1. Set code 16, inject a 10 nA differential tone at 1 MHz, and read |Zt| by lock-in.
2. Predict the code, 80 (1.2 - Zt16/300 kOhm), rounded and clamped to 0..31.
3. Set that code and read |Zt| again. The ratio to the first reading must match the trim law within
   1 %, or a bit is stuck or swapped. When the prediction lies near a half step, the neighbouring code
   is read too and the closer one kept.
4. Accept the part if the last reading is within 300 kOhm +-2.5 %.

A reading that is missing, garbled, stale, implausible or echoes the wrong code fails the part. A
production reading must integrate for at least 1 ms, because device noise makes a 10-cycle reading
err by about 0.6 % rms (an estimate from about 0.2 pA/rtHz at 1 MHz, not a simulation); only the noiseless simulator may read over 10 cycles. A rejected part makes
the trim command exit 1 with no figure.

## Results

From `signoff run signoff/ctia.toml` on 2026-12-24, schematic. Besides the specification's tt (1.8 V,
27 C), slow (ss, 1.62 V, -20 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low), every
row without its own corner list also holds at six crossings kept as corners: tt at 1.62 V; ss at
1.62 V and -20 C with res and cap low; ss at 1.62 V and 85 C; ff at 1.62 V and 85 C with res and cap
low and high; sf at 1.62 V and -20 C. The last column is the worst over all nine. `make crossings`
ran the benches at four more crossings (doc/crossings.md).

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| Zt at 1 MHz after trim, 27 C (kOhm; code) | 291 to 309 | 300.4 (17) | 301.7 (8) | 301.0 (27) | 298.3 |
| the same under mismatch, 8 samples a corner (kOhm) | 291 to 309 | 298.8 to 300.6 | 296.3 to 301.9 | 298.5 to 301.5 | |
| band flatness 100 kHz to 10 MHz, codes 0/16/31 (dB) | <= 3 | 1.05 | 1.30 | 0.78 | 1.30 |
| peaking (dB) | <= 1 | 0.19 | 0.23 | 0.16 | 0.26 |
| f_low (kHz) | <= 30 at fast | | | 17.7 | |
| input noise at 10 MHz (pA/rtHz) | <= 1.5 (stretch 1.0) | 0.68 | 0.64 | 0.72 | 0.74 |
| power (mW) | <= 1.0 at tt | 0.466 | | | |
| CMFB loop phase margin (deg) | >= 55 | 78.9 | 83.2 | 76.4 | 75.5 |
| differential loop phase margin (deg) | >= 45 | 69.9 | 67.0 | 72.7 | 67.0 |
| start-up (us) | <= 200 | 69.3 | 91.8 | 46.6 | 91.8 |
| untrimmed Zt, mid code (kOhm) | 285 to 315 at tt; 244 to 360 | 298.3 | 325.5 | 268.4 | 249.4 and 352.3 |
| trimmed Zt over -20 to 85 C, 27 C code (%) | <= 5 (stretch) | 3.17 | 3.72 | 3.17 | 3.72 |
| model against transistors (%) | <= 2 | | | | not built |

The project's own rows (doc/design_review.rst says which case each answers):

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| untrimmed Zt under mismatch, 8 samples (kOhm) | 244 to 360 | 297.8 to 299.6 | 325.0 to 327.1 | 268.1 to 269.6 | |
| start-up under mismatch, 4 samples (us) | <= 200 | | 95.1 to 113.2 | | |
| S's common mode against VCM, 8 samples (mV) | -15 to 15 | -6.6 to 1.4 | -6.4 to 1.7 | -6.9 to 1.1 | -6.9 |
| G's spare headroom (mV) | >= 150 | 434 | 241 | 633 | 238 |
| OTA gain with its load (dB) | >= 60 | 63.0 | 64.0 | 61.3 | 60.4 |
| pseudo-resistor Rp (MOhm) | 100 to 250 | 131.6 | 121.9 | 144.3 | 121.9 |
| pseudo-resistor current at +-290 mV (nA) | >= 1 | 1.33 | 1.25 | 1.37 | 1.21 |
| largest trim switch (Ohm) | <= 697 | 419 | 531 | 366 | 531 |
| sinks' least output resistance over S's swing (MOhm) | >= 32 | 126.7 | 110.5 | 119.7 | 45.2 |
| the same under mismatch, 4 samples (MOhm) | >= 32 | | 104.9 to 117.9 | | |
| harmonics at 10 nA, 100 kHz (%) | <= 1 | 0.20 | 0.20 | 0.22 | 0.57 |
| Zt change, 10 nA against 1 nA at 100 kHz (%) | <= 1 | 0.11 | 0.08 | 0.15 | 0.39 |
| the two above under mismatch, 4 samples (%) | <= 1 | | 0.70 and 0.28 | | |
| CMFB phase margin under mismatch, 4 samples (deg) | >= 55 | | 81.9 | | |
| servo phase margin (deg) | >= 55 | 97.7 | 84.2 | 114.9 | 84.2 |
| sinks' loop phase margin (deg) | >= 45 | 58.6 | 60.6 | 56.6 | 55.5 |

At tt with IREF at 8 and 12 uA: peaking 0.21 dB, S's common mode -1.87 mV, CMFB margin 77.6 degrees,
differential loop 69.7 degrees, servo 89.5 degrees, sinks' loops 58.3 degrees (worst of the two).

The OTA's gain has 0.4 dB to spare at ff, 1.62 V, 85 C with res and cap low. Open items, each with
its figure and reason, are in signoff/pending, which CI prints.

## Commands

    make sim        every bench at the typical corner, with its time (doc/bench-times.md)
    make test       what CI runs: pytest, then signoff run on each configuration in signoff/, then
                    the pending list
    make netlists   write the generated netlists again
    make crossings  the benches at the crossings outside CI, into doc/crossings.md

`signoff` is a tool this project needs (`signoff help`). Only a run whose last line reads SIGNOFF
PASS is signed off. Today the run ends SIGNOFF OPEN: the model row fails because the model is not
built, and it stands in signoff/pending with the layouts, the planted faults and the datasheet, which
are not built yet. CI is `.ci/run`, which installs what it uses and calls `make test`.

Files: ip/ (one block a file), benches/ (plain ngspice decks), ctia/ (the trim procedure, its
lock-in and the ngspice-backed tester), tests/ (pytest), signoff/ (the sign-off configuration, the
project's copy of the locked limits, the pending list), doc/ (design_review.rst, failures.md,
crossings.md, bench-times.md).
