Review findings
===============

This table records each finding raised against zone-drift and where it stands in the current build.
Findings R1 to R12 come from the design review of the architecture and D1 to D7 from its second round.
Findings P1 to P4 come from the review of the first slice's plan, which was made before the bench was built, and cases 1 to 5 from the second reading of the plan.
Findings Q1 to Q8 come from the review of the plan for the five corners, and S1 and S2 from the review of the change to the largest step.
Findings F1 to F16 come from the review of the plan for the point cache, the run records and the safe stop.
Findings T1 to T5 come from the review of the plan for the three_state_disable arcs.
Findings G1 to G9 come from the review of the plan for the drift report, the reltol study and the histograms.
Where a part is not built yet, the table names the row of the signoff pending list that carries it.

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
     - The model digest followed only the files that the corner's own section reaches, for example parameters_fet_tt.spice and corners/tt.spice for tt. With the corner field dropped from the key, tt and ss points still got different keys, so the dropped-corner fault went unnoticed and a tt to ss drift was blamed on the model files.
     - Serious
     - Fixed. The model field of the point key digests every file that any section of the model library reaches through ``.lib`` and ``.include`` (194 files of the sky130A library), and the corner field holds the section name, temperature and supply.
     - Unit tests ``points_that_differ_only_in_corner_get_different_keys`` and ``one_byte_in_a_file_of_section_b_changes_its_digest_only`` (models) and ``a_byte_that_only_another_section_reaches_changes_the_key``, the fault "cache key drops the corner" in signoff/kit.toml, and the corner run of ``make drift`` (einvp_1 from tt_025C_1v80 to ff_n40C_1v95), whose every entry has the corner as its single cause (``--expect corner``).
   * - R2
     - OpenSTA adds the driver's own pin capacitance to the net (``report_net`` on an unloaded einvn_4 gives 0.00468 pF), so a bench load equal to the index counts Z capacitance twice. The einvn_4 enable rise then gains about 4.3 ps per fF, and the einvp_1 rise about 26 ps on 85 ps.
     - Serious
     - Fixed by the per-edge load convention described under `Load convention and signoff`_.
     - Integration test ``enable_arc_counts_z_capacitance_once``, the OpenSTA check of per-edge pin capacitance, and the reconciliation with signoff (``tool:`` rows and ``zone-drift reconcile`` in every CI run). The timed-path check is not built yet (``zd:unbuilt:timed_paths``).
   * - R3
     - einvp_1 at ss_100C_1v60 pulls up through about 13 kohm, so a fixed 100 kohm pull holds Z at 1.41 V, 12 % below vdd. The 5 % hold check would then stop every disable point.
     - Serious
     - Fixed. The pull is ``disable.pull_ratio`` (25) times the on-resistance that holds Z, measured in the pins job of the same cell and corner, and every disable point fails when its held level lies more than 5 % of vdd from the rail or more than a quarter off the divider's distance. The end time follows the pull's RC.
     - Integration test ``derived_pull_holds_where_a_fixed_pull_fails`` (einvp_1 at ss_100C_1v60: 100 kohm holds Z 11.4 % off the rail, 17 times the on-resistance 5.05 %, 17.5 times 4.90 %, 25 times 3.43 %), unit tests ``held_level_just_inside_and_past_five_percent_on_both_rails`` and ``held_level_must_follow_the_divider_within_a_quarter``, and the einvp_1 disable tables at ss in CI
   * - R4
     - With one key per job, adding one row changed the deck text, so 162 points were simulated again for 25 new ones. A midpoint added only at reltol 1e-4 had no base value, and its change was blamed on the deck text.
     - Serious
     - Fixed. Each point has its own key, whose deck text is the point's fragment rendered at index 0, so neither its neighbours nor its place in a job enter it. A job takes its stored points and simulates the rest. Drift and reltol runs take the base run's final index with refinement off (``run --index``).
     - Unit tests ``second_round_asks_only_new_points`` and ``the_job_index_does_not_enter_the_key``, and the integration test ``stored_points_are_taken_and_garbled_entries_simulated_again``, in which a job of points A and B followed by A, B and C simulates only C; the reltol study of ``make drift`` on the frozen start grid.
   * - R5
     - Thirty cell-corners at 105 to 176 s each, with model loads and a full reltol repeat on top, came to 75 to 125 minutes on 2 cores. An einvn_4 point costs 3.6 times an inv_1 point.
     - Serious
     - One ngspice process for each refinement batch of a cell and corner, one pool for the whole run, the largest-step rule below, autostop on every transient, a ramp check that ends at the input's delay threshold, and plots destroyed after each point.
     - ``make test`` prints the time of every stage and the run prints the core-seconds of every cell and corner. The figures are under `Figures of the CI run`_.
   * - R6
     - Successive ladder delays of 385.8, 385.1 and 384.7 ps differ by 0.7 and 0.4 ps, and a move of only 0.07 ps flips the 1/3 to 2/3 halving test. That move lies far inside the 1 % reltol allowance, so the test judged numerical noise.
     - Serious
     - Not built.
     - Not built yet (``zd:unbuilt:ladder_study``)
   * - R7
     - The anchor cells give no inverter for the active-high enable of ``$_TBUF_``, so the bus design could not be mapped. ``write_spice`` wrote 3 nodes per blackbox against subcircuits with 7 ports, so the mapped netlist could not be simulated either.
     - Serious
     - Not built.
     - Not built yet (``zd:unbuilt:mapping``)
   * - R8
     - The signoff configurations named 70 cell-corners while CI built only 30. Every corner without a library needs a pending row, and a full build must remove those rows again.
     - Serious
     - CI runs signoff/kit.toml whole, with a library for every corner whose kit medians pass. The first slice's kit-ci configuration and its rows are gone. The own and 5 V sets are not built.
     - Stage ``signoff`` of ``make test``, and the pending gate, which fails a corner row for a corner whose medians pass
   * - R9
     - A KLU build and a Sparse build of ngspice 45 print the same version line. A .spiceinit in HOME or in the run folder was not keyed either.
     - Minor
     - Fixed. The ngspice field holds the whole ``ngspice -v`` output and the SHA-256 of the binary found on PATH, of its spinit and of the .spiceinit that each job writes. Jobs start ngspice with HOME set to their folder and without SPICE_USERINIT_DIR, SPICE_SCRIPTS and SPICE_LIB_DIR, so the spinit is always the one under the binary's compiled-in data folder.
     - Unit tests ``each_field_alone_changes_the_key`` (a changed version text and a changed .spiceinit each change only the ngspice field) and ``spiceinit_text_changes_only_its_own_digest`` (identity)
   * - R10
     - With refinement at half the accuracy bound, a centre error of 2.49 % passes, yet it can mean 4.7 % at a bend near an interval end and 5.7 % after a 1 % reltol move.
     - Minor
     - Built. A probe misses when \|probe - bilinear\| exceeds the larger of 2 % of \|probe\| and 0.8 ps. Quarter points are probed where neighbouring slopes differ by a ratio of more than 2.
     - Unit tests ``tolerance_edges``, ``percent_threshold`` and ``absolute_threshold_on_any_quantity`` (cases just past and just inside each limit), and ``missed_quarter_adds_quarter_point``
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

Largest time step
~~~~~~~~~~~~~~~~~

The largest transient step of an arc point is a tenth of the expected output edge, 1.4 times the measured on-resistance of the edge times the point's own load index, rounded down to 0.5, 1, 2, 5, 10 or 20 ps.
A step set by the input ramp alone is too coarse for a fast output edge.
The table gives the output slew of the ebufn_2 combinational fall arc at an index of 3.35 fF, measured for the first slice.
The 20 ps step reads 37 % high against the 1 ps step, and setting trtol=0.1 instead still left 4 %.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Largest step
     - Output slew (ps)
   * - 20 ps
     - 27.5
   * - 5 ps
     - 20.4
   * - 2 ps
     - 20.19
   * - 1 ps
     - 20.2

The plan's rule took the shorter of the expected edge and the input's 20 to 80 % time.
The input term was dropped (finding S1), because the two corners of the PWL ramp are breakpoints, at which ngspice cuts the step to a tenth of the ramp and then lets it grow, so the input's crossings lie on the straight ramp between time points.
A stimulus other than a straight PWL ramp would need the input term again.
On einvn_4 at tt_025C_1v80 the first batch cost 90 ms a point at a 10 ps input under the old rule and 26 ms under the new one.
The review ran all 176 einvn_4 points whose step changes (inputs of 10 to 160 ps, indices of 6.2 to 255.7 fF) against a 0.25 ps step.
The worst delay error was -0.383 % (A to Z rise, 20 ps input, 75.7 fF, step 2 to 20 ps) and the worst slew error +0.195 %, inside the aim and below the 1 % that reltol may move an arc.

.. list-table:: Errors against a 0.25 ps step at a 10 ps input, einvn_4 at tt_025C_1v80 (delay, then slew)
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Arc, edge, index
     - Expected edge
     - Step taken
     - 1 ps
     - 5 ps
     - 10 ps
   * - A-Z rise, 51.7 fF
     - 179 ps
     - 10 ps
     - -0.003 %, +0.004 %
     - -0.060 %, +0.010 %
     - -0.188 %, +0.038 %
   * - A-Z fall, 51.7 fF
     - 58 ps
     - 5 ps
     - -0.011 %, +0.006 %
     - -0.165 %, +0.089 %
     - -0.288 %, +0.125 %
   * - TE_B-Z fall, 51.7 fF
     - 58 ps
     - 5 ps
     - +0.001 %, +0.005 %
     - -0.203 %, +0.104 %
     - -0.752 %, +0.151 %
   * - TE_B-Z fall, 255.7 fF
     - 286 ps
     - 20 ps
     - -0.000 %, +0.000 %
     - -0.066 %, +0.003 %
     - -0.245 %, +0.006 %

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
     - Fixed. ``zone-drift slew-test`` runs OpenSTA on every written library with a path from the data pin through Z into a second instance of the cell, and expects at Z the larger of the combinational and three_state_enable transitions at the applied slews and load, then the combinational value after ``set_disable_timing`` on the enable arcs. A disable arc counts as the 0 it must give, so a larger disable transition shows as a miss. The part of D1 that concerns timed paths stands with ``zd:unbuilt:timed_paths`` (T3).
     - The ``checks`` stage of ``make test`` on every library (60 items on the 15 cells and corners of the CI sample), the integration tests ``sample_library_passes`` and ``disable_transition_above_zero_fails_on_its_edge`` (a patched copy of tests/cases/liberty/sample.lib whose disable rise_transition is twice the library's largest transition fails on the rise edge only), and the unit tests ``greatest_takes_the_larger_in_either_order`` and ``tolerance_just_inside_and_just_past``
   * - D2
     - The kit's einvn_4 timing tables start at 0.0051797 pF, which is 0.0005 pF plus its Z capacitance of 0.00468 pF, so there is no index offset against the kit. A bench that forgot to take Z's capacitance off would still agree with signoff and stay under the median bound.
     - Serious
     - The load index of each table is Z's capacitance for its own edge plus the spec's load, and ``zone-drift first-index`` checks every written library for it. The measured Z capacitance is compared with the kit's pin value under `Load convention and signoff`_.
     - ``zone-drift first-index`` in the ``prune`` stage on every library, and its unit tests (``index_on_the_larger_capacitance_fails``, ``z_counted_twice_fails``, ``swapped_edges_fail``, ``tolerance_just_inside_and_just_past``)
   * - D3
     - A step taken from neighbouring results has no neighbours in the first round and ties each key to other points, so a first-round point would change its step, and its key, once neighbours exist.
     - Serious
     - The step comes from the measured on-resistance of the edge and the point's own load index, on a fixed ladder, and the run sizes nothing else from other points. The input term was later dropped (S1).
     - Unit tests ``step_rounds_down_to_the_ladder``, ``step_follows_the_expected_output_edge``, ``step_ignores_the_input_ramp`` and ``a_point_renders_alike_whatever_its_neighbours``. The cached re-run that simulates nothing belongs to the cache (``zd:unbuilt:cache``).
   * - D4
     - The 60 core-second target could not be met, and splitting a round over 8 processes cost 78 core-seconds against 36 unsplit, so 41 cell-corners at the measured 211 core-seconds passed 60 minutes on 2 cores.
     - Serious
     - Target 100 core-seconds for each tri-state cell and corner, printed by every run. One pool for the run, and a round is split only when nothing else waits and each piece gets three model loads of work.
     - Unit tests of the split rule (``no_split_without_estimates_or_with_waiting_work``, ``each_piece_keeps_three_model_loads_of_work``, ``dealing_keeps_every_point_once_in_order``), the cost table of every run, and ``make bench``. The target is not met yet (``zd:budget:characterisation``).
   * - D5
     - An arc kept up to the bound can fail at signoff's bend probe, because a bend a quarter into an interval has 1.5 times the centre error, and nothing removed such an arc after writing.
     - Serious
     - An arc edge is left out when a probe or a direct-run point misses the bound. After signoff's first pass, ``zone-drift prune`` removes every arc whose failed item reconciliation does not explain, lists it, and signoff runs again on the pruned libraries.
     - Unit test ``unexplained_bend_item_removes_its_arc_edge`` with the other prune tests, and the stages ``first-pass``, ``prune`` and ``signoff`` of ``make test``
   * - D6
     - Two CI paragraphs of the plan disagreed, figures were given twice with different values, and the direct-run check would have compared the scalar disable transitions with an RC edge.
     - Minor
     - One CI description in the README, each figure once. The direct-run check compares the disable delay tables and never their scalar transitions.
     - Reading the plan and the README, and the unit test ``groups_that_cannot_be_simulated_are_errors``, in which a disable group with transition tables is refused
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
     - Z capacitance and on-resistance were charge divided by the corner's own vdd. With the corner field dropped from the key, the ss pins points took the tt entries but still gave 1.611 fF against 1.432 fF and 8.50 kohm against 9.56 kohm, so every ss arc point got its own load and step, was simulated at ss, and the fault passed signoff.
     - Serious
     - Fixed. Capacitance is the charge over the swing that ngspice read back for the ramped source, and the on-resistance takes half the swing of the sweep as read back, so every derived value follows from the records alone.
     - The fault entry "cache key drops the corner" in signoff/kit.toml and the integration test ``enable_arc_counts_z_capacitance_once``, which reads pin capacitance the same way
   * - F2
     - All commands on one build folder shared build/work/CORNER/CELL/JOB. A second command that differs only in options could rewrite header.sp between the first command's write and its ngspice's read, and the first command then stored results of the other options under its own keys.
     - Serious
     - Fixed. Each command runs its jobs under build/work/PID, and folders and temporary cache files of commands that no longer run are removed when a command starts. A live command's files are left alone.
     - The unit tests ``ngspice_checks_the_tiny_library`` and ``ngspice_reconciles_a_tiny_case``, which find their decks under the command's own folder. No test runs two commands at once.
   * - F3
     - The run record held only the digest of each key field, and the deck text includes the derived load and step, so a drift report could not tell a model change that moved the Z capacitance from an edit of the deck.
     - Serious
     - Fixed. Each point of the record carries the digest of its deck before the derived values are filled in and its derived values, and the record holds the templates, the drivers' subcircuit texts and the other inputs that rebuild the decks of a chain state (finding G1 adds the pins decks and the derivation version).
     - Unit test ``a_model_change_that_raises_the_pull_is_counted_under_the_models``; the model run of ``make drift``, attributed to the models alone.
   * - F4
     - A Ctrl-C at the terminal reached every ngspice of the process group, so jobs failed and the main thread went on writing fragments and the run report while the signal thread exited.
     - Minor
     - Fixed. ngspice starts in a process group of its own, so a stop decides what ends. Output files, cache entries, the run record and the merged libraries are written under the stop's lock, and the run record, the SET.last file and the libraries by temporary file and rename.
     - Integration test ``a_stopped_run_leaves_no_ngspice_and_its_finished_points_serve_the_next`` (SIGTERM to zone-drift alone, then a run that takes the pins from the cache and a third that simulates nothing). No test sends SIGINT to the whole process group.
   * - F5
     - A stored entry is never read again through the current measurement code, so a later change to how values are read from ngspice's output leaves old entries in use.
     - Minor
     - Partly fixed. Each entry carries a version, and an entry of another version is reported and simulated again. Nothing raises the version when that code changes, and no test enforces it.
     - Unit test of the lookup through ``stored_points_are_taken_and_garbled_entries_simulated_again`` (garbled entries). The version rule has no test.
   * - F6
     - A job that waited for another job's point found nothing when that job failed, and two jobs with overlapping keys could wait for each other.
     - Minor
     - Fixed. A job claims only the points that no other job runs, simulates them, releases its claims and only then waits. After a wait it looks in the store again and claims whatever is still missing.
     - Read through in the code; the in-run duplicates of one job are covered by ``stored_points_are_taken_and_garbled_entries_simulated_again``. No test makes a claimant fail.
   * - F7
     - Storing each point as it ends skipped the checks of the whole output, such as an error line before the first point or a complaint between points.
     - Minor
     - Fixed. Text outside the points is checked as the read of the whole output would check it, and after the first such text no point of the job is stored early. Points are then stored from the whole output only if it reads.
     - Unit test ``output_is_copied_and_points_counted_at_their_end_markers`` (the text between points) and the measure tests of stray lines
   * - F8
     - The run name is the digest of the point keys alone, so the same spec run as another set, or after a change to the Liberty writer only, overwrites the record of the same name.
     - Minor
     - The name stays as the specification defines it. The merge takes ``--set`` and refuses a record of another set, and checks the digest of every fragment that it takes.
     - Unit tests ``records_of_two_sets_do_not_merge`` and ``a_changed_or_missing_fragment_fails``
   * - F9
     - The fault build's first run rewrites kit.last, and absolute paths in a record would make signoff's copy read the real tree.
     - Minor
     - Fixed. Both fault targets save the base run's name before their runs, and the records hold the paths as given (relative for the build folder).
     - The two [[fault]] entries of signoff/kit.toml
   * - F10
     - Thresholds and slew derate of the corner's own kit header enter the deck text, while the corner field holds only section, temperature and supply, so a corner with a header of other thresholds would split a corner change over two fields.
     - Minor
     - Fixed by refusing such a spec. Every corner's header must have the thresholds and derate of kit.header, and the run stops before any simulation otherwise.
     - Integration test ``a_corner_header_of_other_thresholds_stops_the_run_before_any_simulation`` and unit test ``every_threshold_and_the_derate_count_in_measures``
   * - F11
     - The source of the list of option names was not stated, and ngspice takes front-end options such as klu, sparse and savecurrents on .option too.
     - Minor
     - Fixed. The list holds the settable entries of the circuit options table and the options of the front end, and the source names the manual's section on simulator variables.
     - Unit tests of the spec on unknown names, ``reltoll``, flags with values and every listed name
   * - F12
     - The job inherited SPICE_SCRIPTS and SPICE_LIB_DIR, so the spinit that ngspice read could differ from the one that was digested. The code models that spinit loads are not digested.
     - Minor
     - Fixed for the spinit. Jobs remove both variables, and the identity takes the spinit under the compiled-in data folder. The code models are not digested, because no deck uses XSPICE devices.
     - Unit tests of the identity (spinit found, compiled-in folder against ngspice's own search path)
   * - F13
     - A point taken from the cache counted as simulated in the run's figures and in what the pool learns of the cost per point.
     - Minor
     - Fixed for the figures. A job reports its simulated points apart from those taken, and the pool learns from simulated points only. When every pins point comes from the cache the pool has no model-load figure and splits no job.
     - Integration test ``stored_points_are_taken_and_garbled_entries_simulated_again``
   * - F14
     - Libraries of corners that the merged records do not name stayed in build/lib/SET and reached prune and the pending gate through the Makefile's wildcard.
     - Minor
     - Fixed. The merge removes the library folder of every corner that no record names.
     - Unit test ``a_corner_that_no_record_names_leaves_the_libraries``
   * - F15
     - Removing repeated keys from the record would drop a point of a second cell or corner with the same key.
     - Minor
     - Fixed. The record holds one row per cell, corner and key.
     - Read through in the code
   * - F16
     - The plan left out the one Liberty grammar of the header and library readers and the R1, R4 and R9 rows of this table.
     - Minor
     - Fixed. Both readers interpret the tree of one nom grammar, and the three rows name their tests.
     - The tests of the Liberty grammar and of both readers on the kit headers and the library cases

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
     - The first pass runs a configuration whose name no pending row covers, so the load-convention items and a corner that misses its median make signoff exit 1, and make would stop before the medians were taken.
     - Serious
     - The ``first-pass`` stage accepts exit 1 and fails on any other. Reconcile then fails unless the report's arcs check ran.
     - Stage ``first-pass`` and the reconcile test ``arcs_check_that_did_not_run_is_refused``
   * - Q2
     - In the second run every failed arcs item is pending, so signoff gives the arcs check the status open, and a reconcile that accepted only pass and fail would stop a good run.
     - Serious
     - Reconcile accepts pass, fail and open, and refuses error, n/a, any other status and a missing arcs check.
     - Unit tests ``arcs_check_that_judged_its_items_is_taken`` and ``arcs_check_that_did_not_run_is_refused``
   * - Q3
     - Medians taken before prune can pass a corner that the pruned library then fails in signoff's reference check, or leave out a corner that would pass once pruned, and no committed state satisfies both checks.
     - Serious
     - ``zone-drift medians`` runs after prune and leaves out the reference rows of the removed arcs.
     - Unit test ``rows_of_removed_arcs_are_left_out`` and the stage order of ``make test``
   * - Q4
     - The einvn polarity fault makes the direct-run check hold TE_B at the level that the patched three_state calls enabling, so Z never crosses, the measure fails, the run stops and signoff's faults check sees a failed build, which is no catch.
     - Serious
     - The direct-run check runs its job leniently: a measure that ngspice cannot take fails its comparison, the arc edge is left out, and the run writes the library, whose logic signoff still judges.
     - Unit tests ``lenient_check_keeps_the_failed_measure_with_its_point`` and ``lenient_check_still_fails_a_missing_measure``, and signoff's faults check in every CI run (the patched build leaves all four einvn_4 arc edges out and signoff's logic check catches the inverted three_state)
   * - Q5
     - The run sizes a point's step from the measured on-resistance, while check and reconcile took it from the slope of the transition table, so the direct check could simulate a deck other than the grid's.
     - Minor
     - The direct-run check inside the run takes the measured on-resistance of each edge. ``check-arcs`` and ``reconcile``, which read only a library, still take the slope.
     - The direct-run check of every run. Reconcile on the slope remains a known difference.
   * - Q6
     - A tool: row for an arc that prune removed stays on the list unnoticed, because the gate returned early for an item absent from the libraries.
     - Minor
     - The gate fails every tool: row whose item no reconciled CSV explains, present or absent.
     - Unit test ``tool_row_of_an_absent_item_still_needs_reconciliation``
   * - Q7
     - The plan did not delete kit-ci.toml, its stage or its rows, so its rows would be judged against a reconciliation that no longer lists them.
     - Minor
     - kit-ci.toml, the ``signoff-ci`` stage and every kit-ci row are removed.
     - Reading the Makefile and signoff/pending
   * - Q8
     - ``make bench`` did not exist, and nothing checks the budget row.
     - Minor
     - ``make bench`` prints the cost table and the wall time. The budget row carries the figures of the measured runs and is not gated, because core-seconds follow the load on the machine and a CI gate on them would pass or fail by chance.
     - ``make bench``
   * - S1
     - The architecture and D3 say the step follows the input ramp as well, which the changed rule no longer does.
     - Minor
     - This record and the README state the rule and the reason, and that the input term must come back for any stimulus other than a straight PWL ramp.
     - Reading the README
   * - S2
     - The evidence gave a 5 ps step for A to Z rise at 51.7 fF, where 1.4 times 2.47 kohm times 51.7 fF is 179 ps, which gives 10 ps.
     - Minor
     - Corrected in the table under `Largest time step`_.
     - The review's run of all 176 changed points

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
     - Charge (``zd_q``) is measured by a control-mode ``meas`` command after the transient. ``zd_hold``, a find at the end of the charge window, keeps the transient running to that time. ngspice itself disables autostop for the whole deck when an integ ``.meas`` card exists.
     - Integration tests ``ideal_capacitors_read_back`` and ``second_ideal_value_reads_back``, which read ideal capacitors on Z and A back through the charge measure within 1 %
   * - P2
     - The echo alone cannot catch a fragment whose ``alterparam`` did not take. A wrong edge would give a plausible ``cell_rise`` inside ``cell_fall``.
     - Serious
     - Every point reads back the PWL levels of all three sources, the full-swing time of the ramp and the load capacitor as ngspice holds them. The parser compares each with the request (relative 1e-5), and the job compares the measured input 20 to 80 % time with the requested transition (relative 1e-4).
     - Unit tests ``readback_tolerance``, ``missing_readback_fails``, ``garbled_readback_fails`` and ``unequal_duplicate_readback_fails``, and the read-back of every point in every run
   * - P3
     - One fixture capacitor cannot subtract rise and fall capacitances that differ, and it puts negative capacitance on Z wherever signoff's load is below Z's capacitance.
     - Minor
     - No fixture is used. Items that fail only through the load convention stand as ``tool:`` rows, and the own reconciliation check stands in for them.
     - The fixture attempt below, in which the logic check at 2 fF confirmed the case
   * - P4
     - Negative delays need \|probe\| in the percentage test.
     - Minor
     - The refiner takes \|probe\| in its tolerance.
     - Unit test ``negative_delays_take_the_percentage_of_their_magnitude``, with a probe of -100 ps just inside and just past 2 ps on both sides

Findings of the review of the disable-arc plan
----------------------------------------------

The reviewer ran the prototype disable bench on ngspice 45 for every anchor at every corner and both edges.
At a pull of 25 times the on-resistance the held level lay 3.45 to 3.52 % of vdd off its rail, 0.90 to 0.92 of the divider's distance, and the hand check agreed with the bench within 0.85 % at the first transition.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - T1
     - The plan gave no test for R3, and put the 5 % boundary at the divider's ratio of 19. The device is stiffer near the rail than over the on-resistance sweep, so the held drop is only 0.90 of the divider's, and a case built from the divider (18.5 times, 5.13 % by the divider) still holds at about 4.65 %.
     - Serious
     - Fixed. The simulated cases take the pull directly: 17 times the on-resistance of einvp_1 at ss_100C_1v60 holds Z 5.05 % off the rail and fails, 17.5 times holds it at 4.90 % and passes. The unit cases sit at 4.99 and 5.01 % on both rails and just inside and past the divider band. The spec reader keeps the ratio between 20 and 100.
     - ``derived_pull_holds_where_a_fixed_pull_fails``, ``held_level_just_inside_and_past_five_percent_on_both_rails``, ``held_level_must_follow_the_divider_within_a_quarter``, ``pull_ratio_just_past_each_limit``
   * - T2
     - A disable transition patched to 1 ns would not show at Z where the driving arcs are slower. einvp_1 into einvp_1 at ss with 0.5 ns inputs and 0.06 pF gives 1.9938 ns at Z with and without the patch.
     - Minor
     - Fixed. The patched copy takes twice the largest transition of the library, the test applies no extra load, and it expects OpenSTA to report the patched value on the patched edge.
     - ``disable_transition_above_zero_fails_on_its_edge``
   * - T3
     - D1 also asks that timed paths give the enable ports the slew of the ngspice run.
     - Minor
     - Not built. The rule stands in the reason of ``zd:unbuilt:timed_paths``.
     - Not built yet
   * - T4
     - The library did not record the disable bench, so ``check-arcs`` with the default spec would judge a library made with a pull ratio of 50 against a bench of 25 (einvp_1 at ss, 1 to Z: 5.97 ns against 3.12 ns).
     - Minor
     - Fixed. Each library records ``zd_disable_pull_ratio`` and ``zd_disable_change_pct``, declared with ``define``, which OpenSTA and Yosys read without a warning. The direct-run check takes the bench from the library and fails a library with disable arcs that records none. A standalone ``check-arcs`` measures the on-resistance again for the pull.
     - ``a_library_with_disable_arcs_must_record_its_bench``, ``disable_bench_reads_back_whole_or_fails``
   * - T5
     - The pulls span 13 to 330 kohm, because the pull-downs are 0.5 to 5.3 kohm, not the 100 to 400 kohm of the plan. The step rule then falls below the ladder (einvn_4 at ff_n40C_1v95, 0 to Z at the first load: 0.68 ps at a 10 % change, 0.14 ps at 2 %).
     - Minor
     - Fixed. The ladder's 0.5 ps is the least step, and the README gives the measured pulls.
     - ``step_and_stop_follow_the_pull``

Findings of the review of the drift plan
----------------------------------------

The reviewer worked the plan by reading the landed code and ran one ngspice case (G4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Case
     - Severity
     - Fix, or the reason there is none yet
     - Covered by
   * - G1
     - An arc point's symbolic deck held only the bench, its fragment and the netlist, so an edit of the resistance deck that raised the on-resistance 5 % beside a reltol change was credited to the options alone, although every disable pull moved with it. A change of the step, stop or pull rules changed no field at all.
     - Serious
     - The deck field of an arc point adds the digest of its cell's pins decks and the version of the derivation rules, which a test pins. An entry that moves while no field differs is given as unexplained and fails the command.
     - Unit tests ``derived_values_leave_the_template_and_spec_values_enter_it``, ``derived_values_are_pinned_to_their_derivation_version``, ``pin_figures_are_pinned_to_their_derivation_version`` and ``a_move_without_a_differing_field_is_unexplained``; the control run of ``make drift`` (``--expect none``).
   * - G2
     - The new side was computed from whatever the machine held at the time of the report, so after a model update every new key missed and the report showed the installed library while naming the recorded files as the cause.
     - Serious
     - Every state opens the cache with the recorded option, model and ngspice fields of the runs it takes them from, so recorded points are found by their own keys. A point that must be simulated needs the machine's fields to equal the recorded ones, else the cache refuses it and the state's entries are unattributed (the new run's own state fails the command).
     - Unit tests ``the_machine_must_have_the_recorded_library_and_ngspice`` and ``an_entry_whose_chain_state_is_gone_is_unattributed``, and the integration test ``a_closed_cache_gives_stored_points_and_refuses_to_simulate`` on ngspice.
   * - G3
     - The combined library reaches ``../../../libs.ref/sky130_fd_pr/spice`` from its corner files, so a copy of libs.tech/combined alone cannot be read, and rewriting those paths would change the digests of many files.
     - Serious
     - The script copies libs.tech/combined and libs.ref/sky130_fd_pr/spice in the kit's layout and fails unless exactly one line of one file differs from the kit.
     - tests/cases/drift/edit_models.sh in ``make drift``, whose model report must name continuous/parameters_fet_tt.spice alone (``--expect-files``).
   * - G4
     - A demonstration that checks only the field digests cannot fail. ``sw_u0_sky130_fd_pr__nfet_01v8`` is read only in commented lines of models_fet.spice (296.15 uA at 1.0 and at 0.5), so a model run on it would pass with every change at 0.
     - Serious
     - The edit is ``sw_vth0_sky130_fd_pr__nfet_01v8`` (238.86 uA at +0.05 V). The demonstration adds a control run that must move nothing, holds each options share of the two-field run against the reltol run's change (``--shares-of``), and gives the flagged arc edges of the model run (``--flagged``).
     - ``make drift`` in CI.
   * - G5
     - Runs of the default set overwrite build/runs/kit.last, which the fault targets take as their base, and a chain state with the keys of another run would overwrite its record.
     - Serious
     - Every demonstration and study run uses ``--set drift``, and the chain states write no record.
     - ``make drift`` before ``first-pass`` and the fault builds of signoff in the same CI run.
   * - G6
     - Changing the stored digest beside the key reports every stored arc entry as garbled.
     - Minor
     - ``ENTRY_VERSION`` is 2, so the old entries are reported as written by another version and simulated again.
     - Unit test ``lookup_takes_a_good_entry_and_reports_every_other_one``.
   * - G7
     - "More than 1 % or 0.5 ps" can be read as either limit; the reltol study used 1 % alone, so a 4.6 ps delay moving 0.06 ps would stand on the list while the drift report called it within tolerance, and the change in percent is undefined at an old value of 0.
     - Minor
     - One rule for the report and the study: out of tolerance beyond 1 % of the old value or, for a time, 0.5 ps, whichever is larger. An old value of 0 gives no percentage, and such an entry counts as unbounded in the study's figure.
     - Unit tests ``tolerance_is_one_percent_or_half_a_picosecond`` and ``flagged_arcs_take_the_largest_move_in_either_order``.
   * - G8
     - ``own:reltol`` rows would collide with the own configuration (E1), and a row parsed as ``left_out`` fails while its arc is written.
     - Minor
     - Every project row now takes the prefix ``zd:``, which names no signoff configuration. They are their own kind on the gate, which requires exactly the flagged arc edges with their largest move.
     - Unit test ``reltol_rows_stand_for_exactly_the_flagged_arcs_with_their_figure``.
   * - G9
     - Cases left open: the pull ratio as a word or a number, the pins points' deck text, disable transitions, a single-field model update made in place, a partial match of corner names, and the tests.
     - Minor
     - The pull is written as its ratio to the holding on-resistance as a number; a pins point's deck field is its whole deck; a disable arc gives its delay alone and its histogram panel says that there is no transition; an entry with one differing field keeps that cause whatever is gone; corners pair by name, then by place among the rest.
     - Unit tests ``the_template_holds_no_derived_number``, ``figures_take_every_index_point_and_the_pins``, ``corners_pair_by_name_then_by_place``, and the drift tests of single fields, the chain, gone states, the tolerance and garbled records.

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
     - Built. Deck text is compared before the derived load, step and pull are filled in, and Z capacitance and on-resistance are measured again in each chain state. Covered by ``a_model_change_that_raises_the_pull_is_counted_under_the_models`` and the model run of ``make drift``.
   * - 2
     - CI configurations keep the pending list from ever being empty.
     - Yes
     - Fixed. CI characterises the anchors at all five corners and runs signoff/kit.toml whole, so no CI configuration keeps a row for good. The kit-ci configuration and its rows are gone.
   * - 3
     - Disable transition tables would hold the RC of the pull.
     - Taken as a rule for the disable arcs
     - Fixed. Every disable delay table comes with a scalar 0 transition, as in the kit's libraries, and the Liberty writer refuses a disable arc with any other transition (unit test ``disable_transitions_are_scalar_zero``). The OpenSTA slew test of D1 shows that the slew of Z comes from the driving arcs.
   * - 4
     - A pending row for one failing arc passes CI while the arc stays in the library.
     - Yes
     - Fixed. ``zone-drift pending`` runs in the ``checks`` stage of ``make test`` and fails CI on any pending row for an accuracy item unless the named cell, arc or corner is absent from the written library, or the row is a ``tool:`` row whose item ``zone-drift reconcile`` explains. A row for a left-out arc must name an arc that the library lacks and the misses file lists, with its error. Unit tests in the pending gate cover each rule just inside and just past.
   * - 5
     - Bounce window too short.
     - Taken as a rule for the noise margin
     - Not built yet (``zd:unbuilt:noise_margin``). The least window is computed from the line delay, the reflection and the edge time, and the run stops with an error when ``window_ns`` is shorter. A test just below the limit goes with it.

Load convention and signoff
---------------------------

The load index of a table for a rising Z edge is the measured rise_capacitance of Z plus each entry of ``load_pf`` for its grid class, and for a falling edge the fall_capacitance plus the same entries.
The first entry is at least 0.5 fF, and the bench applies exactly the ``load_pf`` entry at every grid column.
The first slice built both edges on the larger of the two capacitances, so the tables of the smaller edge started up to 0.04 fF above the spec's first load (finding D2).
``zone-drift first-index`` checks every written library for this in every run.

The table below gives the pin figures of the CI sample at tt_025C_1v80, with the Z capacitance of the kit Liberty as the hand check of D2.
The measured Z capacitance lies within 27 % of the kit's value for every anchor, which rules out a doubled or a missing capacitance.
The plain netlists carry no wiring capacitance, and the kit's figures come from its own characterisation, so no closer agreement is expected.

.. list-table::
   :header-rows: 1
   :widths: 20 25 15 15 25

   * - Cell
     - Z capacitance rise/fall (fF)
     - Kit Liberty (fF)
     - Measured against the kit
     - On-resistance up/down (kohm)
   * - ebufn_2
     - 2.853/2.827
     - 2.754
     - +3.6 %/+2.7 %
     - 4.94/1.61
   * - einvp_1
     - 1.432/1.417
     - 1.926
     - -25.6 %/-26.4 %
     - 9.56/3.21
   * - einvn_4
     - 5.704/5.653
     - 4.68
     - +21.9 %/+20.8 %
     - 2.47/0.80

OpenSTA check of per-edge pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA 3.1 was run on a two-line library whose driver pin has rise_capacitance 0.001 and fall_capacitance 0.003.
``report_net`` gives the pin capacitance of the driver as ``0.001-0.003``.
The rising path uses 0.001 and the falling path 0.003, which is the load that per-edge subtraction reproduces.

Gap without a fixture
~~~~~~~~~~~~~~~~~~~~~

On an earlier library of this project, signoff's arcs check compared the ebufn_2 TE_B to Z rise arc at 67.5 ps input slew and 3.353 fF.
The table had been simulated with 0.5 fF of external load, while signoff applied 3.353 fF.
An up resistance of 4.94 kohm with 2.85 fF gives about 20 ps of slew, which is the size of the gap.
The delay error was -26.6 %, and the kit median error over all arcs in that run was 13.8 %.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - Table (ps)
     - signoff's ngspice (ps)
   * - Delay
     - 60.07
     - 81.84
   * - Slew
     - 26.13
     - 55.4

Fixture attempt
~~~~~~~~~~~~~~~

signoff was run with a fixture on Z in a scratch folder on a library of this project at tt_025C_1v80.
The fixtures were ``cfix z 0 -2.840f`` for ebufn_2, ``cfix z 0 -1.425f`` for einvp_1 and ``cfix z 0 -5.679f`` for einvn_4.
signoff's logic check places ``cload_z`` = 2 fF on Z, so the net external capacitance became -0.84 fF for ebufn_2 and -3.68 fF for einvn_4.
ngspice stopped with "Timestep too small", for ebufn_2 at 2.04 ns and for einvn_4 at 1.97 ns, with trouble at node ``vte_b#branch``.
The retry with gear ran for over 10 minutes without ending.
A single fixture value also cannot subtract two capacitances (rise and fall), and one fixture string per cell serves every corner.

The fixture therefore cannot serve.
Items of signoff's arcs check that fail only through the load convention stand as ``tool:`` rows on the pending list with their numbers.
The own reconciliation check (``zone-drift reconcile``) simulates each failed item again at signoff's own slew and load, once with signoff's load and once with the index less Z's capacitance for the edge.
An item is explained when the first run agrees with signoff's ngspice figure and the second with the table, each within 5 % or 2 ps, and the pending gate accepts a ``tool:`` row only for an explained item.

Figures of the CI run
---------------------

The figures below come from ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone with an empty HOME and a copy of the shared folder, on 20 December 2026, with the sources of commit 1d13b90, which wrote run 58de3c1b25cd.
The same command on all 8 cores with the same sources passed in 509 s (stages 85, 291, 15, 0, 97 and 0 s).
Both runs wrote the same libraries to the byte, and the combinational and enable tables are those of the run at 7e0f5b4.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - whole run
     - 1735 s
   * - stages ``unit``, ``ci-lib``, ``first-pass``, ``prune``, ``signoff``, ``checks``
     - 102, 1349, 63, 0, 168 and 0 s
   * - characterisation
     - 34206 points, 33987 of them simulated in 89 ngspice jobs and 219 taken from the cache (direct-run points that fall on grid points), 2658 core-seconds, 122 to 259 (177 on average) for each cell and corner
   * - signoff verdict of kit.toml
     - SIGNOFF OPEN: lock 2 of 2, liberty 65 of 65, logic 15 of 15, reference 3 of 3 and faults 2 of 2 (152 s) pass; arcs 79 of 250 pass, and its 171 failing delay and slew items stand as ``tool:`` rows
   * - catch of the fault "cache key drops the corner"
     - arcs item einvp_1 delay A to Z fall at ss_100C_1v60: the table gives 198.9 ps (the tt figure) against 326.8 ps from ngspice, -39.2 % against 16.3 ps allowed; its build simulated 526 points (56 core-seconds) at tt and took all 1084 points of its second run from the cache
   * - catch of the fault "enable polarity inverted on einvn"
     - logic item einvn_4 Z at tt_025C_1v80: 8 of 10 steps differ
   * - reconciliation of the failing arcs items
     - first pass 174 of 175 explained by the load convention, and prune removed the einvp_1 enable rise arc at sf_025C_1v80 for the last one; second pass 171 of 171
   * - direct-run check inside the run
     - 852 of 852 values within 5 % or 2 ps, half of them at held-out points; the largest error 3.44 % (1.09 ps), einvn_4 A to Z rise transition
   * - direct-run check of the disable delay tables
     - 180 of the 852 values; the largest error -2.30 % (-0.52 ps), einvn_4 disable fall at fs_025C_1v80 between grid points
   * - disable arcs
     - 30 of 30 arc edges written; pulls 13.1 to 330.6 kohm; held levels 3.42 to 3.52 % of vdd off the rail; hand checks -0.3 to +1.4 %
   * - first-index check
     - 140 tables in 5 libraries, the disable delay tables included
   * - OpenSTA slew test
     - 60 items on the 15 cells and corners; 58 equal the expectation to the printed digit, and in the other 2 (einvn_4 fall with the enable arcs disabled at ff_n40C_1v95 and sf_025C_1v80, whose combinational fall arc is left out) OpenSTA gives no slew, as expected
   * - arc edges written
     - 85 of 90; the 5 left out are on the pending list with their error

The kit medians below are signoff's figure (overall) and the own enable-only median from signoff's reference CSV.
The overall median of ``zone-drift medians`` equals signoff's own figure at every corner to the printed digits, which checks the reading of the CSV.
The kit ships no library at sf_025C_1v80 or fs_025C_1v80, so signoff compares none there.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Overall median
     - Enable-only median
     - Arc edges left out
   * - tt_025C_1v80
     - 11.694 %
     - 11.988 %
     - none
   * - ss_100C_1v60
     - 23.991 %
     - 24.724 %
     - none
   * - ff_n40C_1v95
     - 7.866 %
     - 7.033 %
     - einvn_4 A to Z fall (4.12 ps, 7.12 %), einvp_1 TE to Z fall (2.02 ps, 12.93 %)
   * - sf_025C_1v80
     - not compared
     - not compared
     - einvn_4 A to Z fall (2.67 ps, 57.79 %), einvp_1 TE to Z fall (2.40 ps, 5.78 %), einvp_1 TE to Z rise (removed by prune, -47.3 % against signoff between grid points)
   * - fs_025C_1v80
     - not compared
     - not compared
     - none

The ss_100C_1v60 enable-only median lies 0.28 points under the bound of 25 %.
The first slice's method gave 27.4 % and 26.3 % there. This run differs from it in the per-edge load index, the corner's own header, the step rule and the arcs written up to the bound, and which of these moved the medians was not measured.

The einvn polarity fault, built from the patched sources with tests/faults/einvn_4.toml (run c8731e2fc2d3), leaves all six arc edges of einvn_4 out through its failed direct-run points (46 of 48 fail, and each of the 12 disable points because Z is not held), and writes the library with the inverted three_state, which signoff's logic check catches.
