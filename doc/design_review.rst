Review findings
===============

This table records each finding raised against zone-drift and where it stands in the current build.
Findings R1 to R12 come from the design review of the architecture, findings P1 to P4 from the plan's own review, which was made before the bench was built, and cases 1 to 5 from the second review of the plan.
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
     - The cache and its key are not built. The pending list carries the rows ``own:unbuilt:cache`` and ``own:unbuilt:fault_cache_corner``.
     - Not built yet
   * - R2
     - OpenSTA adds the driver's own pin capacitance to the net (``report_net`` on an unloaded einvn_4 gives 0.00468 pF), so a bench load equal to the index counts Z capacitance twice. The einvn_4 enable rise then gains about 4.3 ps per fF, and the einvp_1 rise about 26 ps on 85 ps.
     - Serious
     - Fixed by the per-edge load convention described under `Load convention and signoff`_.
     - Integration test ``enable_arc_counts_z_capacitance_once``, the OpenSTA check of per-edge pin capacitance, and the reconciliation with signoff (``tool:`` rows and ``zone-drift reconcile`` in every CI run). The timed-path check is not built yet (``own:unbuilt:timed_paths``).
   * - R3
     - einvp_1 at ss_100C_1v60 pulls up through about 13 kohm, so a fixed 100 kohm pull holds Z at 1.41 V, 12 % below vdd. The 5 % hold check would then stop every disable point.
     - Serious
     - Disable arcs are not built. The on-resistance is measured already in the pins job.
     - Not built yet (``own:unbuilt:three_state_disable``)
   * - R4
     - With one key per job, adding one row changed the deck text, so 162 points were simulated again for 25 new ones. A midpoint added only at reltol 1e-4 had no base value, and its change was blamed on the deck text.
     - Serious
     - There is no cache yet. In later rounds the refiner asks only for new points. The comparison against reltol on a frozen grid is not built.
     - Unit test ``second_round_asks_only_new_points``. The frozen-grid comparison is not built yet (``own:unbuilt:reltol_study``).
   * - R5
     - Thirty cell-corners at 105 to 176 s each, with model loads and a full reltol repeat on top, came to 75 to 125 minutes on 2 cores. An einvn_4 point costs 3.6 times an inv_1 point.
     - Serious
     - One ngspice process per cell and corner for each refinement batch, the largest-step rule below, and autostop on every transient.
     - ``make test`` prints the time of every stage. The figures of the CI run on 2 cores come from the closing run.
   * - R6
     - Successive ladder delays of 385.8, 385.1 and 384.7 ps differ by 0.7 and 0.4 ps, and a move of only 0.07 ps flips the 1/3 to 2/3 halving test. That move lies far inside the 1 % reltol allowance, so the test judged numerical noise.
     - Serious
     - Not built.
     - Not built yet (``own:unbuilt:ladder_study``)
   * - R7
     - The anchor cells give no inverter for the active-high enable of ``$_TBUF_``, so the bus design could not be mapped. ``write_spice`` wrote 3 nodes per blackbox against subcircuits with 7 ports, so the mapped netlist could not be simulated either.
     - Serious
     - Not built.
     - Not built yet (``own:unbuilt:mapping``)
   * - R8
     - The signoff configurations named 70 cell-corners while CI built only 30. Every corner without a library needs a pending row, and a full build must remove those rows again.
     - Serious
     - The signoff configuration ``kit-ci`` serves CI and has its own pending rows keyed ``kit-ci``.
     - Stage ``signoff-ci`` of ``make test``
   * - R9
     - A KLU build and a Sparse build of ngspice 45 print the same version line. A .spiceinit in HOME or in the run folder was not keyed either.
     - Minor
     - Not built, because it belongs to the cache.
     - Not built yet (``own:unbuilt:cache``)
   * - R10
     - With refinement at half the accuracy bound, a centre error of 2.49 % passes, yet it can mean 4.7 % at a bend near an interval end and 5.7 % after a 1 % reltol move.
     - Minor
     - Built. A probe misses when \|probe - bilinear\| exceeds the larger of 2 % of \|probe\| and 0.8 ps. Quarter points are probed where neighbouring slopes differ by a ratio of more than 2.
     - Unit tests ``tolerance_edges``, ``percent_threshold`` and ``absolute_threshold_on_any_quantity`` (cases just past and just inside each limit), and ``missed_quarter_adds_quarter_point``
   * - R11
     - Refining the driver count N by halving the interval from 1 to 2 gives m = 1.5, which is no whole number of drivers.
     - Minor
     - Noise tables are not built.
     - Not built yet (``own:unbuilt:noise_margin``)
   * - R12
     - The 40-section ladders and 8 ns windows of the line-driver and bounce benches cost 20 to 30 times a small-cell point, and the budget had no rows for them.
     - Minor
     - Not built.
     - Not built yet (``own:unbuilt:noise_margin``)

Largest time step
~~~~~~~~~~~~~~~~~

The largest transient step is min(tr/10, 20 ps, max(2 ps, 0.14 R C)), where R C is the time constant of the output edge.
A step set by the input ramp alone is too coarse for a fast output edge, so the third term ties the step to the output edge, which takes at least about 1.4 R C.
The table gives the output slew of the ebufn_2 combinational fall arc at an index of 3.35 fF.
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

Findings of the plan's own review
---------------------------------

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
     - Taken as a rule for the drift part
     - Not built yet (``own:unbuilt:drift``). Deck text is compared before the derived load and pull are filled in, and Z capacitance and on-resistance are measured again in each chain step under the field that changed.
   * - 2
     - CI configurations keep the pending list from ever being empty.
     - Yes, for the plan
     - Not built yet (the ``kit-ci:liberty`` rows of the four corners). The plan gives every locked corner a library in CI within 60 minutes, with smaller start grids that still pass every accuracy check, so that no ``-ci`` row stays for good. ``kit-ci`` builds only tt_025C_1v80 today, so its rows for ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80 stand as not-built rows.
   * - 3
     - Disable transition tables would hold the RC of the pull.
     - Taken as a rule for the disable arcs
     - Not built yet (``own:unbuilt:three_state_disable``). Disable arcs carry no transition tables, or only values that cannot set the slew of Z. OpenSTA must show that the slew of Z comes from the driving arcs.
   * - 4
     - A pending row for one failing arc passes CI while the arc stays in the library.
     - Yes
     - Fixed. ``zone-drift pending`` runs in the ``checks`` stage of ``make test`` and fails CI on any pending row for an accuracy item unless the named cell, arc or corner is absent from the written library, or the row is a ``tool:`` row whose item ``zone-drift reconcile`` explains. A row for a left-out arc must name an arc that the library lacks and the misses file lists, with its error. Unit tests in the pending gate cover each rule just inside and just past.
   * - 5
     - Bounce window too short.
     - Taken as a rule for the noise margin
     - Not built yet (``own:unbuilt:noise_margin``). The least window is computed from the line delay, the reflection and the edge time, and the run stops with an error when ``window_ns`` is shorter. A test just below the limit goes with it.

Load convention and signoff
---------------------------

The index of every table is the measured Z capacitance of the cell (the larger of rise and fall) plus each entry of ``load_pf`` for its grid class.
The first entry is at least 0.5 fF.
For a rising Z edge the bench applies the index minus the rise_capacitance of Z, and for a falling edge the index minus its fall_capacitance.
The table below gives the pin figures of a run of spec/default.toml with 5x5 grids at tt_025C_1v80, with the Z capacitance of the kit Liberty for comparison.

.. list-table::
   :header-rows: 1
   :widths: 25 25 20 30

   * - Cell
     - Z capacitance rise/fall (fF)
     - Kit Liberty (fF)
     - On-resistance up/down (kohm)
   * - ebufn_2
     - 2.853/2.827
     - 2.754
     - 4.94/1.61
   * - einvp_1
     - 1.432/1.417
     - 1.926
     - 9.56/3.21
   * - einvn_4
     - 5.704/5.653
     - 4.68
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
~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``.ci/run`` on a clean clone of commit 6812476 with an empty HOME, on all 8 cores of this machine.
The run simulated 5072 points in 16 ngspice jobs and left out five arc edges, each listed on the pending list with its worst error.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - signoff verdict of ``kit-ci``
     - SIGNOFF OPEN (lock, logic, reference and faults pass)
   * - enable-only median error against the kit's tables
     - 13.98 % over 660 entries
   * - median error over all arcs (signoff's ``kit_median_error_tt_025C_1v80_plain_pct``)
     - 15.37 % over 876 entries
   * - signoff arcs items that fail, all explained by the load convention
     - 23 of 23
   * - largest arcs error that signoff reported
     - -55.5 % (ebufn_2 slew TE_B to Z rise at 40 ps and 3.353 fF, a ``tool:`` row)
   * - largest error of an arcs item that passed
     - 4.69 % (einvn_4 delay TE_B to Z rise, between grid points)
   * - direct-run check of the written tables
     - 84 of 84 values within 5 % or 2 ps

