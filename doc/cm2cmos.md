# CM2CMOS

CM2CMOS turns a CML pair into a rail-to-rail CMOS level, so that the compressor's outputs can drive
static logic. A pre-stage on a 20I tail (200 uA) takes the input pair to half the standard swing on
low-value rppd loads. Its outputs PN and PP drive a pair on a 12I tail (120 uA) whose loads are a PMOS
current mirror: the diode side D on the switch driven by PN, the output side OUT on the switch driven
by PP. One inverter takes OUT to Y, so Y follows AP.

| Port | Direction | Level |
|---|---|---|
| AP, AN | input | a CML pair, vdd - 0.3 V and vdd |
| Y | output | rail to rail, high when AP is high |
| VBN | input | tail bias from a BIASREF fed 10 uA |
| VDD, VSS | supply | |

With AP high, PN is low and PP high, so most of the converter's tail flows through the output-side
switch and pulls OUT down while the mirror, whose diode now carries little, lets it go. With AP low the
diode side carries the tail and the mirror's copy lifts OUT to VDD. The pre-stage is what makes the
cell fast. Its 200 uA into 1 kOhm loads moves PN and PP in about 25 ps, where DLY1's 40 uA into 7.6 kOhm
took 73 to 98 ps to move a wide pair directly, and the converter's switches see a sharp edge.

| Group | Devices | Fingers, w / l | Gate | Drain |
|---|---|---|---|---|
| pre-stage tail | PT | 20, 2.0 / 2.0 um | VBN | PTAIL |
| pre-stage switches | PSP, PSN | 2 each, 2.0 / 0.13 um | AP, AN | PN, PP |
| pre-stage loads | RPN, RPP | one rppd segment each, 0.5 x 1.7 um | | PN, PP |
| converter tail | CT | 12, 2.0 / 2.0 um | VBN | CTAIL |
| converter switches | CSD, CSO | 4 each, 1.0 / 0.13 um | PN, PP | D, OUT |
| mirror | MD (diode), MC (output) | 4 each, 1.0 / 0.13 um | D | D, OUT |
| inverter | IN, IP | 1 and 2, 1.0 / 0.13 um | OUT | Y |

The pre-stage's switches are mirrored about PT with their gate and drain nets. The converter's
switches and the mirror's two PMOS are matched pairs (`matched` in the description): CSO stands right
of CSD and MC right of MD, each drawn as the mirror image of its partner, so the two of a pair share
their surroundings. NMOS bodies are on VSS and PMOS bodies on VDD. The cell is 209 sites wide and has
57 fingers and two rppd segments.

The converter's switches were a pair mirrored about CT, with PN and PP and D and OUT as its net
pairs, until the router's leg rules (`doc/mismatch.md`). D and OUT cannot be twins: D joins the
mirror's two gates and OUT the inverter, so their trunks differ in length, and with the rules the
description had no solution. As a matched pair the switches stand side by side, CT moves after them,
and the cell narrowed from 227 to 209 sites. PN and PP, the pre-stage's pair, now differ by 3.02 % in
their extracted capacitance (16.81 and 16.31 fF); no row of the specification holds that figure.

## Figures

From the sign-off run of the leg-matched layout (`signoff run signoff/odlay.toml` on the tree of the
leg-matched routing change), on the extracted layout. The pre-stage form's first layout, with the
converter's switches mirrored about CT, gave 246.2 and 264.8 ps, 2.54 and 1.81 GHz and a tail of -1.8
and -8.0 % in the sign-off run of commit a0fdfa9.
`benches/cm2cmos.sp` drives AP and AN from a DLY1 and loads Y with one sg13g2_inv_1. It reads the tail
row as the cell's ground current with AP high, 1.95 ns after the edge, against 32 units, and also prints
it with AP low. A copy of the cell's inverter on the level of the cell's own OUT gives the inverter's
static current in both states, which the ground current cannot tell apart from the tails'.

| Figure | tt | ss | Limit |
|---|---|---|---|
| delay, AP rising to Y rising | 239.2 ps | 260.6 ps | |
| delay, AP falling to Y falling | 187.2 ps | 272.6 ps | |
| cm2cmos_delay, the slower edge | 239.2 ps | 272.6 ps | at most 200 ps |
| cm2cmos_tail, AP high | -2.1 % | -8.1 % | within 10 % |
| ground current against 32 units, AP low | -0.5 % | -4.7 % | |
| cm2cmos_toggle | 2.62 GHz | 1.70 GHz | at least 1 GHz |
| inverter's static current, AP high / low | 1.12 / 0.00 uA | 0.11 / 0.00 uA | |
| tail nodes with AP high, PTAIL / CTAIL | 0.449 / 0.364 V | 0.325 / 0.246 V | |

The delay row is missed by 39 ps at tt and 73 ps at ss and stays open in `signoff/pending`; the
matched converter pair gained 7 ps at tt and lost 8 ps at ss against the first layout. The tail and
toggle rows are met. With AP high at ss the converter's tail node sits at 0.246 V, under the unit
device's Vdsat of 0.302 V, because the diode-side switch keeps its gate at PN's low level and still
carries part of the tail. That costs most of the 8 % of the tail row, not all of it: a review of
commit a0fdfa9 found the DC ground current with AP high at -6.76 % at ss against the bench's -7.96 %
2.15 ns after the edge (-1.07 against -1.78 % at tt). The rest is the fixture's lone BIASREF, still
recovering from the edge's kick (VBN 0.5194 V before the edge, 0.5166 V at 2.15 ns), and the row
errs on the safe side by it (design review P9). `make hand` on the same run found the
ground current with AP high within 1.9 % of twenty units at PTAIL's voltage, twelve at CTAIL's and the
inverter copy's current, each edge within 0.1 ps of a rerun, and Y rail to rail at 0.98 of each toggle
rate and not at 1.25 times it.

## Where the time goes

At ss with the study's wiring load the pre-stage's outputs cross 24 ps after the input, OUT reaches
half the supply 125 to 150 ps after that, and the inverter and its sg13g2_inv_1 load take the rest.
OUT slews with the converter's tail alone, 120 uA against the mirror's gates, the inverter and the
wiring, and a larger tail or wider mirror slows the other edge as much as it speeds this one. The
extracted cell is about 12 ps slower than the schematic with the wiring load at both corners.

## Forms tried on the extracted layout

Three forms from the schematic search below were drawn, extracted and run through
`signoff sim signoff/odlay.toml cm2cmos` on the same DLY1 and BIASREF. The chosen form, the third, is as
fast as the first and keeps two points more of the tail row.

| Form | Pre-stage loads | Extra | Delay, tt / ss | Tail with AP high, tt / ss | Toggle, tt / ss |
|---|---|---|---|---|---|
| p20c12_inv1020 | rppd 0.5 x 2.0 um | | 244.3 / 265.2 ps | -2.3 / -9.4 % | 2.65 / 1.96 GHz |
| p20c12_inv1020_l17_yanchor1x05 | rppd 0.5 x 1.7 um | NMOS 0.5 um from D to CTAIL, gate on Y | 278.5 / 305.6 ps | -0.7 / -6.3 % | 1.76 / 1.59 GHz |
| p20c12_inv1020_l17 (chosen) | rppd 0.5 x 1.7 um | | 246.2 / 264.8 ps | -1.8 / -8.0 % | 2.54 / 1.81 GHz |
| the same, converter switches a matched pair (the leg rules) | rppd 0.5 x 1.7 um | | 239.2 / 272.6 ps | -2.1 / -8.1 % | 2.62 / 1.70 GHz |

The anchor on Y, which held the tail best on the schematic, loads Y and D with its wiring once drawn
and costs 41 ps at ss.

## Forms tried on the schematic

`benches/study_cm2cmos_forms.py` builds each form as a schematic with the kit's models, driven by
copies of the extracted DLY1 and BIASREF of commit 04352da and loading one sg13g2_inv_1, with a wiring
load of 5 fF on each high-impedance node, 2 fF on each inverter output and Y and 3 fF on each tail
node. One run of `python3 benches/study_cm2cmos_forms.py all --workers 8` at that commit gave the table
below (364 runs at tt and ss, about ten minutes). A form holds when its ground current is within 10 %
of its units in both states at both corners, its toggle rate is at least 1.25 GHz, Y is within 10 % of
its rail and the inverter draws at most 1 % of the tails. Every switch, load and inverter has L
0.13 um, every tail is of unit devices and sizes are fingers times W in um.

The search covered what the earlier schematic studies of the plan left open. A source-degenerated
mirror diode (an rppd or a second PMOS under it) raises the tail node but lets the copy side lift OUT's
low level, so the inverter conducts and Y rises late. A cascode on the diode side starves that branch
with AP low, and cascodes on both sides exceed 240 sites. Moving tail units from the converter to the
pre-stage, so that the pre-stage runs on low-value loads, is what paid, and an inverter of 1.0 / 2.0 um
took the last few picoseconds.

| Form | Sizes | Worse edge, ss / tt, with wiring | Toggle, tt / ss | Ground with AP high, tt / ss | Holds |
|---|---|---|---|---|---|
| pre8_half_mirror24 | the best form of the study of tapered forms: pre-stage 8I, switches 2 x 0.8, rppd 1 x l 3.43; 24I pair, switches 8 x 1.0; PMOS mirror 8 x 1.0; inverter 1.0 / 1.5 | 285 / 259 ps | 1.87 / 1.65 GHz | -1.6 / -7.9 % | yes |
| degen_rppd05 | baseline, diode sources on one rppd l 0.5 to VDD | 299 / 292 ps | 1.46 / 1.58 GHz | -0.5 / -6.8 % | no, inverters 4.2 uA with AP high at tt |
| degen_rppd10 | baseline, diode sources on one rppd l 1.0 to VDD | 316 / 312 ps | 1.31 / 1.41 GHz | +0.1 / -6.2 % | no, inverters 5.2 uA with AP high at tt |
| degen_rppd20 | baseline, diode sources on one rppd l 2.0 to VDD | 346 / 354 ps | 1.10 / 1.22 GHz | +1.2 / -5.3 % | no, toggle 1.10 GHz at tt; inverters 7.1 uA with AP high at tt; toggle 1.22 GHz at ss |
| degen_pmos8 | baseline, diode sources on a PMOS 8 x 1.0 with its gate on the diode (a stack) | 349 / 355 ps | 1.10 / 1.22 GHz | +1.0 / -5.5 % | no, toggle 1.10 GHz at tt; inverters 6.8 uA with AP high at tt; toggle 1.22 GHz at ss |
| degen_pmos4 | baseline, diode sources on a PMOS 4 x 1.0 with its gate on the diode (a stack) | 406 / 452 ps | 0.75 / 0.96 GHz | +3.0 / -4.2 % | no, toggle 0.75 GHz at tt; inverters 11.1 uA with AP high at tt; toggle 0.96 GHz at ss |
| cascode_diode8 | baseline, NMOS cascode 8 x 1.0 (gate VDD) between the diode and its switch | 499 / 284 ps | 1.49 / 0.77 GHz | -1.9 / -8.7 % | no, toggle 0.77 GHz at ss |
| cascode_diode4 | baseline, NMOS cascode 4 x 1.0 (gate VDD) between the diode and its switch | no delay | < 0.50 / not run GHz | -2.3 / -9.9 % | no, toggle < 0.50 GHz at tt; inverters 15.1 uA with AP low at tt; Y does not follow AP at ss |
| cascode_both8 | baseline, NMOS cascodes 8 x 1.0 (gate VDD) above both switches | 381 / 318 ps | 1.61 / 1.24 GHz | -1.0 / -8.4 % | no, inverters 4.2 uA with AP high at tt; toggle 1.24 GHz at ss |
| ratio_d4c8 | baseline, mirror diode 4 x 1.0, copy 8 x 1.0 | 330 / 327 ps | 1.22 / 1.30 GHz | +0.4 / -5.9 % | no, toggle 1.22 GHz at tt; inverters 5.8 uA with AP high at tt |
| ratio_d6c8 | baseline, mirror diode 6 x 1.0, copy 8 x 1.0 | 293 / 282 ps | 1.54 / 1.65 GHz | -0.9 / -7.1 % | no, inverters 3.8 uA with AP high at tt |
| ratio_d8c12 | baseline, mirror diode 8 x 1.0, copy 12 x 1.0 | 353 / 335 ps | 1.24 / 1.24 GHz | -0.3 / -6.4 % | no, toggle 1.24 GHz at tt; inverters 5.0 uA with AP high at tt; toggle 1.24 GHz at ss |
| asym_s12 | baseline, diode-side switch 12 x 1.0, output-side 8 x 1.0 | 325 / 312 ps | 1.33 / 1.38 GHz | -0.2 / -6.1 % | no, inverters 5.0 uA with AP high at tt |
| anchor2 | baseline, NMOS 2 x 1.0 from the diode to the converter's tail, gate VDD | 339 / 342 ps | 1.11 / 1.26 GHz | +1.1 / -5.2 % | no, toggle 1.11 GHz at tt; inverters 7.2 uA with AP high at tt |
| anchor4 | baseline, NMOS 4 x 1.0 from the diode to the converter's tail, gate VDD | 416 / 462 ps | 0.68 / 0.91 GHz | +3.5 / -3.8 % | no, toggle 0.68 GHz at tt; inverters 12.3 uA with AP high at tt; toggle 0.91 GHz at ss |
| stack_inv | baseline, inverter NMOS two 1.0 in series | 368 / 267 ps | 2.13 / 1.26 GHz | -2.3 / -7.9 % | yes |
| stack_inv2 | baseline, inverter NMOS two 2.0 in series | 321 / 297 ps | 1.68 / 1.54 GHz | -2.1 / -7.9 % | yes |
| sw15 | baseline, converter switches 8 x 1.5 | 338 / 289 ps | 1.70 / 1.34 GHz | -0.5 / -6.1 % | no, inverters 4.2 uA with AP high at tt |
| sw20 | baseline, converter switches 8 x 2.0 | 404 / 317 ps | 1.56 / 1.08 GHz | +0.3 / -5.2 % | no, inverters 5.4 uA with AP high at tt; toggle 1.08 GHz at ss |
| sw20_m6 | sw20, mirror 6 x 1.0 | 613 / 301 ps | 1.48 / 0.62 GHz | +0.1 / -5.5 % | no, inverters 4.8 uA with AP high at tt; toggle 0.62 GHz at ss |
| sw20_m8x07 | sw20, mirror 8 x 0.7 | 810 / 333 ps | 1.28 / < 0.50 GHz | +0.0 / -5.6 % | no, inverters 4.6 uA with AP high at tt; toggle < 0.50 GHz at ss; inverters 3.7 uA with AP low at ss |
| sw20_pre16 | sw20, pre-stage switches 2 x 1.6 | 384 / 315 ps | 1.59 / 1.16 GHz | +0.5 / -4.8 % | no, inverters 4.9 uA with AP high at tt; toggle 1.16 GHz at ss |
| inv074 | baseline, inverter 0.74 / 1.5 | 308 / 252 ps | 2.00 / 1.49 GHz | -1.9 / -7.9 % | yes |
| inv_p3 | baseline, inverter 1.0 / 2 x 1.5 | 312 / 234 ps | 2.40 / 1.48 GHz | -1.6 / -7.9 % | yes |
| m6 | baseline, mirror 6 x 1.0 | 340 / 237 ps | 2.28 / 1.26 GHz | -1.7 / -8.2 % | yes |
| pre_l29 | baseline, pre-stage rppd l 2.9 | 299 / 260 ps | 1.76 / 1.48 GHz | -0.8 / -6.9 % | no, inverters 3.9 uA with AP high at tt |
| pre_l40 | baseline, pre-stage rppd l 4.0 | 277 / 259 ps | 1.98 / 1.79 GHz | -2.4 / -9.1 % | yes |
| degen05_pre45 | degen_rppd05, pre-stage rppd l 4.5 | 302 / 286 ps | 1.65 / 1.68 GHz | -2.0 / -9.0 % | yes |
| degen10_pre45 | degen_rppd10, pre-stage rppd l 4.5 | 316 / 303 ps | 1.51 / 1.53 GHz | -1.5 / -8.2 % | yes |
| ratio68_pre45 | ratio_d6c8, pre-stage rppd l 4.5 | 297 / 278 ps | 1.74 / 1.74 GHz | -2.4 / -9.4 % | yes |
| sw15_pre45 | sw15, pre-stage rppd l 4.5 | 320 / 293 ps | 1.89 / 1.56 GHz | -2.0 / -7.8 % | yes |
| anchor2_pre45 | anchor2, pre-stage rppd l 4.5 | 348 / 341 ps | 1.22 / 1.28 GHz | +0.1 / -6.0 % | no, toggle 1.22 GHz at tt; inverters 5.1 uA with AP high at tt |
| degen05_pre55 | degen_rppd05, pre-stage rppd l 5.5 | 306 / 285 ps | 1.78 / 1.76 GHz | -3.2 / -11.8 % | no, ground -11.8 % with AP high at ss; ground at DC -10.3 % with AP high at ss |
| degen10_pre55 | degen_rppd10, pre-stage rppd l 5.5 | 319 / 301 ps | 1.65 / 1.61 GHz | -2.7 / -10.8 % | no, ground -10.8 % with AP high at ss |
| ratio68_pre55 | ratio_d6c8, pre-stage rppd l 5.5 | 300 / 277 ps | 1.87 / 1.81 GHz | -3.5 / -12.2 % | no, ground -12.2 % with AP high at ss; ground at DC -10.5 % with AP high at ss |
| sw15_pre55 | sw15, pre-stage rppd l 5.5 | 318 / 298 ps | 2.04 / 1.72 GHz | -3.2 / -10.1 % | no, ground -10.1 % with AP high at ss |
| anchor2_pre55 | anchor2, pre-stage rppd l 5.5 | 358 / 347 ps | 1.26 / 1.30 GHz | -0.7 / -6.8 % | no, inverters 3.8 uA with AP high at tt |
| p12c20 | pre-stage 12I, switches 2 x 1.2, rppd l 3.43; 20I pair, switches 8 x 1.0; mirror 8 x 1.0 | 280 / 256 ps | 2.00 / 1.96 GHz | -3.1 / -10.4 % | no, ground -10.4 % with AP high at ss |
| p12c20_d6 | p12c20, mirror diode 6 x 1.0, copy 8 x 1.0 | 295 / 272 ps | 1.76 / 1.68 GHz | -2.6 / -9.4 % | yes |
| p12c20_rppd05 | p12c20, diode sources on one rppd l 0.5 | 298 / 278 ps | 1.72 / 1.66 GHz | -2.3 / -9.3 % | yes |
| p12c20_l26 | p12c20, pre-stage rppd l 2.6 | 279 / 261 ps | 1.79 / 1.85 GHz | -1.7 / -7.6 % | yes |
| p16c16 | pre-stage 16I, switches 2 x 1.6, rppd l 2.6; 16I pair, switches 6 x 1.0; mirror 6 x 1.0 | 265 / 243 ps | 2.02 / 2.02 GHz | -2.8 / -10.2 % | no, ground -10.2 % with AP high at ss |
| p16c16_d4 | p16c16, mirror diode 4 x 1.0, copy 6 x 1.0 | 285 / 264 ps | 1.74 / 1.66 GHz | -2.1 / -8.9 % | yes |
| p16c16_l20 | p16c16, pre-stage rppd l 2.0 | 267 / 248 ps | 1.83 / 1.92 GHz | -1.7 / -7.6 % | yes |
| p16c16_l23 | p16c16, pre-stage rppd l 2.3 | 265 / 245 ps | 1.94 / 1.96 GHz | -2.3 / -8.8 % | yes |
| p16c16_sw15 | p16c16, converter switches 6 x 1.5 | 283 / 264 ps | 1.85 / 1.92 GHz | -2.1 / -8.0 % | yes |
| p16c16_sw8 | p16c16, converter switches 8 x 1.0 | 278 / 257 ps | 1.94 / 1.96 GHz | -2.4 / -8.8 % | yes |
| p16c16_m8 | p16c16, mirror 8 x 1.0 | 284 / 258 ps | 1.87 / 1.79 GHz | -2.8 / -10.0 % | no, ground -10.0 % with AP high at ss |
| p20c12 | pre-stage 20I, switches 2 x 2.0, rppd l 2.0; 12I pair, switches 4 x 1.0; mirror 4 x 1.0 | 260 / 240 ps | 2.04 / 2.11 GHz | -2.2 / -9.4 % | yes |
| p20c12_l17 | p20c12, pre-stage rppd l 1.7 | 262 / 244 ps | 1.94 / 1.94 GHz | -1.7 / -7.9 % | yes |
| p20c12_sw15 | p20c12, converter switches 4 x 1.5 | 269 / 253 ps | 1.89 / 1.98 GHz | -1.7 / -7.4 % | yes |
| p20c12_d3 | p20c12, mirror diode 3 x 1.0, copy 4 x 1.0 | 273 / 254 ps | 1.78 / 1.74 GHz | -1.9 / -8.6 % | yes |
| p20c12_rppd05 | p20c12, diode sources on one rppd l 0.5 | 268 / 250 ps | 1.83 / 1.81 GHz | -2.0 / -8.8 % | yes |
| p20c12_inv | p20c12, inverter 0.74 / 1.12 | 268 / 245 ps | 1.81 / 1.79 GHz | -2.3 / -9.4 % | yes |
| p24c8 | pre-stage 24I, switches 3 x 1.6, rppd l 1.6; 8I pair, switches 3 x 1.0; mirror 3 x 1.0; inverter 0.74 / 1.12 | 302 / 278 ps | 1.59 / 1.59 GHz | -1.7 / -7.5 % | yes |
| p16c16_l20_d5 | p16c16, pre-stage rppd l 2.0, mirror diode 5 x 1.0, copy 6 x 1.0 | 277 / 259 ps | 1.68 / 1.70 GHz | -1.4 / -7.2 % | yes |
| p16c16_l20_inv | p16c16, pre-stage rppd l 2.0, inverter 0.74 / 1.12 | 278 / 257 ps | 1.65 / 1.63 GHz | -1.9 / -7.7 % | yes |
| base_yanchor1x05 | pre8_half_mirror24, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 281 / 265 ps | 1.76 / 1.65 GHz | -1.0 / -7.0 % | no, inverters 3.6 uA with AP high at tt |
| base_yanchor1x10 | pre8_half_mirror24, NMOS 1 x 1.0 from the diode to the converter's tail, gate Y | 287 / 272 ps | 1.66 / 1.65 GHz | -0.3 / -6.2 % | no, inverters 4.7 uA with AP high at tt |
| base_yanchor2x10 | pre8_half_mirror24, NMOS 2 x 1.0 from the diode to the converter's tail, gate Y | 301 / 284 ps | 1.51 / 1.61 GHz | +0.8 / -5.1 % | no, inverters 6.5 uA with AP high at tt |
| base_oanchor1x05 | pre8_half_mirror24, NMOS 1 x 0.5 from the diode to the converter's tail, gate OUT | 287 / 262 ps | 1.87 / 1.65 GHz | -1.6 / -7.9 % | yes |
| p16c16_l20_yanchor1x05 | p16c16_l20, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 274 / 254 ps | 1.76 / 1.78 GHz | -0.9 / -6.5 % | yes |
| p16c16_l20_yanchor1x10 | p16c16_l20, NMOS 1 x 1.0 from the diode to the converter's tail, gate Y | 281 / 260 ps | 1.66 / 1.68 GHz | -0.0 / -5.6 % | no, inverters 4.2 uA with AP high at tt |
| p16c16_l20_yanchor2x10 | p16c16_l20, NMOS 2 x 1.0 from the diode to the converter's tail, gate Y | 294 / 272 ps | 1.54 / 1.51 GHz | +1.3 / -4.5 % | no, inverters 6.7 uA with AP high at tt |
| p16c16_l20_oanchor1x05 | p16c16_l20, NMOS 1 x 0.5 from the diode to the converter's tail, gate OUT | 272 / 253 ps | 1.83 / 1.92 GHz | -1.7 / -7.7 % | yes |
| p20c12_yanchor1x05 | p20c12, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 266 / 245 ps | 1.94 / 1.96 GHz | -1.2 / -7.1 % | yes |
| p20c12_yanchor1x10 | p20c12, NMOS 1 x 1.0 from the diode to the converter's tail, gate Y | 272 / 251 ps | 1.83 / 1.81 GHz | -0.0 / -5.5 % | no, inverters 3.5 uA with AP high at tt |
| p20c12_yanchor2x10 | p20c12, NMOS 2 x 1.0 from the diode to the converter's tail, gate Y | 285 / 261 ps | 1.70 / 1.63 GHz | +1.6 / -4.1 % | no, inverters 7.0 uA with AP high at tt |
| p20c12_oanchor1x05 | p20c12, NMOS 1 x 0.5 from the diode to the converter's tail, gate OUT | 267 / 247 ps | 2.02 / 2.07 GHz | -2.3 / -9.4 % | yes |
| p20c12_inv1020 | p20c12, inverter 1.0 / 2.0 | 249 / 231 ps | 2.43 / 1.98 GHz | -2.2 / -9.4 % | yes |
| p20c12_inv1520 | p20c12, inverter 1.5 / 2.0 | 260 / 243 ps | 2.18 / 2.16 GHz | -2.1 / -9.4 % | yes |
| p20c12_pre16 | p20c12, pre-stage switches 2 x 1.6 | 259 / 239 ps | 2.04 / 2.11 GHz | -2.6 / -9.8 % | yes |
| p20c12_sw5 | p20c12, converter switches 5 x 1.0 | 265 / 247 ps | 1.98 / 2.07 GHz | -2.0 / -8.4 % | yes |
| p20c12_m5 | p20c12, mirror 5 x 1.0 | 275 / 252 ps | 1.89 / 1.87 GHz | -2.2 / -9.2 % | yes |
| p18c14 | pre-stage 18I, switches 2 x 1.8, rppd l 2.2; 14I pair, switches 5 x 1.0; mirror 5 x 1.0 | 261 / 241 ps | 2.00 / 2.04 GHz | -2.4 / -9.4 % | yes |
| p20c12_l17_yanchor1x05 | p20c12, pre-stage rppd l 1.7, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 269 / 250 ps | 1.83 / 1.94 GHz | -0.8 / -6.3 % | yes |
| p20c12_sw15_yanchor1x05 | p20c12, converter switches 4 x 1.5, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 276 / 259 ps | 1.79 / 1.96 GHz | -1.0 / -6.3 % | yes |
| p20c12_inv1020_yanchor1x05 | p20c12, inverter 1.0 / 2.0, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 254 / 236 ps | 2.30 / 2.02 GHz | -1.2 / -7.1 % | yes |
| p20c12_inv1020_l17 | p20c12, inverter 1.0 / 2.0, pre-stage rppd l 1.7 | 253 / 235 ps | 2.33 / 1.81 GHz | -1.7 / -7.9 % | yes |
| p20c12_inv1020_l17_yanchor1x05 | p20c12, inverter 1.0 / 2.0, pre-stage rppd l 1.7, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 256 / 239 ps | 2.18 / 1.85 GHz | -0.7 / -6.3 % | yes |
| p20c12_inv0720 | p20c12, inverter 0.74 / 2.0 | 258 / 225 ps | 2.68 / 1.83 GHz | -2.3 / -9.4 % | yes |
| p20c12_inv1030 | p20c12, inverter 1.0 / 2 x 1.5 | 260 / 226 ps | 2.65 / 1.81 GHz | -2.2 / -9.4 % | yes |
| p16c16_l20_inv1020_yanchor1x05 | p16c16, pre-stage rppd l 2.0, inverter 1.0 / 2.0, NMOS 1 x 0.5 from the diode to the converter's tail, gate Y | 259 / 242 ps | 2.07 / 1.96 GHz | -0.9 / -6.5 % | yes |
| p20c12_inv1020_stack | p20c12, inverter NMOS two 2.0 in series, PMOS 2.0 | 295 / 278 ps | 2.16 / 1.79 GHz | -2.3 / -9.4 % | yes |
| p20c12_inv1020_l17_yanchor1x05_stack | p20c12_inv1020_l17_yanchor1x05 with the inverter's NMOS two 2.0 in series | 304 / 288 ps | 1.96 / 1.68 GHz | -1.1 / -6.4 % | yes |
| p16c16_l20_kick2 | p16c16_l20, PMOS capacitor 2 x 2.0 from PP to the diode | 270 / 251 ps | 1.83 / 1.92 GHz | -1.7 / -7.6 % | yes |
| p16c16_l20_kick4 | p16c16_l20, PMOS capacitor 4 x 2.0 from PP to the diode | 273 / 253 ps | 1.83 / 1.89 GHz | -1.7 / -7.6 % | yes |
| p16c16_l20_kick8 | p16c16_l20, PMOS capacitor 8 x 2.0 from PP to the diode | 279 / 257 ps | 1.83 / 1.89 GHz | -1.7 / -7.6 % | yes |
| p20c12_kick2 | p20c12, PMOS capacitor 2 x 2.0 from PP to the diode | 263 / 243 ps | 2.02 / 2.11 GHz | -2.2 / -9.4 % | yes |
| p20c12_kick4 | p20c12, PMOS capacitor 4 x 2.0 from PP to the diode | 266 / 245 ps | 2.02 / 2.11 GHz | -2.2 / -9.4 % | yes |
| p20c12_kick8 | p20c12, PMOS capacitor 8 x 2.0 from PP to the diode | 271 / 248 ps | 2.02 / 2.09 GHz | -2.2 / -9.4 % | yes |
