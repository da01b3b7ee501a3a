# CI stage times

All figures below come from one run of `.ci/run` on a clean clone of commit 93db307, with an empty
HOME and an empty cargo home, restricted to two cores by `taskset -c 0,1` on a machine of this
project's kind (2026-12-22). The run ended with `SIGNOFF OPEN` and took 162 s in all.

| Stage | Wall time | Budget in the plan |
|---|---|---|
| apt install | about 5 s (the rest of the total) | |
| `make test`: crates fetched and built, `cargo test --release`, hand-check tests | 97 s | 8 min with install |
| `make cells`: layout of every cell and slice | under 1 s | 4 min |
| `make extract` | 2 s | 16 min with characterisation |
| `make signoff`: `signoff run` whole, faults included | 54 s | 25 min |
| `make hand`: bench figures against hand calculations | 4 s | |

Inside the sign-off run the checks ran in parallel: drc 20 s, abutment 22 s, lvs 2 s, pex 2 s,
logic 33 s, spec 32 s, faults 20 s.

## DRC time per cell and per abutment junction

signoff runs the kit's KLayout deck once over all cells, placed between TAPs: 20 s for the six
cells, about 3.3 s a cell. The same deck run on each cell's GDS alone, on one core, with one thread
and in deep mode (the whole deck, not split as signoff splits it):

| Cell | Time |
|---|---|
| TAP | 9.3 s |
| FILL | 7.7 s |
| BIASREF | 7.7 s |
| DLY1 | 7.7 s |
| FILL_PAIR | 8.1 s |
| ROWS2 | 8.0 s |

Nearly all of it is the deck's fixed start-up, so the time hardly grows with the cell. A lone
tapless cell shows LU.b in that run because nothing ties its substrate; signoff's own run places
row cells between TAPs, where they are clean.

The abutment check laid 36 side-by-side junctions in 8 rows and took 22 s, about 0.6 s a junction.

## z3 models

From `build/report/NAME.txt` of the same build (z3 4.13.3 through the `z3` crate, seed 1, a limit
of 50 million resource units a check). The solve time is the sum over all checks of the cell.

| Cell | Variables | Assertions | Checks | Largest rlimit count | Solve time | Width | Tracks |
|---|---|---|---|---|---|---|---|
| BIASREF | 9 | 29 | 4 | 1,651 | 0.001 s | 19 sites | 1 |
| DLY1 | 19 | 111 | 13 | 12,478 | 0.005 s | 41 sites | 2 |

TAP, FILL and the two slices are drawn without a solver.
