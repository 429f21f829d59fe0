Source layout
=============

The library under src/ is divided into stages in data-flow order, as src/lib.rs declares them.
A file may import only files declared before it, with the declarations of lib.rs and of every mod.rs read depth first, so a stage imports only earlier stages and a file of a stage only the files declared before it in that stage.
No two files import each other, directly or through a loop.
A mod.rs holds only ``pub mod`` declarations, with no items and no re-exports, and an inherent ``impl`` block stands in the file that declares its type.
main.rs, the binary, may import any stage.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Stage
     - Files, in declared order
   * - common
     - common.rs: units, the Table type and its checks, Edge, ArcKind, digests and the kit header type
   * - liberty
     - the Liberty format alone, which knows nothing of the spec: grammar.rs (the one nom grammar), header.rs (reading the kit header), writer.rs (everything that writes Liberty, and the disable bench it records) and reader.rs (the library reader and the helpers that read a cell's function, enable and timing type)
   * - netlist
     - netlist.rs
   * - spec
     - spec.rs
   * - simulate
     - bench.rs (drivers, points, levels, step rules, pins and outcomes), deck.rs (templates), identity.rs, kinds/ (capacitance.rs, combinational.rs, disable.rs, enable.rs and resistance.rs, each with the deck arm, measure names and outcome checks of one measurement kind), measure.rs (the ngspice output parser), models.rs, render.rs (dispatch over the kinds, deck assembly and symbolic templates), stop.rs, job.rs, key.rs, pool.rs and cache.rs
   * - characterise
     - refine.rs (interpolation, the refinement aim, the accuracy bound and the refiner), direct.rs (the direct-run check), flow.rs (the cell flow and frozen runs), misses.rs (the misses CSV) and report.rs (the comparisons CSV, the run report and the report of a set's libraries)
   * - record
     - record.rs, the run record and the merge
   * - drift
     - compare.rs, chain.rs, report.rs (the drift report and its CSV) and run.rs
   * - checks
     - what reads signoff's report: reconcile.rs, medians.rs (the reference CSV and its medians), pending.rs, prune.rs, first_index.rs, slew.rs and histogram.rs

Liberty comes before spec because the spec reads the kit's Liberty header for each corner's nominal conditions, and the pool holds the cache through a trait of its own so that cache.rs can come after pool.rs.
rustfmt.toml sets ``reorder_modules = false``, because rustfmt would otherwise sort the declarations by name.

The test ``the_crate_is_in_data_flow_order`` in tests/layers.rs reads src/lib.rs and every mod.rs for the declared order, and every .rs file under src/ for ``crate::``, ``super::`` and ``self::`` paths and the names that ``use`` binds to modules, test modules included.
It fails on an import of a later file or stage, on a cycle between files, on a mod.rs that holds anything but declarations, on a file that no module declares and on an inherent ``impl`` of a type that another file declares.
Its own tests run it on small trees under tests/cases/layers/.
