# zone-drift

zone-drift characterises the tri-state output drivers of the sky130 process with ngspice 45 in batch mode and writes Liberty for them.
Each library holds combinational and three_state_enable arcs with delay and transition tables, three_state_disable arcs with delay tables, and the capacitance of every input pin and of Z.
The own set also holds the pre-driver gates and the receiver, with one combinational arc per input, and every own cell has a Verilog model whose delays come from the library.
Every number comes from ngspice runs of the kit's own cell netlists.
The kit Liberty is read only for its header (thresholds, slew derate and units), a failed point is never given a default value, and no tolerance is widened to pass.

A spec file names the kit, the corners, the drivers, the gates and a start grid for each grid class.
For each cell and corner a pins job first measures the input pin capacitances, the capacitance of Z with the driver off and the on-resistance of the pull-up and pull-down.
These figures set the load index of every table, the largest transient step and the pull of the disable bench.
The grid is then simulated and refined until bilinear interpolation meets the refinement aim, and a direct-run check reads the written cell back and simulates it again at grid points and between them.
Every job loads its corner's models through an include generated from the kit's model library that reaches only the devices of the cells' netlists, and gives the printed values of the whole library.
An arc edge that misses the accuracy bound anywhere is left out of the library and listed with its error.

Every simulated point is stored in a content-addressed cache under a key made of its deck, corner, options, model library and ngspice build.
A run writes one Liberty fragment per cell and corner and a run record that lists every point with its key fields.
`zone-drift merge` turns the fragments named by run records into one library per corner.
When models, options, ngspice or corners change, `zone-drift drift` compares two run records, gives every enable, disable and other figure that moved and by how much, and names the input that moved it.

The written libraries are judged by the `signoff` command in two passes.
The first pass finds the arcs that signoff's own ngspice runs place outside the bound, `zone-drift prune` removes those that the load convention does not explain, and the second pass gives the verdict.
The project's own checks cover what signoff does not simulate, and signoff/pending lists every item that is not met or not built.

## Requirements

| Requirement | Check made by .ci/run |
|---|---|
| `signoff` | on the PATH |
| ngspice 45 | `ngspice -v` reports ngspice-45 |
| OpenSTA | `sta` on the PATH |
| Yosys | `yosys` on the PATH |
| Icarus Verilog | `iverilog` and `vvp` on the PATH |
| `stdbuf` | on the PATH |
| sky130A PDK | `$PDK_ROOT` is set and holds sky130A |
| Rust toolchain with rustfmt | `cargo` on the PATH, `cargo fmt --version` runs |

.ci/run installs make, coreutils, git and patch with apt when they are missing.
signoff judges the Liberty that zone-drift writes.
Its last line gives the verdict, and only `SIGNOFF PASS` is signed off.

## Setting up

```
make
make test
```

`make` builds the release binary and characterises the embedded default spec (the three kit anchors at tt_025C_1v80) into build/lib/kit/.
Because every point is kept in build/cache, `make` on an unchanged tree simulates nothing.
`make test` is the CI suite, which .ci/run calls after its checks of the machine.

## Usage

| Command | Action |
|---|---|
| `zone-drift run [SPEC]` | characterises every driver of SPEC (the embedded default without it) at every corner |
| `zone-drift merge MANIFEST...` | writes one library per corner from the fragments that the run records name |
| `zone-drift check-arcs LIB --report FILE` | compares a written library with direct ngspice runs |
| `zone-drift drift BASE NEW` | compares two run records and names the input that moved each entry |
| `zone-drift histograms` | error histograms against the kit tables, the direct runs and between runs |
| `zone-drift reconcile REPORT` | simulates signoff's failed arcs items with signoff's load and with the project's |
| `zone-drift prune REPORT` | removes the arc edges of failed items that reconcile does not explain |
| `zone-drift medians REFERENCE...` | enable-only and overall median errors per corner, less the removed arcs |
| `zone-drift median CSV` | enable-only median of one reference CSV against `--max` |
| `zone-drift first-index LIB... --spec SPEC` | checks the first load index of every table on Z or a gate's Y |
| `zone-drift specify SPEC LIB` | writes the specify block of each cell's Verilog model from a library, or with `--check` compares it |
| `zone-drift slew-test LIB...` | checks the slew at Z in OpenSTA |
| `zone-drift pending PENDING --lib LIB...` | gates the pending list |
| `zone-drift flagged --cell CELL --arc KIND CSV...` | fails on each arc edge of the cell and arc kind that the misses CSVs flag outside the bound |
| `zone-drift bench RECORD` | cost of each cell and corner of a run that simulated every point: points by role, processes, CPU seconds of loading and of points |
| `zone-drift grids BASE NEW` | arc edges of two runs whose final grid differs or that one run leaves out |

`zone-drift SUB --help` lists the flags of each command.
`-j N` sets the number of parallel ngspice jobs (one per core by default), and `--build DIR` the build folder (`build`).
The options of `run` are these:

| Option | Meaning |
|---|---|
| `--set NAME` | cell set, which names the library zone_drift_SET_CORNER (`kit`) |
| `--frozen` | the spec's start grid, with refinement and the direct-run check off |
| `--index MANIFEST` | the final index of every arc edge of that run record, with refinement and the direct-run check off |
| `--option WORD` | an ngspice option (`name=value`, or `name` for a flag) that replaces the spec's option of that name |

A run ends with the points it simulated and took from the cache, the core-seconds, the wall time and the name of its run record.
`make merge SET=NAME` merges the set's last run, and `make bench` characterises spec/ci.toml into an empty build/bench and prints the cost table (build/bench/table.md) with the wall time.

## Outputs

| Path under build/ | Content | Written by |
|---|---|---|
| cells/SET/CORNER/library.head | library header (frozen.head for a frozen or indexed run) | `run` |
| cells/SET/CORNER/CELL.lib, CELL.templates | cell group and its table templates | `run` |
| cells/SET/CORNER/CELL.points.csv | every simulated point | `run` |
| cells/SET/CORNER/CELL.misses.csv | every point outside the bound of the arcs left out | `run` |
| cells/SET/CORNER/CELL.direct.csv | every comparison of the direct-run check | `run` |
| runs/RUN/manifest.json, runs/SET.last | run record, and the name of the set's last run | `run` |
| runs/RUN/report.md | run report: cost of the run that simulated the points, arcs, arc edges left out | `run` |
| cache/KK/KEY.json | one simulated point (KK is the first two digits of its key) | `run` and every command that simulates |
| work/PID/CORNER/CELL/JOB | deck and ngspice output of one job | every command that simulates |
| work/PID/models/SECTION-DIGEST.spice | generated model include of one section | every command that simulates |
| lib/SET/CORNER/zone_drift_SET_CORNER.lib | merged library, with a comment for each arc edge left out | `merge`, edited by `prune` |
| lib/SET/report.md | every cell and corner of the set's libraries with the run that supplied it, its cost and its arc edges left out | `merge` |
| reports/direct-SET-CORNER-CELL.md | direct-run check of one cell and corner | `run` |
| reports/reconciled*.csv, tool-rows.txt | reconciled items and their `tool:` rows | `reconcile` |
| reports/removed.csv, medians.csv | removed arc edges and the medians per corner | `prune`, `medians` |
| reports/slew.csv | OpenSTA slew test | `slew-test` |
| report/drift-BASE-NEW.md, .csv | drift report of two runs | `drift` |
| report/reltol.csv, reltol-rows.txt | drift report of the reltol study and its pending rows | `make drift` |
| report/histogram-SOURCE.csv, .svg | error histograms of kit, direct or drift | `histograms` |
| drift/ | the model copy and the run names of the drift stage | `make drift` |
| slew/LIBRARY/ | OpenSTA script and netlist of the slew test | `slew-test` |
| mapping/SET_CORNER/ | the bus mapped onto one library: Verilog, SPICE, cell counts and the proof's output | `make mapping` |
| bench/ | a build without a cache | `make bench` |
| signoff/NAME/ | signoff's report.json, scripts and logs | `signoff run` |

## Spec file

A spec is a TOML file.
An unknown key, a wrong type or a value out of range stops the run before any simulation with an error that names the key (for example `corner[1].vdd`) and, for a TOML error, the line.
Paths may contain `$NAME` or `${NAME}` and must name existing files.

| Key | Meaning | Allowed values |
|---|---|---|
| `options` | ngspice options for every deck | `name=value` or `name` (a flag), each a name that ngspice 45 knows other than `temp`, lower-case letters, digits and underscores, values without spaces, each value of its option's type and range (a tolerance above 0, `reltol` at most 1, a count a whole number, `method` gear or trap) (default `["reltol=1e-3"]`) |
| `kit.name` | PDK | `sky130A` |
| `kit.models` | combined model library | file |
| `kit.header` | kit Liberty whose header is used | file |
| `kit.lef` | cell LEF | file |
| `corner[].name` | corner name | letters, digits and underscores, unique |
| `corner[].process` | model section | `tt`, `ff`, `ss`, `sf`, `fs` |
| `corner[].temp` | temperature (C) | -40 to 125 |
| `corner[].vdd` | supply (V) | 1.2 to 1.95 |
| `corner[].header` | kit Liberty made at the corner's own conditions, used in place of `kit.header` | file whose nom_voltage and nom_temperature equal `vdd` and `temp` to 1 ppm of the larger value (at least 1e-6), with the thresholds and slew derate of `kit.header` |
| `grid.CLASS.transition_ns` | input transitions of the start grid (ns) | 2 to 12 entries, strictly increasing, above 0 and at most 10 |
| `grid.CLASS.load_pf` | load beyond the Z capacitance (pF) | 2 to 12 entries, strictly increasing, 0.0005 to 100 |
| `driver[].name` | cell subcircuit | letters, digits and underscores, unique |
| `driver[].netlist` | SPICE file that holds the subcircuit | file |
| `driver[].function` | logic function of Z | `PIN` or `!PIN`, not Z |
| `driver[].enable` | enable pin | a pin other than the function's input and Z |
| `driver[].enable_level` | level that enables the driver | `high` or `low` |
| `driver[].class` | grid class of the driver | a `grid.CLASS` of the spec |
| `driver[].area` | where the cell's area comes from: the LEF macro of `kit.lef`, or its devices (m · W · (L + 0.31 um), times 1.79, plus 2.85 um²) | `lef` (default) or `devices` |
| `gate[].name` | cell subcircuit of a gate, whose output Y is never three-state | letters, digits and underscores, unique over drivers and gates |
| `gate[].netlist` | SPICE file that holds the subcircuit | file |
| `gate[].function` | Liberty function of Y | one or two input pins with `!`, `'`, `&`, `*`, `\|`, `+`, `^` and parentheses, not Y or Z; each input must move Y under exactly one level of the other |
| `gate[].class` | grid class of the gate | a `grid.CLASS` of the spec |
| `gate[].area` | as `driver[].area` | `lef` (default) or `devices` |
| `disable.pull_ratio` | pull of a disable point as a multiple of the holding on-resistance | 20 to 100, default 25 |
| `disable.change_pct` | change of Z from its held level that ends a disable delay (% of vdd) | 2 to 25, default 10 |

At least one corner, one grid class and one driver or gate are required.
Each driver's subcircuit must be in its netlist with its function's input, its enable pin and Z among its ports, and the cell must be in the LEF.
Each gate's subcircuit must have its function's inputs and Y among its ports, and its other ports must be the kit's supplies.

## Tests

`make test` runs these stages in order, prints the time of each, and prints signoff/pending at the end.

| Stage | Action |
|---|---|
| `unit` | `cargo fmt --check`, then the library tests without ngspice or the PDK, then the tests under tests/ on ngspice |
| `lock` | signoff's lock check under the name of every configuration in signoff/ |
| `ci-lib` | characterises spec/ci.toml (the three anchors at the five 1.8 V corners) into build/lib/kit/ |
| `ci-own` | characterises spec/own-ci.toml (the four own drivers, the three pre-driver gates and the receiver at tt) into build/lib/own/, and the sample of zd_ebufn_4 into build/lib/sample/ |
| `mapping` | maps the bus design onto every library of `ci-lib` and `ci-own`, each with the own gates, and proves each mapped netlist against the RTL |
| `drift` | the drift demonstration runs and the reltol study, on the cache of `ci-lib` |
| `first-pass` | signoff's arcs and reference checks on every corner's kit library and its arcs check on the own library, then `reconcile` of each |
| `prune` | `prune`, `medians` and `first-index` on the libraries |
| `signoff` | `signoff run signoff/kit.toml` and `signoff run signoff/own-ci.toml`, whose last lines are the verdicts that count |
| `checks` | the enable-only medians, `reconcile --rows`, the pending gate, the OpenSTA slew test, the specify blocks of the own models against the library and the histograms |

## Reference manual

The pages under doc/ give the detail.

| Page | Subject |
|---|---|
| doc/method.rst | benches, grid classes, refinement, the accuracy bound, the largest step, the load convention and the model include |
| doc/own_cells.rst | the own drivers: devices, drive, area rule, the pre-driver gates and the receiver, library, sign-off, the pull-down fault and the hand checks |
| doc/cost.rst | the cost of a cell and corner, the bench table before and after the model include and the probing order, and what is left |
| doc/disable_arcs.rst | the three_state_disable bench and its checks |
| doc/mapping.rst | the bus design, its mapping onto the written libraries and the proof of each mapped netlist |
| doc/records.rst | the cache, run records, frozen and indexed runs, the drift report and the reltol study |
| doc/signoff.rst | signoff's configurations, the two passes, prune and reconcile, the pending gate and the fault builds |
| doc/source_layout.rst | the stages of src/ and their import rule |
| doc/design_review.rst | the findings of the design reviews and what covers each |
