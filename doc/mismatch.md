# Mismatch

A CML stage compares its two legs, so capacitance that one leg carries and its mirror does not
becomes a skew between the two outputs' edges and an offset at speed. The leg figure is ODLAY's own
measure of this on the layout. For each symmetry pair of nets that a cell's description declares, in
its `[symmetry]` `nets` and `crossed` pairs and in the `nets` of each `local` pair, `benches/legs.py`
sums each net's capacitors in the netlist that signoff extracted from the layout and divides the
difference of the two sums by their mean. A capacitor between two nets counts on both, one to ground
or to the substrate counts on its net, and one between two pieces of the same net counts on neither,
since it takes no charge from outside the net. Supplies, VBN and nets of no pair get no figure. The
largest figure of a cell is its `imbalance_pct`, which the rows legs_cout and legs_dly1 hold to 2 %.
Both benches read `$SIGNOFF_NETLIST`, so a fault's rebuilt layout is measured and not a stale
netlist.

## The router's leg rules

Each leg of a pair couples to the trunks on the tracks next to its own, so two legs load alike when
they have the same neighbours. The router takes three rules from the description alone, each a
function of `src/route.rs`:

| Rule | Function | What it asks |
|---|---|---|
| crossed pair | `crossed_surroundings` | the tracks beside the two legs of the crossed pair hold equal columns of other nets' trunks, counted over both segments of each leg, across the crossing |
| local net pairs | `twin_surroundings` | the two nets of each `nets` pair of a local pair have trunks of equal length with equal columns of other trunks beside them |
| gates apart | `gates_apart` | no drain net's trunk runs on a track next to the trunk of the net on its device's gate, within one column, because the stage's gain multiplies that coupling |

A column counts where a segment of another net lies on a neighbouring track; trunks two tracks away,
spurs and vias are not counted, and the extracted figure below is what judges the result.
`tests/router.rs` checks each rule on cases where the same build without it gave unequal legs: the
binary of commit 292b2b0 gave COUTSTAGE's SP 87 columns of neighbours and SN 83, COUTSPAN's 79 and
105, CHAIN2's MN 40 columns long and MP 46, and ran a drain beside its gate's net in PCROSS, TWO,
COUTSTAGE and COUTSPAN.

CM42_COUT built with the rules is 237 sites wide, six more than before, in four tracks. On the
netlist of commit 6655f26 its legs differed as the issue on leg-matched routing gave them (SP and
SN 22.04 and 24.68 fF, QN and QP 8.82 and 8.30 fF, CP and CN 1.364 and 1.392 fF); `benches/legs.py`
read 11.17 %, 6.14 % and 2.05 % on the layout of commit 292b2b0. The rules cost CM42_COUT 3.7 ps of
delay at tt and 3.8 ps at ss (213.5 and 234.4 ps against 209.8 and 230.6 ps in the sign-off runs of
this change and of commit a0fdfa9), within its 250 ps. CM2CMOS's description had no solution under
the rules while its converter switches were a local pair, and they are now a matched pair
(`doc/cm2cmos.md`).

## Leg figures of every pair

From `python3 benches/legs.py CELL --netlist build/extracted/CELL.spice` on the netlists that
`signoff extract` wrote for the layouts of the leg-matched routing change; the sign-off run of the
same layouts printed legs_cout.imbalance_pct = 0.687 and legs_dly1.imbalance_pct = 0.

| Cell | Pair | First leg, fF | Second leg, fF | Imbalance | Row |
|---|---|---|---|---|---|
| DLY1 | AP, AN | 0.6482 | 0.6482 | 0.000 % | legs_dly1, at most 2 % |
| DLY1 | YN, YP | 1.3359 | 1.3359 | 0.000 % | legs_dly1 |
| CM42_COUT | SP, SN | 22.8572 | 22.7007 | 0.687 % | legs_cout, at most 2 % |
| CM42_COUT | QN, QP | 8.8518 | 8.8409 | 0.123 % | legs_cout |
| CM42_COUT | CP, CN | 1.3999 | 1.3938 | 0.438 % | legs_cout |
| CM42_COUT | X0P, X0N | 0.8214 | 0.8222 | 0.095 % | legs_cout |
| CM42_COUT | X1P, X1N | 0.8244 | 0.8230 | 0.176 % | legs_cout |
| CM42_COUT | X2P, X2N | 0.8221 | 0.8242 | 0.250 % | legs_cout |
| CM2CMOS | AP, AN | 0.8028 | 0.8110 | 1.021 % | none |
| CM2CMOS | PN, PP | 16.8100 | 16.3101 | 3.018 % | none |

CM2CMOS has no leg row in the specification; its PN and PP are the one pair of the library above
2 %, and its output Y is a single CMOS pin.

## The dropped-symmetry fault

`tests/faults/symmetry_dropped.patch`, a deliberate test bug, removes from a copy of the crate the
mirror of device pairs about the cell's axis and of each local pair about its tail, the mirror of net
pairs and centred nets, the mirrored extents of the crossed pair, the centring of local tails and the
three leg rules; matched pairs still stand side by side. Its `[[fault]]` in `signoff/odlay.toml`
rebuilds CM42_COUT alone and expects `spec:legs_cout` to fail. Built so, CM42_COUT is 230 sites wide
and SP runs from column 38 to 128 where SN runs from 3 to 180. `signoff extract` and `benches/legs.py`
on that copy read SP and SN 75.3 % apart, and the sign-off run of this change caught the fault
(`faults`, 3 of 3).

## Monte Carlo rows

The rows cout_mc_margin, cout_mc_yield, cout_mc_offset and dly1_mc_offset run with signoff's
`samples = 200`, at tt as the specification judges them. Each sample is one ngspice run of
`benches/cout_mc.sp` or `benches/dly1_mc.sp` on the extracted netlists with `.option seed=N`, where
signoff's default draw takes N from 1 to 200. A sample draws from the kit's statistical data: the
`mos_tt_mismatch` section of `cornerMOSlv.lib` (which includes `sg13g2_moslv_mismatch.lib` and
`sg13g2_moslv_mod_mismatch.lib`) for every MOS, and `res_typ_mismatch` of `cornerRES.lib` for the
rppd loads; at ss the `mos_ss_mismatch` and `res_wcs_mismatch` sections. The kit's mismatch data
carries no gradient, so a device's place in the cell does not enter these figures, and a DC offset
does not depend on the legs' capacitance either.

In the sign-off run of this change:

| Row | Figure at tt | Limit | Samples that miss |
|---|---|---|---|
| cout_mc_margin, mean less 3 sigma | 115.7 mV (mean 125.7, sigma 3.31) | at least 50 mV | none: the least sample gave 116.5 mV (seed 186) |
| cout_mc_yield | 1.0 | at least 0.99 | none |
| cout_mc_offset, 3 sigma about the mean | -35.5 to 41.0 mV (mean 2.7, sigma 12.74) | within 45 mV | none: the widest sample gave 40.3 mV (seed 91) |
| dly1_mc_offset, 3 sigma about the mean | -36.0 to 36.4 mV (mean 0.2, sigma 12.07) | within 45 mV | none: the widest sample gave -29.6 mV (seed 40) |

A sample misses here when its own figure lies outside the row's bound (a margin under 50 mV, an
offset beyond 45 mV, or a code wrong at the output); the rows themselves judge the statistic.

### A risk at ss

The issue on leg-matched routing reports a draw with seeds 10001 to 10200 that gave CM42_COUT an
offset of -43.8 mV at 3 sigma at ss, against the 45 mV of cout_mc_offset, on the layout before the
leg rules. The same bench ran at ss on the leg-matched layouts, with `signoff sim
signoff/odlay.toml cout_mc dly1_mc --corner ss --samples 200`, with three draws:

| Draw | Seeds | cout_mc_offset, 3 sigma | sigma | cout_mc_margin | cout_mc_yield | dly1_mc_offset |
|---|---|---|---|---|---|---|
| default | 1 to 200 | -39.4 to 45.1 mV | 14.08 mV | 119.3 mV | 0.99 | 36.6 mV |
| `--seed 1` | 10001 to 10200 | -45.5 to 45.2 mV | 15.12 mV | 119.0 mV | 1.0 | 37.1 mV |
| `--seed 10001` | 100010001 to 100010200 | -41.2 to 42.7 mV | 13.98 mV | 119.1 mV | 1.0 | not run |

At ss the offset's 3 sigma lies at the limit: two of the three draws pass it by 0.1 to 0.5 mV, while
no single sample's offset reaches 45 mV (the widest, 44.1 mV, in the default draw). In the default
draw two samples, seeds 62 and 93, had a code wrong at the output by the 240 mV test, which is the
0.99 of the yield. A draw of 200 samples estimates sigma within about 5 %, so the three draws agree
with one another. Whether a seed draws the same values for the same device on two layouts was not
checked, so the figures of the earlier layout and these are not paired sample by sample. The rows
are judged at tt, where the offset is 41.0 mV; this stands as a risk, as design review J2 and Q5
record it.

## Hand check with two trunks

`tests/legs/trunks_gds.py` draws two parallel Metal1 trunks over bare substrate, A of 50 um and B of
52 um, both 0.21 um wide and 0.21 um apart. They start at the same x, so they face each other along 50 um and B runs on alone
for 2 um. KLayout draws them with the layer numbers of the kit's layer definitions, and `signoff
extract` extracts them on a scratch configuration whose library holds only this cell, so Magic runs
with the kit's rules and signoff's own script, as it does for the cells. The leg script then measures
the netlist that signoff wrote.

The nominal variant of the kit's Magic extraction rules gives Metal1 an area capacitance of
35.015 aF/um², a fringe of 39.585 aF/um on each edge, and a sidewall coupling of 28.735 aF/um
divided by the spacing less 0.057 um. For these trunks that is 7.353 aF/um of area, 39.585 aF/um on
each free edge and 187.8 aF/um of coupling. The hand calculation takes the facing edges as wholly
shielded from the substrate where the trunks face each other.

| Part of the capacitance | A, 50 um | B, 52 um |
|---|---|---|
| Area, 0.21 um by the length at 35.015 aF/um² | 367.7 aF | 382.4 aF |
| Fringe of the outer edge, the length at 39.585 aF/um | 1979.3 aF | 2058.4 aF |
| Fringe of the two ends, twice 0.21 um at 39.585 aF/um | 16.6 aF | 16.6 aF |
| Fringe of the facing edge beyond A, 2 um at 39.585 aF/um | 0 | 79.2 aF |
| Coupling, 50 um at 187.8 aF/um | 9390.5 aF | 9390.5 aF |
| Total | 11754.1 aF | 11927.1 aF |

The imbalance is then 173.0 aF over the mean of 11840.6 aF, or 1.461 %. Signoff's extraction of the
same trunks gives the following.

| Quantity | Hand calculation | Extracted | Extracted against the hand calculation |
|---|---|---|---|
| A to B | 9.391 fF | 8.980 fF | −4.4 % |
| A to substrate | 2.364 fF | 2.548 fF | +7.8 % |
| B to substrate | 2.537 fF | 2.721 fF | +7.3 % |
| A in all | 11.754 fF | 11.527 fF | −1.9 % |
| B in all | 11.927 fF | 11.700 fF | −1.9 % |
| `imbalance_pct` | 1.461 % | 1.490 % | +2.0 % |

The two legs differ by 173.0 aF in both, because the 2 um that B has alone see no neighbour. The
totals are 1.9 % apart through two effects of Magic that nearly cancel. The extracted coupling is to
its last digit what the sidewall rule gives with an offset of −0.050 um instead of −0.057 um, as if
the kit's offset were cut to 0.01 um. Magic also shields the facing edges only in part. It keeps
3.7 aF/um of their 39.6 aF/um of fringe at this gap, which is the 0.184 fF that each trunk carries
above the hand calculation.

`tests/legs/test_trunks.py` draws, extracts and measures the trunks again in `make test`, takes the
values of the hand calculation from the kit's rules, and fails when either total or the imbalance
is more than 20 % from it. A factor of 2 anywhere, such as a coupling counted on one net only or a
difference taken over the sum, cannot pass.
