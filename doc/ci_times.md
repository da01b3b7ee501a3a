# CI stage times

All figures below come from one run of `.ci/run` on a clean clone of commit f79f8ca (the tapped
template and the router's new features), with an empty HOME and an empty cargo home, restricted to
two cores by `taskset -c 0,1` on a machine of this project's kind (2026-12-22). The run ended with
`SIGNOFF OPEN` and took 128 s in all.

| Stage | Wall time | Budget in the plan |
|---|---|---|
| apt install | about 8 s (the rest of the total) | |
| `make test`: crates fetched and built, `cargo test --release`, hand-check tests | 70 s | 8 min with install |
| `make cells`: layout of every cell and slice | under 1 s | 4 min |
| `make extract` | 2 s | 16 min with characterisation |
| `make signoff`: `signoff run` whole, faults included | 45 s | 25 min |
| `make hand`: bench figures against hand calculations | 3 s | |

Inside the sign-off run the checks ran in parallel: drc 28 s, abutment 13 s, lvs 2 s, pex 2 s,
logic 24 s, spec 24 s, faults 15 s. The previous run (tapless template, commit 93db307) took 162 s
in all, with 54 s of sign-off.

## DRC time per cell and per abutment junction

signoff runs the kit's KLayout deck once over all cells, each judged alone now that every cell ties
its wells: 28 s for the six cells in the run above. On the tapless cells of commit 93db307 the same
deck run on each cell's GDS alone, on one core, with one thread and in deep mode (the whole deck,
not split as signoff splits it) took 7.7 to 9.3 s a cell. Nearly all of it is the deck's fixed
start-up, so the time hardly grows with the cell. That run was not repeated on the tapped cells.

The abutment check took 13 s in the run above; on the tapless cells it laid 36 side-by-side
junctions in 8 rows in 22 s.

## z3 models

From `build/report/NAME.txt` (z3 4.13.3 through the `z3` crate, seed 1, a limit of 50 million
resource units a check). The solve time is the sum over all checks of the cell. The library's cells
come from the CI run above; the router's cases from a build of commit f79f8ca on this machine.

| Cell | Variables | Assertions | Checks | Largest rlimit count | Solve time | Width | Tracks used of the channel |
|---|---|---|---|---|---|---|---|
| BIASREF | 9 | 29 | 4 | 1,651 | 0.001 s | 19 sites | 1 of 3 |
| DLY1 | 19 | 111 | 13 | 12,717 | 0.005 s | 41 sites | 2 of 3 |
| INGATE (internal gate) | 18 | 91 | 12 | 10,454 | 0.002 s | 40 sites | 2 of 3 |
| XLEFT (two crossed pairs) | 32 | 226 | 30 | 129,332 | 0.048 s | 55 sites | 3 of 3 |
| SUM3 (three crossed pairs) | 38 | 279 | 17 | 122,779 | 0.088 s | 109 sites | 3 of 3 |
| SUM3LPAIRS (pairs about the axis) | 31 | 212 | 13 | 28,277 | 0.005 s | 66 sites | 4 of 6 |
| SUMTAILS (17 unit tails) | 8 | 43 | 8 | 1,652 | 0.000 s | 88 sites | 1 of 3 |

TAP, FILL and the two slices are drawn without a solver.
