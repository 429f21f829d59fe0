Characterisation cost
=====================

The cost of a cell and corner is the CPU time of the ngspice processes that simulated its points, and the target is 100 core-seconds for each tri-state cell and corner of the CI sample (spec/ci.toml, the three anchors at the five 1.8 V corners).
``make bench`` characterises the CI sample from an empty cache into build/bench and prints one row for each cell and corner with the columns below, and ``zone-drift bench RECORD`` prints the same table for any run that simulated every point itself.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Meaning
   * - pins
     - points of the pins job (pin capacitances and on-resistances)
   * - grid
     - points on the final grids of the six arc edges
   * - probes
     - refinement points off the final grids
   * - direct-run
     - points of the direct-run check
   * - processes
     - ngspice processes, split jobs counted by piece
   * - load CPU s
     - the CPU seconds before the first point of each job, mostly loading the models
   * - point CPU s
     - the rest of the CPU seconds, mostly transients and the ``reset`` of each point
   * - core-seconds
     - user plus system seconds of the processes, from their rusage

Where the time goes
-------------------

Run 5b8528694d9e (the sources of commit 956f964, the same 33987 points as run 58de3c1b25cd) loaded the corner's section of the whole sky130A library in every job, at 8.5 to 9.5 CPU seconds a load, and probed every new edge midpoint, every new cell centre and the quarter points of every bent interval.
It gave the table below.
Three quarters of its points were probes, loading took 17 % of the CPU time, and each point cost 0.124 CPU seconds on average.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - pins
     - grid
     - probes
     - direct-run
     - processes
     - load CPU s
     - point CPU s
     - core-seconds
   * - ebufn_2
     - tt_025C_1v80
     - 14
     - 465
     - 1539
     - 21
     - 8
     - 74.6
     - 265.2
     - 339.7
   * - einvp_1
     - tt_025C_1v80
     - 14
     - 632
     - 1890
     - 18
     - 5
     - 48.1
     - 233.9
     - 282.1
   * - einvn_4
     - tt_025C_1v80
     - 14
     - 604
     - 1910
     - 22
     - 6
     - 53.9
     - 393.5
     - 447.4
   * - ebufn_2
     - ss_100C_1v60
     - 14
     - 385
     - 1315
     - 19
     - 6
     - 57.0
     - 200.2
     - 257.1
   * - einvp_1
     - ss_100C_1v60
     - 14
     - 539
     - 1629
     - 18
     - 6
     - 60.3
     - 183.2
     - 243.5
   * - einvn_4
     - ss_100C_1v60
     - 14
     - 563
     - 1773
     - 26
     - 6
     - 55.9
     - 328.0
     - 383.9
   * - ebufn_2
     - ff_n40C_1v95
     - 14
     - 498
     - 1562
     - 20
     - 6
     - 56.5
     - 281.3
     - 337.7
   * - einvp_1
     - ff_n40C_1v95
     - 14
     - 599
     - 1923
     - 15
     - 7
     - 63.4
     - 242.4
     - 305.9
   * - einvn_4
     - ff_n40C_1v95
     - 14
     - 612
     - 1848
     - 17
     - 5
     - 49.8
     - 447.8
     - 497.7
   * - ebufn_2
     - sf_025C_1v80
     - 14
     - 460
     - 1544
     - 21
     - 6
     - 56.7
     - 278.0
     - 334.7
   * - einvp_1
     - sf_025C_1v80
     - 14
     - 606
     - 1880
     - 16
     - 6
     - 57.2
     - 227.8
     - 285.0
   * - einvn_4
     - sf_025C_1v80
     - 14
     - 566
     - 1780
     - 22
     - 6
     - 59.7
     - 362.2
     - 422.0
   * - ebufn_2
     - fs_025C_1v80
     - 14
     - 456
     - 1452
     - 19
     - 6
     - 56.1
     - 244.8
     - 300.9
   * - einvp_1
     - fs_025C_1v80
     - 14
     - 568
     - 1668
     - 18
     - 5
     - 46.5
     - 203.7
     - 250.2
   * - einvn_4
     - fs_025C_1v80
     - 14
     - 563
     - 1651
     - 25
     - 5
     - 48.0
     - 337.5
     - 385.5
   * - all
     - 15 cell-corners
     - 210
     - 8116
     - 25364
     - 297
     - 89
     - 843.9
     - 4229.5
     - 5073.4

The cells carry the kit's names without the prefix sky130_fd_sc_hd\_\_.
Over the 15 cells and corners the run cost 338.2 core-seconds on average (243.5 to 497.7), with 2266 points and 5.9 processes each.

Model loads
-----------

Three ways to cut the model loads were weighed.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Way
     - Measured or worked out
     - Taken
   * - one process for a batch of every cell of a corner
     - 89 processes would become about 25 (five corners of about five batches), which saves about 600 of 5073 core-seconds with the whole library, and about 20 with the generated include. The cells' refinement rounds would have to wait for each other.
     - no
   * - one process for every batch of a cell and corner
     - Each batch follows from the results of the one before it, which batch mode cannot take in one process without an interactive or pipe mode.
     - no
   * - a generated include for each section that reaches only the devices of the netlists (*Characterisation method*, Model include)
     - Loading fell from 843.9 to 23.9 CPU seconds, and the points from 4229.5 to 2704.1, because each ``reset`` parses the smaller deck again. All 75 fragment, points, misses and direct-run files of run 70d2fda0dbad equal those of run 5b8528694d9e byte for byte.
     - yes

Probing order
-------------

The refiner takes centres first, then the edge midpoints that a missed centre or the curvature on the grid calls for, then the quarter points of bent intervals whose midpoint strays (*Characterisation method*, Refinement).
``zone-drift grids BASE NEW`` compares the arc edges of two runs of the same cells and corners, and lists every table whose final grid differs and every arc edge that one run writes and the other leaves out.
Between run 70d2fda0dbad (the old order through the include) and run 825c3ea980f3 it finds 90 arc edges, 86 written by both and none written by one run alone, so the same four arc edges stand on the pending list.
One grid changed, the combinational rise of einvp_1 at sf_025C_1v80, from 12 by 9 points to 12 by 8.
Its worst direct-run error rose from 0.06 % to 1.28 %, within the bound of 5 % or 2 ps, and every other fragment and direct-run file is the same byte for byte.
The CI stages on run 825c3ea980f3 gave the same signoff figures as before: 79 of 250 arcs items passed with the same 171 ``tool:`` rows, the first pass removed the same einvp_1 enable rise arc at sf_025C_1v80, and the direct-run check held 852 of 852 values within the bound with the same largest error of 3.44 %.

After
-----

Run 825c3ea980f3 (the sources of commit 34d04b3) gave the table below.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - pins
     - grid
     - probes
     - direct-run
     - processes
     - load CPU s
     - point CPU s
     - core-seconds
   * - ebufn_2
     - tt_025C_1v80
     - 14
     - 465
     - 794
     - 21
     - 9
     - 1.4
     - 116.4
     - 117.8
   * - einvp_1
     - tt_025C_1v80
     - 14
     - 632
     - 1116
     - 18
     - 7
     - 1.1
     - 92.4
     - 93.5
   * - einvn_4
     - tt_025C_1v80
     - 14
     - 604
     - 1067
     - 22
     - 18
     - 3.1
     - 207.4
     - 210.5
   * - ebufn_2
     - ss_100C_1v60
     - 14
     - 385
     - 631
     - 19
     - 7
     - 0.9
     - 78.9
     - 79.7
   * - einvp_1
     - ss_100C_1v60
     - 14
     - 539
     - 909
     - 18
     - 7
     - 1.1
     - 67.3
     - 68.4
   * - einvn_4
     - ss_100C_1v60
     - 14
     - 563
     - 979
     - 26
     - 9
     - 1.6
     - 153.6
     - 155.2
   * - ebufn_2
     - ff_n40C_1v95
     - 14
     - 498
     - 849
     - 20
     - 8
     - 1.1
     - 132.0
     - 133.2
   * - einvp_1
     - ff_n40C_1v95
     - 14
     - 599
     - 1138
     - 15
     - 9
     - 1.4
     - 97.5
     - 98.8
   * - einvn_4
     - ff_n40C_1v95
     - 14
     - 612
     - 1103
     - 17
     - 17
     - 3.1
     - 224.7
     - 227.8
   * - ebufn_2
     - sf_025C_1v80
     - 14
     - 460
     - 802
     - 21
     - 8
     - 1.4
     - 115.1
     - 116.5
   * - einvp_1
     - sf_025C_1v80
     - 14
     - 594
     - 1161
     - 16
     - 7
     - 0.9
     - 85.6
     - 86.5
   * - einvn_4
     - sf_025C_1v80
     - 14
     - 566
     - 1056
     - 22
     - 8
     - 1.6
     - 203.2
     - 204.7
   * - ebufn_2
     - fs_025C_1v80
     - 14
     - 456
     - 754
     - 19
     - 7
     - 1.2
     - 103.7
     - 104.9
   * - einvp_1
     - fs_025C_1v80
     - 14
     - 568
     - 942
     - 18
     - 7
     - 0.9
     - 70.6
     - 71.5
   * - einvn_4
     - fs_025C_1v80
     - 14
     - 563
     - 995
     - 25
     - 10
     - 1.9
     - 174.2
     - 176.2
   * - all
     - 15 cell-corners
     - 210
     - 8104
     - 14296
     - 297
     - 138
     - 22.6
     - 1922.6
     - 1945.1

Over the 15 cells and corners the run cost 129.7 core-seconds on average (68.4 to 227.8), with 1527 points and 9.2 processes each, of which 1.5 CPU seconds went to loading.
It took 290 s on eight cores, against 773 s for run 5b8528694d9e on the same machine.

.ci/run pinned to two cores on a clean clone of commit edea05d passed in 1921 s, with 1010 s in ``ci-lib`` (1966 core-seconds, 131.1 for each cell and corner), against 3645 s and 2226 s for commit 6bde68c before the include and the probing order.
A six-core run of the same commit used the other cores during the first 15 minutes.

With the own set at tt (four drivers, three pre-driver gates and the receiver), the own sample and the bus mapping, .ci/run pinned to two cores on a clean clone of commit b43997f passed in 2829 s, past the plan's 45 minutes (2700 s), with nothing else running on the machine.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Stage
     - Seconds
     - Running total
   * - unit
     - 273
     - 273
   * - lock
     - 7
     - 280
   * - ci-lib
     - 1090
     - 1370
   * - ci-own
     - 458
     - 1828
   * - mapping
     - 2
     - 1830
   * - drift
     - 135
     - 1965
   * - first-pass
     - 46
     - 2011
   * - prune
     - 0
     - 2011
   * - signoff
     - 653
     - 2664
   * - checks
     - 2
     - 2666

The other 163 s are .ci/run's own build of the binary before ``make test``.
The gates cost 198 core-seconds of ``ci-own`` (31.7, 71.8, 75.2 and 19.3 for zd_inv_2, zd_nand2_2, zd_nor2_2 and zd_rx_inv), and ``ci-own`` grew from 347 s at commit 8a7be78 to 458 s.
Of ``signoff``, the planted faults take 391 s for the kit set and 221 s for the own set, most of it the build of the patched binary in each fault's copy and the characterisation of the patched cell there.

The target of 100 core-seconds is not met, and the row ``zd:budget:characterisation`` of the pending list carries the figures.
What is left is the work of each point, about 0.08 CPU seconds on average, of which the operating point and the ``reset`` of a job's deck take about a third (einvn_4 at tt: 588 points in 25.6 s with the transients cut to 1 ps, against 74 s whole).
Keeping only the model bins that the netlists' widths and lengths reach would cut that third by about a tenth, because the operating point, not the parsing, dominates.
The rest follows from the step and end time of each point, which the bound sets.
