Design review
=============

The plan of the library was reviewed before any cell was built, hunting three kinds of failure:
ordinary operation, limits and mode changes, and budgets. The cases below were worked through with
schematic ngspice runs of the kit's models. A second review of the plan added cases S1 to S4, and
building the first cells found cases B1 to B6. Each row names the test or run that covers it; a row
whose part is not built yet names its row in ``signoff/pending``.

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
     - Not built yet: ``odlay:spec:cout_margin``, ``odlay:spec:carry_swing``, ``odlay:spec:sum_swing``.
   * - R3
     - One restoring stage cannot turn one unit of difference into the standard swing.
     - high
     - Two restoring stages with DLY1-sized loads in every comparing cell.
     - Not built yet: ``odlay:spec:cout_swing``, ``odlay:spec:carry_swing``, ``odlay:spec:sum_swing``.
   * - R4
     - A W 2 / L 1 um unit mirror gives 9.5 to 12.25 uA over its drain range, so the unit-current
       row can never pass.
     - high
     - Unit device W 2 / L 2 um; the row spans the tails' real drain range, 0.3 to 0.8 V.
     - Rows biasref_unit_min and biasref_unit_max. Sign-off run: 9.40 to 10.65 uA.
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
     - FILL and TAP draw the full NWell and pSD bands; pSD stops at the top edge; the n-tap lies in a
       closed hole of the pSD band, wholly inside TAP.
     - drc and lvs of the slices FILL_PAIR and ROWS2. The routed block is not built yet:
       ``odlay:routed``.
   * - R9
     - DLY1 with a 2I tail is too slow (66 ps at tt, 114 to 125 ps at ss) and the CI budget was
       overrun.
     - high
     - 4I tail; 5 by 5 tables with the slowest side state found once; faults rebuild one cell;
       stage times recorded.
     - Rows dly1_delay and dly1_toggle. Sign-off run: 44 and 49 ps; 3.65 and 3.25 GHz at tt and ss.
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
     - Holds: a probe of 17 units of the drawn W 2 / L 2 um device is unsat within 80 sites, and the
       band leaves 2.785 um for active. A wide cell would need taps of its own; open until CM42_SUM
       is designed.
     - Test ``seventeen_unit_tails_do_not_fit_a_row_cell``; ``plan:own:sum_tail_fit``.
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
       seeded samples one 3.43 um segment spread 1.50 %, four in series 0.77 % and one whole
       13.72 um load 0.81 %. The loads stay split because a 14 um resistor does not fit the row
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
     - A TAP at each end, as in every row; the DLY1, FILL, FILL, DLY1 junctions stay in the middle.
     - drc and lvs of FILL_PAIR.
   * - B3
     - After extraction DLY1 toggled at only 2.66 GHz at ss with drain-source-drain switches of
       1 um fingers.
     - high
     - Source-drain-source switches (one drain diffusion on each output) and 0.8 um fingers:
       3.25 GHz at ss, delay 49 ps.
     - Row dly1_toggle at tt and ss; hand check ``tests/hand/toggle.py``.
   * - B4
     - The loads lie over the NWell band, which a lone cell does not tie, so its extracted netlist has
       a floating node and ngspice finds the operating point only by its transient fallback.
     - low
     - None in the cell, which is tapless by the template; in a row the TAPs tie the well. The outputs
       are differential, so the well is an AC ground for them either way. The hand checks' second
       simulations give every node 1 TOhm to ground.
     - The sign-off run's note on the benches; ``tests/hand/figures.py``.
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
     - Mirror each pair about its own tail, with the summing nodes on two full-width tracks (a probe
       of three pairs then solved in 3 tracks and 66 sites), or add tracks.
     - Not built yet: ``plan:own:three_pair_channel``.
   * - A2
     - Only two rppd rows fit the NWell band: a DLY1 load pair takes 40 sites, and the loads of the
       comparing cells and DLYH4 need 120 to 160 sites, past the 80-site limit.
     - high
     - Wide cells with taps of their own (see S2), or restoring stages as cells of their own joined
       by routing; to be settled with CM42_COUT.
     - Not built yet: ``plan:own:load_area``.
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
     - Not built yet: ``odlay:spec:cout_swing``, ``plan:own:carry_mc_margin``,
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
     - A gate reach in the router with that geometry.
     - Not built yet: ``plan:own:internal_gates``.
   * - A8
     - The lone cell's floating NWell makes ngspice find operating points by its transient fallback,
       which characterisation and the 200-sample runs would rely on (see B4).
     - low
     - ODLAY's own decks tie or shunt the node, and characterisation fails on a fallback in its logs.
     - Hand checks' decks (``tests/hand/figures.py``); ``odlay:liberty`` for characterisation.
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
