# Characterisation

`odlay characterise` turns the extracted netlist of every row cell into Liberty at the two corners
of the specification and into the cells' Verilog models. It runs ngspice in batch mode on
`build/extracted/NAME.spice`, the netlist that `signoff extract` writes and that signoff itself
simulates, so the tables describe the layout and not the schematic.

    target/release/odlay characterise [--cells DIR] [--out DIR] [--jobs N] [CELL ...]
    make lib          # characterise into build/lib and build/verilog, one ngspice run a worker
    make lib-copy     # after a change to a cell: commit lib/*.lib and cells/{DLY1,CM42_COUT,CM2CMOS}.v

| Corner | Models | Supply | Temperature | File |
|---|---|---|---|---|
| tt | mos_tt, res_typ | 1.2 V | 25 C | `lib/odlay_tt_1p20V_25C.lib` |
| ss | mos_ss, res_wcs | 1.08 V | 125 C | `lib/odlay_ss_1p08V_125C.lib` |

Every ngspice run uses one thread and a folder of its own under `build/characterise/CORNER/CELL/`,
and the runs of a corner are spread over `--jobs` workers. A run that prints an error or warning
line, converges only by ngspice's fallbacks (gmin or source stepping that failed, the transient
operating point, a time step too small), or leaves a waveform in which an output does not cross
its thresholds fails the corner. The error names the cell, the corner and the point (the switching
pair, the other pairs' code, the slew and the load), and no Liberty is written for that corner; an
older file of that corner is deleted. The same netlists give the same bytes, so signoff's `rebuilt`
check compares the committed Liberty and models with the ones just built.

## How the cells are driven

Each cell sits in the fixture that signoff uses: a BIASREF fed with 10 uA sets VBN. In the runs of
the tables the BIASREF sits on a node of its own and an ideal buffer copies its level onto the cell's
VBN. Each edge kicks the bias line through the gates of the tails, and a lone BIASREF takes tens of
nanoseconds to recover from that, which a block's bias line, loaded by every cell of the block, does
not feel. In CM2CMOS's 32 units the recovery moved the supply current by about 3 uA over 40 ns and
landed in the energy of each edge, by an amount that depended on the window. The cell has a supply
source of its own, so its power is read apart from the fixture's. A 1 on an input pair is
P at vdd and N at vdd - 0.3 V. The switching pair moves as two complementary straight ramps that
cross at the same instant, and the table's input slew is the 20 to 80 % time of that ramp, so the
full ramp lasts slew / 0.6. Every output pin carries the table's load, both legs of a differential
output alike. One run holds the input's rising edge and then its falling edge, each followed by
3 ns to settle, with a time step of at most 2 ps.

| Figure | How it is measured |
|---|---|
| delay | from the input's 50 % crossing to the output's, where a differential output's 50 % is the middle of its own settled levels and a CMOS output's is vdd / 2 |
| slew | 20 to 80 % of the same levels |
| slowest side state | every code of the other pairs that sensitises the arc is run at slew index 0 and load index 1, and the table is made from the code whose delay is greatest, per arc, output pin and edge |
| pin capacitance | charge into the pin over its 0.3 V swing, the mean over the reference runs of both edges |
| VBN and IREF capacitance | the imaginary part of the pin's admittance at 1 MHz over the angular frequency, with an AC probe in series with the pin's driver (BIASREF's pins take an AC current instead) |
| leakage | the cell's own supply power at every legal code, with `when`, and their mean as `cell_leakage_power` |
| internal energy | energy from the cell's supply over the edge's window, less the static power over it, less C vdd^2 for each output pin that rises, shared equally between the output pins that switch |

The tables are 5 by 5, over input slews of 20, 50, 120, 250 and 500 ps and loads of 2, 5, 10, 20
and 40 fF. Run on the routed block (`openroad -exit block/loads.tcl` after `make block`, with the
kit's RC rules for the wires and the tt Liberty), the row cells of the dense block of 67 cells met
loads of 0.7 to 31.0 fF and input slews of 100 to 316 ps on commit a0fdfa9. The grid spans them
but for a CM2CMOS whose Y drives only a port of the block (0.7 fF), under the least load, where a
timing analysis extrapolates. The first block of ten cells met 1.9 to 10.1 fF and 101 to 204 ps. The delay of a CML stage
against its input slew bends where the slew reaches the output's own time constant, which lies
between the second and third slews. signoff's arcs check found bends there too and judged the
tables at them.

The energy needs a word. A CML stage draws its tail current whatever it does, and the charge that
lifts one output's load comes back from the other output's load into the tail, so the supply
delivers almost nothing beyond its static current in an edge. A power analysis adds half of C vdd^2
for each toggle of each output pin on top of the Liberty's internal energy, so the internal energy
is negative, about C vdd^2 / 2 a pin, and the sum of the two comes to what the supply really gave.
Both legs of a differential output switch in the same edge, which is why the edge's energy is
shared between them. Otherwise a power analysis, which sums the internal energy of every pin that
toggles, would count it twice.

## The Liberty form of a differential cell

This is the form that signoff was found to accept in a probe on DLY1 on this machine, and the form
we write.

| Choice | Reason |
|---|---|
| each leg a plain pin: AP and AN inputs, YP with function "AP" and YN with function "AN" | signoff, OpenSTA and Yosys read a leg as a pin of its own; `complementary_pin` is ignored by all three |
| one positive_unate arc a leg, AP to YP and AN to YN | the legs switch together, so an arc from each input leg to its own output leg is the path that a timing analysis follows; the N leg's function is the dual of the P leg's (for CM42_COUT the majority of the N legs) |
| no bundles | OpenSTA 3.1.0 listed a bundled pin twice and aborted in report_checks |
| input thresholds at 50 % of the levels, output thresholds at 50 %, slews at 20 and 80 % | signoff places input thresholds at shares of the configured `levels`, and accepts an output threshold between the share of the rails and the share of the output's own swing; at 50 % of the output's swing both agree |
| voltage_map and pg_pin for VDD and VSS | signoff compares the pins with the LEF and needs the supplies declared |
| VBN an input pin with its capacitance | every input must have a capacitance; VBN is the bias line that a block straps to BIASREF |
| TAP, FILL and BIASREF as Liberty cells with pins and capacitances, VBN inout as in their LEF | every cell of the library must be in each corner's Liberty; their benches stand in for arcs |
| no `when` on the arcs | each table already holds the slowest side state, which is what signoff asks an arc without `when` to be |
| `max_capacitance` 0.04 pF on outputs and `max_transition` 0.5 ns on signal inputs | a timing analysis flags a load or slew beyond the tables instead of extrapolating |
| energy tables on a template whose slew axis is `input_transition_time`, as the kit's Liberty has it; the delay and slew tables keep `input_net_transition` | OpenSTA 3.1.0 and OpenROAD abort `report_power` with "unsupported table axes" on an energy table over `input_net_transition`, and signoff's liberty check runs no power report (design review P1) |

The Verilog models `cells/DLY1.v`, `cells/CM42_COUT.v` and `cells/CM2CMOS.v` are generated from the
description's function and the Liberty's tables (`build/verilog/`, committed by `make lib-copy`).
Each specify delay is the tt table's value at the reference point, moved where needed into the range
that signoff's liberty check accepts at both corners (0.95 of the least to 1.05 of the greatest
table value), in whole picoseconds rounded toward the inside of that range, as the model prints
three decimals of a nanosecond. CM2CMOS's falling delay needed the range on the Liberty of commit
a0fdfa9: its tt value lay under 0.95 of the ss table's least, 0.2143 ns, and printed at three
decimals as 0.214 ns it lay outside, which a review found (design review P3). On the Liberty of the
leg-matched routing change its falling delay is 0.223 ns, against 0.95 of the ss least, 0.2229 ns.

## What signoff judges, and what stands in

signoff's `liberty` check reads the files with OpenSTA and Yosys and compares pins, area, senses and
specify delays. Its `arcs` check simulates each table again at slew index 0 and load index 1, at the
bends it finds and at other points, and compares pin capacitance, leakage and energy within a
factor of 1.35. Two of its items cannot judge these cells fully as the Liberty defines them.

- The leakage item sums every source of its deck, so it counts the BIASREF fixture and its 10 uA
  reference, about 12 uW at tt, with the cell's own power. Every cell draws enough for that to stay
  inside the factor now (CM2CMOS 380 uW), but the first CM2CMOS, at 24 to 26 uW, missed, and its
  items stood in `signoff/pending` with a reason that started with 'tool:'. The spot check below
  measures the cell's own power again.
- The energy item gives each leg of a differential output the whole energy of an edge in which
  both legs switch. It passed DLY1's tables at half its own figure (-2.89 fJ against -5.79 fJ at
  tt, slew 20 ps, load 2 fF), so it does not tell the shared energy from the whole. The first
  CM2CMOS, with a single output, agreed within 0.2 % (17.74 against 17.72 fJ). The spot check
  compares the energy of one point of every cell against a second deck.

The bias pins' capacitances are not simulated by signoff at all. `tests/hand/bias_pin.py` (run by
`make hand`) takes charge over a 20 mV step on VBN in a second simulation. On the run of this change
it gave 135.4 and 976.5 fF at tt for DLY1 and CM42_COUT, against 134.5 and 971.5 fF in the
Liberty, within its 10 % tolerance.

The Liberty spot check (`make spot`, `tests/spot/liberty_spot.py`) writes a deck of its own, finds
the slowest side state itself from the Liberty's function, and measures again the opposite corner
of the grid (slew index 4 at load index 4) of the first arc of every cell with arcs, at both corners
and on both edges. Delay and slew must agree within 5 % or 2 ps, the internal energy within 5 % or
0.2 fJ, and the leakage of every state within 5 %. On the Liberty of this change it passed 60 items
in 15 s on four workers. The delays agreed within 0.2 ps and the slews within 0.31 ps, the energies
within 0.103 fJ (CM2CMOS's fall at ss, against an allowance of 0.219 fJ) and the leakage within
1 nW. A copy of the Liberty with DLY1's rise_power halved at tt and one leakage value of CM42_COUT
changed failed on exactly those two items.

The spot check shares the characteriser's definitions (thresholds, the settled power after an edge
as the static power, C vdd^2 at the rail), so an error in a definition would pass both. It measures
one arc a cell, so the N legs and CM42_COUT's X1 and X2 arcs rest on signoff's own points. CM2CMOS's
energy at ss still creeps by about 0.05 fJ for each further nanosecond of window, which is why the
spot check's longer window reads 2.4 % more than the characteriser's 3 ns.

`make power` (`block/power.py`) runs OpenSTA's `report_power` on the block's netlist,
`block/central.v`, with each committed Liberty file, every signal input switching once a
nanosecond and IREF and VBN held. It fails on an error or critical line, on a report without its
total line, and on a missing tool or file, because OpenSTA exits 0 after such a critical error. Its
tests compare the leakage of the report with the cells' `cell_leakage_power` summed by hand over the
instances, and the switching power at twice the input rate with the power at once the rate. On the
Liberty of the leg-matched routing change it gave 8.880 mW at tt (8.840 mW leakage, -0.654 mW
internal, 0.696 mW switching) and 7.670 mW at ss; the internal and switching parts nearly cancel,
as the section on energy above says they should.

## What the tables do not show

- **An input driven by a CML output.** The tables are made with straight input ramps. A CML output's
  edge ends in a slow exponential tail, and a cell driven by one is slower than its table. A review of
  commit a0fdfa9 (design review P2) ran a chain of DLY1, DLY1, CM42_COUT and CM2CMOS, extracted, with
  10 fF on each CML leg: ngspice gave AP to Y 737.2 and 673.1 ps (rise and fall) at tt and 809.9 and
  830.0 ps at ss, and OpenSTA with the committed Liberty 709.8 and 630.2, 778.5 and 764.4 ps, 3.7 to
  7.9 % less. CM2CMOS alone at ss, driven by an exponential edge with the table's 20 to 80 % slew,
  took 314.3 ps against the table's 287.3 ps (+9.6 %). Until the tables are made with such edges, a
  timing analysis with them reads fast on a cell driven by another of the library's cells: by up to
  10 % on the arcs that review ran, and by more than that on DLY1's falling arcs (AP to YP, AN to YN)
  when a DLY1 drives them. The tables ramp both legs of an input alike, while a CML output's falling
  leg moves faster than its rising one, so that leg passes its own 50 % point before the pair
  crosses. A chain of DLY1 timed on its falling edge, as a delay line is, reads fast by as much.
  CM2CMOS has an arc from AP only, so an analysis does not see AN arriving late (329.4 ps with AN
  35 ps behind AP in the same review).
- **VBN in other input states.** VBN's capacitance is taken with every input pair at 0. CM2CMOS with
  AP high reads 1.089 pF at tt and 1.203 pF at ss in the same review, against the Liberty's 1.079 and
  1.101 pF. VBN is a bias line that a block straps to a BIASREF, and no timing path runs through it.
- **The spot check's energy.** At the spot check's point, slew 0.5 ns and load 40 fF, an edge's table
  energy is almost all the subtracted C vdd^2 / 2, so its 5 % or 0.2 fJ allows an error several times
  the cell's own part (DLY1's -0.17 fJ and CM42_COUT's -0.57 fJ at tt against allowances of 1.45 and
  1.47 fJ, design review P7). signoff's arcs items judge the energy at the least load too.

The datasheet (`make datasheet`, `benches/datasheet.py`) measures DLY1, CM42_COUT and CM2CMOS once
more in its own bench beside the kit's cells, and stops when its delays stray from the Liberty's by
more than 5 % or its static power by more than 2 %.
