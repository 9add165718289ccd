Design review findings
======================

Several rules of the register rail, the spacer generator, the benches and
the sizing loop of Umdril exist because a design review of the library found
a case that failed without them. The tables below give each failing case, the
fix that the library adopted, and the test or run that covers it. When you
build a part that is marked not built yet, you remove its rows from
``signoff/pending`` and point the last column at the test that now covers it.

First review
------------

The cases were worked out on paper and in short schematic-level ngspice runs
at the typical and slow corners, with 96.6 ps input transitions and 10 fF
loads. Extracted wiring can only make the delays longer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A rail whose reset path is gated by NSL loses every 0 captured during
       an all-one sleep. NSL closes the path on the release edge, the keeper
       drains X back, and Q stays at 1 at every sizing tried.
     - high
     - Both write paths are gated by KO and NKO, which change only after the
       release. NKO comes from the new spgen_x1 output NKOR, and the rail
       keeps 12 devices.
     - mtdreg_x1 and mtdreg2_x1 gate both write paths by KO and NKO.
       ``tests/test_rail_rows.py`` stores a 0 during an all-one sleep and a
       1 during an all-zero sleep on the extracted start sizing, with 30 fF
       on Q, at every corner. The spec row ``release``
       (``tables.release_failed``) passes at every corner with a 4-bit
       stage's load, and the register rail study gives the release time at 1
       to 30 fF.
   * - 2
     - A fixed KOR lag of 10 ps loses a 1 captured during an all-zero sleep.
       The lag needed is about 110 ps at the typical corner, 200 ps at the
       slow corner and about 1 ns with 100 fF on Q.
     - high
     - The release is a relative-timing constraint of the rail,
       characterised at max_capacitance on Q and stated in Liberty.
       spgen_x1 meets it with a 4-bit stage's load at every corner, and
       ``kor_lag`` only checks that KOR never leads.
     - The register Liberty states the release at 30 fF on Q, and the spec
       rows ``release`` and ``release_constraint`` check it with the tables
       bench. The lag of spgen_x1 is not built yet (``kor_lag`` and
       ``kor_margin`` are open).
   * - 3
     - A minimum-width start sizing of th22_x1 misses its delay cap, and a
       faster sizing costs more energy than the start, so the delay row and
       the 1% saving row cannot both pass. th44_x1 does not even switch.
     - high
     - The start sizing scales each stack with its length, and a test shows
       that it meets the cap and every row before the search starts. Caps
       follow the kit's reset-edge gate. Per-cell saving rows are stretch
       rows, and the binding row asks for at least 8 improved cells.
     - For th22_x1, ``tests/test_start_sizing.py`` runs the cycle bench on
       the extracted start sizing at both corners (no row fails, 147.4 ps
       against 150 ps at the typical corner), and the spec rows
       ``th22_x1_rows`` and ``th22_x1_delay``. The spec row
       ``improved_cells`` comes with the sizing loop.
   * - 4
     - A loop that judges only the typical delay commits a rail sizing whose
       release fails at the slow corner. A failed write also looks cheap,
       because it saves the swing of Q.
     - high
     - Every truth-table row at both corners constrains each evaluation. An
       ngspice error or a measure that does not trigger makes the point
       infeasible. The final point must pass the cycle and tables benches
       at both corners, DRC and LVS.
     - Not built yet. The loop tests and the ``rows`` and tables rows at
       both corners will cover it.
   * - 5
     - CI does not fit its time, because the sizing loop and a transient per
       table point take over an hour on two cores, and fault builds would
       run the loop again.
     - high
     - The loop runs only as ``make size``, outside CI. All loads of a table
       run in one transient, one ngspice process per cell and corner, and
       fault builds call the drawing step directly.
     - CI keeps the loop out, and characterisation runs one ngspice process
       for each cell and corner. The CI time report in ``runs/`` records the
       measured times.
   * - 6
     - A build that writes views in place leaves the rebuilt check nothing
       to compare, so a stale committed view goes unnoticed.
     - high
     - Every build step writes under ``build/``, and ``make update`` copies
       the views into the committed folders.
     - signoff's rebuilt check on the CDL, LEF, Liberty and Verilog views.
   * - 7
     - Ideal input ramps hide the input charge, so the loop could buy speed
       with input width at no cost. A fast th22_x1 draws 9.8 fJ more a cycle
       at its inputs, thirty times a 1% saving.
     - medium
     - Inputs are driven through kit buffers on a supply of their own, and
       their energy is added to the cell's.
     - The cycle bench ``th22_x1_cycle``, and
       ``test_load_energy_is_c_v_squared`` in ``tests/test_cycle.py``,
       which adds 100 fF to the output and compares the rise in energy
       with C V².
   * - 8
     - The ratioed rail fights its keeper for as long as a sleep lasts, so
       the energy and the saving follow the bench's sleep length.
     - medium
     - Each phase lasts 2 ns, and the fight is reported on its own as
       ``fight_fj_per_ns``.
     - The cycle benches ``mtdreg_x1_cycle`` and ``mtdreg2_x1_cycle``
       print ``fight_fj_per_ns`` at every corner (79.5 fJ per ns in the
       all-one sleep and 23.1 in the all-zero sleep for mtdreg2_x1 at the
       typical corner), and ``test_fight_agrees_with_operating_point`` in
       ``tests/test_register_cycle.py`` compares it with the DC current of
       the same states within 5%.
   * - 9
     - With a 20 ps time step, ``.meas`` and the numpy integration differ by
       1.43% on a clean inverter, so the numpy rows fail with no fault.
     - medium
     - Every energy bench limits the step to 5 ps.
     - The numpy test on the kit's sg13g2_inv_1 in ``tests/test_cycle.py``
       (0.002%, below 0.1%) and the spec row ``th22_x1_numpy``.
   * - 10
     - The shifted_window fault can pass unnoticed when the window spans
       whole repeats of the stimulus, and a shift past the end only breaks
       the measure.
     - medium
     - The stimulus has a quiet lead-in and tail with the window's edges in
       quiet time, and the fault drops a DATA phase and takes in the tail.
     - The shifted_window fault, which fails ``mtdreg2_x1_numpy``, and the
       window test in ``tests/test_cycle.py``, which plants the fault in a
       copy and checks the change of energy_fj of mtdreg2_x1 and th22_x1
       against their tail and first DATA phases.
   * - 11
     - The DATA0 and DATA1 gap of a single-rail cell is zero by construction
       when the two values are two instances of one netlist swapping roles.
     - medium
     - DATA0 and DATA1 reach the same output event through input A and
       through the last input of the stack.
     - The spec row ``th22_x1_gap`` and the gap sign test in
       ``tests/test_cycle.py``. th22_x1 missed the row (9.3%) until its
       stacks were balanced, and meets it since (0.28% at the typical
       corner).
   * - 12
     - Bench figures and locked rows do not match by name, and the cut_ko
       fault names a row that does not exist.
     - medium
     - Bench figures match the locked rows exactly, cut_ko targets
       ``spec:spacer_hold``, and mtdreg2_x1 is built from the rail's single
       transistor list.
     - The figure-name test ``test_locked_figures_are_benched_or_open`` in
       ``tests/test_pending.py``, which reads the figures that
       ``umdril/cycle.py`` and ``umdril/tables.py`` list. The cut_ko fault
       fails ``spec:spacer_hold`` (2 rows at every corner) in signoff's
       faults check.

No case was left without a fix. The 12-device rail stays ratioed, so case 8 is
measured rather than removed, and a 14-device form may follow as a separate
cell.

Second review
-------------

A second pass over the design found five more cases. Each concerned a part
that was not built yet and stood in ``signoff/pending`` under a ``review:``
key until its part existed. S5 still does. The release order that they protect is
the one of Side-Channel-Proof Circuit Design for Hardware Security,
Section 1.2.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - S1
     - The release constraint is stated backwards. The rail needs S0 to fall,
       or NSL to rise, before KO falls and NKO rises. A non-sequential setup
       of KO against S0 makes KO the constrained pin, so static timing
       passes the failing order and flags the correct one.
     - S0 falling and NSL rising are the constrained pins, each with a
       non-sequential setup against KO falling and NKO rising. An OpenSTA
       test shows one order passing and the other failing.
     - The register Liberty states the release as ``non_seq_setup_falling``
       on S0 against KO and ``non_seq_setup_rising`` on NSL against NKO.
       ``tests/test_release_sta.py`` runs OpenSTA on mtdreg_x1 with an
       sg13g2_dlygate4sd3_1 on KO (or NKO), which passes, and on S0 (or
       NSL), which fails. signoff's arcs check does not simulate
       non-sequential constraints, so the spec row ``release_constraint``
       of the tables bench will check the values.
   * - S2
     - The registers' cycle-energy gap cannot see unequal rail loads. After
       alternating spacers each DATA value charges both rails once a cycle,
       so 10 fF on Q0 and 20 fF on Q1 give 43.2 fJ either way. The DATA edge
       after an all-zero spacer still draws 14.4 fJ for one value and
       28.8 fJ for the other.
     - The register benches also measure each DATA phase and each spacer
       phase after each kind of spacer. ``gap_pct`` is the largest
       difference between DATA0 and DATA1 over those phases and the whole
       cycle, divided by the mean cycle energy.
     - The spec rows ``mtdreg_x1_gap`` and ``mtdreg2_x1_gap``, whose
       benches take the largest difference over the cycle and each phase.
       ``test_phase_gap_sees_unequal_rails`` in
       ``tests/test_register_cycle.py`` puts 10 fF and 20 fF on the two Q
       of mtdreg2_x1, in both orders. The cycle energies of DATA0 and
       DATA1 stay within 1.2 fJ, while the DATA phase after the all-zero
       spacer moves by 14.9 fJ against 14.4 fJ of C V², and the gap reports
       it (9.6% and 10.4%).
   * - S3
     - The 150 ps delay row of spgen_x1 includes KO to KOR and NKOR, and
       that lag must exceed the rail's release time at max_capacitance. A
       tiny max_capacitance on Q would meet both rows at once.
     - The registers' max_capacitance has a floor taken from the kit's x1
       cells. The KOR and NKOR lag may move into a cell of its own, which the
       stage and the tables bench then use.
     - The register Liberty states max_capacitance = 0.03 pF on Q and
       characterises the release at that load (a test in
       ``tests/test_liberty.py`` reads it back).
       ``tests/test_rail_rows.py`` runs every row of the rail's table on
       the extracted start sizing of both register cells with 30 fF on
       each Q at every corner. The tables bench prints the load as
       ``register_load`` (30 fF) and runs ``release`` at it. The
       ``spgen_x1_delay`` and ``kor_lag`` rows come with spgen_x1.
   * - S4
     - The rail calls KO = 0 with a sleep asserted illegal, yet spgen_x1
       creates exactly that state during the KOR lag at every sleep.
     - KO = 0 with one sleep asserted is legal. Q shows that sleep's spacer
       and the stored value is lost. The Verilog model, the Liberty, the
       legal inputs and the sleep-delay bench all state it.
     - signoff's logic check of mtdreg_x1 and mtdreg2_x1 at both corners,
       with ``legal = "(KO ^ NKO) & !(S0 & !NSL)"`` in
       signoff/umdril.toml, agrees with the extracted netlists in every
       state, the KO = 0 sleeps among them. The sleep arcs in that state
       are in the Liberty, and ``tests/test_rail_rows.py`` runs them on
       both cells. The register cycle benches visit both KO = 0 sleeps on
       each rail in every run.
   * - S5
     - The outputs of spgen_x1 are unbalanced. With 10 fF on each output, a
       cycle that ends in an all-zero spacer charges NSL, NKOR, S0 and KOR
       (57.6 fJ), and one that ends in an all-one spacer charges NKOR, S1
       and KOR (43.2 fJ), so the 2% gap row is out of reach.
     - spgen_x1 gains an output NS0, the complement of S0, loaded like NSL
       in the benches and the stage.
     - Not built yet. The ``spgen_x1_gap`` row will cover it.

Third review
------------

A third reading of the revised design, with short schematic-level ngspice
runs, found four more cases. T1 to T3 concern parts that are not built yet,
and each stands in ``signoff/pending``. T4 is a template bound that th22_x1
now meets.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - T1
     - signoff's arcs check does not simulate non-sequential constraints, so
       a release constraint characterised at 10 fF (about 110 ps where about
       300 ps is needed) would pass CI.
     - The tables bench checks the Liberty value itself at max_capacitance
       on Q: each release stores at the stated value and is lost with the
       lead moved toward failure by 30% of its magnitude or 5 ps, whichever
       is more, at each corner.
     - The spec row ``release_constraint``, which passes at the typical and
       slow corners at the transitions of the bench's drivers. It is open at
       the fast corner, which has no Liberty yet. At 96.6 ps on both pins the
       S0 constraint, interpolated between index points, stores too little
       (the register rail study, section How much lead KO needs, and the
       listed miss ``test:release_s0_between_index_points``).
   * - T2
     - The release race has the least margin at the fast corner, which CI
       does not run.
     - The KOR and NKOR lag exceeds the release time by at least 15% at
       every corner of the specification, the fast one among them.
     - Not built yet. The spec row ``kor_margin`` stays open until spgen_x1
       drives the tables bench.
   * - T3
     - NS0 alone does not balance spgen_x1 in a stage, because S1 drives no
       register pin while S0 drives eight.
     - S1 is loaded like S0, as NS0 is like NSL, in the benches and the
       stage.
     - Not built yet. The spec row ``spgen_x1_gap`` and the stage study
       will cover it.
   * - T4
     - A bound of 10 sites contradicts th22_x1's start sizing, whose stacks
       need two fingers each.
     - th22_x1 at its start sizing takes at most 12 sites, as the kit's
       cells with eight fingers in a row do.
     - The redrawn th22_x1 takes 11 sites (14 before), and
       ``tests/test_wiring.py`` fails above 12.

Routing probe
-------------

A 16-input completion tree of th22_x1, placed and routed with OpenROAD and
checked with the kit's KLayout deck, found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - R1
     - Via1 cuts in the cell that its LEF did not declare let the router
       place its own Via1 beside them, and horizontal Metal2 straps blocked
       the vertical Metal2 tracks.
     - Cells are wired in poly and Metal1. Metal2 runs only vertically on
       track, and every Via1 and Metal2 shape is an obstruction in the LEF.
     - The generator's wiring checks and their tests in
       ``tests/test_wiring.py``, and signoff's routed check on the block,
       which passes with the redrawn th22_x1 and found 7 Via1 markers with
       the old one.
   * - R2
     - A two-site gap with no filler gives an NW.b error, because the cells'
       NWell overhangs their edge.
     - The block is filled with the kit's fill cells, never with decap
       cells.
     - The block's FILL_CELLS, and signoff's routed check on the block.

Register probes
---------------

The register cells and th22_x1 were measured in runs outside the project:
an ngspice bench of both register cells beside a bit built from kit cells,
and dense register stages placed and routed with OpenROAD at 70% and 85%
utilisation beside the same stages of kit cells.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - P1
     - mtdreg_x1 had no pin access pattern when its left edge lay 0.18 um
       or 0.36 um past a Metal2 track, in both row orientations, because
       its KO and NKO pins were short Metal1 strips over the same span,
       one router row apart. Every dense block of the library stopped in
       the detailed router's pin access, and the project's block, with two
       mtdreg_x1, routed with a chance of about (5/7) squared.
     - Every row cell is placed alone at each of the 7 column offsets of
       the site against the router's Metal2 tracks, in 8 rows and in every
       orientation, and OpenROAD's pin access must find a pattern at all
       112 placements. NKO now runs on past KO's span. The block holds a
       4-bit register rank of mtdreg2_x1 and its second rank of mtdreg_x1
       at 70% utilisation.
     - ``make pin-access`` in CI (``umdril/pin_access.py``) with its tests
       in ``tests/test_pin_access.py``, where the old abstract must fail at
       those offsets, and signoff's routed check on the block.
   * - P2
     - mtdreg2_x1 is 54 sites with 40 devices in LVS, because each stack
       finger keeps an inner node of its own, 59% larger than two
       mtdreg_x1 and as large as the bit built from kit cells, and it draws
       more energy than two mtdreg_x1.
     - mtdreg2_x1 must be at most 34 sites in 24 devices, and the sizing
       loop varies the keeper length.
     - The spec row ``mtdreg2_x1_area`` and the device-count test in
       ``tests/test_device_count.py``. Both are open items in
       ``signoff/pending``: no drawing of two mirrored rails with shared
       inner nodes has been found that the seven Metal1 tracks can wire
       (section Registers of the cell template guide). The sizing loop is
       not built yet.
   * - P3
     - At 1.08 V and -40 C the registers are slower than the slow Liberty,
       and a release timed by either file loses the captured value.
     - Each Liberty file holds at its own corner only.
     - No bench runs there.

Fourth review
-------------

A reading of the specification's new rows, with bounding boxes measured in
klayout.db, found that the first area bound failed at the width it asked
for.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - F1
     - The area row bound mtdreg2_x1's drawn bounding box at 73.75 um2,
       but 34 sites with the wells' overhang are 16.80 by 4.39 um,
       73.752 um2, so a cell of exactly 34 sites would fail it. The lvs
       figure of the same name is the outline (61.69 um2 at 34 sites), so
       documents could quote two areas for one cell.
     - The bound is 73.76 um2 (33 sites read 71.65 um2, 35 sites
       75.86 um2), and documents quote the outline area.
     - The spec row ``mtdreg2_x1_area``, which fails today at 115.90 um2
       (54 sites) and stands in ``signoff/pending``. The README and the
       cell template guide quote outline areas.
