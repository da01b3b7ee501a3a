# Well leakage of the TAP and FILL cells

The rows `tap.leak_na` and `fill.leak_na` (limit 1 nA) read the DC current that the bench's VDD
source feeds into the extracted netlist of the cell (`abs(i(vsupply))` in the TAP and FILL benches).
That netlist holds only wire capacitors: the kit has no diode that the extraction would place on a
plain NWell over the p-substrate, so nothing conducts from VDD and both rows read 0 nA. They cannot
see the reverse current of the junction between the NWell, tied to VDD by the n-tap strip under the
VDD rail in every cell, and the p-substrate at VSS. The table estimates that current from
two of the kit's junction models, for one cell alone.

| Cell | NWell, um (area um², perimeter um) | Corner | `dsub_2kv_mod` | `ddnwpsub` | 1 nA / larger |
|---|---|---|---|---|---|
| FILL | 0.96 x 3.33 (3.197, 8.58) | tt: 25 C, 1.2 V | 4.0e-7 nA | 1.4e-7 nA | 2.5e6 |
| FILL | | ss: 125 C, 1.08 V | 0.049 nA | 0.033 nA | 20 |
| TAP | 1.92 x 3.33 (6.394, 10.50) | tt: 25 C, 1.2 V | 8.0e-7 nA | 1.8e-7 nA | 1.3e6 |
| TAP | | ss: 125 C, 1.08 V | 0.098 nA | 0.042 nA | 10 |

The NWell spans y = 4.62 to 7.95 um and 0.24 um past each side of the cell. In a row the NWells of
neighbours merge, so their 3.33 um side edges are no junction edge there and a cell in a row leaks
less than the perimeter terms above count.

**Sources.** The SG13G2 Process Specification (Rev. 1.2) gives no reverse current for this junction:
its NMOS and PMOS sections (2.1, 2.2) give junction capacitance and breakdown only. The nearest
junction the kit models is `dsub_2kv_mod` in `libs.tech/ngspice/models/sg13g2_esd.lib`, the diode
from VSS to VDD inside the ESD diode `diodevdd_2kv`. Its instance area and perimeter (sub_A =
224.9559, sub_P = 81.12) are those of that cell's drawn NWell, 6.63 x 33.93 um in the kit's layout
generator (`libs.tech/klayout/python/sg13g2_pycell_lib/ihp/esd_code.py`), and the kit's LVS rules
(`libs.tech/klayout/tech/lvs/rule_decks/esd_derivations.lvs`) exclude nBuLay from that device: it is
a plain NWell on the p-substrate, as in FILL and TAP. Its card gives is = 1.7e-16 A per um² (n = 1,
xti = 3, eg = 1.11, tnom = 27, tlev 0) and no jsw, so no perimeter term; the card carries no note of
what it was fitted to. The second is the outer junction of the isolation box, subcircuit `ddnwpsub`
of `diodes.lib` (pins NWell and bn, the p-substrate), whose header says the model is designed for
the reverse direction, from -40 to +125 C, with no statistics. Its n side is the buried n-layer (in
`libs.tech/klayout/tech/lvs/rule_decks/diode_derivations.lvs` the box's n terminal is drawn on
nBuLay), so it stands in for an NWell only, but it has a perimeter term: `dsub_mod`, is = 4.052e-18
A per um², and `dsubedge0_mod` (used while xd < 0.6 um; xd is 0 by default), is = 4.052e-18 plus jsw
= 17.26e-18, in all 21.31e-18 A per um of perimeter, which gives 90 to 94 % of its figures; n =
1.01, xti = 2.112, tlev = 2, no eg. Each 27 C current is scaled as ngspice's diode scales that card,
with Tnom = 300.15 K: for tlev 0 by (T/Tnom)^(xti/n) exp((T/Tnom - 1) eg/(n k T)), 0.7350 at 25 C
and 9.029e4 at 125 C; for tlev 2 by (T/Tnom)^(xti/n) exp(Eg(Tnom)/(n k Tnom) - Eg(T)/(n k T)) with
Eg(T) = 1.16 - 7.02e-4 T²/(T + 1108) eV (eg, gap1, gap2 at their defaults), n = 1.01 for the is
terms (0.7255 and 1.523e5) and ns = 1, its default in ngspice 45 as `showmod` prints, for the jsw
term (0.7232 and 1.716e5). At 1.08 to 1.2 V the reverse current equals the saturation current to
better than 1e-4. Every corner section of `cornerDIO.lib` reads the same `diodes.lib` and
`sg13g2_esd.lib`, so ss differs from tt here only in temperature and VDD.

**Second check.** `benches/study_well_leakage.sp` places both cards on each NWell outline, reverse
biased at VDD, at 25 C and 1.2 V and at 125 C and 1.08 V. It was run with ngspice 45 by `make
study-leakage`, which copies it beside the kit's `.spiceinit` in build/study. In nA, at tt and ss, it printed 3.994e-7 and 0.04906 (FILL) and 7.988e-7
and 0.09813 (TAP) for `dsub_2kv_mod`, and 1.417e-7 and 0.03267 (FILL) and 1.807e-7 and 0.04151 (TAP)
for the two junction diodes of `ddnwpsub` (`douter`, `douteredge0`): each within 1 part in 10^4 of
its hand figure. The whole `ddnwpsub` draws a little more, 9.5e-7 and 0.034 nA (FILL), 9.9e-7 and
0.042 nA (TAP), because its two capacitance-only diodes (bv 145 and 155 V with nbv = 200) pass about
0.8 fA at 25 C and 1 pA at 125 C through ngspice's breakdown branch. The deck sets gmin = 1e-30:
ngspice's default of 1e-12 S across each diode would add 1.2 pA per diode at 1.2 V and hide the
junctions. On either card the well junction of one cell stays at or below a tenth of the 1 nA limit
at ss, and far below it at tt.
