Bus mapping
===========

The bus design (synth/bus.v, module ``bus``) lets two 8-bit sources share eight lines through tri-state buffers, and eight receivers read the lines.
A 2-bit select decodes into one active-high enable per source, and source 0 drives on ``2'b01``, source 1 on ``2'b10`` and neither on ``2'b00`` or ``2'b11``.
Each source drives the lines through ``assign lines = enable ? data : 8'bz``, which Yosys infers as one ``$_TBUF_`` per bit.
The receivers are zd_rx_inv instances in the RTL, so that the RTL simulation and the mapped netlist use the same receiver and the mapping keeps it.

.. list-table::
   :header-rows: 1
   :widths: 15 15 10 60

   * - Port
     - Direction
     - Width
     - Function
   * - ``sel``
     - input
     - 2
     - selects the source that drives the lines
   * - ``d0``, ``d1``
     - input
     - 8
     - data of source 0 and source 1
   * - ``lines``
     - output
     - 8
     - the shared lines, z while neither source drives
   * - ``q``
     - output
     - 8
     - receiver outputs, ``q = ~lines``

Mapping
-------

synth/map.tcl runs in ``yosys -c`` and takes the design, a driver library, a gate library and an output folder.
It reads both libraries as cell definitions, then runs ``proc``, ``tribuf`` and ``synth -flatten -noabc``, which leave the decode as generic gates and the sources as ``$_TBUF_`` cells.

The driver is the tri-state buffer of the driver library with the least area, where a tri-state buffer is a cell whose output function is one input pin and whose ``three_state`` is another input pin, so that its enable is active low.
Ties go to the first name in alphabetical order.
A library without such a cell stops the mapping with ``map: LIB has no tri-state buffer``.
synth/tbuf_map.v maps each ``$_TBUF_`` (A, E, Y) onto the driver with a zd_inv_2 from E to the driver's enable pin.
``opt_merge -share_all`` then merges the inverters of one enable net into one.

The decode is mapped by ``abc -liberty`` on the gate library with zd_rx_inv excluded (``-dont_use``), so that no receiver serves as a logic inverter.
abc's default mapper (``&nf``) crashes on a library without a buffer cell, and the own gates have none, so the script runs abc's ``map`` command instead.
The gate library must hold zd_inv_2, zd_nand2_2, zd_nor2_2 and zd_rx_inv, and the mapping stops with ``map: LIB has no cell ...``, naming every missing gate, before Yosys reads anything.
After abc, every cell of the mapped design must be a cell of one of the two libraries, and otherwise the mapping stops with ``map: the mapped design holds cells of no library`` and the cell types with their counts.

The SPICE netlist is written after the library definitions are replaced by synth/blackboxes.v, which gives every cell its subcircuit's full port order with VGND, VNB, VPB and VPWR.
Those pins default to constants, which ``write_spice -neg vgnd -pos vpwr`` turns into the supply nets vgnd and vpwr.
The top level is written as plain X lines, so the netlist can be included in a deck that drives vpwr and vgnd.

``make mapping`` maps the bus onto every library that CI writes, each with the own library at tt_025C_1v80 (build/lib/own/tt_025C_1v80/zone_drift_own_tt_025C_1v80.lib) as the gate library.
The kit corners are those of spec/ci.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Driver library
     - Driver
     - Output folder under build/mapping/
   * - zone_drift_kit_CORNER.lib of each CI corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80)
     - sky130_fd_sc_hd__ebufn_2
     - kit_CORNER
   * - zone_drift_own_tt_025C_1v80.lib
     - zd_ebufn_4 (zd_ebufn_lvt_4 and zd_ebufn_io have a larger area)
     - own_tt_025C_1v80
   * - zone_drift_sample_tt_025C_1v80.lib
     - zd_ebufn_4
     - sample_tt_025C_1v80

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File of an output folder
     - Content
   * - bus_mapped.v
     - mapped netlist as module ``bus_mapped``, without power pins
   * - bus.spice
     - mapped netlist with every cell's power pins on vpwr and vgnd
   * - cells.txt, stat.txt
     - cell count by type, and Yosys ``stat`` with the area of each type from the libraries
   * - bus.json, yosys.log
     - the mapped design as Yosys JSON, and the Yosys log
   * - proof.txt
     - output of the proof

Proof
-----

synth/proof.sv simulates the RTL and the mapped netlist side by side in Icarus Verilog (``iverilog -g2012``).
The own cells' models come from cells/ (or the folder that the variable ``CELLS`` names), and the kit drivers' from synth/cells/, which models sky130_fd_sc_hd__ebufn_2, einvp_1 and einvn_4 with ``bufif0``, ``notif1`` and ``notif0`` after their functions.
A cell of the mapped design without a model stops the proof with ``proof: no Verilog model of CELL``.

The vector set takes each select value in the order ``2'b01``, ``2'b10``, ``2'b00``, ``2'b11``.
For each bit of the 8, ``d0`` first holds a walking one and ``d1`` its complement, then ``d0`` a walking zero and ``d1`` its complement, which gives 4 × 8 × 2 = 64 vectors.
In every vector the lines of both netlists must equal the driving source's data, or z on all eight bits when neither drives, and the ``q`` of both must be equal.
All comparisons are four-state (``===``), so a line that floats or is driven by both sources shows.
A vector that fails prints its number, the select, both data words and the expected, RTL and mapped values.
The proof then prints ``proof: N of 64 vectors differ`` and ``proof: the mapped netlist differs from the RTL`` and exits with an error.
A passing proof prints ``proof: 64 vectors, the mapped netlist equals the RTL``.

Mapped designs
--------------

Every mapped design holds 30 cells, and only the driver changes from one library to another.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Cell
     - Count
     - Use
   * - the driver
     - 16
     - one for each bit of each source
   * - zd_inv_2
     - 4
     - one enable inverter for each source, and two in the decode
   * - zd_nor2_2
     - 2
     - the decode of the two enables
   * - zd_rx_inv
     - 8
     - the receivers

The gate library is CI's own library at tt_025C_1v80, whose gates come from run b2a1570fd056 of spec/own-ci.toml, and all seven mappings pass the proof.
The designs on the kit libraries have an area of 265.871 um² (sky130_fd_sc_hd__ebufn_2 at 11.2608 um²) and those on the own and sample libraries 392.151 um² (zd_ebufn_4 at 19.15332 um²), as ``stat -liberty`` gives them.

Planted fault
-------------

tests/faults/tbuf_enable.patch drives the driver's enable pin straight from the enable of ``$_TBUF_``, without the inverter, so each source drives exactly while it should be off.
The entry ``tbuf_enable`` of signoff/own-ci.toml runs ``make mapping`` on the patched copy and expects ``proof: the mapped netlist differs from the RTL``.
Every one of the 64 vectors differs.
Where one source is selected the lines carry the other source's data, and where neither is they are x, because both sources drive.
signoff counts the fault as caught only because ``make mapping`` passes on a clean copy.

Tests
-----

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Test of tests/mapping.rs
     - Check
   * - ``a_library_without_a_tri_state_buffer_fails``
     - a library with inverting tri-state cells and a buffer that is never off stops the mapping
   * - ``the_kit_buffer_is_chosen_over_smaller_inverting_drivers``
     - the kit case's ebufn_2 is chosen though its einvp_1 and einvn_4 are smaller
   * - ``the_smaller_buffer_is_chosen_whichever_it_is``
     - zd_ebufn_4 at 19 against zd_ebufn_io at 268, then zd_ebufn_io at 18
   * - ``a_missing_or_garbled_library_fails``
     - a missing driver library and a gate library cut in half
   * - ``a_gate_library_without_a_gate_fails_naming_it``
     - the gate case without zd_nor2_2
   * - ``a_cell_of_no_library_fails_naming_it``
     - a design with a flip-flop stops with ``$_DFF_P_ (1)``
   * - ``each_enable_net_has_exactly_one_inverter``
     - 16 drivers on two enable nets, each driven by one zd_inv_2 from its own enable
   * - ``spice_lines_follow_the_port_order_of_each_subcircuit``
     - every X line against the subcircuit's ports in its netlist (cells/ or the kit's), for the own and the kit driver
   * - ``every_blackbox_has_the_port_order_of_its_subcircuit``
     - the port lists of synth/blackboxes.v against the netlists, for all 11 cells
   * - ``the_spice_check_fails_on_a_wrong_line``
     - one receiver line with a supply swapped, a net lost, or input and output exchanged
   * - ``the_proof_passes_on_the_case_libraries``
     - the proof on the own and the kit case
   * - ``the_proof_fails_without_a_cell_model``
     - the proof with an empty model folder
   * - ``the_proof_fails_on_the_planted_enable_fault``
     - the patch applied to a copy of synth/ fails the proof with the line that the fault's entry expects

Commands
--------

``make mapping`` runs after ``make ci-own`` in ``make test``.
``synth/mapping.sh DRIVER_LIB GATE_LIB OUT_DIR`` maps and proves one library, and ``yosys -c synth/map.tcl -- DESIGN DRIVER_LIB GATE_LIB OUT_DIR`` maps a design alone, whose top module is named like its file.
