# zone-drift

zone-drift characterises tri-state output drivers of the sky130 process and writes Liberty for them.
It runs ngspice 45 in batch mode on the cell netlists of the sky130A kit and writes combinational and three_state_enable arcs with delay and transition tables, three_state_disable arcs with delay tables, and the capacitance of every input pin and of Z.
When models, options, ngspice or corners change, `zone-drift drift` reports which enable, disable and other figures moved between two runs, by how much, and which input moved them.
Every number comes from its own ngspice runs.
The kit Liberty is read only for its header (measurement thresholds, slew derate and units), a failed run is never given a default, and no tolerance is widened to pass.

Each cell and corner starts with one pins job, which measures the input pin capacitances, the Z capacitance with the driver off (rise and fall) and the on-resistance up and down.
One job per refinement batch follows, and one more for the direct-run check.
Each job is one ngspice process in its own folder build/work/PID/CORNER/CELL/JOB, where PID is the zone-drift process, with `set num_threads=1` in its .spiceinit, HOME set to the folder, OMP_NUM_THREADS=1, and SPICE_USERINIT_DIR, SPICE_SCRIPTS and SPICE_LIB_DIR removed.
Every point reads back the source levels, the ramp time and the load from ngspice and fails its job when a value did not take.

All jobs of a run share one pool with one worker per core (`-j` sets another count).
A job waits in a single queue with the jobs of every other cell and corner.
When a worker takes a job while nothing else waits and other workers are idle, the job is split over several processes, each with at least three model loads of estimated transient work, and the outcomes are put back in point order.
The run prints the points, jobs and core-seconds (user plus system time of its ngspice processes) of every cell and corner, and a progress line at every tenth of a job of 50 points or more.

The refiner probes the midpoints of both axes and the cell centres, and adds quarter points where neighbouring slopes differ by a ratio of more than 2.
A probe misses the refinement aim when it differs from the bilinear value by more than 2 % of the probe or 0.8 ps, whichever is larger.
Refinement takes at most 3 rounds and 12 points per axis.
After the last round that added points, one more pass probes the new intervals and adds nothing.
Every simulated point off the final grid is then judged against the final tables.
An arc edge is left out of the library when any of them lies outside the specification's bound of 5 % or 2 ps, whichever is larger.
An arc edge whose probes end between the aim and the bound is written, and the run report names it with its worst probe.

The direct-run check then reads each cell back from a one-cell Liberty text and simulates every table again at three grid points and three held-out points, one or two thirds into an interval of both axes, chosen with a fixed seed.
Its steps are sized from the same measured on-resistance as the grid.
An arc edge with a point outside the bound is left out too, and a measure that ngspice cannot take (Z never crossing) counts as such a point, as does a disable point whose held level fails its check.

The load index of a table for a rising Z edge is the measured rise_capacitance of Z plus each entry of `load_pf`, and for a falling edge the fall_capacitance plus the same entries.
The bench applies the index minus the capacitance of that edge, which matches the load that OpenSTA puts on the net.

### Disable arcs

In a disable point the driver holds Z at a rail against a pull to the other rail, and the enable pin ramps to turn it off.
The pull is `disable.pull_ratio` (25) times the on-resistance that holds Z, measured in the pins job of the same cell and corner, so cell_rise (0 to Z) uses the pull-down's and cell_fall (1 to Z) the pull-up's.
In run 58de3c1b25cd of spec/ci.toml the pulls of the anchors span 13.1 to 330.6 kohm, and every held level lies 3.42 to 3.52 % of vdd off its rail.
The delay runs from the enable pin crossing its input threshold to Z moving `disable.change_pct` (10) % of vdd from the level it held just before the edge.
The fragment takes that level from an operating point (`op`, which ignores `.ic`), sets the `.ic` of Z and the target of `zd_delay` from it with `alterparam`, and then runs the transient.
The held level must lie within 5 % of vdd of its rail, and its distance from the rail within a quarter of the distance that the divider of on-resistance and pull gives, or the point fails with both figures.
The end time is the ramp plus 2 ns plus one time constant of the pull on the load index, and the largest step a tenth of the time the pull takes to move the load index by the change, on the same ladder (0.5 ps at least).
The pull is a derived value of the point, kept in the cache entry and the run record beside the applied load and the step.

A disable arc drives no edge, so its rise_transition and fall_transition are `scalar` 0, as in the kit's libraries, and the writer refuses any other value.
A measured transition of the pull's RC would become the slew at Z of every path through Z, because OpenSTA takes the worst slew over the arcs into a pin.
Each library records the bench in `zd_disable_pull_ratio` and `zd_disable_change_pct`, which the direct-run check uses in place of the spec's.
The direct-run check compares the disable delay tables and never their transitions, and measures the on-resistance again when it runs on its own.

The run report gives, for each disable edge, the pull, the held level beside the divider's, the range of the delay table, the worst direct-run error, and a hand check.
The hand check takes the enable-side delay from the table at the first transition and first load, adds the time that the pull needs to move the last load index by the change from the divider level, pull times load times ln(d / (d - change)) with d the divider level's distance from the pull's rail, and must meet the table within 10 %.

## Requirements

zone-drift and its tests need these on the machine, and .ci/run checks for each before it starts.
.ci/run installs make, coreutils and git with apt when they are missing.

| Requirement | Check in .ci/run |
|---|---|
| `signoff` | on the PATH |
| ngspice 45 | `ngspice -v` reports ngspice-45 |
| OpenSTA | `sta` on the PATH |
| Yosys | `yosys` on the PATH |
| `stdbuf` | on the PATH |
| sky130A kit | `$PDK_ROOT` is set and holds sky130A |
| Rust toolchain | `cargo` on the PATH |

signoff judges the Liberty that zone-drift writes, and its last line is the verdict.
Only a last line of `SIGNOFF PASS` is signed off.

## Setting up

On a fresh machine two commands build and test the project.

```
make
make test
```

`make` builds the release binary and characterises the embedded default spec into build/lib/.
Every point is kept in build/cache, so `make` on an unchanged tree simulates nothing and ends in seconds.
`make test` is the CI suite, and .ci/run calls it after its checks of the machine.
Each stage of `make test` prints its time.

| Stage | Action |
|---|---|
| `unit` | `cargo test --release --locked` |
| `ci-lib` | characterises spec/ci.toml (the three anchors at the five 1.8 V corners) into build/lib/kit/ |
| `drift` | the drift reports of the demonstration runs and the reltol study (see [Drift](#drift)), every base point taken from the cache of `ci-lib` |
| `first-pass` | `signoff run signoff/kit-first.toml --only arcs,reference` on every corner's library, then `zone-drift reconcile` on its arcs items |
| `prune` | removes the arcs that the first pass found outside the bound, takes the kit medians of every corner without them, and runs `first-index` on every library |
| `signoff` | `signoff run signoff/kit.toml`, whose last line is the verdict that counts, report in build/reports/signoff-kit.txt |
| `checks` | the enable-only median of every corner that signoff judged (at most 25 %), the reconciliation of the second run's failed arcs items, the gate on signoff/pending, the OpenSTA slew test of every library, and the error histograms |
| `pending` | prints signoff/pending |

The first pass reads every corner, whatever signoff/kit.toml leaves out, so that each corner's medians are measured in every run.
Its verdict is not taken, and a FAIL there (exit 1) does not stop `make test`, but reconcile fails when its arcs check did not run.
signoff/kit.toml gives a `lib` to every corner whose medians pass, and only the second run's verdict counts.

`make bench` characterises spec/ci.toml into build/bench and prints the cost table of the run report with the wall time.
build/bench starts empty each time, so the figures are those of a run without a cache.

signoff/kit.toml plants two faults, each a patch in tests/faults/ that starts with the words "Deliberate test bug".
Each fault target saves the name of the base run, characterises its own small spec into the same build folder and merges its record over the base record.

| Fault | Target | Caught by |
|---|---|---|
| the Liberty writer inverts einvn_4's enable | `make fault-einvn` | signoff logic |
| the point key leaves out the corner field | `make fault-corner-key`: einvp_1 at tt fills the cache, then einvp_1 at tt and ss takes every ss point from the tt entries | signoff arcs on einvp_1's A to Z fall delay at ss_100C_1v60 |

## Usage

```
zone-drift run [SPEC] [-j N] [--build DIR] [--set NAME] [--frozen | --index MANIFEST] [--option WORD]...
```

| Option | Meaning | Default |
|---|---|---|
| `SPEC` | spec file | the embedded spec/default.toml (three kit anchors at tt_025C_1v80) |
| `-j N` | parallel ngspice jobs | one per core |
| `--build DIR` | build folder | `build` |
| `--set NAME` | cell set, which names the library | `kit` |
| `--frozen` | the spec's start grid, with refinement and the direct-run check off | refined |
| `--index MANIFEST` | the final index of every arc edge of that run record, refinement and the direct-run check off | refined |
| `--option WORD` | an ngspice option (`name=value`, or `name` for a flag) that replaces the spec's option of that name | the spec's options |

A frozen run and a run on an index measure the pins of each cell and corner again and derive the applied load, step and pull from them.
With `--index`, drivers are paired with the record's by name and corners by name, else by place among the corners that no name pairs, and the load index is taken as it stands, so a point whose index lies below the run's own Z capacitance fails.
Such a run writes its run record and a library head of its own (build/cells/SET/CORNER/frozen.head), but no cell fragment, and its record cannot be merged.

The run ends with `simulated N points in J ngspice jobs`, the core-seconds and the wall time, then `N points simulated, M taken from the cache` and the name of its run record.
It writes one fragment per cell under build/cells/SET/CORNER and the run record build/runs/RUN/manifest.json.
`check-arcs` and `reconcile` take `-j` too and run their ngspice jobs through the same kind of pool and the same cache.

```
zone-drift merge MANIFEST... [--set NAME] [--build DIR]
```

The merge writes one library per corner from the fragments that the run records name, and `make merge SET=NAME` merges the set's last run.
A later record replaces the library head of a corner and the cell of the same name at that corner, and cells are written in order of name.
A fragment whose digest differs from the one recorded, or a record of another set, stops the merge, and the library folder of a corner that no record names is removed.

| Output | Content |
|---|---|
| build/cells/SET/CORNER/library.head | library header |
| build/cells/SET/CORNER/CELL.lib | cell group |
| build/cells/SET/CORNER/CELL.templates | table templates of the cell |
| build/cells/SET/CORNER/CELL.points.csv | every simulated point |
| build/cells/SET/CORNER/CELL.misses.csv | every point outside the bound of the arcs left out |
| build/cells/SET/CORNER/CELL.direct.csv | every comparison of the direct-run check |
| build/cells/SET/report.md | run report: the header of each corner, cost and arcs of each cell and corner, arcs written between aim and bound |
| build/reports/direct-SET-CORNER-CELL.md | direct-run check of one cell and corner |
| build/lib/SET/CORNER/zone_drift_SET_CORNER.lib | merged library |
| build/work/PID/CORNER/CELL/JOB | deck and ngspice output of one job |
| build/cache/KK/KEY.json | one simulated point, KK being the first two digits of its key |
| build/runs/RUN/manifest.json | run record |
| build/runs/SET.last | name of the set's last run |
| build/report/drift-BASE-NEW.md, .csv | drift report of two runs |
| build/report/reltol.csv, reltol-rows.txt | drift report of the reltol study and its pending rows |
| build/report/histogram-SOURCE.csv, .svg | error histograms of kit, direct or drift |
| build/drift/ | the model copy and the run names of `make drift` |

The points CSV has the columns cell, corner, role, kind, edge, transition_ns, load_pf, applied_pf, delay_ns, transition_out_ns and charge_fc.
The misses CSV has the columns cell, corner, arc, edge, quantity, transition_ns, load_pf, table_ps, probe_ps, error_pct and source (probe, direct or signoff).
The direct CSV has the columns cell, corner, arc, edge, quantity, transition_ns, load_pf, role (grid or held-out), table_ps, measured_ps and error_pct, the error being (table - measured) / |measured|.

## Cache and run records

Every point has a key, the SHA-256 of five fields, each written as its name and the SHA-256 of its text.

| Field | Text |
|---|---|
| deck | the bench with the point's fragment, rendered at point index 0, and the cell's subcircuit; every level is a share of the `vdd` parameter, and the derived values (applied load, step, stop time, pull) are numbers |
| corner | model section, temperature and supply |
| options | the `.option` lines of every job, lower case and sorted, then `autostop` |
| model library | the path (relative to the top file's folder) and SHA-256 of every file that any section of `kit.models` reaches through `.lib` and `.include`, sorted by path |
| ngspice | the whole `ngspice -v` output and the SHA-256 of the binary found on PATH, of its spinit and of the job's .spiceinit |

A job takes every point whose key is stored and simulates the rest in one ngspice process (or a split of it).
Points with equal keys in one command are simulated once, and a point that another job is simulating is waited for.
A point is stored as soon as its block of output has been read and checked, so a stopped run keeps every point it finished.
An entry is written under build/cache/tmp and renamed into place, so no reader sees half of one, and two commands can share one cache.
An entry that does not read back, or that was written by another version of the reader, is reported and simulated again.
Capacitance and on-resistance are taken from the swing that ngspice read back, so every value derived from a point follows from its record.

Each entry and record also holds the digest of the point's deck before its derived values are filled in.
That text is the deck field that a drift report compares.
An arc point's applied load, step and stop time stay symbols in it, and a disable pull is written as its ratio to the holding on-resistance (`'2.500000e1*{rhold}'`).
It adds the digest of the decks of the cell's pins job and the version of the rules that derive those values (`DERIVATION` in src/simulate/bench.rs), because an arc point's derived values follow from both.
A test pins the results of those rules, and the version must change with them.

Every corner must measure by the thresholds and slew derate of `kit.header`, because they enter the deck text and the corner field holds none of them.
The run record holds the spec, the set, the grid (`refined`, `frozen` or `index RUN`), the option and ngspice texts, every model file with its digest, each corner with its kit header and the fragments it wrote and their digests, and every point taken with its cell, corner, key, field digests, deck digest before the derived values, derived values and measured values.
For each cell and corner it holds the pin capacitances and on-resistances and the final index of all six arc edges, written or left out.
It also holds what rebuilds the decks of the run: the options, the top file of the model library, the disable bench, every deck template and each driver's pins, polarity and subcircuit text.
RUN is the first 12 digits of the SHA-256 of the run's sorted point keys.

SIGINT or SIGTERM stops zone-drift: it kills every ngspice it started (each runs in a process group of its own), waits for any entry or output file being written, and exits with 130 or 143.
The next run takes every finished point from the cache.

## Drift

```
zone-drift drift BASE NEW [-j N] [--build DIR] [--out DIR] [--expect FIELDS] [--expect-files FILES] [--flagged ARCS] [--shares-of CSV] [--rows FILE]
```

The differ compares two run records entry by entry on the base run's final index.
An entry is the delay or transition at one index point of an arc edge (the delay alone for a disable arc), or one of the eight pin figures of a cell and corner.
The new figures are the new run's inputs taken on the base run's final index with refinement off, through the cache, so a new run made with `run --index BASE` gives every point from the cache.
The cache of that run is opened with the new record's option, model and ngspice fields, so recorded points are found even where the machine has changed since, and a point that must be simulated needs the machine's model library and ngspice to be the recorded ones.

For each entry the fields ngspice, options, models, corner and deck (the deck text before the derived values) of its base and new points are compared.

| Fields that differ | Cause given |
|---|---|
| none, value equal | `none` |
| one | that field; for models the report also lists the files whose digests differ |
| several | `chain`, with each step's share |
| none, value moved | `unexplained`, which fails the command |

The chain runs the base run's inputs with one more field switched to the new run's at each state, in the order ngspice, options, models, corner, deck, over every field that differs for an entry with more than one.
Each state measures the pins of its cells again with its own inputs and takes every point through the cache.
A step's share is the state's value less the previous state's, so the shares add up to the change.
A state whose inputs are gone (a model file no longer has its recorded digest, or the ngspice on PATH is not the recorded one) leaves the entries that need it unattributed, and the report names the input.
An entry with one differing field needs no state, so it keeps its cause whatever is gone.

An entry is out of tolerance when it moves by more than 1 % of its old value or, for a time, 0.5 ps, whichever is larger, and its arc edge is flagged.
The report is build/report/drift-BASE-NEW.md and .csv.
The CSV has the columns cell, base_corner, corner, kind, edge, quantity, transition_ns, load_pf, unit (ps, fF or ohm), old, new, change, change_pct, cause, share_ngspice, share_options, share_models, share_corner, share_deck and out_of_tolerance.
Corners of the two runs pair as for `run --index`.

| Option | Fails the command unless |
|---|---|
| `--expect FIELDS` | the fields that differ over all entries are exactly these (comma-separated), or with `none` no field differs and nothing moves |
| `--expect-files FILES` | the model files whose digests differ are exactly these |
| `--flagged ARCS` | the flagged arc edges and pin figures are exactly these, as `*/KIND/EDGE` |
| `--shares-of CSV` | each chain share of a field equals the entry's change in that report, where the field was the single cause |
| `--rows FILE` | the options alone differ; writes an `zd:reltol` row for each flagged arc edge |

### Demonstration runs

`make drift` compares einvp_1 at tt_025C_1v80 (tests/cases/drift/einvp_1_tt.toml, refined, every point from the cache of `ci-lib`) with runs on its final index.

| Run | Change | Expectation |
|---|---|---|
| control | none | no field differs and nothing moves |
| reltol | `--option reltol=1e-4` | options |
| corner | ff_n40C_1v95 | corner |
| models | a copy of the combined library built by tests/cases/drift/edit_models.sh, whose one change is `sw_vth0_sky130_fd_pr__nfet_01v8` from 0.0 to 0.05 in continuous/parameters_fet_tt.spice | models, and that file alone |
| two | reltol 1e-4 and ff_n40C_1v95 | options and corner, each options share equal to the change of the reltol run |

In the CI run of this version the base is run 0cd934318948, and every report names the cause that its run changed.

| Run | Record | Entries moved (of 1132) | Out of tolerance | Flagged arc edges and pin figures |
|---|---|---|---|---|
| control | 58273ce0dc7b | 0 | 0 | none |
| reltol | 0fcb3b274785 | 1076 | 0 | none |
| corner | b857321a209b | 1132 | 1129 | all 12 |
| models | 5280bbd8f761 | 1132 | 889 | 12, all but the pull-up resistance and A's fall capacitance |
| two | 6a42838ea0d6 | 1132 | 1129 | all 12; the options shares lie within 2.67 ps, the corner shares have a median of 37.1 ps |

In the model run the pull-down on-resistance rises 20.33 % and the pull-up moves 0.001 %.
A separate DC run of einvp_1 with the same two libraries, V/I with Z held at 0.05 to 0.15 V, gives +17.8 to +19.0 % for the pull-down and 0.00 % for the pull-up, which the sweep over 0.05 to 0.15 V of the pins job matches in size and edge.

The copy of the library keeps the kit's layout of libs.tech/combined and libs.ref/sky130_fd_pr/spice under build/drift/models, because the corner files include the device models through `../../../libs.ref`.
The threshold switch is read by the nfet_01v8 model of the tt section and not by ss, ff, sf or fs, which include their own parameter files.

### reltol study

The three anchors, one of each grid class, at tt_025C_1v80 and ss_100C_1v60 (tests/cases/drift/reltol_study.toml) run on their start grid with `--frozen` at reltol 1e-3, whose points come from the cache of `ci-lib`, and again on that index at reltol 1e-4.
Their drift report is build/report/reltol.csv.
In the CI run of this version (run 4b0bc128d8ad against fd0bf53fa431) 3255 of 3408 entries move, and two are out of tolerance: ebufn_2's disable fall delay at 10 ps and the first load, +1.31 % (+3.03 ps) at tt_025C_1v80 and +1.13 % (+2.93 ps) at ss_100C_1v60.
Every arc edge that it flags must stand on signoff/pending as `zd:reltol:CELL/CORNER/KIND/EDGE` with its largest move in percent, and every such row must name a flagged edge.

### Histograms

```
zone-drift histograms [--kit CSV...] [--direct CSV...] [--drift CSV...] [--out DIR]
```

Each source gives signed errors per arc class and quantity: against the kit tables ((own - kit) / |kit| from signoff's reference.CORNER.csv), against the own direct runs (the held-out points of the direct CSVs, because a grid point mostly takes the cache entry that made the table) and between two runs (change_pct of drift CSVs).
For each source given, build/report/histogram-SOURCE.csv counts the errors in fixed bins with an underflow and an overflow bin, and histogram-SOURCE.svg draws six panels (combinational, three_state_enable and three_state_disable, each for delay and transition) with the median and the bound of the source.
A disable arc has no transition to compare, and its panel says so.
The `checks` stage draws all three sources, the drift one from the reltol study.

## Pruning after the first signoff pass

The first signoff pass reads the library of every corner, and its arcs check lists the delay and slew items that miss their tables.
`zone-drift reconcile` simulates each failed item again with signoff's load and with the index less Z's capacitance.
`zone-drift prune` then removes from the libraries the arc edge of every failed item that reconciliation does not explain, and `zone-drift medians` computes the median errors against the kit for each corner without the removed arcs.

```
zone-drift prune REPORT --reconciled CSV --lib LIB... --out REMOVED_CSV
zone-drift medians REFERENCE... --removed CSV... [--out FILE]
```

An item names its arc by related pin, and by sense where it carries `~neg` or `~pos`.
Prune cuts the cell_rise and rise_transition groups (or the fall pair) out of that Z timing group, and a timing group left without a table is removed whole.
The cut is made on the Liberty text, which is otherwise left as it was.
Before the edited text replaces a library, it is read back and must hold exactly the former contents less the removed tables.

Prune fails, and leaves every library as it was, in these cases:

- the report's `checks.arcs.status` is missing or is not pass, fail or open (reconcile refuses such a report too),
- the reconciled CSV does not list exactly the report's failed delay and slew items with their table figures,
- a library is not among the report's inputs by its sha256, or no library is given for the corner of an item to remove.

The edit changes the library's sha256, so prune runs once for each report.

The removed CSV has the columns of the misses CSV, one row per removed item, with source `signoff`.
Its table_ps comes from the report and probe_ps is the own figure at the index less Z.
Both errors are (table - figure) / |figure|, signoff's taken against the end of its ngspice range nearer to the table, and error_pct is the one of larger magnitude.

Medians reads signoff's reference.CORNER.csv of each corner and leaves out the rows of removed arcs, matched by cell, corner, timing_type and the edge of the table name.
It writes build/reports/medians.csv and fails only on an input that cannot be read.

| Column | Content |
|---|---|
| corner | from the name of the reference CSV |
| enable_pct, enable_count | median error of the three_state_enable rows (%) and their count |
| overall_pct, overall_count | median error of every row (%) and their count |
| passes | `false` when either median lies above 25 % or has no row |

```
zone-drift first-index LIB... --spec SPEC
```

`first-index` checks that in every table on Z of the written libraries, index_2[0] less the rise_capacitance (cell_rise, rise_transition) or fall_capacitance (cell_fall, fall_transition) of Z equals the first `load_pf` entry of the driver's grid class within 0.01 % of index_2[0] plus 1e-9 pF.
A miss, a cell that is not a driver of the spec, a missing Z capacitance or a library without a table on Z fails the check.

## Slew at Z in OpenSTA

OpenSTA keeps the worst slew over every arc into a pin, the enable arc included and whatever the case analysis, so the slew that a written library gives to the net behind Z is checked in OpenSTA itself.

```
zone-drift slew-test LIB... [--out CSV] [--build DIR]
```

For each cell whose Z has a combinational group and a group of its enable pin, a netlist is written in which instance u1 takes its data pin from port a and its enable pin from port en, and drives net z into the data pin of a second instance u2 (enable from port en2, Z to port y).
`sta -no_init -no_splash -exit` runs a script in build/slew/LIBRARY/ that reads the library and the netlist, sets an input transition on a and a different one on en, both inside index_1 and off its points, and sets no load.
It prints `get_property [get_pins u1/Z] slew_max_rise` and `slew_max_fall`, then disables u1's arcs from the enable pin to Z with `set_disable_timing` and prints both again.

The expected slews are bilinear lookups in the library at the net's load, which OpenSTA takes for each edge as the rise_capacitance (or fall_capacitance) of Z plus that of u2's data pin, or the pin's capacitance where the edge has none.

| Enable arcs | Expected slew of each Z edge |
|---|---|
| timed | the larger of the combinational transition at a's slew and the three_state_enable transition at en's slew |
| disabled | the combinational transition at a's slew |

A three_state_disable arc counts as 0, so a disable transition above 0 that sets the slew fails the edge.
An arc edge that the library leaves out is left out of the expectation, and a missing combinational edge is named in the output, where OpenSTA must then report no slew (-INF) once the enable arcs are disabled.
OpenSTA must agree within 0.1 % or 0.1 ps, whichever is larger.
A library that cannot be read, a cell without a Z pin, a library with no slew to compare, sta missing or exiting with an error, output on stderr, or a line of sta output other than the four slews fails the check.
The CSV has one row per cell, enable arcs and edge with the columns library, cell, enable_arcs, edge, data_slew_ns, enable_slew_ns, load_pf, combinational_ns, enable_ns, disable_ns, expected_ns, found_ns, result and note.

## Spec file

A spec is a TOML file.
An unknown key, a wrong type or a value out of range stops the run with an error that names the key (for example `corner[1].vdd`) and, for a TOML error, the line.
Paths may contain `$NAME` or `${NAME}` and must name existing files.

| Key | Meaning | Allowed values |
|---|---|---|
| `options` | ngspice options for every deck | `name=value` for an option that takes a value and `name` for a flag, each a name that ngspice 45 knows other than `temp` (set by each corner), default `["reltol=1e-3"]` |
| `kit.name` | kit | `sky130A` |
| `kit.models` | combined model library | file |
| `kit.header` | kit Liberty whose header is used | file |
| `kit.lef` | cell LEF | file |
| `corner[].name` | corner name | letters, digits and underscores, unique |
| `corner[].process` | model corner | `tt`, `ff`, `ss`, `sf`, `fs` |
| `corner[].temp` | temperature (C) | -40 to 125 |
| `corner[].vdd` | supply (V) | 1.2 to 1.95 |
| `corner[].header` | kit Liberty made at the corner's own conditions, used instead of `kit.header` for this corner | file whose nom_voltage and nom_temperature equal `vdd` and `temp` to 1 ppm of the larger value (at least 1e-6) |
| `grid.CLASS.transition_ns` | input transitions of the start grid (ns) | 2 to 12 entries, strictly increasing, above 0 and at most 10 |
| `grid.CLASS.load_pf` | load beyond the Z capacitance (pF) | 2 to 12 entries, strictly increasing, 0.0005 to 10 |
| `driver[].name` | cell subcircuit | letters, digits and underscores, unique |
| `driver[].netlist` | SPICE file that holds the subcircuit | file |
| `driver[].function` | logic function of Z | `PIN` or `!PIN`, not Z |
| `driver[].enable` | enable pin | a pin other than the function's input and Z |
| `driver[].enable_level` | level that enables the driver | `high` or `low` |
| `driver[].class` | grid class of the driver | a `grid.CLASS` of the spec |
| `disable.pull_ratio` | pull of a disable point as a multiple of the holding on-resistance | 20 to 100, default 25 |
| `disable.change_pct` | change of Z from its held level that ends a disable delay (% of vdd) | 2 to 25, default 10 |

At least one corner, one grid class and one driver are required.
Before any simulation each driver's subcircuit must be in its netlist, with its function's input pin, its enable pin and Z among its ports, and the cell must be in the LEF.
The error names the key (for example `driver[1].function`), and every corner's header must have the thresholds and slew derate of `kit.header`.
Option names are lower-case letters, digits and underscores, and values hold no spaces.

## Deck templates

The bench is one circuit for every point of a job.
Its `.control` block takes one fragment per point, and each fragment sets the bench parameters with `alterparam`, runs the transient and prints its read-back.

| Template | Point | Stimulus | Result |
|---|---|---|---|
| decks/bench.sp | every job | PWL sources on A, the enable pin and Z (through `rz`: 1 mohm, the disable pull or 1e15 ohm), behavioural trig and out sources | `.meas` cards `zd_delay`, `zd_slew`, `zd_tin`, `zd_hold` |
| decks/combinational.sp | combinational arc | ramp on the input, enable asserted, Z loaded | delay and transition |
| decks/three_state_enable.sp | three_state_enable arc | ramp on the enable pin, Z held at the other rail by `.ic` alone | delay and transition |
| decks/three_state_disable.sp | three_state_disable arc | driver on against the pull through `rz`, operating point, then a ramp on the enable pin | delay, and the held level `zd_op` with `zd_vdd` and `zd_target` |
| decks/pin_capacitance.sp | input and enable pin capacitance | 100 ps ramp on the pin through its source | charge `zd_q` over the swing |
| decks/z_capacitance.sp | Z capacitance | driver off, Z ramped through `vz` | charge `zd_q` over the swing |
| decks/resistance.sp | on-resistance | driver on, Z swept slowly near the rail it drives | mean current from `zd_q` |

The four `.meas` cards succeed in every kind of point, so autostop ends each transient.
Charge is measured by a control-mode `meas` command after the transient, because an integ `.meas` card disables autostop for the whole deck.
`zd_hold` sits at the end of the charge window and keeps autostop from cutting the integral short.

Pin capacitance is the charge over the swing of the pin's source during the ramp plus 500 ps, taken as the mean over the other input's two levels, for rise and fall separately.
Z capacitance is taken with the driver off as the mean of A = 0 and A = 1.

The largest transient step of an arc point is a tenth of the expected output edge, 1.4 times the on-resistance of the edge times the point's own load index, rounded down to 0.5, 1, 2, 5, 10 or 20 ps.
It depends on nothing but the point's own inputs.
The input ramp needs no step limit of its own, because ngspice cuts the step at each corner of the PWL source.
The ramp check `zd_tin` runs from the lower slew threshold to the delay threshold of the input, so that autostop can end a slow ramp soon after Z has switched.
Each point destroys its plots once they are read, because ngspice slows down as hundreds of plots pile up in one process.

## Open items

signoff/pending is the one list of what is not met or not built.
Each row is keyed NAME:CHECK or NAME:CHECK:ITEM and gives its reason.
A reason that starts with `tool:` marks an item for which signoff cannot serve this library, and gives what was seen and the own check that stands in.
Rows keyed `zd:` are the project's own (for example `zd:unbuilt:ladder_study`).

`zone-drift pending` gates the list against the written libraries, the misses CSVs and the removed CSVs of prune (both given with `--misses`), the reconciled CSVs, with `--medians` medians.csv, and with `--reltol` the drift CSV of the reltol study.
A `tool:` row stands only for an item that a reconciled CSV explains, even where the item is absent from the libraries.
A row NAME:liberty:CORNER/present fails for a corner whose medians pass, because that corner's library must be signed off.
A corner whose medians fail needs such a row, and its reason must give each median as a number with %, equal to the CSV's value at the number's own decimals (27.4 % stands for 27.413).
A `zd:left_out` row must name an arc edge that the libraries lack and a misses CSV lists, and its reason must give the measured error.
The `tool:` rows of the arcs items are written by `zone-drift reconcile --rows` in the `checks` stage (build/reports/tool-rows.txt) and copied into the list.
The row `zd:budget:characterisation` gives the measured cost of the CI sample against the target of 100 core-seconds per cell and corner; the gate does not judge it, because core-seconds follow the load on the machine.
`make test` prints the list at its end.
The state of every finding of the design review of the architecture and of the plan's reviews is kept in *Review findings*.
