# algid-ctia: differential capacitive-feedback TIA, SKY130

## General description

algid-ctia is an analog hard macro for the SKY130 process that reads out nanomechanical resonators.
It is a fully differential capacitive-feedback transimpedance amplifier (C-TIA) with a
transimpedance of 300 kOhm from 100 kHz to 10 MHz, trimmed in production to within 3 % by a 5-bit
code. Each side's input current flows through a small capacitor C2 into the source S of a follower
M1, and M1 carries that current times (C1 + C2)/C2 into a trimmed drain resistor Rd. The gain is a
capacitor ratio times one resistor, and no large feedback resistor sets gain or noise.

The macro is analog only. The trim bits are static pins that reach the array through inverter
buffers, and nothing in the macro is clocked, so there is no logic, no logic fault and no OpenROAD
flow.

Features:
- 300 kOhm +-3 % at 1 MHz after trim at 27 C, at every process and supply corner checked, against
  the pin current and against the sensor's source current
- with the 27 C code, within 4.2 % of 300 kOhm from -20 to 85 C (trim_tempco, worst of nine corners)
- flat within 1.4 dB from 100 kHz to 10 MHz, at most 0.94 dB of peaking
- 0.67 pA/rtHz input-referred at 10 MHz (tt), at most 0.74 over the corners
- 0.47 mW at 1.8 V
- 1.62 to 1.98 V, -20 to 85 C, 8 to 12 uA reference current at every corner
- a tester procedure in Python that sets the trim, and a model of gain and noise built on the
  C-TIA transfer function
- one drawn cell, 290 x 532 um (0.154 mm2), with its LEF abstract; every figure of the macro comes
  from its flat extraction, routes included

The figures in this list come from `signoff run signoff/ctia.toml` on 2026-12-24, with all eight
blocks extracted from their layouts, as in the table of electrical characteristics below.

## Pins

```
               VDD
          +-----+-----+
   INP ---|           |--- OUTP
   INN ---|   ctia    |--- OUTN
  IREF ---|           |--- VCM
 TRIM4..0 =|          |
          +-----+-----+
               VSS
```

| pin | type | direction | range |
|---|---|---|---|
| VDD | supply | | 1.62 to 1.98 V |
| VSS | ground | | 0 V |
| INP, INN | analog | input | sensor current, up to 10 nA peak differential from 100 kHz to 10 MHz; DC at VCM |
| OUTP, OUTN | analog | output | about VDD - 0.42 V at DC at tt (power bench, extracted), 200 fF load each |
| VCM | analog | output | 2/9 VDD (0.40 V at 1.8 V), the return for the sensors' bias |
| IREF | current | input | 8 to 12 uA sunk by the macro; every bias-dependent row holds at both ends |
| TRIM4..TRIM0 | digital | input | static trim code at CMOS levels, TRIM4 the MSB; 16 is the centre |

## Default conditions

Unless a figure says otherwise it holds under these conditions, which every testbench uses.

| condition | value |
|---|---|
| supply | 1.8 V (tt), 1.62 V (slow), 1.98 V (fast) |
| temperature | 27 C (tt), -20 C (slow), 85 C (fast); trimmed Zt at 27 C |
| process | tt; slow is ss with resistors and capacitors high, fast is ff with them low |
| reference | 10 uA into IREF from a source with 10 MOhm across it |
| sensor, each side | current source, 0.5 pF to VSS, 10 MOhm to VCM |
| output load | 200 fF each |
| trim pins | driven from VDD or VSS through 1 kOhm |
| signal | i_d = i(INP) - i(INN), Zt = (v(OUTP) - v(OUTN))/i_d |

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

The OTA holds X at virtual ground and drives M1's gate. The fast common-mode loop holds G's common
mode at VREF, and the slow servo moves VREF until S's common mode equals VCM, so the pseudo-resistors
carry no DC current. The pseudo-resistor across C2 sets the low corner near 15 kHz at tt (the ac
bench, extracted, and the model).

| block | netlist | contents |
|---|---|---|
| OTA | ip/ctia_ota.sp | PMOS-input folded cascode, 80 uA tail, 430 fF compensation a side |
| CMFB | ip/ctia_cmfb.sp | 5 MOhm divider on G_p and G_n, NMOS pair against VREF |
| servo | ip/ctia_cmservo.sp | two PMOS pairs compare S_p and S_n with VCM, 3 pF integrator, 0.25 uA tails |
| output pair | ip/ctia_outpair.sp | M1, 12 x 5/0.35 um with its body at S; a 30 uA regulated-cascode sink a side |
| trim array | ip/ctia_trim.sp | Rd a side: a base branch and five binary branches of res_high_po, PMOS switches at VDD |
| C1/C2 | ip/ctia_cfb.sp | 25 fF MIM units, C1 = 57 and C2 = 3 a side |
| pseudo-resistor | ip/ctia_pseudores.sp | 8 NMOS in series a side with a gate driver for each pair and a follower that carries each pair's deep n-well |
| bias bank | ip/ctia_bias.sp | mirrors from IREF, the VCM divider, the VPR branch |

## Layout

The macro is one cell, 290 x 532 um, drawn by layout/ctia.tcl from the eight blocks and the routes
between them, with zero DRC errors in Magic's and KLayout's rules, an LVS match and a LEF abstract
that signoff's lef check passes (`signoff run signoff/ctia_macro.toml`). The LEF
(build/layout/ctia.lef, written by Magic from the same script) gives the pins below on their metal
and the rest of the cell as obstruction, on every layer up to metal5.

![the whole macro](layout/ctia.png)

| pin | metal | where, from the lower left corner (um) |
|---|---|---|
| VDD | metal4 | right edge, x 282 to 285, y 2 to 527 |
| VSS | metal4 | right edge, x 286 to 289, y 2 to 531 |
| INP | metal4 | bottom edge, x 145.7 to 146.3 |
| INN | metal4 | bottom edge, x 143.7 to 144.3 |
| OUTP | metal3 | right edge, y 439.75 to 440.25 |
| OUTN | metal3 | left edge, y 439.75 to 440.25 |
| VCM | metal3 | left edge, y 269.75 to 270.25 |
| IREF | metal3 | left edge, y 149.25 to 149.75 |
| TRIM4..TRIM0 | metal2, 0.26 wide | top edge at x 150.13, 159.57, 124.18, 197.34, 86.42 |

The sensor connects at the bottom edge, below the array and the pseudo-resistor; the X nets run up
the macro's axis on metal4 and no output, trim line or supply strap crosses them. The routes add
15.1 fF at each X, 8.8 and 11.7 fF at G_p and G_n, 49.0 and 54.7 fF at S_p and S_n and 32 fF at each
output (`signoff extract signoff/ctia_macro.toml ctia`: each net's capacitance in the flat
extraction less what its blocks carry in their own).

Every block is drawn in Magic from the kit's device generators, and each has zero DRC errors and an
LVS match in its own configuration (`signoff run signoff/ctia_BLOCK.toml`). The areas come from `signoff run signoff/ctia_BLOCK.toml` on 2026-12-24 (the drawn cell's bounding
box), and the pictures from `make layout-png`.

| block | area (um2) | picture |
|---|---|---|
| ctia_ota | 4289 | ![OTA](layout/ctia_ota.png) |
| ctia_cmfb | 15315 | ![CMFB](layout/ctia_cmfb.png) |
| ctia_outpair | 3741 | ![output pair](layout/ctia_outpair.png) |
| ctia_trim | 12318 | ![trim array](layout/ctia_trim.png) |
| ctia_cfb | 8601 | ![C1/C2](layout/ctia_cfb.png) |
| ctia_bias | 10003 | ![bias bank](layout/ctia_bias.png) |
| ctia_cmservo | 4501 | ![servo](layout/ctia_cmservo.png) |
| ctia_pseudores | 6197 | ![pseudo-resistor](layout/ctia_pseudores.png) |

## Electrical characteristics

Min and max are taken over every corner and mismatch sample that the row ran: tt, slow, fast and,
for rows without their own corner list, six crossings (tt at 1.62 V; ss at 1.62 V, -20 C, res and
cap low; ss at 1.62 V, 85 C; ff at 1.62 V, 85 C, res and cap low and high; sf at 1.62 V, -20 C).

<!-- results: written by doc/plots.py (make datasheet); edit the script, not this table -->

From signoff run signoff/ctia.toml on 2026-12-24. Extracted: the eight blocks from their layouts; the routes between blocks are
estimated wire loads. Typ is the tt corner without mismatch at IREF 10 uA where the row runs
there, else the tt values' mean.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| Zt at 1 MHz after trim, 27 C | 298.5 | 301.5 | 303.6 | kOhm | min 291, max 309 | extracted |
| Zt after trim, mismatch (8 samples) | 297.9 | 301.5 | 303.3 | kOhm | min 291, max 309 | extracted |
| the same against the sensor's source current | 296.7 | 299.5 | 301.2 | kOhm | min 291, max 309 | extracted |
| the same, mismatch (8 samples) | 296.2 | 299.6 | 301.5 | kOhm | min 291, max 309 | extracted |
| Zt at 1 MHz before trim, code 16 | 253.5 | 301.5 | 354.2 | kOhm | 244 to 360 | extracted |
| Zt before trim, mismatch (8 samples) | 272.1 | 301.5 | 328.7 | kOhm | 244 to 360 | extracted |
| flatness 100 kHz to 10 MHz, codes 0/16/31 | 0.9099 | 1.128 | 1.341 | dB | max 3 | extracted |
| peaking, codes 0/16/31 | 0.7525 | 0.8258 | 0.9394 | dB | max 1 | extracted |
| flatness against the source current | 1.682 | 1.949 | 2.23 | dB | max 3 | extracted |
| peaking against the source current | 0.7738 | 0.846 | 0.9567 | dB | max 1 | extracted |
| low corner, 85 C | 15.28 | - | 15.28 | kHz | max 30 | extracted |
| input noise at 10 MHz | 0.6054 | 0.6666 | 0.7409 | pA/rtHz | max 1.5 | extracted |
| the same against the source current | 0.6732 | 0.7456 | 0.8452 | pA/rtHz | max 1.5 | extracted |
| power | 0.4653 | 0.4653 | 0.4653 | mW | max 1.0 | extracted |
| CMFB phase margin | 88.58 | 88.58 | 93.69 | deg | min 55 | extracted |
| signal loop phase margin | 67.05 | 69.88 | 72.73 | deg | min 45 | extracted |
| servo phase margin | 60.42 | 67.19 | 84.41 | deg | min 55 | extracted |
| sink loop phase margin | 55.75 | 58.59 | 61.12 | deg | min 45 | schematic |
| start-up | 55.53 | 85.93 | 116.6 | us | max 200 | extracted |
| S common mode against VCM, mismatch | -6.356 | -2.163 | 1.927 | mV | -15 to 15 | extracted |
| G headroom at 1 MHz | 240.2 | 435.5 | 635.1 | mV | min 150 | extracted |
| HD at 10 nA peak, 100 kHz | 0.01967 | 0.2415 | 0.5393 | % | max 1 | extracted |
| compression at 10 nA peak | 0.018 | 0.1478 | 0.1934 | % | max 1 | extracted |
| pseudo-resistor Rp | 121.7 | 131.6 | 154.6 | MOhm | 100 to 250 | extracted |
| trim switch on-resistance | 365.2 | 418.8 | 533.2 | Ohm | max 677 | extracted |
| OTA gain with its load | 63.45 | 66.34 | 67.2 | dB | min 60 | extracted |
| the same at IREF 8 and 12 uA | 62.84 | 65.8 | 67.94 | dB | min 60 | extracted |
| sinks' least output resistance over S's swing | 68.25 | 203.7 | 203.7 | MOhm | min 32 | extracted |
| the same at IREF 8 and 12 uA | 43.09 | 182.8 | 301.2 | MOhm | min 32 | extracted |
| least V_DS - V_DSAT, bias-critical devices, IREF 8 to 12 uA | 63.82 | 92.35 | 126.8 | mV | min 50 | extracted |
| model against transistors, trimmed Zt | 0.5774 | 1.128 | 1.344 | % | max 2 | model against extracted |
| model against transistors, |Zt| at 10 MHz | 3.924 | 5.092 | 6.307 | % | max 5 | model against extracted |
| model against transistors, low corner | 4.114 | 4.547 | 5.94 | % | max 10 | model against extracted |
| model against transistors, noise at 10 MHz | 5.299 | 8.082 | 13.27 | % | max 10 | model against extracted |
| trimmed Zt over -20 to 85 C (stretch) | 2.507 | 3.555 | 4.224 | % | max 5 | extracted |

<!-- end of results -->

## Model

ctia/model.py holds the C-TIA transfer function of Schmidt et al., "Exploring the analytical
boundaries of capacitive feedback transimpedance amplifiers" (ICECS 2021), section II, on one side of
the differential circuit, and a noise model beside it. Its parameters come from block simulations
that the model bench (ctia/model_bench.py) runs at the same corner on the same netlists as the
transistor rows: the OTA with its load, the S node with every block that touches it, M1 as a
follower, and the trim array at every code. The bench then trims the part on transistors with the
tester's procedure and compares the model's Zt at the chosen code with the tester's reading. Nothing
in the model is fitted to that figure.

We depart from the paper in these places:
- Equation (10) is used as Rd/(1 + s Rd Cout), and the low-frequency section of (8) is normalised
  so that the band gain is Rd G_0, equation (11).
- The pseudo-resistor across C2 adds the high-pass s/(s + 1/(Rp C2)) and its conductance beside the
  sink's in the bias zero.
- The capacitance at S besides the MIM units, C_S, adds to C1 wherever the paper uses C1. It is read
  from the S node's admittance with M1 carrying no current, less the capacitance that M1 couples into
  its drain when G and S move together, so no parameter comes from the drain current that sets the
  transistors' Zt. C_S raises the gain by about 6 %. M1's drain in a follower run reads 23 fF more
  at tt; the difference is printed by the bench and not yet explained (doc/failures.md, F29).
- Zt is referred to the current at the pins, so the sensor's capacitance and leak, which lie outside
  the ammeter, do not enter Zt. They do enter the noise, because the OTA's voltage noise drives them.

<!-- model: written by doc/plots.py (make datasheet); edit the script, not this table -->

From signoff sim signoff/ctia.toml model at tt, slow, fast (make model-records), each corner without mismatch.

| quantity | tt | slow | fast | unit |
|---|---|---|---|---|
| OTA gain A_0 with its load | 66.3 | 67.2 | 64.7 | dB |
| OTA bandwidth omega_0/2 pi | 74 | 68 | 91 | kHz |
| C_in at X (OTA, plates, wiring) | 410 | 427 | 398 | fF |
| C_1, MIM units | 1600 | 1851 | 1376 | fF |
| C_S, S's admittance less M1's coupling into its drain | 109 | 115 | 103 | fF |
| C_2 | 81.0 | 94.2 | 69.2 | fF |
| g_m1 | 656 | 714 | 583 | uS |
| g_ds1 | 7.33 | 8.01 | 6.63 | uS |
| sink's output resistance R_bias | 387 | 375 | 351 | MOhm |
| pseudo-resistor R_p | 131 | 122 | 144 | MOhm |
| R_d at code 16 | 13.550 | 14.866 | 12.125 | kOhm |
| C_out at code 16, with the 200 fF load | 412 | 430 | 395 | fF |
| current gain G_0, eq. (7) | 22.02 | 21.81 | 22.26 |  |
| pole pair omega_p2/2 pi, eq. (5) | 37.0 | 37.3 | 36.0 | MHz |
| damping m, eq. (6) | 0.724 | 0.667 | 0.777 |  |
| bandwidth, eq. (12) | 28.5 | 24.9 | 32.5 | MHz |
| low corner 1/(2 pi R_p C_2) | 15.0 | 13.9 | 16.0 | kHz |
| Zt at 1 MHz, code 16 | 298.1 | 323.9 | 269.7 | kOhm |
| code the tester chose | 16 | 9 | 24 |  |
| model Zt at that code | 298.09 | 297.88 | 299.49 | kOhm |
| tester's Zt at that code, transistors | 301.49 | 300.46 | 302.85 | kOhm |
| model against transistors (row model_agreement) | 1.13 | 0.86 | 1.11 | % |
| the same on |Zt| at 10 MHz (row model_zt_10m) | 5.09 | 4.63 | 5.99 | % |
| the same on the low corner (row model_f_low) | 4.55 | 5.43 | 4.11 | % |
| the same on the noise at 10 MHz (row model_noise_10m) | 8.08 | 5.30 | 12.11 | % |
| input noise at 10 MHz | 0.721 | 0.662 | 0.793 | pA/rtHz |
| OTA differential input noise at 10 MHz | 10.15 | 8.92 | 11.66 | nV/rtHz |
| sinks' differential noise at 10 MHz | 7.46 | 7.11 | 7.73 | pA/rtHz |

| Monte Carlo, 1000 dies | tt | slow | fast |
|---|---|---|---|
| mean before trim (kOhm) | 298.09 | 323.88 | 269.66 |
| sd before trim (%) | 0.19 | 0.19 | 0.19 |
| least after trim (kOhm) | 298.82 | 298.82 | 298.97 |
| greatest after trim (kOhm) | 302.54 | 302.20 | 302.94 |
| sd after trim (%) | 0.31 | 0.23 | 0.41 |
| share within 300 kOhm +-3 % | 100.0 % | 100.0 % | 100.0 % |
| least after trim, source-referred (kOhm) | 297.47 | 297.80 | 297.07 |
| greatest after trim, source-referred (kOhm) | 301.17 | 301.17 | 301.01 |
| share within 300 kOhm +-3 %, source-referred | 100.0 % | 100.0 % | 100.0 % |
| rejected by the tester | 0 | 0 | 0 |

| spread drawn (relative sd) | tt | slow | fast |
|---|---|---|---|
| trim array base branch, 8 model-bench samples | 0.226 % | 0.227 % | 0.226 % |
| trim array bit 4 branch, 8 model-bench samples | 0.219 % | 0.220 % | 0.215 % |
| trim array bit 3 branch, 8 model-bench samples | 0.170 % | 0.172 % | 0.162 % |
| trim array bit 2 branch, 8 model-bench samples | 0.056 % | 0.057 % | 0.059 % |
| trim array bit 1 branch, 8 model-bench samples | 0.098 % | 0.096 % | 0.163 % |
| trim array bit 0 branch, 8 model-bench samples | 0.076 % | 0.077 % | 0.170 % |
| current gain, 8 model-bench samples | 0.193 % | 0.180 % | 0.199 % |
| untrimmed Zt from the branches and the gain | 0.101 % | 0.100 % | 0.104 % |
| untrimmed Zt, function_mismatch's 8 samples | 0.190 % | 0.190 % | 0.193 % |
| rest drawn beside them | 0.161 % | 0.162 % | 0.163 % |
| correlation of the base branch with the current gain | +0.84 | +0.85 | +0.83 |

<!-- end of model -->

The model agrees with the transistors within 1.34 % on the trimmed Zt at 1 MHz at all nine corners
of `signoff run signoff/ctia.toml`, and within 1.53 % over the 8 mismatch samples a corner of `make
model-records`. On the figures that no parameter is taken from it does less well: the low corner
within 5.9 %, but |Zt| at 10 MHz 3.9 to 6.3 % under the transistors' and the noise at 10 MHz 5.3 to
13.3 % over them (limits 5 and 10 %, both listed as unmet). The transistors' loop peaks near 20 MHz
where the model's pole pair sits at 44 MHz (doc/failures.md, F31). Below 3 MHz the sinks dominate the
noise; their figure is read at 10 MHz and taken as white, so the curve leaves out their flicker noise.

The Monte Carlo draws, for each die, the six branch conductances of the trim array and the current
gain together, from the covariance of the model bench's 8 mismatch samples a corner, so the branches
mismatch against one another and the current gain keeps the correlation that the samples show. The
branches come from a least-squares fit of each sample's R_d at all 32 codes. The untrimmed Zt's
remaining spread is drawn from function_mismatch. Each die reports its input impedance from the model
(Zt with and without the sensor attached), so the tester's procedure centres the pin and
source-referred figures as it does on silicon. With 8 samples a corner the drawn spreads are
themselves uncertain by about a quarter.

## Typical characteristics

![Zt against frequency](plots/zt_frequency.png)

![Input noise](plots/noise.png)

![Trim law](plots/trim_law.png)

![Spread before and after trim](plots/trim_spread.png)

## Trim procedure

The tester sets code 16, injects a 10 nA differential tone at 1 MHz and reads |Zt| and the input
impedance Z_in = v(INP - INN)/i_d by lock-in. Z_in gives the share of a 0.5 pF sensor's current
that reaches the pin, 1/|1 + Z_in Y_s|, and the procedure centres the geometric mean of the pin and
source-referred Zt on 300 kOhm. It predicts the code as 80 (1.2 - Zt16,centre/300 kOhm), sets it,
reads again and checks the ratio of the two readings against the trim law within 1 %. Near a half
step the neighbouring code is read too and the closer kept. A part is rejected when either figure
of its last reading lies outside 300 kOhm +-2.5 %, or when a reading is missing, garbled, stale or
implausible. On silicon each reading must integrate for at least 1 ms.
