faceff design review table
##########################
Each review of the plan ("faceff architecture") or of a landing has one table, a row a finding; "not built yet" marks a part that stands on ``signoff/pending``.

1. Findings on the plan
=======================
The findings below come from "Design review of the faceff architecture", section 1.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   R1, "hd writes the slowest side state of a merged arc, so a reference run in one state sits up to 37% below a correct table (hd a21oi_1 B1 fall), and pairing that arc with one hdll ``when`` state shows false twin differences.", high, "Per-state tables are kept in both libraries. Each hd entry holds the slowest state's delay and that state's transition, and twins are compared per state.", "``tests/test_liberty.py::test_merge_takes_slowest_state_per_entry``, ``tests/test_characterise.py::test_merged_surface_refines_where_the_slowest_state_changes``, ``tests/test_twin_groups.py`` (``test_written_groups_are_the_kit_arcs``, ``test_non_unate_pin_has_a_group_per_sense``, ``test_merged_hd_group_takes_the_slowest_state_at_every_entry``, ``test_hdll_groups_keep_each_state_table``), and for the reference ``tests/test_drive.py::test_hd_arc_runs_every_side_state_of_its_group`` and ``test_hd_merged_arc_keeps_the_slowest_state_in_ngspice``."
   R2, "Rebuilding every library in CI took about four hours on two cores against the 60-minute limit.", high, "CI builds the four-cell sample at tt in both libraries, and ``make report`` builds the full set.", "``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 12 min 58 s at 2ef73ab and 15 min 35 s at 5414a09 (""faceff benchmarks"", section 2)."
   R3, "The first ramp-input delay form tended to the wrong limits (a 1 ps pole under a 250 ps ramp gave -15.7 ps against +1.0 ps).", high, "A PERI-style form with the right limits, beside the convolution of the fitted step response with the ramp.", "``tests/test_lognormal.py``: ``test_ramp_limits``, ``test_ramp_delay_single_pole`` and ``test_ramp_delay_convolved_single_pole`` at T/tau of 0 to 100 (""faceff derivations"", section 13). LnD(T) misses at 2, 3 and 4 stay as strict expected failures under row ``faceff:case2:ramp_delay``."
   R4, "The regression Ceff was fitted to one target and gated against another, and its features carried no driver strength.", high, "Target is iterative Ceff over Ctotal, with features normalised by the arc's own output transition, one model per library, cell, arc and edge, split by net.", "Not built yet (case 4), row ``faceff:case4:regression``."
   R5, "No gate read LnS, so an inverted blend passed every test.", medium, "Far-end sink slew gate at 5% against ngspice, with the uniform line as hand case.", "``tests/test_sink_accuracy.py::test_far_end_slew_is_within_five_percent_on_the_unseen_nets`` and ``tests/test_lognormal.py::test_uniform_line_far_end`` (""faceff derivations"", section 12)."
   R6, "A midpoint rule with no floor and no count limit never ends where delays pass through zero.", medium, "2% or 0.5 ps, whichever is larger, from 8 to at most 17 points an axis. An arc that misses 5% or 2 ps at the cap is left out and listed.", "``tests/test_characterise.py``: ``test_interval_just_past_two_percent_gains_a_point``, ``test_interval_just_past_half_picosecond_gains_a_point``, ``test_transition_alone_can_add_a_point``, ``test_refinement_stops_at_seventeen_points``, ``test_full_axis_takes_the_worst_interval_first``."
   R7, "A max_capacitance bisection paid the model load at every step, about two hours on two cores.", medium, "The search for every state and edge of a cell runs in one deck's control loop and is cached as one deck.", "``tests/test_measurements.py::test_max_capacitance_is_one_deck_and_one_cache_entry``."
   R8, "Disable arcs carry zero transitions, so a Ceff ramp divides by zero.", medium, "Disable arcs are left out of cases 1, 2, 4 and 5 (method, section 3.5.7), and a ramp of zero or negative transition raises.", "``tests/test_ceff.py::test_ramp_without_positive_transition_is_refused``, ``test_disable_arc_scalar_transition_is_refused``, ``tests/test_drive.py::test_disable_arc_is_not_timed_on_a_net``, ``tests/test_netdelay.py::test_three_state_groups_are_left_out``, and ``tests/test_liberty.py::test_only_a_disable_transition_may_be_a_scalar``."
   R9, "OpenSTA prints its near capacitance as C2 and its far one as C1, which read by name looks like the planted swap.", medium, "``faceff/cases/sta.py`` maps them by meaning, with one hand-computed net as its check.", "``tests/test_sta.py::test_pi_model_takes_c2_as_near_and_c1_as_far`` and ``test_pi_model_equals_faceffs`` (OpenSTA's pi model of unseen hd n3 within 1% of faceff's, and to 7e-6 in the run of 2026-12-20)."
   R10, "ngspice repeats a netlist ``.tran`` after a control loop and exits 0 when a measure fails, so values paired by position are mislabelled.", medium, "Decks hold no netlist ``.tran``, every point echoes a ``FACEFF`` tag, the block ends with ``quit``, and any failure line, missing or extra tag fails the run (method, section 2).", "``tests/test_spice.py``: ``test_parse_output_rejects_bad_output``, ``test_parse_output_rejects_nonzero_exit``, ``test_unreached_level_fails_the_deck_by_name``, ``test_real_failed_run_is_refused_on_its_failure_lines``."
   R11, "Committing full libraries grows the repository by about 49 MB per re-characterisation.", medium, "Only the CI sample is committed under ``liberty/``, and full libraries are build output.", "``signoff run`` ``rebuilt`` check of ``signoff/hd.toml`` and ``signoff/hdll.toml``."
   R12, "The paper prints 0.9802 and 2.206 where the exact derivations give 0.98026 and 2.2104.", low, "Tests assert the derived values and state the printed ones beside them.", "``tests/test_lognormal.py``: ``test_d2m_over_lnd``, ``test_erf_constant``, ``test_lns23_constant_derived``, ``test_lns23_constant_at_skewness_2_02``, and ``test_lns23_constant_printed`` as a strict expected failure (""faceff derivations"", section 11)."
   R13, "Sparse LU and interpolator calls give about 800 nets per second, not the planned 2,000.", low, "Vectorised path tracing on trees and a hand-written bilinear lookup, with the measured speed recorded and not gated.", """Driver-pin delay on the unseen nets"" from ``make report`` at 24c4912: 74.4 (hd) and 38.6 (hdll) nets a second on one core (method, section 6.1)."
   R14, "Yosys's ABC refuses a library of only the six named cells.", high, "inv_1 and nand2_1 join the first release and the CI sample.", "``tests/test_formats.py::test_yosys_maps_small_design`` and ``test_yosys_fails_on_a_library_it_cannot_use``."

2. Departures found while building
==================================
The points below were found while the characterisation was built. They change no gate.

.. csv-table::
   :header: item, finding, action

   "start grid of index_1", "The plan's slow-end start cost more decks than a geometric one, because the refinement added most points back at the fast end.", "The grid starts geometric, with the figures in the method (section 3.2)."
   "device model loading", "ngspice reads a ``.lib`` section some twenty times slower than its include lines.", "The section is expanded into its includes, and every file it reaches stays in the cache key (method, section 2)."
   "hd netlist from the CDL", "hd inv_1 from the CDL gives 58.04 ps where its SPICE form gives 54.07 ps (fall, 100 ps input, 5 fF), because the CDL carries sa, sb and sd.", "Both libraries are simulated from their CDL (L1)."
   "Ceff normalisation", "The plan divided the charge drawn up to the 50% point by the swing, which gives half the lumped load that draws it. A load that draws charge Q by the share x of the swing V is Q / (x V).", "Ceff is Q / (x V) (""faceff derivations"", section 4), held by ``tests/test_ceff.py::test_small_resistance_gives_total_capacitance`` and ``test_linear_driver_of_the_second_review`` (38.72 fF)."

3. Second review of the plan
============================
S1 to S4 are cases 1 to 4 of "Second review cases", which gives their derivations. Every figure is printed by ``tests/cases/review/second_review.py``.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   S1, "A ramp at the driver pin loses the tail of the pin waveform. For a linear 1 kohm driver into 20 fF, 1 kohm and 80 fF the sink's exact delay is 127.9 ps and slew 236.6 ps, but the plan gives 107.8 ps (-15.7%) and 177.5 ps (-25.0%).", high, "Path delay and sink slew come from a ramp source behind a series resistance fitted to the NLDM tables, with that resistance in the net. Ceff stays for the driver-pin delay.", "``tests/test_paths.py::test_linear_driver_of_the_second_review`` (130.54 ps and 237.13 ps at 1 kohm). The path gate against the transistor runs is not built yet (P1)."
   S2, "A bound of up to twice the table's with a measured reason lets a miss become its own reason and ship.", high, "No bound is widened. An item that misses is left out and listed.", "``tests/test_pending.py::test_no_configuration_widens_a_bound`` and ``test_widening_is_seen``."
   S3, "Ramp and step slews added in quadrature err by up to 7.1% near T = 3 tau on a single pole, between the planned test points.", medium, "The ramp slew is taken from the crossings of the fitted lognormal step response convolved with the ramp, tested at T/tau of 0, 1, 2, 3, 4, 10 and 100.", "``tests/test_lognormal.py::test_ramp_slew_single_pole``, ``test_ramp_crossing_against_quadrature``, and the ramp class of ``tests/test_sink_accuracy.py::test_far_end_slew_is_within_five_percent_on_the_unseen_nets``."
   S4, "The driver, path and sink gates run only on the CI sample, so the other cells and the ss and ff corners ship without them.", high, "``make report`` applies the same gates to every written cell, arc, edge and corner and fails on an unlisted miss.", "Not built yet, row ``faceff:review2:report_gates``."

4. Review of the first landing
==============================
A library engineer's reading of the first landing found three faults in the basis of the twin comparison ("Design review of the faceff architecture", section 4).

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   L1, "hd was simulated from its SPICE form (no sa, sb, sd) and hdll from its CDL. At 0.1224 ns and 9.52 fF hd inv_1 rises in 136.9 ps from the SPICE form and 123.5 ps from the CDL, and falls in 80.4 ps against 85.3 ps, so the hdll/hd ratio carried the netlist form.", high, "Both libraries are characterised from their kit CDL, converted alike, and ``[library] schematic`` names the kit CDL for signoff. Row ``faceff:netlist:hd_cdl_stress`` is retired.", "``tests/test_measurements.py::test_stress_parameters_move_the_hd_edges_apart``, ``test_hd_cdl_without_stress_parameters_equals_spice_form``, and the planted fault of F4. signoff's figures before and after are in the method (section 1)."
   L2, "The input charge was integrated to the end of the settle, so rise equalled fall and every side state gave one value (hd a21oi_1 B1 2.056 fF).", medium, "The charge is integrated over the input ramp only, per edge and side state, and ``capacitance`` is the mean of the largest rise and fall (method, section 3.4).", "``tests/test_measurements.py::test_pin_capacitance_equals_an_ammeter_run_per_state_and_edge``, ``test_linear_capacitor_at_the_pin_adds_exactly_itself``, ``tests/test_characterise.py::test_pin_capacitance_is_the_largest_over_states`` and ``test_charge_of_the_wrong_sign_fails``."
   L3, "Twins compared by table index mix the two derates, so the inv_1 fall-delay order flips, and max_capacitance is set at different physical slews.", high, "Compare in physical units, with max_capacitance from a search of its own at one physical limit.", "Not built yet (case 5), row ``faceff:case5:twins``."

5. Review of the changed plan
=============================
One reviewer read the changed plan ("Design review of the faceff architecture", section 5).

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   F1, "Every gated path has a ramp, and a ramp slew from LnS23 alone never calls the blend, so the blend fault could not be caught.", high, "The convolved lognormal's spread is set from the blended step slew, and far-end slews are also gated under steps through 0, 100 and 200 ohm.", "``tests/faults/blend_inverted.patch`` through the ``[[fault]]`` entries of ``signoff/hd.toml`` and ``signoff/hdll.toml`` (the far sink under a 100 ohm step reads +0.65% clean, -12.64% hd and -12.66% hdll patched), and ``tests/test_sink_accuracy.py::test_blend_fault_moves_the_ramp_slew_of_the_same_sink``."
   F2, "A sink tied to the driver through zero ohm leaves a purely capacitive net after the merge, and the pi formulas give 0/0.", medium, "Such a net takes Ceff = Ctotal, and zero-delay sinks are counted and left out of the survey classes.", "``tests/test_sinks.py::test_sink_tied_through_zero_ohm_is_on_the_source_and_the_driver_sees_ctotal``, ``tests/test_moments.py::test_driver_only_net_is_lumped``, ``tests/test_ceff.py::test_lumped_net_takes_total_capacitance``, ``tests/test_netdelay.py::test_unshielded_load_is_the_table_at_total_capacitance``. The survey half is not built yet (row ``faceff:case3:survey``)."
   F3, "max_capacitance at one physical limit still mixed input slews (hd 125.6 fF at its own slowest input, 131.2 fF at 1.125 ns), and the twin order flips with the choice.", medium, "Both the limit and the input slew in physical units, from a search of its own.", "Not built yet (case 5), row ``faceff:case5:twins``."
   F4, "The plan still named the hd SPICE form, and signoff reads that form by default, so a correct CDL-form table fails its arcs check by about 10%.", medium, "The configurations name the kit CDL as ``[library] schematic``.", "``tests/faults/hd_spice_form.patch`` through the ``[[fault]]`` of ``signoff/hd.toml``, caught at 2ef73ab by ``arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall`` (table 54.8 ps, ngspice 75.66 ps, -27.6%)."
   F5, "A 10% path bound on a 17.6 ps path is 1.76 ps, tighter than the 2 ps arc floor.", low, "None. The bound is the specification's and is not eased, and a short path that misses is left out and listed.", "The path gate is not built yet (P1). The shortest unseen path (inv_1 A fall on n1 to s1_2:A1 at 0.015 ns) reads -0.74% in hd and -0.67% in hdll, from ``compare`` of ``faceff/cases/paths.py`` on the cached runs of ``faceff drive --set unseen`` of 2026-12-20."

6. Repair of the written Liberty
================================
The same review read the written Liberty as a library engineer would, and the code for style.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   W1, "Values were written as Python float repr (``0.009999999999999998``), and the rows of a table did not line up.", low, "Seven significant digits without an exponent, aligned columns, and index points equal at seven digits refused (method, section 4).", "``tests/test_liberty.py``: ``test_numbers_have_seven_significant_digits``, ``test_long_numbers_read_back_within_half_a_unit``, ``test_table_columns_are_aligned``, ``test_every_written_table_is_aligned``, ``test_independent_parser_reads_aligned_tables``, ``test_index_points_equal_at_seven_digits_are_refused``."
   W2, "The written library had the kit library's name (Warning 1140 beside the kit), and OpenSTA links an instance to the first library read that holds the cell but times it with the last.", medium, "Each library is named ``faceff_`` and the kit's name, which is kept in ``kit_library``, and README section 4 gives the read order.", "``tests/test_formats.py::test_library_read_after_the_kit_times_its_cells``, on the committed and the fresh sample in both read orders."
   W3, "Three title styles, tolerances inline, unlabelled steps, a file write in two places, and a Boolean-function parser of the project's own.", low, "One ruled title form, named constants in ``faceff/library/characterise.py``, labelled steps, ``faceff.files.replace_text``, and liberty-parser's ``parse_boolean_function``.", "``tests/test_kits.py``: ``test_function_syntax``, ``test_three_input_precedence``, ``test_garbled_function_raises_naming_it``, ``test_unset_input_raises_naming_function_and_input``. A run of 2026-12-20 found the old parser and liberty-parser's in agreement on 172,890 truth-table rows of both kits' tt strings, and the finding's 172,896 was not reproduced."

7. Repair of failure handling
=============================
The build was tried with faults planted one at a time in a scratch clone and with bad arguments.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   C1, "A cache entry with a value changed (inv_1 max_capacitance load doubled) was answered from, and the Liberty carried 0.2824 for 0.1412, exit 0.", high, "Each entry carries a SHA-256 of its deck name, key and measures and is checked before use. An entry that fails is named, moved to ``build/cache/damaged/`` and its deck run again (method, section 2).", "``tests/test_spice.py::test_damaged_entry_is_named_moved_aside_and_run_again`` (a value doubled, one byte changed) and ``test_clean_entry_passes_its_own_check``."
   C2, "An entry with a delay scaled by 1.3 left the only arc of inv_1 out, exit 0.", high, "As C1.", "The same test, with a value scaled by 1.3."
   C3, "A truncated, empty or binary entry raised ``JSONDecodeError`` naming no file, and every later build failed.", medium, "As C1, touching nothing else in the cache.", "The same test, with truncated, empty, binary and JSON-list entries."
   C4, "An entry missing one point raised ``KeyError``.", medium, "As C1. The points must be exactly the deck's, each measure a finite float.", "The same test, and ``tests/test_spice.py::test_entry_with_a_value_that_is_not_a_finite_float_is_damaged``."
   C5, "A model file included by the tt section, edited in place, gave 42 cache hits and stale tables.", high, "Every included file enters the key as a digest of its content and its own includes at any depth. A missing file, a relative include and a cycle fail before any run.", "``tests/test_spice.py``: ``test_key_changes_with_a_file_included_at_any_depth``, ``test_key_covers_a_file_nested_in_the_kit_tt_section``, ``test_bad_model_include_names_both_files_before_any_run``, ``test_key_refuses_a_missing_or_relative_include``, ``test_key_refuses_an_include_cycle``."
   C6, "``-j 0`` hung with a cold cache, and ``-j -1`` raised ``ValueError``.", low, "A count that is not a whole number of 1 or more is refused before a worker folder is made.", "``tests/test_cli.py::test_workers_below_one_are_refused``, ``tests/test_spice.py::test_runner_refuses_a_worker_count_that_is_not_a_positive_whole_number``."
   C7, "``--corner nokit`` raised ``KeyError``.", low, "One line naming the known corners.", "``tests/test_cli.py::test_unknown_corner_names_the_known_ones``."
   C8, "``--cells ''`` built the whole sample, exit 0.", low, "An empty or repeated name in ``--cells`` or ``--library`` is refused.", "``tests/test_cli.py::test_cell_list_with_an_empty_or_doubled_name_is_refused``, ``test_library_given_twice_is_refused``."
   C9, "``--cells a21oi_1,nokit`` characterised a21oi_1 before it failed.", low, "Every chosen cell is read from its kit, and its netlist written, before the first run.", "``tests/test_cli.py::test_every_cell_of_every_library_is_read_before_the_first_run``."
   C10, "``--out`` naming a file raised ``FileExistsError``.", low, "``--out`` and ``--build`` naming a file or lying below one are refused before any run, and any other operating-system error is one line, exit 2.", "``tests/test_cli.py``: ``test_folder_option_naming_a_file_is_refused``, ``test_empty_folder_option_is_refused``, ``test_build_folder_that_cannot_be_made_is_one_line``."
   C11, "A bad model include or an unknown subckt gave ``ngspice exited with 1`` and nothing more.", medium, "The message names the run's log and quotes its first three error lines, or its last three lines. A missing include is named before the run.", "``tests/test_spice.py``: ``test_failed_run_names_its_log_and_quotes_the_error``, ``test_bad_model_include_names_both_files_before_any_run``, ``test_parse_output_names_the_log_and_quotes_three_error_lines``, ``test_parse_output_quotes_the_last_lines_when_no_error_line_is_printed``."
   C12, "One killed ngspice child was reported only after its batch drained, 15.9 s later.", medium, "The failing worker stops the batch at once and running children are killed. Decks that finished stay cached.", "``tests/test_spice.py::test_killed_child_cancels_the_batch_at_once``, ``test_decks_finished_before_a_failure_stay_cached``."
   C13, "Two builds into one build folder both ran every deck, and the last Liberty written won.", medium, "The runner locks ``build/lock`` for its life, and a second build is refused naming the folder and the holder's process id.", "``tests/test_build_control.py::test_interrupt_during_a_batch_exits_130_and_a_second_build_is_refused``, ``tests/test_spice.py::test_second_runner_on_a_build_folder_is_refused_until_the_first_closes``, ``tests/test_cli.py::test_build_folder_held_by_another_build_is_refused``."
   C14, "Ctrl-C gave a ``KeyboardInterrupt`` traceback.", medium, "ngspice runs in a session of its own. faceff kills its children, prints ``faceff: interrupted`` and exits with 130, and every file is written through a rename.", "``tests/test_build_control.py::test_interrupt_during_a_single_run_exits_130_and_leaves_no_run``, ``test_interrupt_during_a_batch_exits_130_and_a_second_build_is_refused``, ``tests/test_cli.py::test_interrupt_prints_one_line_and_returns_130``."
   C15, "The README said ``build/runs/`` kept the last deck and log, and it kept every one (716 files, 12 MB).", low, "Only a failed run's deck and log are kept, as README section 3 says.", "``tests/test_spice.py::test_pool_keeps_order_and_worker_folders``, ``test_failed_run_names_its_log_and_quotes_the_error``."
   C16, "The README named neither the cells of each set nor how the full build is judged.", low, "README section 1 names the cells of each set and the signoff configurations of the sample and the full build.", "No test. The README was read against ``faceff.library.build.SETS`` and ``signoff/``."
   C17, "The hdll build report's ``runs`` counted hd's runs too.", low, "Each report counts its own library.", "``tests/test_build.py::test_report_counts_the_runs_of_its_own_library``."
   C18, "Deck text held absolute paths, so a moved clone or kit lost the whole cache.", low, "The keyed text names each included file by its content digest only.", "``tests/test_spice.py::test_key_does_not_depend_on_where_the_files_lie``."
   C19, "``make report`` printed no accuracy figure.", low, "``faceff build`` ends with a table per library (arcs written and left out, worst between-points error) and a line per left-out arc. The JSON report holds the same.", "``tests/test_build.py``: ``test_table_gives_the_written_arc_of_greatest_ratio``, ``test_table_weighs_the_merged_surface_of_an_hd_group``, ``test_table_of_a_library_with_no_written_arc``, and ``tests/test_cli.py::test_build_ends_with_the_table_of_both_libraries``. In the CI run at ae4e931 the sample wrote 7 arcs in hd and 9 in hdll, none left out, with worst ratios of 0.392 and 0.396."

8. Mutants that the tests let through
=====================================
Of 30 mutants planted one at a time at e66fd8e, 21 passed every test; each survivor's new test was run with and without it on 2026-12-20 (rows without an id: two weak tests and five errors found).

.. csv-table::
   :header: id, change or case, test, result

   A, "the merged hd surface takes the fastest side state", "``tests/test_characterise.py::test_merged_surface_keeps_the_bump_of_the_slowest_state``", "2 failed"
   B, "the final between-points error ignores the load axis", "``tests/test_characterise.py::test_final_error_sees_a_miss_between_two_loads``", "1 failed"
   C, "the final error judges the delay only", "``tests/test_characterise.py::test_final_error_sees_a_miss_in_the_transition_alone``", "1 failed"
   D, "the build report's pct field carries the ps figure", "``tests/test_build.py::test_report_gives_percent_and_ps_of_a_left_out_arc`` (hd and hdll)", "2 failed, each form"
   E, "rise_capacitance and fall_capacitance swapped in ``liberty_cell``", "``tests/test_build.py::test_written_pins_keep_rise_and_fall_apart_and_give_their_mean``, ``tests/test_measurements.py::test_written_pin_capacitance_equals_an_ammeter_run_per_edge``", "1 failed each"
   F, "capacitance taken as the smaller of rise and fall", "``tests/test_build.py::test_written_pins_keep_rise_and_fall_apart_and_give_their_mean``", "1 failed"
   G, "written max_capacitance doubled", "``tests/test_measurements.py::test_max_capacitance_gives_the_limit_transition_in_a_second_simulation`` (the written value read back and simulated)", "2 failed (0.320274 against 0.160137)"
   H, "load axis ends at half of max_capacitance", "``tests/test_characterise.py::test_last_index_2_is_max_capacitance``", "1 failed"
   I, "slew axis ends at half of default_max_transition", "``tests/test_characterise.py::test_last_index_1_is_default_max_transition``", "1 failed"
   J, "four of the six ngspice failure patterns removed", "``tests/test_spice.py::test_parse_output_refuses_each_failure_line_alone``", "5 failed, and each pattern removed alone fails a case"
   J2, "the same, on real failed runs", "``tests/test_spice.py::test_real_failed_run_is_refused_on_its_failure_lines`` (five decks of ``tests/cases/decks/rc_failing.sp``)", "2 failed. ngspice 45 prints ""no such vector"" and ""aborted"" only beside another failure line."
   K, "ngspice version dropped from the cache key", "``tests/test_spice.py::test_key_changes_with_the_ngspice_version_and_the_deck_name``", "1 failed"
   L, "model file content dropped from the cache key", "``tests/test_spice.py``: ``test_key_changes_with_a_file_included_at_any_depth``, ``test_key_covers_a_file_nested_in_the_kit_tt_section``, ``test_field_netlist_and_model_section_change_the_key``, ``test_key_changes_with_the_section_text_in_the_model_file``", "3 failed with digests dropped, 1 or 2 with section text dropped, 2 with nested files dropped"
   M, "a zero output transition accepted", "``tests/test_characterise.py::test_transition_must_be_above_zero``", "1 failed"
   N, "pct and ps swapped in the left-out list", "as D", "2 failed, each form"
   S, "rise pin capacitance written as the fall edge's, at any of six places", "``tests/test_measurements.py::test_written_pin_capacitance_equals_an_ammeter_run_per_edge``, ``tests/test_liberty.py::test_independent_parser_reads_pin_figures``", "1 failed, each of the six forms"
   T, "max_capacitance search driven by a ten times faster ramp", "``tests/test_characterise.py::test_max_capacitance_search_ramps_at_the_slowest_table_slew``", "1 failed"
   X, "``faceff pending`` ignores an accuracy gate on the list", "``tests/test_pending.py::test_gate_row_fails_the_command``, ``test_gate_row_fails_the_command_line``", "4 failed"
   "Y, Y2, Y3", "default_max_transition, nom_voltage and output_threshold_pct_rise each read as twice the kit's", "``tests/test_kits.py::test_tt_header_matches_kit_text``, and ``test_header_numbers_that_all_differ_keep_their_fields`` for a rise and fall swap", "2 failed each"
   , "``test_refinement_stops_at_seventeen_points`` asserted too little", "``tests/test_characterise.py::test_refinement_stops_at_seventeen_points``", "now asserts a final ratio above 1"
   , "``test_sets_hold_the_sample`` asserted too little", "``tests/test_build.py::test_sample_set_is_the_signoff_sample``, ``test_every_cell_of_every_set_is_in_the_kit``", "fail with clkbuf_4 for clkbuf_8 and with a made-up cell"
   , "``faceff pending`` on the keys ``hd``, ``hd:``, ``hd::arcs``, ``hd;arcs`` and ``HD:ARCS``", "``tests/test_pending.py::test_malformed_key_fails_naming_its_line``, ``test_well_formed_key_is_read``, ``test_malformed_key_is_one_line_from_the_command_line``", "one line naming the list's line, exit 2"
   , "``--build`` naming a missing folder or one with no build report", "``tests/test_pending.py::test_missing_build_folder_fails``, ``test_build_folder_without_report_fails``", "one line, exit 2"
   , "a build report without ``left_out`` or with a garbled entry", "``tests/test_pending.py::test_build_report_without_left_out_fails``, ``test_garbled_left_out_entry_fails``", "a problem line, exit 1"
   , "ngspice values ``nan`` and ``inf``", "``tests/test_spice.py::test_parse_output_refuses_a_value_that_is_not_finite``", "the run fails naming the point and measure"
   , "a run with no bound on its work", "``tests/test_characterise.py``: ``test_grid_past_max_points_fails``, ``test_refinement_past_its_rounds_fails``, ``test_search_past_its_count_fails``, ``test_point_past_its_settle_runs_fails``, ``test_search_past_its_settle_runs_fails``, ``test_run_past_max_steps_fails``, ``test_deck_with_a_run_past_max_steps_fails``", "each count named (method, section 2) fails one past its bound"

9. Remaining twins at tt
========================
The points below were found as o21ai_4, xor2_2, mux2i_2 and ebufn_2 joined the full set.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   T1, "With the derived ``sdf_cond`` on the A arc of hdll ebufn_2 (``TE_B==1'b0``), OpenSTA printed Warning 1111 in both directions when faceff's library was read after the kit's, whose text is ``TEB==1'b0`` (the first ``make report`` of the full set, at 8803348).", medium, "An hdll group keeps the kit's ``sdf_cond`` text where the kit gives one (``kit_sdf_cond`` of ``faceff/library/kits.py``).", "``tests/test_twin_groups.py::test_kit_sdf_cond_is_kept_where_it_differs_from_the_derived_one``, ``test_derived_sdf_cond_stands_where_the_kit_has_none``, and ``tests/test_formats.py::test_library_read_after_the_kit_times_its_cells`` on the full build (13 passed at 2ca6cd9)."
   T2, "OpenSTA adds the 3 fF of Z to its net's load, while faceff indexes the Z tables by the external load that signoff simulates.", low, "None yet. The method states it (section 3.5.3).", "Row ``faceff:cells:ebufn_2_z_load``."
   T3, "The disable tables grow by 5.4 to 5.8 ps per fF where the kits' are nearly flat, 2 to 4 times the kit's at mid-grid, and signoff compares neither.", low, "The definition and its reasons are in the method (section 3.5.2), and disable arcs are left out of the later cases (R8).", "``tests/test_measurements.py::test_disable_delay_equals_a_hand_written_deck``, ``test_drivers_hold_z_within_ten_percent_from_fifty_kohm``."
   T4, "The full build's reference median is 13.87% (hd) and 16.36% (hdll) against 8.63% and 9.93% for the sample.", low, "None. The plain bound of 25% is met, and the per-cell split is in ""faceff characterisation of the full set at tt"", section 3.", "signoff's reference check of the full build at 2ca6cd9."

10. Case 1 before its gate
==========================
The case 1 method was run on the development nets before the unseen set was made.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   D1, "With the pin as a ramp, the charge-matched Ceff missed 5% or 2 ps at 19 of 114 hd and 20 of 138 hdll development points (a0b156c), all on the li1 nets n7 and n9, and behind the Thevenin driver at d28512a at 7 and 11 (worst +25.7%, hdll inv_1 A fall on n9 at 0.03 ns). On the fast inv_1 falls the pi model itself misses, and on the a21oi_1 falls of n7 the single Ceff.", high, "The Thevenin driver is kept, because it halves the misses. No bound is eased, and the misses that the gate does not see are listed (G3).", "Rows ``faceff:case1:development`` and ``faceff:case1:far_end``, the report ""Driver-pin delay on the development nets"", and ``tests/test_netdelay.py::test_met2_net_agrees_with_ngspice``."

11. Review of the case 1 change
===============================
A reviewer's cases against the Thevenin driver and the Q / (x V) normalisation were run on 2026-12-20 with scripts kept outside the repository.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   B1, "The Ceff match at the upper slew threshold circled its fixed point and raised after 30 steps (hd inv_1 A rise on n9 at 1.1431 ns, and 73 of 11,200 points on li1 lines with a far-end load).", high, "Plain steps until two bracket the fixed point, then false position with the Illinois halving, within the same 30 steps and 0.1% stop (""faceff derivations"", section 8).", "``tests/test_ceff.py::test_upper_threshold_ceff_settles_where_plain_steps_circle``. The review's sweeps settled every point at 7a6784f."
   B2, "Charge matching puts the delay early behind a resistive driver, by up to 11.8% on the second review's linear case.", high, "None. The issue fixes the driver-pin delay as the table's delay at Ceff, so that OpenSTA reads what is gated (""faceff derivations"", section 8).", "Rows ``faceff:case1:development`` and ``faceff:case1:far_end``."
   B3, "``tests/test_ceff.py::test_linear_driver_of_the_second_review`` pins 25.40 ps, 8.7% from the exact 27.82 ps, so it would fail on a method that met the gate.", low, "None yet. The test holds the method as it stands.", "``tests/test_ceff.py::test_exact_pin_of_the_second_review`` holds the exact 27.82 ps and 64.06 ps beside it."
   B4, "Where the fitted source turns from a step into a ramp, a transition larger by 1e-18 s moves the delay by 1.4% (linear 1 kohm table).", low, "None yet. A fit continuous across that point is needed.", "No test. The row ``faceff:case1:driver`` that held it left the list at fc036a3."
   B5, "The delay match can circle too when C1 is near 0 and R is near Rd.", medium, "As B1.", "The review's sweep of 12,800 pi models with C1 of 0 to 2 fF settled every point at 7a6784f."
   B6, "The driver-pin transition is 33% short behind the exact linear driver.", low, "None yet. The transition is not gated.", "Not gated. ""Driver-pin delay on the development nets"" gives delays only."
   B7, "The derivation said every arc settled within 9 steps, which held only at the grid slews.", low, "The sentence gives the review's sweeps (""faceff derivations"", section 8).", "This row."

12. The case 1 gate
===================
The findings come from ``faceff drive --set unseen --lib liberty -j 4`` at e6d696a, before any arc was left out, and from the gate (method, section 6.1).

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   G1, "On the unseen nets 11 of 126 hd and 1 of 114 hdll points miss 5% or 2 ps, on five arcs with faceff fast, all at 0.015 ns and the hd a21oi_1 falls at 0.12 ns too (worst hd a21oi_1 B1 fall on n7, -17.58%, 3.52 times the bound).", high, "Each of the five output edges is left out of the written Liberty by its ``faceff:drive:`` row of ``signoff/pending``, and the build writes the every-arc Liberty beside it for the gate.", "``tests/test_drive_accuracy.py``: ``test_written_arcs_meet_the_driver_bound_on_the_unseen_nets``, ``test_each_left_out_arc_misses_and_its_row_gives_the_error``, ``test_written_liberty_is_the_every_arc_one_less_the_listed_arcs``."
   G2, "Leaving a whole timing group out would take inv_1 out of timing in both libraries.", medium, "Leave-out is by output edge, and a group with no edge left is dropped. Beside the kit, OpenSTA prints Warning 1111 for each such arc (README, section 4). The plan has since made the whole cell the unit (K4 of the plan's review), which is not built yet.", "``tests/test_build.py``: ``test_drive_row_leaves_one_edge_out_of_the_written_liberty``, ``test_drive_rows_of_both_edges_leave_the_group_out``, ``test_drive_row_of_an_hdll_state_leaves_that_state_alone_out``, ``test_drive_row_that_the_build_does_not_write_fails``, and ``tests/test_formats.py::test_only_warnings_of_left_out_arcs_are_explained``."
   G3, "The gate passes inv_1 A fall, which misses by up to 25.65% on development n9 (26 kohm of li1) and 23.14% on the far-end net, because the unseen inv_1 nets reach only 11.1 kohm.", high, "None in the method. The gate keeps the unseen points as the plan defines them, and the misses it does not see are listed.", "``tests/test_drive_accuracy.py::test_far_end_misses_are_the_listed_ones``, rows ``faceff:case1:development`` and ``faceff:case1:far_end``."
   G4, "No far-end point passes clean at every slew, so a fault test on the whole net could not pass without a fault.", high, "The faults are caught at inv_1 A rise at 0.2 ns on the every-arc Liberty, where the clean method meets the bound (hd +2.76%, hdll +2.11% at 4aa7b48). Patched in a scratch copy, C1 and C2 swapped read +89.54% and +106.19%, Ctotal as Ceff +105.27% and +124.41%.", "``[[fault]]`` entries ``pi_swap`` and ``ceff_total`` of ``signoff/hd.toml`` and ``signoff/hdll.toml``, and ``tests/test_drive_accuracy.py::test_far_end_fault_point_meets_the_bound``."
   G5, "nand2_1 drives unseen nets of at most 0.25 kohm, and hdll a21oi_1 only n3. Scratch runs of 2026-12-20 at 0.03 ns missed by up to 9.67% (nand2_1 on the far-end geometry) and 1.85 times the bound (clkbuf_8 into 600 um of li1).", medium, "None yet. The plan now draws the unseen nets per driver cell and edge over shielding bins (K2 of the plan's review).", "``tests/test_drive_accuracy.py::test_unseen_points_time_every_arc_of_the_sample_cells``."

13. Paths before their gate
===========================
The path of case 2 (method, section 6.2) misses in far-end slew, so ``tests/test_path_accuracy.py`` is not built.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   P1, "On the development nets the far-end slew misses 5% at 36 of 179 hd and 97 of 326 hdll sinks (worst +19.91% and +24.58%), and the path delay misses 10% at 4 of 288 and 16 of 519 (worst +19.09% and +20.99%), faceff slow. None of seven other source fits was taken (""faceff derivations"", section 6).", high, "None yet. A ramp behind one resistance does not carry the transistor's tail into a resistive net, and a better driver model changes the plan's section 5.8.", "Row ``faceff:case2:sinks`` and the report ""Paths on the development nets"" (``faceff paths --set development`` at 4f79a61)."
   P2, "The same figures were computed once on the unseen nets before the misses above were known (hd 67 of 204 far-end sinks past 5%, hdll 95 of 239, worst +20.30%).", medium, "A path method changed after this probe is judged on a new unseen set under a new seed.", "Not built yet (a new unseen set under a new seed)."

14. Review of the third landing
===============================
Held-out nets, 175 bad-input cases, a mutation run and the package's structure ("Design review of the faceff architecture", section 6).

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   K1, "One Ceff matched behind a ramp-and-resistor source is optimistic on shielded nets (held-out hdll nand2_1 B rise: -13.0%, with 8 of 78 written arcs missing).", high, "Charge matching with the current-source driver anchored to the NLDM tables.", "Not built yet: issue 20, row ``faceff:case1:development``."
   K2, "The unseen gate never puts nand2_1 or a21oi_1 behind strong shielding, so it passed while the held-out set missed.", high, "A new unseen set stratified per driver cell and edge over six shielding bins, under a new seed.", "Not built yet: issue 21."
   K3, "A ramp behind one resistance cannot carry a transistor into a resistive net: far-end slew misses 5% at 133 of 505 development sinks.", high, "The anchored current source into the pi model, sinks by lognormal convolution.", "Not built yet: issue 20, row ``faceff:case2:sinks``."
   K4, "An edge left out of a written cell is timed by OpenSTA from the other edge alone, with no warning when faceff's library is read alone.", high, "The whole cell is the unit left out.", "Listed misses ``tests/test_formats.py::test_written_library_alone_times_every_edge_of_its_cells`` and ``test_kit_read_after_the_written_library_times_every_cell`` (row ``faceff:formats:partial_cells``); the README gives what OpenSTA does in each order. The whole-cell leave-out is issue 21."
   K5, "The SDF and the path report disagree on one path (unseen n11 a21oi_1 A2 rise: 797.19 ps against 850.40 ps, ngspice 822.12 ps).", medium, "IOPATH is case 1's pin delay and INTERCONNECT the gated path less it.", "Not built yet: issue 21."
   K6, "A SPEF ``*D`` naming a pin the cell lacks (inv_1 ``Z``) or an input pin is timed as the output with exit 0, and OpenSTA then drops 500.9 ps of wire delay from the SDF.", medium, "The driver pin is checked against the Liberty's outputs, and the error names the file and line.", "``tests/test_net_inputs.py::test_driver_pin_that_is_no_output_of_its_cell_fails_every_study`` (``Z``, ``A`` and clkbuf_8 on ``Y``, under drive, sinks, paths and sdf) and ``test_port_driver_is_named``."
   K7, "``faceff sdf`` extrapolates past the slew table (50 ns gives an IOPATH of 8437 ps), past max_capacitance and under a 1000x unit error, with exit 0.", medium, "A lookup outside its table is an error or a counted warning, the choice written in the method, with tests at both ends of both axes.", "Refused, with the rule in the method (section 6.3): ``tests/test_table_range.py``, both ends of both axes just inside and just past, max_capacitance, ``test_sdf_past_the_last_slew_exits_2``, ``test_sdf_of_a_net_past_max_capacitance_fails`` and ``test_every_committed_point_is_inside_its_tables``."
   K8, "The package grew one case at a time into 29 flat modules with an import cycle, ``tcl/`` outside the package and a review table of 1,137 lines.", medium, "Four subpackages by step (``faceff/library``, ``faceff/nets``, ``faceff/timing``, ``faceff/cases``) with one net-set layer, decks and Tcl as package data, and this table at one row a finding.", "``tests/test_layers.py`` (no import runs back up the steps, no import circle, each check shown to catch its fault). An import-graph reading of the package at 942eac2 gave 29 files on 11 floors with 104 import arrows, one arrow back up and one circle (netdelay, peer, sta), and the ``args`` of ``faceff paths`` followed whole made 49 stays in 14 modules with 21 climbs back up. After the move (ca2b3c9) it gave the four subpackages on floors of their own with no arrow back up and no circle, inside them too, and 43 stays in 15 modules with 12 climbs back up (42 and 10 at c7eb599)."
   K9, "``make report`` ends on the pending list with no verdict after 44 min 39 s on two contended cores, shows no overall progress, and stamps ``-dirty`` on the tracked reports it rewrites.", low, "One closing screen with the verdict and the wall time, and stamps that name the figures' commit.", "``make report`` writes to ``build/report/`` with stamps taken at each command's start and ends on ``faceff verdict`` (``tests/test_verdict.py``); ``make reports`` refreshes ``reports/``. Run times on 2 and 8 cores are in the README."
   K10, "A fresh draw of 30 mutants left 2 alive, because the pi model's rounding bound on the near capacitance and a bracket-growth constant have no test.", low, "A test on each side of each bound.", "``tests/test_moments.py::test_near_capacitance_past_rounding_by_half_again_is_refused``, ``test_near_capacitance_within_a_factor_of_two_of_the_bound`` (the bound doubled or halved fails), and ``tests/test_ceff.py::test_root_bracket_grows_through_199_doublings_and_no_further`` (the limits 199, 201, 100 and 400 fail it)."
   M1, "``faceff sdf`` over both libraries with a truncated hdll SPEF leaves a new hd SDF beside the old hdll one.", medium, "Every output of one command is staged and put in place only when all succeeded (``faceff.files.Outputs``), in sdf, build, nets and the study reports.", "``tests/test_outputs.py::test_sdf_of_both_libraries_with_a_truncated_hdll_spef_writes_neither``, ``test_build_whose_second_library_fails_leaves_the_first_librarys_files``, ``tests/test_nets.py::test_nets_command_writes_no_file_when_a_library_fails``."
   M2, "SIGTERM to a build prints nothing, leaves its ngspice child running and stale decks in ``build/runs/``.", medium, "SIGTERM is handled as Ctrl-C: children killed, one line, exit 143.", "``tests/test_build_control.py::test_sigterm_exits_143_and_leaves_no_run``."
   M3, "A Ctrl-C under load once left an ngspice child alive after exit 130.", medium, "A run asked for from the main thread starts on a worker, so a signal never lands between ``Popen`` and its record.", "``tests/test_spice.py::test_interrupt_as_a_single_run_starts_leaves_no_child``; ``test_interrupt_during_a_single_run_exits_130_and_leaves_no_run`` passed 20 of 20 runs three times under six busy loops on 2026-12-20."
   M4, "``faceff paths`` on a SPEF net with no sink ends in ``max() arg is an empty sequence``.", medium, "A net without a sink is refused with its file and line.", "``tests/test_net_inputs.py::test_net_without_a_sink_is_named``."
   M5, "A pending list that is not UTF-8 ends in ``UnicodeDecodeError``.", low, "One line naming the file, line and byte.", "``tests/test_pending.py::test_list_that_is_not_utf8_fails_naming_its_line`` and ``test_list_that_is_not_utf8_is_one_line_from_the_command_line``."
   M6, "Bad Verilog under ``faceff drive --report`` reads ``no dmp_ceff_elmore results``.", low, "OpenSTA's own error line and the file, exit 2.", "``tests/test_net_inputs.py::test_bad_verilog_is_named_with_the_opensta_line`` and ``test_drive_report_on_bad_verilog_exits_2``."
   M7, "A disconnected node prints a Python list, and the missing pin, unnamed cell and far-end messages name no file.", low, "Each names the SPEF file and line and joins node names plainly.", "``tests/test_net_inputs.py::test_disconnected_nodes_are_named_plainly``, ``test_sink_pin_the_cell_lacks_is_named``, ``test_cell_that_is_not_named_is_found_at_its_line``, ``test_no_far_end_sink_names_the_spef``."
   M8, "A zero-ohm resistor is refused although the reader's text says such nodes are kept.", low, "The reader keeps it, and the net set merges the nodes before any deck or moment.", "``tests/test_net_inputs.py::test_reader_keeps_a_zero_ohm_resistor``, ``test_sink_tied_to_the_driver_takes_the_driver_pin_waveform`` (F2, one ngspice run), ``test_sdf_gives_a_tied_sink_no_wire_delay``."
   M9, "A doubled pending row gives no lines, ``--report`` into a missing folder fails after every run, and a missing include names no includer.", low, "Both lines named, the folder checked before the first run, the includer named.", "``tests/test_pending.py::test_key_listed_twice_fails_naming_both_lines``, ``tests/test_cli.py::test_report_that_cannot_be_written_is_refused_before_any_run``, ``tests/test_spice.py::test_missing_file_included_by_the_deck_names_the_deck``."
   M10, "A cache entry edited with its checksum recomputed is refused with the pending-row message, which hides the arc left out between points.", low, "The message names the arc left out and its miss. A recomputed checksum cannot be told from a true one, so only a re-run would catch the edit.", "``tests/test_cli.py::test_drive_row_of_an_arc_left_out_between_points_says_so`` and ``tests/test_spice.py::test_entry_edited_with_its_checksum_rewritten_is_read_as_it_stands``."
   M11, "``faceff drive`` is silent for minutes, shows unsigned errors and no listed misses, and ``--version`` and some help are missing.", low, "Points done on stderr, signed errors, listed misses marked, ``--version`` and help naming the Liberty read.", "``tests/test_netdelay.py::test_progress_in_a_log_shows_every_tenth_and_the_last``, ``test_summary_gives_the_written_arcs_apart``, ``tests/test_cli.py::test_version_is_the_package_version``, ``test_lib_help_gives_its_default_and_the_liberty_read``."
   M12, "No SDF entry was compared with a hand calculation or a second simulation.", medium, "One IOPATH against a bilinear lookup at Ceff written out in the test, one INTERCONNECT against ngspice.", "``tests/test_sdf_values.py``: ``test_iopath_is_the_table_at_ceff_by_hand``, ``test_interconnect_of_a_resistive_net_against_ngspice``; a near sink misses by -60% (listed, ``faceff:formats:sdf_interconnect``)."
   M13, "No test recomputed a median of the characterisation report.", low, "The report is generated (``faceff characterisation``).", "``tests/test_characterisation_report.py::test_cell_medians_match_an_independent_computation``."
   M14, "Path timing passed the fall threshold unconverted and started at half the ramp whatever the threshold.", low, "Thresholds converted per edge, and the path starts at the input threshold's share of the ramp.", "``tests/test_path_thresholds.py::test_sixty_percent_of_the_swing_moves_the_path_by_its_own_ramp_share`` (40% fall, 60% rise)."

15. Review of the changed plan, third landing
=============================================
A fresh reviewer's runs (section 7 there) found the linear 1 kohm case and OpenSTA's sum of a negative INTERCONNECT sound.

.. csv-table::
   :header: id, failing case, severity, fix, covered by

   V1, "The stratified gate reaches past the pi model. hd inv_1 A rise at 0.03 ns into 345 um of li1 (shielding 2.4) plays back +34.8% into the pi model against the tree, so inv_1 and nand2_1 would leave both libraries and Yosys could not map them.", high, "The pi model's reach is fixed per library from the development play-back before any unseen figure. Beyond it the pin delay comes from the anchored source into the full tree, gated to the same bound.", "Not built yet."
   V2, "OpenSTA does not refuse a design with a left-out cell. Without inv_1 the kit's hd library gives Warning 198 and drops the pin's capacitance (27.67 fF against 30.06 fF).", high, "Case designs, format tests and the peer link the every-arc library, and the written library is tested with Warning 198 expected for exactly the left-out cells.", "Not built yet."
   V3, "The anchored driver's cost was circular and not counted, with about 25 integrations a point to solve k (11.5 min for 552 points against 9.5 min of headroom).", medium, "k and t0 are tabulated at every NLDM grid point and looked up, internal-node waveforms are saved from the NLDM runs, and the path cost gets a measured budget row.", "Not built yet."
   V4, "A sink tied to the pin through 0 ohm has a 0/0 lognormal, a net with no resistance has no pi model to drive, and a NaN passes ``nan > 0.10`` as false.", medium, "Such a sink takes the pin waveform, such a net is driven as a lumped Ctotal, and any NaN is an error.", "Under today's fitted source, ``tests/test_sinks.py::test_sink_tied_through_zero_ohm_is_on_the_source_and_the_driver_sees_ctotal`` and ``tests/test_moments.py::test_driver_only_net_is_lumped``. The anchored source and the NaN rule are not built yet."
   V5, "The generator needs the pi model to place nets in shielding bins, but the pi model sat above it. The fastest input into 0.5 to 1.6 fF overshoots the pin to 2.035 V, past a DC table ending at 1.97 V.", low, "The pi reduction lives in ``faceff/nets/moments.py``, and the DC table spans -0.2 vdd to 1.2 vdd.", "``tests/test_layers.py`` and the import-graph reading of K8 cover the layering (the pi reduction has no import from ``faceff/timing``). The DC table is not built yet (issue 20)."
