==========================
faceff design review table
==========================

1. Findings on the plan
=======================

The findings below were raised against the plan ("faceff architecture") in its design review
("Design review of the faceff architecture", section 1). Each row restates the failing case,
gives its severity, the fix that the project carries and the test or run that now covers
it. A row that reads "not built yet" belongs to a part that has no code yet, and that part
stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - hd writes the slowest side state of a merged arc, so a reference run in one state
       can sit 37% below a correct table (hd a21oi_1 B1 fall), and pairing hd's merged
       arc with one hdll ``when`` state makes false twin differences.
     - high
     - Per-state tables are kept for both libraries. The hd group holds at each entry the
       slowest state's delay and that state's transition. Twins are compared per state.
     - Merged half: ``tests/test_liberty.py`` (merge with the delay order changing between
       entries, both list orders, slow state's transition kept) and
       ``tests/test_characterise.py::test_merged_surface_refines_where_the_slowest_state_changes``.
       signoff's arcs check on the CI sample pairs the hd a21oi_1 B1 groups with the slowest
       state (section 2). For the non-unate and many-state cells of the full set,
       ``tests/test_twin_groups.py``: ``test_written_groups_are_the_kit_arcs`` (related
       pin, sense and ``when`` of every written group equal each kit's list, for every
       combinational cell of the full set in hd and hdll),
       ``test_non_unate_pin_has_a_group_per_sense`` (xor2_2 A and B, mux2i_2 S),
       ``test_merged_hd_group_takes_the_slowest_state_at_every_entry`` (mux2i_2 A0 and A1,
       o21ai_4 B1, the slowest state first and last) and
       ``test_hdll_groups_keep_each_state_table``. signoff's arcs check of the full build
       passed 177 items in hd and 225 in hdll (``reports/characterisation.md``). Reference
       half (hd reference runs every side state): not built yet, it comes with case 1.
   * - R2
     - Rebuilding every library in CI took about four hours on two cores against a
       60-minute limit.
     - high
     - CI builds the four-cell sample at tt in both libraries, and the full set is built
       by ``make report``.
     - ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1`` took
       12 min 58 s at commit 2ef73ab, the planted fault included ("faceff benchmarks",
       section 2).
   * - R3
     - The first ramp-input delay form tended to the wrong limits (a 1 ps pole under a
       250 ps ramp gave -15.7 ps against +1.0 ps).
     - high
     - PERI-style form with the correct limits, checked with the fitted-response
       convolution at T/tau of 0, 1, 10 and 100.
     - ``tests/test_lognormal.py``: ``test_ramp_limits`` (LnD at T = 0, the Elmore delay
       for long ramps), ``test_ramp_delay_single_pole`` and
       ``test_ramp_delay_convolved_single_pole`` at T/tau of 0, 1, 2, 3, 4, 10 and 100
       against the exact pole. LnD(T) misses 5% at 2, 3 and 4 (-7.26%, -8.52%, -7.71%),
       which stay in as strict expected failures with those errors, and row
       ``faceff:case2:ramp_delay``; the convolved delay meets 5% at every point (worst
       +3.69% at 1). ``reports/sinks.md`` gives both against ngspice on the unseen nets.
   * - R4
     - The regression Ceff was fitted to one target and gated against another, and its
       features carried no driver strength.
     - high
     - Target is iterative Ceff over Ctotal, features normalised by the arc's own output
       transition, one model per library, cell, arc and edge, split by net.
     - Not built yet (case 4).
   * - R5
     - No gate read LnS, so an inverted blend passed every test.
     - medium
     - Far-end sink slew gate at 5% against ngspice, with the uniform line as hand case.
     - ``tests/test_sink_accuracy.py`` (every far-end sink of the unseen nets under steps
       through 0, 100 and 200 ohm and under the fitted ramps, within 5% of linear ngspice
       runs) and ``tests/test_lognormal.py::test_uniform_line_far_end`` (r = 1.0954,
       skewness 1.9596; blend +0.647%, inverted -12.53% at 20/80 against the exact
       series).
   * - R6
     - A midpoint rule with no floor and no count limit never ends where delays pass
       through zero.
     - medium
     - 2% or 0.5 ps, whichever is larger, from 8 to at most 17 points an axis. An arc that
       misses 5% or 2 ps at the cap is left out and listed.
     - ``tests/test_characterise.py``: an interval just past 2% and one just past 0.5 ps
       gain a point, ones just inside do not, a transition alone can add a point, the grid
       stops at 17 points on both axes, and the worst interval is taken first when the axis
       is nearly full (both orders).
   * - R7
     - A max_capacitance bisection paid the model load at every step, about two hours on
       two cores.
     - medium
     - The search for every state and edge of a cell runs inside one deck's control loop
       and is cached as one deck.
     - ``tests/test_measurements.py::test_max_capacitance_is_one_deck_and_one_cache_entry``
       (one run, one cache file, a hit the second time).
   * - R8
     - Disable arcs carry zero transitions, so a Ceff ramp divides by zero.
     - medium
     - Disable arcs are left out of cases 1, 2, 4 and 5, and a ramp of zero or negative
       transition raises.
     - ebufn_2 writes its disable arcs with scalar 0 transitions, as both kits do, and the
       reason they are left out of cases 1, 2, 4 and 5 is written in the method (section
       3.5.7). signoff does not simulate disable arcs, so
       ``tests/test_measurements.py::test_disable_delay_equals_a_hand_written_deck`` (both
       edges within 1%, hd and hdll) and
       ``tests/test_characterise.py::test_disable_delay_of_a_switched_resistor_is_r_c_log``
       stand in. ``tests/test_liberty.py::test_only_a_disable_transition_may_be_a_scalar``
       refuses a scalar anywhere else. The raise on a ramp of zero or negative transition
       is not built yet (case 1).
   * - R9
     - OpenSTA prints its near capacitance as C2 and its far one as C1, which read by
       name looks like the planted swap.
     - medium
     - ``sta.py`` maps them by meaning, with one hand-computed net as its check.
     - ``tests/test_sta.py::test_pi_model_takes_c2_as_near_and_c1_as_far`` (a made-up log,
       both orders) and ``test_pi_model_equals_faceffs`` (OpenSTA's pi model of unseen hd n3
       against ``moments.reduce`` on the loaded net, within 1%; the run of 2026-12-20 agreed
       to 7e-6).
   * - R10
     - ngspice repeats a netlist ``.tran`` after a control loop and exits 0 when a
       measure fails, so values paired by position are mislabelled.
     - medium
     - Decks hold no netlist ``.tran``. Every point echoes a ``FACEFF`` tag with its
       values, the control block ends with ``quit``, and a failed measure, an error line,
       a non-zero exit, a tag without its values, a tag printed twice or an unexpected tag
       fails the run.
     - ``tests/test_spice.py`` (a deck whose middle point's measure fails, garbled and cut
       output, a non-zero exit, a missing tag).
   * - R11
     - Committing full libraries grows the repository by about 49 MB per
       re-characterisation.
     - medium
     - Only the CI sample is committed under ``liberty/`` (two files of about 120 kB).
       Full libraries are build output.
     - ``signoff run`` ``rebuilt`` check on ``signoff/hd.toml`` and ``signoff/hdll.toml``.
   * - R12
     - The paper prints 0.9802 and 2.206 where the exact derivations give 0.98026 and
       2.2104.
     - low
     - Tests assert the derived values and state the printed ones beside them.
     - ``tests/test_lognormal.py``: ``test_d2m_over_lnd`` (0.98026), ``test_erf_constant``
       (0.90619), ``test_lns23_constant_derived`` (2.2104 at skewness 2, 10/90), and
       ``test_lns23_constant_printed``, the paper's 2.206 to its printed digits, which
       stays in as a strict expected failure because the derivation gives 2.206 only at
       skewness 2.016 to 2.020 (``test_lns23_constant_at_skewness_2_02``).
   * - R13
     - Sparse LU and interpolator calls give about 800 nets per second, not the planned
       2,000.
     - low
     - Vectorised path tracing on trees and a hand-written bilinear lookup, with the
       measured speed recorded.
     - ``reports/drive.md``, from ``make report`` at 24c4912, gives 74.4 (hd) and 38.6
       (hdll) nets a second on one core, where a net is timed once at one table slew with
       every written arc and edge of its driver (sink pins, moments, pi model, both Ceff
       matches and lookups), and OpenSTA's calculators beside it (dmp_ceff_elmore 8,195
       and 5,792). The first report, at 32f6b46, counted each arc, edge and slew as one
       and read 122 and 115 a second; alone on one core (``taskset -c 6``, 5 passes,
       2026-12-20) the same count gave 204 a second. All are below the figures of the
       finding. A profile puts 78% of the time in ``ceff.fit_source``, whose nested root
       finds fit the Thevenin source at each Ceff step. No speed is gated.
   * - R14
     - Yosys's ABC refuses a library of only the six named cells.
     - high
     - inv_1 and nand2_1 join the first release and the CI sample.
     - ``tests/test_formats.py::test_yosys_maps_small_design`` maps a small design to the
       committed and the fresh hd and hdll samples, and
       ``test_yosys_fails_on_a_library_it_cannot_use`` shows a failure is seen.

2. Departures found while building
==================================

The points below were found while the characterisation was built. They change no gate.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - item
     - finding
     - action
   * - start grid of index_1
     - The plan starts the slew axis denser toward the slow end. On hd a21oi_1 B1 (three
       states, two edges) that start took 130 decks and 260 CPU seconds, against 112 decks
       and 228 CPU seconds from a geometric start, because the refinement had to add most
       points back at the fast end. Both ended within 2% or 0.5 ps. The two figures come
       from two builds of that pin alone with eight workers on 2026-12-20, at commit
       f8d6941, that differed only in the start grid.
     - The grid starts geometric from 10 ps to default_max_transition, and the refinement
       adds points where the table bends.
   * - device model loading
     - ngspice took 9.4 s to read ``.lib sky130.lib.spice tt`` and 0.46 s to read the
       same section's include lines, each timed on 2026-12-20 with ``ngspice -b`` on an hd
       inv_1 deck that ran no analysis.
     - The section is expanded into its includes in each deck. The section's text and
       the content of every file it includes, at any depth, stay in the cache key.
   * - hd netlist from the CDL
     - hd inv_1 converted from the hd CDL gives 58.04 ps where its SPICE form gives
       54.07 ps (output fall, 100 ps input, 5 fF), because the CDL carries the stress
       parameters sa, sb and sd. Without them the two forms give the same delay.
     - The first landing simulated hd from its SPICE form, which is what signoff reads by
       default. Both libraries are now simulated from their CDL (section 4, L1).
   * - Ceff normalisation
     - The plan takes Ceff as the charge drawn up to the 50% point "divided by the swing",
       which gives half the capacitance that draws that charge. The lumped load that draws
       charge Q by the time it reaches a share x of the swing V is Q / (x V).
     - Ceff is Q / (x V) (derivations, section 5). ``tests/test_ceff.py`` holds R near zero
       to Ctotal and the second review's linear driver to its quoted 38.7 fF, which the
       plan's form would halve.

3. Second review of the plan
============================

A second review raised four cases against the plan. Each was checked by the shortest
computation that would show it, and every figure is printed by
``tests/cases/review/second_review.py`` ("Second review cases" gives the derivations). All
four hold for the plan. The table below gives each case in brief, the fix the project
carries and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A ramp taken at the driver pin loses the long tail of the real pin waveform. For a
       linear 1 kohm driver into 20 fF, 1 kohm and 80 fF, the sink's exact 50% delay is
       127.9 ps and its 20/80 slew 236.6 ps, but the planned path time is at most 107.8 ps
       (-15.7%) and the slew 177.5 ps (-25.0%). With the plan's own Ceff the slew is 43%
       low, and at 200 ohm the pin delay misses the 5% driver gate (-5.5%).
     - high
     - Path delay and sink slew come from a ramp source behind a series resistance fitted
       to the NLDM tables, with that resistance in the net (LnD +2.1%, LnS +0.2% on the
       same case). Ceff stays for the driver-pin delay.
     - ``ceff.fitted_source`` and ``paths.source_paths``, with the linear hand case in
       ``tests/test_paths.py::test_linear_driver_of_the_second_review`` (130.54 ps and
       237.13 ps at 1 kohm, 83.02 ps and 156.95 ps at 200 ohm). The path gate against
       the transistor runs waits (section 13, P1).
   * - 2
     - The plan allows a bound of up to twice the table's for a class of arcs with a
       measured reason, so a measured miss can become its own reason and ship.
     - high
     - faceff has no wider bound. The locked limits are the only bounds, no configuration
       carries signoff's ``wider`` key or its own ``[limits]``, and an item that misses is
       left out and listed.
     - Fixed: ``tests/test_pending.py::test_no_configuration_widens_a_bound`` (every
       configuration under ``signoff/``) and ``test_widening_is_seen``.
   * - 3
     - Ramp and step slew added in quadrature err by up to 7.1% for a single pole near
       T = 3 tau (above 5% from T/tau of 1.15 to 4.90), between the planned test points.
     - medium
     - The sink slew under a ramp is taken from the crossings of the fitted lognormal step
       response convolved with the ramp (+0.6% at T = 3 tau), tested at T/tau of 0, 1, 2,
       3, 4, 10 and 100. T/tau of 5 does not separate the forms (4.85%).
     - ``tests/test_lognormal.py::test_ramp_slew_single_pole`` at T/tau of 0, 1, 2, 3, 4,
       10 and 100 against the exact pole at 20/80 and 10/90 (worst +1.35% at 1, 20/80;
       +0.61% at 3), ``test_ramp_crossing_against_quadrature`` (the convolution against an
       independent quadrature, 1e-9), and the ramp class of
       ``tests/test_sink_accuracy.py`` against ngspice (worst +1.66% hd, +1.63% hdll).
   * - 4
     - The driver, path and sink gates run only on the CI sample, so the other four cells
       and the ss and ff corners ship without them.
     - high
     - ``make report`` applies the same gate function to every written cell, arc, edge and
       corner and fails on a miss that is not left out and listed.
     - Not built yet (cases 1 and 2). Row ``faceff:review2:report_gates``.

4. Review of the first landing
==============================

A library engineer's reading of the first landing ("Design review of the faceff
architecture", section 4) found three faults in the basis of the twin comparison. The
table below gives each with the fix the project carries and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - hd was simulated from its SPICE form (no sa, sb, sd) and hdll from its CDL. The
       stress effect is not a scale: at 0.1224 ns and 9.52 fF hd inv_1 rises in 136.9 ps
       from the SPICE form and 123.5 ps from the CDL, and falls in 80.4 ps against
       85.3 ps, so the hdll/hd ratio carried the netlist form.
     - high
     - Both libraries are characterised from their kit CDL, converted alike, and
       ``[library] schematic`` in ``signoff/hd.toml`` and ``signoff/hdll.toml`` names the
       kit CDL, so signoff simulates the same form. The row
       ``faceff:netlist:hd_cdl_stress`` is retired.
     - ``tests/test_measurements.py::test_stress_parameters_move_the_hd_edges_apart``
       (the four delays above, printed by its run of 2026-12-20),
       ``test_hd_cdl_without_stress_parameters_equals_spice_form`` (both edges within
       0.1%), and the planted fault of F4 below. hd before and after, from signoff's
       report of each run: reference
       median 7.48% of 4684 entries before, 8.63% of 3588 after, and worst arcs item
       1.21% (4.87 ps, a21oi_1 slew A1-Y fall between points) before, 1.79% (1.35 ps,
       nand2_1 slew A-Y rise between points) after. The worst item is the distance from
       the table value to the nearest ngspice value signoff lists. Before is a clone of
       e66fd8e (SPICE form) built with ``make sample JOBS=4``, after is the sample of
       2ef73ab, written by ``make sample`` at 43be6c2. Each was judged by
       ``signoff run signoff/hd.toml`` on 2026-12-20.
   * - L2
     - The input charge was integrated to the end of the settle, so rise equalled fall
       and every side state gave the same value (hd a21oi_1 B1 2.056 fF in the finding,
       2.057 fF written in the sample of e66fd8e). Over the input ramp alone the fall
       values differ by state.
     - medium
     - The charge is integrated over the input ramp only, per edge and side state (method,
       section 3.4). rise_capacitance and fall_capacitance are the largest over the
       states and ``capacitance`` is their mean.
     - ``tests/test_measurements.py``: ``test_pin_capacitance_equals_an_ammeter_run_per_state_and_edge``
       (a hand-written deck with a series ammeter, every state and edge of a21oi_1 within
       1% in hd and hdll, with B1's rise and fall more than 3% apart so a swap fails),
       ``test_linear_capacitor_at_the_pin_adds_exactly_itself`` (2 fF within 1%, so a
       factor of 2 or a window short of the ramp fails). ``tests/test_characterise.py``:
       largest over states in both orders, and a charge of the wrong sign for its edge
       fails. Written values of a21oi_1 B1 at 2ef73ab (rise, fall, capacitance):
       hd 2.081, 1.971, 2.026 fF against the kit's 2.477, 2.169, 2.323 fF, and hdll
       2.253, 2.061, 2.157 fF against 2.548, 2.177, 2.362 fF. The hd fall values of the
       three states are 1.971, 1.869 and 1.721 fF.
   * - L3
     - Twins compared by table index mix the two derates, so the inv_1 fall-delay order
       flips, and max_capacitance is set at different physical slews.
     - high
     - Compare in physical units, max_capacitance from a search of its own at one
       physical limit.
     - Not built yet (case 5). Row ``faceff:case5:twins``.

5. Review of the changed plan
=============================

A reviewer read the plan as changed for L1 to L3 ("Design review of the faceff
architecture", section 5). Its findings and their state in the project are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Every gated path has a ramp, and a ramp slew taken from LnS23 alone never calls
       the blend, so the blend fault cannot be caught.
     - high
     - The convolved lognormal's spread is set from the blended step slew, and far-end
       slews are also gated under step sources through 0, 100 and 200 ohm.
     - ``tests/faults/blend_inverted.patch`` with its ``[[fault]]`` entries in
       ``signoff/hd.toml`` and ``signoff/hdll.toml``: on the far-end net under a step
       through 100 ohm the far sink reads +0.65% clean and -12.64% (hd) and -12.66% (hdll)
       patched. ``tests/test_sink_accuracy.py::test_blend_fault_moves_the_ramp_slew_of_the_same_sink``
       applies the patch to a copy of the module and shows that the ramp slew of the same
       sink moves by more than 5% too.
   * - F2
     - A sink tied to the driver through a zero-ohm resistor makes the net purely
       capacitive after the merge, so the pi formulas give 0/0.
     - medium
     - Such a net takes Ceff = Ctotal, and zero-delay sinks are counted and left out of
       the survey classes.
     - ``tests/test_sinks.py::test_sink_tied_through_zero_ohm_is_on_the_source_and_the_driver_sees_ctotal``
       (the merged net's pi model is its total capacitance, and the tied sink has zero
       delay and slew), ``tests/test_moments.py::test_driver_only_net_is_lumped`` and
       ``tests/test_netdelay.py::test_unshielded_load_is_the_table_at_total_capacitance``.
       The survey half waits for case 3 (row ``faceff:case3:survey``).
   * - F3
     - max_capacitance compared at one physical limit still mixed input slews, and the
       twin order flips with the choice.
     - medium
     - Both the limit and the input slew in physical units, from a search of its own.
     - Not built yet (case 5). Row ``faceff:case5:twins``.
   * - F4
     - The plan still named the hd SPICE form, and signoff reads the SPICE form by
       default, so a correct CDL-form table fails signoff's arcs check by about 10%.
     - medium
     - The configurations name the kit CDL as ``[library] schematic``. signoff's logic
       check notes "run with the configured schematic" for every cell.
     - The ``[[fault]]`` of ``signoff/hd.toml`` applies ``tests/faults/hd_spice_form.patch``,
       which builds the hd sample from the SPICE form, and signoff's arcs check must fail
       on it. In the run at 2ef73ab named in L1 it was caught by
       ``arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall`` (table 54.8 ps, ngspice 75.66 ps,
       -27.6%).
   * - F5
     - A 10% path bound on a 17.6 ps path is tighter than the 2 ps arc floor.
     - low
     - No fix. The bound is the specification's and is not eased. A short path that
       misses is left out and listed.
     - The path gate is not built yet (section 13). The shortest path of the unseen set
       is inv_1 A fall on n1 to s1_2:A1 at 0.015 ns: 29.57 ps against ngspice's 29.79 ps
       in hd (-0.74%, -0.22 ps) and 29.43 ps against 29.63 ps in hdll (-0.67%), from
       ``paths.compare`` on the cached runs of ``faceff drive --set unseen`` on
       2026-12-20, with the method of P2.

6. Repair of the written Liberty
================================

The same review read the written Liberty as a library engineer would, beside L1 and L2.
Its findings on the files themselves, and on the code against the project's style, are
given below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - Values were written as Python float repr (``0.009999999999999998``,
       ``0.0022365166666666668``), and the rows of a table did not line up.
     - low
     - Every value is written with seven significant digits without an exponent, and the
       columns of each table are aligned (method, section 4). Index points that would
       become equal are refused. The committed samples are regenerated.
     - ``tests/test_liberty.py``: ``test_numbers_have_seven_significant_digits`` (18 values,
       carries and zero among them), ``test_long_numbers_read_back_within_half_a_unit``,
       ``test_table_columns_are_aligned``, ``test_every_written_table_is_aligned``,
       ``test_independent_parser_reads_aligned_tables``,
       ``test_index_points_equal_at_seven_digits_are_refused``, and the OpenSTA and Yosys
       reads of the same file.
   * - W2
     - The written library had the kit library's name, so OpenSTA printed Warning 1140
       when both were read. Renamed, it reads cleanly, but OpenSTA still links an
       instance to the first library read that holds the cell and times it with the last
       one read.
     - medium
     - Each library is named ``faceff_`` and the kit library's name, which is kept in
       ``kit_library``. README section 4 gives the read order (the kit first, faceff
       last).
     - ``tests/test_formats.py::test_library_read_after_the_kit_times_its_cells``, on the
       committed and the fresh sample of both libraries, in both read orders: no warning,
       and the table values and pin capacitance of the last library read.
   * - W3
     - Three styles of section title, tolerances and times inline in the sweep code,
       steps without labels, one file write written twice, and a Boolean-function parser
       of the project's own beside liberty-parser's.
     - low
     - One ruled title form, named constants in ``faceff/characterise.py``, labelled steps,
       ``write_liberty`` through ``faceff.files.replace_text``, and the kits' functions read
       with liberty-parser's ``parse_boolean_function``.
     - ``tests/test_kits.py`` (every operator form, precedence, garbled text and an unset
       input each raise naming the function) and ``faceff kits``, which agrees with both
       kits' arc lists as before. In a run of 2026-12-20, before the old parser was
       removed, the parser of e66fd8e and liberty-parser's were both evaluated on every
       ``function``, ``three_state`` and ``when`` string of both kits' tt files (15,335
       strings, 2,823 distinct per library and attribute) over every assignment of their
       inputs: 172,890 truth-table rows and no disagreement. The script of that run was
       not kept, because the old parser no longer exists to be compared with. The count
       of 172,896 given with the finding was not reproduced, and how it was counted is
       not known.

7. Repair of failure handling
=============================

The build was tried with faults planted one at a time in a scratch clone, and with bad
arguments, as a new user would meet them. The cases, their severity, the fix and the tests
that now cover each are given below. Tests named without a file are in
``tests/test_spice.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A valid cache entry whose value was changed (inv_1 max_capacitance load doubled)
       was answered from, and the Liberty carried 0.2824 in place of 0.1412, exit 0.
     - high
     - Each entry carries a SHA-256 of its deck name, key and measures, and is checked
       against it, its file name and the deck's points before it is answered from. An
       entry that fails is named on stderr, moved to ``build/cache/damaged/`` and its deck
       is run again (method, section 2).
     - ``test_damaged_entry_is_named_moved_aside_and_run_again`` with a value doubled and
       one byte changed, each beside the clean entry of another deck, which stays a hit.
       ``test_clean_entry_passes_its_own_check``.
   * - C2
     - An entry whose delay was scaled by 1.3 left the only arc of inv_1 out, exit 0.
     - high
     - As C1.
     - The same test with a value scaled by 1.3.
   * - C3
     - A truncated, empty or binary entry raised ``JSONDecodeError`` naming no file, and
       every later build failed until the cache was removed.
     - medium
     - As C1. Nothing else in the cache is touched.
     - The same test with a truncated, an empty, a binary and a JSON-list entry.
   * - C4
     - An entry missing one point raised ``KeyError``.
     - medium
     - As C1. The points must be exactly the deck's, each with every measure, each a
       finite float.
     - The same test with a point missing, a measure missing, a point added and text for
       a number. ``test_entry_with_a_value_that_is_not_a_finite_float_is_damaged``
       (NaN, Infinity, true and an integer).
   * - C5
     - A model file included by the tt section, edited in place, gave 42 cache hits and
       stale tables, because only the top model file entered the key.
     - high
     - Every included file of the deck is replaced in the keyed text by a digest of its
       content and of every file it includes, at any depth. A missing file at any depth, a
       relative include in a deck and an include cycle are errors before any run.
     - ``test_key_changes_with_a_file_included_at_any_depth``,
       ``test_key_covers_a_file_nested_in_the_kit_tt_section`` (the files reached by the
       hd tt section, copied with their layout, with one file two includes down edited),
       ``test_bad_model_include_names_both_files_before_any_run``,
       ``test_key_refuses_a_missing_or_relative_include``,
       ``test_key_refuses_an_include_cycle``.
   * - C6
     - ``-j 0`` hung with a cold cache, and ``-j -1`` raised ``ValueError``.
     - low
     - The command line refuses a count below 1, and the runner refuses any count that is
       not a whole number of 1 or more, before a worker folder is made.
     - ``tests/test_cli.py::test_workers_below_one_are_refused``,
       ``test_runner_refuses_a_worker_count_that_is_not_a_positive_whole_number``.
   * - C7
     - ``--corner nokit`` raised ``KeyError``.
     - low
     - One line naming the known corners.
     - ``tests/test_cli.py::test_unknown_corner_names_the_known_ones``.
   * - C8
     - ``--cells ''`` built the whole sample, exit 0.
     - low
     - An empty or repeated name in ``--cells`` or ``--library`` is refused.
     - ``tests/test_cli.py::test_cell_list_with_an_empty_or_doubled_name_is_refused``,
       ``tests/test_cli.py::test_library_given_twice_is_refused``.
   * - C9
     - ``--cells a21oi_1,nokit`` characterised a21oi_1 before it failed.
     - low
     - Every cell of every chosen library is read from its kit, and its netlist written,
       before the first run.
     - ``tests/test_cli.py::test_every_cell_of_every_library_is_read_before_the_first_run``
       (a cell in hd only, and ``nokit``).
   * - C10
     - ``--out`` naming a file raised ``FileExistsError``.
     - low
     - ``--out`` and ``--build`` naming a file, or lying below one, are refused before any
       run. Any other operating-system error is one line, exit 2.
     - ``tests/test_cli.py::test_folder_option_naming_a_file_is_refused``,
       ``tests/test_cli.py::test_empty_folder_option_is_refused``,
       ``tests/test_cli.py::test_build_folder_that_cannot_be_made_is_one_line``.
   * - C11
     - A bad model include or an unknown subckt gave "ngspice exited with 1" and nothing
       more.
     - medium
     - The message names the run's log and quotes its first three error lines, or its last
       three lines when none matches. A missing include is named before the run.
     - ``test_failed_run_names_its_log_and_quotes_the_error`` (a real run with an unknown
       subckt), ``test_bad_model_include_names_both_files_before_any_run``,
       ``test_parse_output_names_the_log_and_quotes_three_error_lines``,
       ``test_parse_output_quotes_the_last_lines_when_no_error_line_is_printed``.
   * - C12
     - One killed ngspice child was reported only after its batch drained, 15.9 s later.
     - medium
     - The failing worker stops the batch before it takes another deck. Decks not started
       are dropped, running children are killed and the failure is raised at once. Decks
       that finished stay cached.
     - ``test_killed_child_cancels_the_batch_at_once`` and
       ``test_decks_finished_before_a_failure_stay_cached``, where a real run of a deck
       of tens of seconds is killed. Both check which decks were started, that no ngspice
       process is left and what was cached.
   * - C13
     - Two builds into one build folder both ran every deck, and the last Liberty written
       won, with no warning.
     - medium
     - The runner holds an exclusive lock on ``build/lock`` for its life. A second build
       is refused with one line naming the folder and the holder's process id.
     - ``tests/test_build_control.py::test_interrupt_during_a_batch_exits_130_and_a_second_build_is_refused``
       (two real processes),
       ``test_second_runner_on_a_build_folder_is_refused_until_the_first_closes``,
       ``tests/test_cli.py::test_build_folder_held_by_another_build_is_refused``.
   * - C14
     - Ctrl-C gave a ``KeyboardInterrupt`` traceback.
     - medium
     - ngspice runs in a session of its own, so only faceff sees the terminal's
       interrupt. faceff kills its children, prints ``faceff: interrupted`` and exits with
       130. Every file is written through a temporary file and a rename.
     - ``tests/test_build_control.py``, with SIGINT sent to a real build during a single
       run and during a batch: exit 130, one line, no traceback, no ngspice left, no
       temporary file and no Liberty. ``tests/test_cli.py::test_interrupt_prints_one_line_and_returns_130``.
   * - C15
     - The README said ``build/runs/`` kept the last deck and log. It kept every one (716
       files, 12 MB).
     - low
     - The deck and log of a failed run are kept. Those of a run that succeeded are
       removed once its measures are cached. README section 3 says so, and lists
       ``build/netlists/``, ``build/lock`` and the fields of the JSON build report.
     - ``test_pool_keeps_order_and_worker_folders`` (nothing left after success),
       ``test_failed_run_names_its_log_and_quotes_the_error`` (both kept after a failure).
   * - C16
     - The README did not name the cells of each set, nor how the full build is judged.
     - low
     - README section 1 names them and says that ``signoff/hd_full.toml`` and
       ``signoff/hdll_full.toml`` are not written yet (row ``faceff:full:tt``).
     - No test. The text was read against ``faceff.build.SETS`` and ``signoff/``.
   * - C17
     - The hdll build report's ``runs`` counted hd's runs too.
     - low
     - Each report counts the difference over its own library.
     - ``tests/test_build.py::test_report_counts_the_runs_of_its_own_library``.
   * - C18
     - Deck text held absolute paths to the netlists and the kit, so a moved clone or kit
       lost the whole cache.
     - low
     - The keyed text names each included file by its content digest only.
     - ``test_key_does_not_depend_on_where_the_files_lie`` (the same files copied to a
       deeper folder give the same key, and one changed value gives another).
   * - C19
     - ``make report`` printed no accuracy figure.
     - low
     - ``faceff build`` ends with a table per library (cells, timing arcs written, arcs
       left out and the worst between-points error of a written arc), then one line per
       left-out arc with its edges' errors. The JSON report holds the same figures.
     - ``tests/test_build.py::test_table_gives_the_written_arc_of_greatest_ratio`` (the
       worst in both orders, with the largest percent and ps on other entries),
       ``tests/test_build.py::test_table_weighs_the_merged_surface_of_an_hd_group``,
       ``tests/test_build.py::test_table_of_a_library_with_no_written_arc``,
       ``tests/test_cli.py::test_build_ends_with_the_table_of_both_libraries``. In the CI
       run at ae4e931 the sample's table read 7 timing arcs written in hd and 9 in hdll,
       none left out, and a worst ratio of 0.392 (1.96%, 1.50 ps, hd a21oi_1 A1 fall) and
       0.396 (1.98%, 1.24 ps, hdll a21oi_1 A2 rise).

An ngspice value of ``nan`` or ``inf`` now fails its run by name
(``test_parse_output_refuses_a_value_that_is_not_finite``).

8. Mutants that the tests let through
=====================================

A mutation run planted 30 small changes into a scratch clone at e66fd8e, one at a time, and
21 of them passed every test. Each survivor now has a test, given below. Each mutant was
planted once more, as a direct edit, in a scratch copy of the working tree on 2026-12-20,
with the copy's package checked to be the one imported, and the test was run there with and
without it. The mutants are not part of the product or of CI. Test files are under
``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - id
     - change
     - test
     - with the mutant
   * - A
     - the merged hd surface takes the fastest side state
     - ``test_characterise.py::test_merged_surface_keeps_the_bump_of_the_slowest_state``
       (the bump on state 0, then on state 1)
     - 2 failed
   * - B
     - the final between-points error ignores the load axis
     - ``test_characterise.py::test_final_error_sees_a_miss_between_two_loads``
     - 1 failed
   * - C
     - the final error judges the delay only
     - ``test_characterise.py::test_final_error_sees_a_miss_in_the_transition_alone``
     - 1 failed
   * - D
     - the build report's pct field carries the ps figure (in the left-out list, and in
       a state's worst midpoint)
     - ``test_build.py::test_report_gives_percent_and_ps_of_a_left_out_arc`` (hd and hdll)
     - 2 failed, each form
   * - E
     - rise_capacitance and fall_capacitance swapped in ``liberty_cell``
     - ``test_build.py::test_written_pins_keep_rise_and_fall_apart_and_give_their_mean``,
       ``test_measurements.py::test_written_pin_capacitance_equals_an_ammeter_run_per_edge``
     - 1 failed each
   * - F
     - capacitance taken as the smaller of rise and fall
     - ``test_build.py::test_written_pins_keep_rise_and_fall_apart_and_give_their_mean``
     - 1 failed
   * - G
     - written max_capacitance doubled
     - ``test_measurements.py::test_max_capacitance_gives_the_limit_transition_in_a_second_simulation``,
       which now writes the search result through ``liberty_cell`` and the Liberty writer,
       reads it back, and simulates at the written load
     - 2 failed (0.320274 against 0.160137). With the equality check removed as well, the
       second simulation alone still failed (transition 2.94 against the 1.5 limit).
   * - H
     - load axis ends at half of max_capacitance
     - ``test_characterise.py::test_last_index_2_is_max_capacitance``
     - 1 failed
   * - I
     - slew axis ends at half of default_max_transition
     - ``test_characterise.py::test_last_index_1_is_default_max_transition``
     - 1 failed
   * - J
     - four of the six ngspice failure patterns removed
     - ``test_spice.py::test_parse_output_refuses_each_failure_line_alone`` (seven
       outputs, each matching one pattern only)
     - 5 failed. Each pattern removed alone fails at least one case.
   * - J2
     - the same, on real failed runs
     - ``test_spice.py::test_real_failed_run_is_refused_on_its_failure_lines`` (five real
       decks of ``tests/cases/decks/rc_failing.sp``, each exiting 0)
     - 2 failed (timestep too small, singular matrix). "no such vector" and "aborted" never
       appear alone on a real small deck: ngspice 45 prints them beside an ``Error:`` or
       "timestep too small" line, so their garbled-output cases stand for them.
   * - K
     - ngspice version dropped from the cache key
     - ``test_spice.py::test_key_changes_with_the_ngspice_version_and_the_deck_name``
     - 1 failed
   * - L
     - model file content dropped from the cache key
     - ``test_spice.py``: ``test_key_changes_with_a_file_included_at_any_depth``,
       ``test_key_covers_a_file_nested_in_the_kit_tt_section``,
       ``test_field_netlist_and_model_section_change_the_key``, and
       ``test_key_changes_with_the_section_text_in_the_model_file`` for a ``.param`` line
       changed inside the section
     - Included digests dropped: 3 failed. Section text dropped: 1 or 2 failed. Nested
       files dropped: 2 failed.
   * - M
     - a zero output transition accepted
     - ``test_characterise.py::test_transition_must_be_above_zero`` (0 and 1e-16)
     - 1 failed (the zero case)
   * - N
     - pct and ps swapped in the left-out list
     - as D
     - 2 failed, each form
   * - S
     - pin capacitance of the rise edge written as the fall edge's, at any of six places
       from the deck tags to the writer
     - ``test_measurements.py::test_written_pin_capacitance_equals_an_ammeter_run_per_edge``
       (hd a21oi_1 B1 written 2.0808 fF rise and 1.9712 fF fall against 2.0808 and
       1.9714 fF from the series ammeter, edges 5% apart against a 1% bound), and
       ``test_liberty.py::test_independent_parser_reads_pin_figures`` for a swap in both
       the writer and the reader
     - 1 failed, each of the six forms
   * - T
     - the max_capacitance search driven by a ten times faster input ramp
     - ``test_characterise.py::test_max_capacitance_search_ramps_at_the_slowest_table_slew``
       (the search ramp is 2.5 ns, 1.5 ns between 20% and 80%)
     - 1 failed. The mutant is not equivalent, because a faster ramp gives another load at
       the limit.
   * - X
     - ``faceff pending`` ignores an accuracy gate on the list
     - ``test_pending.py::test_gate_row_fails_the_command`` and
       ``test_pending.py::test_gate_row_fails_the_command_line`` (``arcs`` and
       ``reference`` rows)
     - 4 failed
   * - Y, Y2, Y3
     - default_max_transition, nom_voltage and output_threshold_pct_rise each read as twice
       the kit's
     - ``test_kits.py::test_tt_header_matches_kit_text`` (every field of the header against
       the kit's text read with plain regular expressions, hd and hdll)
     - 2 failed, each. Every other numeric header field doubled fails it too. The kits
       give rise and fall equal thresholds, so a swap of the two is caught instead by
       ``test_kits.py::test_header_numbers_that_all_differ_keep_their_fields`` (1 failed
       with the upper slew thresholds swapped, the only test to fail).

Two tests asserted too little. ``test_refinement_stops_at_seventeen_points`` now asserts a
final ratio above 1, and ``test_sets_hold_the_sample`` became
``test_build.py::test_sample_set_is_the_signoff_sample`` (the sample equals the cells of
``signoff/hd.toml`` and ``signoff/hdll.toml``) and
``test_build.py::test_every_cell_of_every_set_is_in_the_kit``, which fail with ``clkbuf_4`` in
place of ``clkbuf_8`` and with a made-up cell in a set.

The same run found the points below, each now an error with a test.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - case
     - now
     - test
   * - ``faceff pending`` on the keys ``hd``, ``hd:``, ``hd::arcs``, ``hd;arcs`` and
       ``HD:ARCS``
     - one line naming the line of the list, exit 2. Gate rows are found in any case.
     - ``test_pending.py::test_malformed_key_fails_naming_its_line`` (13 keys),
       ``test_pending.py::test_well_formed_key_is_read``,
       ``test_pending.py::test_malformed_key_is_one_line_from_the_command_line``
   * - ``--build`` naming a missing folder, or one with no build report
     - one line, exit 2
     - ``test_pending.py::test_missing_build_folder_fails``,
       ``test_pending.py::test_build_folder_without_report_fails``
   * - a build report without ``left_out``, or with a garbled entry
     - a problem line, exit 1
     - ``test_pending.py::test_build_report_without_left_out_fails``,
       ``test_pending.py::test_garbled_left_out_entry_fails``
   * - ngspice values ``nan`` and ``inf``
     - the run fails naming the point and measure
     - ``test_spice.py::test_parse_output_refuses_a_value_that_is_not_finite``
   * - a run without a bound on its work
     - grid points, refinement rounds, search loads, retries of a point and transient steps
       each have a named count (method, section 2), and running out fails by name
     - ``test_characterise.py``: ``test_grid_past_max_points_fails``,
       ``test_refinement_past_its_rounds_fails``, ``test_search_past_its_count_fails``,
       ``test_point_past_its_settle_runs_fails``, ``test_search_past_its_settle_runs_fails``,
       ``test_run_past_max_steps_fails``, ``test_deck_with_a_run_past_max_steps_fails``,
       each at the bound and one past it

9. Remaining twins at tt
========================

o21ai_4, xor2_2, mux2i_2 and ebufn_2 were added to the full set, with the three-state arcs
and the Z capacitance of ebufn_2. The points below were found on the way, and the tests for
R1 and R8 are named in section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - finding
     - severity
     - action
     - covered by
   * - T1
     - With the derived ``sdf_cond`` on the A arc of hdll ebufn_2 (``TE_B==1'b0``),
       OpenSTA printed Warning 1111 ("timing group combinational not found") in both
       directions when faceff's library was read after the kit's, because the kit's text
       is ``TEB==1'b0``. This happened in the first ``make report`` run of the full set at
       8803348.
     - medium
     - An hdll group keeps the kit's ``sdf_cond`` text where the kit gives one
       (``kits.kit_sdf_cond``). ``faceff kits`` still reports the difference.
     - ``tests/test_twin_groups.py::test_kit_sdf_cond_is_kept_where_it_differs_from_the_derived_one``,
       ``tests/test_twin_groups.py::test_derived_sdf_cond_stands_where_the_kit_has_none``, and
       ``tests/test_formats.py::test_library_read_after_the_kit_times_its_cells`` on the full
       build in ``make report`` (13 passed in the run at 2ca6cd9).
   * - T2
     - OpenSTA adds the 3 fF of Z to the load of its net, while faceff indexes the Z tables by
       the external load that signoff's arcs check simulates. Both kits start the Z index_2
       at 0.5 fF plus the Z capacitance.
     - low
     - None yet. It is written in the method (section 3.5.3).
     - Row ``faceff:cells:ebufn_2_z_load`` of ``signoff/pending``.
   * - T3
     - The disable tables follow faceff's stated definition (50 kohm pull resistor, 10% of
       the supply from the driven level). They grow by 5.4 to 5.8 ps per fF of load, where
       the kits' tables are nearly flat, and at mid-grid they are 2 to 4 times the kit's.
       signoff compares neither.
     - low
     - The definition and its reasons are in the method (section 3.5.2). The disable arcs
       are left out of the later use cases (R8).
     - ``tests/test_measurements.py::test_disable_delay_equals_a_hand_written_deck``, and
       ``tests/test_measurements.py::test_drivers_hold_z_within_ten_percent_from_fifty_kohm``
       for the resistor value.
   * - T4
     - The reference median of the full build is 13.87% (hd) and 16.36% (hdll), against
       8.63% and 9.93% for the sample. clkbuf_8, o21ai_4, xor2_2 and mux2i_2 lie about a
       fifth below the kit's tables.
     - low
     - None. The plain bound is 25% and is met. The per-cell split is in
       ``reports/characterisation.md`` section 3.
     - signoff's reference check of the full build (run at 2ca6cd9).

10. Case 1 before its gate
==========================

The parts of case 1 were built and tested one by one: SPEF in and out, node and admittance
moments, the pi model, Ceff by charge matching under a ramp, generated sky130 nets and the
ngspice reference of a driver on a net. Before the unseen set was made, the method was run
on the development nets, and it does not yet meet the gate there.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - finding
     - severity
     - action
     - covered by
   * - D1
     - With the driver pin modelled as a ramp, the charge-matched Ceff gave driver-pin
       delays that missed 5% or 2 ps at 19 of 114 hd points and 20 of 138 hdll points of the
       development set (3 slews, every written arc of each net's driver), all on the two
       li1 nets n7 (9.9 kohm) and n9 (26 kohm). The worst was hdll a21oi_1 A1@(A2&!B1) fall
       on n7 at 0.03 ns, 82.48 ps against 103.97 ps (20.7%, 4.14 times the bound). These
       figures come from ``faceff drive --set development --lib liberty -j 8`` at a0b156c.
       With a Thevenin driver (a ramp behind a resistance taken from the table, derivations
       sections 6 to 8) the same command at d28512a reads 7 of 114 (hd) and 11 of 138
       (hdll) past the bound, again only on n7 and n9, with median errors of 0.97% and
       1.13%. The worst is hdll inv_1 A fall on n9 at 0.03 ns (25.7%, 6.95 ps, 3.47 times
       the bound), where faceff is slow, while on n7 faceff stays 5% to 11% fast. The pi
       model itself is part of the miss. In a play-back run of 2026-12-20 (``drive.play_pi``
       on the points past the bound, from a script kept outside the repository), the
       transistor driver simulated into the pi model missed the full tree by up to 25.7% on
       the fast inv_1 falls of n9 and of the far-end net, so no Ceff of that pi model can
       pass there. ``reports/drive_development.md`` (the same command with ``--report`` at
       7a6784f, which plays the pi model and Ceff back in ngspice at every point) splits the
       miss by arc. For inv_1 A fall the pi model misses by up to 21.8% (hd) and 25.7%
       (hdll). For the a21oi_1 falls on n7 the pi model stays within 3% and the lumped Ceff
       misses by up to 11.4%, so there the single Ceff is the miss. On the far-end net the
       command reads 2 of 6 points past the bound in each library (worst 23.1%, hdll inv_1 A
       fall at 0.03 ns).
     - high
     - The Thevenin driver is kept, because it halves the misses. The unseen set, the gate
       ``tests/test_drive_accuracy.py``, the planted faults and ``reports/drive.md`` wait for
       a load model that passes on the development set (a reduction of higher order than
       the pi model, for the fast edges of strongly resistive nets). No bound is eased, and
       no arc is left out of the sample for this, because the gate has not been run. Note
       that with the exact linear driver of the second review the pin delay is now 8.7%
       fast (25.40 ps against 27.82 ps), where the ramp gave 3.5%, because charge matching
       is exact only for a constant-current driver (derivations section 8).
     - Row ``faceff:case1:driver`` of ``signoff/pending``.
       ``tests/test_netdelay.py::test_met2_net_agrees_with_ngspice`` holds the method on a
       net with little resistance, and ``tests/test_ceff.py`` holds the Thevenin fit and the
       two-pole response against a numerical integration.

11. Review of the case 1 change
===============================

The Thevenin driver and the Q / (x V) normalisation change the plan's section 5.7, so one
reviewer was given the requirements, the plan and the change, and asked to break it. Its
cases, run on 2026-12-20 with scripts kept outside the repository, are given below with the
state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The Ceff match at the upper slew threshold circled its fixed point and raised after
       30 steps, although the delay match had settled: hd inv_1 A rise on n9 at 1.1431 ns
       (21.73 to 21.80 fF around 21.763 fF), and 73 of 11,200 points on li1 lines with a
       far-end load.
     - high
     - Plain steps until two of them bracket the fixed point, then false position with the
       Illinois halving, within the same 30 steps and 0.1% stop (derivations, section 8).
     - ``tests/test_ceff.py::test_upper_threshold_ceff_settles_where_plain_steps_circle``
       (the n9 point and an 80 um line, each within 0.1% of a Brent fixed point, and plain
       steps shown to circle). The review's sweeps settled every point at 7a6784f.
   * - B2
     - Charge matching puts the delay early behind a resistive driver. With the exact
       linear 1 kohm driver on the second review's pi model (C1 20 fF, C2 80 fF) the delay
       misses 5% or 2 ps for every R from 163 to 1086 ohm, worst -11.8% at 638 ohm. Taking
       the delay from the fitted source's own pi-model crossing instead cut the development
       misses from 7 to 4 (hd) and 11 to 4 (hdll).
     - high
     - None. The issue fixes the driver-pin delay as the table's delay at Ceff, so that what
       OpenSTA reads is what is gated. The limit is stated here and in D1.
     - Part of row ``faceff:case1:driver``.
   * - B3
     - ``test_linear_driver_of_the_second_review`` pins 25.40 ps, 8.7% from the exact
       27.82 ps, so it would fail on a method that met the gate.
     - low
     - None yet. The test holds the method as it stands, and
       ``tests/test_ceff.py::test_exact_pin_of_the_second_review`` beside it holds the
       exact 27.82 ps and 64.06 ps.
     - Named in the closing note of this stop.
   * - B4
     - Where the fitted source switches from a step to a ramp, a transition larger by 1e-18 s
       moves the delay by 1.4% (linear 1 kohm table).
     - low
     - None yet. A fit continuous across that point is needed.
     - Part of row ``faceff:case1:driver``.
   * - B5
     - The delay match can circle too when C1 is near 0 and R is near Rd.
     - medium
     - As B1.
     - The review's sweep of 12,800 pi models with C1 of 0 to 2 fF settled every point at
       7a6784f.
   * - B6
     - The driver-pin transition is 33% short behind the exact linear driver. It is not
       gated.
     - low
     - None yet. It is stated where the transition is reported.
     - ``reports/drive_development.md`` gives delays only.
   * - B7
     - The derivation said every arc settled within 9 steps, which held only at the grid
       slews.
     - low
     - The sentence now gives the review's sweeps (derivations, section 8).
     - This row.

The reviewer also found the plan and the requirements apart in five places. The plan's
section 5.7 still describes a ramp at the pin and Ceff divided by the whole swing (section 2
of this table). The issue fixes the delay as the table's delay at Ceff, which rules out the
better delay of B2. An arc that misses is to be left out of the library, but inv_1 A fall
misses because of the pi model itself, and ABC fails without an inverter (run on the hd
sample with the inv_1 cell removed), while an inverter with no timing group still maps. R8
raises on a table transition of 0 or less, and a fitted step source is a normal outcome.
The planted faults need a far-end net that passes clean, and it does not (D1). These wait
for a decision on the plan and stay on ``signoff/pending`` under ``faceff:case1:driver`` and
the two fault rows.

12. The case 1 gate
===================

Section 11 left one question to the plan: the pi model misses on the fast edges of strongly
resistive nets (D1), and an arc that misses is to be left out of the library. The decision
taken here keeps the method that the requirements fix (the pi model from y1 to y3, Ceff by
charge matching behind the Thevenin driver, the driver-pin delay read from the table at
Ceff) and applies the plan's rule as it stands. No architecture changes, so no reviewer was
asked. The method was frozen at 4aa7b48, and the unseen set was then made with the seed 2
fixed before, at the off-grid table slews 0.015, 0.12 and 1.3 ns (the nets' README,
section 4). The findings below come from ``faceff drive --set unseen --lib liberty -j 4``
run on 2026-12-20 at e6d696a, before any arc was left out, and from the gate test on the
sample built after.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - finding
     - severity
     - action
     - covered by
   * - G1
     - On the unseen nets, 11 of 126 hd points and 1 of 114 hdll points miss 5% or 2 ps.
       They fall on five arcs: hd inv_1 A rise (-9.42% on n9 at 0.015 ns), hd a21oi_1 A1
       fall (-14.56% on n11), A2 fall (-14.33% on n11) and B1 fall (-17.58% on n7, 3.52
       times the bound), and hdll inv_1 A rise (-9.28% on n9). faceff is fast at each, and
       each is at the fastest slew, 0.015 ns, or on the hd a21oi_1 falls at 0.12 ns too.
     - high
     - Each of the five output edges is left out of the written Liberty by a row
       ``faceff:drive:CELL/tt/STATE/EDGE`` of ``signoff/pending`` that gives its worst
       error. The build reads the rows, and writes the every-arc Liberty beside the
       written one for the gate to time. Every other arc of the sample meets the bound.
     - ``tests/test_drive_accuracy.py``: the written arcs meet the bound; each listed arc
       still misses and its row gives the run's worst error within 0.1 points; the
       written Liberty is the every-arc one less the listed edges.
   * - G2
     - Leaving a whole timing group out would take inv_1 out of timing in both libraries.
     - medium
     - Leave-out is by output edge, as the gate measures: the other edge's tables stay, and
       a group with no edge left is dropped. Read beside the kit, OpenSTA prints Warning
       1111 for each such arc and times that cell from the kit's tables (README, section 4).
     - ``tests/test_build.py`` (one edge in either order, both edges, an hdll state, a row
       the build does not write, rows of other cells and corners);
       ``tests/test_formats.py`` (Yosys maps the small design to each written Liberty;
       OpenSTA warns of listed arcs only).
   * - G3
     - The gate passes hd and hdll inv_1 A fall, although the same arc misses by up to
       25.65% on the development net n9 and by up to 23.14% on the far-end net. The unseen
       inv_1 nets reach 11.1 kohm, and development n9 is 26 kohm of li1.
     - high
     - None in the method. The gate is held to the unseen points as the plan defines it,
       and the misses the gate does not see are listed: rows ``faceff:case1:development``
       and ``faceff:case1:far_end``.
     - ``tests/test_drive_accuracy.py::test_far_end_misses_are_the_listed_ones`` (the far-end
       misses are exactly the listed points); ``reports/drive_development.md``.
   * - G4
     - No far-end point passes clean at every slew, so a fault test on the whole net could
       not pass without a fault.
     - high
     - The faults are caught at one far-end point where the clean method meets the bound
       in both libraries, inv_1 A rise at 0.2 ns, taken from the development run of the
       far-end net at 4aa7b48 (hd +2.76%, hdll +2.11%). That edge is left out of the
       written Liberty (G1), so the point times the every-arc Liberty: the faults guard the
       method, not a written table. With the patch, C1 and C2 swapped read +89.54% (hd) and
       +106.19% (hdll), and Ctotal as Ceff +105.27% and +124.41%, in a scratch copy.
     - ``[[fault]]`` entries ``pi_swap`` and ``ceff_total`` in ``signoff/hd.toml`` and
       ``signoff/hdll.toml``, run by ``signoff run``.
   * - G5
     - The gate does not time every cell on a resistive net. nand2_1 drives unseen nets of
       at most 0.25 kohm (development: 6.32 kohm), and in hdll a21oi_1 drives only the
       unseen net n3 (5.27 kohm), because n7 and n11 exceed 75% of its max_capacitance. A
       scratch run on 2026-12-20 (files outside the repository) with nand2_1 driving the
       far-end geometry missed at 0.03 ns by up to 9.67% (hd) and 9.64% (hdll), and one
       with clkbuf_8 driving 600 um of li1 missed at 0.03 ns by up to 1.85 times the bound.
     - medium
     - None yet. The gate covers every arc of every sample cell at every unseen slew, as
       required; how resistive the nets of each driver are is set by the generator's
       kinds and its driver rule. The misses of the scratch runs are named in the closing
       note of this stop.
     - ``tests/test_drive_accuracy.py::test_unseen_points_time_every_arc_of_the_sample_cells``.

13. Paths before their gate
===========================

The path of case 2 runs from the driver input's threshold crossing through the source fitted
to the arc's tables at its delay Ceff (``ceff.fitted_source``), whose resistance is placed in
the net before the sink moments are taken (``paths.source_paths``). The second review's linear
hand case holds: the fit returns 1 kohm and a step, and the sink reads 130.54 ps (+2.07%) and
237.13 ps (+0.22%) against 127.9 ps and 236.6 ps, and 83.02 ps (+2.11%) and 156.95 ps (+0.03%)
at 200 ohm (``tests/test_paths.py``). Against the transistor runs of case 1 the far-end slew
does not yet meet its bound, so the gate ``tests/test_path_accuracy.py`` is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - finding
     - severity
     - action
     - covered by
   * - P1
     - On the development nets (3 slews, every written arc), the far-end sink slew behind
       the fitted source misses 5% at 36 of 179 hd and 97 of 326 hdll far-end sinks,
       worst +19.91% (hd) and +24.58% (hdll), and the path delay misses 10% at 4 of 288
       and 16 of 519 sinks, worst +19.09% and +20.99%. faceff is slow, by a median of +6%
       to +10% of far-end slew on the resistive points and about +1% elsewhere. Fitting
       the source at the transition Ceff or at Ctotal, or taking its resistance from
       the delay slope, did worse; the resistance from the transition slope at Ctotal
       did better on hd (29 of 179, worst +14.27%) and worse on hdll (106 of 324).
       Since the transistor's resistance falls along the edge, a resistance taken beyond
       the transition slope R_t, towards the tail, from the delay slope R_d was also
       tried: R_t^2 / R_d overshot (37 of 174 and 80 of 314, worst -10.93% and
       -16.89%), and R_t (R_t / R_d)^0.5 gave 1 of 174 hd sinks (worst +7.33%) but 40 of
       315 hdll sinks (worst +13.61%). The exponent is a fit to these nets and has no
       derivation, so it was not taken. A source that also meets the table transition
       at Ctotal (its resistance solved for that, its ramp fitted at the delay Ceff) did
       worse again (50 of 180, worst +25.19%; 153 of 327, worst +26.60%).
       These runs were made on 2026-12-20 with a script kept outside the repository,
       on the cached ngspice runs of ``faceff drive --set development``, and
       ``reports/paths_development.md`` (``faceff paths --set development`` at 4f79a61)
       gives the same figures per arc and net class.
     - high
     - None yet. The two-parameter source (a ramp behind one resistance) does not carry
       the transistor's tail into a resistive net well enough for 5%. A better driver
       model for the sinks is a change of the plan's section 5.8 and needs its own review.
     - Row ``faceff:case2:sinks``.
   * - P2
     - The same figures were computed once on the unseen nets, in a probe of the plan's
       method before the misses above were known (hd: 67 of 204 far-end sinks past 5%,
       worst +20.00%; hdll: 95 of 239, worst +20.30%).
     - medium
     - A path method changed after this probe is judged on a new unseen set under a new
       seed, not on the set of seed 2, whose path figures are now known.
     - This row, and the closing note of this stop.
