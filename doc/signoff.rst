Sign-off
========

The written libraries are judged by the ``signoff`` command of the machine, whose last line gives the verdict.
Only ``SIGNOFF PASS`` is signed off.
``SIGNOFF OPEN`` means that everything that failed stands on signoff/pending.
signoff reads every library with OpenSTA and Yosys, checks pins, senses and functions, simulates the combinational and enable arcs again on and between grid points, and compares the anchors' tables with the kit's.
It does not simulate three_state_disable arcs, which the project's own checks cover.

Configurations
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Use
   * - signoff/kit.limits.toml
     - locked limits: kind ``models``, kit ``sky130hd``, the three anchors at the five 1.8 V corners
   * - signoff/kit-first.toml
     - first pass, a ``lib`` for every corner, run with ``--only arcs,reference``
   * - signoff/kit.toml
     - second pass and verdict, a ``lib`` for every corner whose medians pass, and the two fault builds
   * - signoff/own.limits.toml, own-ci.limits.toml
     - locked limits: kind ``models``, kit ``sky130`` (transistor level), the eight own 1.8 V cells at the five corners and at tt
   * - signoff/own-ci-first.toml
     - first pass of the own library's CI sample, run with ``--only arcs``
   * - signoff/own-ci.toml
     - second pass and verdict of the own CI sample, each cell's netlist from cells/, the rebuilt check of the sample library, the two entries of the pull-down fault and the enable fault of the bus mapping
   * - signoff/own.toml
     - release configuration of the own library at the five corners, run by ``make signoff-all``

The pre-driver gates and the receiver of the own cell list are not built yet, and their ``present`` items stand on the pending list (*Own drivers*, Library and sign-off).

signoff's lock check requires the locked limits files to equal those of the shared lock, and every configuration to include a locked limits file.
A corner is left out of a configuration by giving it no ``lib``, and it must then stand on the pending list as NAME:liberty:CORNER/present.

The ``lock`` stage of ``make test`` runs ``signoff run CONFIG --only lock`` for every configuration under signoff/ and prints each last line.
signoff thereby reads the pending list under every configuration's name.

Load convention at signoff
--------------------------

signoff's arcs check applies the load index as the external load on Z (``cload_z`` equals the index in its decks), while the index of these tables holds Z's own capacitance (see *Characterisation method*, Load index).
Its ngspice runs therefore count Z's capacitance twice, and many of its delay and slew items fail on correct tables.

A negative fixture capacitor on Z cannot take the capacitance out.
signoff's logic check places ``cload_z`` = 2 fF on Z, so a fixture of Z's capacitance (``cfix z 0 -2.840f`` for ebufn_2, ``-5.679f`` for einvn_4) leaves a negative net capacitance, and ngspice stops with "Timestep too small".
A single fixture value also cannot subtract two capacitances (rise and fall), and one fixture string per cell serves every corner.

The items that fail only through this convention stand as ``tool:`` rows on the pending list with their numbers.
``zone-drift reconcile`` stands in for them and simulates each failed delay and slew item again at signoff's slew and load, once with signoff's load and once with the index less Z's capacitance of the edge.
An item is explained when the first run agrees with signoff's ngspice figure and the second with the table, each within the accuracy bound.
Reconcile reads only a library, so it sizes its step from the slope of the transition table.
It accepts an arcs check of status pass, fail or open and refuses error, n/a, any other status and a missing arcs check.
``reconcile --rows`` writes the ``tool:`` rows of the explained items, keyed by the report's configuration.

Two passes
----------

An arc kept up to the bound can still fail at signoff's probe of a bend, where the interpolation error exceeds the centre's.
``make test`` therefore judges the libraries twice.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Stage
     - Action
   * - ``first-pass``
     - ``signoff run signoff/kit-first.toml --only arcs,reference`` on every corner's library, whatever kit.toml leaves out, so that every corner's medians are measured in every run. Its verdict is not taken and exit 1 passes, but ``reconcile`` then fails unless the arcs check ran.
   * - ``prune``
     - ``zone-drift prune`` removes the arc edge of every failed item that reconcile does not explain, ``zone-drift medians`` takes the kit medians of every corner without the removed arcs, and ``zone-drift first-index`` checks every library.
   * - ``signoff``
     - ``signoff run signoff/kit.toml`` on the pruned libraries, whose last line is the verdict that counts (build/reports/signoff-kit.txt).
   * - ``checks``
     - ``zone-drift median`` on every corner that signoff judged, ``reconcile --rows`` on the second run's failed arcs items (build/reports/tool-rows.txt), the pending gate, ``zone-drift slew-test`` on every library and the histograms.

Prune
~~~~~

An item names its arc by related pin, and by sense where it carries ``~neg`` or ``~pos``.
Prune cuts the cell_rise and rise_transition groups (or the fall pair) out of that Z timing group, and a timing group left without a table is removed whole.
The cut is made on the Liberty text, which is otherwise left as it was apart from a comment before the first cell that names each removed arc edge with its worst error, and the edited text must read back as exactly the former contents less the removed tables before it replaces the library.
Because the edit changes the library's sha256, prune runs once for each report.

Prune fails and leaves every library as it was in these cases:

- the report's ``checks.arcs.status`` is missing or is not pass, fail or open,
- the reconciled CSV does not list exactly the report's failed delay and slew items with their table figures,
- a library is not among the report's inputs by its sha256, or no library is given for the corner of an item to remove.

The removed CSV has the columns of the misses CSV, one row per removed item, with source ``signoff``.
Its table_ps comes from the report and probe_ps is the project's figure at the index less Z.
Both errors are (table - figure) / \|figure\|, signoff's taken against the end of its ngspice range nearer to the table, and error_pct is the one of larger magnitude.

Medians
~~~~~~~

``zone-drift medians`` reads signoff's reference.CORNER.csv of each corner and leaves out the rows of removed arcs, matched by cell, corner, timing_type and the edge of the table name.
It writes build/reports/medians.csv and fails only on an input that cannot be read.
The median bound against the kit is 25 % for plain netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - Content
   * - corner
     - from the name of the reference CSV
   * - enable_pct, enable_count
     - median error of the three_state_enable rows (%) and their count
   * - overall_pct, overall_count
     - median error of every row (%) and their count
   * - passes
     - ``false`` when either median lies above the bound or has no row

Slew at Z
---------

OpenSTA keeps the worst slew over every arc into a pin, the enable arc included and whatever the case analysis, so ``zone-drift slew-test`` checks the slew that a written library gives to the net behind Z in OpenSTA itself.
For each cell whose Z has a combinational group and a group of its enable pin, a netlist is written in which instance u1 takes its data pin from port a and its enable pin from port en, and drives net z into the data pin of a second instance u2 (enable from port en2, Z to port y).
``sta -no_init -no_splash -exit`` runs a script in build/slew/LIBRARY/ that reads the library and the netlist, sets an input transition on a and a different one on en, both inside index_1 and off its points, and sets no load.
It prints ``get_property [get_pins u1/Z] slew_max_rise`` and ``slew_max_fall``, then disables u1's arcs from the enable pin to Z with ``set_disable_timing`` and prints both again.

The expected slews are bilinear lookups in the library at the net's load, which OpenSTA takes for each edge as the rise_capacitance (or fall_capacitance) of Z plus that of u2's data pin.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Enable arcs
     - Expected slew of each Z edge
   * - timed
     - the larger of the combinational transition at a's slew and the three_state_enable transition at en's slew
   * - disabled
     - the combinational transition at a's slew

A three_state_disable arc counts as 0, so a disable transition above 0 that sets the slew fails the edge.
An arc edge that the library leaves out is left out of the expectation, and where the combinational edge is missing OpenSTA must report no slew (-INF) once the enable arcs are disabled.
OpenSTA must agree within 0.1 % or 0.1 ps, whichever is larger.
A library that cannot be read, a cell without a Z pin, a library with no slew to compare, sta missing or exiting with an error, output on stderr, or a line of sta output other than the four slews fails the check.
The CSV has one row per cell, enable arcs and edge with the columns library, cell, enable_arcs, edge, data_slew_ns, enable_slew_ns, load_pf, combinational_ns, enable_ns, disable_ns, expected_ns, found_ns, result and note.

Pending list
------------

signoff/pending is the one list of what is not met or not built, and ``make test`` prints it at its end.
Each row is keyed NAME:CHECK or NAME:CHECK:ITEM and gives its reason.
A reason that starts with ``tool:`` marks an item for which signoff cannot serve this library, and gives what was seen and the project's check that stands in.
The project's own rows take the name ``zd``, which names no signoff configuration.

``zone-drift pending`` gates the list against the written libraries (``--lib``), the misses CSVs and the removed CSV of prune (``--misses``), the reconciled CSVs (``--reconciled``), medians.csv (``--medians``) and the drift CSV of the reltol study (``--reltol``).

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Row
     - Rule of the gate
   * - NAME:arcs:ITEM, reason ``tool:``
     - must name one item that a reconciled CSV explains, even where the item is absent from the libraries
   * - NAME:arcs or NAME:reference, other rows
     - fails unless the named cell, arc or corner is absent from the written libraries, and a row without an item, which waives the whole check, always fails
   * - NAME:liberty:CORNER/present
     - fails for a corner whose medians pass. A corner whose medians fail needs one, whose reason gives each median as a number with %, equal to the CSV's value at the number's own decimals (27.4 % stands for 27.413)
   * - zd:left_out:CELL/CORNER/KIND/EDGE
     - the libraries must lack the arc edge, a misses or removed CSV must list it, and the reason must give the measured error
   * - zd:reltol:CELL/CORNER/KIND/EDGE
     - the reltol study must flag the arc edge, and the reason must give its largest move in percent
   * - zd:unseen, zd:paths, zd:median
     - waives one of the project's own accuracy checks and fails
   * - zd:unbuilt:PART
     - a part of the design that is not built, not judged
   * - zd:budget:characterisation
     - the measured cost of the CI sample against the target (see *Characterisation cost*), not judged because core-seconds follow the load on the machine

The ``tool:`` rows are copied into the list from build/reports/tool-rows.txt.

Fault builds
------------

signoff/kit.toml plants two faults and signoff/own-ci.toml two, each a patch in tests/faults/ that starts with the words "Deliberate test bug", and the polarity and pull-down faults have two entries with two catches each.
Each fault target saves the name of the base run, characterises its own small spec into the same build folder and merges its record over the base record.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Target
     - Caught by
   * - the Liberty writer inverts einvn_4's enable
     - ``make fault-einvn``
     - signoff logic
   * - the same patch (entry ``einvn_polarity_flagged``)
     - ``make fault-einvn``
     - the own check ``make flagged CELL=sky130_fd_sc_hd__einvn_4 ARC=three_state_enable``, which must name sky130_fd_sc_hd__einvn_4/tt_025C_1v80/three_state_enable/rise as values outside the bound
   * - the point key leaves out the corner field
     - ``make fault-corner-key``: einvp_1 at tt fills the cache, then einvp_1 at tt and ss takes every ss point from the tt entries
     - signoff arcs on einvp_1's A to Z fall delay at ss_100C_1v60
   * - zd_ebufn_4's output pull-down at twice its length (signoff/own-ci.toml)
     - ``make fault-pulldown``: the sample library of zd_ebufn_4 at tt built again from the patched netlist
     - signoff rebuilt against lib/zone_drift_sample_tt_025C_1v80.lib
   * - the same patch (entry ``pulldown_length_drift``)
     - none
     - the own test ``make drift-sample``, whose drift report must find nothing move and names ``deck (netlist of zd_ebufn_4)``
   * - the tri-state map drives the active-low enable of the driver without its inverter (entry ``tbuf_enable``)
     - none
     - the own test ``make mapping``, whose proof prints ``proof: the mapped netlist differs from the RTL`` (see *Bus mapping*, Planted fault)

The direct-run check runs leniently, so the polarity fault still writes a library for signoff to judge.
Its build (run c8731e2fc2d3) leaves all six arc edges of einvn_4 out through failed direct-run points (46 of 48 fail, each of the 12 disable points because Z is not held) and writes the inverted three_state.
In that build ``zone-drift flagged`` names the enable rise and fall of einvn_4 at tt_025C_1v80 with 11 points each, the rise worst without an ngspice value at 0.05 ns and 55.7 fF and the fall worst at 170.04 ps (777.47 %); a build of the same spec without the patch (run 6c6f35ba86c0) flags none.

Results of the CI run
---------------------

The figures below come from .ci/run pinned to two cores (``taskset -c 0,1``) on a clean clone of commit edea05d, which wrote run 825c3ea980f3, while a six-core run of the same commit used the other cores for its first 15 minutes.
It passed in 1921 s, with the stages ``unit``, ``lock``, ``ci-lib``, ``drift``, ``first-pass``, ``prune``, ``signoff`` and ``checks`` at 236, 3, 1010, 146, 30, 0, 349 and 2 s.
The six-core run passed in 889 s.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Value
   * - signoff verdict of kit.toml
     - SIGNOFF OPEN: lock 2 of 2, liberty 65 of 65, logic 15 of 15, reference 3 of 3 and faults 3 of 3 pass, and arcs 79 of 250 pass with its 171 failing delay and slew items stand as ``tool:`` rows
   * - reconciliation
     - first pass 174 of 175 explained, and prune removed the einvp_1 enable rise arc at sf_025C_1v80 for the last one. Second pass 171 of 171.
   * - arc edges written
     - 85 of 90, and the 5 left out stand on the pending list with their error
   * - first-index
     - 140 tables in 5 libraries, the disable delay tables included
   * - OpenSTA slew test
     - 60 items on the 15 cells and corners. 58 equal the expectation to the printed digit, and in the other 2 (einvn_4 fall with the enable arcs disabled at ff_n40C_1v95 and sf_025C_1v80, whose combinational fall arc is left out) OpenSTA gives no slew, as expected
   * - fault "cache key drops the corner"
     - arcs item einvp_1 delay A to Z fall at ss_100C_1v60: the table gives 198.9 ps (the tt figure) against 326.8 ps from ngspice, -39.2 % against 16.3 ps allowed. The fault build simulated 386 points (13.6 core-seconds) at tt and took all 804 points of its second run from the cache
   * - fault "enable polarity inverted on einvn"
     - logic item einvn_4 Z at tt_025C_1v80, 8 of 10 steps differ

The kit medians of run 825c3ea980f3 are given below, overall as signoff gives it and enable-only from signoff's reference CSV.
The overall median of ``zone-drift medians`` equals signoff's figure at every corner to the printed digits, which checks the reading of the CSV.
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

The ss_100C_1v60 enable-only median lies 0.28 points under the bound.
