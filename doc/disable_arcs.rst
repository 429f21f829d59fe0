Disable arcs
============

In a disable point the driver holds Z at a rail against a pull to the other rail, and the enable pin ramps to turn the driver off.
The delay runs from the enable pin crossing its input threshold to Z moving ``disable.change_pct`` of vdd away from the level it held just before the edge.
cell_rise is the 0 to Z edge and cell_fall the 1 to Z edge.

Pull
----

The pull is ``disable.pull_ratio`` times the on-resistance that holds Z, measured in the pins job of the same cell and corner.
cell_rise therefore takes the pull-down's on-resistance and cell_fall the pull-up's.
The pull is a derived value of the point like the applied load and the step, and the cache entry and the run record keep it beside them.
In the deck text before the derived values it is written as its ratio to the holding on-resistance (``'2.500000e1*{rhold}'``).

A fixed pull cannot serve every corner.
Integration test ``derived_pull_holds_where_a_fixed_pull_fails`` runs einvp_1 at ss_100C_1v60, where 100 kohm holds Z 11.4 % of vdd off its rail, 17 times the on-resistance 5.05 %, 17.5 times 4.90 % and 25 times 3.43 %.

Held level
----------

The fragment takes the held level from an operating point (``op``, which ignores ``.ic``), then sets the ``.ic`` of Z and the target of ``zd_delay`` from it with ``alterparam`` and runs the transient.
The held level must lie within 5 % of vdd of its rail, and its distance from the rail must lie within a quarter of the distance that the divider of on-resistance and pull gives.
Otherwise the point fails with both figures.
The device is stiffer near the rail than over the on-resistance sweep, so the held drop lies somewhat below the divider's.

End time and step
-----------------

The end time is the ramp plus 2 ns plus one time constant of the pull on the load index.
The largest step is a tenth of the time that the pull takes to move the load index by the change, on the ladder of the arc points (see *Characterisation method*, Largest step).
Where the rule gives less than the least step of the ladder, the least step applies.

Transitions
-----------

A disable arc drives no edge, so its rise_transition and fall_transition are ``scalar`` 0, as in the kit's libraries.
The Liberty writer refuses any other value.
A measured transition of the pull's RC would become the slew at Z of every path through Z, because OpenSTA takes the worst slew over the arcs into a pin, and the slew test of every library checks that it does not (see *Sign-off*, Slew at Z).

Library attributes and checks
-----------------------------

Each library records its bench in ``zd_disable_pull_ratio`` and ``zd_disable_change_pct``, declared with ``define`` so that OpenSTA and Yosys read them without a warning.
The direct-run check takes the bench from the library in place of the spec's and fails a library with disable arcs that records none.
It compares the disable delay tables and never their transitions, and a disable point whose held level fails its check counts as a point outside the bound.

The run report gives, for each disable edge, the pull, the held level beside the divider's, the range of the delay table, the worst direct-run error and a hand check.
The hand check takes the enable-side delay from the table at the first transition and first load and adds the time that the pull needs to move the last load index by the change from the divider level.
That time is pull times load times ln(d / (d - change)), with d the divider level's distance from the pull's rail, and the sum must meet the table within 10 %.

The kit's own disable tables follow another criterion and are nearly flat in load, which no resistive pull reproduces.
No median against the kit is therefore taken for disable arcs, and signoff does not simulate them.

Results
-------

In run 825c3ea980f3 (spec/ci.toml) all 30 disable arc edges are written.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - pulls of the anchors
     - 13.1 to 330.6 kohm
   * - held levels
     - 3.42 to 3.52 % of vdd off the rail
   * - hand checks against the table
     - -0.3 to +1.4 %
   * - direct-run values of the disable delay tables
     - 180 of the run's 852, the largest error -2.30 % (-0.52 ps), einvn_4 disable fall at fs_025C_1v80 between grid points
