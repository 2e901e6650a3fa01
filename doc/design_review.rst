Design review
=============

The resonator plan was read against its requirements before any cell was drawn, and each failing case found is
listed here with its fix. A case stays in the table after it is fixed, and the last column names the test or run
that must show the fix. Where that test or run does not exist yet, the column says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - At slow_hot the top of the tuning range falls short. At the top gyrator code and the lowest varactor code,
       gm drops to 311 uS, the MIM rises 12.6 % and the varactor falls 9 %, which gives 28.8 MHz against the 30 MHz
       row, because the typical range was centred at 23 MHz with only 5 % to spare each way.
     - high
     - The gyrator devices are widened to about W 12 um, L 0.5 um so that gm follows the tail current, the tail code
       spans 4:1, the varactor code has 6 bits and spans at least 1.25 times the largest tail step, and the codes
       are sized at slow_hot and fast_cold on extracted capacitance with 8 % margin at each end.
     - ``tune`` at slow_hot and fast_cold, schematic and extracted, and the crossing runs (not written yet). The
       gyrator width is in ``design/resonator.toml``. ``tests/test_slice_range.py`` holds the extracted varactor
       bank's span in fc at 15.6 % or more at tt, slow_hot and fast_cold, each at 1.62 V and 1.98 V (18.1 % at
       least, at slow_hot and 1.62 V, pytest run at revision 802eede).
   * - R2
     - The common-mode loops oscillate. A capacitor across B+ and B- adds no common-mode capacitance, and the sense
       resistors put a pole at 4 to 10 MHz, which leaves about 22 degrees of margin. Every planned figure was
       differential, so the oscillation would have passed every row.
     - high
     - Node B gets a MIM from each side to vss, each sense resistor is bypassed by about 0.1 pF, both loops are
       compensated for 60 degrees at every corner and at the code extremes, and the trim bench adds a common-mode
       kick with the locked row ``cm_ringing``.
     - The node-B capacitor cell ``cap_node_b`` holds one MIM bank from each side to vss, which its LVS in
       ``signoff`` checks. The loop-gain runs of each common-mode loop at three corners and at gcode 0 and 15,
       and ``trim.cm_ring_ratio`` at every corner and in Monte Carlo, are not written yet.
   * - R3
     - A ring-down window of 2 us fails a stable resonator at Q 45 (the envelope is still 0.175 of its peak), and a
       sign test on the wrapped phase reads an inverting stable resonator as unstable.
     - medium
     - The transient runs at least 3.5 us after each kick, the decay rate comes from a fit of the log envelope, and
       the phase slope is taken from the unwrapped phase.
     - pytest of the ring and sign measurement on RLC decks at Q 30 and 45, plain and inverting, stable and
       mirrored, 2 us and 3.5 us (not written yet).
   * - R4
     - The excess delay of the gyrator loop was counted twice, and a fit of constant elements cannot tell R_S from
       G_P. The delay adds a frequency-independent -gm1 gm2 tau / C_B to the real part at node A, so such a fit
       misses R_S by 50 % and G_P by 100 %. Overlap Cgd of the crossed and straight pairs cancels in the loop.
     - high
     - Each transconductor is a two-port (y21, y12). The loop takes y21 of one pair and y12 of the other, the
       intrinsic delay comes from the tables' transcapacitance, and the coupling between nodes A and B comes from
       the extracted netlist with its sign. The check compares Re and Im of the node-A admittance at 20, 25 and
       30 MHz, with G_P from a run with node B at AC ground.
     - ``sawband check gyrator`` compares Re and Im of the node-A admittance at 20, 25 and 30 MHz, and G_P from
       a run with node B at AC ground, with the ``gyrator`` bench at tt, slow_hot and fast_cold on the schematic
       and extracted cells, within 5 %. ``tests/test_gyrator.py`` checks the delay term and the series branch
       against hand calculations.
   * - R5
     - With the common mode at 1.0 V the gyrator tail is left 0.12 to 0.16 V at the top code, so its current falls
       to 71 to 74 uA instead of 80 uA and fc at the top end falls 4 to 6.5 % below a prediction made at the nominal
       current. xhigh_po is 0.88 of nominal at slow_hot.
     - medium
     - The common mode is raised to 1.15 V (``vcm`` in ``design/resonator.toml``), every tail and DAC current is
       computed from VDS-dependent tables at the solved node voltages, and the tables carry the poly resistor at
       each corner.
     - ``supply`` and ``predict`` at slow_hot and at the ss, -40 C, 1.62 V crossing at the top code (not written
       yet).
   * - R6
     - Noise at slow_hot reaches 29.6 to 32.6 nV/rtHz against the 30 nV/rtHz row, because the drain noise of an
       nfet at 25 MHz is about 2.6 times 4kT gm (flicker noise is still present) and node-B noise reaches node A with
       a power gain of C_A/C_B.
     - high
     - The input pair grows to about W 30 um, L 1 um at 66 uA a device with W 16 um, L 1 um loads. The trim search
       prefers the lowest gyrator code, and the tool sums table noise currents with node-B terms scaled by
       C_A/C_B and no assumed gamma.
     - The input pair and loads are in ``design/resonator.toml`` and ``gm_input``, and
       ``tests/test_gm_input.py`` holds the pair current within 5 % of 66 uA. ``trim.vn_nv`` at slow_hot with the
       highest-gcode solution forced, against the tool's noise sum, is not written yet.
   * - R7
     - The Q prediction has no room for table errors. The 10 % window at Q 30 to 45 is 0.56 to 0.84 uS of net
       conductance out of about 12.7 uS of loss, and the models are binned by width, so a table swept at W 4 um
       misses the gds of a W 10 um device by 0.5 uS (8.9 % of Q).
     - high
     - Tables are swept at the finger widths that the sizing uses, sizes are whole numbers of fingers, and finger
       widths are read from the extracted netlist. Each term of the net conductance is held within 2 % of the net
       conductance.
     - Whole fingers are enforced by ``tests/test_design.py``. ``tests/test_tables.py`` compares the table lookups
       at each used finger width with a fresh ngspice operating point (gm within 1 %, gds within 3 %), and
       ``sawband check pair`` holds the tables' G_n and C_n of the cross-coupled pair within 5 % of ngspice on the
       schematic and extracted cell. ``tests/test_gyrator.py`` holds each term of the node-A conductance (input
       gds, gyrator gds, loads and the delay term) within 2 % of the net conductance against ngspice at tt.
   * - R8
     - CI runs over its 60 minutes. The transistor-level modulator needs 10.5 minutes a corner at 2,048 clocks, and
       table noise over the whole grid takes about 16 core-minutes.
     - high
     - CI runs a behavioural modulator built from the extracted resonator's characterisation, the transistor-level
       modulator runs at tt outside CI, table noise is computed only on the bias subgrid in use, the Monte Carlo
       transient runs 3.5 us with a 1 ns maximum step, and CI prints each step's wall time.
     - ``.ci/run`` prints the wall time of each step. The benches that the budget is about are not written yet.

Second review
-------------

A second reading of the plan and the specification raised three more cases. Each was run in the shortest form that
could show it, and each held.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The gate-drain capacitance of the next stage's input pair couples two cascaded resonators, as the modulator
       cascades them, and makes the pair oscillate. At 25 MHz and Q 30 the cascade goes unstable above 1.15 to
       1.19 fF of coupling, in either polarity, while the W 30 um input pair has about 7.3 fF of overlap. Every row
       can still pass, because the bench load is a passive 0.25 pF and only one resonator is characterised.
     - high
     - Fixed in ``gm_input``: two always-off devices on the crossed outputs, gate to input and source to drain,
       cancel the pair's overlap. The modulator study is still to include the extracted input stage's reverse
       admittance and check two cascaded resonators for decay, and that rule stands in its pending row.
     - ``study/cascade_cgd/cascade.spice`` (ideal half circuit) shows the case. ``tests/test_gm_input.py`` holds
       the cell's reverse capacitance under 1.15 fF on the schematic and extracted netlists at tt. The cascade check on extracted cells is not
       written yet.
   * - S2
     - No signal swing is specified, and the gyrator detunes at modest swing. The built ``gm_gyrator`` loses 3.5 %
       of its effective gm at 50 mV, 12.9 % at 100 mV and 36.6 % at 200 mV peak differential (tt), and fc moves by
       the same share, against a 1 MHz band at 25 MHz. A behavioural modulator built from AC results would not
       show it.
     - high
     - Still open and listed as ``tests:miss:gyrator_swing``. The sizing must take the peak swing at nodes A and B
       that the modulator needs and hold the gyrator's effective gm within 1 % at it, and the modulator study must
       use measured large-signal transconductances that clip at the real limits. Both rules stand in the pending
       rows of the sizing and of the modulator study.
     - ``tests/test_gyrator_swing.py`` (describing-function gm from a DC sweep of the cell, tt), which fails as the
       listed miss.
   * - S3
     - The crossed corners (ss at -40 C, fast and hot at 1.62 V, passives against transistors) were to be run with
       the shortest bench, which is ``supply``. If a tail or load runs out of voltage at the top code, the current
       falls and ``supply`` passes more easily while 30 MHz or a Q of 30 is lost.
     - medium
     - Not built yet. The crossings are to be run with ``tune`` and ``trim`` against their locked limits, once
       outside CI. The rule stands in the pending row of the crossing study.
     - The crossing runs of ``tune`` and ``trim`` (not written yet).

Signal-swing revision
---------------------

The plan was revised for the second reading's cases (cascaded resonators, swing, crossings) and read once more
against its requirements, with small one-thread ngspice runs on single devices and pairs. Three cases were found,
and each was folded into the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - Making the gyrator linear by a lower gm/ID or by source degeneration breaks tuning by tail current. At gm/ID 6
       a fixed pair's gm follows the tail current as I^0.43, so a 4:1 tail gives 1.82:1 in gm, about 2.2:1 in fc
       with the varactor bank, against the 2.7:1 needed. Degeneration for 1 % linearity leaves about 1.35:1.
     - high
     - ``gm_gyrator`` is a set of identical slices (pair, own tail, own loads) at one current density: 8 base slices
       always on and groups of 1, 2, 4 and 8 switched by ``gcode``, so gm follows the slice count and the linear
       range does not depend on the code.
     - The ``gm_gyrator_cell`` bench gives y21 at ``gcode`` 0, 8 and 15 at tt, slow_hot and fast_cold
       (``doc/cell_bench.rst``). ``tests/test_slice_range.py`` runs the assembled cells at the range ends.
       ``tests/test_gyrator_swing.py`` takes the describing-function gm of one slice at ss, -40 C, which fails
       as the listed miss ``tests:miss:slice_swing``. ``tune`` at slow_hot and fast_cold is not written yet.
   * - T2
     - 2.8 times the tail current does not fit the stack at a common mode of 1.15 V and 1.62 V. The W 16 um, L 1 um
       tail settles at 67 % of its target at ss, -40 C, and each load's gds reaches 39 uS at slow_hot.
     - high
     - The stack is taken at the slice's own density. Each tail is copied at its own drain voltage from a replica
       in the ``bias`` cell, and the tool computes every tail from the tables at the solved node voltages.
     - The ``bias_cell`` bench prints every tail current and bias voltage at tt, slow_hot, fast_cold and ss,
       -40 C, 1.62 V, and ``tests/test_bias.py`` holds the tool's prediction within 3 % of it. The ``supply`` bench
       and the sizing's margin report are not written yet.
   * - T3
     - The CI estimate added to 50 minutes, not 45, and left out the Monte Carlo code search and the second kick.
     - medium
     - Both kicks are applied together in one 3.5 us run, and the budget was recounted (about 52 minutes).
     - ``.ci/run`` prints each step's wall time. The ``trim`` bench and its RLC tests are not written yet.

Runs at the first cells
-----------------------

The first five cells were joined into a resonator with ideal common-mode loops and bias sources and run at tt, ss
(1.62 V, 125 C, passives high) and ff (1.98 V, -40 C, passives low), and 30 off-grid biases of the tool's tables
were compared with fresh ngspice operating points.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - H1
     - The top of the range at ss was 30.7 MHz with an 80 uA gyrator tail and no varactor, and about 29 MHz with the
       bank's least capacitance, against 32.4 MHz for 8 % margin.
     - high
     - Tuning by slices, with the span and the node capacitors sized at slow_hot and fast_cold.
     - ``tests/test_slice_range.py`` puts fc at 35.0 MHz at slow_hot, ``gcode`` 15, with the bank at its least,
       and at 16.8 MHz at fast_cold, ``gcode`` 0, with the bank at its largest, on the extracted cells with the
       extracted varactor bank (pytest run at revision 802eede). ``tune`` at slow_hot is not written yet.
   * - H2
     - Q at ``qcode`` 0 ran from 9.2 (ss) to 48.5 (ff), so at ff no code gave Q of at most 45, and the pair went
       unstable from ``qcode`` 12 at tt and 9 at ff.
     - high
     - A fixed loss at node A where the devices alone give Q above 30, and the qcode step and span sized for Q 30 to
       45 at every corner.
     - Not built yet; the sizing and the ``trim`` bench take it.
   * - H3
     - Mirrored tails ran 7 to 9 % low, because each tail sat at 0.35 to 0.45 V while its reference diode sat at
       0.67 to 0.78 V.
     - medium
     - Each tail is copied from a replica of its own stage in the ``bias`` cell (the pair devices at vcm over the
       tail), so the replica's tail sits at the drain voltage of the real one. The tool computes each tail at the
       solved node voltages.
     - ``tests/test_bias.py``: the slice tail is 3.32 uA at tt against 3.333 uA, and the tool is within 0.05 % of
       ngspice at all four corners on the schematic and 0.5 % on the extracted cell (``doc/cell_bench.rst`` and the
       pytest run at revision 14dffd1).
   * - H4
     - Table lookups off the grid missed in triode near VDS 0 (ID 24 % low), across the 0.2 V VSB steps below 0.1 uA
       (1.5 to 1.9 % high) and in the first VGS cell (-3.5 %).
     - medium
     - The tables are splines over VGS, VDS and VSB with proper end conditions, with ID, gm and gmb divided by their
       VDS dependence near zero, and a fine VDS grid below 0.3 V.
     - ``tests/test_tables.py`` at each of the four biases: every error is now under 0.05 %.

Slices and bias cell
--------------------

The sliced gyrator, its gate switches, the first-cut node capacitors and the bias cell were proposed in writing and
given, with the plan and the locked limits, to a reviewer who had no part in them. It worked cases by hand and in
small one-thread ngspice runs on devices, pairs and a synthetic resonator of the schematic cells with ideal
common-mode loops. Two revisions followed, each read again by a reviewer who had no part in it, and the third
reviewer's own alternative for vcm, which it had run, was taken. The cases found are listed here with the revision
that answered them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - B1
     - A common mode made as I R plus a pair replica's VGS tracks the poly resistor's corner upward (1.20 V at
       slow_hot), which leaves the input stage's PMOS loads (W 16 um, L 1 um, 66.7 uA) 38 mV from triode at slow_hot.
       In a synthetic resonator at slow_hot, ``gcode`` 8, Q at ``qcode`` 15 was 18.1, against 34.6 with the common
       mode held at 1.15 V.
     - high
     - Replaced. The second revision made vcm a fixed drop below vdd (B7 and B8 show why that failed too); the third
       makes it a fixed fraction of vdd from a divider of like resistors (B11).
     - The ``bias_cell`` bench prints vcm at four corners, and ``tests/test_bias.py`` holds the tool within 3 % of
       it. Q at 25 MHz is measured by the ``trim`` bench, not written yet.
   * - B2
     - The hand figures of the first proposal at ss, -40 C ran 2 to 3 % below ngspice, from table lookups.
     - medium
     - The tables were rebuilt as splines with the H4 cases mended.
     - ``tests/test_bias.py``: within 0.05 % at ss, -40 C, 1.62 V on the schematic.
   * - B3
     - The node-A extras of the range estimate were undercounted (input stage output 95 to 112 fF extracted, the
       negative conductance's C_n counted once a side instead of twice, off-slice gates 1.2 fF).
     - low
     - The range is now measured on the assembled extracted cells rather than estimated.
     - ``tests/test_slice_range.py``.
   * - B4
     - The reference's NMOS copy sits at VDS 0.36 V against 0.76 V in its diode at ss, -40 C, 1.62 V, so every bias
       current is 2.2 % low there (1.2 % at tt, 1.62 V).
     - low
     - Kept for the first cut; the tool computes every current at the solved node voltages, so the prediction
       holds, and the slice code absorbs the shift of fc. A cascode would remove it.
     - ``tests/test_bias.py`` at ss, -40 C, 1.62 V.
   * - B5
     - The slices' load gate runs from 0.38 to 0.77 V (not 0.5 to 0.9 V), the input stage's down to 0.19 V at ss,
       -40 C, and the vload pass gates add a pole near 250 MHz inside the common-mode loop, whose gain also scales
       2.9:1 with ``gcode``.
     - low
     - Taken into the common-mode loop's design, which must count the pass gates and both code ends.
     - The loop-gain runs of the ``cmfb`` cell bench (not written yet).
   * - B6
     - The input stage's schematic draws its pair and tail as instances of several fingers, whose corner threshold
       shift differs from the extracted single fingers (current -1.2 % at fast_cold, +0.8 % at slow_hot).
     - low
     - The tables give each instance form its own shift, so the tool predicts either view. The bias cell draws its
       mirrors as repeated single fingers, so its schematic matches its layout.
     - ``tests/test_tables.py`` (instance forms at slow_hot and fast_cold).
   * - B7
     - With vcm a fixed drop I R below vdd, the input stage's loads fall into triode at 125 C with low or nominal
       resistors (0.40 V against a saturation voltage of 0.38 V; Q at ``qcode`` 15 of 12.4 at ss, 125 C, 1.62 V,
       passives low).
     - high
     - Replaced by vcm = 2/3 vdd, which leaves every load vdd / 3 (0.54 V at 1.62 V).
     - The crossing runs of ``tune`` and ``trim`` (not written yet).
   * - B8
     - ngspice drops the declared temperature coefficient of the kit's xhigh_po resistor, whose resistance is an
       expression, so I R is flat over temperature in simulation while the model declares -2.47e-3 /K. With it, I R
       would span 0.32 to 0.64 V and vcm would reach 1.21 V at slow_hot and 0.98 V at ss, -40 C, resistors high.
     - high
     - No stack voltage is made from one resistor: vcm is a ratio of like units, which cancels the coefficient
       whether or not the simulator applies it. The tables carry resistance as ngspice gives it.
     - ``tests/test_bias.py::test_divider_by_hand`` (vcm is exactly 0.7 vdd for any unit resistance). The tables
       show the same xhigh_po resistance at 27 C and -40 C (run of the tables in this revision).
   * - B9
     - An off slice's pair had a floating common source, set by leakage and by the simulator's gmin (0.87 to 0.95 V in
       ngspice), so its capacitances moved with it and the tool's node-A admittance missed by 5 to 9 % at ``gcode`` 0.
     - medium
     - Each slice has a park device that pulls its tail node to vdd when its group is off, so an off pair is cut
       off at VGS 0 with a set bias. The tool takes the parked pair with its node side as the source.
     - ``sawband check gyrator`` at ``gcode`` 0, 8 and 15: worst 2.5 % on the schematic and 0.87 % extracted (run at
       revision 14dffd1).
   * - B10
     - The replica pairs' drains are the tail gates (0.65 to 0.73 V), so at a high vcm a replica pair nears triode
       and the tails copy high (+3.4 % at ff, 125 C, 1.98 V, resistors low, with the second revision's vcm).
     - low
     - Predicted by the tool from the tables at the solved node voltages at the corners it has tables for; vcm =
       2/3 vdd reaches only 1.32 V (+1.5 % at ff, 125 C, 1.98 V in the third review). The tables hold no ff, 125 C
       corner, so that crossing is not predicted.
     - ``tests/test_bias.py`` at fast_cold (1.98 V).
   * - B11
     - With vcm = 0.7 vdd, the input stage's loads at 1.62 V and 125 C keep 0.486 V, and at the swing peak (the plan's
       rule, 50 mV nearer triode) their gds rises from about 9.5 to 15 uS, so Q at ``qcode`` 15 near 25 MHz falls to
       21 to 23 at every process at 125 C, slow_hot included.
     - high
     - vcm = 2/3 vdd, from four units over eight. In the third review's synthetic resonator this gave Q at
       ``qcode`` 15 of 41.5 at slow_hot and 41.6 at ff, 125 C, 1.62 V at the swing peak, with the tails at ss,
       -40 C, 1.62 V keeping 0.23 V against 0.11 to 0.13 V of saturation voltage after the swing. The same review
       notes that the swing-peak rule is pessimistic (a describing-function run of one input load gave 2.5 % more
       conductance than at rest, not 59 %).
     - ``tests/test_bias.py`` (vcm at four corners, and 2/3 vdd by hand). Q at 25 MHz is measured by the ``trim``
       bench (not written yet).
   * - B12
     - At fast_cold, ``gcode`` 5 with the whole bank accumulated, Q at ``qcode`` 0 reaches 30.3 at 29.96 MHz (31.6
       with vcm = 2/3 vdd), against the plan's rule that Q at ``qcode`` 0 stays below 30 at every code. The codes that
       the trim picks at 25 MHz give 19 to 24.
     - low
     - Left to the fixed node-A loss that the plan provides (H2), which the sizing sets.
     - Not written yet (the sizing and the ``tune`` and ``trim`` benches).
   * - B13
     - The divider's mismatch moves vcm by 3.84 mV (one sigma) at tt, 1.62 V, in 200 samples with the kit's mismatch
       on: at three sigma about a fifth of the load margin at 1.62 V, 125 C.
     - low
     - Kept; larger units would shrink it if the margin is needed.
     - The ``mc_yield`` row's Monte Carlo at 1.62 V (not written yet).
   * - B14
     - vcm is a node of 64 to 87 kOhm with no bypass, and follows vdd at 25 MHz.
     - low
     - None needed while vcm drives gates only, which the README states for the ``vcm`` pin.
     - Read in the ``bias`` schematic.
   * - B15
     - Before the slices, the gyrator check missed by 2.5 to 3.9 % on the extracted cells at slow_hot and fast_cold
       (0.5 % at tt). The kit shifts an instance's threshold at those corners by an amount set by its total width,
       and the bench's tail reference was one instance of four fingers (W 16 um) while the extracted tail was four
       fingers of 4 um, so the tail current differed from the tables' by 1 to 1.5 % (0.9 mV of delvto).
     - medium
     - Mended at the cause: the tables give every instance form its own shift, and the gyrator bench now takes its
       tail gate from the bias cell's single-finger replica, as the top will.
     - ``sawband check gyrator``: within 0.87 % on the extracted cells at every corner and code (run at revision
       14dffd1).

Common-mode loops and the input stage's loads
---------------------------------------------

The ``cmfb`` cell and a change to ``gm_input`` were proposed in writing, with a study of the schematic ``cmfb`` on
the extracted cells, and given with the plan and the locked limits to a reviewer who had no part in them. The change
puts the input stage's loads at the slice loads' density (40 single fingers of pfet W 1.5 um, L 1 um a side instead
of W 4 um x 4), so that every load at nodes A and B has one density at every code and corner and one diode-connected
replica can drive the load gates of either node. The first amplifier was a degenerated pair of slice-like units into
that replica (F1 to F12). Its offsets led to a second, two-path amplifier (a slow, integrating pair trims the replica's
current), which went to a second reviewer who had no part in it (G1 to G10). Both reviewers ran one-thread ngspice
decks of the schematic ``cmfb`` with the extracted gyrator, node capacitors and negative conductance, at the locked
corners and at crossings that they made up for the review (sf and fs sections, cold and hot, passives high and low,
and the poly resistors scaled to their silicon value at 125 C and -40 C, which ngspice leaves out, item B8). The
figures of the last column are from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - The study's loop break (1 MH in series, 1 F to the injection) gave garbled curves in 17 of 66 runs, and a
       reader of the first crossing could still print a plausible margin from them.
     - medium
     - The benches break each loop at its amplifier's output with a double injection (``sawband.loop``), sweep
       from 1 Hz so that the phase is anchored where the loop gain is real, and fail on a curve that cannot give a
       margin.
     - ``tests/test_loop.py``; the ``cmfb_loop`` bench.
   * - F2
     - Without nodesets, 2 of 40 mismatch samples at tt, 1.62 V gave a false operating point (a node at vdd, a load
       gate at -0.69 V) with no ngspice error. The kit varactor's charge expression overflows (log of cosh) while
       the operating point is iterated, in most runs, clean ones included.
     - medium
     - The benches set nodesets on both nodes and both load gates, accept the varactor's overflow message and no
       other, and fail on an operating point whose nodes sit more than 30 mV from vcm or whose load gates sit within
       0.1 V of a rail (``sawband.cmloop``).
     - ``tests/test_spice.py``, ``tests/test_cmloop.py``.
   * - F3
     - The first amplifier's DC loop gain (16 to 28) left a random common-mode offset of 34 to 41 mV (sigma) at tt,
       1.62 V and at ss, -40 C, which cut the forward tails' saturation margin at ss, -40 C to 47 mV before the swing.
     - medium
     - The two-path amplifier: a slow pair (nfet W 1 um, L 16 um, two a side) into a PMOS mirror and a 1 pF MIM
       trims the replica's current through Mtrim. The DC loop gain rises to about 60 dB, and the offset is that of
       the slow pair.
     - Second review: sigma 3.1 to 4.2 mV in 40 samples (with the trim path at L 8 um; not rerun at L 16 um).
   * - F4
     - The negative conductance's DAC current has no copy in the replica, so node A sat 30 to 49 mV low at
       ``qcode`` 15.
     - medium
     - Answered by the slow path (F3), which moves the node by under 0.5 mV over ``qcode``.
     - Second review, ``qcode`` 0 and 15.
   * - F5
     - The new loads lower node A's loss by up to 3.1 uS, so Q at ``qcode`` 0 rises above 30 at in-band codes (31.2
       at tt, 31.4 at slow_hot), against the plan's rule (H2, B12). No locked row fails.
     - medium
     - The 1 Mohm sense resistors add 1 uS a side at both nodes (the first study had 2 Mohm). The fixed node-A loss is
       left to the sizing, as H2 and B12 are.
     - The ``trim`` bench's Q (issue of the resonator top, not written yet).
   * - F6
     - The resistors' 125 C value, which ngspice leaves out, costs 5 degrees at fast and hot.
     - medium
     - The full 36 kOhm degeneration is kept. The review's scaled-resistor runs stand in for the simulator.
     - Study of the final cell: 68.4 degrees at ff, 1.62 V, 125 C, passives low, resistors x 0.76, ``gcode`` 15.
   * - F7
     - The two loops are coupled through the gyrator tails (the path from A through B back to A is positive), and
       each loop's own DC gain with the other frozen is only 1.8 to 9.3.
     - low
     - The bench runs both loops closed, with the top's loads, and breaks one at a time.
     - The ``cmfb_loop`` bench.
   * - F8
     - The study tied the input stage's gates to vcm, which added a path through vcm into the amplifier.
     - low
     - The bench drives the input stage from an ideal copy of vcm, as the plan's bench source does.
     - The ``cmfb_loop`` bench.
   * - F9
     - The proposal's noise estimate for the new loads (+12 %) was pessimistic: +0.7 to +1.6 %, 18.6 to 22.2 nV/rtHz
       in band at slow_hot against 30.
     - low
     - None needed.
     - The ``trim`` bench's noise (not written yet).
   * - F10
     - The new loads move fc by -0.15 to -0.23 %.
     - low
     - None needed; the node-A capacitor was re-sized for the bank's wiring instead.
     - ``tests/test_slice_range.py`` with the extracted cells.
   * - F11
     - The study script ran three workers, replaced the package's error check and put ``m=`` without ``mult=`` on
       kit devices, which understates their mismatch; ``set rndseed`` inside a control block does not fix the kit's
       mismatch draws.
     - low
     - The benches use the package's runner and error check, the schematics write both, and mismatch runs use
       ``.option seed``.
     - Read.
   * - F12
     - The loops draw 107 uA, against the plan's 60 uA for both; the wideband pair's reference device has 42 mV of
       headroom at ss, -40 C.
     - low
     - The budget is updated in the README (about 55 uA a loop). The headroom is G1's cause.
     - The ``cmfb_loop`` bench's supply current.
   * - G1
     - At the sf section, 1.62 V, -40 C, node B had 46.7 degrees at ``gcode`` 0 (40.6 with the resistors' cold value),
       because the wideband pair's reference device runs in triode there (VDS 48 mV) while the slow path keeps its
       gain. Its margin, the load gate less vcm plus the nfet threshold, does not depend on the pair's size, and a
       folded output stage tried in the study did not restore it.
     - high
     - The trim path is slowed: every device of it has L 16 um, which halves the slow tail's current and the trim
       device's gm, so its crossover falls below the node-B loop's unity-gain frequency at ``gcode`` 0.
     - Study of the final cell: 68.8 degrees at sf, 1.62 V, -40 C and 64.5 with the cold resistor value; 71.0 and
       72.4 at ff and ss, -40 C with passives high and cold resistors.
   * - G2
     - With the resistors at their -40 C value, node B at ``gcode`` 0 had 58 to 60 degrees at the cold, passives-high
       crossings.
     - high
     - As G1.
     - As G1.
   * - G3
     - The slow path crossed over at 141 to 400 kHz, not near 60 to 100 kHz, which cost margin at node B, ``gcode`` 0.
     - medium
     - As G1.
     - As G1.
   * - G4
     - The false operating points of F2 are false (ramps and restarts reach the normal state), but 6 of 40 samples at
       the ``mc_yield`` condition fell into them with the two-path cell, 2 of 40 with the first.
     - high
     - The benches fail a false operating point (F2). Recovering from it, by a supply ramp, is left to the ``trim``
       bench of the resonator top, which runs the Monte Carlo samples.
     - ``tests/test_cmloop.py``; the ``trim`` bench (not written yet).
   * - G5
     - After power-up the common modes settle in tens of microseconds, longest at slow_hot, and fc reads low until
       then.
     - low
     - None: the benches start from the operating point. Noted in the README.
     - None; no bench ramps the supply.
   * - G6
     - Mtrim had little room downwards: at sf, 1.62 V, 125 C one mismatch sample used 85 to 89 % of it. If it cuts
       off, the offset falls back to about -90 mV.
     - medium
     - The output diode carries one unit more than its tail feeds, which sets Mtrim's nominal current near 2 uA. The
       longer trim device now sits at x of 1.0 to 1.26 V nominal, higher in its range; its margin in mismatch was not
       rerun.
     - Not rerun; listed for the Monte Carlo of the resonator top.
   * - G7
     - After a 1 pC common-mode kick at ``gcode`` 0 at sf, -40 C, the slow path's tail leaves 7.5 to 9.7 % on the node
       that was not kicked; with the final trim path, the kicked node B keeps 5.0 % of its peak over the last
       microsecond of 3.5 us (a 500 mV kick), against the 5 % of ``cm_ringing`` if ``trim`` kicks that hard there.
     - medium
     - Kept open for the ``trim`` bench, whose kick and read-out node are set with the resonator top.
     - Study of the final cell (``gcode`` 0, tt and sf, -40 C); the ``cmfb_step`` bench at the locked corners.
   * - G8
     - The slow tail's current was 0.18 to 0.25 uA, not 0.15 uA.
     - low
     - The README gives the cell's currents from the bench.
     - Read.
   * - G9
     - The bank at its largest does not always give the higher margin (node A, ``gcode`` 0).
     - low
     - The bench runs both bank ends.
     - The ``cmfb_loop`` bench.
   * - G10
     - The proposal's stated nodesets and statistics did not match its scripts.
     - low
     - The bench's nodesets and checks are in the bench and in ``sawband.cmloop``.
     - Read.

Resonator top and its benches
-----------------------------

The top schematic, its layout and the ``tune``, ``trim`` and ``supply`` benches were given, with the locked rows and
the plan, to a reviewer who had no part in them. It ran ``trim`` at tt and fast_cold, ``tune`` at slow_hot and four
mismatch samples of ``trim`` at tt, 1.62 V on the extracted top, and probe decks at tt and fast_cold. The first
three rows below (J1 to J3) were found while the benches were written, before that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - J1
     - At 1.62 V the nodesets of the cell benches (load gates at 0.65 V) are 0.16 V off, and every operating point
       of the trim search fell back to gmin stepping, in which the kit varactor's charge expression overflows
       (``log(cosh)`` of about 90 V across a varactor in an iterate). ngspice goes on and converges, but prints the
       overflow as an error, and the sign-off voids the run: all 40 mismatch samples failed so on the schematic.
     - high
     - The nodesets follow the supply (load gates at vdd - 1.13 V, references at 2/3 vdd less a gate voltage), and
       cover the loops' inner nets. The first Newton iteration then converges at tt, slow_hot and 1.62 V.
     - The ``trim`` Monte Carlo of the sign-off run (no overflow in any sample).
   * - J2
     - At fast_cold the first Newton iteration fails at every ``gcode`` but 0, and at every ``fcode`` change,
       whatever the nodesets of the shared nets; each operating point then takes about 6.5 s of gmin stepping (the
       ``tune`` run would take about an hour), and with the default gmin steps that stepping overflowed the varactor
       at 7 of 26 operating points of one trim run. Newton converges at once when the gyrators' switch nets start at
       their code's levels and the varactor wells start low.
     - high
     - ``gcode`` is set by the parameters ``g0`` to ``g3`` (``alterparam`` and ``reset``), and the switch nets'
       nodesets follow them; the wells' nodesets are 0 at every code. ``fcode`` and ``qcode`` are still altered.
       This departs from the issue's "alter on the code sources, never reset" for ``gcode``, which the sign-off
       allows (a run keeps its mismatch across a reset). ``.option gmin=1e-15 gminfactor=1.1`` stays for any
       point that still needs gmin stepping: no overflow at 24 random code sets and 6 near the trimmed codes.
     - ``trim`` and ``tune`` at fast_cold (the z runs of ``doc/resonator.rst``), and the CI run.
   * - J3
     - Corrected after a rerun (the trim step and solver study, commit 674ca51). The first reading, KLU at 6 s
       against 78 s with the varactor overflowing at the kick and a stop at slow_hot, was not reproduced. On the
       extracted top at tt, run alone, the 1 ns transient took 86.4 s under KLU against 134.7 s under Sparse 1.3
       (4,078 points each; matrix factor and solve 4.6 s against 39.8 s), and the four ring-down figures, the
       operating point and a 13-point AC agree within 0.1 % at tt, slow_hot, fast_cold, tt at 1.62 V and ff at
       1.8 V, 27 C with the passives high. ngspice 45 refuses a noise analysis under KLU. The KLU transient stops
       at its first point at ss, -40 C, 1.62 V, and at tt with a 2 ns step just before its end.
       ``cshunt=1e-18`` runs through everywhere but reads the differential decay 20 to 49 % slow.
     - medium
     - The benches run on KLU at 1 ns, ``trim`` switches to Sparse 1.3 for its noise line, and where a KLU
       transient stops the bench command runs the deck again on Sparse 1.3 (``sparse_rerun``). ``cshunt`` is not
       used (K5).
     - ``study/trim_step/README.md``; the ``trim`` runs at the three corners and at ss, -40 C, 1.62 V; the CI
       run's bench times.
   * - J4
     - With ``gmin`` 1e-15 alone the overflow stayed at fast_cold (22 of 26 points); the comment in the bench then
       said the option prevented it. The figures with and without it agreed to 4 or 5 digits.
     - high
     - As J2, and the bench's comment says what the option does and does not do.
     - As J2.
   * - J5
     - Only the first operating point was checked. At fast_cold, 1.98 V, after altering to 15/63/15, source stepping
       converged to a false state (outp = outn = 1.83 V, B at 1 mV, a trim gate at the rail, 1.58 mA), where Im(H) at
       2 MHz changed sign, so every later decision of the search would have been inverted without an error.
     - high
     - ``trim`` solves and prints the operating point again at the trimmed codes (``final_`` names), and
       ``measure trim`` checks that set too. The supply-ramp recovery of G4 is not built: no false operating point
       was met in the 40 samples of the sign-off run, with the new nodesets.
     - ``tests/test_resonance.py`` (a false final operating point and a log without it fail); the sign-off run.
   * - J6
     - Node B's common mode was neither kicked nor observed, though R2 and G7 were about node B's loop.
     - medium
     - The transient writes node B's common mode too, and ``cm_ring_ratio`` is the worse of A and B. The bench can't
       inject current into node B, which is not a pin; B is kicked through the gyrator by A's kick.
     - ``tests/test_resonance.py`` (the worse of two traces, in both orders); the ``trim`` runs.
   * - J7
     - A common-mode oscillation of about 2 mV that runs before the kick would pass ``cm_ringing`` and ``tuned``,
       because the baseline was taken over only 20 ns before the kick.
     - medium
     - The kick is at 0.5 us, and the largest deviation over the 0.4 us before it counts in the ring ratio.
     - ``tests/test_resonance.py`` (a trace that swings before the kick reads above 0.05).
   * - J8
     - The 0.2 pC kick gave 159 mV of differential swing, past the slices' linear range; the envelope fell at
       3.06/us at first against 2.52/us later, and the ring ratio read about 13 % low.
     - low
     - The kick is 0.04 pC each way (about 30 mV).
     - The ``trim`` runs.
   * - J9
     - ``tuned`` does not hold Q to 45 or the ring ratio to 0.05, so a mismatch sample at Q 80 counts as tuned.
     - low
     - None: this is the specification's definition, and the rows ``q_step``, ``ringing`` and ``cm_ringing`` judge
       those at the three corners. The README says so.
     - Read.

The reviewer also checked, and found sound, the sign reference (the phase of H at 2 MHz lay between -98 and -112
degrees at every code tried at tt and fast_cold, with one sign change of Im(H) from 0.1 to 200 MHz), the Q that
ngspice measures in the search against the post step's (31.157 and 31.156), the monotonic rise of Q with
``qcode`` (28.6, 31.2 and 34.1 at ``qcode`` 2, 3 and 4 at tt) and the skip of ``tune`` (each set bit only adds
capacitance; ``fcode`` was monotonic at every swept ``gcode`` at slow_hot).

Bench convergence and CI time
-----------------------------

The benches' nodesets, the trim search's check for false operating points and the time of CI were reworked for the
plan review's U1, U2 and V1 to V3. Rows K1 to K5 were found while the change was written, K6 to K12 by a reviewer who
had no part in it and who ran four mismatch samples of ``trim``, the three corners and five crossings on the extracted
top (commit 9870a3f), K13 while the cell benches were made cheaper, and K14 is the CI time that all of it answers.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - K1
     - At ss, -40 C, 1.62 V every operating point fell into gmin stepping (177 of ``tune``, 28 of ``trim``), the
       kit varactor's ``log(cosh)`` overflowed and ``tune`` did not finish in 30 minutes (U1). The load gates sit at
       0.379 V there, against the nodesets' ``vdd - 1.13`` = 0.49 V.
     - high
     - The benches run as commands (``sawband bench``) that solve the block's operating point from the tables at
       the run's process, temperature and supply and write it as nodesets. The tool's nodes lie within 1 mV of
       ngspice but the loops' trim gates (within 17 mV).
     - ``tests/test_bench.py`` (the supply bench at tt and at ss, -40 C, 1.62 V, schematic and extracted, against
       the tool); ``tune``, ``trim`` and ``supply`` at ss, -40 C, 1.62 V with no stepped point
       (``doc/resonator.rst``, "Slow and cold crossing"); ``sawband convergence`` on every CI run.
   * - K2
     - A false operating point inside the code search inverts every later decision without an error (V3), and
       the nodesets carry no mismatch.
     - high
     - Every AC run of the ``trim`` search starts at 2 MHz and counts the points whose Im(H) there has the other
       sign than at the first operating point (``search_flips``); ``measure`` fails the run when it is not 0.
     - ``tests/test_bench.py`` and ``tests/test_resonance.py`` (a count of 1, 3 and none fails); the sign-off's
       Monte Carlo.
   * - K3
     - A nodeset on a port of the top (``xdut.outp``) names no node, and ngspice 45 drops it with a warning only,
       so the first command bench ran with three nodesets missing and no error.
     - medium
     - A port's nodeset is written on the bench's net, every other net is checked against the block's netlist,
       and a run whose log holds "Nodeset on non-existent node" fails.
     - ``tests/test_bench.py`` (a missing net and a wrong port count fail).
   * - K4
     - ``ac lin 2 2e6 25e6`` gives one point in ngspice 45, so the first two-point sign test could not read 25 MHz.
     - low
     - The sign tests sweep ``ac lin 3`` (2, 13.5 and 25 MHz).
     - The ``trim`` runs (a missing point stops the run with an error).
   * - K5
     - ``.option klu cshunt=1e-18`` runs through where plain KLU stops, but reads the differential decay 20 to
       49 % slow and moves fc by 0.13 to 0.33 % (the trim step and solver study).
     - medium
     - ``cshunt`` is not used.
     - ``study/trim_step/README.md``.
   * - K6
     - Under mismatch KLU does not hold: in four samples at tt, 1.62 V, two transients stopped at the kick ("Timestep
       too small") and ran again on Sparse 1.3, and one ran through with 4,245 points against 4,078 and read the
       ring ratio 1.33 % low against Sparse. In a two-core run of the sign-off at that commit, 11 of the first 25
       samples ran again, and KLU cost time instead of saving it.
     - high
     - The transient runs on Sparse 1.3 (``option sparse`` before it), and KLU serves the search's operating points
       and AC runs, whose figures agree with Sparse to the printed digits. The rerun stays as a guard.
     - The sign-off's Monte Carlo (``sparse_rerun`` of each sample; ``sawband convergence`` prints the count).
   * - K7
     - At fast_cold ``cm_ring_ratio`` read 0.0088 with the earlier nodesets and 0.0197 with the tool's, at the same
       codes. The operating points differ by 17 uV at node A and 82 uV at a trim gate, within ngspice's default
       tolerance, and the transient holds the residue until the kick, after which it relaxes into node B's slow
       common-mode tail (some 10 uV). The step study's fast_cold verdict rested on the unconverged point.
     - medium
     - The transient runs with ``reltol`` 1e-5, which brings both starts to 0.01974. The step study was run again
       on converged points (table below), where every larger step reads both ring ratios higher, and the
       transient's maximum step is now 2 ns.
     - The runs of the table below (``build/scratch/step2``, commit fe20f43's decks).
   * - K8
     - At ff, -40 C, 1.62 V one operating point of ``supply`` and one of the ``trim`` search (the jump from
       ``qcode`` 0 to 15) needed gmin stepping, because the negative conductance's tail had no nodeset.
     - medium
     - The nodesets hold the input stage's tail and the negative conductance's tail, the latter at ``qcode`` 8,
       since ``qcode`` is altered and the tail moves by about 0.1 V over the codes.
     - ``trim`` and ``supply`` at ff, -40 C, 1.62 V with the benches of commit fe20f43: no stepped point (trim codes
       4, 16, 3, Q 30.96, tuned 1; ``build/study/v3_*_ff_cold_low``).
   * - K9
     - ``tune`` checked only its first operating point, though it solves a fresh one at every ``gcode`` and
       ``fcode``. No failing case was built.
     - medium
     - ``tune`` runs a 2 MHz point after each ``gcode``'s reset and fails on a changed sign, as ``trim`` does. Its
       ``fcode`` alters are not checked, because each would cost one more operating point.
     - ``tests/test_resonance.py`` (the tune command needs the count).
   * - K10
     - ngspice's stepping notes go to standard error, which the runner appended after the output, so a stepped
       point could not be placed in the log.
     - low
     - The bench command merges both streams.
     - Read in the logs.
   * - K11
     - After a Sparse rerun the stopped KLU run's deck was overwritten, and the count of reruns was not reported.
     - low
     - The stopped run keeps ``run_klu.sp`` and ``run_klu.log``, its stepped points count, and
       ``sawband convergence`` prints how many runs ran again. A rerun is a valid Sparse run, so it does not fail.
     - ``tests/test_bench.py``.
   * - K12
     - The bench command can't start at a process and temperature that the tables don't hold (sf or fs at 27 C, ff
       at 125 C), so the plan's other crossings can't run yet.
     - low
     - None here: it fails loudly and names ``design/corners.toml``. The crossing study stays open
       (``release:study:crossings``).
     - ``tests/test_bench.py`` (an untabulated process fails).
   * - K13
     - The ``cmfb_step`` cell bench read node B's settling 7.8 % off at slow_hot on the schematic, from ngspice's
       default ``reltol``; its operating points, and those of ``cmfb_loop`` and the varactor bank at fast_cold,
       fell into gmin stepping from nodesets 0.1 to 0.2 V off.
     - medium
     - The common-mode loop benches run with ``reltol`` 1e-5 on KLU and with nodesets that follow the supply and
       the code; the varactor wells start low. ``doc/cell_bench.rst`` was regenerated.
     - ``make cellbench`` (385 stepped points before, 43 after, all in the 1 to 3 s gyrator and bias benches).
   * - K14
     - CI on two cores took 87 minutes against 60 (U2, V1): pytest 606 s, cell benches 764 s, and a sign-off of
       3,717 s in which a trim took about 142 s.
     - high
     - K1, K6 and K7 for the benches (a trim now takes 60 to 65 s), each cell simulation run once for the tests
       and the report, and the tests' own ngspice runs in a pool of one worker a core.
     - ``.ci/run`` on a clean clone of commit e6eae0f under ``taskset -c 0,1``: 2,014 s, every step's time and the
       core-second budget in the README ("CI time").

Transient step on converged operating points (Sparse 1.3, ``reltol`` 1e-5, trimmed codes, extracted top; change
against 1 ns):

.. list-table::
   :header-rows: 1

   * - corner
     - step
     - ``decay_per_us``
     - ``cm_decay_per_us``
     - ``ring_ratio``
     - ``cm_ring_ratio``
     - points
   * - tt
     - 1.5 ns / 2 ns
     - -0.60 % / -1.78 %
     - -0.27 % / -0.08 %
     - +3.7 % / +8.8 %
     - +0.26 % / +0.48 %
     - 2,732 / 2,066
   * - slow_hot
     - 1.5 ns / 2 ns
     - -0.77 % / -1.80 %
     - -0.02 % / -0.01 %
     - +8.3 % / +13.3 %
     - +0.13 % / +0.24 %
     - 2,732 / 2,067
   * - fast_cold
     - 1.5 ns / 2 ns
     - -0.77 % / -1.77 %
     - +0.03 % / +0.13 %
     - +8.3 % / +13.1 %
     - +0.53 % / +0.99 %
     - 2,734 / 2,068

Both steps keep both decay rates within 2 % of 1 ns and read both ring ratios higher at all three corners, so 2 ns
meets the rule with 0.2 % to spare on the decay. At 1 ns the runs took 4,078 to 4,082 points.

Runs that now cover the plan review's cases
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - run
     - what it showed
   * - R1, H1
     - ``tune`` at slow_hot and fast_cold on the extracted top (``doc/resonator.rst``)
     - the range reaches 33.25 MHz at slow_hot (32.4 needed for 8 % margin) and 16.23 MHz at fast_cold (18.5
       needed), with the largest in-band step 0.24 and 0.33 %
   * - R2
     - ``trim`` at the three corners and its Monte Carlo, with node A's and node B's common mode after a kick
     - both loops decay (0.83 to 0.91 per us for B), ``cm_ring_ratio`` 0.009 to 0.030
   * - R3
     - ``tests/test_resonance.py`` on RLC decks (Q 30 and 45, plain and inverting, stable and mirrored, 2 and 3.5 us)
     - the sign from the unwrapped phase and the refusal of a 2 us run
   * - R5, T2
     - ``supply`` at the three corners: every tail's current and source voltage at the top codes
     - slice tails 3.31 to 3.34 uA with their sources at 0.338 V or more; the crossing runs (ss, -40 C, 1.62 V)
       are not run yet
   * - R6
     - ``trim.vn_nv`` at slow_hot: 20.2 nV/rtHz at the lowest ``gcode`` (10), 21.55 with the highest that
       reaches 25 MHz forced (12)
     - the comparison with a hand sum of the device noise currents is not made yet
   * - R8, T3
     - one ``trim`` on the extracted top: 102 s with ngspice's default solver, of which the 3.6 us transient took
       79 s; the CI run prints each bench's time
     - the kicks are applied together and the envelopes taken from the difference and the sum
       (``tests/test_resonance.py``, the pair decks)
   * - H2
     - ``trim`` at the three corners: Q at ``qcode`` 0 at the trimmed codes 24.4 (tt), 25.3 (slow_hot), 24.5
       (fast_cold); the smallest ``qcode`` reaching 30 gave 31.2, 31.7 and 31.9
     - no fixed loss is needed at node A at 25 MHz; Q at ``qcode`` 0 rises above 30 at high ``gcode`` (far from
       25 MHz), which no row judges
