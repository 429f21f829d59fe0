Source layout
=============

The library under src/ is divided into stages in data-flow order, as src/lib.rs declares them.
A module may import only modules of earlier stages and, inside its own stage, files declared earlier in that folder's mod.rs.
No two modules import each other, directly or through a loop.
A mod.rs holds only ``pub mod`` declarations, with no items and no re-exports.
main.rs, the binary, may import any stage.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Stage
     - Contents
   * - common
     - common.rs: units, the Table type, Edge, ArcKind, digests and helpers of the kit
   * - liberty
     - the Liberty format alone, knowing nothing of the spec: grammar.rs (the one nom grammar), header.rs (reading the kit header), reader.rs (the library reader and its helpers) and writer.rs (everything that writes Liberty)
   * - netlist
     - netlist.rs
   * - spec
     - spec.rs
   * - simulate
     - deck.rs (templates), bench.rs (drivers, points, levels, step rules, outcomes), simulate/kinds/ with one file per measurement kind (the deck arm, measure names and outcome checks of that kind), render.rs (dispatch over the kinds, deck assembly, symbolic templates), measure.rs (ngspice output parser), stop.rs, job.rs, pool.rs, cache.rs, key.rs, identity.rs and models.rs
   * - characterise
     - refine.rs (tables, interpolation, the accuracy bound and the refiner), then the cell flow, the frozen runs, the direct-run check, the misses CSV and the run report
   * - record
     - record.rs, the run record
   * - drift
     - the drift differ and its report
   * - checks
     - what reads signoff's report: medians.rs (the reference CSV and its medians), reconcile.rs, prune.rs, first_index.rs, pending.rs, slew.rs and the histograms

Each file format has one home: the misses CSV and the run report in characterise, the reference CSV in checks/medians.rs, the run record in record.rs, and Liberty in liberty/writer.rs.

The test in tests/layers.rs reads src/lib.rs and every mod.rs for the declared order, and every .rs file under src/ for ``crate::``, ``super::`` and ``self::`` paths, test modules included.
It fails on an import of a later file or stage, on a cycle between files, and on a mod.rs that holds anything but declarations.
