# The routed block `central`

`central` is the block that `make block` places and routes from the library's row cells, and the
one that signoff's `routed` check judges with the kit's DRC and LVS decks against the cells as they
are drawn now. It is dense on purpose. Eight CM42_COUT majorities take their 24 input pairs through
DLY1 chains of one, two and three stages, four more majorities take the outputs of earlier ones, and
six CM2CMOS convert the outputs of the last six to CMOS. One BIASREF makes VBN for every cell from
the current into IREF, and TAP and FILL come in through endcap and filler placement, so every row
cell of the library is in the block. The netlist `block/central.v` is written by `block/central.py`.

| Cells | Count |
|---|---|
| DLY1 | 48, in 24 chains of 1, 2 and 3 stages |
| CM42_COUT | 12: majority0 to majority7 from the chains; majority8 from 0, 1, 2; majority9 from 3, 4, 5; majority10 from 6, 7, 8; majority11 from 9, 10 and 0 |
| CM2CMOS | 6, on the outputs of majority6 to majority11 |
| BIASREF | 1 |
| TAP, FILL | 38 endcaps and 1401 fillers in the run below |

| Port | Direction | Use |
|---|---|---|
| A0_0P, A0_0N to A7_2P, A7_2N | input | the pair into chain `A<majority>_<input>` |
| IREF | input | 10 uA into BIASREF |
| C11P, C11N | output | majority11's pair, kept as ports to probe the CML side |
| Y6 to Y11 | output | the CMOS outputs |
| VBN | inout | the bias line, made by BIASREF |
| VDD, VSS | inout | supplies |

Every signal pin of every cell is wired. majority0's output feeds majority8 and majority11, and the
outputs of majority6 to majority10 feed a later majority and a CM2CMOS each.

## Floorplan

The core holds nineteen rows of 400 `odlay_site` sites (192 um) from (4.8, 7.56), 27,579 um2, so the
core's y origin is one row height. The netlist's cells take 22,081 um2, and OpenROAD reports an
effective utilisation of 0.801. The rows alternate R0 and MX, so neighbouring rows share a rail. A
row holds one CM42_COUT (237 sites) or one CM2CMOS (209 sites) between its two end TAPs, with room
for three or four DLY1 beside it.
`tapcell -endcap_master TAP` puts a TAP at both ends of every row and nowhere else, because every
cell ties its own wells. Global placement aims at a density of 0.9, above the netlist's share of the
core, and FILL takes every gap that legalisation leaves.

Tracks are made on Metal1 to Metal5 with an x offset of 0.24 um, an x pitch of 0.48 um, a y offset of
0 and a y pitch of 0.42 um. This is the cells' own grid, so each pin's Via1 access point lies on a
Metal2 track and a Metal1 track.

## Supplies and VBN

The cells' Metal1 rails run along every row once the rows are filled, and pdngen draws them again as
followpins. A VDD strap and a VSS strap on Metal4 run down the TAP column at each end of the rows, with
a Via1 to Via3 stack on each rail of their own net.

VBN is connected globally like a supply (`add_global_connection -net VBN -pin_pattern {^VBN$} -power`),
so it is a special net that the router leaves alone. `global_connect` runs again after FILL is placed,
so the fillers' bias lines join the net. Along a row the bias lines of abutted cells form one Metal2 line
1.26 um from the row's VSS edge. Across rows the floorplan script draws a Metal4 strap down the middle
track of each end TAP, with Via2, a 0.6 by 0.3 um Metal3 pad (the Metal3 minimum area) and Via3 at
every row's bias line. `check_power_grid` finds VDD, VSS and VBN each in one piece after placement.

| Strap over each end TAP | Metal4 track in the TAP | Net |
|---|---|---|
| first | x = 0.24 um | VDD |
| middle | x = 0.72 um | VBN |
| last | x = 1.20 um | VSS |

The pins of VDD, VBN and VSS sit on the left straps at the top edge. The signal pins are placed on
Metal3 at the left and right edges, next to their cells.

## Pins

Signals are routed on Metal3 to Metal5, so the router reaches a Metal1 pin through a Via1, a Metal2
patch of minimum area (0.72 um at 0.2 um) drawn up or down the pin's track, and a Via2. The input
pins used to be Metal1 bars on the switch gates under the bias line, where no such patch fits either
way: drawn up it runs into the bias line, a short that the kit's DRC deck does not see because the
two Metal2 shapes merge, and drawn down it comes within Mn_b of the patch of a pin on the same track
in the mirrored row across the shared rail. With the LEF of commit 964556f this block ended detailed
routing with 8 violations after 20 iterations, all at input pins of CM42_COUT: four Metal2 spacing
violations between patches of the two rows at a shared VSS rail (such as C3P against X0_5P at
y = 37.74 um) and four Metal2 shorts to VBN.

Each such pin now leads up over its finger to the lowest Metal1 track where a patch drawn down keeps
Mn_b from the bias line, 2.52 um, and every build checks that each signal pin of each row cell has an
on-track Via1 access point whose patch fits both ways (README, "Describing a cell"). `make access`
routes each of BIASREF, DLY1, CM42_COUT and CM2CMOS alone in a small block with every signal pin
wired to a port, with the same layers, seed and iteration count, and fails on any violation or pin
without access. Both it and `make block` judge the router's log with `block/route_check.py`.

## Routing

Detailed routing runs `detailed_route -or_seed 42 -droute_end_iter 20`, with a fixed seed and a
fixed iteration count, so the result is a function of the inputs. The seed does not vary the result
here: a review of commit a0fdfa9 ran the route stage with ten other seeds (1 to 31337), and each wrote
a DEF identical to the committed run's, so routing with other seeds shows nothing about how robust the
block is. The same review varied the floorplan instead (18, 19, 20 and 22 rows, 370 to 400 sites a
row, placement density 0.85 to 0.95) and three edited DLY1 layouts, and every variant routed with
0 violations; 16 rows of 430 sites and 17 of 400 failed legal placement (DPL-0036). Metal1 and
Metal2 are the cells' own wiring and are mostly under OBS in their LEF. A wire passing over a cell's
Metal2 trunks would load one leg of a symmetric pair more than the other, and no Metal2 wire can cross
a row anyway, because the bias line spans every cell. Metal2 therefore only carries the stack from
each pin's Via1 up to Metal3 with its patch, and the runs below hold no Metal2 wire.

## Commands

    make block                                          # cells, then floorplan, place, route and GDS
    make access                                         # each row cell alone, every signal pin wired
    signoff run signoff/odlay.toml --only routed -v     # DRC and LVS of the block

`make block` runs `block/floorplan.tcl`, `block/place.tcl` and `block/route.tcl` in OpenROAD with two
threads, each reading the last stage's database from `build/block/` and writing its own
(`1_floorplan.odb`, `2_place.odb`, `3_route.odb`, with a log of each). The route stage also writes
`central.def` and the detailed router's report `3_route_drc.rpt`. `block/gds.py` then writes
`build/block/central.gds` in KLayout from the DEF, with the kit's layer map
(`libs.tech/klayout/tech/sg13g2.map`) for wires, vias and pins, and each master's own GDS from
`build/gds/` as a cell of the same name.

## Figures

These figures come from `make block`, `make access`, `block/loads.tcl` and `signoff run` on the tree
of commit 2ad18e6 (the leg-matched CM42_COUT and CM2CMOS, with documents changed only), on this
project's eight-core machine. The layout of commit a0fdfa9, before the leg rules, gave 1470
instances, 7,746 um of wire and 818 vias, with 36 violations after the 0th iteration and 0 after the
1st.

| Figure | Value |
|---|---|
| Instances | 1506: 67 of the netlist, 38 TAP, 1401 FILL |
| Nets | 175 signal nets, 307 pins |
| Global route | 10,144 um estimated, no overflow, 6 % of Metal3 and 4 % of Metal4 used |
| Detailed route | 7,516 um (5,002 um Metal3, 2,513 um Metal4), 810 vias |
| Detailed-routing violations | 27 after the 0th iteration, 1 after the 1st, 0 after the 2nd and at the end |
| Stage times | floorplan 0.5 s, place 0.3 s, route 13.2 s, GDS 2.7 s |
| `routed` | PASS, 8 of 8 items: uses of BIASREF, CM2CMOS, CM42_COUT, DLY1, FILL and TAP as now drawn, `lvs: 1990 devices match`, `drc/KLayout: no violation` |
| `make access` | 0 violations and every pin accessed for each of the four cells |
| Loads and slews (`block/loads.tcl`, tt Liberty) | 0.8 to 30.8 fF on 126 output pins, 100 to 319 ps at 180 input pins |

The block of commit 5947510, with fifteen rows at 83 % and the 2I latch form of CM2CMOS, gave 1008
instances, 7,958 um of wire and 825 vias, with 44 violations after the 0th iteration and 0 after the
2nd. The first block of ten cells (commit efeda0e) gave 417 instances, 752 um of wire and 103 vias
with no violation. We checked then that `routed` is not blind with two edited copies of its GDS, each
judged by a copy of the configuration. A Metal3 wire copied 0.1 um above itself failed `drc/KLayout`
with M3.b, and a Via2 removed from an access stack failed `lvs` and `drc/KLayout` with M2.d. That check
was not repeated on the dense block.

## The kit's LVS deck

A user of the library may check a block with the kit's own KLayout LVS deck rather than with
signoff's Magic and netgen. Runs of that deck on the views of 6655f26 failed for four reasons. It
read no transistor from our CDL, whose MOS are X lines, it differed on the `ps` of every rppd, it
left BIASREF's dummy with all four terminals on VSS out of its extraction, and it found no port,
because it takes net names from the text layers only. The views now meet it in three ways. Every pin
label is written on the text layer (Metal1 8/25, Metal2 10/25) as well as on the pin layer. Each
cell has a schematic in the kit's CDL form, `cells/NAME.kit.cdl`, which `odlay kit-cdl` generates
from the hand-written CDL and the GDS, with MOS on M lines and each rppd with the `ps = 0` and
`b = 0` of its straight segment. BIASREF's two dummies both lie between IREF and VSS, so neither
extraction drops one.

`make kit-lvs` runs the deck once on each cell alone and once on the routed block, in deep mode and
with every other switch at the deck's default. Deep mode is needed for the block. The deck's default
is flat mode (the `--run_mode` default of the kit's `run_lvs.py`, and the deck's own when `run_mode`
is unset), and in flat mode the pin labels of the cells take over the names of the block's nets: a
review of commit a0fdfa9 found `central` "Netlists don't match" with 56 port mismatches such as
'A0_0N,AN' against 'A0_0N' and ambiguous swaps such as Y6 and Y7, and no device or net mismatch
(97.7 s flat against 5.7 s deep). The kit's own sg13g2_inv_1 carries labels on the same text layers,
so a block of kit cells meets the same in flat mode.

    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs \
        -rd input=build/gds/DLY1.gds -rd topcell=DLY1 -rd schematic=cells/DLY1.kit.cdl \
        -rd report=build/kitlvs/DLY1/DLY1.lvsdb -rd target_netlist=build/kitlvs/DLY1/DLY1_extracted.cir \
        -rd run_mode=deep -rd log=build/kitlvs/DLY1/DLY1.log

The block's schematic is written by `tests/kitlvs/block_cdl.py` from `block/central.v` and the
committed kit-form CDL of its cells, each instance in its cell's port order. The TAPs and FILLs that
OpenROAD adds hold no device and are left out, as the deck flattens them into the block. Before the
first run the script checks that the committed kit-form files equal the ones just built. The target
fails when the deck cannot run or prints no verdict. A mismatch is a result, and it is printed with
the errors and warnings of the deck's report in its own words.

These are the results of one run of `make kit-lvs` on commit 2ad18e6 (the dense block of 67 cells,
with the leg-matched CM42_COUT and CM2CMOS), with KLayout 0.30.8 on this project's machine. The wall
time includes KLayout's start-up; the deck's own figure is the "LVS Total Run time" it prints.

| Run | Result | Errors and warnings in the report | Wall time | Deck's run time |
|---|---|---|---|---|
| TAP | no match | none | 3.1 s | 1.1 s |
| FILL | no match | none | 3.0 s | 1.0 s |
| BIASREF | match | none | 3.2 s | 1.2 s |
| DLY1 | match | none | 3.1 s | 1.1 s |
| CM42_COUT | match | none | 3.1 s | 1.1 s |
| CM2CMOS | match | none | 3.2 s | 1.1 s |
| FILL_PAIR | match | none | 3.4 s | 1.3 s |
| ROWS2 | no match | "Net VBN is not matching any net from reference netlist", twice | 3.9 s | 1.4 s |
| CENTRAL4 | match | none | 4.1 s | 2.0 s |
| `central` | match | none | 6.5 s | 4.3 s |

The runs on commit c9a6035 (the block of ten cells), 04352da (the dense block with the 2I latch form
of CM2CMOS) and 31f0168 (CM2CMOS on its pre-stage form, before the leg rules) gave the same verdicts,
with 5.1, 4.7 and 5.4 s for the block.

TAP and FILL cannot match alone. They hold no device, and the deck's extraction gives no circuit
for them at all, so its strict port check (on unless a run passes `ignore_top_ports_mismatch`)
finds none of the schematic's ports VBN, VDD and VSS. The log says "ERROR : Netlists don't match"
and the report holds no entry. A diagnostic run with `ignore_top_ports_mismatch`, which we do
not count as a result, reported a match, so the ports are all that is at stake. Inside FILL_PAIR,
ROWS2, CENTRAL4 and the block the same cells are flattened into their parent, and those runs are not
affected.

ROWS2 cannot match alone either. Each of its two rows has its own bias line, and the rows meet only
at their shared VDD rail. signoff is told that the level above joins VBN (its `joined` list), but the
deck is not, so it extracts two nets, VBN and VBN$1, and reports each as not matching the
schematic's single VBN. VSS is in two pieces as well, but the p-tap strips under both rails join
them through the substrate, so the deck sees one VSS. In the routed block the Metal4 strap over the
end TAPs joins the bias lines of all rows, and the block matches. The deck's `implicit_nets` switch
would join the two bias lines by name, as `joined` does for signoff; we leave it off, so ROWS2
stands as a mismatch.

The text labels changed nothing that signoff judges: after `make cells extract`, `signoff run
signoff/odlay.toml --only drc,lvs,pex,lef,original,abutment` gave the same 77 items and figures as
before, and the extracted netlists and LEF were byte for byte the same. The dummy that now has a
column on IREF needs a spur of its own, and the IREF trunk grew from 7 to 12 columns, so BIASREF's
wiring rose from 3.86 to 4.36 fF and the Liberty capacitance of IREF from 21.7 to 23.7 fF at ss. The biasref bench moved by 5 nA at most, from 9.438 to 9.433 uA at
the least (ss) and from 10.652 to 10.651 uA at the most (tt), against the rows' 9.0 and 11.0 uA.
