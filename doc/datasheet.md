# algid-ctia: differential capacitive-feedback TIA, SKY130

## General description

algid-ctia is an analog hard macro for the SKY130 process that reads out nanomechanical resonators.
It is a fully differential capacitive-feedback transimpedance amplifier (C-TIA) with a
transimpedance of 300 kOhm from 100 kHz to 10 MHz, trimmed in production to within 3 % by a 5-bit
code. Each side's input current flows through a small capacitor C2 into the source S of a follower
M1, and M1 carries that current times (C1 + C2)/C2 into a trimmed drain resistor Rd. The gain is a
capacitor ratio times one resistor, and no large feedback resistor sets gain or noise. A static pin
RANGE selects a second range of 100 kOhm with three times the full scale, with the same trim code.

The macro is analog only. The trim bits and RANGE are static pins that reach their switches through
inverter buffers, and nothing in the macro is clocked, so there is no logic, no logic fault and no OpenROAD
flow.

Features:
- 300 kOhm +-3 % at 1 MHz after trim at 27 C, at every process and supply corner checked, against
  the pin current and against the sensor's source current
- with the 27 C code, within 3.9 % of 300 kOhm from -20 to 85 C (trim_tempco, worst of nine corners)
- flat within 1.5 dB from 100 kHz to 10 MHz, at most 0.89 dB of peaking
- at least 58 dB of common-mode input rejection at 100 kHz (43.8 dB under mismatch) and 60 dB of
  supply rejection at 1 MHz
- 0.68 pA/rtHz input-referred at 10 MHz (tt), at most 0.75 over the corners
- a second range selected by RANGE: 100.0 to 101.1 kOhm with the same trim code at every corner and
  under mismatch, 30 nA full scale, flat within 1.5 dB, at most 0.37 dB of peaking and at most
  1.46 pA/rtHz at 10 MHz
- 0.47 mW at 1.8 V
- 1.62 to 1.98 V, -20 to 85 C, 8 to 12 uA reference current at every corner
- a tester procedure in Python that sets the trim, and a model of gain and noise built on the
  C-TIA transfer function
- one drawn cell, 290 x 532 um (0.154 mm2), with its LEF abstract; every figure of the macro comes
  from its flat extraction, routes included

The figures in this list come from `signoff run signoff/ctia.toml` in `.ci/run` on a clone of
fc52273 (2026-12-25), on the whole macro's extraction, as in the table of electrical characteristics
below.

## Pins

```
               VDD
          +-----+-----+
   INP ---|           |--- OUTP
   INN ---|   ctia    |--- OUTN
  IREF ---|           |--- VCM
 TRIM4..0 =|          |
 RANGE ---|           |
          +-----+-----+
               VSS
```

| pin | type | direction | range |
|---|---|---|---|
| VDD | supply | | 1.62 to 1.98 V |
| VSS | ground | | 0 V |
| INP, INN | analog | input | sensor current, up to 10 nA peak differential from 100 kHz to 10 MHz (30 nA at RANGE = 1); DC at VCM |
| OUTP, OUTN | analog | output | about VDD - 0.42 V at DC at tt (power bench, extracted), 200 fF load each |
| VCM | analog | output | 2/9 VDD (0.40 V at 1.8 V), the return for the sensors' bias |
| IREF | current | input | 8 to 12 uA sunk by the macro; every bias-dependent row holds at both ends |
| TRIM4..TRIM0 | digital | input | static trim code at CMOS levels, TRIM4 the MSB; 16 is the centre |
| RANGE | digital | input | static at CMOS levels: 0 gives 300 kOhm, 1 gives 100 kOhm with the same trim code |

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
| trim pins and RANGE | driven from VDD or VSS through 1 kOhm; RANGE = 0 unless a figure says RANGE = 1 |
| signal | i_d = i(INP) - i(INN), Zt = (v(OUTP) - v(OUTN))/i_d |

## Block diagram

One side is drawn; the N side mirrors it.

```
 sensor: +i_d/2, 0.5 pF, 10 MOhm to VCM                             VDD
      |                                             TRIM4..0 -> ctia_trim: Rd(code), res_high_po
      |           ctia_ota                                           |
 INP = X_p --+--> folded cascode --- G_p ---------> M1p (ctia_outpair, body at S) ---> OUTP (200 fF)
             |    CMC <- ctia_cmfb: G_p, G_n divider against VREF    |
             |                          ^        G_p -- ctia_rcomp   S_p --+-- C1 = 51 units -- VSS
             |                          |                            |     +-- 6 units -- F_p: VSS or X_p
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
| C1/C2 | ip/ctia_cfb.sp | 25 fF MIM units a side: C1 = 51, C2 = 3, and 6 switched units that join C1 at RANGE = 0 and C2 at RANGE = 1 |
| switched compensation | ip/ctia_rcomp.sp | one a side on G: a 430 fF MIM switched onto G at RANGE = 1 and shorted at RANGE = 0 |
| pseudo-resistor | ip/ctia_pseudores.sp | 8 NMOS in series a side with a gate driver for each pair and a follower that carries each pair's deep n-well |
| bias bank | ip/ctia_bias.sp | mirrors from IREF, the VCM divider, the VPR branch |

## Gain ranges

| RANGE | C2 a side | C1 a side | current gain | Zt at the trimmed code | full scale at 100 kHz |
|---|---|---|---|---|---|
| 0 | 3 units | 57 units | 20 | 300 kOhm | 10 nA peak |
| 1 | 9 units | 51 units | 6.67 | 100 kOhm | 30 nA peak |

RANGE is a static pin. The six units that move between C1 and C2 share a free plate a side, which an
NMOS holds at VSS at RANGE = 0 and another joins to the input at RANGE = 1, so C1 + C2 and S's load
stay the same and the ratio of the two gains is a ratio of unit counts. At RANGE = 1 a second MIM of
the OTA's compensation size is switched onto each OTA output, and one onto the servo's integrator,
which keep the loops' margins. The trim is done once at RANGE = 0 and holds for both ranges. The
input noise at RANGE = 1 is about twice that at RANGE = 0 (the tables below, extracted), because the
output pair's sinks are divided by a current gain of 6.67 instead of 20. A change of RANGE disturbs the outputs for a few
microseconds (plot below); 100 us after either edge Zt is within 1 % of its settled value and S's
common mode within 15 mV of VCM.

The production test cannot see a compensation switch that fails open or shorted: Zt at 1 MHz moves
by well under 1 % with it, while the loop's margin at RANGE = 1 falls to about 50 degrees (49.5 to
52.3 degrees on the schematic without the switched compensation, doc/failures.md, F37).

## Layout

The macro is one cell, 290 x 532 um, drawn by layout/ctia.tcl from the nine blocks and the routes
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
| RANGE | metal3 | left edge, y 138.85 to 139.35 |

The sensor connects at the bottom edge, below the array and the pseudo-resistor; the X nets run up
the macro's axis on metal4 and no output, trim line or supply strap crosses them. The routes add
15.1 fF at each X, 21.6 and 19.4 fF at G_p and G_n (with the lines to the switched compensation),
49.4 and 55.4 fF at S_p and S_n and 32 fF at each output (`signoff extract signoff/ctia_macro.toml ctia`: each net's capacitance in the flat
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
| ctia_rcomp | 466 | ![switched compensation](layout/ctia_rcomp.png) |

## Electrical characteristics

Min and max are taken over every corner and mismatch sample that the row ran: tt, slow, fast and,
for rows without their own corner list, six crossings (tt at 1.62 V; ss at 1.62 V, -20 C, res and
cap low; ss at 1.62 V, 85 C; ff at 1.62 V, 85 C, res and cap low and high; sf at 1.62 V, -20 C).

<!-- results: written by doc/plots.py (make datasheet); edit the script, not this table -->

From signoff run signoff/ctia.toml in .ci/run on a clone of fc52273. The source column names the netlist that the row's bench simulated (README,
Layout). Typ is the tt corner without mismatch at IREF 10 uA where the row runs there, else
the tt values' mean.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| Zt at 1 MHz after trim, 27 C | 299.7 | 299.8 | 302.3 | kOhm | min 291, max 309 | extracted macro |
| Zt after trim, mismatch (8 samples) | 299.6 | 300.5 | 303 | kOhm | min 291, max 309 | extracted macro |
| the same against the sensor's source current | 297.9 | 297.9 | 300.5 | kOhm | min 291, max 309 | extracted macro |
| the same, mismatch (8 samples) | 297.5 | 298.6 | 301.2 | kOhm | min 291, max 309 | extracted macro |
| Zt at 1 MHz before trim, code 16 | 251.6 | 299.9 | 352.7 | kOhm | 244 to 360 | extracted macro |
| Zt before trim, mismatch (8 samples) | 270.6 | 300 | 326.9 | kOhm | 244 to 360 | extracted macro |
| flatness 100 kHz to 10 MHz, codes 0/16/31 | 0.9126 | 1.167 | 1.382 | dB | max 3 | extracted macro |
| peaking, codes 0/16/31 | 0.7265 | 0.7909 | 0.8919 | dB | max 1 | extracted macro |
| flatness against the source current | 1.725 | 2.012 | 2.317 | dB | max 3 | extracted macro |
| peaking against the source current | 0.7477 | 0.8109 | 0.9092 | dB | max 1 | extracted macro |
| low corner, 85 C | 14.6 | - | 14.6 | kHz | max 30 | extracted macro |
| input noise at 10 MHz | 0.6165 | 0.6777 | 0.7521 | pA/rtHz | max 1.5 | extracted macro |
| the same against the source current | 0.6863 | 0.7602 | 0.8627 | pA/rtHz | max 1.5 | extracted macro |
| power | 0.4653 | 0.4653 | 0.4653 | mW | max 1.0 | extracted macro |
| CMFB phase margin | 89.15 | 89.15 | 94.35 | deg | min 55 | extracted blocks, routes lumped |
| signal loop phase margin | 66.99 | 69.71 | 72.42 | deg | min 45 | extracted blocks, routes lumped |
| servo phase margin | 60.28 | 66.99 | 84.34 | deg | min 55 | extracted blocks, routes lumped |
| sink loop phase margin | 55.82 | 58.63 | 61.16 | deg | min 45 | output pair's schematic |
| start-up | 55.47 | 85.93 | 116.6 | us | max 200 | extracted macro |
| S common mode against VCM, mismatch | -7.064 | -2.94 | 0.8793 | mV | -15 to 15 | extracted macro |
| G headroom at 1 MHz | 240.8 | 435.9 | 635.6 | mV | min 150 | extracted macro |
| HD at 10 nA peak, 100 kHz | 0.02543 | 0.2125 | 0.4707 | % | max 1 | extracted macro |
| compression at 10 nA peak | 0.009086 | 0.09835 | 0.2118 | % | max 1 | extracted macro |
| pseudo-resistor Rp | 121.7 | 131.6 | 154.6 | MOhm | 100 to 250 | extracted block |
| trim switch on-resistance | 365.2 | 418.8 | 533.2 | Ohm | max 677 | extracted block |
| OTA gain with its load | 63.45 | 66.34 | 67.2 | dB | min 60 | extracted block |
| the same at IREF 8 and 12 uA | 62.84 | 65.8 | 67.94 | dB | min 60 | extracted block |
| sinks' least output resistance over S's swing | 68.25 | 203.7 | 203.7 | MOhm | min 32 | extracted block |
| the same at IREF 8 and 12 uA | 43.09 | 182.8 | 301.2 | MOhm | min 32 | extracted block |
| least V_DS - V_DSAT, bias-critical devices, IREF 8 to 12 uA | 63.82 | 92.35 | 126.8 | mV | min 50 | extracted macro |
| model against transistors, trimmed Zt | 0.6539 | 1.21 | 1.425 | % | max 2 | model against extracted macro |
| model against transistors, |Zt| at 10 MHz | 4.178 | 5.261 | 6.418 | % | max 5 | model against extracted macro |
| model against transistors, low corner | 3.774 | 4.204 | 5.484 | % | max 10 | model against extracted macro |
| model against transistors, noise at 10 MHz | 5.097 | 7.861 | 12.96 | % | max 10 | model against extracted macro |
| trimmed Zt over -20 to 85 C (stretch) | 2.926 | 2.996 | 3.862 | % | max 5 | extracted macro |
| common-mode input rejection, 100 kHz | 58.31 | 58.47 | 58.85 | dB | min 50 | extracted macro |
| the same, mismatch (8 samples) | 43.85 | 54.28 | 72.12 | dB | min 40 | extracted macro |
| supply rejection, 10 mV on VDD at 1 MHz | 63.75 | 81.45 | 92.88 | dB | min 50 | extracted macro |

At RANGE = 1, with the code that the trim found at RANGE = 0:

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| Zt at 1 MHz with the RANGE = 0 code, 27 C | 100 | 100.1 | 100.9 | kOhm | min 97, max 103 | extracted macro |
| the same, mismatch (8 samples) | 100 | 100.3 | 101.1 | kOhm | min 97, max 103 | extracted macro |
| flatness 100 kHz to 10 MHz, codes 0/16/31 | 0.8865 | 1.187 | 1.428 | dB | max 3 | extracted macro |
| peaking, codes 0/16/31 | 0.3383 | 0.3426 | 0.3641 | dB | max 1 | extracted macro |
| the same at IREF 8 and 12 uA | 0.3348 | 0.3439 | 0.3668 | dB | max 1 | extracted macro |
| low corner, 85 C | 4.8 | - | 4.8 | kHz | max 30 | extracted macro |
| input noise at 10 MHz | 1.218 | 1.32 | 1.424 | pA/rtHz | max 1.5 | extracted macro |
| the same at IREF 8 and 12 uA | 1.188 | 1.326 | 1.455 | pA/rtHz | max 1.5 | extracted macro |
| HD at 30 nA peak, 100 kHz | 0.01891 | 0.06874 | 0.1617 | % | max 1 | extracted macro |
| compression at 30 nA peak | 0.001337 | 0.072 | 0.09959 | % | max 1 | extracted macro |
| signal loop phase margin | 61.43 | 63.81 | 65.84 | deg | min 45 | extracted blocks, routes lumped |
| the same at IREF 8 and 12 uA | 61.3 | 63.94 | 66.14 | deg | min 45 | extracted blocks, routes lumped |
| CMFB phase margin | 84.7 | 98.66 | 106.8 | deg | min 55 | extracted blocks, routes lumped |
| servo phase margin | 61.61 | 67.69 | 125.7 | deg | min 55 | extracted blocks, routes lumped |
| CMFB phase margin at IREF 8 and 12 uA | 69.53 | 99.47 | 108.6 | deg | min 55 | extracted blocks, routes lumped |
| servo phase margin at IREF 8 and 12 uA | 58.94 | 71.17 | 122.9 | deg | min 55 | extracted blocks, routes lumped |
| HD at 30 nA at IREF 8 and 12 uA | 0.02017 | 0.04731 | 0.1552 | % | max 1 | extracted macro |
| compression at 30 nA at IREF 8 and 12 uA | 0.001402 | 0.1046 | 0.3025 | % | max 1 | extracted macro |
| start-up | 58.6 | 88.57 | 119.3 | us | max 200 | extracted macro |
| common-mode input rejection, 100 kHz | 62.85 | 63.21 | 63.91 | dB | min 50 | extracted macro |
| supply rejection, 10 mV on VDD at 1 MHz | 64.25 | 76.28 | 79.13 | dB | min 50 | extracted macro |
| Zt 100 us after a range change, against settled | 0.008595 | 0.009654 | 0.01767 | % | max 1 | extracted macro |
| S common mode against VCM 100 us after it | -2.901 | -2.54 | -2.254 | mV | -15 to 15 | extracted macro |
| model against transistors, Zt at 1 MHz | 0.7722 | 1.286 | 1.48 | % | max 2 | model against extracted macro |
| power | 0.4653 | 0.4653 | 0.4653 | mW | max 1.0 | extracted macro |

<!-- end of results -->

### What moved when the routes were drawn

Before the macro was drawn, its rows simulated the eight blocks' extractions joined by estimated wire
loads (10 fF at X, 15 fF at G, S and each output): `signoff run signoff/ctia.toml` in `.ci/run` on a
clone of 9078b7d. The table above comes from the drawn macro's flat extraction, in the same way on a
clone of e7a3e53, with R0 moved from 13.55 to 13.2 kOhm, because the drawn routes load S with 49 and
55 fF and raised the untrimmed Zt by about 1.7 % (doc/failures.md, F36). Rows of a block alone did
not move. The rows that moved by more than a hundredth of their own spread (min, typ, max):

| parameter | estimated routes | drawn routes | unit |
|---|---|---|---|
| Zt at 1 MHz before trim, code 16 | 253.5, 301.5, 354.2 | 252.5, 299.5, 351.0 | kOhm |
| Zt before trim, mismatch | 272.1 to 328.7 | 271.5 to 325.2 | kOhm |
| Zt at 1 MHz after trim, 27 C | 298.5, 301.5, 303.6 | 299.5, 299.5, 302.5 | kOhm |
| the same against the source current | 296.7, 299.5, 301.2 | 297.6, 297.6, 300.1 | kOhm |
| trimmed Zt over -20 to 85 C | 2.51, 3.56, 4.22 | 2.88, 2.88, 3.83 | % |
| peaking | 0.75, 0.83, 0.94 | 0.74, 0.82, 0.93 | dB |
| input noise at 10 MHz | 0.605, 0.667, 0.741 | 0.606, 0.668, 0.744 | pA/rtHz |
| start-up under mismatch | 139.4 to 171.6 | 124.3 to 148.1 | us |
| S common mode against VCM, mismatch | -6.4 to 1.9 | -7.9 to 1.4 | mV |
| HD at 10 nA, mismatch | 0.23 to 0.59 | 0.25 to 0.37 | % |
| compression at 10 nA, mismatch | 0.05 to 0.62 | 0.02 to 0.18 | % |
| signal loop phase margin | 67.1, 69.9, 72.7 | 66.8, 69.6, 72.4 | deg |
| model against transistors, trimmed Zt | 0.58, 1.13, 1.34 | 0.42, 1.22, 1.44 | % |
| model against transistors, |Zt| at 10 MHz | 3.92, 5.09, 6.31 | 4.05, 5.23, 7.02 | % |

The common-mode and supply rejection rows are new with the drawn macro; the estimated routes were
alike on both sides, so the schematic could not have shown what the layout's differences between the
sides cost.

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
| OTA bandwidth omega_0/2 pi | 72 | 66 | 88 | kHz |
| C_in at X (OTA, plates, wiring) | 424 | 441 | 412 | fF |
| C_1, MIM units | 1627 | 1878 | 1402 | fF |
| C_S, S's admittance less M1's coupling into its drain | 143 | 149 | 137 | fF |
| C_2 | 84.5 | 97.7 | 72.7 | fF |
| g_m1 | 656 | 714 | 583 | uS |
| g_ds1 | 7.33 | 8.01 | 6.63 | uS |
| sink's output resistance R_bias | 387 | 375 | 351 | MOhm |
| pseudo-resistor R_p | 131 | 122 | 144 | MOhm |
| R_d at code 16 | 13.550 | 14.866 | 12.125 | kOhm |
| C_out at code 16, with the 200 fF load | 430 | 448 | 413 | fF |
| current gain G_0, eq. (7) | 21.88 | 21.69 | 22.09 |  |
| pole pair omega_p2/2 pi, eq. (5) | 35.9 | 36.3 | 34.9 | MHz |
| damping m, eq. (6) | 0.720 | 0.665 | 0.770 |  |
| bandwidth, eq. (12) | 27.3 | 23.9 | 31.8 | MHz |
| low corner 1/(2 pi R_p C_2) | 14.3 | 13.4 | 15.2 | kHz |
| Zt at 1 MHz, code 16 | 296.2 | 322.2 | 267.6 | kOhm |
| code the tester chose | 16 | 9 | 24 |  |
| model Zt at that code | 296.21 | 296.34 | 297.15 | kOhm |
| tester's Zt at that code, transistors | 299.84 | 299.11 | 300.79 | kOhm |
| model against transistors (row model_agreement) | 1.21 | 0.93 | 1.21 | % |
| the same on |Zt| at 10 MHz (row model_zt_10m) | 5.26 | 4.89 | 6.12 | % |
| the same on the low corner (row model_f_low) | 4.20 | 5.17 | 3.77 | % |
| the same on the noise at 10 MHz (row model_noise_10m) | 7.86 | 5.10 | 11.79 | % |
| C_2 at RANGE = 1 | 253.8 | 293.5 | 218.4 | fF |
| OTA bandwidth at RANGE = 1, switched compensation on | 44 | 40 | 54 | kHz |
| damping m at RANGE = 1 | 0.656 | 0.615 | 0.689 |  |
| model Zt at RANGE = 1, the same code | 98.77 | 98.79 | 99.14 | kOhm |
| tester's Zt at RANGE = 1, transistors | 100.06 | 99.79 | 100.44 | kOhm |
| model against transistors at RANGE = 1 (row range1_model_agreement) | 1.29 | 1.00 | 1.30 | % |
| input noise at 10 MHz, RANGE = 1 | 1.300 | 1.227 | 1.377 | pA/rtHz |
| input noise at 10 MHz | 0.731 | 0.671 | 0.806 | pA/rtHz |
| OTA differential input noise at 10 MHz | 10.15 | 8.92 | 11.66 | nV/rtHz |
| sinks' differential noise at 10 MHz | 7.46 | 7.11 | 7.73 | pA/rtHz |

| Monte Carlo, 1000 dies | tt | slow | fast |
|---|---|---|---|
| mean before trim (kOhm) | 296.20 | 322.21 | 267.57 |
| sd before trim (%) | 0.16 | 0.16 | 0.14 |
| least after trim (kOhm) | 298.80 | 298.77 | 299.58 |
| greatest after trim (kOhm) | 302.52 | 302.23 | 302.79 |
| sd after trim (%) | 0.17 | 0.21 | 0.15 |
| share within 300 kOhm +-3 % | 100.0 % | 100.0 % | 100.0 % |
| RANGE = 1 at code 16, sd (%) | 0.16 | 0.16 | 0.14 |
| RANGE = 1 at the trimmed code, least (kOhm) | 99.64 | 99.60 | 99.95 |
| RANGE = 1 at the trimmed code, greatest (kOhm) | 100.88 | 100.76 | 101.02 |
| RANGE = 1 share within 100 kOhm +-3 % | 100.0 % | 100.0 % | 100.0 % |
| least after trim, source-referred (kOhm) | 297.48 | 297.77 | 297.74 |
| greatest after trim, source-referred (kOhm) | 301.19 | 301.22 | 300.94 |
| share within 300 kOhm +-3 %, source-referred | 100.0 % | 100.0 % | 100.0 % |
| rejected by the tester | 0 | 0 | 0 |

| spread drawn (relative sd) | tt | slow | fast |
|---|---|---|---|
| trim array base branch, 8 model-bench samples | 0.226 % | 0.227 % | 0.228 % |
| trim array bit 4 branch, 8 model-bench samples | 0.219 % | 0.220 % | 0.212 % |
| trim array bit 3 branch, 8 model-bench samples | 0.170 % | 0.172 % | 0.161 % |
| trim array bit 2 branch, 8 model-bench samples | 0.056 % | 0.057 % | 0.057 % |
| trim array bit 1 branch, 8 model-bench samples | 0.098 % | 0.096 % | 0.161 % |
| trim array bit 0 branch, 8 model-bench samples | 0.076 % | 0.077 % | 0.180 % |
| current gain, 8 model-bench samples | 0.261 % | 0.247 % | 0.239 % |
| untrimmed Zt from the branches and the gain | 0.155 % | 0.157 % | 0.136 % |
| untrimmed Zt, function_mismatch's 8 samples | 0.112 % | 0.117 % | 0.106 % |
| rest drawn beside them | 0.000 % | 0.000 % | 0.000 % |
| correlation of the base branch with the current gain | +0.77 | +0.73 | +0.79 |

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

![RANGE = 1 before and after trim](plots/trim_spread_range1.png)

![Range change](plots/range_change.png)

## Trim procedure

The tester sets code 16, injects a 10 nA differential tone at 1 MHz and reads |Zt| and the input
impedance Z_in = v(INP - INN)/i_d by lock-in. Z_in gives the share of a 0.5 pF sensor's current
that reaches the pin, 1/|1 + Z_in Y_s|, and the procedure centres the geometric mean of the pin and
source-referred Zt on 300 kOhm. It predicts the code as 80 (1.2 - Zt16,centre/300 kOhm), sets it,
reads again and checks the ratio of the two readings against the trim law within 1 %. Near a half
step the neighbouring code is read too and the closer kept. A part is rejected when either figure
of its last reading lies outside 300 kOhm +-2.5 %, or when a reading is missing, garbled, stale or
implausible. On silicon each reading must integrate for at least 1 ms. The tester then sets RANGE = 1
at the trimmed code, reads Zt once, and accepts the part only if both figures lie within 100 kOhm
+-2.5 %. The pins' levels are read back with every reading, so a code or a RANGE that the pins do not
carry fails the part, and a RANGE stuck inside the macro shows as a reading near 300 kOhm at
RANGE = 1, or near 100 kOhm at the trim's first reading.
