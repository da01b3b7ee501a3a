# CM42_COUT

CM42_COUT is the majority of three inputs in current mode, the first comparing cell of the 4-2
compressor. Each input pair steers its tail current into one of the summing nodes SP and SN (a high
X0P pulls SN down), so SP minus SN is (2k - 3) units for k inputs high, and its sign is the decision.
Two restoring stages bring that one-unit difference up to the standard swing at CP and CN. CP is high
when at least two of X0P, X1P and X2P are high.

| Part | Devices | Current | Load |
|---|---|---|---|
| input pair 0, 1, 2 | switches of one finger, W 2 um, L 0.13 um, about four unit tail devices | 4I (40 uA) | |
| summing nodes SP, SN | | | 4 rppd segments of 0.5 x 1.27 um, 3.2 kOhm |
| first restoring stage (SP, SN to QN, QP) | switches of 2 fingers x 1.5 um, six unit tail devices | 6I (60 uA) | 4 segments of 0.5 x 2.2 um, 5.1 kOhm |
| second restoring stage (QP, QN to CN, CP) | as the first | 6I (60 uA) | as the first |

One unit of the summing node is u = 40 uA x 3.2 kOhm, about 0.128 V. The deepest node (all three
pairs on one side) drops 3u, about 0.38 V, which keeps the conducting switch out of its tail's
headroom at ss. The cell draws 24 units (240 uA) from VDD.

## Layout

The three pairs sit side by side, each mirrored about its own tail, with the first and then the
second restoring stage to their right. SP and SN are a crossed pair: they swap tracks through a
Metal2 bridge at the centre of their own span (`crossed_at = "span"`), so each is the other's mirror
image, and a `[[bound]]` keeps both trunks within the input pairs and the first stage. Each stage's
loads sit above it in the rppd rows and are mirrored about its tail. The cell is 193 sites wide
(92.64 x 7.56 um, 700 um2) and uses the four channel tracks.

In the extracted netlist of the sign-off run below, SP and SN carry 18.3 and 20.2 fF of wiring, QN and
QP 7.6 and 8.2 fF, and CN and CP 1.4 fF each. Most of the summing nodes' wiring is coupling to the
trunks beside them. The two summing nodes differ by 10 %, although their trunks mirror each other,
because the trunks beside their halves differ. The leg-imbalance row will judge that.

## Figures

From the sign-off run of commit 12904ec on the extracted layout, with DLY1 drivers and one DLY1 as
the load (`benches/cout.sp`):

| Row | tt | ss | Limit |
|---|---|---|---|
| cout_swing, least (a one-unit code) | 256.5 mV | 256.0 mV | 240 to 380 mV |
| cout_swing, greatest | 302.2 mV | 318.3 mV | 240 to 380 mV |
| cout_tail | +0.6 to +1.2 % | -3.1 to -2.4 % | within 10 % |
| cout_delay, worst of six runs | 199.9 ps | 218.3 ps | at most 250 ps |
| cout_toggle | 1.48 GHz | 1.33 GHz | at least 1 GHz |
| cout_margin, least of eight codes | 125.5 mV | 130.0 mV | at least 80 mV |

The margin comes from a DC operating point at each of the eight codes. The delay is measured from the
zero crossing of the deciding pair at the cell's pins to that of CP minus CN. Each input decides in
turn, with the other two apart in both ways, and the slowest of the six runs and their two edges
counts. The toggle rate is found by an eight-step bisection in that slowest case. `make hand`
compares the margin with the switch current times the extracted summing load (0.99 and 0.98 of it)
and the delay with 0.69 R C summed over the three stages (1.11 and 1.12 times it).

## Why the currents are higher than planned

The plan gave the input pairs 2I into 6 kOhm and the restoring stages 4I with DLY1's loads. Built so,
the cell missed the delay row on its extracted layout. A first layout with two-finger input switches
and the crossing at the cell's axis, 205 sites wide, gave 391 ps at ss, and the same devices with
single-finger input switches and the crossing at its span (`tests/cases/cout_span`, 149 sites) gave
358 ps (both `signoff sim signoff/odlay.toml cout --corner ss` on the extracted netlist). Their
summing nodes carried 14 to 18 fF of wiring, and QN and QP 7 to 10 fF.

Doubling the summing current and halving its load keeps u but halves what each femtofarad on SP and
SN costs, and 6I stages with 5.1 kOhm loads keep the output swing while cutting the two stages' time
constants by a third. The price is 10 more units of current (240 against 140 uA) and wider tails. The
power goal against the kit's full adders is judged with the compressor slice.

The order of the four tracks matters too. In the sign-off run of commit 68219da, whose layout had QN
on the track between SP and SN over the first stage, the delay was 216 and 236 ps at tt and ss,
against 202 and 221 ps in that of commit 602a6d0, with a tail trunk there. QN moves against SP, so its coupling to SP is
multiplied by the first stage's gain (the Miller effect); this explanation was not measured apart.
CM42_COUT now lists its four tails in `crossed_between`, so no signal trunk may run between SP
and SN.
