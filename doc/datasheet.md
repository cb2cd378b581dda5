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
- 300 kOhm +-3 % at 1 MHz after trim, at every process, supply and temperature corner checked
- flat within 1.5 dB from 100 kHz to 10 MHz, at most 0.21 dB of peaking
- 0.68 pA/rtHz input-referred at 10 MHz (tt), at most 0.75 over the corners
- 0.47 mW at 1.8 V
- 1.62 to 1.98 V, -20 to 85 C, 8 to 12 uA reference current
- a tester procedure in Python that sets the trim, and a model of gain and noise built on the
  C-TIA transfer function

The figures in this list come from `signoff run signoff/ctia.toml` on 2026-12-24, with the five core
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
| IREF | current | input | 8 to 12 uA sunk by the macro |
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
| CMFB | ip/ctia_cmfb.sp | 3 MOhm divider on G_p and G_n, NMOS pair against VREF |
| servo | ip/ctia_cmservo.sp | two PMOS pairs compare S_p and S_n with VCM, 3 pF integrator |
| output pair | ip/ctia_outpair.sp | M1, 12 x 5/0.35 um with its body at S; a 30 uA regulated-cascode sink a side |
| trim array | ip/ctia_trim.sp | Rd a side: a base branch and five binary branches of res_high_po, PMOS switches at VDD |
| C1/C2 | ip/ctia_cfb.sp | 25 fF MIM units, C1 = 57 and C2 = 3 a side |
| pseudo-resistor | ip/ctia_pseudores.sp | 8 NMOS in series a side with a gate driver for each pair |
| bias bank | ip/ctia_bias.sp | mirrors from IREF, the VCM divider, the VPR branch |

## Layout

The OTA, CMFB, output pair, trim array and C1/C2 are drawn in Magic from the kit's device
generators. Each has zero DRC errors and an LVS match (`signoff run signoff/ctia_BLOCK.toml`). The
bias bank, servo and pseudo-resistor are not drawn yet, and the routes between blocks are estimated
wire loads (10 fF at X, 15 fF at G, S and each output), so the macro has no top-level layout and no
area yet.

The areas come from `signoff run signoff/ctia_BLOCK.toml` on 2026-12-24 (the drawn cell's bounding
box), and the pictures from `make layout-png`.

| block | area (um2) | picture |
|---|---|---|
| ctia_ota | 4289 | ![OTA](layout/ctia_ota.png) |
| ctia_cmfb | 9296 | ![CMFB](layout/ctia_cmfb.png) |
| ctia_outpair | 3741 | ![output pair](layout/ctia_outpair.png) |
| ctia_trim | 12318 | ![trim array](layout/ctia_trim.png) |
| ctia_cfb | 8601 | ![C1/C2](layout/ctia_cfb.png) |

## Electrical characteristics

Min and max are taken over every corner and mismatch sample that the row ran: tt, slow, fast and,
for rows without their own corner list, six crossings (tt at 1.62 V; ss at 1.62 V, -20 C, res and
cap low; ss at 1.62 V, 85 C; ff at 1.62 V, 85 C, res and cap low and high; sf at 1.62 V, -20 C).

<!-- results: written by doc/plots.py (make datasheet); edit the script, not this table -->

From signoff run signoff/ctia.toml at 44f3a1f, 2026-12-24. Extracted: the five core blocks from their layouts, the bias bank, servo and
pseudo-resistor from the schematic. Typ is the tt corner without mismatch where the row runs
there, else the tt samples' mean.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| Zt at 1 MHz after trim, 27 C | 298.6 | 298.6 | 301.2 | kOhm | min 291, max 309 | extracted |
| Zt after trim, mismatch (8 samples) | 298 | 299.8 | 302.2 | kOhm | min 291, max 309 | extracted |
| Zt at 1 MHz before trim, code 16 | 250.4 | 298.6 | 351.8 | kOhm | 244 to 360 | extracted |
| Zt before trim, mismatch (8 samples) | 269 | 298.7 | 326.2 | kOhm | 244 to 360 | extracted |
| flatness 100 kHz to 10 MHz, codes 0/16/31 | 0.9222 | 1.212 | 1.449 | dB | max 3 | extracted |
| peaking, codes 0/16/31 | 0.1493 | 0.1651 | 0.2141 | dB | max 1 | extracted |
| low corner, 85 C | 16.18 | - | 16.18 | kHz | max 30 | extracted |
| input noise at 10 MHz | 0.6269 | 0.6825 | 0.7466 | pA/rtHz | max 1.5 | extracted |
| power | 0.4652 | 0.4652 | 0.4652 | mW | max 1.0 | extracted |
| CMFB phase margin | 69.94 | 79.78 | 86.12 | deg | min 55 | extracted |
| signal loop phase margin | 66.3 | 69.02 | 71.87 | deg | min 45 | extracted |
| servo phase margin | 73.81 | 80.37 | 102.8 | deg | min 55 | extracted |
| sink loop phase margin | 55.68 | 58.57 | 61.14 | deg | min 45 | schematic |
| start-up | 46.69 | 69.48 | 91.93 | us | max 200 | extracted |
| S common mode against VCM, mismatch | -8.624 | -2.869 | 1.62 | mV | -15 to 15 | extracted |
| G headroom at 1 MHz | 239.6 | 434.7 | 634.1 | mV | min 150 | extracted |
| HD at 10 nA peak, 100 kHz | 0.05628 | 0.1534 | 0.4358 | % | max 1 | extracted |
| compression at 10 nA peak | 0.06509 | 0.08737 | 0.2799 | % | max 1 | extracted |
| pseudo-resistor Rp | 121.9 | 131.6 | 154.8 | MOhm | 100 to 250 | schematic |
| trim switch on-resistance | 365.2 | 418.8 | 533.2 | Ohm | max 677 | extracted |
| OTA gain with its load | 60.42 | 63.02 | 63.93 | dB | min 60 | extracted |
| model against transistors, trimmed Zt | 0.3864 | 0.3864 | 0.7127 | % | max 2 | model against extracted |
| trimmed Zt over -20 to 85 C (stretch) | 2.562 | 2.584 | 3.498 | % | max 5 | extracted |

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
  from M1's drain, which also takes away the gate-drain capacitance that G's swing drives into the
  drain. C_S raises the gain by about 6 %.
- Zt is referred to the current at the pins, so the sensor's capacitance and leak, which lie outside
  the ammeter, do not enter Zt. They do enter the noise, because the OTA's voltage noise drives them.

<!-- model: written by doc/plots.py (make datasheet); edit the script, not this table -->

From signoff sim signoff/ctia.toml model at tt, slow, fast (make model-records), each corner without mismatch.

| quantity | tt | slow | fast | unit |
|---|---|---|---|---|
| OTA gain A_0 with its load | 63.0 | 63.9 | 61.3 | dB |
| OTA bandwidth omega_0/2 pi | 110 | 99 | 134 | kHz |
| C_in at X (OTA, plates, wiring) | 269 | 276 | 263 | fF |
| C_1, MIM units | 1600 | 1851 | 1375 | fF |
| C_S, the rest at S as M1's drain sees it | 107 | 115 | 100 | fF |
| C_2 | 80.5 | 93.7 | 68.7 | fF |
| g_m1 | 656 | 714 | 584 | uS |
| g_ds1 | 7.33 | 8.00 | 6.64 | uS |
| sink's output resistance R_bias | 238 | 239 | 207 | MOhm |
| pseudo-resistor R_p | 131 | 122 | 144 | MOhm |
| R_d at code 16 | 13.550 | 14.866 | 12.125 | kOhm |
| C_out at code 16, with the 200 fF load | 412 | 430 | 395 | fF |
| current gain G_0, eq. (7) | 22.13 | 21.93 | 22.38 |  |
| pole pair omega_p2/2 pi, eq. (5) | 44.0 | 44.3 | 42.8 | MHz |
| damping m, eq. (6) | 0.612 | 0.564 | 0.659 |  |
| bandwidth, eq. (12) | 28.5 | 24.9 | 33.2 | MHz |
| low corner 1/(2 pi R_p C_2) | 15.0 | 14.0 | 16.1 | kHz |
| Zt at 1 MHz, code 16 | 299.7 | 325.8 | 271.2 | kOhm |
| code the tester chose | 16 | 10 | 24 |  |
| model Zt at that code | 299.75 | 303.01 | 301.18 | kOhm |
| tester's Zt at that code, transistors | 298.59 | 301.24 | 299.72 | kOhm |
| model against transistors (row model_agreement) | 0.39 | 0.59 | 0.49 | % |
| input noise at 10 MHz | 0.700 | 0.647 | 0.765 | pA/rtHz |
| OTA differential input noise at 10 MHz | 10.70 | 9.46 | 12.29 | nV/rtHz |
| sinks' differential noise at 10 MHz | 8.84 | 8.42 | 9.12 | pA/rtHz |

| Monte Carlo, 1000 dies | tt | slow | fast |
|---|---|---|---|
| mean before trim (kOhm) | 299.73 | 325.78 | 271.17 |
| sd before trim (%) | 0.33 | 0.33 | 0.33 |
| least after trim (kOhm) | 298.10 | 298.32 | 297.73 |
| greatest after trim (kOhm) | 301.93 | 301.70 | 302.27 |
| sd after trim (%) | 0.30 | 0.29 | 0.40 |
| share within 300 kOhm +-3 % | 100.0 % | 100.0 % | 100.0 % |
| rejected by the tester | 0 | 0 | 0 |

| spread drawn (relative sd) | tt | slow | fast |
|---|---|---|---|
| R_d at code 16, 8 model-bench samples | 0.183 % | 0.183 % | 0.185 % |
| current gain, 8 model-bench samples | 0.270 % | 0.274 % | 0.270 % |
| untrimmed Zt, function_mismatch's 8 samples | 0.272 % | 0.280 % | 0.267 % |
| rest drawn beside R_d and the gain | 0.000 % | 0.000 % | 0.000 % |

<!-- end of model -->

The model agrees with the transistors within 0.71 % at all nine corners of `signoff run
signoff/ctia.toml`, and within 1.17 % over the 8 mismatch samples a corner of `make model-records`.
Its noise at 10 MHz lies 0.4 to 6 % above `.noise` on the same netlists (0.70, 0.65 and 0.77 pA/rtHz
against 0.68, 0.64 and 0.72 at tt, slow and fast). Below 3 MHz the sinks dominate the noise; their
figure is read at 10 MHz and taken as white, so the curve leaves out their flicker noise.

The Monte Carlo draws R_d and the current gain independently from the spreads of the model bench's
mismatch samples, and the untrimmed Zt's remaining spread from function_mismatch. The branches of
the trim array are not mismatched against one another, so every die follows its corner's trim law.
With 8 samples a corner the drawn spreads are themselves uncertain by about a quarter.

## Typical characteristics

![Zt against frequency](plots/zt_frequency.png)

![Input noise](plots/noise.png)

![Trim law](plots/trim_law.png)

![Spread before and after trim](plots/trim_spread.png)

## Trim procedure

The tester sets code 16, injects a 10 nA differential tone at 1 MHz and reads |Zt| by lock-in. It
predicts the code as 80 (1.2 - Zt16/300 kOhm), sets it, reads again and checks the ratio of the two
readings against the trim law within 1 %. Near a half step the neighbouring code is read too and the
closer kept. A part whose last reading lies outside 300 kOhm +-2.5 % is rejected, as is one with a
missing, garbled, stale or implausible reading. On silicon each reading must integrate for at least
1 ms.
