# CI stage times

All figures below come from one run of `.ci/run` on a clean clone of commit a61b69d (the
leg-matched CM42_COUT and CM2CMOS, in the dense routed block of 67 cells), with an empty HOME and an
empty cargo home, restricted to two cores by `taskset -c 0,1` on a machine of this project's kind
(2026-12-23). The run ended with `SIGNOFF OPEN` and took 1,648 s in all. A run of commit 2ad18e6
earlier on the same day, whose tree differs from this one in its documents only, took 182 s for
`make test`, 248 s for `make lib` and 399 s for sign-off, about 950 s in all, on a machine of the
same kind: these times vary by up to 1.8 times from one run to another.

| Stage | Wall time | Budget in the plan |
|---|---|---|
| apt install | about 10 s (the rest of the total) | |
| `make test`: crates fetched and built, `cargo test --release`, the Python tests | 283 s | 8 min with install |
| `make sense`: the schematics of DLY1, CM42_COUT and CM2CMOS over their codes | 1 s | |
| `make cells`: layout of every cell and slice, and the kit-form schematics | 3 s | 4 min |
| `make extract` | 7 s | 16 min with characterisation |
| `make lib`: `odlay characterise --jobs 2` at tt and ss | 450 s | (with extraction) |
| `make spot`: the Liberty spot check | 55 s | |
| `make power`: OpenSTA's power report of the block with each Liberty | 0 s | |
| `make access`: BIASREF, DLY1, CM42_COUT and CM2CMOS each routed alone | 25 s | |
| `make block`: the dense block, floorplan 0.2 s, place 0.3 s, route 19.8 s, GDS 3.3 s | 27 s | 4 min |
| `make signoff`: `signoff run` whole, faults included | 706 s | 25 min |
| `make hand`: bench figures against hand calculations and second simulations | 81 s | |

Inside the sign-off run the checks ran in parallel: drc 63 s, abutment 70 s, lvs 54 s, pex 54 s,
routed 73 s, liberty 3 s, arcs 282 s, logic 279 s, spec 657 s, faults 40 s. The run of commit
a0fdfa9 took 849 s in all with 391 s of sign-off, the run of 3f82b18, with the 2I latch form of
CM2CMOS, 781 s in all with 353 s of sign-off, and the run of 964556f, with the block of ten cells,
834 s with 377 s.

## Characterisation time of each cell

`odlay characterise` prints, and writes to `build/characterise/times.txt`, the number of ngspice runs
of each cell at each corner and the sum of their wall times. In the run above, two runs went at once on
the two cores, so the corners took 218 and 226 s of wall time.

| Cell | Runs at tt | Time at tt | Runs at ss | Time at ss |
|---|---|---|---|---|
| TAP | 2 | 0.3 s | 2 | 0.3 s |
| FILL | 2 | 0.3 s | 2 | 0.3 s |
| BIASREF | 3 | 0.5 s | 3 | 0.5 s |
| DLY1 | 8 | 26.6 s | 8 | 24.3 s |
| CM2CMOS | 8 | 81.1 s | 8 | 104.7 s |
| CM42_COUT | 23 | 322.6 s | 23 | 320.2 s |

A logic cell takes one run a side state at the reference point, one for leakage, one for VBN and five
for the tables of each chosen state (five loads and both edges a run). CM42_COUT has six side states
and three chosen ones, and with its extracted netlist of 459 lines a run took 14.0 s on average at
tt against DLY1's 3.3 s (134 lines). CM2CMOS, 57 fingers in 129 lines, took 10.1 s a run at tt and
13.1 s at ss.

## DRC time per cell and per abutment junction

signoff runs the kit's KLayout deck once over all cells, each judged alone now that every cell ties
its wells: 63 s for the six cells in the run above, while the other checks ran beside it. On the
tapless cells of commit 93db307 the same deck run on each cell's GDS alone, on one core, with one
thread and in deep mode (the whole deck, not split as signoff splits it) took 7.7 to 9.3 s a cell.
Nearly all of it is the deck's fixed start-up, so the time hardly grows with the cell. That run was
not repeated on the tapped cells.

The abutment check took 70 s in the run above; on the tapless cells it laid 36 side-by-side
junctions in 8 rows in 22 s.

## z3 models

From `build/report/NAME.txt` (z3 4.13.3 through the `z3` crate, seed 1, a limit of 50 million
resource units a check). The solve time is the sum over all checks of the cell. BIASREF, DLY1,
CM42_COUT and CM2CMOS come from the CI run above, where each cell is solved on a thread of its own
with a fresh z3 context. The router's cases come from builds of commit a61b69d on this machine
(`odlay build --cells tests/cases/NAME`), one after another while the CI run held two of the eight
cores; their counts equal those of the builds of commit 2ad18e6, and their solve times are up to
1.8 times those builds' (COUTSPAN 10.53 s there).

| Cell | Variables | Assertions | Checks | Largest rlimit count | Solve time | Width | Tracks used of the channel |
|---|---|---|---|---|---|---|---|
| BIASREF | 9 | 34 | 7 | 5,661 | 0.010 s | 19 sites | 1 of 4 |
| DLY1 | 19 | 108 | 10 | 32,827 | 0.031 s | 41 sites | 2 of 4 |
| CM42_COUT | 66 | 814 | 27 | 1,965,324 | 3.378 s | 237 sites | 4 of 4 |
| CM2CMOS | 37 | 621 | 50 | 355,597 | 0.175 s | 209 sites | 4 of 4 |
| COUTSPAN (2I form, crossed at its span) | 66 | 738 | 90 | 7,608,371 | 18.788 s | 166 sites | 4 of 4 |
| INGATE (internal gate) | 18 | 92 | 13 | 19,063 | 0.011 s | 40 sites | 2 of 4 |
| XLEFT (two crossed pairs) | 32 | 218 | 22 | 199,753 | 0.175 s | 55 sites | 3 of 4 |
| SUM3 (three crossed pairs) | 38 | 343 | 81 | 686,523 | 0.501 s | 109 sites | 3 of 4 |
| SUM3PAIRS (pairs about the axis) | 31 | 215 | 16 | 87,776 | 0.040 s | 81 sites | 4 of 4 |
| CHAIN2 (two chained stages) | 33 | 345 | 110 | 738,731 | 0.654 s | 89 sites | 3 of 4 |
| COUTSTAGE (pairs and first stage) | 50 | 480 | 75 | 2,274,434 | 2.703 s | 127 sites | 4 of 4 |
| SUMTAILS (17 unit tails) | 8 | 43 | 10 | 5,128 | 0.006 s | 88 sites | 1 of 4 |

The solver takes the fewest tracks first and the least width second, so SUM3 keeps to three tracks
at 109 sites although the channel has four; whether four would make it narrower was not tried. TAP, FILL and the two slices are drawn without a
solver.

## Routed block

The stages of `make block` took these wall times in the CI run above, from an empty `build/block/`,
with two threads for OpenROAD on the two cores. The figures are the ones `make block` prints.

| Stage | Wall time |
|---|---|
| `1_floorplan`: rows, tracks, end TAPs, supplies, VBN strap, supply pins | 0.2 s |
| `2_place`: global placement, signal pins, legalisation, FILL | 0.3 s |
| `3_route`: global and detailed routing | 19.8 s |
| `gds`: the block's GDS in KLayout | 3.3 s |

The detailed router's log (`build/block/3_route.log`) reports 27 violations after the 0th iteration,
1 after the 1st and `Number of violations = 0` after the 2nd; the router stops there, so the routed
block ends with no violation, and `make block` fails unless the last count is 0. The run of commit
a0fdfa9, before the leg rules, took 0.1, 0.5, 6.8 and 1.7 s with 36 violations after the 0th
iteration and 0 after the 1st (`doc/block.md`).
