# CM42_COUT

CM42_COUT is the majority of three inputs in current mode, the first comparing cell of the 4-2
compressor. Each input pair steers its tail current into one of the summing nodes SP and SN (a high
X0P pulls SN down), so SP minus SN is (2k - 3) units for k inputs high, and its sign is the decision.
Two restoring stages bring that one-unit difference up to the standard swing at CP and CN. CP is high
when at least two of X0P, X1P and X2P are high.

| Part | Switches | Tail | Load |
|---|---|---|---|
| input pair 0, 1, 2 | 2 fingers x 2 um, L 0.16 um | five unit devices, 5I (50 uA) | |
| summing nodes SP, SN | | | 4 rppd segments of 0.5 x 0.96 um, 2.56 kOhm |
| first restoring stage (SP, SN to QN, QP) | 2 fingers x 2 um, L 0.16 um | eight units, 8I (80 uA) | 4 segments of 0.5 x 2.0 um, 4.72 kOhm |
| second restoring stage (QP, QN to CN, CP) | 2 fingers x 1.5 um, L 0.13 um | six units, 6I (60 uA) | 4 segments of 0.5 x 2.2 um, 5.1 kOhm |

One unit at the summing nodes is u = 50 uA x 2.56 kOhm, about 0.128 V. The deepest node (all three
pairs on one side) drops 3u, about 0.38 V, which keeps the conducting switch out of its tail's
headroom at ss. The first stage's full swing is about 0.38 V at QN and QP, more than the output's, so
that a one-unit difference drives the second stage harder: QN minus QP is then about 233 mV at tt and
222 mV at ss (operating points of the extracted netlist in a review of commit 850ce25). The cell
draws 29 units (290 uA, 348 uW at 1.2 V) from VDD, about twice the 140 uA of the plan.

## Layout

The three pairs sit side by side, each mirrored about its own tail, with the first and then the
second restoring stage to their right. SP and SN are a crossed pair: they swap tracks through a
Metal2 bridge at the centre of their own span (`crossed_at = "span"`), so their trunks have mirrored
extents, and a `[[bound]]` keeps both within the input pairs and the first stage. Only the tails may
run on the track between them (`crossed_between`). Each stage's loads sit above it in the rppd rows
and are mirrored about its tail. The router's leg rules (`doc/mismatch.md`) give each leg the same
neighbours as its partner. The cell is 237 sites wide (113.8 x 7.56 um, 860 um2) and uses the four
channel tracks.

In the extracted netlist of the sign-off run of the leg-matched routing change, SP and SN carry 22.86
and 22.70 fF of wiring (0.687 %), QN and QP 8.85 and 8.84 fF (0.123 %), and CP and CN 1.400 and
1.394 fF (0.438 %), all under the 2 % of legs_cout. Before the rules, in the sign-off run below, SP and
SN carried 22.0 and 24.7 fF, 11 % apart, because the trunks beside their halves differed (SN coupled
4.5 fF to QN, SP only 0.4 fF to QP). Most of the summing nodes' wiring is coupling to the trunks beside
them.

## Figures

From the sign-off run of commit 850ce25 on the extracted layout. `benches/cout.sp` drives the inputs
through DLY1 cells and loads CP and CN with one DLY1; `benches/cout_mc.sp` drives them from ideal
sources at DLY1's levels, 200 samples with mismatch at tt.

| Row | tt | ss | Limit |
|---|---|---|---|
| cout_swing, least (a one-unit code) | 283.1 mV | 280.7 mV | 240 to 380 mV |
| cout_swing, greatest | 304.9 mV | 322.6 mV | 240 to 380 mV |
| cout_tail | +1.3 to +1.9 % | -2.3 to -1.6 % | within 10 % |
| cout_delay, worst of six runs | 207.1 ps | 227.5 ps | at most 250 ps |
| cout_toggle | 1.57 GHz | 1.35 GHz | at least 1 GHz |
| cout_margin, least of eight codes | 127.9 mV | 131.4 mV | at least 80 mV |
| cout_mc_margin, mean less 3 sigma | 116.6 mV | | at least 50 mV |
| cout_mc_yield, every code right by 240 mV | 1.0 | | at least 0.99 |
| cout_mc_offset, 3 sigma | 38.1 mV | | within 45 mV |
| dly1_mc_offset, 3 sigma | 36.4 mV | | within 45 mV |

The sign-off run of the leg-matched routing change, on the 237-site layout, gave: swing 283.1 to
304.8 and 280.4 to 322.5 mV, tail +1.9 and -2.4 %, delay 213.5 and 234.4 ps, toggle 1.53 and 1.31 GHz,
margin 127.9 and 131.3 mV at tt and ss; at tt cout_mc_margin 115.7 mV, cout_mc_yield 1.0,
cout_mc_offset 41.0 mV and dly1_mc_offset 36.4 mV. `doc/mismatch.md` gives three draws at ss.

The mismatch rows are judged at tt only. A review of commit 850ce25 ran the same bench at ss with 200
samples: the offset was 41.8 mV at 3 sigma, the margin 120.1 mV and the yield 1.0, and DLY1's offset
36.6 mV. With inputs of 240 mV, the least swing that the specification allows a driver, instead of
DLY1's 300 mV, the yield at ss fell to 0.995 and the offset rose to 42.5 mV. Both stand close to
their limits. The corners are tt at 25 C and ss at 125 C; at ss and -40 C the same review found TAIL3
at 0.278 V, under the 0.3 V at which the unit current row starts, with the output still at 307 mV.

The margin comes from a DC operating point at each of the eight codes. The delay is measured from the
zero crossing of the deciding pair at the cell's pins to that of CP minus CN. Each input decides in
turn, with the other two apart in both ways, and the slowest of the six runs and their two edges
counts. The toggle rate is found by an eight-step bisection in that slowest case. The offset is the
differential of X0, with X1 high and X2 low, at which CP minus CN crosses zero, found by a 14-step
bisection. `make hand` compares the margin with the switch current times the extracted summing load
(1.00 of it at both corners) and the delay with 0.69 R C summed over the three stages (1.11 and 1.14
times it).

## How the sizes were chosen

The plan gave the input pairs 2I into 6 kOhm and the restoring stages 4I with DLY1's loads. Built so,
the cell missed the delay row on its extracted layout. A first layout with two-finger input switches
and the crossing at the cell's axis, 205 sites wide, gave 391 ps at ss, and the same devices with
single-finger input switches and the crossing at its span (`tests/cases/cout_span`, 149 sites) gave
358 ps (both `signoff sim signoff/odlay.toml cout --corner ss` on the extracted netlist). Their
summing nodes carried 14 to 18 fF of wiring, and QN and QP 7 to 10 fF.

Raising the summing current and lowering its load in proportion keeps u but cuts what each
femtofarad on SP and SN costs. A form with 4I pairs into 3.2 kOhm and two 6I stages (commit 12904ec)
met every nominal row (199.9 and 218.3 ps), but it failed mismatch in a sign-off run of that commit
with `benches/cout_mc.sp` added: its offset was 60.1 mV at 3 sigma and its yield 0.74, because the first stage gave only about 190 mV at QN and QP from one unit, so the
second stage stayed half switched and its offset counted almost in full.

`make study-mismatch` simulates the schematic's offset with the mismatch of one group of devices at a
time (200 samples at tt, the kit models' `mm_ok` switch off for the others):

| Group with mismatch | Offset sigma, 4I form (12904ec) | Offset sigma, 850ce25 |
|---|---|---|
| input switches | 11.1 mV | 7.2 mV |
| input tails | 1.7 mV | 1.3 mV |
| summing loads | 4.0 mV | 3.9 mV |
| first stage | 11.8 mV | 8.5 mV |
| second stage | 7.2 mV | 5.2 mV |
| all devices | 19.5 mV | 13.4 mV |
 Larger input
and first-stage switches lowered their own share, and the first stage's larger swing lowered the
second stage's share. The larger currents of the input pairs and of the first stage pay for the
switches' capacitance, and the cell now takes 231 of the 240 sites that a row cell may have.

The order of the channel's four tracks matters too. In the sign-off run of commit 68219da, whose layout
had QN on the track between SP and SN over the first stage, the delay of the 4I form was 216 and 236 ps
at tt and ss, against 202 and 221 ps in that of commit 602a6d0, with a tail trunk there. QN moves
against SP, so its coupling to SP is multiplied by the first stage's gain (the Miller effect); this
explanation was not measured apart. CM42_COUT therefore lists its tails in `crossed_between`.
