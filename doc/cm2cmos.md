# CM2CMOS

CM2CMOS turns a CML pair into a rail-to-rail CMOS level, so that the compressor's outputs can drive
static logic. An NMOS pair on a 2I tail (20 uA) steers the current into one of two latch nodes, LN and
LP, each loaded by a diode-connected PMOS and by a PMOS whose gate is the other node. This is the output
latch of Section IV of the reference paper. Two inverters then take LP to Y, so Y follows AP.

| Port | Direction | Level |
|---|---|---|
| AP, AN | input | a CML pair, vdd - 0.3 V and vdd |
| Y | output | rail to rail, high when AP is high |
| VBN | input | tail bias from a BIASREF fed 10 uA |
| VDD, VSS | supply | |

With AP high the tail current flows through LN's diode, which holds LN one PMOS Vsg below VDD, while
LP's cross-coupled PMOS (gate at LN) pulls LP up to VDD. The cross-coupled devices are weaker than the
diodes (0.5 um against 0.7 um), so the tail can still pull the high node down when the input turns. The
first inverter drives YB from LP and the second drives Y from YB.

| Group | Devices | Fingers, w / l | Gate | Drain |
|---|---|---|---|---|
| tail | XT1, XT2 | one each, 2.0 / 2.0 um | VBN | TAIL |
| switches | XSP, XSN | one each, 1.0 / 0.13 um | AP, AN | LN, LP |
| diode loads | XDN, XDP | one each, 0.7 / 0.13 um | LN, LP | LN, LP |
| cross-coupled loads | XCN, XCP | one each, 0.5 / 0.13 um | LP, LN | LN, LP |
| first inverter, NMOS | XI1N | one, 0.3 / 0.13 um | LP | YB |
| first inverter, PMOS | XI1P1 to XI1P4 | four, 0.3 / 0.13 um | LP | YB |
| second inverter, NMOS | XI2N | one, 0.3 / 0.13 um | YB | Y |
| second inverter, PMOS | XI2P1 to XI2P3 | three, 0.3 / 0.13 um | YB | Y |

The sources of the tail are on VSS, those of the switches on TAIL and those of every PMOS on VDD. NMOS
bodies are on VSS and PMOS bodies on VDD. The cell has 17 fingers.

## Figures

From `signoff sim signoff/odlay.toml cm2cmos biasref --schematic` at commit b5c3551, on the schematic
with no wiring. `benches/cm2cmos.sp` drives AP and AN from a DLY1 and loads Y with one sg13g2_inv_1.

| Figure | tt | ss | Limit |
|---|---|---|---|
| delay, AP rising to Y rising | 282.9 ps | 395.7 ps | |
| delay, AP falling to Y falling | 366.6 ps | 379.5 ps | |
| cm2cmos_delay, the slower edge | 366.6 ps | 395.7 ps | at most 200 ps |
| cm2cmos_tail | -0.7 % | -5.3 % | within 10 % |
| cm2cmos_toggle | 2.02 GHz | 1.46 GHz | at least 1 GHz |
| duty cycle of Y at the toggle limit | 62 % | 33 % | |
| static current of the first inverter, AP low | 2.0 uA | 0.14 uA | |

The delay row is missed by nearly a factor of two at both corners, before any wiring, and it stays open
in `signoff/pending`. The tail and toggle rows are met. `python3 tests/hand/cm2cmos.py` on that run's
`values.csv` found the tail within two units of the biasref bench, each edge within 0.1 ps of a rerun
that reads the crossings from the waveform, and Y rail to rail at 0.98 of each toggle rate and not at
1.25 times it.

The bench reads the tail current as the DUT's ground current with AP high. LP then sits at VDD and YB at
VSS, so neither inverter conducts. The static current is the extra ground current with AP low. The
toggle rate is the highest input rate at which Y comes within 10 % of each rail over the last two of 16
periods. Near the limit Y takes about ten periods to settle. With the last two of six periods, the hand
check found Y still rail to rail at 1.25 times the printed rate at tt. The kit's sg13g2_inv_1 needs no
include, because signoff takes it from the kit's standard-cell SPICE like any other cell that a deck
names (the run lists it among the schematics it used).

## Levels and the first inverter

LP never reaches VSS, so the first inverter's threshold must lie between LP's low level and VDD at every
corner, and with AP low its NMOS conducts. The first inverter has four times the PMOS width of its NMOS
to lift its threshold above the low level. The levels come from a rerun of the tt and ss decks of
the run above with a control section that prints them, and the thresholds from a DC sweep of the first
inverter alone with the same models. The fast corner is the kit's (ff, 1.32 V, -40 C), from ngspice on a
copy of the tt deck with mos_ff, res_bcs, -40 C and 1.32 V. It is no sign-off corner, but it is where
the margin is least.

| | tt | ss | fast |
|---|---|---|---|
| LP low level | 0.508 V | 0.370 V | 0.667 V |
| first inverter's threshold | 0.644 V | 0.580 V | 0.719 V |
| threshold less low level | 0.136 V | 0.210 V | 0.052 V |
| YB with AP low | 1.19 V | 1.08 V | 1.23 V |
| static current, AP low | 2.0 uA | 0.14 uA | 16.9 uA |
| TAIL with AP high | 0.442 V | 0.308 V | 0.590 V |

The low level is VDD less one PMOS Vsg, so it rises with the supply one for one, while the threshold
rises more slowly. At the fast corner the margin is 52 mV and the first inverter draws almost as much as
the tail. The slower edge there is 437 ps and the toggle rate 1.10 GHz. A swing with more room below the
threshold is not to be had at ss, because TAIL sits only 8 mV above the 0.3 V where the unit current row
starts, and a smaller diode would pull LP and TAIL lower.

## Where the time goes

The crossings of each stage in the same reruns, with LP taken at the first inverter's threshold and YB
and Y at half the supply:

| Stage | Y rising, tt | Y rising, ss | Y falling, tt | Y falling, ss |
|---|---|---|---|---|
| input crossing to LP at the threshold | 109 ps | 152 ps | 152 ps | 126 ps |
| first inverter | 117 ps | 162 ps | 124 ps | 144 ps |
| second inverter | 58 ps | 82 ps | 90 ps | 110 ps |

LP is moved by at most the tail current, and near each end of its swing only by a PMOS with little
overdrive, so its edges are slow and they end close to the first inverter's threshold. The first
inverter therefore switches slowly and hands a slow edge on to the second. A larger first inverter loads
LP more than it gains.

## How the sizes were chosen

Each row below is a run of the same command with the CDL edited to the sizes given, and the fast column
is the run at the kit's fast corner described above. Sizes not named are those of the row before.

| Step | Sizes | tt rise / fall | ss rise / fall | toggle tt / ss | fast corner |
|---|---|---|---|---|---|
| S1 | switches 1.0 um, diodes 0.5 um, cross-coupled 0.3 um, first inverter NMOS 0.3 um and PMOS 2 x 1.0 um, second inverter NMOS 0.74 um and PMOS 1.0 um | 381 / 285 ps | 562 / 281 ps | 1.40 / 0.92 GHz | works, 12.0 uA static |
| S2 | first inverter NMOS 0.15 / 0.5 um and PMOS 0.6 um, second inverter NMOS 0.4 um and PMOS 0.6 um | 300 / 315 ps | 469 / 312 ps | 2.04 / 1.14 GHz | works, 11.2 uA |
| S3 | switches 1.0 / 0.15 um, diodes 0.6 um, first inverter NMOS 0.4 um and PMOS 0.5 um, second inverter NMOS 0.3 um and PMOS 2 x 0.3 um | 225 / 358 ps | 353 / 354 ps | 1.63 / 1.58 GHz | fails, Y stays at 0.89 V with AP low |
| S4 | tail of four units, switches 1.0 / 0.13 um, diodes 2 x 0.6 um, cross-coupled 0.8 um, first inverter NMOS 0.5 um and PMOS 3 x 0.6 um, second inverter NMOS 0.5 um and PMOS 2 x 0.75 um | 247 / 295 ps | 345 / 308 ps | 2.80 / 1.66 GHz | works, 23.1 uA |
| S5 | the cell as committed | 283 / 367 ps | 396 / 380 ps | 2.02 / 1.46 GHz | works, 16.9 uA |

S1 gave the second inverter the kit inverter's sizes and the first a wide PMOS. The first inverter
loaded LP, and at ss the rising edge took 562 ps and the toggle rate fell under 1 GHz. A
smaller first inverter (S2) helped both. A local search over every group's widths, finger counts and
lengths, using a copy of the bench outside the repository at tt and ss, found nothing under about 350 ps
at ss. S3 is its best, but its first inverter's threshold falls below LP's low level at the fast
corner, where Y no longer goes low. The same search with Y also required right at the fast corner gave
387 ps at ss with 0.8 um switches, but with TAIL at 0.293 V. S5 takes 1.0 um switches instead, which
keep TAIL above 0.3 V at ss for 9 ps more. S4 doubles the tail, with larger loads and inverters, and
gains only about 50 ps at ss.
We take this to mean that the loads' speed at a given swing is set by their overdrive rather than by
their current. Sizing alone will not bring a 2I tail with these loads to the 200 ps row, so the row
needs a change of circuit or of its limit, which is left open here.

## On the extracted layout

ODLAY draws the cell in 40 sites (`cells/CM2CMOS.toml`): the pair is mirrored about its tail, and the
latch loads and the inverters' PMOS stand in the NWell band in the order diode, cross-coupled,
cross-coupled, diode. It passes drc, lvs, pex, lef, abutment and logic at tt and ss in the sign-off run,
and sits in CENTRAL4 and in the routed block. Its extracted netlist carries about 5 fF of wiring on LP
and 1.2 fF between LN and LP, against a few femtofarads of gates, and 20 uA moves that charge slowly.
These figures are from `signoff sim signoff/odlay.toml cm2cmos biasref` on the extracted netlist at
commit c9d1738.

| Figure | tt | ss | Limit |
|---|---|---|---|
| delay, Y rising / falling | 540.0 / 719.1 ps | 777.2 / 754.2 ps | |
| cm2cmos_delay | 719.1 ps | 777.2 ps | at most 200 ps |
| cm2cmos_tail | -0.6 % | -5.2 % | within 10 % |
| cm2cmos_toggle | 0.95 GHz | 0.78 GHz | at least 1 GHz |
| duty cycle of Y at the toggle limit | 69 % | 31 % | |
| static current, AP low | 2.0 uA | 0.11 uA | |

The bench first read its levels and currents 0.95 ns after each edge, in a 0.5 GHz period. The
extracted cell had not settled there at ss, and the tail read +28.6 % (sign-off run of adc887a). The
first period is now 4 ns long and the reads come 1.95 ns after each edge; the delays are taken from
the same edges as before. The schematic figures above are from the older bench. `tests/hand/cm2cmos.py`
passes on this run.

The delay and toggle rows stay open in `signoff/pending`. A second search, with the same bench on the
schematic outside the repository, tried other forms at 4I and 8I: a PMOS current mirror with one or two
inverters, and a push-pull output from three mirrors, with and without weak cross-coupling. The best
was the push-pull form at 8I (27 fingers), at 142 and 147 ps on the schematic at tt and ss, but with the
tail node at 0.22 V at ss, below the unit current's range, and 36 to 60 uA of static current with AP
low. Given that the extracted layout about doubles the delay of this cell, none of them would meet
200 ps either. Its input capacitance matters too: with three 2 um switches the DLY1 that drives the
bench took 92 ps at ss to move its differential 0.15 V past the crossing, against about 30 ps with one
1.6 um finger.
