# algid-ctia

A hard macro on SKY130: a fully differential capacitive-feedback transimpedance amplifier (C-TIA)
that reads out nanomechanical resonators, 300 kOhm from 100 kHz to 10 MHz, from 1.62 to 1.98 V and
-20 to 85 C, with a 5-bit production gain trim and the tester procedure that sets it. Each side's
input current flows through a small capacitor C2 into the source node S of a follower M1. M1 then
carries that current times (C1 + C2)/C2 = 20 into a trimmed drain resistor Rd, so Zt is close to
20 Rd and no large feedback resistor sets gain or noise. A stacked MOS pseudo-resistor across C2
holds the DC level of the input. A static pin RANGE moves six units a side from C1 to C2, which gives
100 kOhm and three times the full scale with the same trim code.

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po.
All nine blocks are drawn in Magic from the kit's device generators, and the whole macro is drawn as
one cell, 290 x 532 um, with its routes, pins and LEF abstract (layout/ctia.tcl). Every row of the
whole macro simulates that cell's flat extraction, routes included.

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

The OTA holds X at virtual ground and drives M1's gate G. The fast common-mode loop (ctia_cmfb)
holds G's common mode at VREF, and the slow servo (ctia_cmservo) moves VREF until S's common mode
equals VCM, so the pseudo-resistors carry no DC current. Each sink is a regulated cascode whose
bottom copies a self-cascoded finger in the bias bank.

| block | file | what it is |
|---|---|---|
| OTA | ip/ctia_ota.sp | PMOS-input folded cascode, 80 uA tail, 430 fF compensation a side |
| CMFB | ip/ctia_cmfb.sp | 5 MOhm divider on G_p and G_n, NMOS pair against VREF, drives the OTA's CMC |
| servo | ip/ctia_cmservo.sp | two PMOS pairs compare S_p and S_n with VCM, 3 pF integrator on VREF, 0.25 uA tails |
| output pair | ip/ctia_outpair.sp | M1 (12 x 5/0.35 um, body at S) and a 30 uA regulated-cascode sink a side |
| trim array | ip/ctia_trim.sp | Rd a side: base branch and five binary branches of 0.7 um res_high_po, PMOS switches at VDD |
| C1/C2 | ip/ctia_cfb.sp | 25 fF MIM units a side: C1 = 51, C2 = 3 and 6 switched units whose free plate F an NMOS holds at VSS (RANGE = 0, part of C1) or joins to X (RANGE = 1, part of C2); its own RANGE buffer |
| switched compensation | ip/ctia_rcomp.sp | one on each G and one on VREF: a 14.25 um MIM (about 430 fF) that an NMOS puts on its node at RANGE = 1 and a PMOS shorts at RANGE = 0; its own RANGE buffer |
| pseudo-resistor | ip/ctia_pseudores.sp | 8 NMOS in series a side, a gate driver for each pair, a follower of each pair's tap that carries its deep n-well |
| bias bank | ip/ctia_bias.sp | mirrors from IREF, VCM divider, VPR branch |
| top | ip/ctia.sp | the blocks joined; their routes are drawn in layout/ctia.tcl |

The bias-critical devices (the OTA's tail and top sources, the CMFB pair and tails, the servo's tails)
stay at least 50 mV out of triode at every corner with IREF anywhere from 8 to 12 uA
(saturation_margin, benches/sat.sp). Each is copied by a bench replica whose terminals follow the
macro's nodes, because the extracted blocks' devices are renumbered.

ip/ctia_cfb.sp, ip/ctia_trim.sp and ip/ctia_pseudores.sp are written by the scripts beside them
(ip/gen_*.py) and say so in their first line. `make netlists` writes them again, and a pytest case
checks that the committed files are what the scripts write.

## Pins

| pin | type | direction | range |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V |
| INP, INN | analog | input | sensor current, up to 10 nA peak differential at 100 kHz (30 nA at RANGE = 1); DC at VCM |
| OUTP, OUTN | analog | output | 0.42 V under VDD at DC at tt (the power bench's settled transient, drawn blocks extracted), 200 fF load each |
| VCM | analog | output | 2/9 VDD (0.40 V at 1.8 V), the return for the sensors' 10 MOhm leaks |
| IREF | current | input | 8 to 12 uA into the pin (the benches use a source with 10 MOhm across it) |
| TRIM4..TRIM0 | digital | input | static trim code, CMOS levels at VDD, through inverter buffers |
| RANGE | digital | input | static, CMOS levels at VDD: 0 gives 300 kOhm, 1 gives 100 kOhm with the same code |

The trim bits and RANGE are static pins that reach their switches through inverter buffers. The
macro has no clocked logic, so it has no logic fault and goes through no OpenROAD flow. The datasheet,
with the curves and the spread before and after trim, is doc/datasheet.md.

## Gain ranges

RANGE = 0 is the 300 kOhm range. At RANGE = 1 six units a side leave C1 and join C2, so C2 grows from
3 to 9 units while C1 + C2, and with it S's load, stays 60 units. The current gain falls from 60/3 to
60/9, and Zt to a third with the same trim code. Because the two gains are a ratio of unit counts,
S's parasitic capacitance drops out of the ratio. The six units share one free plate F a side, which an
NMOS holds at VSS at RANGE = 0 and another joins to X at RANGE = 1, so no plate floats in either
range. They sit in the two rows next to the X lines, both sides' on one centroid (column 6.5, row 5.5)
half a column from the C2 units' own.

With C2 three times larger the signal loop's feedback factor rises from about 0.09 to 0.23. At
RANGE = 1 a second MIM of the OTA's compensation size is switched onto each G (ctia_rcomp), which
keeps the loop's margin at 61.3 degrees or more (range1_dm_loop_pm, Results below; F37). That slows
the CMFB as well, and with it the servo's margin fell to 54.6 degrees at one corner, so a third
ctia_rcomp on VREF slows the servo alike at RANGE = 1 (F41). At RANGE = 0 a PMOS shorts each of these
MIMs, and its node sees only 15.5 to 15.6 fF of it (rcomp_c_off in `signoff run
signoff/ctia_rcomp.toml`, extracted).

The input noise at RANGE = 1 is about twice that at RANGE = 0 (1.32 against 0.68 pA/rtHz at tt,
extracted, Results below), because the sinks' noise at S is divided by a current gain of 6.7 instead
of 20. The largest input is 30 nA peak, which swings S as far as
10 nA does at RANGE = 0.

A change of RANGE moves charge: F steps between VSS and X, and each compensation MIM's free plate
between its node and VSS. Both are common mode, and the benches read Zt within 1 % of its settled value and
S's common mode within 15 mV of VCM 100 us after either edge (range_change_zt, range_change_cm). The
tester cannot see a compensation switch that fails, because Zt at 1 MHz moves by well under 1 % with
it (0.03 % in the design review's hand model); such a part passes the tester with the margin of F37's
first figures (schematic).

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
4. Accept the part if the last reading is within 300 kOhm +-2.5 %, both against the pin current and
   as the sensor sees it.
5. Set RANGE = 1 at that code, read |Zt| once, and accept the part only if it lies within 100 kOhm
   +-2.5 %, against the pin current and as the sensor sees it.

Part of the sensor's current stays in its own 0.5 pF, because X is not a perfect virtual ground:
0.65 % at 1 MHz at tt (trim bench, `make sim`, extracted). Each reading therefore also takes the differential
input voltage by lock-in. The input impedance Z_in = v(INP - INN)/i_d gives the share that reaches
the pin, 1/|1 + Z_in Y_s| with Y_s the specified sensor's admittance (0.5 pF and 10 MOhm), and the
procedure centres the geometric mean of the two figures on 300 kOhm. The trim bench also prints the
source-referred Zt from an ammeter on the source itself, which the procedure never reads, and the
rows zt_trimmed_source and zt_trimmed_source_mismatch hold it.

A reading that is missing, garbled, stale, implausible or echoes the wrong code or range fails the
part. A RANGE pin stuck at 0 gives about 300 kOhm at step 5, and one stuck at 1 gives about
100 kOhm at step 1, which no working part reads at RANGE = 0; either fails the part. A
production reading must integrate for at least 1 ms, because device noise makes a 10-cycle reading
err by about 1.3 % rms and a 1 ms reading by 0.13 %. Both come from the noise model's 0.41 pA/rtHz at
1 MHz at tt (doc/datasheet.md), which takes the sinks' noise as white from its 10 MHz value. Only the
noiseless simulator may read over 5 cycles. A rejected part makes the trim command exit 1 with no
figure.

## Layout

### The whole macro

![the whole macro](doc/layout/ctia.png)

layout/ctia.tcl reads the nine blocks' GDS from build/layout, places them about the differential axis
at x = 145 um, and draws every route between them as straight wires and vias written in the script,
with no router. The macro is 290 x 532 um, 0.154 mm2 (the area figure of `signoff run
signoff/ctia_macro.toml`). `make layout` builds it after the blocks, and Magic writes its LEF
abstract, build/layout/ctia.lef, from the same script: the pins on their metal, everything else as
obstruction. signoff/ctia_macro.toml is the macro's own configuration (kind analog, schematic
ip/ctia.sp with the blocks' files): DRC in Magic's and KLayout's rules, LVS, extraction and the LEF
check, one row on the macro alone (S's common mode at DC), and a planted slip,
tests/faults/ctia_x_crossed.patch, which crosses the two X routes over the OTA and which LVS catches.

Floorplan, bottom to top on the axis: the INP and INN pins, the pseudo-resistor (mirrored, so its XP
input sits right of XN), the C1/C2 array turned a quarter so that its X bars run up the axis, the OTA
upside down (its input pair faces the array, its compensation capacitors face the output pair), the
output pair, the servo, and the trim array with the TRIM pins on the top edge. The bias bank sits to
the left of the OTA with its outputs on its right edge, and the CMFB to the right with its inputs on
its left. The three ctia_rcomp blocks sit in the free corners: G_n's left of the output pair, G_p's
above the CMFB, and VREF's beside the servo's VREF line on the right. The array's S bars lie one on each side of it, SN on the left and SP on the right, and the
output pair, the servo and the pseudo-resistor are placed so that every S, G and D route stays on
its own side; the two sides cross only where X meets the mirrored pseudo-resistor, where G_n runs
to the CMFB, and at the servo's pads.

Routing: metal3 runs across and metal4 up and down, so any two routes may cross; metal5 carries the
supply straps and the two bias lines (VBN1, VBPC) that cross the axis above the OTA's inputs. VSS and
VDD run up both edges on metal4 (VSS outside) and are joined across the top on metal5; a metal5 strap
runs from a trunk to each block's tap. The X nets run on metal4 up the axis, 2.4 um apart, from the
array's bars over the OTA's tail to its input bars (72 um a side), and down through the
pseudo-resistor to their pins; they cross each other once, where the pseudo-resistor's inputs are
mirrored, and no output, trim line or supply strap crosses them; below the array they pass over the
pseudo-resistor's own metal1 rails (VSS, VPR, VDD). Over the OTA's tail VBPC drops to its pin at both
ends, each drop 1.4 um from one X line for 20 um (1.7 fF to XP, 1.6 fF to XN). Grounded metal4 lines run either side
of SN where it climbs beside the bias lines and of SP in the right channel (doc/failures.md, F35).
RANGE enters on the left edge at the array's height and runs on metal3 to the array's own pin; it
also climbs the left edge on metal4 and crosses the macro on metal5 at y = 312 um, from which each
ctia_rcomp takes it. The array's VDD comes from the left trunk on metal3 beside it.

What the extraction gives the routes (`signoff extract signoff/ctia_macro.toml ctia`, typical
extraction; a route's load is the net's capacitance in the flat netlist less what its blocks' ports
carry in their own extractions, as the model bench computes it):

| net | route load, P / N side (fF) | net in all, P / N (fF) | notes |
|---|---|---|---|
| X (INP, INN) | 15.1 / 15.1 | 67.4 / 68.3 | XP to XN 20.1 fF, of which most inside the array and the OTA; X to any output 0.00 fF |
| G (GP, GN) | 21.6 / 19.4 | 98.9 / 97.6 | G_n runs on to the CMFB across the axis; each G runs out to its ctia_rcomp |
| S (SP, SN) | 49.4 / 55.4 | 292.3 / 299.0 | the longest routes, to the pseudo-resistor's ends, the output pair and the servo; S to its own X 11.8 / 11.6 fF, all inside the array |
| D (OUTP, OUTN) | 32.3 / 32.6 | 56.9 / 59.7 | round the servo to the trim array's bars and the pins |

These are larger than the estimates that ip/ctia.sp carried before the macro was drawn (10 fF at X,
15 fF at G, S and each output), most at S, where they raised the untrimmed Zt by about 1.7 %; R0
was centred again for them (doc/failures.md, F36), and once more when the redrawn array took 2.5 %
off it (F39).

| pin | metal | where, from the lower left corner (um) |
|---|---|---|
| VDD | metal4 | right edge, the inner trunk: x 282 to 285, y 2 to 527 |
| VSS | metal4 | right edge, the outer trunk: x 286 to 289, y 2 to 531 |
| INP | metal4 | bottom edge, x 145.7 to 146.3 |
| INN | metal4 | bottom edge, x 143.7 to 144.3 |
| OUTP | metal3 | right edge, y 439.75 to 440.25 |
| OUTN | metal3 | left edge, y 439.75 to 440.25 |
| VCM | metal3 | left edge, y 269.75 to 270.25 |
| IREF | metal3 | left edge, y 149.25 to 149.75 |
| TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 | metal2, 0.26 wide | top edge at x 150.13, 159.57, 124.18, 197.34, 86.42 |
| RANGE | metal3 | left edge, y 138.85 to 139.35 |

In signoff/ctia.toml the macro has its layout key beside its nine blocks. Reading the decks of one
run of each kind of bench under build/signoff/ctia/spec/BENCH/CORNER/ (cells.spice, and the tester's
deck) shows which netlist each one simulated:
- the decks that instantiate ctia (func, ac, noise, power, startup, large, sat, cm, rej, rchange) and the
  tester's benches (trim, tempco): the macro's flat extraction alone, with the routes; no block's
  own extraction is in those decks;
- the benches of a block (ota, pr, sink, trim_ron): that block's own extraction. A listed parent does
  not hide its blocks' layouts;
- the loop benches (stab_dm, stab_cmfb, stab_servo): the blocks' own extractions, wired leaf by leaf,
  because the loop is opened at a block's port and that can't be done inside the flat extraction.
  They hang the routes' loads of the table above on the nets as lumped capacitors; stab_sink opens a
  loop inside the output pair and runs on that block's schematic, as before;
- the model bench: the flat extraction for its operating point and for the macro's .ac and .noise,
  and the blocks' own extractions for its block decks, with the route loads that it reads from the
  two (the route_*_ff figures it prints).

The flat extraction names a block's inner node with its instance, so benches/sat.sp reads the OTA's
tail as xdut.xota_tail.

### The blocks

Each block is drawn by a short Magic Tcl script in layout/ from the kit's device generators
(`make layout` writes build/layout/BLOCK.gds, which is never committed). Each has its own sign-off
configuration, signoff/BLOCK.toml, of kind analog at the specification's three corners, with zero DRC
errors in Magic's and KLayout's rules, an LVS match in netgen, a capacitance-only extraction and one
row on the block alone. In signoff/ctia.toml each drawn block has its layout key, so every row of the
macro simulates the extracted netlist.

| block | matching | area (um2) | wiring (fF) | block row | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| ctia_ota | input pair DABBAABBAABBAABBAABBAD in its own n-well on TAIL; folding sinks PNPNPN over NPNPNP; top sources ABCDDCBA | 4289 | 632 | gain with a 3 MOhm and 60 fF stand-in load, >= 60 dB | 63.3 | 63.8 | 62.5 |
| ctia_cmfb | divider snakes interleaved P N P N, 10 a side; pair A B B A between the two tails | 15315 | 219 | offset under mismatch, 8 samples, +-10 mV | -3.2 to 3.2 | -3.3 to 3.3 | -3.2 to 3.2 |
| ctia_outpair | M1p and M1n each in its own deep n-well, body at S, mirrored; sink bottoms PNNPPNNP | 3741 | 389 | sinks' least output resistance, >= 32 MOhm | 203.7 | 174.2 | 196.5 |
| ctia_trim | one row of poly columns in groups PNNP, two dummy columns at each end, switches and buffers at the VDD end | 12318 | 316 | largest switch resistance, <= 677 Ohm | 419 | 532 | 365 |
| ctia_cfb | 14 x 12 units with a ring of dummies, columns mirrored, both sides' C2 units on one centroid (column 6.0, row 5.33) and both sides' switched units on another (column 6.5, row 5.5) in the rows beside X; switches and RANGE buffer under dummy column 0 | 8761 | 488 | current gain (C1 + C2 + C_S)/C2, 19 to 21 at RANGE = 0 and 6.33 to 7.00 at RANGE = 1 | 20.26 / 6.74 | 20.22 / 6.73 | 20.30 / 6.75 |
| ctia_rcomp | buffer and switches in one tap ring and one n-well ring beside the MIM, its top plate on G | 466 | 42 | capacitance at G at 10 MHz, 380 to 500 fF at RANGE = 1 and at most 40 fF at RANGE = 0 | 437 / 15.6 | 491 / 15.6 | 386 / 15.5 |
| ctia_bias | each reference beside or among the fingers that copy it; VCM units AAABABAAA with two dummies at each end | 10003 | 485 | VBN1C under mismatch, 8 samples, 60 to 140 mV | 92.0 to 93.4 | 79.5 to 80.9 | 107.9 to 109.3 |
| ctia_cmservo | each pair A B B A in its own n-well on its tail, the pairs mirrored; the two 20-finger tails side by side; the integrator's MIMs either side | 4501 | 536 | input offset under mismatch, 8 samples, +-10 mV | -5.6 to 2.7 | -5.1 to 3.0 | -6.1 to 2.1 |
| ctia_pseudores | the two sides mirrored; each pair's stack and replicas in their own deep n-well tile on its follower W, the pair's MIM over it, its driver in an n-well island at A below | 6197 | 1126 | the worse side's Rp, 100 to 250 MOhm | 131.6 | 121.9 | 144.2 |

The figures come from `signoff run signoff/ctia_BLOCK.toml` on 2026-12-24, extracted; ctia_trim's,
ctia_cfb's and ctia_rcomp's from `make signoff` in the working tree of the commit that added the
second range (2026-12-25), with R0 at 13.55 kOhm. The wiring column
is Magic's extracted capacitance (pex), all nets together. The pictures are in doc/layout/
(`make layout-png`).

Notes on the extraction:
- Magic adds about 1.3 fF between the plates of each 25 fF MIM unit and 19.5 fF on each 430 fF
  compensation MIM, beside the kit's MIM model, which carries its own perimeter term. Part of this
  may be counted twice (about 5 %). It scales C1 and C2 alike, and it is kept.
- The extracted C1/C2 array adds about 150 fF a side at S. A metal2 plate under each C2 and switched
  unit adds about 1.15 fF to it (F38), so the current gain is 20.22 to 20.30 against 20.0 on the
  schematic, and 6.73 to 6.75 at RANGE = 1 against 6.67. R0 is centred on the extracted circuit, and since the routes were drawn on the whole macro's
  extraction (doc/failures.md, F19, F21 and F36).
- The sinks' boost loops (sink_loop_pm) are judged on the output pair's schematic. benches/stab_sink.sp
  opens each loop between the amplifier's output and the cascode's gate, which are one net in the
  extracted block.
- Each pseudo-resistor pair's deep n-well hangs on W, a follower of the pair's tap, so the isolated
  p-wells' junctions move with the tap and the well's own junction to the substrate loads a strong
  node (doc/failures.md, F30).
- The servo's pairs are drawn as two 4 um fingers a device, so the extraction simulates eight 4 um
  devices with their own mismatch draws where the netlist has four of 8 um.
- The pseudo-resistor's Rp under mismatch is wider than its row allows: 30 fixed-seed samples of
  benches/pseudores_block.sp on the block's first drawing (extracted) gave 85 to 179 MOhm (slow 85.4
  to 166.3, tt 97.3 to 171.9). The row holds Rp at the nominal corners only, so this stands in
  signoff/pending; f_low, which the specification holds, is met under mismatch at fast
  (f_low_mismatch, 13.9 to 17.0 kHz).

## Results

From `signoff run signoff/ctia.toml` in `.ci/run` on a clone of fc52273 (2026-12-25), on the whole
macro's flat extraction, routes included (the source of each row's figures is in doc/datasheet.md's
table, and which netlist each bench simulated in "Layout" above). Besides the specification's tt (1.8 V, 27 C), slow
(ss, 1.62 V, -20 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low), every row without
its own corner list also holds at six crossings kept as corners: tt at 1.62 V; ss at 1.62 V and
-20 C with res and cap low; ss at 1.62 V and 85 C; ff at 1.62 V and 85 C with res and cap low and
high; sf at 1.62 V and -20 C. The last column is the worst over all nine. `make crossings` ran the
benches at four more crossings before the blocks were drawn (doc/crossings.md, schematic, with the
limits of that day). doc/datasheet.md lists the figures that moved when the routes were drawn, against
the run on the estimated routes.

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| Zt at 1 MHz after trim, 27 C (kOhm; code) | 291 to 309 | 299.8 (16) | 302.3 (8) | 300.1 (26) | 299.7 and 302.3 |
| the same under mismatch, 8 samples a corner (kOhm) | 291 to 309 | 299.9 to 302.5 | 302.0 to 303.0 | 299.6 to 300.9 |  |
| band flatness 100 kHz to 10 MHz, codes 0/16/31 (dB) | <= 3 | 1.17 | 1.38 | 0.93 | 1.38 |
| peaking (dB) | <= 1 | 0.79 | 0.73 | 0.86 | 0.89 |
| f_low (kHz) | <= 30 at fast |  |  | 14.6 |  |
| input noise at 10 MHz (pA/rtHz) | <= 1.5 (stretch 1.0) | 0.68 | 0.64 | 0.72 | 0.75 |
| power (mW) | <= 1.0 at tt | 0.465 |  |  |  |
| CMFB loop phase margin (deg) | >= 55 | 89.2 | 91.6 | 90.6 | 89.2 |
| differential loop phase margin (deg) | >= 45 | 69.7 | 67.0 | 72.1 | 67.0 |
| start-up (us) | <= 200 | 85.9 | 116.6 | 55.5 | 116.6 |
| untrimmed Zt, mid code (kOhm) | 285 to 315 at tt; 244 to 360 | 299.9 | 326.1 | 270.9 | 251.6 and 352.7 |
| trimmed Zt over -20 to 85 C, 27 C code (%) | <= 5 (stretch) | 3.00 | 3.86 | 2.93 | 3.86 |
| model against transistors, trimmed Zt at 1 MHz (%; model) | <= 2 | 1.21 | 0.93 | 1.21 | 1.42 |

The whole macro's own rows (the specification's "The whole macro"), on its extraction:

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| common-mode input rejection, 10 nA in phase at 100 kHz, referred to the differential input (dB) | >= 50 | 58.5 | 58.7 | 58.4 | 58.3 |
| the same under mismatch, 8 samples a corner (dB) | >= 40 | 44.6 to 72.1 | 43.8 to 68.6 | 46.0 to 63.2 |  |
| the same at IREF 8 and 12 uA (dB) | >= 50 |  |  |  | 58.2 (ss_1v62_cold_plow iref=12u) |
| supply rejection, 10 mV on VDD at 1 MHz (dB) | >= 50 | 81.4 | 65.9 | 77.9 | 63.8 |
| the same at IREF 8 and 12 uA (dB) | >= 50 |  |  |  | 60.7 (sf_1v62_cold iref=12u) |

Without mismatch the rejection is set by what differs between the two sides of the drawn macro: S's
routes (49 and 55 fF), G's (22 and 19 fF, with the lines to the switched compensation) and the CMFB,
bias bank and servo, which lie on one side each. Under mismatch the common-mode rejection falls to
43.8 dB at worst (benches/rej.sp).

The project's own rows (doc/design_review.rst says which case each answers):

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| untrimmed Zt under mismatch, 8 samples (kOhm) | 244 to 360 | 299.5 to 300.6 | 325.6 to 326.9 | 270.6 to 271.5 |  |
| start-up under mismatch, 4 samples (us) | <= 200 |  | 115.7 to 157.1 |  |  |
| S's common mode against VCM, 8 samples (mV) | -15 to 15 | -6.7 to 0.6 | -6.4 to 0.8 | -7.1 to 0.3 | -7.1 |
| f_low under mismatch at fast, 8 samples (kHz) | <= 30 |  |  | 13.0 to 15.3 |  |
| G's spare headroom (mV) | >= 150 | 436 | 242 | 636 | 241 |
| OTA gain with its load (dB) | >= 60 | 66.3 | 67.2 | 64.6 | 63.4 |
| pseudo-resistor Rp, the worse side (MOhm) | 100 to 250 | 131.6 | 121.7 | 144.4 | 121.7 and 154.6 |
| pseudo-resistor current at +-290 mV, the lesser side (nA) | >= 1 | 1.33 | 1.25 | 1.37 | 1.22 |
| largest trim switch, both sides (Ohm) | <= 677 | 419 | 532 | 365 | 533 |
| sinks' least output resistance over S's swing, both sides (MOhm) | >= 32 | 203.7 | 172.5 | 198.3 | 68.2 |
| the same under mismatch, 4 samples (MOhm) | >= 32 |  | 162.6 to 183.2 |  |  |
| harmonics at 10 nA, 100 kHz (%) | <= 1 | 0.21 | 0.20 | 0.24 | 0.47 |
| Zt change, 10 nA against the small signal at 100 kHz (%) | <= 1 | 0.10 | 0.10 | 0.09 | 0.21 |
| harmonics under mismatch, 4 samples (%) | <= 1 |  | 0.22 to 0.36 |  |  |
| Zt change under mismatch, 4 samples (%) | <= 1 |  | 0.08 to 0.26 |  |  |
| CMFB phase margin under mismatch, 4 samples (deg) | >= 55 |  | 89.7 to 92.9 |  |  |
| servo phase margin (deg) | >= 55 | 67.0 | 60.3 | 83.7 | 60.3 |
| sinks' loop phase margin, output pair's schematic (deg) | >= 45 | 58.6 | 60.4 | 57.0 | 55.8 |
| Zt after trim against the source current, 27 C (kOhm) | 291 to 309 | 297.9 | 300.5 | 298.0 | 297.9 and 300.5 |
| the same under mismatch, 8 samples a corner (kOhm) | 291 to 309 | 298.1 to 300.6 | 300.2 to 301.2 | 297.5 to 298.8 |  |
| band flatness against the source current (dB) | <= 3 | 2.01 | 1.96 | 2.09 | 2.32 |
| peaking against the source current (dB) | <= 1 | 0.81 | 0.75 | 0.89 | 0.91 |
| input noise at 10 MHz against the source current (pA/rtHz) | <= 1.5 | 0.76 | 0.69 | 0.84 | 0.86 |
| model against transistors, |Zt| at 10 MHz (%; model) | <= 5 | 5.26 | 4.89 | 6.12 | 6.42 |
| model against transistors, low corner (%; model) | <= 10 | 4.20 | 5.17 | 3.77 | 5.48 |
| model against transistors, noise at 10 MHz (%; model) | <= 10 | 7.86 | 5.10 | 11.79 | 12.96 |

With IREF at 8 and 12 uA, at all nine corners (each row's worst over both ends):

| row | limit | worst |
|---|---|---|
| peaking (dB) | <= 1 | 0.89 (ss_1v62_cold_plow iref=8u) |
| band flatness (dB) | <= 3 | 1.46 (slow iref=12u) |
| S's common mode against VCM (mV) | -15 to 15 | -3.0 (fast iref=8u) |
| input noise at 10 MHz (pA/rtHz) | <= 1.5 | 0.75 (ss_1v62_hot iref=8u) |
| G's spare headroom (mV) | >= 150 | 233 (ss_1v62_cold_plow iref=12u) |
| OTA gain (dB) | >= 60 | 62.8 (ff_1v62_hot_plow iref=8u) |
| sinks' least output resistance (MOhm) | >= 32 | 43.1 (ss_1v62_hot iref=12u) |
| harmonics at 10 nA, 100 kHz (%) | <= 1 | 0.56 (ss_1v62_cold_plow iref=12u) |
| Zt change, 10 nA against the small signal (%) | <= 1 | 0.67 (ss_1v62_cold_plow iref=8u) |
| CMFB phase margin (deg) | >= 55 | 87.8 (tt iref=12u) |
| differential loop phase margin (deg) | >= 45 | 66.7 (slow iref=12u) |
| servo phase margin (deg) | >= 55 | 57.8 (slow iref=12u) |
| sinks' loop phase margin (deg) | >= 45 | 55.4 (ss_1v62_cold_plow iref=12u) |
| least V_DS - V_DSAT of the bias-critical devices, IREF 8, 10 and 12 uA (mV) | >= 50 | 63.8 (sf_1v62_cold iref=8u) |

At RANGE = 1, with the code that the trim found at RANGE = 0 (the specification's "Second gain
range"):

| row | limit | tt | slow | fast | worst of nine |
|---|---|---|---|---|---|
| Zt at 1 MHz, 27 C (kOhm) | 97 to 103 | 100.06 | 100.89 | 100.13 | 100.02 and 100.89 |
| the same under mismatch, 8 samples a corner (kOhm) | 97 to 103 | 100.12 to 100.98 | 100.82 to 101.11 | 100.01 to 100.37 |  |
| band flatness 100 kHz to 10 MHz, codes 0/16/31 (dB) | <= 3 | 1.19 | 1.43 | 0.91 | 1.43 |
| peaking (dB) | <= 1 | 0.34 | 0.34 | 0.35 | 0.36 |
| f_low (kHz) | <= 30 at fast |  |  | 4.8 |  |
| input noise at 10 MHz (pA/rtHz) | <= 1.5 | 1.32 | 1.25 | 1.39 | 1.42 |
| harmonics at 30 nA, 100 kHz (%) | <= 1 | 0.07 | 0.07 | 0.07 | 0.16 |
| Zt change, 30 nA against the small signal (%) | <= 1 | 0.07 | 0.07 | 0.08 | 0.10 |
| differential loop phase margin (deg) | >= 45 | 63.8 | 61.4 | 65.7 | 61.4 |
| CMFB phase margin (deg) | >= 55 | 98.7 | 101.4 | 98.0 | 84.7 |
| servo phase margin (deg) | >= 55 | 67.7 | 61.6 | 125.7 | 61.6 |
| start-up (us) | <= 200 | 88.6 | 119.3 | 58.6 | 119.3 |
| common-mode input rejection at 100 kHz (dB) | >= 50 | 63.2 | 63.6 | 62.9 | 62.8 |
| supply rejection, 10 mV on VDD at 1 MHz (dB) | >= 50 | 76.3 | 67.6 | 75.7 | 64.2 |
| Zt 100 us after a range change, against settled, worse direction (%) | <= 1 | 0.010 | 0.011 | 0.011 | 0.018 |
| S's common mode against VCM 100 us after it (mV) | -15 to 15 | -2.5 | -2.3 | -2.9 | -2.9 |
| model against transistors, Zt at 1 MHz (%; model) | <= 2 | 1.29 | 1.00 | 1.30 | 1.48 |
| power (mW) | <= 1.0 at tt | 0.465 |  |  |  |

At RANGE = 1 with IREF at 8 and 12 uA:

| row | limit | worst |
|---|---|---|
| peaking (dB) | <= 1 | 0.37 (ss_1v62_cold_plow iref=8u range=1) |
| band flatness (dB) | <= 3 | 1.50 (slow iref=12u range=1) |
| input noise at 10 MHz (pA/rtHz) | <= 1.5 | 1.45 (ss_1v62_hot iref=12u range=1) |
| harmonics at 30 nA, 100 kHz (%) | <= 1 | 0.16 (ss_1v62_cold_plow ifull=30n iref=12u range=1) |
| Zt change, 30 nA against the small signal (%) | <= 1 | 0.30 (ss_1v62_cold_plow ifull=30n iref=8u range=1) |
| differential loop phase margin (deg) | >= 45 | 61.3 (slow iref=12u range=1) |
| CMFB phase margin (deg) | >= 55 | 69.5 (ss_1v62_cold_plow iref=8u range=1) |
| servo phase margin (deg) | >= 55 | 58.9 (slow iref=12u range=1) |

Two rows are not met and stand in signoff/pending, so signoff/ctia.toml ends SIGNOFF OPEN: the model's
|Zt| at 10 MHz and its noise at 10 MHz against the transistors (doc/failures.md, F31). Every other row
is met in both ranges; the multi-channel column is not built yet and stands in signoff/pending. The
whole macro's configuration, signoff/ctia_macro.toml, and each block's end SIGNOFF PASS in the same
run. Peaking at RANGE = 0 is 0.73 to 0.89 dB at every corner, against 0.14 to 0.21 dB with the
pseudo-resistor on its schematic: the drawn stack's well junctions still cost most of the margin
(doc/failures.md, F30). At RANGE = 1 it is under 0.4 dB, because the switched compensation damps the
loop more than the pseudo-resistor's bump adds.

## Model

ctia/model.py is the C-TIA transfer function of Schmidt et al. (ICECS 2021, section II) on one side
of the circuit, with the pseudo-resistor's low corner, the capacitance at S besides the MIM units
and the output pole added, and a noise model beside it. The model bench (ctia/model_bench.py, bench
`model` in signoff/ctia.toml) takes every parameter from block simulations at the corner, trims the
part on transistors with the tester's procedure and prints err_pct, the model's departure from the
tester's trimmed Zt at 1 MHz. C_S, the capacitance at S besides the MIM units, comes from the S
node's admittance with M1 carrying no current, so no parameter is read from the drain current that
sets the transistors' Zt. The same bench then runs an .ac and a .noise of the whole macro and
compares the model on three figures that no parameter is taken from: |Zt| at 10 MHz, the low corner
and the input noise at 10 MHz (rows model_zt_10m, model_f_low and model_noise_10m).
doc/datasheet.md lists the parameters, the departures from the paper and the Monte Carlo of the trim,
which draws the trim array's branches and the current gain with the covariance of the mismatch
samples. The model bench's block decks carry the drawn routes' loads, read from the macro's flat
extraction less the blocks' own (the route_*_ff figures it prints), where they carried the estimated
wire loads before the macro was drawn.

The model covers both ranges. The bench runs the OTA's and the S node's block decks a second time with
RANGE = 1, which gives C_1, C_2, C_in and the OTA's bandwidth with the switched compensation on G, and
compares the model's Zt at RANGE = 1 with the tester's reading at the trimmed code (err_r1_pct, row
range1_model_agreement). M1, the sink and R_d are the same in both ranges. The Monte Carlo also reads
each die at RANGE = 1 at code 16 and at its trimmed code.

## Commands

    make sim        the layouts, then every bench at the typical corner with its time
                    (doc/bench-times.md); exits 1 when a bench fails
    make test       what CI runs: pytest, the layouts, then signoff run on each configuration in
                    signoff/, then the pending list
    make layout     every drawn block, then the whole macro and its LEF, from their scripts into
                    build/layout/ (Magic, needs PDK_ROOT)
    make layout-png the layout pictures in doc/layout/, from the built GDS
    make netlists   write the generated netlists again
    make crossings  the benches at the crossings outside CI, into doc/crossings.md
    make model-records  the model bench at tt, slow and fast with 8 mismatch samples each
    make monte-carlo    1000 model dies a corner through the trim, from those records and the
                        function_mismatch samples of `make signoff`
    make datasheet  the curves in doc/plots/ and the tables of doc/datasheet.md (installs matplotlib
                    into build/plot-venv)

`signoff` is a tool this project needs (`signoff help`). Only a run whose last line reads SIGNOFF
PASS is signed off. `make sim` builds the layouts first and exits 1 when a bench fails; on a fresh
clone run it before `make test`. signoff/ctia.toml plants three circuit slips, each drawn in the
layout as well as written in the netlist, so that the two views still match and a row must catch it.
tests/faults/bias_vpr_width.patch sizes and draws the VPR branch's output unit five times too wide, so
the pseudo-resistors' bias is five times its current; `make layout` rebuilds the bias bank from the
patched script, and pseudo_resistance catches it. It moves the model's figures too: on a patched copy the model bench at tt reads Rp 22.6 MOhm and a
low corner of 93.5 kHz, against 131.4 MOhm and 15.0 kHz (`signoff sim signoff/ctia.toml model
--corner tt`, all blocks extracted).
tests/faults/ota_outputs_uncrossed.patch leaves the OTA's outputs uncrossed, in ip/ctia.sp and in the
top cell's G routes, and is caught by g_headroom.
tests/faults/cfb_switch_crossed.patch joins each side's switched units to the other side's X line, in
the array's generator, netlist and via stacks alike; at RANGE = 1 they then feed back to the wrong
input, and range_change_cm catches it (S's common mode 186 mV from VCM at tt, `signoff sim
signoff/ctia.toml rchange --corner tt` on a patched copy). A unit's plate left floating would be the
more likely slip, but it changes Zt alike before and after a range change, so that row can't see it;
range1_zt_trimmed and the tester's RANGE = 1 reading catch it instead (doc/design_review.rst). signoff/ctia_cfb.toml plants a layout slip
(tests/faults/cfb_extra_c2.patch, a fourth C2 unit on side N) that its LVS catches, and
signoff/ctia_macro.toml another (tests/faults/ctia_x_crossed.patch, the two X routes crossed over the
OTA's tail) that the macro's LVS catches. CI is `.ci/run`, which installs what it uses and calls `make test`.

Files: ip/ (one block a file), layout/ (one Magic script a drawn block, ctia.tcl for the whole
macro, and png.py), benches/ (plain
ngspice decks), ctia/ (the trim procedure, its lock-in, the ngspice-backed tester, the model, its
bench and the Monte Carlo of the trim), tests/ (pytest, test inputs in tests/cases/, the planted
faults in tests/faults/), signoff/ (the sign-off configurations, the project's copy of the locked
limits, the pending list), doc/ (datasheet.md with plots.py and its pictures, design_review.rst,
failures.md, crossings.md, bench-times.md, layout pictures).
