Design review
=============

The plan of the library was reviewed before any cell was built, hunting three kinds of failure:
ordinary operation, limits and mode changes, and budgets. The cases below were worked through with
schematic ngspice runs of the kit's models. A second review of the plan added cases S1 to S4,
building the first cells found cases B1 to B5, and a review of those changes found A1 to A9. The
plan then moved to tapped cells, reviewed as T1 to T4, and building them found C1 to C3. Building
CM42_COUT found G1 to G6, its review H1 to H9, sizing it against mismatch G7, and the review of that
J1 to J7. PMOS devices, CM2CMOS, the slice CENTRAL4 and the routed block found K1 to K8, and their
review L1 to L11. Characterising the central cells found M1 to M9, the pins, the dense block and the views for the
kit's LVS deck N1 to N10, and CM2CMOS's new form O1 to O8. A fresh review of those three changes
found P1 to P9, and the leg-matched routing found Q1 to Q7. Each row names the test or run that
covers it; a row whose part is not built yet names its row in ``signoff/pending``.

Figures quoted from a run name it. "Sign-off run" is ``signoff run signoff/odlay.toml`` on the
extracted layouts, as CI runs it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - PMOS triode loads (gate at VSS) sized for 0.30 V at tt cannot carry the tail current at ss:
       the swing reaches about 0.8 V and the tail loses its headroom.
     - high
     - Loads are rppd resistors, which move about 10 % between corners.
     - Rows dly1_swing and dly1_tail at tt and ss. Sign-off run: 296 and 312 mV, +0.5 and -3.3 %.
   * - R2
     - The headroom of the deepest summing node of CM42_SUM fails at ss; the restoring pair gets a
       fraction of its current.
     - high
     - Unit drops of 0.12 V (CM42_COUT) and 0.075 V (CM42_CARRY, CM42_SUM); the delay bench
       includes the 7I and 9I transient depths.
     - Sign-off run: ``cout_margin`` (127.9 and 131.4 mV at tt and ss, see G7). Not built yet:
       ``odlay:spec:carry_swing``, ``odlay:spec:sum_swing``.
   * - R3
     - One restoring stage cannot turn one unit of difference into the standard swing.
     - high
     - Two restoring stages with DLY1-sized loads in every comparing cell.
     - Sign-off run: ``cout_swing`` (256.5 and 256.0 mV at a one-unit code). Not built yet:
       ``odlay:spec:carry_swing``, ``odlay:spec:sum_swing``.
   * - R4
     - A W 2 / L 1 um unit mirror gives 9.5 to 12.25 uA over its drain range, so the unit-current
       row can never pass.
     - high
     - Unit device W 2 / L 2 um; the row spans the tails' real drain range, 0.3 to 0.8 V.
     - Rows biasref_unit_min and biasref_unit_max. Sign-off run: 9.44 to 10.65 uA.
   * - R5
     - Nothing wrote the extracted netlists, and a fault's rebuilt layout would be measured from a
       stale one.
     - high
     - ``make extract`` runs ``signoff extract``; leg imbalance is a command bench reading
       ``$SIGNOFF_NETLIST``.
     - CI from a clean clone. The leg-imbalance part is not built yet: ``odlay:spec:legs_dly1``,
       ``plan:fault:symmetry_dropped``.
   * - R6
     - An offset taken at the output of a limiting stage hides the input offset about ten times.
     - high
     - Offsets are referred to the input by a bisection of the DC input at the zero crossing.
     - Not built yet: ``odlay:spec:dly1_mc_offset``, ``odlay:spec:cout_mc_offset``.
   * - R7
     - Merging the deck's two value files in the wrong order lets the PyCell file's Cnt_a hide a
       garbled default, so the garbled-rule fault goes uncaught; both files hold a text LBE_h.
     - high
     - Read as the kit's deck does (the default file wins) and validate only the rules ODLAY uses;
       ``ODLAY_DECK`` names a copy.
     - Tests ``default_file_wins_on_a_shared_key``, ``garbled_contact_reaches_the_layout``,
       ``kit_text_values_of_unused_rules_do_not_stop_a_build``; the fault ``garbled_cnt_a``.
   * - R8
     - CELL, FILL, FILL, CELL leaves an NWell gap that pairwise abutment does not see; pSD past the
       VDD edge covers the n-tap of a TAP in the mirrored row.
     - high
     - FILL and TAP draw the full NWell and pSD bands. Since the tapped template, pSD stops short
       of the n-tap strip under the VDD rail in every cell, so no cell of the mirrored row covers
       an n-tap.
     - drc and lvs of the slices FILL_PAIR and ROWS2. The routed block is not built yet:
       ``odlay:routed``.
   * - R9
     - DLY1 with a 2I tail is too slow (66 ps at tt, 114 to 125 ps at ss) and the CI budget was
       overrun.
     - high
     - 4I tail; 5 by 5 tables with the slowest side state found once; faults rebuild one cell;
       stage times recorded.
     - Rows dly1_delay and dly1_toggle. Sign-off run: 44 and 49 ps; 3.60 and 3.21 GHz at tt and ss.
       Stage times in ``doc/ci_times.md``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - CM42_CARRY and CM42_SUM decide on 75 mV, yet only CM42_COUT and DLY1 have mismatch rows, so a
       die with an offset near the allowed 45 mV can pass every nominal row and decide wrongly.
     - high
     - Own 200-sample margin and yield rows for both cells at tt and ss, with CM42_COUT's limits.
     - Not built yet: ``plan:own:carry_mc_margin``, ``plan:own:carry_mc_yield``,
       ``plan:own:sum_mc_margin``, ``plan:own:sum_mc_yield``.
   * - S2
     - The 17 unit tails of CM42_SUM do not fit the widest row cell, and two unit devices do not
       stack in the NMOS band.
     - high
     - Held on the tapless template: 17 units of the drawn W 2 / L 2 um device were unsat within 80
       sites. Fixed by the tapped template, whose cells tie their own wells and may be 240 sites
       wide: the 17 units build in one row cell of 88 sites.
     - Test ``seventeen_unit_tails_fit_a_row_cell`` (``tests/cases/sum_tails``).
   * - S3
     - Cout, Carry and Sum settle one, two and three comparing cells after the inputs; a DLYP2 shifts
       an output by far less than that, and no row bounds the skew.
     - medium
     - Chains of DLY1 or DLYH4 sized to the Sum path delay Cout and Carry, DLYP2 only trims, and an
       own row bounds the skew at tt and ss.
     - Not built yet: ``plan:own:cm42_output_skew``.
   * - S4
     - The kit is said to give each rppd 1.5 % spread whatever its size, so splitting a load into
       segments would lower the simulated mismatch but not the real one.
     - none
     - Does not hold for this kit. The model scales the sheet-resistance spread with area: in 200
       samples, each with a fixed seed, one 3.43 um segment spread 1.50 %, four in series 0.78 %
       and one whole 13.72 um load 0.81 %. The loads stay split because a 14 um resistor does not fit the row
       otherwise, not for matching.
     - Study ``benches/study_rppd_split.sp`` (``make study-rppd``).

Found while building the first cells
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A diode-connected BIASREF has IREF and VBN on one net, and signoff's lvs refuses two ports on
       one net.
     - high
     - An rppd of 0.5 x 2 um closes the diode from IREF to the gate. It carries no DC current, so the
       reference is unchanged, and it filters the bias line.
     - lvs of BIASREF; rows biasref_unit_min and biasref_unit_max.
   * - B2
     - FILL_PAIR as DLY1, FILL, FILL, DLY1 alone fails LU.b and leaves an untied substrate, because a
       block must tie its wells inside.
     - high
     - A TAP at each end at first. The tapped template ties the wells in every cell, so FILL_PAIR
       is DLY1, FILL, FILL, DLY1 again, with no TAP.
     - drc and lvs of FILL_PAIR.
   * - B3
     - After extraction DLY1 toggled at only 2.66 GHz at ss with drain-source-drain switches of
       1 um fingers.
     - high
     - Source-drain-source switches (one drain diffusion on each output) and 0.8 um fingers:
       3.25 GHz at ss, delay 49 ps; 3.21 GHz on the tapped template, whose rppd rows are closer.
     - Row dly1_toggle at tt and ss; hand check ``tests/hand/toggle.py``.
   * - B4
     - The loads lie over the NWell band, which a lone cell does not tie, so its extracted netlist has
       a floating node and ngspice finds the operating point only by its transient fallback.
     - low
     - Fixed by the tapped template: the n-tap strip under the VDD rail ties the NWell inside every
       cell. The sign-off run no longer notes a transient fallback for the biasref and dly1 benches,
       and the hand checks' second simulations dropped their 1 TOhm shunt with no change in their
       figures.
     - The sign-off run's notes on the benches; ``tests/hand/figures.py``.
   * - B5
     - lef21 3.0.0-pre.2 writes top-level SITE and MACRO lines and "CLASS CORE;" in forms that
       OpenROAD's LEF reader refuses.
     - medium
     - ODLAY mends those two forms in lef21's text.
     - Unit test ``opening_lines_lose_their_semicolon``; lef check of every cell.

Review of the changes made while building the first cells
----------------------------------------------------------

Cases B1 to B5 changed the plan, and the synthesiser's model is new. A reviewer with no part in the
work hunted for their failures in the later steps, with probe cells built by ODLAY, signoff's drc
and lvs on copies of the project, and schematic ngspice runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - The channel holds three Metal1 tracks; with mirror pairs about the cell's axis, each pair's tail
       net crosses the axis and needs a track of its own, so three switch pairs (CM42_COUT's input
       stage) were unsat in a probe.
     - high
     - Each pair is mirrored about its own tail (``local`` in a description), and the summing nodes
       are a crossed pair (T4). Three such pairs build in three tracks (see D1).
     - Tests ``three_pairs_about_the_cell_axis_need_a_fourth_track`` and
       ``three_crossed_pairs_fit_three_tracks`` (``tests/cases/sum3``, ``sum3_pairs``).
   * - A2
     - Only two rppd rows fit the NWell band: a DLY1 load pair takes 40 sites, and the loads of the
       comparing cells and DLYH4 need 120 to 160 sites, past the 80-site limit.
     - high
     - Fixed by the tapped template: cells tie their own wells and may be 240 sites wide.
     - Test ``widest_row_cell_is_240_sites`` (``tests/cases/width``: 240 sites build, 241 and 242
       are refused).
   * - A3
     - DLYH4 fits neither a row cell (A2) nor a slice, because slices only abut and never wire the
       stages together, and a slice with TAPs is a block the routed datapath cannot place as a row
       cell.
     - high
     - Choose DLYH4's form with A2.
     - Not built yet: ``plan:cell:DLYH4``.
   * - A4
     - ODLAY draws no PMOS, and a PMOS in the NWell band has no gate-contact row; CM2CMOS needs six and
       C2CM one.
     - high
     - A PMOS kind in the NWell band with its own gate row, treated as an obstacle by the channel.
     - Not built yet: ``plan:own:pmos``.
   * - A5
     - Restoring stages built with DLY1's 1.6 um switches give 207 and 214 mV (CM42_COUT) and 144
       and 132 mV (CM42_SUM) at tt and ss from a one-unit input, and their 3-sigma offset (31 mV)
       leaves CARRY and SUM under 50 mV of margin; W 2 x 2.0 um gives 273 and 289 mV.
     - high
     - "DLY1-sized" restoring stages take DLY1's loads and tail only; their switches are sized apart.
     - Sign-off run: ``cout_swing``. Not built yet: ``plan:own:carry_mc_margin``,
       ``plan:own:sum_mc_margin``.
   * - A6
     - An input gate with a ground source and three fingers (or two, drain first) joined its gates
       across a VSS column, so one Metal1 shape carried both nets, and ODLAY raised no error.
     - medium
     - Fixed: ODLAY refuses a gate bar that would cross a ground column.
     - Test ``input_gates_are_not_joined_across_a_ground_column`` (``tests/cases/gatebar``).
   * - A7
     - Gates driven inside a cell cannot be reached: the bias line fills the Metal2 layer at the gate
       row. A spur down the gate's own track to about 1.77 um, then Metal1 over the finger to the
       pad, needs a gate pitch of 0.86 um, which L 0.13 um devices already have.
     - high
     - Fixed: a gate net that is no port is reached by a Metal1 lead from its gate pad up to a Via1
       at 1.765 um and a Metal2 spur, whose foot clears the bias line by Mn_b.
     - Tests ``internal_gate_is_reached_over_the_bias_line`` and
       ``gate_lead_clears_its_neighbours_up_to_the_metal_space`` (``tests/cases/ingate``).
   * - A8
     - The lone cell's floating NWell makes ngspice find operating points by its transient fallback,
       which characterisation and the 200-sample runs would rely on (see B4).
     - low
     - Fixed by the tapped template (see B4). Characterisation will still fail on a fallback in its
       logs.
     - The sign-off run's notes on the benches; ``odlay:liberty`` for characterisation.
   * - A9
     - An extracted netlist older than the layout could be characterised.
     - low
     - Fixed: ``make lib`` depends on ``make extract``.
     - Makefile.

The reviewer found these sound: BIASREF's resistor does not make the bias loop ring (a 0.5 uA step on
IREF with 12 to 300 unit tails on VBN overshot under 0.25 % at tt and ss); the rppd blocks of
mirrored rows sit 0.42 um apart (EXTB_b 0.31, Sal_b 0.42); signoff's lvs accepts a PMOS in an untied
well; FILL_PAIR's farthest NMOS active is 18.55 um from a tap (LU_a 20 um); DLY1's leg capacitances
are equal (YP and YN 1.203 fF, AP and AN 0.493 fF); and its offset from threshold mismatch alone is
31 mV at 3 sigma, inside 45 mV.

Review of the template change
-----------------------------

The tapless template could not hold the comparing cells (A1, A2, A7 and S2), so the plan moved to
tapped cells with strips under both rails, a 240-site bound, pair-local mirroring, an internal gate
reach and PMOS in the NWell band. The change was reviewed once more against the kit's rule values,
the Magic extraction file and schematic ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The n-tap strip at 7.41 um sits 0.06 um from the top rppd row's SalBlock (Sal.d 0.20 um), so
       the rows drop 0.14 um and the channel falls from three tracks to two.
     - high
     - One SalBlock covers both rppd rows, and so does one EXTBlock (see D1), so their pitch is set
       by Gat.b (0.68 um) and not by Sal.b or EXTB.b: the channel holds four tracks over the unit
       tail device. The template check fails below three channel tracks; the height stays at 18
       tracks.
     - Test ``channel_of_fewer_than_three_tracks_is_refused`` (16 tracks give two; the template holds
       exactly four); drc of every cell.
   * - T2
     - Two full-width SP and SN trunks of 58 um add 11 to 27 fF a node, 242 to 295 ps at ss against
       the 250 ps row.
     - high
     - CM42_COUT's switches carry 2I into 6 kOhm; the SP and SN spans are bounded to the input
       pairs.
     - Sign-off run: ``cout_delay``, 207.1 and 227.5 ps at tt and ss, after G1 and G7 raised the
       currents.
   * - T3
     - A third restoring stage for CM42_CARRY goes past its 300 ps row, because the stage count was
       judged on swing alone.
     - high
     - The stage count is judged on swing and delay together at ss.
     - Not built yet: ``odlay:spec:carry_delay``, ``odlay:spec:sum_delay``.
   * - T4
     - SP and SN declared as a mirrored net pair are unsat, and undeclared they are neither mirrored
       nor measured.
     - medium
     - SP and SN cross at the axis through a Metal2 crossover, each the other's mirror, with a track
       between them.
     - Tests ``crossed_nets_swap_tracks_at_the_axis`` and
       ``crossed_segments_follow_the_outer_terminals`` (``tests/cases/xleft``, ``xright``, ``xwide``).
       Not built yet: ``odlay:spec:legs_cout``, ``plan:fault:symmetry_dropped``.

Found while building the tapped template
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - pSD drawn over the p-tap strip from side to side failed pSD.c1 at both sides of every lone
       cell, where the strip's P+ Activ ends on the pSD edge.
     - high
     - The pSD over the p-tap strip reaches pSD_c1 past each side; neighbours' pieces overlap.
     - drc and abutment of every cell.
   * - C2
     - A one-site FILL's pSD over the p-tap strip, 0.54 by 0.36 um, is under pSD_k (0.25 um2).
       Found from the rule values before the first run.
     - medium
     - The strip's pSD is made tall enough for pSD_k in a one-site cell (0.47 um), the same in every
       cell so that mirrored rows merge.
     - drc of FILL.
   * - C3
     - TAP's p-tap column, stopped at NW_f below the NWell, would leave its pSD 0.21 um below the pSD
       band, under pSD_b. Found from the rule values.
     - medium
     - The column stops pSD_b short of the band as well.
     - drc of TAP.

Found while building the router
-------------------------------

Every case below that writes a layout was run through signoff's drc on a scratch copy of the
project with the cases added to its library (INGATE, XLEFT, XRIGHT, XWIDE, SUM3, SUM3L, SUM3LPAIRS,
W240 and SUMTAILS), and each gave no violation. That run is not part of CI, which judges the
library's own cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The crossover needs the track between the crossed nets free at the axis, so with three tracks
       no tail may span the axis on the middle track. On a three-track channel, three crossed pairs
       with two-unit tails (SUM3) build only by moving the middle pair off the axis, at 109 sites,
       and the same pairs mirrored about the cell's axis are unsat. CM42_COUT's pairs with a
       restoring stage beside them were unsat in three tracks (E1).
     - high
     - Fixed: one EXTBlock covers both rppd rows, as the SalBlock does, and the channel holds four
       tracks. drc, lvs and abutment of every cell stayed clean, and DLY1 went from 44.0 and 48.9 ps
       and 3.65 and 3.25 GHz to 44.3 and 49.2 ps and 3.60 and 3.21 GHz at tt and ss, since its rppd
       rows now lie 0.68 um apart. The axis-mirrored pairs build at 81 sites in four tracks.
     - Tests ``three_crossed_pairs_fit_three_tracks`` (on a 17-track row),
       ``three_pairs_about_the_cell_axis_need_a_fourth_track``,
       ``cout_input_pairs_and_first_stage_fit_the_channel`` and
       ``three_pairs_about_the_cell_axis_take_a_fourth_track_where_crossed_pairs_take_three``;
       drc, lvs and abutment of every cell.
   * - D2
     - A cell takes one crossed pair at most, and the three columns about its axis take no
       terminal whose spur would cross the bridge.
     - low
     - None needed for CM42_COUT, which has one summing pair. A second pair would need a crossover
       of its own away from the axis.
     - Tests ``crossed_nets_swap_tracks_at_the_axis`` and ``second_crossed_pair_is_refused``.
   * - D3
     - The gate lead's check against its neighbouring strips cannot fail from a description in
       this kit: the gate pitch is at least 0.96 um, which leaves 0.27 um against M1_b (0.18 um).
     - none
     - The check stays for other rule values.
     - Test ``gate_lead_clears_its_neighbours_up_to_the_metal_space`` runs it on a copied deck
       with M1_b at 0.27 um (builds) and 0.275 um (refused).
   * - D4
     - The solver takes the fewest tracks first and the least width second, where the architecture
       sets area first. A probe that let every cell use the whole channel before stepping
       the width down gave SUM3 85 sites in four tracks instead of 109 in three, CHAIN2 82 instead
       of 84 and BIASREF 18 instead of 19; DLY1 and COUTSTAGE kept 41 and 123.
     - medium
     - None in this issue: of the library's cells only BIASREF would change, by one site.
       CM42_COUT's summing capacitance (E3) decides the order in the next step.
     - Sign-off run: ``cout_delay`` met with the order unchanged (G1, G7).

Review of this issue's changes
------------------------------

The tapped template, the router's new features and the repairs were given to one reviewer with no
part in the work, who hunted for their failures in ordinary operation, at limits and in budgets,
with probe cells built by ODLAY, signoff's drc, lvs, pex and abutment on scratch copies of the
project, and a small OpenROAD block of the row cells' LEF views. E1, E2, E5 and E6 were fixed in
this issue.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - CM42_COUT's three crossed input pairs with a 4I restoring stage beside them, whose gates SP
       and SN are reached inside the cell, were unsat in the three-track channel, with the stage
       beside the pairs or between them, bounded or not.
     - high
     - Fixed by a fourth channel track (D1). The input pairs and the first stage (COUTSTAGE) build
       in four tracks at 123 sites, and stay unsat on a 17-track row.
     - Test ``cout_input_pairs_and_first_stage_fit_the_channel``; drc of COUTSTAGE in a sign-off
       run on a scratch copy, not part of CI.
   * - E2
     - Stages mirrored each about its own tail could not be chained: the nets between them had to
       be listed in ``nets`` for the mirror image, which also mirrors their trunks about the cell's
       axis, and two chained DLY1 stages were unsat.
     - high
     - Fixed: a local pair may list net pairs of its own, which its mirror image swaps and which
       are not mirrored about the cell's axis. Their trunks are not mirrored at all, so the legs
       between chained stages are balanced only by their order (in CHAIN2, MN spans 40 columns and
       MP 46).
     - Tests ``chained_stages_are_mirrored_each_about_its_own_tail``,
       ``local_net_also_mirrored_about_the_axis_is_refused`` and
       ``local_pair_swapping_an_unknown_net_is_refused``. Leg balance: not built yet,
       ``odlay:spec:legs_cout``, ``odlay:spec:legs_dly1``.
   * - E3
     - The crossed pair's mirrored extents make the summing trunks long, and the bound does not
       shorten them: a probe of SUM3 with 6 kOhm loads had SP and SN trunks of 82 columns (39 um)
       and 9.9 fF of extracted wiring a node, about 6 fF of it to the tail trunks; at about 2.8 ps a
       fF at ss that is some 28 ps on CM42_COUT's delay (estimated, not simulated).
     - medium
     - None in this issue. CM42_COUT's delay row is judged on the extracted layout in the next step,
       where the summing span may join the solver's objective or the stage order may change.
     - Sign-off run: ``cout_delay``. The summing nodes carry 22.0 and 24.7 fF and the row is met
       after G1 and G7.
   * - E4
     - OpenROAD's tapcell with a 30 um distance, as first tried on our site, put tap columns
       inside rows, and a 71.5 um probe cell then failed detailed placement (DPL-0036).
     - medium
     - Every cell ties its own wells, so the block script places TAP as the endcap only.
     - Not built yet: ``odlay:routed``.
   * - E5
     - The LEF wrote metal of a pin's own net as an obstruction over the pin, and OpenROAD's
       detailed router found no access point for DLY1's YP (DRT-0073).
     - medium
     - Fixed: metal of a port's own net is part of its PIN. A probe block of three DLY1 and one
       SUM3 then routed with an empty DRC report.
     - Test ``no_obstruction_covers_a_signal_pin``; lef and rebuilt checks.
   * - E6
     - LU_a and LU_b were still read and validated though nothing draws with them since every cell
       ties its wells.
     - low
     - Fixed: dropped from the rules ODLAY reads.
     - Rule-reading tests.
   * - E7
     - The channel's upper tracks (4.62, 5.04 and 5.46 um) lie in the NWell band, where a PMOS
       must stand at least NW_c (0.31 um) inside, so over a PMOS's columns only the lowest track
       stays free. Found from the rule values.
     - medium
     - None yet: the PMOS kind treats its columns as an obstacle to the upper tracks, and CM2CMOS
       is sized for that.
     - Not built yet: ``plan:own:pmos``, ``plan:cell:CM2CMOS``.

The reviewer found these sound: the template check counts the channel as the synthesiser does
(every cell with a W 2 um device reports the same count); the tap strips, pSD and NWell read their
rules by name; a Metal1 sliver planted in a probe was caught by drc, so the check is not blind;
INGATE and the crossed probe passed lvs and pex; OpenROAD accepted TAP as the endcap; and every
figure of the well leakage note and the rppd study matched a rerun.

Review of the fixes
-------------------

The fixes of E1, E2 and E5 changed the template, the description and the LEF, so they were given to
one more reviewer with no part in the work, who worked them through the same way, with the parent
commit built beside them for comparison. F1, F4 and F5 were fixed in this issue.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The rppd rows' pitch and the top row are drawn for a body Rppd_a wide, yet a wider load was
       built without an error: at 0.6 um drc failed Gat.b, and at 0.8 and 1.0 um the two rows'
       poly merged and lvs found YP, YN and VDD shorted.
     - low
     - Fixed: an rppd load of any other width is refused. Every load of the library is 0.5 um.
     - Test ``rppd_of_another_width_is_refused`` (``tests/cases/wide_rppd``).
   * - F2
     - CM42_COUT's form with both restoring stages (COUTSTAGE and a second stage, each mirrored
       about its own tail) built at 205 sites, with columns 0 to 39 empty, because the crossed
       pair and its loads are mirrored about the cell's axis while the stages sit to one side.
       drc, lvs, pex and lef passed.
     - medium
     - None in this issue. The next step settles CM42_COUT's form, where the crossed pair and its
       loads may be mirrored about a named device as local pairs are.
     - Fixed by G2: CM42_COUT is 193 sites with no empty columns.
   * - F3
     - Local net pairs leave the legs between chained stages unmirrored: in that probe QN and QP
       extracted 10.63 and 7.02 fF with the better stage order (about 19 ps of skew at 7.6 kOhm,
       estimated), and SP and SN 16.40 and 19.59 fF.
     - high
     - None in this issue. The leg-imbalance rows judge the extracted figure; a report line of each
       local pair's trunk lengths would show it at build time.
     - Not built yet: ``odlay:spec:legs_cout``, ``odlay:spec:legs_dly1``.
   * - F4
     - A net swapped by a local pair could also be centred, about the axis or a device, and the
       cell then built 40 sites wider.
     - low
     - Fixed: a local pair's net in any ``centred_nets`` list is refused.
     - Test ``local_net_also_mirrored_or_centred_is_refused``.
   * - F5
     - A slice numbers its pins per cell name, so two different cells with a port of one name
       (DLY1 and a copy under another name) gave one pin AP0 holding both cells' metal, and ODLAY
       raised no error. This predates the issue.
     - low
     - Fixed: such a slice was refused, naming the port and both cells. K5 replaced the refusal
       by numbering each port name on its own.
     - Test ``slice_numbers_a_port_name_shared_by_two_cells_in_their_order``
       (``tests/cases/slice_names``).

The reviewer found these sound: with one EXTBlock, drc, lvs and pex passed for one row of one
segment, two rows of one, three and four segments and odd counts in one row, and every extracted
rppd line (count, l and w) equalled the parent commit's; DLY1's legs stayed equal (YP and YN 1.276
fF each, up from 1.202); an OpenROAD block of BIASREF, five DLY1 and a crossed cell routed with no
detailed-routing violation and every pin accessed, with no via on a gate pad under the bias line;
and signoff's lef and rebuilt checks caught a pin moved onto another net's metal and a 1 nm edit.

Found while building CM42_COUT
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The planned form (three 2I pairs into 6 kOhm, two 4I stages with DLY1's loads) misses
       cout_delay on its extracted layout: 391 ps at ss with two-finger input switches crossed at
       the cell's axis, 358 ps with single-finger switches crossed at their span
       (``tests/cases/cout_span``), both ``signoff sim ... cout --corner ss``. SP and SN carried 14
       to 18 fF of wiring, QN and QP 7 to 10 fF.
     - high
     - Fixed in the circuit: 4I pairs into 3.2 kOhm (u about 0.128 V), two 6I stages with 5.1 kOhm
       loads, single-finger W 2 um input switches and 2 x 1.5 um stage switches. That form met the
       nominal rows (199.9 and 218.3 ps) and then failed mismatch (H1), so G7 sized it again.
     - Sign-off run: ``cout_delay``, ``cout_swing``, ``cout_toggle``; ``doc/cm42_cout.md``.
   * - G2
     - A crossed pair swaps at the cell's axis, so a cell whose stages sit to one side of its
       summing section takes empty columns on the other side (F2).
     - medium
     - Fixed: ``crossed_at = "span"`` lets the pair swap at the centre of its own span, at a column
       the solver chooses; loads and input nets of such a cell are local pairs.
     - Tests ``crossed_pair_swaps_at_the_centre_of_its_span``,
       ``crossed_pair_at_the_axis_takes_empty_columns``, ``garbled_crossing_place_is_refused``.
   * - G3
     - A cell's layout depended on the cells solved before it in the same run, because the z3
       crate keeps one context a thread: CM42_COUT built alone and in ``make cells`` gave two
       different track orders, 202 and 216 ps at tt.
     - high
     - Fixed: each cell is solved on a thread of its own.
     - Test ``layout_does_not_depend_on_the_cells_built_before_it``.
   * - G4
     - The router did not keep a signal trunk from between the crossed pair's tracks. In the layout
       of G3's shared context QN ran there over the first stage and cost 14 to 15 ps.
     - medium
     - Fixed: ``crossed_between`` lists the only nets allowed there, and CM42_COUT lists its four
       tails. Its layout then moved TAIL0 between the tracks as well and gave 199.9 and 218.3 ps,
       but SP and SN now extract 18.3 and 20.2 fF (18.5 each before), for the leg-imbalance row.
     - Tests ``only_the_listed_nets_run_between_the_crossed_pair``,
       ``crossed_between_with_unknown_or_crossed_net_is_refused``; ``cout_delay`` in the sign-off run.
   * - G5
     - A two-finger switch of L 0.13 um takes 7 sites and a single finger of the same width 5, so
       two-finger input switches cost 12 sites of summing span.
     - low
     - Fixed: single-finger W 2 um input switches. The stage switches keep two fingers for their
       gain.
     - Sign-off run: ``cout_margin``, ``cout_swing``.
   * - G6
     - The sense check of the schematics was missing, so a schematic whose legs are swapped and a
       layout that matches it would pass lvs together.
     - high
     - Fixed: ``odlay sense`` simulates each CDL at tt over every input code and compares the sense
       of each output with the description's function, at 120 mV either way.
     - ``make sense`` in CI; tests in ``tests/sense.rs``, among them the leg-swap patch.
   * - G7
     - With mismatch at tt (200 samples, ``benches/cout_mc.sp``), the 4I form of G1 gave an offset of
       60.1 mV at 3 sigma and a yield of 0.74 (H1). ``make study-mismatch`` put the offset's sigma
       at 11.1 mV from the input switches, 11.8 mV from the first stage and 7.2 mV from the second
       (200 samples).
     - high
     - Fixed in the circuit: 5I pairs with 2 x 2 um switches at L 0.16 um into 2.56 kOhm, an 8I first
       stage with the same switches and 4.72 kOhm loads (0.38 V of full swing, about 230 mV from one
       unit), and the 6I second stage. 290 uA and 231 of the 240 sites. The study's sigma fell from
       19.5 to 13.4 mV in all (200 samples each).
     - Sign-off run: ``cout_mc_offset`` 38.1 mV, ``cout_mc_yield`` 1.0, ``cout_mc_margin`` 116.6 mV,
       ``cout_delay`` 207.1 and 227.5 ps; ``doc/cm42_cout.md``.

Review of CM42_COUT's changes
-----------------------------

CM42_COUT's currents (G1), the crossing at the span (G2) and the sense check changed the plan, so
they were given to one reviewer with no part in them, who read the changes from commit f9d1cb0 and
probed them on scratch copies, with ``crossed_between`` still uncommitted. The mismatch figures
below come from the reviewer's own 60-sample benches at tt, which are not in the repository. All
figures in H1 to H9 are of the 4I form of G1, which G7 then sized again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The restoring stages have too little gain for mismatch. With X0 deciding, the input offset
       had a sigma of 22.4 mV (67 mV at 3 sigma against the 45 mV row), 13.6 mV of it from the
       input pair, and at a one-unit code the output ranged from 206 to 287 mV, 15 of 60 samples
       under 240 mV. The first stage gives only 189 mV at QN and QP from one unit, so the second
       never switches fully and the least swing (256 mV) is near its 240 mV limit.
     - high
     - Fixed by G7. The sign-off run of the 4I form with the mismatch benches added confirmed it:
       60.1 mV at 3 sigma and a yield of 0.74 over 200 samples.
     - Sign-off run: ``cout_mc_offset``, ``cout_mc_yield``; ``make study-mismatch``.
   * - H2
     - QN and QP run across both restoring stages on different tracks with different spans, and
       mirroring each pair about its own tail cannot balance them: 7.6 against 8.2 fF (7 %), and
       SP and SN 18.3 against 20.2 fF (10 %) in the present layout, against a 2 % row.
     - high
     - None in this issue. QN and QP could become a second crossed pair, or their spans could be
       bound equal; the leg-imbalance bench must be built before the layout is taken as final.
     - Open: ``odlay:spec:legs_cout``; ``plan:fault:symmetry_dropped``. After G7 the extracted QN and
       QP are 8.8 and 8.3 fF, SP and SN 22.0 and 24.7 fF.
   * - H3
     - A crossing mirrors the trunks' extents, not their neighbours. SN ran beside QN for 41 columns
       (3.68 fF) where SP had no such neighbour. Moving that capacitance from QN to QP in the
       extracted netlist of commit f7b4ed8, which leaves both totals equal, took the ss delay from
       220.6 to 239.1 ps and the toggle rate from 1.33 to 1.23 GHz.
     - high
     - None in this issue: the present layout meets the rows, and the sign-off run judges every
       rebuilt layout. Keeping signal trunks off the tracks next to a crossed pair would make it
       robust.
     - ``cout_delay`` and ``cout_toggle`` in the sign-off run; ``odlay:spec:legs_cout``.
   * - H4
     - The plan puts a tail or VSS trunk between the crossed tracks wherever the pair runs side by
       side. ``crossed_between`` only keeps other signals out, and the middle track is empty over
       columns 32 to 99, where SP and SN couple 2.4 to 3.0 fF directly.
     - low
     - None: the router has no VSS trunk in the channel, and an empty track carries no signal.
     - Test ``only_the_listed_nets_run_between_the_crossed_pair``.
   * - H5
     - The plan's rows still give CM42_COUT 2I pairs into 6 kOhm and 14 units. CM42_CARRY and
       CM42_SUM on G1's recipe would need some 40 and 48 unit tail devices, and SUM's tails alone
       would take about 276 sites against the 240-site bound.
     - medium
     - None in this issue. The plan's rows are the specification's and are not edited here; the
       compressor step must sum width and power before it takes the recipe.
     - Open: ``plan:cell:CM42_CARRY``, ``plan:cell:CM42_SUM``, ``odlay:goals:cm42_power_vs_fa2``.
   * - H6
     - The margin row judges the summing network only (a review probe gave a sigma of 4.4 mV), so
       the stage offset that dominates H1 never reaches it.
     - medium
     - None: the row is the specification's. The yield and offset rows judge the decision.
     - Open: ``odlay:spec:cout_mc_yield``, ``odlay:spec:cout_mc_offset``.
   * - H7
     - The tail row sums all 24 units, so a stage two units short (about -8 %) would pass, and at a
       one-unit code at ss TAIL3 sits at 0.32 V, 20 mV above the low end of the unit current's
       range.
     - low
     - None: lvs catches a missing unit device, and the mismatch step will size the stages again.
     - lvs in the sign-off run.
   * - H8
     - The sense check lists a cell with input and output pairs but no function and passes, which
       is the case of the slices FILL_PAIR and ROWS2 today; it runs at tt only and refuses CMOS
       ports, which CM2CMOS, C2CM and DLYP2 have.
     - low
     - None in this issue: ``odlay build`` refuses a CML cell with outputs and no function, and
       CMOS ports come with CM2CMOS.
     - Open: ``plan:cell:CM2CMOS``.
   * - H9
     - The toggle search takes the peak-to-peak of CP minus CN without asking for a zero crossing in
       every half period.
     - low
     - None: with levels nearly symmetric about zero, 80 % of the DC peak-to-peak cannot be reached
       without crossing zero.
     - Not run.

The reviewer found these sound: the six cout figures and the sense check (least margin 256.7 mV,
all eight codes right) on both trees, and signoff's ss deck run directly by ngspice gave the same
220.6 ps.

Review of the sizing against mismatch
-------------------------------------

G7 changed the cell's currents and switches again, so it went to one more reviewer with no part in
it, who read commit 850ce25 and ran the sign-off benches on a copy, among them at ss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - J1
     - Every leg pair is over the 2 % row: SP and SN 22.04 and 24.68 fF (11.3 %), QN and QP 8.82 and
       8.30 fF (6.1 %), CP and CN 1.364 and 1.392 fF (2.05 %). SN couples 4.5 fF to QN, SP 0.4 fF to
       QP. Making QN and QP a second crossed pair, as H2 proposed, is refused: a cell has one crossed
       pair (D2).
     - high
     - None in this issue. The leg-imbalance bench comes with the mismatch step, which must let the
       router take a second crossed pair or bind QN and QP to equal spans, within the 9 sites left.
       Later fixed without a second crossed pair by the router's leg rules (Q1).
     - Row ``legs_cout`` (0.687 % in the sign-off run of the leg-matched routing change); the
       ``symmetry_dropped`` fault.
   * - J2
     - The mismatch rows run at tt only. At ss over 200 samples the offset was 41.8 mV at 3 sigma
       (a 60-sample run read 36.0 mV), 3.2 mV from the limit; margin 120.1 mV, yield 1.0, DLY1 36.6 mV.
     - medium
     - None: the specification judges mismatch at the typical corner. The figure stands in
       ``doc/cm42_cout.md`` so that the margin is known.
     - The review's ``signoff sim ... cout_mc --corner ss --samples 200``.
   * - J3
     - ``benches/cout_mc.sp`` drives DLY1's 300 mV levels. With 240 mV inputs, the least that the
       swing row allows a driver, the yield at ss was 0.995 over 200 samples and 0.983 over 60, and
       the offset 42.5 mV; the failing sample's one-unit codes gave 239.1 and 238.6 mV.
     - medium
     - None in this issue: the cell's legal levels are DLY1's, as the logic check drives them, and
       every cell of the library swings at least 280 mV. More first-stage gain would widen it.
     - The review's ``cout_mc`` runs with 240 and 280 mV inputs.
   * - J4
     - 290 uA is about twice the plan's 140 uA, and the recipe would make CM42_CARRY and CM42_SUM
       larger still (H5).
     - medium
     - None in this issue; the compressor step sizes CARRY and SUM against a power budget.
     - Open: ``odlay:goals:cm42_power_vs_fa2``, ``plan:cell:CM42_CARRY``, ``plan:cell:CM42_SUM``.
   * - J5
     - The note and G7 said that the first stage swings about 0.38 V from one unit. That is its full
       swing; QN minus QP is 233 mV at tt and 222 mV at ss at a one-unit code.
     - low
     - Fixed in ``doc/cm42_cout.md`` and G7.
     - The review's operating points of the extracted netlist.
   * - J6
     - ``make study-mismatch`` ran 40 samples, about 11 % of error on each sigma, and G7 quoted 11.1
       mV where 200 samples give 13.4 mV.
     - low
     - Fixed: 200 samples by default, and the count is printed with each figure.
     - ``make study-mismatch``.
   * - J7
     - At ss and 125 C the stage tails sit at 0.345 V at one-unit codes, and at ss and -40 C TAIL3 falls
       to 0.278 V, under the unit current row's 0.3 V; the output still swung 307 mV.
     - low
     - None: the specification's corners are tt at 25 C and ss at 125 C. The note states the range.
     - Tail rows at ss; the review's operating points at ss and -40 C.

The reviewer found these sound: ``mm_ok=0`` removes the MOS and rppd mismatch of a device and leaves
the rppd mean where it was; mismatch survives ``alterparam`` and ``reset``; signoff fails a row on a
broken sample rather than skipping it; the four mismatch benches measure what their rows say; and the
offset with X1 low and X2 high correlated 0.974 per sample with the bench's arrangement.

Found while building CM2CMOS, the central slice and the routed block
--------------------------------------------------------------------

Every PMOS case below was run through the kit's KLayout decks (the front deck and the maximal deck,
with the command lines that signoff uses) on a scratch build. That run is not part of CI, which judges
the library's cells in signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - A PMOS gate needs 0.30 um of pSD around it (pSD.i), more than the 0.18 um that pSD.c asks of its
       active, so the first PMOS drawn up to pSD.c failed the maximal deck twice on a lone PMOS.
     - high
     - Fixed: the PMOS active ends pSD_i below the pSD band's top (7.08 um).
     - Test ``lone_pmos_sits_under_the_ntap_strip_with_its_gate_row_below``; drc of CM2CMOS in the
       sign-off run.
   * - K2
     - An NMOS of one contact row (a 0.5 um finger in a CM2CMOS draft) put its Via1 0.035 um from the
       strip's end (V1.c1) and left the strip under M1_d. No cell before had fingers under 0.8 um.
     - high
     - Fixed: the via rises until its endcap fits, and the strip grows to M1_d.
     - Test ``narrow_devices_keep_a_via_endcap_on_their_strips``.
   * - K3
     - On a 0.3 um NMOS the strip's via sat so low that its Metal2 came 0.135 um from the bias line
       (M2.b), in the second CM2CMOS draft.
     - high
     - Fixed: the via rises to the height of the internal gate leads, whose Metal2 clears the line by
       Mn_b.
     - Test ``spurs_of_narrow_nmos_clear_the_bias_line``.
   * - K4
     - A 0.4 um PMOS strip grown up to M1_d came within M1_b of the VDD rail, and then, grown down,
       lost its via endcap.
     - medium
     - Fixed: a PMOS strip grows down, away from the rail, and keeps V1_c1 above its via.
     - Test ``narrow_devices_keep_a_via_endcap_on_their_strips`` at 0.3, 0.4 and 0.5 um.
   * - K5
     - CENTRAL4 abuts DLY1 and CM2CMOS, which both have AP and AN, and F5 refused such a slice.
     - high
     - Fixed: a slice numbers each port name on its own (AP0 of DLY1, AP1 of CM2CMOS).
     - Test ``slice_numbers_a_port_name_shared_by_two_cells_in_their_order``; CENTRAL4 in the
       sign-off run.
   * - K6
     - The sense check refused every output that is not a P and N pair (H8), so ``make sense`` would
       fail on CM2CMOS.
     - high
     - Fixed: a single output whose name ends in neither P nor N is judged within 10 % of a rail, as
       signoff's logic check judges it.
     - Tests ``cm2cmos_output_follows_ap_from_rail_to_rail``,
       ``cm2cmos_with_its_input_legs_swapped_fails``, ``cmos_output_at_mid_rail_is_undecided`` and
       the unit tests of ``output_ports`` and ``threshold_mv``.
   * - K7
     - CM2CMOS as planned (a 2I pair into diode and cross-coupled PMOS loads, two inverters) misses
       the delay row by far: 367 and 396 ps at tt and ss on the schematic, 719 and 777 ps on the
       extracted layout, where LP carries about 5 fF of wiring at 20 uA. The toggle row then fails
       too (0.95 and 0.78 GHz extracted).
     - high
     - None in this issue. Sizing searches on the schematic, and other forms at 4I and 8I (current
       mirror loads, a push-pull output from three mirrors), reached at best 147 ps at ss, with the
       tail node under the unit current's range; none leaves room for the extraction's factor of
       about two. The converter's form is to be chosen again (``doc/cm2cmos.md``).
     - Open: ``odlay:spec:cm2cmos_delay``, ``odlay:spec:cm2cmos_toggle``.
   * - K8
     - ``benches/cm2cmos.sp`` read the tail current 0.95 ns after the input edge, before the
       extracted cell settled at ss, and gave +28.6 % (sign-off run of adc887a).
     - medium
     - Fixed: the first period is 4 ns and the reads come 1.95 ns after each edge (-5.2 % at ss).
     - Sign-off run: ``cm2cmos_tail``; ``tests/hand/cm2cmos.py`` against two biasref units.


Review of the PMOS, slice and block changes
-------------------------------------------

The PMOS devices, the narrow strips, the slice numbering, the sense check's CMOS outputs and the routed
block changed the plan's synthesiser and flow, so they went to one reviewer with no part in them, who
read the commits from c35fe19 to 1544421, rebuilt 0e48067 when it landed, and ran every case through
the kit's decks and signoff's drc, lvs and pex on scratch copies. Among them were 53 random cells of
one to three PMOS, rppd loads and NMOS in mixed orders.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A mirror pair whose first device's gate port has a pin and whose second's drives a PMOS gate
       too: the copy kept a pin for the second and left the PMOS gate open (lvs: port AN lacks 1
       sg13_lv_pmos gate).
     - medium
     - Fixed: such a pair is refused, naming both ports.
     - Test ``mirror_pair_whose_gate_ports_are_reached_unlike_is_refused`` (``tests/cases/ports``).
   * - L2
     - An output port that also drives an NMOS gate, with no PMOS on it, got a pin on the gate and a
       trunk on its drains, apart (lvs: port Y lacks its drains).
     - medium
     - Fixed: a port with more than one terminal in the cell is reached from the channel on its
       NMOS gates, and the router places its pin.
     - Test ``output_port_on_an_nmos_gate_joins_its_drains``; lvs of the reviewer's cells, passing
       on 793e843.
   * - L3
     - A port on the gates of two NMOS drew two pins that nothing joined (lvs: the port A is open).
       It predates this issue, and 12 of the 53 random cells failed lvs so.
     - medium
     - Fixed as L2.
     - Test ``port_on_two_nmos_gates_is_one_trunk``; the 54 cells of the reviewer's set that build on
       793e843 passed drc and lvs in a scratch signoff run.
   * - L4
     - Fingers narrower than Cnt_a and its enclosure (0.30 um) were built with illegal contacts
       (Cnt.c, Cnt.g).
     - low
     - Fixed: both kinds refuse such a width.
     - Test ``fingers_narrower_than_a_contact_and_its_enclosure_are_refused``.
   * - L5
     - The M2.b of K3, found on the reviewer's 0.3 to 0.44 um NMOS before K3 landed.
     - medium
     - Fixed by K3.
     - Test ``spurs_of_narrow_nmos_clear_the_bias_line``.
   * - L6
     - The README said that 1.0 um PMOS fingers leave every track of a four-track channel. They leave
       three: the gate bar sits 0.14 um above the fourth.
     - low
     - Fixed in the README: 0.74 um leaves four.
     - Test ``four_tracks_pass_under_a_pmos_of_074_um_and_three_under_one_of_1_um``.
   * - L7
     - Numbering by port name gave eleven A and one A1 the same pin A10, with no error.
     - low
     - Fixed: a repeated pin name is refused.
     - Test ``slice_numbering_that_repeats_a_pin_name_is_refused``.
   * - L8
     - A slice dropped pins that its ``ports`` left out, with no error.
     - low
     - Fixed: a pin that is no port of the cell is refused.
     - Test ``slice_pin_that_is_no_port_is_refused``.
   * - L9
     - The sense check refuses a CMOS output whose name ends in P or N (such as QN).
     - low
     - None: CMOS outputs are named to end in neither letter, as the README says.
     - Unit test ``single_outputs_are_cmos_and_stray_p_or_n_outputs_refused``.
   * - L10
     - A cross-coupled PMOS latch mirrored about the cell's axis is unsat with mirrored nets and
       costs 77 sites crossed at its span, against 41 unmirrored.
     - low
     - None: CM2CMOS mirrors its pair about the tail and keeps its loads in order; it has no leg
       row.
     - CM2CMOS built at 40 sites.
   * - L11
     - ``make block`` printed the last violation count and passed whatever it was.
     - low
     - Fixed: it fails unless detailed routing ends with 0 violations.
     - ``make block`` in CI.

The reviewer found these sound: 20 PMOS variants (w 0.4 to 2.15 um, l 0.13 to 2 um, one to four
fingers, either order, diode-connected, in series) are clean in the kit's decks and 2.2 um is
refused; a three-row slice with mirrored, staggered rows and PMOS at the cells' edges beside TAP,
another PMOS, rppd, BIASREF and FILL is clean; the obstacle's track arithmetic is exact at its
boundary; PMOS bodies and well ties pass lvs and pex; two block runs from an empty folder and runs
with one or three threads or other seeds give the same DEF; and with a CMOS cell standing in for
CM2CMOS the block routed with no violation and passed routed. Not checked: abutment and pex of PMOS
cells in signoff (the sign-off run did them later), sense at ss, CMOS inputs, pin access under other
nets' Metal2 spurs, and the block's antenna and density.


Found while characterising the central cells
--------------------------------------------

``odlay characterise`` was built on the sense check's ngspice driver and run on the extracted row
cells at tt and ss. Each case below was found by a run of it, of signoff's ``liberty`` and ``arcs``
checks, or of the spot check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - signoff's leakage item sums every source of its deck, the BIASREF fixture and its 10 uA
       reference included (about 12 uW at tt), so CM2CMOS's own 24 to 26 uW read as 36 to 38 uW,
       outside the factor of 1.35. DLY1 (48 against 60 uW) and CM42_COUT stay inside it.
     - medium
     - None in the Liberty, which keeps the cell's own power. The four items stand in
       ``signoff/pending`` with a reason that starts with 'tool:'.
     - The spot check's leakage of every state (within 5 %); ``odlay:arcs:CM2CMOS/*/leakage/*``.
   * - M2
     - signoff's energy item gives each leg of a differential output the whole energy of an edge in
       which both legs switch, and passed DLY1's tables at half its own figure (-2.89 against
       -5.79 fJ at tt, slew 20 ps, load 2 fF). Written unshared, the tables would make a power
       analysis count the edge twice.
     - medium
     - The Liberty shares an edge's energy equally between the output pins that switch in it
       (``doc/characterisation.md``).
     - The spot check's energy (within 5 % or 0.2 fJ); CM2CMOS, with one output, agreed with signoff
       within 0.2 %.
   * - M3
     - The first tables took the load's charge at the output's own swing (C x 0.3 V x vdd), while a
       power analysis adds half of C vdd^2 for each toggle; the sum then overstated a CML edge by
       about 0.75 C vdd^2 at 1.2 V.
     - low
     - The load's CV2 is taken at the rail, so the internal energy of a CML pin is about
       -C vdd^2 / 2 and the sum comes to what the supply gives.
     - Unit test ``an_edge_is_measured_at_half_swing_and_twenty_to_eighty``; signoff's energy items.
   * - M4
     - CM2CMOS's rising delay runs from 499 to 738 ps at tt and from 771 ps up at ss, so no single
       specify delay lies inside both tables' ranges.
     - low
     - The specify delay is the tt value at the reference point moved into the range that signoff's
       liberty check accepts, 0.95 of the least to 1.05 of the greatest table value at each corner
       (733 ps); ranges that do not meet even so stop the build of the model.
     - Unit test ``specify_delays_lie_within_every_corner``; the liberty check's specify items.
   * - M5
     - BIASREF's IREF is fed by an ideal current source, so an AC probe in series with it carries no
       current and the admittance came out as 0 / 0.
     - low
     - BIASREF's pins take an AC current and read the pin's impedance.
     - ``make lib``; ``tests/hand/bias_pin.py`` for the VBN of DLY1 and CM42_COUT.
   * - M6
     - The Liberty gave TAP, FILL and BIASREF an input VBN, which their LEF declares inout.
     - low
     - VBN is inout in those three cells and an input of the logic cells, as the issue's form asks.
     - The liberty check's pins items.
   * - M7
     - ngspice's fallback to a transient operating point prints a note, not an error, so a run that
       converged only that way passed the error patterns of the sense check.
     - medium
     - Fallback lines (transient op, optran, timestep too small, stepping failed) fail every run of
       the sense check and of the characteriser.
     - Unit test ``fallbacks_are_found``.
   * - M8
     - A test fixture of BIASREF without its dummies left the first Newton steps of every run with
       rppd terminals far from their bodies, and the kit's resistor model printed a warning there.
       The extracted BIASREF, whose dummies tie IREF to VSS, gives none.
     - low
     - None in the product: a warning fails the run, as it should. The test fixture keeps the
       dummies.
     - Integration test ``a_buffer_gets_both_corners_twice_alike``.
   * - M9
     - CM2CMOS's energy at ss still creeps by about 0.05 fJ for each further nanosecond after the
       characteriser's 3 ns window, so the spot check's longer window reads 2.4 % more.
     - low
     - None: it is half the spot check's allowance; a longer window costs every run of every cell.
       Listed as a weakness in ``doc/characterisation.md``.
     - The spot check's energy of CM2CMOS at ss.


Found while making the pins route in a dense block
--------------------------------------------------

The block of ``make block`` grew to 67 cells at 83 % of its core, and the input pins were redrawn.
Each case below was found by a run of ``make block``, ``make access`` or the build's access check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - An input pin under the bias line leaves no room for the router's Metal2 patch of minimum area
       either way. Up, it overlaps the bias line, a short that the kit's DRC deck merges away. Down,
       it comes within Mn_b of a patch on the same track in the mirrored row across the shared rail.
       The dense block on the LEF of 964556f ended with 8 violations after 20 iterations (four
       spacings between patches of two rows, four shorts to VBN), all at CM42_COUT's inputs.
     - high
     - Each pin on a gate leads up over its finger to the lowest Metal1 track whose patch drawn down
       keeps Mn_b from the bias line (2.52 um).
     - ``make block``: 0 violations after the 2nd of 20 iterations; ``make access``.
   * - N2
     - Nothing in the build looked at a pin's room for a patch, so a cell could be drawn that no
       router reaches cleanly and only a dense block would show it.
     - high
     - Every build looks for each signal pin's on-track Via1 access points with room for a patch up
       and down its track, away from other nets' Metal2 by Mn_b and from the cell's top and bottom
       edges by half of it, and stops when a pin has none.
     - Unit tests in ``src/access.rs``: a pin under the bias line, a lead 5 nm short of the via's
       endcap, another net's Metal2 at the spacing and 5 nm inside it, on the next track, and a
       patch past the cell's edge; every row cell's build report.
   * - N3
     - ``make block`` read only the last violation count and ran the router's default of 64
       iterations, which took 833 s on the earlier dense trial; a pin that the router could not
       reach left only a warning in its log.
     - medium
     - Detailed routing stops after 20 iterations, and ``block/route_check.py`` fails on a count
       other than 0, on no count at all and on any warning or error about access.
     - ``tests/block/test_route_check.py``.
   * - N4
     - OpenROAD's global placement diverged (GPL-0305) on a block of one instance, so the per-cell
       access block could not be placed that way.
     - low
     - The lone cell is put in the middle of its row and legalised.
     - ``make access``.
   * - N5
     - The leads add wiring to every input. On the sign-off run of this change DLY1's toggle rate at
       ss fell from 3.21 to 3.07 GHz against its 3 GHz row, and its delay rose from 44.3 to 46.6 ps
       at tt; CM42_COUT's rose from 207.1 to 209.8 ps at tt and 227.5 to 230.6 ps at ss.
     - medium
     - None: every row that passed still passes. The lead is the shortest that reaches an on-track
       point with room both ways; an access point between tracks would save 0.33 um of lead at the
       cost of the router's preference for on-track points, and was not tried.
     - Rows ``dly1_toggle``, ``dly1_delay`` and ``cout_delay`` at tt and ss.
   * - N6
     - The block's global placement aimed at a density of 0.7, under the 83 % that the dense
       netlist fills.
     - low
     - The target density is 0.9.
     - ``make block``.
   * - N7
     - The kit's KLayout LVS deck takes MOS from M lines only and read every transistor of our CDL,
       whose MOS are X lines, as an empty subcircuit call; it also compares the rppd's ``ps``, which
       a straight drawn segment extracts as 0 against the CDL's 180n.
     - medium
     - ``odlay kit-cdl`` writes each cell's schematic in the kit's form, ``cells/NAME.kit.cdl``,
       from the hand-written CDL and the GDS: M lines, and each rppd with the ``ps`` and ``b``
       measured on its drawn segment. signoff's rebuilt check compares the committed files.
     - ``make kit-lvs`` (doc/block.md): BIASREF, DLY1, CM42_COUT, CM2CMOS, FILL_PAIR, CENTRAL4 and
       the routed block match; crate tests of ``src/kitcdl.rs``.
   * - N8
     - BIASREF's left dummy had all four terminals on VSS. The kit's deck leaves such a device out of
       its extraction and signoff's Magic keeps it, so no one schematic matched both.
     - medium
     - Dummies carry on the fingers' source and drain alternation with their gates on ground, so both
       of BIASREF's dummies lie between IREF and VSS. IREF's capacitance rose by about 9 % and the
       unit current moved by 5 nA at most.
     - signoff's lvs and pex; ``make kit-lvs`` on BIASREF; rows ``biasref_unit_min`` and
       ``biasref_unit_max``.
   * - N9
     - The kit's deck takes net names from the text layers (Metal1 8/25, Metal2 10/25), and our
       labels were on the pin layers only, so it found no port.
     - medium
     - Each pin's label is written on its text layer as well, with the datatypes read by name from
       the kit's layer definitions.
     - ``make kit-lvs``; tests of the labels in ``tests/build.rs`` and ``tests/router.rs``.
   * - N10
     - TAP and FILL alone give the kit's deck no circuit and so no port, and ROWS2 alone has two bias
       lines that only the level above joins, which the deck extracts as two nets.
     - low
     - None: the deck's ``ignore_top_ports_mismatch`` and ``implicit_nets`` switches are left off.
       Inside a slice or the routed block, where the cells are flattened and the strap joins the
       rows, the runs match.
     - ``make kit-lvs``: the three mismatches are printed with the deck's own words.


Found while choosing CM2CMOS's form again
-----------------------------------------

A schematic search of 91 forms (``benches/study_cm2cmos_forms.py``, doc/cm2cmos.md) and three forms
drawn and extracted chose a 20I pre-stage at half swing into a 12I pair with a PMOS mirror and one
inverter. Each case below was found by one of those runs, by the bench, the hand check or the spot
check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - The 2I latch form gave 724 and 786 ps at tt and ss on its extracted layout and 0.96 and
       0.77 GHz, missing both its delay and toggle rows.
     - high
     - The pre-stage form: 246.2 and 264.8 ps, 2.54 and 1.81 GHz, tail -1.8 and -8.0 %. The delay
       row stays open with its figures and cause; no form of the search came under 249 ps at ss on
       the schematic.
     - Rows ``cm2cmos_delay``, ``cm2cmos_toggle`` and ``cm2cmos_tail``; ``tests/hand/cm2cmos.py``.
   * - O2
     - A description could not draw a current mirror's two PMOS as a matched pair. A mirror pair's
       second device is a copy of the first with its nets swapped, but the diode has gate and drain
       on one net and the output device on two.
     - medium
     - ``matched`` pairs: the second device stands right of the first in its band and is drawn as
       the mirror image of its own device, with its own nets; type, size and order are checked.
     - Tests ``a_matched_pair_stands_side_by_side_as_mirror_images`` and
       ``a_matched_pair_of_unlike_devices_or_apart_is_refused`` (``tests/cases/matched``).
   * - O3
     - The first ``matched`` check sliced the device list from the first device to the second and
       panicked when the second came first.
     - low
     - Fixed: the order is checked before the slice.
     - Test ``a_matched_pair_of_unlike_devices_or_apart_is_refused``.
   * - O4
     - The bench's ground current cannot tell the inverter's static current from the tails', and
       with OUT's low level lifted off ground the inverter conducts with AP high.
     - medium
     - A copy of the cell's inverter on the cell's own OUT level gives its current in both states
       (1.09 and 0.11 uA with AP high at tt and ss), and the bench prints the ground current with AP
       low too.
     - ``benches/cm2cmos.sp``; the hand check adds the copy's current to the units'.
   * - O5
     - The hand check bounded the tail by two units over the biasref bench's drain sweep, but the
       converter's tail node sits at 0.245 V with AP high at ss, under the sweep's 0.3 V.
     - medium
     - The hand check simulates a bare unit device at each tail's own drain voltage, read from a
       rerun of the bench, and compares the ground current within 3 % (1.6 % at ss).
     - Test ``test_cm2cmos_tail``; ``make hand``.
   * - O6
     - The fixture's lone BIASREF recovers from each edge's kick over tens of nanoseconds (3 uA of
       CM2CMOS's supply over 40 ns), and the recovery landed in the energy tables by an amount that
       depended on the window: the spot check failed CM2CMOS's energies by 0.7 to 1.7 fJ.
     - medium
     - The runs of the tables, and the spot check's, hold VBN with an ideal copy of the BIASREF's
       level, as a block's bias line does.
     - ``make spot``; signoff's arcs items on the delays and energies.
   * - O7
     - At the kit's fast corner (1.32 V, -40 C) the schematic of the chosen form draws 7.3 % over its
       units with AP high as the bench reads it, 15.4 uA of that in the inverter's NMOS on OUT's
       lifted low level.
     - low
     - None: the fast corner is no sign-off corner, and a stacked inverter NMOS that cut the current
       cost 35 to 80 ps. Recorded as a risk.
     - The study's fast-corner run (doc/cm2cmos.md).
   * - O8
     - CM2CMOS grew from 40 to 227 sites, so the routed block's rows could no longer hold it beside
       a CM42_COUT.
     - low
     - The block takes 19 rows of 400 sites at 80.5 % of its core.
     - ``make block``: 0 violations.



Review of the characterisation, pin and CM2CMOS changes
-------------------------------------------------------

A fresh reviewer, given the plan and the changes from commit 6655f26 to a0fdfa9 (the characteriser,
the Liberty and its spot check, the pins that route in a dense block, the kit-form views and the new
CM2CMOS), ran the library's tools on a copy of a0fdfa9 and on edited copies, and did not run a whole
sign-off, the ff corner, Monte Carlo or the leg work that followed. Each case below names the run
that found it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - P1
     - No power analysis ran on the Liberty: ``report_power`` in OpenSTA 3.1.0 (two DLY1) and in
       OpenROAD (the routed block) aborted with "Critical 226 … unsupported table axes", because the
       energy template named its slew axis ``input_net_transition``; the kit's Liberty names it
       ``input_transition_time``. OpenSTA still exits 0 after it, and signoff's liberty check runs
       no power report.
     - high
     - Fixed: the energy template names ``input_transition_time``. ``make power``
       (``block/power.py``) runs ``report_power`` on ``block/central.v`` with each committed Liberty
       and fails on any error or critical line or a report without its total.
     - ``tests/block/test_power.py``: the committed Liberty passes, a copy with the old axis fails,
       the leakage equals the cells' ``cell_leakage_power`` summed by hand over the instances, and
       twice the input rate gives twice the switching power; ``make power`` in ``make check``.
   * - P2
     - The tables are made with straight input ramps; a CML output's edge has a slow exponential
       tail, and a cell driven by one is slower than its table. A chain DLY1, DLY1, CM42_COUT,
       CM2CMOS of extracted cells gave AP to Y 737.2 / 673.1 ps (rise / fall) at tt and 809.9 /
       830.0 ps at ss in ngspice, against 709.8 / 630.2 and 778.5 / 764.4 ps from OpenSTA with the
       Liberty, 3.7 to 7.9 % faster. CM2CMOS alone at ss with an exponential edge of the table's
       20 to 80 % slew took 314.3 ps against the table's 287.3 ps (+9.6 %), and 329.4 ps with AN
       35 ps late; CM2CMOS has no arc from AN.
     - medium
     - None in this issue: characterising with an edge shaped like a CML output changes every
       table and the spot check with them. ``doc/characterisation.md`` states that a timing analysis
       with these tables reads fast on a cell driven by a CML output, by more than 10 % on DLY1's
       falling arcs (R1), and that CM2CMOS has no AN arc. Open: named in the closing note of the
       leg-matched routing issue.
     - The reviewer's chain bench and its OpenSTA run on the committed Liberty.
   * - P3
     - The generated specify delay could lie outside the range of the tables: CM2CMOS's fall delay
       was 0.2143 ns, 0.95 of the ss table's least, and printing it at three decimals gave 0.214,
       under that bound.
     - low
     - Fixed: each specify delay is taken in whole picoseconds rounded toward the inside of the
       range, and a range that holds no whole picosecond is refused.
     - Unit test ``specify_delays_lie_within_every_corner`` (0.95 of 0.2256 ns gives 0.215 ns);
       signoff's liberty check.
   * - P4
     - A ``matched`` pair naming one device twice, ``[["MD", "MD"]]``, panicked the build on a
       slice whose start passed its end.
     - low
     - Fixed: such a pair is refused with a message that names it.
     - Test ``a_matched_pair_of_unlike_devices_or_apart_is_refused``.
   * - P5
     - ``doc/block.md`` called the router's seed the only random element; ten other seeds wrote a
       DEF identical to the committed run's, so the seed shows nothing about how robust the block
       is. Eight floorplan and cell variants (18 to 22 rows, 370 to 400 sites, density 0.85 to 0.95,
       three edited DLY1) all routed with 0 violations.
     - low
     - Fixed in ``doc/block.md``, with the variants' results.
     - The reviewer's route runs.
   * - P6
     - VBN's capacitance is measured with every input pair at 0 only. CM2CMOS with AP high reads
       1.089 pF at tt and 1.203 pF at ss, against the Liberty's 1.079 and 1.101 pF (+0.9 and +9.3 %).
     - low
     - None: the Liberty holds one capacitance a pin, and VBN is a bias line that a block straps to
       a BIASREF, whose timing no analysis follows. ``doc/characterisation.md`` gives the figures.
     - The characteriser's AC deck with the input state changed.
   * - P7
     - At the spot check's point (slew 0.5 ns, load 40 fF) an edge's table energy is almost all the
       subtracted C vdd^2 / 2: DLY1's own part was -0.17 fJ at tt against an allowance of 1.45 fJ,
       CM42_COUT's -0.57 fJ against 1.47 fJ, so an energy error several times the cell's own would
       pass.
     - low
     - None in this issue; ``doc/characterisation.md`` says so. signoff's arcs items judge the
       energy at the least load, where the cell's part is larger.
     - The reviewer's reading of the spot check's items.
   * - P8
     - The kit's LVS deck in its default flat mode fails on the routed block: 56 port mismatches
       such as 'A0_0N,AN' against 'A0_0N' and ambiguous swaps such as Y6 and Y7, from cell pin labels
       taking over the block's net names, with no device or net mismatch. Deep mode matches.
     - low
     - ``doc/block.md`` says that deep mode is needed and why; the kit's own cells carry the same
       labels.
     - The reviewer's flat-mode run of the kit's deck; ``make kit-lvs`` runs deep mode.
   * - P9
     - Part of CM2CMOS's tail row at ss is the fixture's: the DC ground current with AP high is
       -6.76 % against the bench's -7.96 % at 2.15 ns; the lone BIASREF is still recovering from the
       edge's kick (VBN 0.5194 V before the edge, 0.5166 V at 2.15 ns). ``doc/cm2cmos.md`` put the
       whole 8 % on the converter's tail node.
     - low
     - No change to the row, which errs on the safe side; ``doc/cm2cmos.md`` now gives both parts.
     - The reviewer's DC and transient runs of ``benches/cm2cmos.sp``.


Found while matching the legs
-----------------------------

The router's three leg rules, the leg-imbalance bench and the dropped-symmetry fault were built and
run on every cell with pairs. Each case below was found by one of those builds, by the sign-off run
of the change, or by the Monte Carlo runs at ss that ``doc/mismatch.md`` records.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - Q1
     - CM42_COUT's legs were over the 2 % of legs_cout on the layout of commit 292b2b0: SP and SN
       11.17 %, QN and QP 6.14 %, CP and CN 2.05 %, each leg having other trunks beside it than its
       partner.
     - high
     - The router's three rules (``crossed_surroundings``, ``twin_surroundings``, ``gates_apart``),
       taken from the description. CM42_COUT grows from 231 to 237 sites and its legs read 0.687,
       0.123 and 0.438 %; its delay grows by 3.7 and 3.8 ps to 213.5 and 234.4 ps at tt and ss.
     - Row ``legs_cout``; tests ``crossed_legs_have_equal_columns_of_trunks_beside_them``,
       ``local_net_pairs_are_twins`` and ``no_trunk_runs_beside_the_trunk_that_drives_its_gate``.
   * - Q2
     - Under the rules CM2CMOS's description had no solution: its converter switches were a local
       pair about CT whose net pairs included D and OUT, which cannot be twins.
     - medium
     - The converter switches are a ``matched`` pair and CT follows them; the cell narrows from 227
       to 209 sites. The delay row, open before, moves from 246.2 and 264.8 ps to 239.2 and
       272.6 ps; tail and toggle still pass (-2.1 and -8.1 %, 2.62 and 1.70 GHz).
     - Rows ``cm2cmos_tail`` and ``cm2cmos_toggle``; ``odlay:spec:cm2cmos_delay`` in
       ``signoff/pending`` with the new figures.
   * - Q3
     - Without the symmetry constraints the router still met every other constraint, so nothing but
       a leg figure on the rebuilt layout would show that they had gone.
     - medium
     - ``tests/faults/symmetry_dropped.patch`` drops them in a copy and rebuilds CM42_COUT alone;
       SP and SN then differ by 75.3 %.
     - ``faults``: ``symmetry_dropped`` fails ``spec:legs_cout`` (3 of 3 in the sign-off run).
   * - Q4
     - The rules count columns of other trunks on the neighbouring tracks only. Spurs, vias and
       trunks two tracks away are not counted, so two legs with equal counts can still differ;
       CM2CMOS's PN and PP differ by 3.02 % with equal counts.
     - low
     - None: the extracted figure judges the result, and every leg row passes with the rules. No
       row of the specification holds CM2CMOS's pairs; ``doc/mismatch.md`` lists its figures.
     - ``benches/legs.py`` on every cell with pairs (``doc/mismatch.md``).
   * - Q5
     - At ss CM42_COUT's offset sits at its limit: 3 sigma of 45.1 mV with seeds 1 to 200, 45.5 mV
       with seeds 10001 to 10200 and 42.7 mV with seeds 100010001 to 100010200 on the leg-matched
       layout; the issue reported -43.8 mV at ss with seeds 10001 to 10200 before the rules. With
       seeds 1 to 200 at ss the yield is 0.99, two samples wrong at the output.
     - medium
     - None: the rows are judged at tt (41.0 mV), as J2 says, and the leg rules cannot move a DC
       offset. Recorded as a risk in ``doc/mismatch.md``; more first-stage gain would widen it.
     - ``signoff sim signoff/odlay.toml cout_mc dly1_mc --corner ss --samples 200`` with the three
       draws.
   * - Q6
     - The Liberty's energy template, changed to ``input_transition_time`` for P1, was refused by
       the spot check's reader, which asked every template for ``input_net_transition``.
     - low
     - The spot check asks energy tables for ``input_transition_time`` and the others for
       ``input_net_transition``.
     - ``tests/spot/test_spot.py``: an energy table on ``input_net_transition`` fails; ``make spot``.
   * - Q7
     - The committed LEF of CM42_COUT, CM2CMOS and CENTRAL4 was copied before the rules' last
       change, so a first sign-off run failed ``lef`` and ``rebuilt``, and the block built on it
       failed ``routed`` (Metal2 area and spacing, and LVS at C11P and C11N).
     - low
     - ``make lef`` again before ``make block``; the second run passed all three.
     - ``rebuilt`` and ``routed`` in the sign-off run.

Statements in the documents
---------------------------

Reported against the shipped cells; the documents were corrected and no view changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - R1
     - Documents left the supply range open, named no toggle source, bounded CML-driven error by
       10 %, misdefined CM42_COUT's tail, and described the first CM2CMOS.
     - medium
     - Corrected; datasheet regenerated.
     - ``make datasheet`` on a sign-off run of the shipped layouts.
