# CI stage times

All figures below come from one run of `.ci/run` on a clean clone of commit a0fdfa9 (CM2CMOS on its
pre-stage form, in the dense routed block of 67 cells), with an empty HOME and an empty cargo home,
restricted to two cores by `taskset -c 0,1` on a machine of this project's kind (2026-12-23). The run
ended with `SIGNOFF OPEN` and took 849 s in all.

| Stage | Wall time | Budget in the plan |
|---|---|---|
| apt install | about 8 s (the rest of the total) | |
| `make test`: crates fetched and built, `cargo test --release`, the Python tests | 109 s | 8 min with install |
| `make sense`: the schematics of DLY1, CM42_COUT and CM2CMOS over their codes | 0 s | |
| `make cells`: layout of every cell and slice, and the kit-form schematics | 1 s | 4 min |
| `make extract` | 4 s | 16 min with characterisation |
| `make lib`: `odlay characterise --jobs 2` at tt and ss | 250 s | (with extraction) |
| `make spot`: the Liberty spot check | 29 s | |
| `make access`: BIASREF, DLY1, CM42_COUT and CM2CMOS each routed alone | 8 s | |
| `make block`: the dense block, floorplan 0.1 s, place 0.5 s, route 6.8 s, GDS 1.7 s | 10 s | 4 min |
| `make signoff`: `signoff run` whole, faults included | 391 s | 25 min |
| `make hand`: bench figures against hand calculations and second simulations | 45 s | |

Inside the sign-off run the checks ran in parallel: drc 20 s, abutment 20 s, lvs 13 s, pex 13 s,
routed 76 s, liberty 1 s, arcs 120 s, logic 144 s, spec 372 s, faults 16 s. The run of commit 3f82b18,
with the 2I latch form of CM2CMOS, took 781 s with 353 s of sign-off, and the run of 964556f, with the
block of ten cells, 834 s with 377 s.

## Characterisation time of each cell

`odlay characterise` prints, and writes to `build/characterise/times.txt`, the number of ngspice runs
of each cell at each corner and the sum of their wall times. In the run above, two runs went at once on
the two cores, so the corners took 122 and 125 s of wall time.

| Cell | Runs at tt | Time at tt | Runs at ss | Time at ss |
|---|---|---|---|---|
| TAP | 2 | 0.2 s | 2 | 0.2 s |
| FILL | 2 | 0.2 s | 2 | 0.2 s |
| BIASREF | 3 | 0.3 s | 3 | 0.3 s |
| DLY1 | 8 | 13.3 s | 8 | 13.9 s |
| CM2CMOS | 8 | 48.6 s | 8 | 49.4 s |
| CM42_COUT | 23 | 179.6 s | 23 | 184.2 s |

A logic cell takes one run a side state at the reference point, one for leakage, one for VBN and five
for the tables of each chosen state (five loads and both edges a run). CM42_COUT has six side states
and three chosen ones, and its extracted netlist of 464 lines makes each run about ten times as long
as DLY1's. CM2CMOS's pre-stage form has 57 fingers against the latch form's 17 and takes about 2.5
times as long.

## DRC time per cell and per abutment junction

signoff runs the kit's KLayout deck once over all cells, each judged alone now that every cell ties
its wells: 11 s for the six cells in the run above. On the tapless cells of commit 93db307 the same
deck run on each cell's GDS alone, on one core, with one thread and in deep mode (the whole deck,
not split as signoff splits it) took 7.7 to 9.3 s a cell. Nearly all of it is the deck's fixed
start-up, so the time hardly grows with the cell. That run was not repeated on the tapped cells.

The abutment check took 17 s in the run above; on the tapless cells it laid 36 side-by-side
junctions in 8 rows in 22 s.

## z3 models

From `build/report/NAME.txt` (z3 4.13.3 through the `z3` crate, seed 1, a limit of 50 million
resource units a check). The solve time is the sum over all checks of the cell. BIASREF, DLY1 and
CM42_COUT come from the CI run above, where each cell is solved on a thread of its own with a fresh
z3 context. The router's cases come from a build of commit a7fd252 on this machine, before that
change, and COUTSPAN from a build of commit 12904ec.

| Cell | Variables | Assertions | Checks | Largest rlimit count | Solve time | Width | Tracks used of the channel |
|---|---|---|---|---|---|---|---|
| BIASREF | 9 | 29 | 4 | 1,651 | 0.000 s | 19 sites | 1 of 4 |
| DLY1 | 19 | 106 | 8 | 10,095 | 0.004 s | 41 sites | 2 of 4 |
| CM42_COUT | 66 | 801 | 30 | 911,912 | 0.322 s | 231 sites | 4 of 4 |
| CM2CMOS (run of dd514ee) | 30 | 298 | 34 | 109,089 | 0.026 s | 40 sites | 3 of 7 |
| COUTSPAN (2I form, crossed at its span) | 66 | 730 | 98 | 1,614,235 | 0.769 s | 149 sites | 4 of 4 |
| INGATE (internal gate) | 18 | 91 | 12 | 10,454 | 0.003 s | 40 sites | 2 of 4 |
| XLEFT (two crossed pairs) | 32 | 212 | 16 | 84,651 | 0.041 s | 55 sites | 3 of 4 |
| SUM3 (three crossed pairs) | 38 | 344 | 82 | 352,867 | 0.157 s | 109 sites | 3 of 4 |
| SUM3PAIRS (pairs about the axis) | 31 | 213 | 14 | 31,660 | 0.012 s | 81 sites | 4 of 4 |
| CHAIN2 (two chained stages) | 33 | 250 | 27 | 110,135 | 0.125 s | 84 sites | 3 of 4 |
| COUTSTAGE (pairs and first stage) | 50 | 472 | 73 | 641,389 | 0.282 s | 123 sites | 4 of 4 |
| SUMTAILS (17 unit tails) | 8 | 43 | 8 | 1,652 | 0.001 s | 88 sites | 1 of 4 |

The solver takes the fewest tracks first and the least width second, so SUM3 keeps to three tracks
at 109 sites although the channel has four; whether four would make it narrower was not tried. TAP, FILL and the two slices are drawn without a
solver.

## Routed block

The stages of `make block` took these wall times in one run of commit dc8f26a on this machine, from an
empty `build/block/`, with two threads for OpenROAD while other work loaded the machine (load average
about 5 on 8 cores). The cells were already built, and the figures are the ones `make block` prints.

| Stage | Wall time |
|---|---|
| `1_floorplan`: rows, tracks, end TAPs, supplies, VBN strap, supply pins | 0.1 s |
| `2_place`: global placement, signal pins, legalisation, FILL | 0.3 s |
| `3_route`: global and detailed routing | 4.3 s |
| `gds`: the block's GDS in KLayout | 1.7 s |
| `signoff run signoff/odlay.toml --only routed` | 6 s |

Pin access takes about 2 s of the route stage. The detailed router's log (`build/block/3_route.log`)
reports 8 violations after the 0th iteration and `Number of violations = 0` after the 1st. The router
stops there, so the routed block ends with no violation.

With CM2CMOS in the block, the CI run of commit dd514ee above took 0.2, 0.1, 4.2 and 1.9 s for the
four stages on two cores, and the detailed router reported 9 violations after the 0th iteration and
0 after the 1st (`doc/block.md`). `make block` fails unless the last count is 0.
