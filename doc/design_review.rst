Review findings
===============

This table records each finding raised against zone-drift and where it stands in the current build.
Findings R1 to R12 come from the design review of the architecture and D1 to D7 from its second round.
Findings P1 to P4 come from the review of the first slice's plan, which was made before the bench was built, and cases 1 to 5 from the second reading of the plan.
Findings Q1 to Q8 come from the review of the plan for the five corners, and S1 and S2 from the review of the change to the largest step.
Findings F1 to F16 come from the review of the plan for the point cache, the run records and the safe stop.
Findings T1 to T5 come from the review of the plan for the three_state_disable arcs.
Findings G1 to G9 come from the review of the plan for the drift report, the reltol study and the histograms.
Findings H1 to H12 come from the review of the plan for the source layout (*Source layout*).
Findings C1 to C8 come from the review of the plan for the characterisation cost (*Characterisation cost*).
Findings K1 to K14 come from the review of the plan for the gate cells (*Characterisation method*, Gates).
Where a part is not built yet, the table names the row of the signoff pending list that carries it.
The detail of each fix is in the reference pages, named by title and section.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - R1
     - The model digest followed only the files of the corner's own section. With the corner field dropped from the key, tt and ss points still got different keys, so the dropped-corner fault went unnoticed and a tt to ss drift was blamed on the model files.
     - Serious
     - Fixed. The models field digests every file that any section reaches (194 files of the sky130A library), and the corner field holds section, temperature and supply (*Cache and run records*, Point key).
     - Unit tests ``points_that_differ_only_in_corner_get_different_keys``, ``one_byte_in_a_file_of_section_b_changes_its_digest_only`` and ``a_byte_that_only_another_section_reaches_changes_the_key``, the fault "cache key drops the corner", and the corner run of ``make drift`` (``--expect corner``)
   * - R2
     - OpenSTA adds the driver's own pin capacitance to the net (``report_net`` on an unloaded einvn_4 gives 0.00468 pF), so a bench load equal to the index counts Z capacitance twice.
     - Serious
     - Fixed by the per-edge load index (*Characterisation method*, Load index).
     - Integration test ``enable_arc_counts_z_capacitance_once``, the OpenSTA check of per-edge pin capacitance, and ``zone-drift reconcile`` with the ``tool:`` rows in every CI run. Timed paths are not built (``zd:unbuilt:timed_paths``).
   * - R3
     - einvp_1 at ss_100C_1v60 pulls up through about 13 kohm, so a fixed 100 kohm pull holds Z 12 % below vdd, and the 5 % hold check would stop every disable point.
     - Serious
     - Fixed. The pull follows the holding on-resistance, and the held level is checked against the rail and the divider (*Disable arcs*, Pull and Held level).
     - Integration test ``derived_pull_holds_where_a_fixed_pull_fails``, unit tests ``held_level_just_inside_and_past_five_percent_on_both_rails`` and ``held_level_must_follow_the_divider_within_a_quarter``, and the einvp_1 disable tables at ss in CI
   * - R4
     - With one key per job, adding one row changed the deck text, so 162 points were simulated again for 25 new ones, and a midpoint added only at reltol 1e-4 had no base value.
     - Serious
     - Fixed. Each point has its own key, rendered at index 0, and drift and reltol runs take the base run's final index (*Cache and run records*, Point key and Frozen and indexed runs).
     - Unit tests ``second_round_asks_only_new_points`` and ``the_job_index_does_not_enter_the_key``, integration test ``stored_points_are_taken_and_garbled_entries_simulated_again`` (a job of A and B, then A, B and C, simulates only C), and the reltol study of ``make drift``
   * - R5
     - Thirty cell-corners at 105 to 176 s each, with model loads and a full reltol repeat on top, came to 75 to 125 minutes on 2 cores.
     - Serious
     - One process for each refinement batch, one pool for the run, the largest-step rule, autostop, a ramp check that ends at the input's delay threshold, and plots destroyed after each point (*Characterisation method*, Benches, Largest step, and Jobs and cost).
     - ``make test`` prints the time of every stage and the run the core-seconds of every cell and corner.
   * - R6
     - Successive ladder delays of 385.8, 385.1 and 384.7 ps differ by 0.7 and 0.4 ps, and a move of 0.07 ps, far inside the reltol allowance, flips the 1/3 to 2/3 halving test.
     - Serious
     - Not built.
     - Not built yet (``zd:unbuilt:ladder_study``)
   * - R7
     - The anchors give no inverter for the active-high enable of ``$_TBUF_``, and ``write_spice`` wrote 3 nodes per blackbox against subcircuits with 7 ports.
     - Serious
     - Fixed. The own pre-driver gates give the inverter and the decode, a techmap takes ``$_TBUF_`` to the library's active-low driver through zd_inv_2, and the blackboxes of ``write_spice`` carry each subcircuit's full port order.
     - ``make mapping``, which maps the bus design onto every library of CI with the own gates and proves each mapping against the RTL (*Bus mapping*), and tests/mapping.rs
   * - R8
     - The signoff configurations named 70 cell-corners while CI built 30, so every corner without a library needed a pending row that a full build must remove again.
     - Serious
     - CI runs signoff/kit.toml whole, with a library for every corner whose medians pass. The kit-ci configuration and its rows are gone. CI runs the own set at tt through signoff/own-ci.toml, and the release configuration signoff/own.toml once in ``make signoff-all`` (``zd:unbuilt:own_release_flow``). The 5 V set is not built (``zd:unbuilt:hv_set``).
     - Stage ``signoff`` of ``make test``, and the pending gate, which fails a corner row for a corner whose medians pass
   * - R9
     - A KLU build and a Sparse build of ngspice 45 print the same version line, and a .spiceinit in HOME or in the run folder was not keyed.
     - Minor
     - Fixed. The ngspice field holds the whole version output and the digests of the binary, its spinit and the job's .spiceinit, and jobs start with HOME in their folder and without the SPICE variables (*Characterisation method*, Jobs and cost).
     - Unit tests ``each_field_alone_changes_the_key`` and ``spiceinit_text_changes_only_its_own_digest`` (identity)
   * - R10
     - With refinement at half the bound, a centre error of 2.49 % passes, yet it can mean 4.7 % at a bend near an interval end and 5.7 % after a 1 % reltol move.
     - Minor
     - Built. The refinement aim and the quarter points (*Characterisation method*, Refinement).
     - Unit tests ``tolerance_edges``, ``percent_threshold`` and ``absolute_threshold_on_any_quantity`` (just past and just inside each limit), and ``missed_quarter_adds_quarter_point``
   * - R11
     - Refining the driver count N by halving the interval from 1 to 2 gives m = 1.5, which is no whole number of drivers.
     - Minor
     - Noise tables are not built.
     - Not built yet (``zd:unbuilt:noise_margin``)
   * - R12
     - The 40-section ladders and 8 ns windows of the line-driver and bounce benches cost 20 to 30 times a small-cell point, and the budget had no rows for them.
     - Minor
     - Not built.
     - Not built yet (``zd:unbuilt:noise_margin``)

Findings of the second round of the architecture review
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - D1
     - OpenSTA keeps the worst slew over every arc into Z, the enable arc included and case analysis notwithstanding, so a test of Z's slew that expects the combinational value fails on a correct library (kit ebufn_2 into buf_1 with a 1.5 ns enable ramp gives 209 ps at Z where the combinational table gives 59 ps).
     - Serious
     - Fixed by ``zone-drift slew-test`` (*Sign-off*, Slew at Z). The part that concerns timed paths stands with ``zd:unbuilt:timed_paths`` (T3).
     - The ``checks`` stage on every library, integration tests ``sample_library_passes`` and ``disable_transition_above_zero_fails_on_its_edge`` (a patched copy of tests/cases/liberty/sample.lib), and unit tests ``greatest_takes_the_larger_in_either_order`` and ``tolerance_just_inside_and_just_past``
   * - D2
     - The kit's einvn_4 tables start at its Z capacitance plus the first load, so there is no index offset against the kit, and a bench that forgot to take Z's capacitance off would still agree with signoff and stay under the median bound.
     - Serious
     - ``zone-drift first-index`` checks every written library, and the measured Z capacitance is compared with the kit's pin value (*Characterisation method*, Load index).
     - ``zone-drift first-index`` in the ``prune`` stage, and its unit tests ``index_on_the_larger_capacitance_fails``, ``z_counted_twice_fails``, ``swapped_edges_fail`` and ``tolerance_just_inside_and_just_past``
   * - D3
     - A step taken from neighbouring results has no neighbours in the first round and ties each key to other points.
     - Serious
     - The step comes from the measured on-resistance and the point's own load index on a fixed ladder (*Characterisation method*, Largest step). The input term was later dropped (S1).
     - Unit tests ``step_rounds_down_to_the_ladder``, ``step_follows_the_expected_output_edge``, ``step_ignores_the_input_ramp`` and ``a_point_renders_alike_whatever_its_neighbours``. The cached re-run that simulates nothing came with the cache, once ``zd:unbuilt:cache``.
   * - D4
     - The 60 core-second target could not be met, and splitting a round over 8 processes cost 78 core-seconds against 36 unsplit.
     - Serious
     - A target per tri-state cell and corner, printed by every run, one pool for the run, and a split only when nothing else waits (*Characterisation method*, Jobs and cost).
     - Unit tests ``no_split_without_estimates_or_with_waiting_work``, ``each_piece_keeps_three_model_loads_of_work`` and ``dealing_keeps_every_point_once_in_order``, the cost table of every run, and ``make bench``. The target is not met (``zd:budget:characterisation``).
   * - D5
     - An arc kept up to the bound can fail at signoff's bend probe, and nothing removed such an arc after writing.
     - Serious
     - An arc edge is left out when any point misses the bound, and ``zone-drift prune`` removes after signoff's first pass every arc whose item reconciliation does not explain (*Sign-off*, Two passes).
     - Unit test ``unexplained_bend_item_removes_its_arc_edge`` with the other prune tests, and the stages ``first-pass``, ``prune`` and ``signoff``
   * - D6
     - Two CI paragraphs of the plan disagreed, figures were given twice with different values, and the direct-run check would have compared the scalar disable transitions with an RC edge.
     - Minor
     - One description of CI in the README and each figure once in the manual. The direct-run check compares the disable delay tables alone.
     - Reading the manual, and unit test ``groups_that_cannot_be_simulated_are_errors``
   * - D7
     - Six round trips of a 50 cm line at 70 ps/cm are 42 ns alone, so the least bounce window is at least 45.5 ns, and at 5 V the ringing after six round trips can still be 39 mV.
     - Minor
     - Not built. The least window and the end-of-window check belong to the noise tables.
     - Not built yet. The rule stands in the reason of ``zd:unbuilt:noise_margin``.

Findings of the review of the cache plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - F1
     - Z capacitance and on-resistance were divided by the corner's own vdd. With the corner field dropped, the ss pins points took the tt entries but still gave ss values, so every ss arc point got its own load and step and the fault passed signoff.
     - Serious
     - Fixed. Both use the swing that ngspice read back (*Characterisation method*, Pins job).
     - The fault "cache key drops the corner", and integration test ``enable_arc_counts_z_capacitance_once``
   * - F2
     - All commands shared build/work/CORNER/CELL/JOB, so a command with other options could rewrite header.sp before another command's ngspice read it.
     - Serious
     - Fixed. Each command runs its jobs under build/work/PID and removes the files of commands that no longer run (*Characterisation method*, Jobs and cost).
     - Unit tests ``ngspice_checks_the_tiny_library`` and ``ngspice_reconciles_a_tiny_case``, which find their decks under the command's own folder. No test runs two commands at once.
   * - F3
     - The record held only the digest of each key field, and the deck text includes the derived load and step, so a drift report could not tell a model change that moved the Z capacitance from an edit of the deck.
     - Serious
     - Fixed. Each point carries its deck digest before the derived values, and the record holds what rebuilds the decks (*Cache and run records*, Run record). G1 adds the pins decks and the derivation version.
     - Unit test ``a_model_change_that_raises_the_pull_is_counted_under_the_models``, and the model run of ``make drift``
   * - F4
     - A Ctrl-C reached every ngspice of the process group, so jobs failed while the main thread went on writing.
     - Minor
     - Fixed. ngspice runs in a process group of its own, and outputs are written under the stop's lock (*Cache and run records*, Run record).
     - Integration test ``a_stopped_run_leaves_no_ngspice_and_its_finished_points_serve_the_next``. No test sends SIGINT to the whole process group.
   * - F5
     - A stored entry is never read again through the current measurement code, so a later change to how values are read leaves old entries in use.
     - Minor
     - Partly fixed. An entry of another ``ENTRY_VERSION`` is simulated again, but nothing raises the version when that code changes.
     - ``stored_points_are_taken_and_garbled_entries_simulated_again`` (garbled entries). The version rule has no test.
   * - F6
     - A job that waited for another job's point found nothing when that job failed, and two jobs with overlapping keys could wait for each other.
     - Minor
     - Fixed. A job claims, simulates and releases before it waits, and then claims what is still missing (*Cache and run records*, Cache).
     - Read through in the code, and ``stored_points_are_taken_and_garbled_entries_simulated_again`` for the duplicates of one job. No test makes a claimant fail.
   * - F7
     - Storing each point as it ends skipped the checks of the whole output, such as an error line before the first point.
     - Minor
     - Fixed. Text outside the points stops early storing (*Cache and run records*, Cache).
     - Unit test ``output_is_copied_and_points_counted_at_their_end_markers`` and the measure tests of stray lines
   * - F8
     - The run name is the digest of the point keys alone, so the same spec run as another set, or after a change to the Liberty writer only, overwrites the record of the same name.
     - Minor
     - The name stays as the specification defines it. The merge refuses a record of another set and checks every fragment's digest.
     - Unit tests ``records_of_two_sets_do_not_merge`` and ``a_changed_or_missing_fragment_fails``
   * - F9
     - The fault build's first run rewrites kit.last, and absolute paths in a record would make signoff's copy read the real tree.
     - Minor
     - Fixed. Both fault targets save the base run's name first, and records hold the paths as given.
     - The two [[fault]] entries of signoff/kit.toml
   * - F10
     - A corner header with other thresholds would split a corner change over the deck and corner fields.
     - Minor
     - Fixed by refusing such a spec before any simulation.
     - Integration test ``a_corner_header_of_other_thresholds_stops_the_run_before_any_simulation`` and unit test ``every_threshold_and_the_derate_count_in_measures``
   * - F11
     - The source of the list of option names was not stated, and ngspice takes front-end options such as klu, sparse and savecurrents on .option too.
     - Minor
     - Fixed. The list holds the settable circuit options and the front-end options, and its source names the manual's section on simulator variables.
     - Unit tests of the spec on unknown names, ``reltoll``, flags with values and every listed name
   * - F12
     - The job inherited SPICE_SCRIPTS and SPICE_LIB_DIR, so the spinit read could differ from the one digested, and code models are not digested.
     - Minor
     - Fixed for the spinit. The code models are not digested, because no deck uses XSPICE devices.
     - Unit tests of the identity
   * - F13
     - A point taken from the cache counted as simulated in the run's figures and in the pool's cost per point.
     - Minor
     - Fixed for the figures (*Characterisation method*, Jobs and cost).
     - Integration test ``stored_points_are_taken_and_garbled_entries_simulated_again``
   * - F14
     - Libraries of corners that the merged records do not name reached prune and the pending gate through the Makefile's wildcard.
     - Minor
     - Fixed. The merge removes them.
     - Unit test ``a_corner_that_no_record_names_leaves_the_libraries``
   * - F15
     - Removing repeated keys from the record would drop a point of a second cell or corner with the same key.
     - Minor
     - Fixed. The record holds one row per cell, corner and key.
     - Read through in the code
   * - F16
     - The plan left out the one Liberty grammar of the header and library readers, and the R1, R4 and R9 rows of this table.
     - Minor
     - Fixed. Both readers use the tree of one nom grammar, and the three rows name their tests.
     - The tests of the Liberty grammar and of both readers

Findings of the review of the plan for the five corners
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - Q1
     - The first pass runs a configuration that no pending row covers, so signoff exits 1 and make would stop before the medians were taken.
     - Serious
     - The ``first-pass`` stage accepts exit 1, and reconcile fails unless the arcs check ran (*Sign-off*, Two passes).
     - Stage ``first-pass`` and unit test ``arcs_check_that_did_not_run_is_refused``
   * - Q2
     - In the second run every failed arcs item is pending, so the arcs check is open, and a reconcile that accepted only pass and fail would stop a good run.
     - Serious
     - Reconcile accepts pass, fail and open (*Sign-off*, Load convention at signoff).
     - Unit tests ``arcs_check_that_judged_its_items_is_taken`` and ``arcs_check_that_did_not_run_is_refused``
   * - Q3
     - Medians taken before prune can pass a corner that the pruned library then fails, or leave out one that would pass once pruned.
     - Serious
     - ``zone-drift medians`` runs after prune without the removed arcs (*Sign-off*, Medians).
     - Unit test ``rows_of_removed_arcs_are_left_out`` and the stage order of ``make test``
   * - Q4
     - Under the einvn polarity fault the direct-run check holds TE_B at the enabling level, Z never crosses and the run stops, so signoff's faults check sees a failed build, which is no catch.
     - Serious
     - The direct-run check runs leniently, and the run writes the library for signoff's logic check (*Sign-off*, Fault builds).
     - Unit tests ``lenient_check_keeps_the_failed_measure_with_its_point`` and ``lenient_check_still_fails_a_missing_measure``, and signoff's faults check in every CI run
   * - Q5
     - The run sizes a point's step from the measured on-resistance, while check and reconcile took it from the slope of the transition table.
     - Minor
     - The direct-run check inside the run takes the measured on-resistance. ``check-arcs`` and ``reconcile``, which read only a library, still take the slope.
     - The direct-run check of every run. Reconcile on the slope remains a known difference.
   * - Q6
     - A ``tool:`` row for an arc that prune removed stayed on the list unnoticed, because the gate returned early for an absent item.
     - Minor
     - The gate fails every ``tool:`` row whose item no reconciled CSV explains, present or absent.
     - Unit test ``tool_row_of_an_absent_item_still_needs_reconciliation``
   * - Q7
     - The plan did not delete kit-ci.toml, its stage or its rows.
     - Minor
     - kit-ci.toml, the ``signoff-ci`` stage and every kit-ci row are removed.
     - Reading the Makefile and signoff/pending
   * - Q8
     - ``make bench`` did not exist, and nothing checks the budget row.
     - Minor
     - ``make bench`` prints the cost table and the wall time. The budget row is not gated, because core-seconds follow the load on the machine.
     - ``make bench``
   * - S1
     - The architecture and D3 say the step follows the input ramp as well, which the changed rule no longer does.
     - Minor
     - The manual states the rule, the reason, and that the input term must come back for any stimulus other than a straight PWL ramp (*Characterisation method*, Largest step).
     - Reading the manual
   * - S2
     - The evidence gave a 5 ps step for A to Z rise at 51.7 fF, where 1.4 times 2.47 kohm times 51.7 fF is 179 ps, which gives 10 ps.
     - Minor
     - Corrected in the step study. Its tables are not kept in the manual, because no run record names them.
     - The study's run of all 176 einvn_4 points whose step changed

Findings of the first slice's plan review
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 35 25

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An integ measure written as a ``.meas`` card counts as done early, so autostop would cut the charge integral short and Z capacitance would read about 20 % low.
     - Serious
     - Charge (``zd_q``) is measured by a control-mode ``meas`` command after the transient, and ``zd_hold`` keeps the transient running (*Characterisation method*, Benches).
     - Integration tests ``ideal_capacitors_read_back`` and ``second_ideal_value_reads_back``, which read ideal capacitors on Z and A back within 1 %
   * - P2
     - The echo alone cannot catch a fragment whose ``alterparam`` did not take, and a wrong edge would give a plausible ``cell_rise`` inside ``cell_fall``.
     - Serious
     - Every point reads back its levels, ramp and load (*Characterisation method*, Benches).
     - Unit tests ``readback_tolerance``, ``missing_readback_fails``, ``garbled_readback_fails`` and ``unequal_duplicate_readback_fails``, and the read-back of every point in every run
   * - P3
     - One fixture capacitor cannot subtract rise and fall capacitances that differ, and it puts negative capacitance on Z wherever signoff's load is below Z's capacitance.
     - Minor
     - No fixture is used. ``tool:`` rows and the reconciliation stand in (*Sign-off*, Load convention at signoff).
     - The fixture attempt on that page, in which the logic check at 2 fF confirmed the case
   * - P4
     - Negative delays need \|probe\| in the percentage test.
     - Minor
     - The refiner takes \|probe\| in its tolerance.
     - Unit test ``negative_delays_take_the_percentage_of_their_magnitude``, with a probe of -100 ps just inside and just past 2 ps on both sides

Findings of the review of the disable-arc plan
----------------------------------------------

This review ran a prototype of the disable bench on ngspice 45 for every anchor at every corner and both edges.
The figures of the built bench are under *Disable arcs*, Results.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - T1
     - The plan gave no test for R3 and put the 5 % boundary at the divider's ratio of 19. The device is stiffer near the rail, so a case built from the divider (18.5 times, 5.13 % by the divider) still holds at about 4.65 %.
     - Serious
     - Fixed. The simulated cases take the pull directly, the unit cases sit at 4.99 and 5.01 % on both rails and just inside and past the divider band, and the spec reader keeps the ratio in its range.
     - ``derived_pull_holds_where_a_fixed_pull_fails``, ``held_level_just_inside_and_past_five_percent_on_both_rails``, ``held_level_must_follow_the_divider_within_a_quarter``, ``pull_ratio_just_past_each_limit``
   * - T2
     - A disable transition patched to 1 ns would not show at Z where the driving arcs are slower (einvp_1 into einvp_1 at ss with 0.5 ns inputs and 0.06 pF gives 1.9938 ns at Z with and without the patch).
     - Minor
     - Fixed. The patched copy takes twice the largest transition of the library and no extra load, and OpenSTA must report the patched value on the patched edge.
     - ``disable_transition_above_zero_fails_on_its_edge``
   * - T3
     - D1 also asks that timed paths give the enable ports the slew of the ngspice run.
     - Minor
     - Not built. The rule stands in the reason of ``zd:unbuilt:timed_paths``.
     - Not built yet
   * - T4
     - The library did not record the disable bench, so ``check-arcs`` with the default spec would judge a library made with a pull ratio of 50 against a bench of 25.
     - Minor
     - Fixed. Each library records its bench (*Disable arcs*, Library attributes and checks).
     - ``a_library_with_disable_arcs_must_record_its_bench``, ``disable_bench_reads_back_whole_or_fails``
   * - T5
     - The pull-downs are 0.5 to 5.3 kohm, not the plan's 100 to 400 kohm, so the pulls are smaller and the step rule falls below the ladder.
     - Minor
     - Fixed. The ladder's least step applies, and the manual gives the measured pulls (*Disable arcs*, End time and step, and Results).
     - ``step_and_stop_follow_the_pull``

Findings of the review of the drift plan
----------------------------------------

This review worked from the landed code and one ngspice case (G4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - G1
     - An arc point's symbolic deck held only the bench, its fragment and the netlist, so an edit of the resistance deck beside a reltol change was credited to the options alone, and a change of the step, stop or pull rules changed no field at all.
     - Serious
     - The deck field of an arc point adds its cell's pins decks and the derivation version, and an entry that moves while no field differs is unexplained and fails (*Cache and run records*, Cache and Drift report).
     - Unit tests ``derived_values_leave_the_template_and_spec_values_enter_it``, ``derived_values_are_pinned_to_their_derivation_version``, ``pin_figures_are_pinned_to_their_derivation_version`` and ``a_move_without_a_differing_field_is_unexplained``, and the control run of ``make drift`` (``--expect none``)
   * - G2
     - The new side was computed from whatever the machine held, so after a model update the report showed the installed library while naming the recorded files as the cause.
     - Serious
     - Every state opens the cache with the recorded fields, and a point that must be simulated needs the machine to match them, else the state's entries are unattributed (*Cache and run records*, Drift report).
     - Unit tests ``the_machine_must_have_the_recorded_library_and_ngspice`` and ``an_entry_whose_chain_state_is_gone_is_unattributed``, and integration test ``a_closed_cache_gives_stored_points_and_refuses_to_simulate``
   * - G3
     - The combined library reaches ``../../../libs.ref/sky130_fd_pr/spice`` from its corner files, so a copy of libs.tech/combined alone cannot be read, and rewriting those paths would change the digests of many files.
     - Serious
     - The script copies both folders in the kit's layout and fails unless exactly one line of one file differs (*Cache and run records*, Demonstration runs).
     - tests/cases/drift/edit_models.sh in ``make drift``, whose model report must name continuous/parameters_fet_tt.spice alone (``--expect-files``)
   * - G4
     - A demonstration that checks only the field digests cannot fail, and ``sw_u0_sky130_fd_pr__nfet_01v8`` is read only in commented lines of models_fet.spice, so a model run on it would pass with every change at 0.
     - Serious
     - The edit is ``sw_vth0_sky130_fd_pr__nfet_01v8``. A control run must move nothing, the two-field run holds each options share to the reltol run (``--shares-of``), and the model run gives its flagged arc edges (``--flagged``).
     - ``make drift`` in CI
   * - G5
     - Runs of the default set overwrite build/runs/kit.last, which the fault targets take as their base, and a chain state with the keys of another run would overwrite its record.
     - Serious
     - Every demonstration and study run uses ``--set drift``, and the chain states write no record.
     - ``make drift`` before ``first-pass`` and the fault builds of signoff in the same CI run
   * - G6
     - Changing the stored digest beside the key reports every stored arc entry as garbled.
     - Minor
     - ``ENTRY_VERSION`` is 2, so the old entries are reported as written by another version and simulated again.
     - Unit test ``lookup_takes_a_good_entry_and_reports_every_other_one``
   * - G7
     - "More than 1 % or 0.5 ps" can be read as either limit, and the change in percent is undefined at an old value of 0.
     - Minor
     - One rule for the report and the study (*Cache and run records*, Drift report). An old value of 0 counts as unbounded in the study's figure.
     - Unit tests ``tolerance_is_one_percent_or_half_a_picosecond`` and ``flagged_arcs_take_the_largest_move_in_either_order``
   * - G8
     - ``own:reltol`` rows would collide with the own configuration (E1), and a row parsed as ``left_out`` fails while its arc is written.
     - Minor
     - Every project row takes the prefix ``zd:``, which names no signoff configuration, and reltol rows are a kind of their own on the gate (*Sign-off*, Pending list).
     - Unit test ``reltol_rows_stand_for_exactly_the_flagged_arcs_with_their_figure``
   * - G9
     - Cases left open: the pull as a word or a number, the pins points' deck text, disable transitions, a single-field model update made in place, a partial match of corner names, and the tests.
     - Minor
     - The pull is a number times the holding on-resistance, a pins point's deck field is its whole deck, a disable arc gives its delay alone, an entry with one differing field keeps that cause whatever is gone, and corners pair by name, then by place.
     - Unit tests ``the_template_holds_no_derived_number``, ``figures_take_every_index_point_and_the_pins`` and ``corners_pair_by_name_then_by_place``, and the drift tests of single fields, the chain, gone states, the tolerance and garbled records

Findings of the review of the source layout plan
------------------------------------------------

This review worked the plan through every import between files of the code as it stood before the layout changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - H1
     - ``Table::check`` was an inherent impl in table.rs, which the plan puts in characterise, and liberty/reader.rs and the disable kind call it. No path names that dependency, so a check of paths alone would miss it.
     - Serious
     - Fixed. The check and its axis check stand beside ``Table`` in common.rs, and the layering test fails an inherent impl of a type that another file declares. It found one more (pending.rs added a method to ``LeftOut`` of misses.rs), now a function of pending.
     - ``the_crate_is_in_data_flow_order`` and ``an_inherent_impl_of_another_files_type_fails`` in tests/layers.rs
   * - H2
     - characterise.rs imported ``ArcIndex``, ``CellFiles`` and ``PIN_FIGURES`` of record.rs, a later stage under the plan.
     - Serious
     - Fixed. ``ArcIndex`` lives in the cell flow, and record comes after characterise and takes it from there.
     - ``the_crate_is_in_data_flow_order``
   * - H3
     - pool.rs and cache.rs import each other (the pool holds the cache, and the cache runs jobs on the pool), so no order of the two files breaks the cycle.
     - Serious
     - Fixed. pool.rs declares a ``Store`` trait, the pool holds a ``&dyn Store`` and cache.rs implements it, so cache comes after pool.
     - ``the_crate_is_in_data_flow_order`` and the cache tests in tests/cache.rs, unchanged in what they assert
   * - H4
     - drift/histogram.rs used the reference CSV reader, ``median`` and ``pending::kind_of``, while checks/pending.rs calls ``drift::report::flagged_arcs``, so drift and checks would import each other.
     - Serious
     - Fixed. The histograms moved to checks, and ``kind_of`` gave way to ``ArcKind::from_name``.
     - ``the_crate_is_in_data_flow_order``
   * - H5
     - drift/mod.rs called its children without ``crate::`` and its children imported it back, so its content could not become one file.
     - Minor
     - Fixed. The content is split into compare.rs (figures, causes, tolerances), chain.rs, report.rs and run.rs, and drift/mod.rs only declares them.
     - ``a_mod_rs_with_an_item_fails`` and ``the_crate_is_in_data_flow_order``
   * - H6
     - The plan's orders inside characterise, liberty and checks were wrong or unstated (the cell flow calls the direct-run check, the reader used two names of the writer, medians called ``reconcile::plain_word``).
     - Minor
     - Fixed by the orders in *Source layout*, with ``plain_word`` moved to common.rs.
     - ``the_crate_is_in_data_flow_order``
   * - H7
     - liberty needed ``spec::Disable``, and the plan kept it in spec.
     - Minor
     - Fixed. ``Disable`` lives in liberty/writer.rs with the Liberty attributes that record it, and liberty imports nothing of spec. The arithmetic of the disable change is unchanged.
     - ``rendered_decks_match_their_golden_digests`` and the zero-point run on the cache of run 58de3c1b25cd
   * - H8
     - The on-resistance helpers return ``RiseFall`` and take ``Pins``, which the plan left in characterise.
     - Minor
     - Fixed. Both types live in simulate/bench.rs, and ``swing`` and ``charge`` in the capacitance kind.
     - ``the_crate_is_in_data_flow_order``
   * - H9
     - The misses CSV had three homes (the header and reader in pending, the writer in the report, a second writer in prune), and the comparisons and drift CSVs were not in the plan.
     - Minor
     - Fixed for the misses CSV: characterise/misses.rs holds its header, row type, writer and reader, and prune writes removed.csv through it. The comparisons CSV is written in characterise/report.rs and read in checks/histogram.rs with the header of report.rs, and the drift CSV is written and read in drift/report.rs, with histogram.rs reading it through the same header.
     - ``written_rows_read_back_as_their_arcs`` and ``garbled_misses_csv_fails``
   * - H10
     - No test pinned the rendered deck text, so a rewrite of the shared tail of the renderer (the resistance deck sets its own stop time) could change a key unseen.
     - Serious
     - Fixed. A test pins the digests of every deck and template kind on both edges at even and uneven thresholds, made before the layout changed, and ``DERIVATION``.
     - ``rendered_decks_match_their_golden_digests``
   * - H11
     - A check of paths would miss calls through a module bound by ``use``, children called from a mod.rs, nested ``use`` groups, indented ``use`` lines, ``super::`` in test modules and inherent impls.
     - Minor
     - Fixed. The test follows names that ``use`` binds to modules and children named in a mod.rs, reads paths in code and nested groups, and fails inherent impls of other files' types. Glob imports and ``pub use`` outside mod.rs are not read as such, and none stands in src/.
     - The tests of tests/layers.rs on the trees under tests/cases/layers/
   * - H12
     - The rule was undefined across nested folders (may kinds/disable.rs import simulate/bench.rs?).
     - Minor
     - Fixed. The order is that of the declarations read depth first, and a file may import any file before it.
     - ``an_upward_import_inside_a_stage_fails`` and ``the_crate_is_in_data_flow_order``

Findings of the review of the cost plan
---------------------------------------

This review worked the plan through the code, the decks and the sky130A library, and ran its own version of the include generator through ngspice at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - C1
     - Centres first with edge midpoints only where a centre misses or the slopes differ by 2 would write an arc edge outside the bound. On 10 ps × (9 + x² - y²) over a grid of 1, 2 and 3 every slope ratio is 1.67 and every centre matches, yet the edge midpoint (1.5, 3) is 11 % off, and the direct-run points at thirds of both axes cancel too.
     - Serious
     - Fixed. An edge midpoint is also probed where the change of slope along its grid line predicts a midpoint error above half the aim, and on every axis of two points (*Characterisation method*, Refinement).
     - The cancelling-curvatures test in refine.rs, the tests of ``curved`` just inside and just past half the aim, and ``zone-drift grids`` on the CI sample (*Characterisation cost*)
   * - C2
     - The final pass was one batch of midpoints and centres. With the edges after the centres, one batch would leave the edges of the intervals just made unprobed.
     - Moderate
     - Fixed. The final pass is a centres batch and an edges batch, and adds nothing.
     - The final-pass tests in refine.rs
   * - C3
     - One include per section cannot tell apart the kit library and the edited copy that the model case of ``make drift`` uses in the same command, and the drift command has no spec to make it from.
     - Moderate
     - Fixed. The setup owns its includes, named by section and the digest of the library path and the include text, and a drift chain makes its own from the recorded library and drivers.
     - The model case of ``make drift`` (``--expect models --expect-files continuous/parameters_fet_tt.spice``)
   * - C4
     - Timing lines in decks/bench.sp would change every key and break a drift chain that renders the recorded templates of an older run.
     - Moderate
     - Fixed. The runner writes the two ``rusage`` lines around the fragments, outside the template, so the deck field and the golden digests are unchanged.
     - ``rendered_decks_match_their_golden_digests`` and the timing tests in measure.rs
   * - C5
     - Records without an include version, or with another, would not read or would be refused for the wrong reason.
     - Moderate
     - Fixed. The version is a line of the model field, kept among the model files of the record, and the new cost figures of a cell read as 0 from an older record, so older records read as before. A chain loads the whole library for a record without the line and names both versions where they differ.
     - ``another_include_version_is_named_with_both_versions``, ``a_cost_recorded_before_the_roles_reads_and_the_bench_refuses_it`` and ``with_the_include_a_corner_moves_the_corner_field_alone``
   * - C6
     - The cost was summed field by field at four merge sites, and counting points by role needed to know which point each job simulated.
     - Moderate
     - Fixed. ``Ran::add_cost`` sums every figure at each site, and a job returns which of its points it simulated.
     - ``a_split_job_puts_outcomes_back_in_point_order`` and the bench tests in record.rs
   * - C7
     - "Every .param card" and "other dot cards" could be read as moving parameters out of subcircuits, copying ``.include`` cards or reading every section.
     - Minor
     - Fixed. Cards inside a subcircuit stay with it, ``.include`` and ``.lib`` are followed depth first by section, and names match whatever their case.
     - The tests of include.rs on tests/cases/include/ and ``the_include_prints_what_the_whole_library_prints``
   * - C8
     - A zero total would give 0/0, a build that counts CPU time prints another label, and the pool took the whole CPU of the pins job as its model load.
     - Minor
     - Fixed. A zero total fails, both labels are read, and the pool learns the load from the timing line. A timing failure after the points have been stored does not repeat on a rerun, which takes them from the cache.
     - ``missing_or_garbled_timing_fails`` and ``per_point_takes_off_the_load_of_each_job``

Findings of the review of the plan for the gate cells
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - K1
     - Two benches of one gate would share the pins and batch folders of their cell, and a job empties its folder first, so one bench's job would delete the other's decks while ngspice ran them.
     - Serious
     - Fixed. Every job folder and label of a gate's bench carries its input (``pins_A``, ``batch3_B``, ``zd_nand2_2_B`` under the check and reconcile folders).
     - ``a_gate_bench_holds_its_other_input_through_the_enable_source`` (bench names and tags), and run b2a1570fd056 of spec/own-ci.toml, whose two benches of each gate ran at once
   * - K2
     - The direct-run check refused a second combinational group on one output, and ran every group of a cell on one bench, so a NAND's B table would have been checked on A's run, which it can pass.
     - Serious
     - Fixed. A gate is planned per timing group, each on the bench of its related pin with the other input and the sense taken from Y's function in the library, and on-resistance is looked up by bench name (``CELL/PIN``).
     - ``each_input_of_a_gate_gets_its_own_bench``, ``a_gate_takes_its_measured_resistance_by_bench_name``, ``gate_groups_that_cannot_be_simulated_are_errors``
   * - K3
     - The direct-run check, first-index, reconcile and the list of absent cells looked cells up among the spec's drivers only, so a gate's library would have failed, or been skipped silently.
     - Serious
     - Fixed. Each looks a cell up among the drivers and the gates, and absent gates are listed.
     - ``a_gate_index_on_the_first_load_passes``, ``a_gate_that_cannot_be_planned_fails``
   * - K4
     - Three places took pin Z with an expect once a reading had been made, and would have panicked inside a characterisation thread on a gate.
     - Moderate
     - Fixed. Each names the output it needs and fails with a message when the cell lacks it.
     - ``a_gate_with_a_broken_y_fails``, ``a_gate_that_cannot_be_read_fails``
   * - K5
     - An item of signoff's arcs check on a gate (``delay/B-Y/rise``) did not parse, which made reconcile and prune refuse the whole report, the drivers' items included.
     - Serious
     - Fixed. An item names its output, Z or Y, and prune finds the group on that output.
     - ``a_gate_arc_ends_on_y``, ``a_gate_item_finds_the_group_of_its_input_on_y``
   * - K6
     - Y has no capacitance, so both of reconcile's runs of a gate item are one point and its explanation would rest on two 5 % tests around one figure, which can waive a table 10 % from signoff.
     - Serious
     - Fixed. An item whose output has no capacitance of its own is never explained, so prune removes its arc edge in the second pass.
     - ``a_load_without_own_capacitance_explains_nothing``
   * - K7
     - Left-out arcs, the misses CSV and pending's written groups knew cell, corner, kind and edge only, so misses of a gate's two inputs would merge and a pending row could not name them.
     - Moderate
     - Fixed. A gate's arc carries its related pin (``combinational/B`` in the CSV, ``CELL/CORNER/combinational/B/rise`` as a key), and pending matches a row on that pin.
     - ``a_gate_arc_names_its_input``, ``a_gate_miss_reads_back_with_its_input``, ``a_gate_arc_is_held_only_by_the_group_of_its_input``, ``removed_csv_names_the_input_of_a_gate_arc``
   * - K8
     - New fields would make records written before the gates unreadable under deny_unknown_fields, or change their bytes.
     - Moderate
     - Fixed. The arc index's pin is optional and left out where it is empty, and the driver records gained no field, so the sample's run keeps its name a9f295c732b0.
     - ``make ci-own`` at the head gives the sample run a9f295c732b0, as before the gates
   * - K9
     - The drift differ would pair a gate by name and rebuild one bench of it, or fail on its pin figures.
     - Moderate
     - A gate is listed as not compared, and a run on a frozen grid refuses a spec with gates. The drift of gates is not built (``zd:unbuilt:gate_drift``).
     - ``a_gate_is_listed_as_not_compared_and_the_driver_is_paired``
   * - K10
     - The generated model include and the bin check read the drivers' netlists only, so a gate with a device that no driver uses would find no model.
     - Moderate
     - Fixed. Both take every cell of the spec.
     - Run b2a1570fd056, whose gates load the include of the own spec
   * - K11
     - The planned key test asserted that a driver's keys differ before and after, and the golden digests cover only the test driver.
     - Moderate
     - Fixed. A test pins the keys of zd_einvp_4 built through the spec's path to the digests taken before the gates.
     - ``an_own_driver_keys_as_it_did_before_the_gates``; spec/ci.toml still gives run 825c3ea980f3 from the cache
   * - K12
     - The port rule would have refused Y, a spec of gates alone was refused, and a name could be used by a driver and a gate.
     - Minor
     - Fixed. Ports other than the inputs and Y must be supplies, Y must be present, a spec may hold gates alone, and names are unique over both tables.
     - ``a_gates_only_spec_reads``, ``a_gate_port_outside_the_function_fails``, ``a_gate_without_y_fails``, ``a_name_of_a_driver_or_of_another_gate_fails``
   * - K13
     - The key of a pins job would have rendered the enable and Z capacitance decks that a gate never runs.
     - Minor
     - Fixed. The pins points follow the bench, so a gate's bench measures its own input alone, at one side level where it has no other input.
     - ``a_gate_bench_measures_its_own_input_alone``
   * - K14
     - A test that swaps the A and B tables of a NAND can pass, because the two can lie within 5 % or 2 ps of each other.
     - Minor
     - The direct-run tests use a related pin outside the function and a wrong sense instead.
     - ``gate_groups_that_cannot_be_simulated_are_errors``

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 50

   * - Case
     - Description
     - Held
     - Status
   * - 1
     - Drift blames deck text.
     - Taken as a rule for the drift part and built
     - Built. Deck text is compared before the derived values are filled in, and each chain state measures the pins again. Covered by ``a_model_change_that_raises_the_pull_is_counted_under_the_models`` and the model run of ``make drift``.
   * - 2
     - CI configurations keep the pending list from ever being empty.
     - Yes
     - Fixed. CI characterises the anchors at all five corners and runs signoff/kit.toml whole. The kit-ci configuration and its rows are gone.
   * - 3
     - Disable transition tables would hold the RC of the pull.
     - Taken as a rule for the disable arcs
     - Fixed. Disable transitions are scalar 0 and the writer refuses any other (unit test ``disable_transitions_are_scalar_zero``). The slew test of D1 shows that the slew of Z comes from the driving arcs.
   * - 4
     - A pending row for one failing arc passes CI while the arc stays in the library.
     - Yes
     - Fixed. ``zone-drift pending`` in the ``checks`` stage fails such a row (*Sign-off*, Pending list), and its unit tests cover each rule just inside and just past.
   * - 5
     - Bounce window too short.
     - Taken as a rule for the noise margin
     - Not built yet (``zd:unbuilt:noise_margin``). The spec must refuse a ``window_ns`` shorter than the least window from line delay, reflection and edge time, with a test just below the limit.
