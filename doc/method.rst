Characterisation method
=======================

zone-drift simulates one testbench per job in ngspice and fills the Liberty tables of each cell and corner from the measured points.
The cell is the kit's plain netlist, the corner is a section of the combined model library with its temperature and supply, and every stimulus level is a share of the ``vdd`` parameter of the job's header.

Benches
-------

The bench is one circuit for every point of a job.
Its ``.control`` block takes one fragment per point, and each fragment sets the bench parameters with ``alterparam``, runs the transient and prints its read-back.

.. list-table::
   :header-rows: 1
   :widths: 25 25 30 20

   * - Template
     - Point
     - Stimulus
     - Result
   * - decks/bench.sp
     - every job
     - PWL sources on A, the enable pin and Z (through ``rz``: 1 mohm, the disable pull or 1e15 ohm), behavioural trigger and output sources
     - ``.meas`` cards ``zd_delay``, ``zd_slew``, ``zd_tin``, ``zd_hold``
   * - decks/combinational.sp
     - combinational arc
     - ramp on the input, enable asserted, Z loaded
     - delay and transition
   * - decks/three_state_enable.sp
     - three_state_enable arc
     - ramp on the enable pin, Z held at the other rail by ``.ic`` alone
     - delay and transition
   * - decks/three_state_disable.sp
     - three_state_disable arc
     - driver on against the pull through ``rz``, operating point, then a ramp on the enable pin
     - delay, and the held level ``zd_op`` with ``zd_vdd`` and ``zd_target``
   * - decks/pin_capacitance.sp
     - input and enable pin capacitance
     - 100 ps ramp on the pin through its source
     - charge ``zd_q`` over the swing
   * - decks/z_capacitance.sp
     - Z capacitance
     - driver off, Z ramped through ``vz``
     - charge ``zd_q`` over the swing
   * - decks/resistance.sp
     - on-resistance
     - driver on, Z swept slowly over the fifth of the supply next to the rail it drives
     - mean current from ``zd_q``

Every point reads back the levels of all three sources, the full-swing time of the ramp and the load capacitor as ngspice holds them.
Each must equal the request within a relative 1e-5, and the measured 20 to 80 % time of the input must equal the requested transition within a relative 1e-4, or the job fails.
A wrong edge would otherwise give a plausible delay in the wrong table.

The four ``.meas`` cards succeed in every kind of point, so autostop ends each transient.
Charge is measured by a control-mode ``meas`` command after the transient, because ngspice disables autostop for the whole deck when an integ ``.meas`` card is present.
``zd_hold`` sits at the end of the charge window to keep autostop from cutting the integral short.
The ramp check ``zd_tin`` runs from the lower slew threshold to the delay threshold of the input, so autostop can end a slow ramp soon after Z has switched.
Each point destroys its plots once they are read, because ngspice slows down as plots pile up in one process.

Pins job
--------

Each cell and corner starts with one pins job, whose figures set the load index, the step and the disable pull of every other point.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Measurement
   * - input and enable pin capacitance, rise and fall
     - charge through the pin's source from the start of the transient to 500 ps after the ramp, over the source's swing, with the output started at the level that it settles to, averaged over the two levels of the other input
   * - Z capacitance, rise and fall
     - charge over the swing of ``vz`` with the driver off, averaged over A = 0 and A = 1
   * - on-resistance, up and down
     - mean distance of Z from the rail (half the swing of the sweep) over the mean current

Capacitance and on-resistance use the swing that ngspice read back, not the corner's supply, so every value derived from a point follows from its cache entry alone.

The output of a pin capacitance point starts, by ``.ic``, at the level that the input drives once the ramp has passed, or at the level that a gate's other input forces while it is at its controlling level.
Where the ramped pin moves the output through the gate of a device on it, the output swings away in the 50 ps before the ramp and back during it.
The Miller charge of that swing cancels in the integral, so the figure is that of an input whose output is held at its final rail, and it leaves out the Miller charge of the cell's own output swing.
This holds for every input of a gate in the points with the other input at its sensitising level, and for A of the kit's einvn_4 and einvp_1 in the points with the enable asserted, since A is on the gates of their output devices.
The own drivers and ebufn_2 reach Z from A and the enable only through their pre-drive gates.
A gate that switches therefore loads the stage that drives it more than its Liberty capacitance says, and OpenSTA times a chain of gates fast (``zd:unbuilt:timed_paths``).

Gates
-----

A gate (``[[gate]]`` in the spec) is a cell whose output Y is never three-state, such as the pre-driver gates and the receiver.
Each input of a gate has a bench of its own.
The bench ramps that input through the source of A and holds the other input, through the enable's source, at the level under which the input moves Y (B high for a NAND, low for a NOR); an inverter leaves the enable's source unconnected.
The spec reader finds that level from Y's function and refuses a function that has more than two inputs, an input that never moves Y, or an input that moves Y under both levels of the other, which would need a ``when`` group per level.
The decks are those of the drivers, so a driver's points keep their keys.

The pins job of a gate's bench measures its own input's capacitance, averaged over the two levels of the other input, and the on-resistance up and down under the sensitising level.
Y carries no capacitance, so its load index is the class's ``load_pf`` itself and the bench applies it as it is.
Each bench has its combinational rise and fall, refined and judged as a driver's, and the Liberty cell has one timing group per input with no ``when``.
The direct-run check reads the gate back from its library, takes each group's other level and sense from Y's function there, and runs the group's points on the bench of its related pin.
An arc of a gate is named with its related pin, as ``zd_nand2_2/tt_025C_1v80/combinational/B/rise``.

Grid classes
------------

Every driver names a grid class of the spec, and each class gives the start grid of its tables: the input transitions (``transition_ns``) and the loads beyond Z's own capacitance (``load_pf``).
spec/ci.toml holds the classes drive1, drive2 and drive4, one for each anchor, with the same transitions and loads sized to the drive strength.
Every arc edge of a driver (combinational, three_state_enable and three_state_disable, rise and fall) starts on its class's grid.

Load index
----------

The load index of a table for a rising Z edge is the measured rise_capacitance of Z plus each ``load_pf`` entry of its grid class, and for a falling edge the fall_capacitance plus the same entries.
The bench applies the index less the capacitance of that edge, which is exactly the ``load_pf`` entry at every grid column.
This matches OpenSTA, which adds every pin's capacitance on a net to the load, the driver's own included.
In a two-line library whose driver pin has rise_capacitance 0.001 and fall_capacitance 0.003, ``report_net`` in OpenSTA 3.1 gives the driver's pin capacitance as ``0.001-0.003``, and the rising and falling paths use 0.001 and 0.003.
The kit's tables follow the same convention, since einvn_4's first timing index of 0.0051797 pF is 0.0005 pF plus its Z capacitance of 0.00468 pF.

``zone-drift first-index`` checks every written library for this rule.
In every table on Z, index_2[0] less the rise_capacitance of Z (cell_rise, rise_transition) or its fall_capacitance (cell_fall, fall_transition) must equal the first ``load_pf`` entry of the driver's grid class within 0.01 % of index_2[0] plus 1e-9 pF.
In every table on a gate's Y, index_2[0] itself must equal that entry.
A miss, a cell that is no cell of the spec, a missing Z capacitance or a library without a table on an output fails the check.

The pin figures of run 825c3ea980f3 at tt_025C_1v80 are given below beside the kit's Z capacitance.
The measured Z capacitance lies within 27 % of the kit's value for every anchor, which rules out a doubled or a missing capacitance.
The plain netlists carry no wiring capacitance and the kit's figures come from its own characterisation, so no closer agreement is expected.

.. list-table::
   :header-rows: 1
   :widths: 20 25 15 15 25

   * - Cell
     - Z capacitance rise/fall (fF)
     - Kit Liberty (fF)
     - Against the kit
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

Largest step
------------

The largest transient step of an arc point is a tenth of the expected output edge, rounded down to the ladder 0.5, 1, 2, 5, 10 and 20 ps.
The expected edge is 1.4 times the measured on-resistance of the edge times the point's own load index.
0.5 ps is the least step, even where the rule gives less.
The step depends on nothing but the point's own inputs and the pins job, so a point renders alike whatever its neighbours and keeps its key once neighbours are added.

The input ramp needs no term of its own, because the two corners of a PWL ramp are breakpoints.
ngspice cuts the step at each breakpoint and lets it grow again, so the input's crossings lie on the straight ramp between time points.
A stimulus other than a straight PWL ramp would need an input term again.

Refinement
----------

A probe misses the refinement aim when it differs from the bilinear value by more than 2 % of \|probe\| or 0.8 ps, whichever is larger, and the point is then added to the axis that the miss needs.
The aim leaves room for the 1 % that reltol may move an arc and for a bend a quarter into an interval, whose interpolation error can reach 1.5 times the centre's.
Each round takes three batches, and every arc edge of the cell and corner shares each batch.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Batch
     - Points
   * - centres
     - new grid points and the centre of every new cell
   * - edges
     - the midpoint of a new edge where a cell beside it missed the aim at its centre, where the slopes on either side of a node at an end of the edge differ by a ratio of more than 2, or where the change of slope along the grid line predicts a midpoint error above half the aim, and every new edge of an axis of two points
   * - quarters
     - the quarter points of an interval next to such a slope change, on the grid lines where it shows, where the interval's edge midpoint lies more than half the aim off the chord

For a parabola through three grid points the midpoint error of an interval of width h is the change of slope over the span of the two intervals times h²/4, which is the prediction of the edges batch.
Centres alone would not do, because curvatures of opposite sign along the two axes cancel at a centre and not at the edges (10 ps × (9 + x² - y²) on a grid of 1, 2 and 3 matches the table at every centre and misses it by 11 % at the edge midpoint (1.5, 3)).
A single kink inside an interval lies at most twice as far off the chord as the interval's midpoint does, so a midpoint within half the aim keeps the kink within the aim, and its quarter points are not needed.
Refinement takes at most 3 rounds and 12 points per axis.
After the last round that added points, one more pass of a centres batch and an edges batch probes the new intervals and adds nothing.
Every simulated point off the final grid, whatever its batch, is judged against the bound below.

Accuracy bound
--------------

The accuracy bound of the specification is 5 % or 2 ps, whichever is larger, on the same terms as the aim.
After refinement every simulated point off the final grid is judged against the final tables, and an arc edge with any point outside the bound is left out of the library.
Its points outside the bound go to CELL.misses.csv, and the arc edge must stand on the pending list (see *Sign-off*, Pending list).
Each left-out arc edge is named with its count of points outside the bound and the worst of them (by error over the bound's tolerance, with its point and whether a refinement probe or a direct run found it) on the terminal, in the "Left out" section of the run report, and in a comment of the merged library before the cells.
``zone-drift flagged --cell CELL --arc KIND`` reads misses CSVs and fails on every arc edge of that cell and kind that they list, naming each in the same words, and a direct-run point without an ngspice value counts as the worst.
An arc edge whose probes end between the aim and the bound is written, because the aim is a margin of the method and not a limit, and the run report names it with its worst probe.

Direct-run check
----------------

Before the merge each cell is read back from a one-cell Liberty text and every table is simulated again at three grid points and three points between grid points.
The latter lie one or two thirds into an interval on both axes and are chosen with a fixed seed.
The steps are sized from the same measured on-resistance as the grid.
An arc edge with a point outside the bound is left out, and a measure that ngspice cannot take (Z never crossing) counts as such a point.
The job runs leniently, so a failed measure fails its own comparison and the run still writes the library.

``zone-drift check-arcs`` runs the same check on a library alone.
It takes the bench of the disable arcs from the library, measures the on-resistance again for the pull, and sizes the step of the other arcs from the slope of the transition table, because it has no pins job.

In run 825c3ea980f3, 852 of 852 values lie within the bound, half of them between grid points, and the largest error is 3.44 % (1.09 ps) on the einvn_4 A to Z rise transition.

Point files
-----------

Each cell and corner of a run writes three CSV files beside its fragment.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Columns
   * - CELL.points.csv
     - cell, corner, role, kind, edge, transition_ns, load_pf, applied_pf, delay_ns, transition_out_ns, charge_fc
   * - CELL.misses.csv
     - cell, corner, arc, edge, quantity, transition_ns, load_pf, table_ps, probe_ps, error_pct, source (probe, direct or signoff)
   * - CELL.direct.csv
     - cell, corner, arc, edge, quantity, transition_ns, load_pf, role (a grid point or a point between them), table_ps, measured_ps, error_pct

The error of the direct CSV is (table - measured) / \|measured\|.

Jobs and cost
-------------

Each job is one ngspice process in the folder build/work/PID/CORNER/CELL/JOB, where PID is the zone-drift process.
The folder holds a .spiceinit with ``set num_threads=1``, HOME is set to it, OMP_NUM_THREADS is 1, and SPICE_USERINIT_DIR, SPICE_SCRIPTS and SPICE_LIB_DIR are removed.
A command removes the folders of commands that no longer run when it starts.

The header of every job loads the corner's models through a generated include (see Model include below).
The runner adds ``rusage totalcputime`` before the first point of a job and again after the last.
ngspice 45 prints the elapsed seconds there (``Total elapsed time (seconds) = X``), and the CPU time of the process, from its rusage, is split between loading and points in the proportion of the two figures.
A job whose output lacks either line, holds a third, or gives a garbled or decreasing figure fails.

A cell and corner takes one job for the pins, one for each refinement batch and one for the direct-run check.
All jobs of a run share one pool and wait in a single queue.
When a worker takes a job while nothing else waits and other workers are idle, the job is split over several processes, each with at least three model loads of estimated transient work, and the outcomes are put back in point order.
The pool learns the cost per point from simulated points only, and with every pins point taken from the cache it splits no job.
The run prints the points, jobs and core-seconds (user plus system time of its ngspice processes) of every cell and corner, and a progress line at every tenth of a job of 50 points or more.

The target is 100 core-seconds for each tri-state cell and corner, and *Characterisation cost* gives the measured figures.

Model include
-------------

A job loads its corner's models through one file that the command generates for each section it needs, build/work/PID/models/SECTION-DIGEST.spice.
The generator reads the section of ``kit.models`` as ngspice does, following ``.lib FILE SECTION`` into that section alone and ``.include`` into the whole file, each name resolved from the folder ngspice resolves it from.
It writes, in library order, every card other than a subcircuit, model or parameter card (the ``.option`` cards among them), and every subcircuit, model and parameter card whose name the netlists of the spec's drivers name or a kept card names, followed to the end.
Names match whatever their case, and a model named NAME.N is a bin of NAME.
A section that is missing, a subcircuit without ``.ends``, a file that includes itself and a section card in a file read whole each fail the command.

For the three anchors at tt the include keeps 2 of the library's subcircuits (nfet_01v8 and pfet_01v8_hvt) in 585 kB.
Loading it takes about 0.15 CPU seconds against 8.5 to 9.5 for the whole section, and each point's ``reset`` parses the smaller deck again in about a third of the time.
The include is a derived value of a point like its applied load, so the model field of the key names the library's files and the version of the generator, the same at every corner.
The test ``the_include_prints_what_the_whole_library_prints`` runs the pins points and one arc point of each kind and edge of einvp_1 at all five corners of the CI sample through both, and every printed value must be equal.
