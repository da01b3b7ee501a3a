# ODLAY

ODLAY synthesises the layout of current-mode differential (CML) cells for the IHP SG13G2 kit, with
sg13_lv devices. The cells are specified on a supply from 1.08 to 1.2 V, the supplies of the ss and
tt corners; at 1.32 V with fast devices at 125 C, CM2CMOS's Y does not reach the rail with AP high.
Each cell is described once in `cells/NAME.toml` as devices, nets and symmetry. ODLAY poses its
placement and routing as a z3 model, solves it with a fixed seed and a resource limit, and writes
the cell's GDS (gds21) and LEF (lef21). Every width, spacing, enclosure, grid and area value is read
by name from the kit's KLayout deck values, and the row template lives in `tech/template.toml`. The
schematic of each cell, `cells/NAME.cdl`, is written apart from the layout and never derived from
it.

Every cell ties its own wells, as the kit's standard cells do: a p-tap strip runs under the VSS rail
and an n-tap strip under the VDD rail, each centred on its edge along the whole width. A row cell is
at most 240 sites (115.2 um) wide, and signoff judges each cell alone, with no TAP beside it.

The library so far:

| Cell | Ports | What it is |
|---|---|---|
| TAP | VBN, VDD, VSS | a column of n-tap and p-tap across the bands; the endcap of every row |
| FILL | VBN, VDD, VSS | one site of rails with their tap strips, bias line and well bands |
| BIASREF | IREF, VBN, VDD, VSS | unit tail device, diode-connected through an rppd, dummies on each side; 10 uA into IREF sets VBN |
| DLY1 | AP AN, YP YN, VBN, VDD, VSS | one CML buffer stage, YP follows AP, 40 uA tail, rppd loads |
| CM42_COUT | X0P X0N, X1P X1N, X2P X2N, CP CN, VBN, VDD, VSS | majority of three: three 50 uA input pairs into summing loads, restoring stages of 80 and 60 uA (`doc/cm42_cout.md`) |
| CM2CMOS | AP AN, Y, VBN, VDD, VSS | CML to CMOS: a 20I pre-stage at half swing into a 12I pair with a PMOS mirror load, then one inverter; Y is rail to rail and follows AP (`doc/cm2cmos.md`) |
| FILL_PAIR | | DLY1, FILL, FILL, DLY1 abutted, to check the edges |
| ROWS2 | | two mirrored rows whose cells are staggered, to check the edges |
| CENTRAL4 | | BIASREF, DLY1, CM42_COUT and CM2CMOS abutted in one row; VBN reaches the three from BIASREF along the bias line |

A slice numbers each port name in the order of its cells, so CENTRAL4's pins are IREF0, AP0 to YN0
of DLY1, X0P0 to CN0 of CM42_COUT, and AP1, AN1 and Y0 of CM2CMOS. A numbered name that another port
would also take, and a pin that the slice's `ports` leave out, are refused.

## Build and test

Two commands do everything on a fresh machine of this project's kind:

    make all      # builds ODLAY, the GDS and LEF of every cell, the extracted netlists and the Liberty
    make check    # runs the tests and the sense check, builds, extracts, characterises, routes the block and runs the sign-off whole

The project needs these tools on the machine: Rust (cargo), the z3 library, ngspice, KLayout, Magic,
Netgen, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the project's sign-off command.
`signoff run signoff/odlay.toml` judges the built views: DRC and LVS with the kit's decks, abutment,
extraction, LEF, logic, Liberty and its arcs, the specification rows at the tt and ss corners, and the routed block. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is an open item listed in
`signoff/pending`, which is where every unbuilt cell, row and fault of the plan stands.

`make block` places and routes `block/central.v` (written by `block/central.py`), a dense block of
67 row cells at 80.1 % of its core that uses every row cell, with OpenROAD on ODLAY's LEF, and writes
its GDS from the cells' own GDS (`doc/block.md`). It fails on any routing violation or pin without
access, and `make access` routes each row cell alone with every signal pin wired in the same way.

After a change to a cell, `make lef` copies the rebuilt LEF views into `lef/`, and `make lib-copy`
the rebuilt Liberty into `lib/` and the generated Verilog models into `cells/`; signoff compares all
three with every new build. `make spot` measures one grid point of every table of the committed
Liberty again with a deck of its own (`doc/characterisation.md`), `make power` runs OpenSTA's power
report on the block's netlist with each committed Liberty file and fails if it cannot, and `make datasheet` writes
`doc/datasheet.md` from the last sign-off run. Three own studies run apart from the sign-off:
`make study-rppd` (rppd mismatch
of one load against its segments), `make study-leakage` (the well junction that the TAP and FILL
leakage rows cannot see, see `doc/well_leakage.md`) and `make study-mismatch` (CM42_COUT's offset with
the mismatch of one group of devices at a time, see `doc/cm42_cout.md`). `make kit-lvs` runs the
kit's own KLayout LVS deck on every cell alone and on the routed block against the kit-form
schematics described below, and prints what it found (see "The kit's LVS deck" in "The routed block
`central`"). It is a study of the views for users of that deck, not part of `make check`.

## Using ODLAY

    target/release/odlay build [--out DIR] [--cells DIR] [--template FILE] [CELL ...]
    target/release/odlay site-lef [--template FILE] [--file FILE]
    target/release/odlay sense [--cells DIR] [--out DIR] [CELL ...]
    target/release/odlay characterise [--cells DIR] [--out DIR] [--jobs N] [CELL ...]
    target/release/odlay kit-cdl [--cells DIR] [--out DIR] [--template FILE] [CELL ...]

`ODLAY_DECK` may name a folder with copies of the kit's `sg13g2_tech_default.json`,
`sg13g2_tech_mod.json` and `layers_def.drc`; ODLAY then reads its values from there. The two JSON
files are merged as the kit's deck merges them, so the default file wins on a shared key.

A build writes `build/gds/NAME.gds`, `build/lef/NAME.lef` and `build/report/NAME.txt` (the z3 model's
size, its resource count, the solve time, each device's first column, each routed net's tracks
and column spans, such as `trunk SUMP track 0 3..26 track 2 28..31`, and each signal pin's access
points). An unsat or unknown result, or the resource limit
reached, stops the build with the cell's name, the result and the last constraint group, and no file
of that cell is written. Every pin is labelled twice in the GDS, on its pin layer (Metal1 8/2, Metal2
10/2), which Magic reads, and on its text layer (8/25, 10/25), which is the only place the kit's LVS
deck takes net names from. Both datatypes are read by name from `layers_def.drc`.

`odlay kit-cdl` writes `build/cdl/NAME.kit.cdl`, the schematic of each cell in the form that the kit's
KLayout LVS deck reads, from `cells/NAME.cdl` and the built `build/gds/NAME.gds`. The deck takes MOS
from M lines only, so every X line to an sg13 MOS becomes an M line with m, w, l and ng written as the
kit's standard-cell CDL writes them (`MT1 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=2.00u l=2.00u ng=1`).
Every rppd line keeps its size and takes the ps and b that the deck extracts from the drawn segment.
The deck counts a bend for every four corners of a segment's PolyRes marker that touch no port and
measures ps only between bends, so ODLAY's straight segments, met by poly at both ends, get `ps=0`
and `b=0`. The file's rppd lines and the cell's drawn segments must be equal in number, and the
segments alike, because a line cannot be told apart from another by its segment. A slice's file
holds the subcircuits of the cells it calls ahead of its own, so every file stands alone. A missing
schematic or GDS, a line of another form and a call of an unknown subcircuit fail. `make cells` runs
it after the build, `make kit-cdl` copies the files into `cells/`, and signoff's rebuilt check
compares the committed ones with every new build. The hand-written `cells/NAME.cdl` stays the
schematic that signoff and the sense check read.

`odlay sense` checks each hand-written schematic against the `function` of its description. For
every combination of the input pairs it takes a DC operating point of `cells/NAME.cdl` in ngspice at
tt, with VBN from a BIASREF fed with 10 uA as in signoff's fixture. A 1 on a pair (AP and AN) is P at
vdd and N at vdd - 0.3 V, and a 0 is the reverse. An output pair reads 1 when v(YP) - v(YN) is at
least 120 mV and 0 when it is at most -120 mV, which is half the least single-ended swing of the
specification. A single output whose name ends in neither P nor N (CM2CMOS's Y) is a CMOS output,
which reads 1 within 10 % of vdd of the supply and 0 within 10 % of vdd of ground, as signoff's
logic check judges it. Anything between fails as undecided. The function names the P side of inputs and
outputs only, with `!`, `&`, `^` and `|` in that order of precedence and parentheses, and several
outputs are separated by semicolons:

    function = "CP = X0P & X1P | X0P & X2P | X1P & X2P"

The differential of each output at each code, its verdict and the least margin over all codes are
printed and written to `build/sense/NAME.txt`. The deck and ngspice's log stay in `build/sense/NAME/`.
The CDL's rppd lines are simulated as the kit's `rppd` subcircuit with the `$SUB` net on its body pin.
A missing or unreadable schematic, a port list that differs from the description, a garbled function,
a missing figure and any ngspice error fail the check. ngspice has failed when it exits non-zero or
prints a line that contains, in any case, error, warning, aborted, interrupted, fatal, not found,
could not, cannot or no simulations run, or that shows an operating point or time step found only by
ngspice's fallbacks (transient op, optran, timestep too small, stepping failed). Without cell names
every cell with a function is checked and the others are listed on one line. A cell named without a
function fails.

`odlay characterise` runs ngspice on the extracted netlists of the row cells (or the cells named) at
tt and ss, over `--jobs` workers of one ngspice run each, and writes
`build/lib/odlay_tt_1p20V_25C.lib`, `build/lib/odlay_ss_1p08V_125C.lib` and the Verilog model of each
logic cell in `build/verilog/`, with its function and a specify block from the tables. A run that
fails, converges only by a fallback or whose outputs do not switch fails the corner with the cell and
the point, and nothing is written for that corner. The time each cell took goes to
`build/characterise/times.txt`. `doc/characterisation.md` gives the measurements and the Liberty's
form.

## Describing a cell

A cell's devices are listed in `[[device]]` tables, and the order of the list is their left-to-right
order in each band. The `[symmetry]` table says what is mirrored:

| Key | Meaning |
|---|---|
| `pairs` | device pairs mirrored about the cell's axis; the second is drawn as the first's mirror image |
| `centred` | devices centred on the cell's axis |
| `nets` | net pairs that swap in a mirror image; their trunks share a track and mirror about the axis |
| `centred_nets` | nets whose trunk is centred on the cell's axis |
| `local` | pairs mirrored about the centre of a device of their own, such as a switch pair about its tail |
| `crossed` | one net pair whose trunks swap tracks at the cell's axis |
| `crossed_at` | `"axis"` (the default) or `"span"`, where the crossed pair swaps at the centre of its own span |
| `crossed_between` | the only nets whose trunks may run between the crossed pair's tracks along its span (any net when absent) |
| `matched` | device pairs of one type and size side by side in their band, the second drawn as the mirror image of its own device with its own nets, such as a current mirror's diode and output (`tests/cases/matched`) |

A local pair is written `{ pair = ["SP0", "SN0"], about = "T0", centred_nets = ["TAIL0"] }`. Its second
device is drawn as the mirror of the first with the `nets` and `crossed` pairs swapped, and the nets
in its own `centred_nets` are centred on the centre column of `about`. A local pair may also list
net pairs of its own, `nets = [["MN", "MP"]]`, which its mirror image swaps but whose trunks are not
mirrored about the cell's axis; chained stages, each mirrored about its own tail, need them for the
nets between the stages (`tests/cases/chain`).

A crossed pair (`crossed = [["SUMP", "SUMN"]]`) gives each net a left and a right trunk segment, on two
tracks at least two apart, so another net can run between them. Each net's left track is the other's
right track and their spans mirror about the axis, so both nets see the same neighbours. The cell then
has an odd width and its axis is a column. The net whose left segment is on the lower track crosses
on a Metal2 bridge from the column left of the axis to the column right of it; the other jogs down
on Metal1 at the axis. No other trunk may run through the crossover between the two tracks, and
the three columns about the axis take no spur or terminal that would cross the bridge.

With `crossed_at = "span"` the same holds about a column that the solver chooses, and the spans mirror
about that column instead of the cell's axis. CM42_COUT needs it because its restoring stages sit to
the right of the summing section: crossed at the axis, the cell took about 40 empty columns on its left
(`tests/cases/cout_span` builds at 166 sites with the crossing at its span and at least 30 more at the axis).
A signal trunk between the two tracks couples into both summing nodes, so CM42_COUT lists its tails in
`crossed_between` and nothing else may run there.

Three rules, taken from the description alone, keep the two legs of each pair loaded alike
(`doc/mismatch.md` gives the figures):

- across a crossed pair, the tracks beside the two legs hold equal columns of other nets' trunks,
  counted over both segments of each leg (`crossed_surroundings` in `src/route.rs`);
- the two nets of each `nets` pair of a local pair have trunks of equal length with equal columns of
  other trunks beside them (`twin_surroundings`);
- no trunk runs on a track next to the trunk of a net that drives the gate of a device whose drain
  is on it, within one column of it (`gates_apart`), because the stage's gain multiplies that coupling.

`tests/router.rs` checks each rule on the cases where, built without it, the legs differed.

A `[[bound]]` table keeps the trunks of its `nets` within the columns of its `devices`:

    [[bound]]
    nets = ["SUMP", "SUMN"]
    devices = ["SP0", "SN0", "SP1", "SN1"]

A gate net that is no port, nor the bias net nor ground, is reached inside the cell. A Metal1 lead
runs up over the middle finger from its gate pad to a Via1, high enough that the Metal2 spur from
there to the net's trunk clears the bias line by Mn_b.

An NMOS with `dummies = 1` gets one more finger at each end with its gate on VSS. The dummies carry on
the source and drain columns of the fingers, so BIASREF's two dummies both lie between IREF and VSS and
are drawn alike. A dummy with all four terminals on VSS is left out by the kit's LVS deck, while
signoff's extraction keeps it, so the two would disagree.

A device of `type = "pmos"` (sg13_lv_pmos) stands in the NWell band among the rppd loads and keeps
the band's order. Its active reaches up to pSD_i below the pSD band's top, under the n-tap strip that
ties its body to VDD, and its gate contacts sit on a row of their own below the fingers, joined by a
Metal1 bar. Source or drain columns on VDD run up to the rail. Every other column, and the gate bar,
reaches down to its net's trunk through a Via1 and a Metal2 spur. The gate row is an obstacle for the
channel: a trunk that runs under a PMOS must take a track whose Metal1 clears the gate bar by M1_b.
Fingers of 0.74 um leave every track of a four-track channel free, 1.0 um three of them and 2.0 um
only the lowest (`tests/cases/pmos`).

A port with more than one terminal in the cell (the gates of two devices, or a gate and a drain) is
reached from the channel on its NMOS gates too, and its pin is placed by the router; a pin drawn on
one gate would leave the others apart. A port on a single NMOS gate keeps its pin on the gate. The
second device of a mirror pair is a copy of the first, so the two gates' ports must be reached alike.

A router drops a Via1 on a Metal1 pin and draws a Metal2 patch of minimum area (Mn_d over Mn_a,
0.72 um at 0.2 um) from it, up or down its track. Under the bias line there is no room for that
either way, so a pin on a gate leads up over the middle finger, as an internal gate does, to the
lowest Metal1 track whose patch drawn downwards keeps Mn_b from the bias line (2.52 um). Every build
then looks for each signal pin's on-track Via1 access points: a Metal2 track in x, a Metal1 track in
y, the via's Metal1 enclosure inside the pin's metal, and both patches clear of every other net's
Metal2 by Mn_b and of the cell's top and bottom edges by half of it, where the mirrored row's
patches may face them. A signal pin without one stops the build, and the report lists each pin's
first point and their count, such as `access AP x 2.160 y 2.520 of 1`.

## Crates

gds21 0.2.0 writes GDS and lef21 3.0.0-pre.2 writes LEF. lef21 ends the top-level SITE, MACRO and END
lines with " ;" and writes "CLASS CORE;" without a space, which OpenROAD's LEF reader refuses; ODLAY
mends those two things in the text lef21 returns. z3 0.22 links the system's libz3.

## Layout

| Path | Contents |
|---|---|
| `src/` | the crate: rules, template, cell, devices, place, route, solver, gds, lef, cdl, kitcdl, spice, sense, characterise, liberty, wave |
| `tech/template.toml` | row template: site, tracks, rails, bias line, well bands, tap strips, channel |
| `cells/` | descriptions (`.toml`), schematics (`.cdl`), their kit-form copies (`.kit.cdl`, generated by `make kit-cdl`) and Verilog models (generated for the row cells by `make lib-copy`) |
| `lef/` | committed LEF views, generated by `make lef` |
| `lib/` | committed Liberty at tt and ss, generated by `make lib-copy` |
| `block/` | the routed block: netlist and its generator, OpenROAD stages, the GDS script, the log check, the lone-cell block (`access.tcl`), the loads and slews its cells meet (`loads.tcl`), and the power report of its netlist (`power.py`) |
| `benches/` | ngspice benches of the specification rows, and own studies |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | crate tests, cases, hand checks of the bench figures, the Liberty spot check, the kit LVS study, planted faults |
| `doc/` | design review, stage times, characterisation, datasheet, well leakage, mismatch (the leg figure) |
