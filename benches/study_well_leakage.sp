NWell to p-substrate junction reverse current of one FILL and one TAP cell
* Own study, run with plain ngspice beside the kit's .spiceinit; not a sign-off bench.
* Each cell's NWell outline (FILL 0.96 x 3.33 um, TAP 1.92 x 3.33 um) is reverse biased
* at VDD against the p-substrate (ground), with two of the kit's junction models:
*   nwell:   model dsub_2kv_mod of sg13g2_esd.lib, the NWell to substrate junction of the
*            kit's ESD diodes, given the NWell area in um2 and its perimeter in um;
*   isolbox: subcircuit ddnwpsub of diodes.lib (pins NWell, bn), the outer junction of
*            the isolation box. *_isolbox_* counts its two junction diodes, douter (area)
*            and douteredge0 (perimeter); *_isolbox_total_* is the whole subcircuit.
* ngspice puts gmin across every diode; the default 1e-12 S would add 1.2 pA per diode
* at 1.2 V, far more than the junctions themselves, so gmin is set out of the way.
* The corner sections of cornerDIO.lib all read the same diodes.lib and sg13g2_esd.lib,
* so tt and ss differ here only in temperature and VDD.
.lib cornerDIO.lib dio_tt
.option gmin=1e-30

vfn fn 0 1.2
dfn 0 fn dsub_2kv_mod area=3.1968 pj=8.58
vtn tn 0 1.2
dtn 0 tn dsub_2kv_mod area=6.3936 pj=10.5
vfi fi 0 1.2
xfi fi 0 ddnwpsub w=0.96u l=3.33u
vti ti 0 1.2
xti ti 0 ddnwpsub w=1.92u l=3.33u

.control
* tt: 25 C, VDD 1.2 V
option temp=25
alter vfn dc=1.2
alter vtn dc=1.2
alter vfi dc=1.2
alter vti dc=1.2
op
let fill_nwell_tt_na = abs(i(vfn)) * 1e9
let tap_nwell_tt_na = abs(i(vtn)) * 1e9
let fill_isolbox_tt_na = -(@d.xfi.douter[id] + @d.xfi.douteredge0[id]) * 1e9
let tap_isolbox_tt_na = -(@d.xti.douter[id] + @d.xti.douteredge0[id]) * 1e9
let fill_isolbox_total_tt_na = abs(i(vfi)) * 1e9
let tap_isolbox_total_tt_na = abs(i(vti)) * 1e9
echo "fill_nwell_tt_na = $&fill_nwell_tt_na"
echo "tap_nwell_tt_na = $&tap_nwell_tt_na"
echo "fill_isolbox_tt_na = $&fill_isolbox_tt_na"
echo "tap_isolbox_tt_na = $&tap_isolbox_tt_na"
echo "fill_isolbox_total_tt_na = $&fill_isolbox_total_tt_na"
echo "tap_isolbox_total_tt_na = $&tap_isolbox_total_tt_na"
* ss: 125 C, VDD 1.08 V
option temp=125
alter vfn dc=1.08
alter vtn dc=1.08
alter vfi dc=1.08
alter vti dc=1.08
op
let fill_nwell_ss_na = abs(i(vfn)) * 1e9
let tap_nwell_ss_na = abs(i(vtn)) * 1e9
let fill_isolbox_ss_na = -(@d.xfi.douter[id] + @d.xfi.douteredge0[id]) * 1e9
let tap_isolbox_ss_na = -(@d.xti.douter[id] + @d.xti.douteredge0[id]) * 1e9
let fill_isolbox_total_ss_na = abs(i(vfi)) * 1e9
let tap_isolbox_total_ss_na = abs(i(vti)) * 1e9
echo "fill_nwell_ss_na = $&fill_nwell_ss_na"
echo "tap_nwell_ss_na = $&tap_nwell_ss_na"
echo "fill_isolbox_ss_na = $&fill_isolbox_ss_na"
echo "tap_isolbox_ss_na = $&tap_isolbox_ss_na"
echo "fill_isolbox_total_ss_na = $&fill_isolbox_total_ss_na"
echo "tap_isolbox_total_ss_na = $&tap_isolbox_total_ss_na"
.endc
.end
