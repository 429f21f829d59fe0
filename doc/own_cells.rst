Own drivers
===========

The project's own tri-state drivers are 1.8 V push-pull cells on the kit's sky130_fd_pr devices.
Each cell is one subcircuit in its own file under cells/, with its ports in the kit's order (``A TE_B VGND VNB VPB VPWR Z``, or ``A TE VGND VNB VPB VPWR Z`` for zd_einvp_4).
Devices are X instances of the sky130_fd_pr subcircuits with W and L in micrometres, and ``m`` gives parallel copies of one finger.
Every nfet body is tied to VNB and every pfet body to VPB.

The output stage is one pull-up PMOS (source VPWR, drain Z) and one pull-down NMOS (source VGND, drain Z), with no tri-state device stacked in series.
A NAND of the data and the internal enable drives the pull-up gate, and a NOR of the data and the inverted enable drives the pull-down gate.
With the driver off, the NAND output is high and the NOR output is low, so both output devices are off and Z is left to the net.
The gates of the output devices do not move while the driver is off, whatever A does.

.. list-table::
   :header-rows: 1
   :widths: 20 12 18 25 25

   * - Cell
     - Function
     - Enable
     - Devices
     - Drive
   * - zd_ebufn_4
     - Z = A
     - TE_B, asserted low
     - nfet_01v8, pfet_01v8_hvt
     - that of the kit's ebufn_4 within 20 %
   * - zd_einvp_4
     - Z = !A
     - TE, asserted high
     - nfet_01v8, pfet_01v8_hvt
     - that of the kit's einvp_4 within 20 %
   * - zd_ebufn_lvt_4
     - Z = A
     - TE_B, asserted low
     - nfet_01v8_lvt, pfet_01v8_lvt
     - zd_ebufn_4's sizes where the bins allow
   * - zd_ebufn_io
     - Z = A
     - TE_B, asserted low
     - nfet_01v8, pfet_01v8_hvt
     - 20 ohm each way within 15 %

The pre-drive gates of the _4 cells have the sizes of the kit's inv_2, nand2_2 and nor2_2 (nfet 0.65 um and pfet 1.0 um, two copies each), which are the transistors of the pre-driver cells zd_inv_2, zd_nand2_2 and zd_nor2_2.
zd_ebufn_io has its own tapered pre-drive.

Drive
-----

On-resistance is measured by one method for the kit cells and the own cells.
In a DC operating point at tt, 25 C and vdd 1.8 V, the driver is on, A is at the level that drives Z to a rail, and a voltage source holds Z 0.1 V from that rail.
The on-resistance is 0.1 V over the current of that source.

All figures below are printed by ``cargo test --release --locked --test own_cells -- --nocapture``.
The kit and _4 rows come from ``four_cells_follow_a_and_drive_like_the_kit``, zd_ebufn_lvt_4 from ``lvt_cell_follows_a`` and zd_ebufn_io from ``io_cell_follows_a_at_20_ohm``.
The first test fails when a _4 cell lies more than 20 % from the kit in either direction, and the last when zd_ebufn_io lies more than 15 % from 20 ohm.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 20 22

   * - Cell
     - Pull-up (ohm)
     - Pull-down (ohm)
     - Reference
     - Against the reference, up/down
   * - sky130_fd_sc_hd__ebufn_4
     - 2266.5
     - 738.8
     -
     -
   * - zd_ebufn_4
     - 2215.8
     - 752.0
     - kit ebufn_4
     - -2.2 %/+1.8 %
   * - sky130_fd_sc_hd__einvp_4
     - 2266.5
     - 738.8
     -
     -
   * - zd_einvp_4
     - 2215.8
     - 752.0
     - kit einvp_4
     - -2.2 %/+1.8 %
   * - zd_ebufn_lvt_4
     - 2308.7
     - 655.3
     - none
     -
   * - zd_ebufn_io
     - 20.1
     - 19.3
     - 20 ohm
     - +0.3 %/-3.3 %

The kit's ebufn_4 and einvp_4 give the same figures, because both output stages are four parallel stacks of the same devices (nfet 0.65 um and 0.65 um, pfet 1.0 um and 0.94 um).

Length of the pull-down
-----------------------

The pull-down fault (see Library and sign-off below) doubles the length of zd_ebufn_4's Xpull_down from 0.15 um to 0.30 um.
At its finger width of 0.65 um that device stays inside nfet_01v8 bin nshort_model.38, which covers L from 0.25 um to 0.5 um and W from 0.55 um to 1.0 um.
Integration test ``pull_down_at_twice_the_length_stays_in_its_bin`` runs the changed cell through the same testbench with no model error and prints a pull-down of 1197.7 ohm and an unchanged pull-up of 2215.8 ohm.

zd_ebufn_4
----------

.. list-table::
   :header-rows: 1
   :widths: 17 14 7 7 5 20 30

   * - Device
     - Type
     - W (um)
     - L (um)
     - m
     - Role
     - Reason
   * - Xenable_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - inverter, TE_B to enable
     - kit inv_2
   * - Xenable_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - inverter, TE_B to enable
     - kit inv_2
   * - Xnand_a_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NAND stack, A
     - kit nand2_2
   * - Xnand_enable_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NAND stack, enable
     - kit nand2_2
   * - Xnand_a_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NAND pull-up, A
     - kit nand2_2
   * - Xnand_enable_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NAND pull-up, enable
     - kit nand2_2
   * - Xnor_a_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NOR pull-down, A
     - kit nor2_2
   * - Xnor_te_b_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NOR pull-down, TE_B
     - kit nor2_2
   * - Xnor_te_b_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NOR stack, TE_B
     - kit nor2_2
   * - Xnor_a_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NOR stack, A
     - kit nor2_2
   * - Xpull_up
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - output pull-up
     - one device in place of the kit's four stacks of 1.0 um and 0.94 um
   * - Xpull_down
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - output pull-down
     - one device in place of the kit's four stacks of two 0.65 um devices

zd_einvp_4
----------

zd_einvp_4 inverts A into ``a_b`` and TE into ``te_b`` and then has the gates of zd_ebufn_4.
The NAND takes ``a_b`` and TE, and the NOR takes ``a_b`` and ``te_b``.

.. list-table::
   :header-rows: 1
   :widths: 17 14 7 7 5 20 30

   * - Device
     - Type
     - W (um)
     - L (um)
     - m
     - Role
     - Reason
   * - Xa_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - inverter, A to a_b
     - kit inv_2
   * - Xa_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - inverter, A to a_b
     - kit inv_2
   * - Xenable_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - inverter, TE to te_b
     - kit inv_2
   * - Xenable_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - inverter, TE to te_b
     - kit inv_2
   * - Xnand_a_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NAND stack, a_b
     - kit nand2_2
   * - Xnand_te_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NAND stack, TE
     - kit nand2_2
   * - Xnand_a_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NAND pull-up, a_b
     - kit nand2_2
   * - Xnand_te_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NAND pull-up, TE
     - kit nand2_2
   * - Xnor_a_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NOR pull-down, a_b
     - kit nor2_2
   * - Xnor_te_b_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - NOR pull-down, te_b
     - kit nor2_2
   * - Xnor_te_b_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NOR stack, te_b
     - kit nor2_2
   * - Xnor_a_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - NOR stack, a_b
     - kit nor2_2
   * - Xpull_up
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - output pull-up
     - one device in place of the kit's four stacks of 1.0 um and 0.94 um
   * - Xpull_down
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - output pull-down
     - one device in place of the kit's four stacks of two 0.65 um devices

zd_ebufn_lvt_4
--------------

zd_ebufn_lvt_4 has the devices and nets of zd_ebufn_4 on low-threshold devices.
Every nfet keeps its W and L, because nfet_01v8_lvt has bins from W 0.42 um at L 0.15 um.
Every pfet keeps its W and takes L 0.35 um, the shortest length of any pfet_01v8_lvt bin.

.. list-table::
   :header-rows: 1
   :widths: 17 14 7 7 5 20 30

   * - Device
     - Type
     - W (um)
     - L (um)
     - m
     - Role
     - Reason
   * - Xenable_n
     - nfet_01v8_lvt
     - 0.65
     - 0.15
     - 2
     - inverter, TE_B to enable
     - as zd_ebufn_4
   * - Xenable_p
     - pfet_01v8_lvt
     - 1.0
     - 0.35
     - 2
     - inverter, TE_B to enable
     - W as zd_ebufn_4, shortest lvt pfet bin
   * - Xnand_a_n, Xnand_enable_n
     - nfet_01v8_lvt
     - 0.65
     - 0.15
     - 2
     - NAND stack
     - as zd_ebufn_4
   * - Xnand_a_p, Xnand_enable_p
     - pfet_01v8_lvt
     - 1.0
     - 0.35
     - 2
     - NAND pull-up
     - W as zd_ebufn_4, shortest lvt pfet bin
   * - Xnor_a_n, Xnor_te_b_n
     - nfet_01v8_lvt
     - 0.65
     - 0.15
     - 2
     - NOR pull-down
     - as zd_ebufn_4
   * - Xnor_te_b_p, Xnor_a_p
     - pfet_01v8_lvt
     - 1.0
     - 0.35
     - 2
     - NOR stack
     - W as zd_ebufn_4, shortest lvt pfet bin
   * - Xpull_up
     - pfet_01v8_lvt
     - 1.0
     - 0.35
     - 2
     - output pull-up
     - W as zd_ebufn_4, shortest lvt pfet bin
   * - Xpull_down
     - nfet_01v8_lvt
     - 0.65
     - 0.15
     - 2
     - output pull-down
     - as zd_ebufn_4

The lower threshold and the longer pull-up roughly cancel, so the pull-up is within 5 % of zd_ebufn_4's and the pull-down is 13 % lower.

zd_ebufn_io
-----------

zd_ebufn_io is sized for 20 ohm each way at tt.
The output devices are 6.0 um fingers in the nfet_01v8 and pfet_01v8_hvt bins for W from 5 um to 7 um.
The enable inverter, the NAND and the NOR have the sizes of the kit's inv_1, nand2_1 and nor2_1, and two inverters after each of them taper up to the output gate, so the logic is that of zd_ebufn_4.

The fan-out of a stage is the gate width that it drives over the gate width of its own input (nfet plus pfet).
The pull-up gate (204 um) is 124 times the NAND input (1.65 um), so each of the three stages drives about 5.
The pull-down gate (42 um) is only 25 times the NOR input, so with the same even chain its stages drive about 3.
A NOR of minimum widths (0.84 um input) would reach only 3.7 per stage, with two 0.42 um pfets in series on its rising edge.

.. list-table::
   :header-rows: 1
   :widths: 17 14 7 7 5 20 30

   * - Device
     - Type
     - W (um)
     - L (um)
     - m
     - Role
     - Reason
   * - Xenable_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
     - inverter, TE_B to enable
     - kit inv_1, drives the NAND only
   * - Xenable_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 1
     - inverter, TE_B to enable
     - kit inv_1
   * - Xnand_a_n, Xnand_enable_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
     - NAND stack
     - kit nand2_1, input 1.65 um
   * - Xnand_a_p, Xnand_enable_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 1
     - NAND pull-up
     - kit nand2_1
   * - Xup_first_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 5
     - first pull-up gate inverter
     - 8.25 um input, fan-out 5.0 from the NAND
   * - Xup_first_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 5
     - first pull-up gate inverter
     - as Xup_first_n
   * - Xup_second_n
     - nfet_01v8
     - 1.3
     - 0.15
     - 12
     - second pull-up gate inverter
     - 39.6 um input, fan-out 4.8
   * - Xup_second_p
     - pfet_01v8_hvt
     - 2.0
     - 0.15
     - 12
     - second pull-up gate inverter
     - as Xup_second_n, drives the pull-up at fan-out 5.2
   * - Xnor_a_n, Xnor_te_b_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
     - NOR pull-down
     - kit nor2_1, input 1.65 um
   * - Xnor_te_b_p, Xnor_a_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 1
     - NOR stack
     - kit nor2_1
   * - Xdown_first_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 3
     - first pull-down gate inverter
     - 4.95 um input, fan-out 3.0 from the NOR
   * - Xdown_first_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 3
     - first pull-down gate inverter
     - as Xdown_first_n
   * - Xdown_second_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 9
     - second pull-down gate inverter
     - 14.85 um input, fan-out 3.0
   * - Xdown_second_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 9
     - second pull-down gate inverter
     - as Xdown_second_n, drives the pull-down at fan-out 2.8
   * - Xpull_up
     - pfet_01v8_hvt
     - 6.0
     - 0.15
     - 34
     - output pull-up
     - 204 um for 20 ohm
   * - Xpull_down
     - nfet_01v8
     - 6.0
     - 0.15
     - 7
     - output pull-down
     - 42 um for 20 ohm

Pre-driver gates and receiver
-----------------------------

zd_inv_2, zd_nand2_2 and zd_nor2_2 are the pre-drive of zd_ebufn_4 as cells of their own.
Their ports are ``A VGND VNB VPB VPWR Y``, or ``A B VGND VNB VPB VPWR Y`` for the two-input gates.
Every device is a copy of one zd_ebufn_4 device with the same model, W, L and m, and the stacks keep the driver's order.
The NAND has its A nfet next to Y and its B nfet next to VGND, and the NOR has its B pfet next to VPWR and its A pfet next to Y.
zd_einvp_4 holds the same gates, with a_b in place of A and TE or te_b in place of B.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 8 8 5 39

   * - Cell
     - Device
     - Type
     - W (um)
     - L (um)
     - m
     - Device of zd_ebufn_4
   * - zd_inv_2
     - Xa_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - Xenable_n, enable inverter
   * - zd_inv_2
     - Xa_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - Xenable_p, enable inverter
   * - zd_nand2_2
     - Xa_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - Xnand_a_n, NAND stack on A
   * - zd_nand2_2
     - Xb_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - Xnand_enable_n, NAND stack on the enable
   * - zd_nand2_2
     - Xa_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - Xnand_a_p, NAND pull-up on A
   * - zd_nand2_2
     - Xb_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - Xnand_enable_p, NAND pull-up on the enable
   * - zd_nor2_2
     - Xa_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - Xnor_a_n, NOR pull-down on A
   * - zd_nor2_2
     - Xb_n
     - nfet_01v8
     - 0.65
     - 0.15
     - 2
     - Xnor_te_b_n, NOR pull-down on TE_B
   * - zd_nor2_2
     - Xb_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - Xnor_te_b_p, NOR stack on TE_B
   * - zd_nor2_2
     - Xa_p
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - 2
     - Xnor_a_p, NOR stack on A
   * - zd_rx_inv
     - Xa_n
     - nfet_01v8
     - 0.42
     - 1.5
     - 1
     - none, receiver
   * - zd_rx_inv
     - Xa_p
     - pfet_01v8_hvt
     - 2.0
     - 0.15
     - 1
     - none, receiver

zd_rx_inv is the receiver whose DC transfer curve gives V_IL and V_IH for the noise margins.
It is one inverter with one finger of each device, sized so that it switches near vdd/2 at tt.
The hvt pfet conducts far less than the nfet at the same gate drive, so with both devices at L 0.15 um a 6.0 um pfet against a 0.42 um nfet still switches at 0.885 V.
The nfet is lengthened to 1.5 um instead, which reaches vdd/2 with a pfet of 2.0 um at about the same gate area (0.93 um² against 0.96 um²) and raises the peak gain of the transfer curve from 18 to 23.
The nfet lies in nfet_01v8 bin nshort_model.44 (L 1 um to 2 um, W 0.42 um to 0.55 um) and the pfet in pfet_01v8_hvt bin phighvt_model.32 (L 0.15 um to 0.18 um, W 1 um to 3 um).

Each gate is checked at tt on every input vector, with one instance per vector in a DC operating point and Y within 5 % of vdd of the rail that its function gives.
The switching threshold is read from a DC sweep of A from 0 to 1.8 V in 0.5 mV steps, where V(Y) equals V(A), and must lie within 50 mV of vdd/2.
``cargo test --release --locked --test own_cells receiver_switches_near_half_vdd -- --nocapture`` prints a threshold of 0.9011 V for zd_rx_inv, 1.1 mV above vdd/2.

Three cases in tests/cases/own_cells must fail.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Case
     - Change
     - Result
   * - zd_rx_inv_low
     - pfet narrowed to 0.5 um
     - 0.8459 V, 54.1 mV below vdd/2
   * - zd_rx_inv_high
     - pfet widened to 6.9 um
     - 0.9539 V, 53.9 mV above vdd/2
   * - zd_ebufn_4_narrow_nand
     - Xnand_enable_n at W 0.55 um
     - zd_nand2_2 Xb_n differs from it

Testbench
---------

Each test writes one deck for its cells with the kit's full model library at tt, runs ngspice in batch mode with one thread (``set num_threads=1`` and ``set ngbehavior=hsa`` in a .spiceinit beside the deck, HOME set to the run folder and OMP_NUM_THREADS=1), and keeps its run folder under CARGO_TARGET_TMPDIR.
Every cell gets five instances.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Instance
     - Bench
     - Pass
   * - down, up
     - driver on, Z held 0.1 V from the driven rail, operating point
     - positive on-resistance
   * - on
     - driver on, A pulsed, Z loaded by 1 fF
     - Z within 5 % of vdd of the rail that A selects
   * - high, low
     - driver off, A pulsed, Z loaded by 1 fF and pulled by 100 kohm to VPWR or VGND
     - Z within 5 % of vdd of the pull's rail

A rises at 1 ns and falls at 11 ns with 50 ps edges, and Z is sampled at 0.9 ns, 10.9 ns and 20.9 ns of a 21 ns transient.
A is held 10 ns at each level because the kit's stacked cells share the charge of their internal nodes with Z when A switches while they are off, and the 100 kohm pull needs several nanoseconds to restore Z.
Any line that contains ``could not find a valid modelname`` or starts with ``Error``, a failed ngspice exit and a missing or unreadable value fail the test.
The kit cells pass the same checks, which confirms the expected levels of both polarities.

Two cases must fail.
``device_out_of_its_bin_fails`` runs a copy of zd_ebufn_lvt_4 whose pull-up has L 0.15 um, below every pfet_01v8_lvt bin (tests/cases/own_cells), and expects the model error.
``missing_subcircuit_fails`` asks the netlist reader for a subcircuit that the file does not hold, and runs a deck that instantiates a subcircuit name that its text does not define, and expects ngspice to report the unknown subcircuit.

Figures at the five corners
---------------------------

Run 22b5fa09a1dd (``make own-lib`` on spec/own.toml) gives the figures below, all from the pins job and the run's cost.
The on-resistance is the pins job's, which sweeps Z over the fifth of the supply next to the rail, so it lies about a tenth above the 0.1 V figures of the tables above.
Every one of the 120 arc edges is written, and no point lies outside 5 % or 2 ps.
zd_ebufn_4 at tt took every point from the cache of a run of the sample, so its cost reads 0 here.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 14 14 12 12

   * - Cell
     - Corner
     - Pull-up (ohm)
     - Pull-down (ohm)
     - Z rise/fall (fF)
     - Arc edges left out
     - Core-seconds
   * - zd_ebufn_4
     - tt_025C_1v80
     - 2434.5
     - 836.8
     - 1.025/1.025
     - 0
     - 0.0
   * - zd_ebufn_4
     - ss_100C_1v60
     - 3304.4
     - 1366.4
     - 1.080/1.080
     - 0
     - 101.9
   * - zd_ebufn_4
     - ff_n40C_1v95
     - 2108.0
     - 552.0
     - 0.973/0.973
     - 0
     - 125.5
   * - zd_ebufn_4
     - sf_025C_1v80
     - 2789.5
     - 767.7
     - 1.013/1.013
     - 0
     - 133.7
   * - zd_ebufn_4
     - fs_025C_1v80
     - 2139.8
     - 920.3
     - 1.031/1.031
     - 0
     - 97.1
   * - zd_einvp_4
     - tt_025C_1v80
     - 2434.5
     - 836.8
     - 1.025/1.025
     - 0
     - 144.2
   * - zd_einvp_4
     - ss_100C_1v60
     - 3304.4
     - 1366.4
     - 1.080/1.080
     - 0
     - 106.6
   * - zd_einvp_4
     - ff_n40C_1v95
     - 2108.0
     - 552.0
     - 0.973/0.973
     - 0
     - 153.5
   * - zd_einvp_4
     - sf_025C_1v80
     - 2789.5
     - 767.7
     - 1.013/1.013
     - 0
     - 156.5
   * - zd_einvp_4
     - fs_025C_1v80
     - 2139.8
     - 920.3
     - 1.031/1.031
     - 0
     - 98.2
   * - zd_ebufn_lvt_4
     - tt_025C_1v80
     - 2448.2
     - 719.7
     - 0.786/0.789
     - 0
     - 147.6
   * - zd_ebufn_lvt_4
     - ss_100C_1v60
     - 3479.1
     - 1182.4
     - 0.834/0.843
     - 0
     - 100.1
   * - zd_ebufn_lvt_4
     - ff_n40C_1v95
     - 1811.6
     - 488.7
     - 0.745/0.745
     - 0
     - 139.2
   * - zd_ebufn_lvt_4
     - sf_025C_1v80
     - 2901.7
     - 666.4
     - 0.787/0.787
     - 0
     - 131.3
   * - zd_ebufn_lvt_4
     - fs_025C_1v80
     - 2167.5
     - 786.1
     - 0.762/0.893
     - 0
     - 110.2
   * - zd_ebufn_io
     - tt_025C_1v80
     - 22.2
     - 21.7
     - 68.668/68.659
     - 0
     - 237.7
   * - zd_ebufn_io
     - ss_100C_1v60
     - 28.6
     - 32.0
     - 72.519/72.509
     - 0
     - 240.3
   * - zd_ebufn_io
     - ff_n40C_1v95
     - 24.0
     - 13.1
     - 65.108/65.098
     - 0
     - 259.5
   * - zd_ebufn_io
     - sf_025C_1v80
     - 24.6
     - 20.7
     - 70.569/70.559
     - 0
     - 236.7
   * - zd_ebufn_io
     - fs_025C_1v80
     - 20.1
     - 22.8
     - 66.402/66.393
     - 0
     - 213.8

Area
----

The cells have no layout, so the library gives each the area that its devices take by one rule: 2.85 um² for rails, wells and pins, and 1.79 times the sum over its devices of m · W · (L + 0.31 um), the channel with the contacted diffusion beside it.
The two factors were fitted on the LEF sizes of the kit's einvp_1 (6.256 um²) and ebufn_4 (16.266 um²), which the rule gives within 1 % (unit test ``device_area_meets_the_kit_lef_on_the_fitted_cells`` on the two netlists in tests/fixtures/netlists).
A driver takes this rule with ``area = "devices"`` in its spec, and every device must then be an X instance of a sky130_fd_pr device with a width and a length.
zd_ebufn_4 gets 19.15 um² by it, against 16.27 um² for the kit's ebufn_4.

Run 596e0d019c69 (``make own-lib`` on spec/own.toml) characterised the gates at the other four corners, with four workers on six cores, and took the drivers and the gates at tt from the cache.
It simulated 13794 points in 168 ngspice jobs, 817 core-seconds in all.
Five gate arc edges have a refinement probe outside 5 % or 2 ps and are left out of their libraries, each a falling edge at a slow input ramp where the delay is small; they stand on signoff/pending under ``zd:release_left_out``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 14 20

   * - Cell
     - Corner
     - On-resistance up/down by input (kohm)
     - Arc edges left out
     - Core-seconds
   * - zd_inv_2
     - tt_025C_1v80
     - A 2.43/0.84
     - 0
     - 39.3 (run 70ab9f90d49c)
   * - zd_inv_2
     - ss_100C_1v60
     - A 3.30/1.37
     - 0
     - 35.5
   * - zd_inv_2
     - ff_n40C_1v95
     - A 2.11/0.55
     - 0
     - 36.6
   * - zd_inv_2
     - sf_025C_1v80
     - A 2.79/0.77
     - 1
     - 37.5
   * - zd_inv_2
     - fs_025C_1v80
     - A 2.14/0.92
     - 0
     - 31.9
   * - zd_nand2_2
     - tt_025C_1v80
     - A 2.44/1.61, B 2.44/1.61
     - 0
     - 85.8 (run 70ab9f90d49c)
   * - zd_nand2_2
     - ss_100C_1v60
     - A 3.31/2.66, B 3.31/2.66
     - 0
     - 65.6
   * - zd_nand2_2
     - ff_n40C_1v95
     - A 2.11/1.05, B 2.11/1.05
     - 0
     - 77.8
   * - zd_nand2_2
     - sf_025C_1v80
     - A 2.79/1.47, B 2.79/1.47
     - 0
     - 76.1
   * - zd_nand2_2
     - fs_025C_1v80
     - A 2.14/1.77, B 2.14/1.77
     - 0
     - 63.5
   * - zd_nor2_2
     - tt_025C_1v80
     - A 4.78/0.84, B 4.78/0.84
     - 0
     - 89.6 (run 70ab9f90d49c)
   * - zd_nor2_2
     - ss_100C_1v60
     - A 6.62/1.37, B 6.62/1.37
     - 0
     - 70.0
   * - zd_nor2_2
     - ff_n40C_1v95
     - A 4.04/0.55, B 4.04/0.55
     - 1
     - 83.7
   * - zd_nor2_2
     - sf_025C_1v80
     - A 5.47/0.77, B 5.47/0.77
     - 2
     - 81.1
   * - zd_nor2_2
     - fs_025C_1v80
     - A 4.21/0.92, B 4.21/0.92
     - 0
     - 66.4
   * - zd_rx_inv
     - tt_025C_1v80
     - A 2.35/17.10
     - 0
     - 21.1 (run 70ab9f90d49c)
   * - zd_rx_inv
     - ss_100C_1v60
     - A 3.12/30.85
     - 0
     - 19.9
   * - zd_rx_inv
     - ff_n40C_1v95
     - A 2.08/9.98
     - 1
     - 23.2
   * - zd_rx_inv
     - sf_025C_1v80
     - A 2.65/16.26
     - 0
     - 21.0
   * - zd_rx_inv
     - fs_025C_1v80
     - A 2.10/18.01
     - 0
     - 27.3

Library and sign-off
--------------------

spec/own.toml holds the four drivers, the three pre-driver gates and the receiver at the five 1.8 V corners, and spec/own-ci.toml holds them at tt, the CI sample.
The _4 cells take the kit's drive4 grid, and zd_ebufn_io the io grid, whose loads reach 60 pF beyond Z's own capacitance, about the 58 pF of a 50 cm line of 60 ohm at 70 ps/cm.
The gates take the gate2 grid (loads of 0.5 to 60 fF, the gates of a driver's output stage and a few fanouts) and the receiver the receiver grid (0.5 to 25 fF), with the transitions of drive4.
The set is ``own`` (build/lib/own/CORNER/zone_drift_own_CORNER.lib), with the arcs of the anchors on the drivers (combinational, three_state_enable and three_state_disable) and one combinational arc per input on the gates (*Characterisation method*, Gates).

CI runs signoff/own-ci.toml with its two passes as for the kit set: the first reads the arcs, ``zone-drift reconcile`` simulates each failed item again at both load conventions, ``zone-drift prune`` removes the arc edges that the convention does not explain, and the second gives the verdict.
Every own cell has a Verilog model in cells/ with the netlist's signal ports and one gate primitive: ``bufif0`` for the TE_B drivers, ``notif1`` for zd_einvp_4, and ``not``, ``nand`` or ``nor`` for the gates.
Signoff's logic check compares the Verilog and the Liberty function with ngspice of the netlist on every input vector, and passes all eight cells at tt.
Each model's specify block carries the delays of the CI sample's library at tt, at the fourth transition and the fourth load of the cell's grid class, and says so; a driver's data path is conditioned on its enable and its enable path lists the six transitions t01, t10, t0Z, tZ1, t1Z and tZ0, where t01 and t10 repeat tZ1 and tZ0.
``make verilog`` writes the blocks, and the ``checks`` stage of ``make test`` fails when a committed delay lies more than 1 % or 0.5 ps from the library just built (``zone-drift specify --check``).
Signoff's liberty check holds every such delay inside its tables' range at each corner of the configuration.
signoff/own.toml is the release configuration at every corner, run by ``make signoff-all`` after ``make own-lib``.

lib/zone_drift_sample_tt_025C_1v80.lib is the committed sample: zd_ebufn_4 at tt from spec/own-sample.toml, made by ``make sample-lib``.
``make ci-own`` builds it again from the points of the CI sample, and signoff's rebuilt check compares the two.
The pull-down fault (tests/faults/pulldown_length.patch, zd_ebufn_4's pull-down at L 0.30 um) is caught twice: by the rebuilt check of the sample built again from the patched netlist, and by ``make drift-sample``, an own test that runs the sample again on the index of the last sample run and whose drift report must find nothing move.
With the patch the drift differ names ``deck (netlist of zd_ebufn_4)`` as the cause and flags the combinational fall (+40.3 %), three_state_enable fall (+40.7 %) and three_state_disable rise (+66.2 %, the pull follows the pull-down's on-resistance) arcs and the pull-down on-resistance (+57.0 %), while the disable fall stays within tolerance.
The combinational rise is flagged as well at slow input ramps (+13.1 % at 1.5 ns and 1.5 fF), where the longer pull-down conducts against the pull-up for longer.
These figures come from drift run a9f295c732b0 to d04168a20d4f of ``make drift-sample`` on the patched netlist.

Gates at tt
-----------

Run 70ab9f90d49c characterised the four gates alone at tt with four workers on six cores shared with other work, and run b2a1570fd056 of spec/own-ci.toml took the same points from the cache.
Every arc edge is written, and no probe or direct-run point lies outside 5 % or 2 ps.
Input capacitance and on-resistance are those of the pins job of each input's bench, and the capacitance leaves out the Miller charge of Y's own swing (*Characterisation method*, Pins job).

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 18 22 18

   * - Cell
     - Area (um²)
     - Input capacitance rise/fall (fF)
     - On-resistance up/down (kohm)
     - Worst probe
     - Points, core-seconds
   * - zd_inv_2
     - 5.567
     - A 3.402/3.482
     - A 2.43/0.84
     - 4.93 % (1.64 ps), A fall
     - 648, 39.3
   * - zd_nand2_2
     - 8.284
     - A 3.121/3.104, B 3.523/3.638
     - A 2.44/1.61, B 2.44/1.61
     - 4.30 % (1.57 ps), B fall
     - 1183, 85.8
   * - zd_nor2_2
     - 8.284
     - A 2.836/3.025, B 3.561/3.566
     - A 4.78/0.84, B 4.78/0.84
     - 4.20 % (1.60 ps), A fall
     - 1152, 89.6
   * - zd_rx_inv
     - 5.858
     - A 5.854/5.280
     - A 2.35/17.10
     - 3.47 % (4.13 ps), A fall transition
     - 544, 21.1

zd_inv_2 has the devices of zd_ebufn_4's output stage, and its bench gives the same on-resistance, 2.43 kohm up and 0.84 kohm down, as the driver's own bench.
The NAND's pull-down through two nfets in series is 1.92 times the inverter's and its pull-up that of one pfet, and the NOR's pull-up through two pfets 1.97 times the inverter's, as the stacks give.
``gate_on_resistance_against_a_second_simulation`` runs the pins job of each gate bench and compares its on-resistance with the DC method of the drivers (Y held 0.1 V from the rail), within 15 %.
The pins job reads 8.6 % to 11.3 % higher (2434.4 against 2215.8 ohm for the inverter's pull-up, 1605.1 against 1477.5 ohm for the NAND's pull-down), because its sweep lies further from the rail, and the test holds the NAND and NOR ratios to the inverter within 1.6 to 2.4 for the stack and 0.8 to 1.25 for the single device.
The receiver's long nfet (L 1.5 um) makes it 20 times weaker down than up, which the noise-margin work accepts for a switching threshold at vdd/2.

Hand checks
-----------

``io_on_resistance_against_the_current_of_one_device`` takes the current of one output device of zd_ebufn_io (W 6.0 um, L 0.15 um) at tt with its gate at vdd and 0.1 V across it, and gives the hand figure 0.1 V over that current times the device's copies (7 for the pull-down, 34 for the pull-up).
The pins job, which sweeps Z over the fifth of the supply next to the rail, gives 21.71 ohm down and 22.22 ohm up against 19.33 ohm and 20.07 ohm from the device current, and the test fails beyond 25 %, so a factor of 2 is caught.
The disable delays of zd_ebufn_io are held to the RC hand check of every run (*Disable arcs*), which in run 03261f66187c gives 3718.7 ps for the rise at the first transition and last load against an RC figure of 3737.3 ps (-0.5 %, within 10 %).

