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
netlist. On the present layouts CM42_COUT reads 11.17 % on its summing nodes SP and SN, 6.14 % on QN
and QP and 2.05 % on CP and CN, and DLY1 reads 0 % on both of its pairs.

## Hand check with two trunks

We drew two parallel Metal1 trunks over bare substrate, A of 50 um and B of 52 um, both 0.21 um wide
and 0.21 um apart. They start at the same x, so they face each other along 50 um and B runs on alone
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
