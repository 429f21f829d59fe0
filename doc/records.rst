Cache and run records
=====================

Every simulated point is stored under a key, and every run lists the points it took in a run record.
A change of models, options, ngspice or corner therefore simulates exactly the points that it touches, and two records can be compared entry by entry.

Point key
---------

The key of a point is the SHA-256 of five fields, each written as its name and the SHA-256 of its text.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Text
   * - deck
     - the bench with the point's fragment, rendered at point index 0, and the cell's subcircuit, in which every level is a share of the ``vdd`` parameter, and only the derived values (applied load, step, stop time, pull) are numbers
   * - corner
     - model section, temperature and supply
   * - options
     - the ``.option`` lines of every job, lower case and sorted, then ``autostop``
   * - models
     - the path (relative to the top file's folder) and SHA-256 of every file that any section of ``kit.models`` reaches through ``.lib`` and ``.include``, sorted by path, then the line ``zone-drift-model-include N`` with the version of the rules that make the generated model include (see *Characterisation method*, Model include)
   * - ngspice
     - the whole ``ngspice -v`` output and the SHA-256 of the binary found on PATH, of its spinit and of the job's .spiceinit

The models field covers the whole library, so a change of corner changes the corner field alone.
The generated include that a job loads is derived from the files of this field like the applied load from the pins job, and is not digested itself, so a point keys alike at every corner apart from the corner field.
The record keeps the include line among the model files, and a drift chain loads the whole library for a record without it and refuses a record of another include version with both versions named.
Because the deck field is rendered at index 0, neither a point's neighbours nor its place in a job enter its key.
The thresholds and slew derate of the kit header enter the deck text and not the corner field, which is why a corner's own header must have those of ``kit.header``.
A pins point's deck field is its whole deck.

Cache
-----

The cache is build/cache, one file per key (build/cache/KK/KEY.json).
A job takes every point whose key is stored and simulates the rest in one ngspice process or a split of it.
Points with equal keys in one command are simulated once.
A job claims only the points that no other job runs, simulates them and releases its claims before it waits for the others, and after a wait it claims whatever is still missing.

A point is stored as soon as its block of output has been read and checked, so a stopped run keeps every point it finished.
After the first text outside a point block, no point of the job is stored early, and the points are stored from the whole output only if it reads.
An entry is written under build/cache/tmp and renamed into place, so no reader sees half of one and two commands can share one cache.
An entry that does not read back, or whose version differs from the reader's ``ENTRY_VERSION``, is reported and simulated again.

Each entry and each point of a record also holds the digest of the point's deck before its derived values are filled in.
That text is the deck field that a drift report compares.
In it the applied load, step and stop time of an arc point stay symbols and the disable pull is written as its ratio to the holding on-resistance.
For an arc point it adds the digest of the decks of the cell's pins job and the ``DERIVATION`` version of the rules that derive those values, because an arc point's derived values follow from both.
A test pins the results of those rules, and the version must change with them.

Run record
----------

The run record build/runs/RUN/manifest.json holds the spec, the set, the grid (``refined``, ``frozen`` or ``index RUN``), the option and ngspice texts, and every model file with its digest.
It holds each corner with its kit header and the fragments it wrote with their digests.
For each cell and corner it holds the pin capacitances, the on-resistances, the final index of all six arc edges, written or left out, the line that names each left-out arc edge, and the cost (points simulated, by role for the pins, the grid, the probes and the direct-run check, ngspice jobs, CPU seconds of loading and core-seconds).
A run that takes every point of a cell and corner from the cache keeps the cost of the earlier record of the same name, because the same points give the same run name, and marks it as carried.
Every point taken is listed with its cell, corner, key, field digests, deck digest before the derived values, derived values and measured values, one row per cell, corner and key.
The record also holds what rebuilds the decks of the run: the options, the top file of the model library, the disable bench, every deck template and each driver's pins, polarity and subcircuit text.
RUN is the first 12 hex digits of the SHA-256 of the run's sorted point keys, and build/runs/SET.last names the set's last run.

Each run writes its report to build/runs/RUN/report.md: the libraries its cells go into, the kit headers, the cost of the run that simulated each cell and corner, every arc edge with its worst probe, the arc edges left out and the disable benches.
A run in which a cell and corner fails writes no fragment, record or report, and says how many cells and corners failed and how many points it simulated.

The merge takes ``--set`` and refuses a record of another set or a fragment whose digest differs from the recorded one.
It writes build/lib/SET/report.md, which lists every cell and corner of the set's libraries with the run that supplied it, that run's cost and its left-out arc edges, so a second spec merged into the same set is covered with the first.
A later record replaces the library head of a corner and the cell of the same name at that corner, cells are written in order of name, and the library folder of a corner that no record names is removed.

SIGINT or SIGTERM stops zone-drift.
It kills every ngspice it started (each runs in a process group of its own), waits for any entry or output file being written, and exits with 130 or 143.
Output files, cache entries, the run record and the merged libraries are written under the stop's lock, and the record, the SET.last file and the libraries by temporary file and rename.
The next run takes every finished point from the cache.

Frozen and indexed runs
-----------------------

``run --frozen`` takes the spec's start grid, and ``run --index MANIFEST`` the final index of every arc edge of that record, each with refinement and the direct-run check off.
Both measure the pins of each cell and corner again and derive the applied load, step and pull from them.
With ``--index`` drivers pair with the record's by name, and corners by name or else by place among the corners that no name pairs.
The load index is taken as it stands, so a point whose index lies below the run's own Z capacitance fails.
Such a run writes its run record and a library head of its own (build/cells/SET/CORNER/frozen.head), but no cell fragment, and its record cannot be merged.

Drift report
------------

``zone-drift drift BASE NEW`` compares two run records on the base run's final index.
An entry is the delay or transition at one index point of an arc edge (the delay alone for a disable arc), or one of the eight pin figures of a cell and corner.
The new figures are the new run's inputs taken on the base run's final index with refinement off, through the cache, so a new run made with ``run --index BASE`` gives every point from the cache.
The cache is opened with the new record's option, model and ngspice fields, so recorded points are found even where the machine has changed since.
A point that must be simulated needs the machine's model library and ngspice to be the recorded ones.

For each entry the fields ngspice, options, models, corner and deck (the deck text before the derived values) of its base and new points are compared.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fields that differ
     - Cause given
   * - none, value equal
     - ``none``
   * - one
     - that field, and for models the files whose digests differ
   * - several
     - ``chain``, with each step's share
   * - none, value moved
     - ``unexplained``, which fails the command

The chain runs the base run's inputs with one more field switched to the new run's at each state, in the order ngspice, options, models, corner, deck, over every field that differs for an entry with more than one.
Each state measures the pins of its cells again with its own inputs and takes every point through the cache.
A step's share is the state's value less the previous state's, so the shares add up to the change.
A state whose inputs are gone (a model file no longer has its recorded digest, or the ngspice on PATH is not the recorded one) leaves the entries that need it unattributed, and the report names the input.
An entry with one differing field needs no state and keeps its cause whatever is gone.

An entry is out of tolerance when it moves by more than 1 % of its old value or, for a time, 0.5 ps, whichever is larger, and its arc edge or pin figure is then flagged.
An old value of 0 gives no percentage.
The report is build/report/drift-BASE-NEW.md and .csv.
The CSV has the columns cell, base_corner, corner, kind, edge, quantity, transition_ns, load_pf, unit (ps, fF or ohm), old, new, change, change_pct, cause, share_ngspice, share_options, share_models, share_corner, share_deck and out_of_tolerance.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Fails the command unless
   * - ``--expect FIELDS``
     - the fields that differ over all entries are exactly these (comma-separated), or with ``none`` no field differs and nothing moves
   * - ``--expect-files FILES``
     - the model files whose digests differ are exactly these
   * - ``--flagged ARCS``
     - the flagged arc edges and pin figures are exactly these, as ``*/KIND/EDGE``
   * - ``--shares-of CSV``
     - each chain share of a field equals the entry's change in that report, where the field was the single cause
   * - ``--rows FILE``
     - the options alone differ, and a ``zd:reltol`` row is written for each flagged arc edge

Demonstration runs
------------------

``make drift`` compares einvp_1 at tt_025C_1v80 (tests/cases/drift/einvp_1_tt.toml, refined, every point from the cache of ``ci-lib``) with runs on its final index that change one input or two.
Every demonstration and study run uses ``--set drift``, so the records of the kit set stay as they were.

The model copy is built by tests/cases/drift/edit_models.sh under build/drift/models.
It keeps the kit's layout of libs.tech/combined and libs.ref/sky130_fd_pr/spice, because the corner files include the device models through ``../../../libs.ref``.
Its one change is ``sw_vth0_sky130_fd_pr__nfet_01v8`` from 0.0 to 0.05 in continuous/parameters_fet_tt.spice, and the script fails unless exactly one line of one file differs from the kit.
The switch is read by the nfet_01v8 model of the tt section and not by ss, ff, sf or fs, which include their own parameter files.

In the CI run of this version the base is run 316cea2cd39e, and each report has 1132 entries.

.. list-table::
   :header-rows: 1
   :widths: 10 22 12 12 10 34

   * - Run
     - Change and expectation
     - Record
     - Entries moved
     - Out of tolerance
     - Flagged arc edges and pin figures
   * - control
     - none, ``--expect none``
     - 28734551acad
     - 0
     - 0
     - none
   * - reltol
     - ``--option reltol=1e-4``, options
     - dc524109f52b
     - 1076
     - 0
     - none
   * - corner
     - ff_n40C_1v95, corner
     - 5bdc8119b5e0
     - 1132
     - 1129
     - all 12
   * - models
     - the model copy, models and that file alone
     - dd0817baa98f
     - 1132
     - 889
     - 12, all but the pull-up resistance and A's fall capacitance
   * - two
     - reltol 1e-4 and ff_n40C_1v95, options and corner with each options share equal to the reltol run's change
     - fcb390ccfe4a
     - 1132
     - 1129
     - all 12

In run dd0817baa98f the pull-down on-resistance rises 20.33 % and the pull-up moves 0.001 %.
In run fcb390ccfe4a the options shares lie within 2.67 ps and the corner shares have a median of 37.1 ps.

Reltol study
------------

The three anchors, one of each grid class, run at tt_025C_1v80 and ss_100C_1v60 (tests/cases/drift/reltol_study.toml) on their start grid with ``--frozen`` at reltol 1e-3, whose points come from the cache of ``ci-lib``, and again on that index at reltol 1e-4.
Their drift report is build/report/reltol.csv.
Every arc edge that it flags must stand on signoff/pending as ``zd:reltol:CELL/CORNER/KIND/EDGE`` with its largest move in percent, and every such row must name a flagged edge.

In the CI run of this version (run d7054f6e8ef6 against a7059129a74d) 3255 of 3408 entries move.
Two are out of tolerance, both ebufn_2's disable fall delay at 10 ps and the first load: +1.31 % (+3.03 ps) at tt_025C_1v80 and +1.13 % (+2.93 ps) at ss_100C_1v60.

Histograms
----------

``zone-drift histograms`` gives signed errors per arc class and quantity from three sources.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Source
     - Option
     - Error
   * - kit
     - ``--kit`` signoff's reference.CORNER.csv
     - (own - kit) / \|kit\|
   * - direct
     - ``--direct`` CELL.direct.csv
     - the direct-run points between grid points, because a grid point mostly takes the cache entry that made the table
   * - drift
     - ``--drift`` drift CSV
     - change_pct

For each source given, build/report/histogram-SOURCE.csv counts the errors in fixed bins with an underflow and an overflow bin.
histogram-SOURCE.svg draws six panels (combinational, three_state_enable and three_state_disable, each for delay and transition) with the median and the bound of the source.
A disable arc has no transition to compare, and its panel says so.
The ``checks`` stage draws all three sources, the drift one from the reltol study.
