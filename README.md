# algid-ctia

A hard macro on SKY130: a fully differential capacitive-feedback transimpedance amplifier (C-TIA)
that reads out nanomechanical resonators, 300 kOhm from 100 kHz to 10 MHz, from 1.62 to 1.98 V and
-20 to 85 C, with a 5-bit production gain trim and the tester procedure that sets it. Each side's
input current flows through a small capacitor C2 into the source node S of a follower M1. M1 then
carries that current times (C1 + C2)/C2 = 20 into a trimmed drain resistor Rd, so Zt is close to
20 Rd and no large feedback resistor sets gain or noise. A stacked MOS pseudo-resistor across C2
holds the DC level of the input.

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po.
The five core blocks (OTA, CMFB, output pair, trim array and C1/C2) are drawn in Magic from the kit's
device generators, and every row of the sign-off simulates their extracted netlists. The bias bank,
the common-mode servo and the pseudo-resistor are not drawn yet and are simulated from the schematic,
and the routes between blocks are estimated wire loads in ip/ctia.sp.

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
| top | ip/ctia.sp | the blocks joined, with estimated loads for the routes between them |

ip/ctia_cfb.sp, ip/ctia_trim.sp and ip/ctia_pseudores.sp are written by the scripts beside them
(ip/gen_*.py) and say so in their first line. `make netlists` writes them again, and a pytest case
checks that the committed files are what the scripts write.

## Pins

| pin | type | direction | range |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V |
| INP, INN | analog | input | sensor current, up to 10 nA peak differential at 100 kHz; DC at VCM |
| OUTP, OUTN | analog | output | 0.42 V under VDD at DC at tt (the power bench's settled transient, drawn blocks extracted), 200 fF load each |
| VCM | analog | output | 2/9 VDD (0.40 V at 1.8 V), the return for the sensors' 10 MOhm leaks |
| IREF | current | input | 8 to 12 uA into the pin (the benches use a source with 10 MOhm across it) |
| TRIM4..TRIM0 | digital | input | static trim code, CMOS levels at VDD, through inverter buffers |

The trim bits are static pins that reach the array through inverter buffers. The macro has no
clocked logic, so it has no logic fault and goes through no OpenROAD flow. The datasheet, with the
curves and the spread before and after trim, is doc/datasheet.md.

## Trim

The code sets Rd's conductance to G0 (1.2 - code/80): code 16 is the centre, code 0 gives 0.833 and
code 31 gives 1.231 of code 16's Zt, in steps of about 1.25 %. R0 (Rd at code 16) is 13.55 kOhm, so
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
err by about 1.3 % rms and a 1 ms reading by 0.13 %. Both come from the noise model's 0.41 pA/rtHz at
1 MHz at tt (doc/datasheet.md), which takes the sinks' noise as white from its 10 MHz value. Only the
noiseless simulator may read over 10 cycles. A rejected part makes the trim command exit 1 with no
figure.

## Layout

Each core block is drawn by a short Magic Tcl script in layout/ from the kit's device generators
(`make layout` writes build/layout/BLOCK.gds, which is never committed). Each has its own sign-off
configuration, signoff/BLOCK.toml, of kind analog at the specification's three corners, with zero DRC
errors in Magic's and KLayout's rules, an LVS match in netgen, a capacitance-only extraction and one
row on the block alone. In signoff/ctia.toml each drawn block has its layout key, so every row of the
macro simulates the extracted netlist.

| block | matching | area (um2) | wiring (fF) | block row | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| ctia_ota | input pair DABBAABBAABBAD in its own n-well on TAIL; folding sinks PNPNPN over NPNPNP; top sources ABCDDCBA | 4289 | 559 | gain with a 3 MOhm and 60 fF stand-in load, >= 60 dB | 63.0 | 63.4 | 62.2 |
| ctia_cmfb | divider snakes interleaved P N P N; pair A B B A between the two tails | 9296 | 201 | offset under mismatch, 8 samples, +-10 mV | -1.9 to 3.1 | -1.9 to 3.1 | -1.9 to 3.1 |
| ctia_outpair | M1p and M1n each in its own deep n-well, body at S, mirrored; sink bottoms PNNPPNNP | 3741 | 381 | sinks' least output resistance, >= 32 MOhm | 126.6 | 111.6 | 118.7 |
| ctia_trim | one row of poly columns in groups PNNP, two dummy columns at each end, switches and buffers at the VDD end | 12318 | 316 | largest switch resistance, <= 677 Ohm | 419 | 532 | 365 |
| ctia_cfb | 14 x 12 units with a ring of dummies, columns mirrored, C2 units at the centre | 8601 | 495 | current gain (C1 + C2 + C_S)/C2, 19 to 21 | 20.75 | 20.64 | 20.88 |

The figures come from `signoff run signoff/ctia_BLOCK.toml` on 2026-12-24, extracted. The wiring
column is Magic's extracted capacitance (pex), all nets together. The pictures are in doc/layout/
(`make layout-png`).

Notes on the extraction:
- Magic adds about 1.3 fF between the plates of each 25 fF MIM unit and 19.5 fF on each 430 fF
  compensation MIM, beside the kit's MIM model, which carries its own perimeter term. Part of this
  may be counted twice (about 5 %). It scales C1 and C2 alike, and it is kept.
- The extracted C1/C2 array adds about 150 fF a side at S, so the current gain is 20.6 to 20.9
  against 20.0 on the schematic. R0 is centred on the extracted circuit (doc/failures.md, F19 and F21).
- The sinks' boost loops (sink_loop_pm) are judged on the output pair's schematic. benches/stab_sink.sp
  opens each loop between the amplifier's output and the cascode's gate, which are one net in the
  extracted block.

## Results

From `signoff run signoff/ctia.toml` on 2026-12-24, with the five drawn blocks extracted and the bias
bank, servo and pseudo-resistor from the schematic (signoff's table calls such a mixed run "met on the
schematic"). Besides the specification's tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high)
and fast (ff, 1.98 V, 85 C, res and cap low), every row without its own corner list also holds at six
crossings kept as corners: tt at 1.62 V; ss at 1.62 V and -20 C with res and cap low; ss at 1.62 V and
85 C; ff at 1.62 V and 85 C with res and cap low and high; sf at 1.62 V and -20 C. The last column is
the worst over all nine. `make crossings` ran the benches at four more crossings before the blocks were
drawn (doc/crossings.md, schematic, with the limits of that day).

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| Zt at 1 MHz after trim, 27 C (kOhm; code) | 291 to 309 | 298.6 (16) | 301.0 (8) | 299.0 (26) | 298.6 |
| the same under mismatch, 8 samples a corner (kOhm) | 291 to 309 | 298.6 to 301.4 | 300.0 to 302.2 | 298.0 to 301.6 | |
| band flatness 100 kHz to 10 MHz, codes 0/16/31 (dB) | <= 3 | 1.21 | 1.45 | 0.95 | 1.45 |
| peaking (dB) | <= 1 | 0.17 | 0.19 | 0.15 | 0.21 |
| f_low (kHz) | <= 30 at fast | | | 16.2 | |
| input noise at 10 MHz (pA/rtHz) | <= 1.5 (stretch 1.0) | 0.68 | 0.64 | 0.72 | 0.75 |
| power (mW) | <= 1.0 at tt | 0.465 | | | |
| CMFB loop phase margin (deg) | >= 55 | 79.8 | 84.7 | 72.7 | 69.9 |
| differential loop phase margin (deg) | >= 45 | 69.0 | 66.3 | 71.6 | 66.3 |
| start-up (us) | <= 200 | 69.5 | 91.9 | 46.7 | 91.9 |
| untrimmed Zt, mid code (kOhm) | 285 to 315 at tt; 244 to 360 | 298.6 | 324.7 | 269.9 | 250.4 and 351.8 |
| trimmed Zt over -20 to 85 C, 27 C code (%) | <= 5 (stretch) | 2.58 | 3.45 | 2.56 | 3.50 |
| model against transistors, trimmed Zt at 1 MHz (%; model) | <= 2 | 0.39 | 0.59 | 0.49 | 0.71 |

The project's own rows (doc/design_review.rst says which case each answers):

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| untrimmed Zt under mismatch, 8 samples (kOhm) | 244 to 360 | 297.6 to 299.9 | 323.6 to 326.2 | 269.0 to 271.1 | |
| start-up under mismatch, 4 samples (us) | <= 200 | | 82.4 to 135.3 | | |
| S's common mode against VCM, 8 samples (mV) | -15 to 15 | -8.3 to 1.5 | -7.9 to 1.6 | -8.6 to 1.3 | -8.6 |
| G's spare headroom (mV) | >= 150 | 435 | 242 | 634 | 240 |
| OTA gain with its load (dB) | >= 60 | 63.0 | 63.9 | 61.3 | 60.4 |
| pseudo-resistor Rp (MOhm) | 100 to 250 | 131.6 | 121.9 | 144.3 | 121.9 |
| pseudo-resistor current at +-290 mV (nA) | >= 1 | 1.33 | 1.25 | 1.37 | 1.21 |
| largest trim switch (Ohm) | <= 677 | 419 | 532 | 365 | 533 |
| sinks' least output resistance over S's swing (MOhm) | >= 32 | 126.6 | 111.6 | 118.7 | 45.6 |
| the same under mismatch, 4 samples (MOhm) | >= 32 | | 108.4 to 119.0 | | |
| harmonics at 10 nA, 100 kHz (%) | <= 1 | 0.15 | 0.17 | 0.16 | 0.44 |
| Zt change, 10 nA against 1 nA at 100 kHz (%) | <= 1 | 0.09 | 0.07 | 0.13 | 0.28 |
| the two above under mismatch, 4 samples (%) | <= 1 | | 0.36 and 0.16 | | |
| CMFB phase margin under mismatch, 4 samples (deg) | >= 55 | | 84.2 | | |
| servo phase margin (deg) | >= 55 | 80.4 | 73.8 | 101.4 | 73.8 |
| sinks' loop phase margin, output pair's schematic (deg) | >= 45 | 58.6 | 60.6 | 56.7 | 55.7 |

At tt with IREF at 8 and 12 uA: peaking 0.19 dB, S's common mode -1.87 mV, CMFB margin 78.8 degrees,
differential loop 68.8 degrees, servo 75.7 degrees, sinks' loops 58.3 degrees (worst of the two ends).

The OTA's gain has 0.4 dB to spare at ff, 1.62 V, 85 C with res and cap low. Every row is met, so
signoff/pending, which CI prints, holds no item, and signoff/ctia.toml ends SIGNOFF PASS.

## Model

ctia/model.py is the C-TIA transfer function of Schmidt et al. (ICECS 2021, section II) on one side
of the circuit, with the pseudo-resistor's low corner, the capacitance at S besides the MIM units
and the output pole added, and a noise model beside it. The model bench (ctia/model_bench.py, bench
`model` in signoff/ctia.toml) takes every parameter from block simulations at the corner, trims the
part on transistors with the tester's procedure and prints err_pct, the model's departure from the
tester's trimmed Zt at 1 MHz. doc/datasheet.md lists the parameters, the departures from the paper
and the Monte Carlo of the trim.

## Commands

    make sim        every bench at the typical corner, with its time (doc/bench-times.md)
    make test       what CI runs: pytest, the layouts, then signoff run on each configuration in
                    signoff/, then the pending list
    make layout     every drawn block from its script into build/layout/ (Magic, needs PDK_ROOT)
    make layout-png the layout pictures in doc/layout/, from the built GDS
    make netlists   write the generated netlists again
    make crossings  the benches at the crossings outside CI, into doc/crossings.md
    make model-records  the model bench at tt, slow and fast with 8 mismatch samples each
    make monte-carlo    1000 model dies a corner through the trim, from those records and the
                        function_mismatch samples of `make signoff`
    make datasheet  the curves in doc/plots/ and the tables of doc/datasheet.md (installs matplotlib
                    into build/plot-venv)

`signoff` is a tool this project needs (`signoff help`). Only a run whose last line reads SIGNOFF
PASS is signed off. signoff/ctia.toml plants two circuit slips. tests/faults/bias_vpr_width.patch sets
the pseudo-resistors' bias at five times its current and is caught by pseudo_resistance. It moves the
model's figures too: on a patched copy the model bench at tt reads Rp 22.6 MOhm and a low corner of
88.7 kHz, against 131.5 MOhm and 15.0 kHz. tests/faults/ota_outputs_uncrossed.patch leaves the OTA's
outputs uncrossed and is caught by g_headroom.
signoff/ctia_cfb.toml plants a layout slip (tests/faults/cfb_extra_c2.patch, a third C2 unit on side
N) that its LVS catches. CI is `.ci/run`, which installs what it uses and calls `make test`.

Files: ip/ (one block a file), layout/ (one Magic script a drawn block, and png.py), benches/ (plain
ngspice decks), ctia/ (the trim procedure, its lock-in, the ngspice-backed tester, the model, its
bench and the Monte Carlo of the trim), tests/ (pytest, test inputs in tests/cases/, the planted
faults in tests/faults/), signoff/ (the sign-off configurations, the project's copy of the locked
limits, the pending list), doc/ (datasheet.md with plots.py and its pictures, design_review.rst,
failures.md, crossings.md, bench-times.md, layout pictures).
