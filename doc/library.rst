Cell library
============

Every cell sits on the 14-track row template (5.88 um high, sites of 0.48 um) fixed in ``template/rules.toml``. Each cell ties its own wells through its guard rings, and rh_tap ends every row. The table lists the cells built so far with the tool that draws each of them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Size (um)
     - Area (um2)
     - Generator
     - Nearest kit cell
   * - rh_inv_x1
     - Y = !A
     - 2.40 x 5.88
     - 14.11
     - lclayout
     - sg13g2_inv_1 (1.44 x 3.78, 5.44 um2)
   * - rh_buf_x4
     - Y = A, clock buffer
     - 6.24 x 5.88
     - 36.69
     - lclayout
     - sg13g2_buf_4 (3.84 x 3.78, 14.52 um2)
   * - rh_tiehi, rh_tielo
     - Y = 1, Y = 0 through gate-tied devices
     - 2.40 x 5.88
     - 14.11
     - klayout.db
     - sg13g2_tiehi, sg13g2_tielo (1.92 x 3.78, 7.26 um2)
   * - rh_latp_x1
     - static latch, transparent while CLK = 1, DICE storage
     - 15.84 x 5.88
     - 93.14
     - klayout.db
     - sg13g2_dlhq_1 (8.16 x 3.78, 30.84 um2)
   * - rh_icg_x1
     - clock gate, GCLK = CLK and E latched while CLK = 0, DICE storage
     - 21.12 x 5.88
     - 124.19
     - klayout.db
     - sg13g2_lgcp_1 (7.20 x 3.78, 27.22 um2)
   * - rh_ckmux2_x1
     - clock mux, Y = S ? A1 : A0
     - 4.32 x 5.88
     - 25.40
     - klayout.db
     - sg13g2_mux2_1 (4.80 x 3.78, 18.14 um2)
   * - rh_tap
     - substrate and well ties, row end
     - 0.96 x 5.88
     - 5.64
     - klayout.db
     - none
   * - rh_fill_x1, rh_fill_x2
     - rails, wells and ring continuity
     - 0.48 and 0.96 x 5.88
     - 2.82 and 5.64
     - klayout.db
     - sg13g2_fill_1, sg13g2_fill_2

The areas are the figures ``CELL.area_um2`` of ``signoff run signoff/surhlatch.toml``. rh_inv_x1 has the device sizes of sg13g2_inv_1 (NMOS W = 0.74 um, PMOS W = 1.12 um, L = 0.13 um) and takes 2.6 times its area. The extra height holds the two middle guard rings and a gate contact row on each side of them, and the extra width holds the side walls and the site shift that lclayout's grid needs.

Against the kit
---------------

The figures below are taken at the middle of the tables (input slew 0.3294 ns, load 0.0648 pF). Those of rh_inv_x1 come from the Liberty that ``make characterise`` writes from the project's own ngspice runs on the netlist of ``signoff extract``, and those of sg13g2_inv_1 from the kit's Liberty.

.. list-table::
   :header-rows: 1

   * - Figure
     - rh_inv_x1, typ
     - sg13g2_inv_1, typ
     - rh_inv_x1, slow
     - sg13g2_inv_1, slow
   * - area (um2)
     - 14.11
     - 5.44
     - 14.11
     - 5.44
   * - A to Y, Y rising (ps)
     - 333.2
     - 363.3
     - 448.3
     - 488.5
   * - A to Y, Y falling (ps)
     - 302.2
     - 337.2
     - 408.2
     - 460.3
   * - Y rise transition (ps)
     - 278.9
     - 310.4
     - 415.3
     - 435.3
   * - Y fall transition (ps)
     - 214.1
     - 257.6
     - 332.0
     - 367.8
   * - rise plus fall energy (fJ)
     - 4.49
     - 3.41
     - 3.74
     - 2.88
   * - A capacitance (fF)
     - 3.69
     - 2.87
     - 3.57
     - 2.70
   * - leakage, mean of states (pW)
     - 58.0
     - 63.0
     - 303.5
     - 306.5

rh_inv_x1 is about 9% faster than sg13g2_inv_1 with the same device sizes, and its input capacitance and switching energy are about 30% higher. Both follow from the lclayout drawing, whose single contact per source and drain and longer gate straps differ from the kit's cell. The energy of each edge is the supply energy less the leakage and less the load's C VDD\ :sup:`2` on the rising edge. On this definition the falling edge of rh_inv_x1 is slightly negative at fast input slews, because the charge that the gate overlap returns to VDD exceeds what the supply delivers. Only the sum of the two edges compares with the kit's figures.

Setup and hold
--------------

``make characterise`` searches the setup and hold of rh_latp_x1 (D to the falling edge of CLK) and of rh_icg_x1 (E to the rising edge of CLK) to 1 ps at each point of a 2 by 2 grid of data and clock slews (0.0186 and 2.5074 ns, as linear ramps of which 20% to 80% spans the slew), with 1 fF on the output. Each trial is set against early data at the same slews, whose ramp ends 1 ns before the clock ramp starts (for a setup) or starts 1 ns after it ends (for a hold).

* Setup is the latest data edge at which the output takes its new value no more than 10% later than with early data. It passes half swing for the last time no more than 10% later, timed from the data edge in rh_latp_x1 (D to Q) and from the clock edge in rh_icg_x1 (CLK to GCLK), and stays within 10% of VDD of its new rail from 10% later than early data brings it there. Where the new value is GCLK low, GCLK may not leave VSS by more than 10% of VDD.
* Hold is the earliest data change at which the output keeps its old value: it does not leave its rail by more than 10% of VDD, or, where the old value is a GCLK pulse, the pulse comes as a setup's new value must.

In every trial the storage nodes X0 to X3 must also end the run, at least 3 ns after both ramps end, within 10% of VDD of a rail, so that a state still resolving is not taken for a kept one. An output that keeps its level (the hold of rh_latp_x1, the hold of E rising and the setup of E falling in rh_icg_x1) does so up to the point where the storage flips. In the bench's runs of the hold of D rising in rh_latp_x1 at typ_1p20V_25C and of the setup of E falling in rh_icg_x1 at slow_1p08V_125C, repeated with the data edge moved in 1 ps steps, that point moved by less than 1 ps between simulator time steps of 1, 3.1 and 7.75 ps. These figures therefore stand 2 ps beyond the least value that the search found to keep the level.

Data may therefore not change between the setup before the clock edge and the hold after it. The spec rows latp_setup_push_out to icg_hold_kept of ``signoff run`` (bench ``python3 -m surhlatch.setuphold``) place the data edge at the committed Liberty's figures at every grid point and both corners, with 1 fF and with 64.8 fF on the output, and hold each run to these limits. The kit's Liberty does not say how its setup and hold were found.

rh_latp_x1 against sg13g2_dlhq_1
--------------------------------

The delays and energies are taken at the middle of the tables (input slew 0.3294 ns, load 0.0648 pF), and the constraints at the first point of their 2 by 2 grid (both slews 0.0186 ns). The figures of rh_latp_x1 come from the Liberty that ``make characterise`` writes from the extracted netlist, and those of sg13g2_dlhq_1 from the kit's Liberty.

.. list-table::
   :header-rows: 1

   * - Figure
     - rh_latp_x1, typ
     - sg13g2_dlhq_1, typ
     - rh_latp_x1, slow
     - sg13g2_dlhq_1, slow
   * - area (um2)
     - 93.14
     - 30.84
     - 93.14
     - 30.84
   * - CLK to Q, Q rising / falling (ps)
     - 603.5 / 604.7
     - 420.2 / 395.6
     - 907.9 / 933.2
     - 633.9 / 614.0
   * - D to Q, Q rising / falling (ps)
     - 623.2 / 623.3
     - 444.3 / 387.8
     - 935.7 / 948.5
     - 672.8 / 601.0
   * - setup, D rising / falling (ps)
     - 172 / 138
     - 102.7 / 46.5
     - 286 / 236
     - 158.9 / 75.8
   * - hold, D rising / falling (ps)
     - -140 / -98
     - -95.4 / -36.7
     - -237 / -164
     - -146.7 / -61.1
   * - minimum CLK high pulse (ps)
     - 129
     - 79.8
     - 219
     - 121.5
   * - energy, CLK to Q, Q rising / falling (fJ)
     - 88.4 / 90.6
     - 12.5 / 14.1
     - 70.1 / 73.4
     - 9.6 / 10.7
   * - CLK capacitance (fF)
     - 14.55
     - 2.28
     - 14.31
     - 2.13

rh_latp_x1 takes three times the area of sg13g2_dlhq_1 and is about 45% slower. Its write path drives two storage nodes through wide stacks against the DICE, and CLK feeds two clock drivers, so its clock energy and capacitance are several times the kit's. These are the price of the separated storage pairs and the split write path. At typ the window in which D may not change is 32 ps wide for D rising and 40 ps for D falling, against 7.3 and 9.8 ps for sg13g2_dlhq_1.

Its design bench (``benches/rh_latp_x1_design.sp``, run on the schematic at tt and ss) gave the same verdicts at both corners. With the latch opaque, a 100 fC strike on any one of X0 to X3 or on any one internal clock node left the stored value, for both stored values. The same charge on both nodes of X0 and X2, or of X1 and X3, flipped the cell, and so did each adjacent pair of the specification in the stored value where its two drains can act. A strike on one clock node opened one half of the write path only, and the DICE restored the node it had moved. Before each strike every node was read from the simulation and lay within 0.3 mV of its rail.

rh_ckmux2_x1 against sg13g2_mux2_1
----------------------------------

rh_ckmux2_x1 is an AOI22 between A0 with the inverted S and A1 with S, followed by an output inverter. Its pull-up devices, its A0 pull-down stack and its output PMOS were widened until the rise and fall delays from A0 and from A1 lay within 7 ps of each other at the typical corner. The figures below are taken at the middle of the tables (input slew 0.3294 ns, load 0.0648 pF). Those of rh_ckmux2_x1 come from the Liberty that ``make characterise`` writes, with the slowest side state of each arc. Those of sg13g2_mux2_1 are interpolated in the kit's Liberty, whose load axis for this cell differs from ours.

.. list-table::
   :header-rows: 1

   * - Figure
     - rh_ckmux2_x1, typ
     - sg13g2_mux2_1, typ
     - rh_ckmux2_x1, slow
     - sg13g2_mux2_1, slow
   * - area (um2)
     - 25.40
     - 18.14
     - 25.40
     - 18.14
   * - A0 to Y, Y rising / falling (ps)
     - 333.5 / 340.7
     - 359.1 / 369.7
     - 483.3 / 517.9
     - 534.2 / 551.8
   * - A1 to Y, Y rising / falling (ps)
     - 334.5 / 337.9
     - 358.8 / 370.0
     - 485.1 / 505.8
     - 534.7 / 552.5
   * - S to Y, Y rising / falling, slowest side state (ps)
     - 378.1 / 395.0
     - 383.8 / 384.4
     - 564.2 / 602.3
     - 583.7 / 593.3
   * - rise plus fall energy from A0 / A1 / S (fJ)
     - 23.6 / 20.5 / 34.8
     - 18.0 / 18.0 / 18.3
     - 18.9 / 16.2 / 27.9
     - 13.3 / 13.3 / 15.5
   * - capacitance of A0 / A1 / S (fF)
     - 4.40 / 4.01 / 6.06
     - 2.78 / 2.88 / 5.05
     - 4.26 / 3.87 / 5.89
     - 2.59 / 2.70 / 4.64

rh_icg_x1 against sg13g2_lgcp_1
-------------------------------

rh_icg_x1 holds E in the DICE latch of rh_latp_x1, transparent while CLK is low. Each half of the write path has its own clock driver and a NAND of CLK with its own storage node (X0 or X2), and a C-element with a weak keeper joins the two NAND outputs at GCLK, so that a strike on one storage, clock or NAND node leaves GCLK where it is, except a strike on cn or cp, the inner nodes of the C-element's stacks. Such a strike moves GCLK at 113.4 fC (cn) and 89.37 fC (cp) at typ_1p20V_25C, and at 358.7 and 102.3 fC at slow_1p08V_125C (upset study, rows cn and cp of rh_icg_x1). GCLK is undefined after power-up until the first phase with CLK low, because the storage can come up holding 1 (sg13g2_lgcp_1 comes up with GCLK low).

The delays are taken at the middle of the tables (input slew 0.3294 ns, load 0.0648 pF) and the constraints at the first point of their 2 by 2 grid (both slews 0.0186 ns). The figures of rh_icg_x1 come from the Liberty that ``make characterise`` writes from the extracted netlist, and those of sg13g2_lgcp_1 from the kit's Liberty, interpolated where its load axis differs. The critical charges are those of ``make upset`` (doc/upset.rst), for each node the least over its own strike and the pair strikes that hold its drains, against the weakest node of the kit cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - rh_icg_x1, typ
     - sg13g2_lgcp_1, typ
     - rh_icg_x1, slow
     - sg13g2_lgcp_1, slow
   * - area (um2)
     - 124.19
     - 27.22
     - 124.19
     - 27.22
   * - CLK to GCLK, GCLK rising / falling (ps)
     - 390.3 / 361.0
     - 345.4 / 308.5
     - 570.4 / 545.3
     - 514.2 / 465.8
   * - setup of E, rising / falling (ps)
     - 236 / 202
     - 152.8 / 118.0
     - 385 / 333
     - 220.9 / 172.1
   * - hold of E, rising / falling (ps)
     - -146 / -86
     - -104.2 / -73.9
     - -243 / -134
     - -153.9 / -106.2
   * - minimum CLK pulse, high / low (ps)
     - 147 / 169
     - 230.4 / 102.2
     - 244 / 281
     - 361.8 / 159.9
   * - rise plus fall energy, CLK to GCLK (fJ)
     - 170.2
     - 14.4
     - 138.2
     - 11.7
   * - CLK / E capacitance (fF)
     - 22.23 / 4.04
     - 4.94 / 2.30
     - 21.68 / 3.92
     - 4.59 / 2.17
   * - least critical charge of X0 to X3 (fC)
     - 9.39
     - 8.66 (net1)
     - 8.06
     - 6.92 (net1)
   * - least critical charge of the clock and NAND nodes (fC)
     - 32.5
     - 8.66 (net1)
     - 25.5
     - 6.92 (net1)

rh_icg_x1 takes 4.6 times the area of sg13g2_lgcp_1 and about 15% more delay, and its clock energy and CLK capacitance are several times the kit's. The setup, hold and minimum CLK pulses of rh_icg_x1 are found with 1 fF on GCLK, the first load of the delay tables. A more heavily loaded GCLK needs a wider CLK high pulse than the table gives, so GCLK is meant to drive a clock buffer such as rh_buf_x4, as in the test block. At typ the window in which E may not change is 90 ps wide for E rising and 116 ps for E falling, against 48.6 and 44.1 ps for sg13g2_lgcp_1. Every listed node beats the weakest node of the kit cell at both corners.

Clock switching
---------------

clk_sel may change only while clk_en has been low for a full cycle of both clocks, and clk_en must stay low for a full cycle after it. The sign-off bench ``benches/clock_switch.sp`` feeds rh_ckmux2_x1 into rh_icg_x1, loads GCLK with four rh_inv_x1 inputs, and changes clk_sel at the instant clk0 falls and clk1 rises (the two edges 0 ps apart). With the enable low, GCLK must stay below 10% of VDD between 15 and 35 ns, which ``signoff run`` holds at both corners (spec row gclk_glitch_enable_low). With the enable high, the same switch merged the last high phase of clk0 and the first of clk1 into one GCLK pulse of 9993 ps at typ_1p20V_25C, with no runt. That is the known behaviour of a plain clock mux, recorded by the stretch row gclk_narrowest_enable_high and never a pass mark.

Test block
----------

``make block`` places and routes ``flow/block/block.v`` with OpenROAD and streams its GDS into ``build/block/``, where the routed check of ``signoff run`` reads it. The netlist holds every row cell: rh_ckmux2_x1 into rh_icg_x1 and rh_buf_x4 as the clock path, a chain of rh_inv_x1 into rh_latp_x1 as the data path, both tie cells and both fillers. rh_tap ends every row, and one Metal2 strap of each supply runs over the row-end taps (VSS on the left, VDD on the right). Rows alternate in orientation, and the routing uses Metal2 to Metal4.

The flow takes its settings from make variables.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - BLOCK_NETLIST
     - flow/block/block.v
     - structural Verilog of row cells
   * - BLOCK_TOP
     - surhlatch_block
     - top module of the netlist
   * - BLOCK_ROWS
     - 2
     - number of rows
   * - BLOCK_UTILISATION
     - (empty)
     - share of the row area filled by the cells, in percent, above 0 and below 100
   * - BLOCK_DIR
     - build/block
     - output folder
   * - BLOCK_LEF_DIR
     - build/lef
     - folder of the cell LEF
   * - NUM_CORES
     - all cores
     - OpenROAD threads

The utilisation is the area of the netlist's instances over the row area between the row-end taps, so the taps and the fillers that the flow adds are not counted. With BLOCK_UTILISATION set to U, each of the R rows is given ceil(100 S / (R U)) sites between its taps, where S is the width of the instances in sites. The utilisation reached therefore never exceeds U, and each row is less than one site longer than U alone would make it. Global placement spreads the cells, detailed placement legalises them, and rh_fill_x2 and rh_fill_x1 close every gap, because an open gap leaves NWell and pSD spacing errors between two cells.

With BLOCK_UTILISATION empty the rows hold the cells' sites in equal shares plus three spare sites, and the cells are packed row by row in the order of global placement before detailed placement. This is the floorplan of the test block, whose 152 sites of instances lie in two rows of 79 sites (96.20%). Detailed placement alone strands cells in so full a core. The flow prints the rows and the utilisation reached as FLW-0008, and the figures here are those of ``make block`` on this netlist.

``make block-floorplan`` stops after the power grid and writes ``2_floorplan.odb`` and ``2_floorplan.def``. ``make block-place`` stops after the fillers and the placement check and writes ``3_place.odb`` and ``3_place.def``. A setting that the cells cannot meet stops the flow with one of the errors below and is never adjusted.

.. list-table::
   :header-rows: 1

   * - Error
     - Cause
   * - FLW-0003
     - BLOCK_ROWS is not a whole number above 0
   * - FLW-0004
     - BLOCK_UTILISATION is not a plain decimal number (for example abc, 70% or -5)
   * - FLW-0005
     - BLOCK_UTILISATION is 0 or less, or 100 or more
   * - FLW-0007
     - the widest instance is wider than a row at the given utilisation
   * - FLW-0009
     - detailed placement found no legal place for every instance
   * - FLW-0010
     - global placement failed, as it can in a dense core of a few wide instances

Three rh_icg_x1 and six rh_inv_x1 in two rows at 93.5% (rows of 87 sites, 93.10%) stop the flow with FLW-0009 or FLW-0010, because a row holds only one rh_icg_x1. Whether the global or the detailed placement gives up first is not fixed, so the test accepts either.
   * - FLW-0002
     - without BLOCK_UTILISATION, the packed rows cannot hold every instance

``python -m surhlatch.block netlist OUT --count N`` writes a test netlist of N instances that takes the row cells of the sign-off configuration's cell list in turn, so the counts of any two row cells differ by one at most. Every input is connected to the oldest output that has no load yet, or to a block input when there is none. ``tests/test_block.py`` places 224 instances of it (2713 sites) in 18 rows at 70%, which gives rows of 216 sites and 69.78%. The test requires a figure above 69% and at most 70%, every instance on a site of its row and every row closed from tap to tap.

Generators
----------

lclayout draws the devices, gate poly, contacts and Metal1 of rh_inv_x1 and rh_buf_x4 from its schematic and the technology file ``tech/lclayout_sg13g2_rh.py``, which ``python -m surhlatch.template`` writes from the rule table. A post-pass in klayout.db (``surhlatch/drawing.py``) then adds the rails, the taps under them, the guard rings, the side walls, pSD, NWell, the outline and the ring contacts. The lclayout run needs the points below.

* lclayout takes the channel type from the first letter of the model name, so the netlist handed to it names the models ``nmos`` and ``pmos``.
* lclayout orders its devices by object identity, so two runs can mirror the source and drain of a device. The device order and orientation are therefore fixed in the cell file (``[lclayout.placement]``), and a cell drawn by lclayout without one is refused.
* lclayout is started through ``python -m surhlatch.lclayout_run``, which replaces every ``set()`` of lclayout's modules by an insertion-ordered set and fixes the string hash seed. Its transistor keys and routing nodes are tuples that hold None, and before Python 3.12 ``hash(None)`` is the address of None, so the order of its sets changed from run to run and from interpreter to interpreter. rh_buf_x4 then routed differently under Python 3.11 and 3.13. With the ordered sets it is drawn the same under 3.11, with address randomisation on, and under 3.13, and ``tests/test_lclayout_run.py`` draws it three times in fresh processes and compares the geometry.
* lclayout's grid cannot be offset by half a site. The drawing is moved right by 0.24 um afterwards, which puts its grid on the site centres and its diffusion 0.57 um from each side edge.
* Each gate contact lands on the routing row nearest to its device, so the PMOS gate contact of rh_inv_x1 sits at y = 3.78 um, inside the PMOS row and not in the contact row under the N+ ring. Gate poly never crosses a ring.

Cells drawn by klayout.db
-------------------------

Each cell below falls back to a klayout.db script in ``cells/CELL/layout.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Reason
   * - rh_tap
     - It has no devices, only fully contacted ring segments and straps from the middle rings to the rails, so there is nothing for lclayout to place.
   * - rh_fill_x1, rh_fill_x2
     - They have no devices. A single site leaves no room for a hole between two half walls (Act.b), so rh_fill_x1 is solid tap diffusion from each rail to its middle ring.
   * - rh_ckmux2_x1
     - lclayout, the first choice, found no routing for it in this row. Its minimum-area step reported the constraints unsatisfiable, or its own LVS failed, for the plan's placement and for every one of 32 others tried. The attempt stands on the pending list.
   * - rh_tiehi, rh_tielo
     - lclayout drew both and passed its own LVS, but it left Y as a single 0.26 um contact pad, under the Metal1 minimum area (M1.d) and on no Metal1 track, and its flow has no step that widens one pin.
   * - rh_icg_x1
     - It holds the latch of rh_latp_x1 in five ring holes (the two clock drivers with their NANDs, the two storage compartments and the output stage), for the reason given for rh_latp_x1.
   * - rh_latp_x1
     - Its storage pairs must sit in different ring holes at least 2.5 um apart, which needs inner ring walls between device groups that lclayout cannot place. lclayout also found no routing for the DICE core alone in this row (its minimum-area step reported the constraints unsatisfiable, and its own LVS then failed), with the placement of the plan or with the mirrored one.

Pin access
----------

Every signal pin reaches at least two Metal2 columns (x = 0.24 + 0.48 j in the cell) from which a wire can leave the cell, so that the router has a second way in when a neighbour takes one column. A column counts when both conditions below hold.

* A Via1 of the kit (0.19 um cut, Metal1 enclosure 0.01 and 0.05 um, Metal2 enclosure 0.005 and 0.05 um, in either orientation) can be centred on the pin's Metal1 on that column, with its Metal1 landing 0.18 um (M1.b) from the cell's other Metal1 and, as a notch, from the pin itself, and its Metal2 landing 0.21 um (M2.b) from every Metal2 of the LEF that is not the pin's.
* From the centre of that Via1, a Metal2 wire of the kit's routing width (0.20 um) can run along the column to the top or the bottom edge of the cell. The wire keeps the spacing of the kit's Metal2 table to every other Metal2 of the LEF and, as a notch, to the pin's own Metal2. That spacing is 0.21 um, or 0.24 um beside Metal2 wider than 0.39 um over a parallel run longer than 1.0 um (M2.e).

``python -m surhlatch.access``, which ``make cells`` runs on every cell, reads these rules from the kit's technology LEF and the pins from the cell's LEF. It fails a cell with a signal pin on fewer than two such columns and names the columns that a Via1 reaches but no wire leaves. The check tries every y on the 0.005 um grid along the pin, whereas OpenROAD's pin access tries the Metal1 tracks and the centre of each pin rectangle first, and it leaves out the patch that the router adds to a short Metal2 wire for the least area.

A Via2 on the landing is not counted as a way out, because it fits on nearly every landing and so cannot tell a pocket from an open column. The kit sets no spacing between Via1 and Via2 cuts, and the cells draw no Metal3. The kit's Via2 definitions, which the router uses, cover the cut with 0.21 by 0.29 um of Metal2, 0.005 um wider on each side than the Via1 landing. A Via2 therefore fits wherever the Via1 landing keeps M2.b with 0.005 um to spare and the column holds the least Metal2 area (0.144 um2, or 0.72 um of a 0.20 um wire). The two columns that Q of rh_latp_x1 had at commit 50c9318 (``tests/cases/rh_latp_x1_q_pockets.lef``) were such pockets. Between the Metal2 of qn and X0, a wire could run from y = 0.965 to 1.71 um on x = 7.44 and from 0.985 to 3.025 um on x = 7.92. OpenROAD's pin access took both columns, since, as its source reads, it accepts a Via1 with a clean Metal2 stub of three wire widths (0.60 um) and leaves the minimum area out. In the stress block below, the finished routes left Q through a Via2 in the pocket, but the first iteration of detailed routing ended with 15 to 20 violations. In the run with 6 rows all 15 were Q's Metal2 run along the columns into the latch's own Metal2 (qn's at LOW, X0's and X2's above N1). The Metal2 rule fails both columns, and so tells them from open ones.

After the drawing and the post-pass, ``surhlatch/flags.py`` gives a signal pin on a single column a Metal1 flag, a 0.21 um bar from the pin to the nearest column no more than two column pitches away that meets both conditions. The build draws flags on A and Y of rh_inv_x1, A of rh_buf_x4, CLK of rh_icg_x1, Y of rh_ckmux2_x1 and Y of both tie cells. The pins below reach their columns through their own drawing.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Columns (um)
     - Drawing
   * - rh_latp_x1
     - Q
     - 8.88, 9.36
     - qn joins its drains to the gates of MN16 and MP16 on N1 and P1, and Q's Metal2 runs round it from the gates to the drains, no lower than 1.475 um. Q's pin is a Metal1 track on LOW (y = 0.63 um) beside the keeper's VSS pad, which is no wider than its contact, and both columns leave it downwards.
   * - rh_latp_x1
     - D
     - 2.64, 3.12
     - The db Metal2 steps over the wall at N1 to the column at 3.60, which frees 3.12 for D's pin track.
   * - rh_icg_x1
     - E
     - 4.08, 4.56
     - The Metal2 between E's gate pads lies on the column at 4.56 and is part of the pin. The eb pad vias sit 0.05 um right of the eb column to keep M1.b to E's pads.
   * - rh_icg_x1
     - GCLK
     - 8.88, 9.36, 10.80, 11.28
     - The keeper's GCLK track on P4 is a second pin shape.
   * - rh_ckmux2_x1
     - A0
     - 2.16, 2.64
     - A0's track on T1 reaches 2.055 um, and the pad of MN3 sits 0.015 um left of that of MP4 to keep M1.b to it.

The stress block ``tests/cases/latch_chain_block.v`` chains 30 rh_latp_x1 through 30 rh_inv_x1 between two rh_buf_x4 (62 instances, 1166 sites). ``flow/block/block.tcl`` placed and routed it in 5, 6 and 7 rows with its seed of 1 and NUM_CORES = 2, where the cells take 98.4, 98.1 and 98.0% of the sites between the row-end taps. The table gives the violations that detailed routing counted after its first iteration and, in parentheses, the Recheck markers among them. As the router's source reads, a Recheck marker is no design-rule violation but a place where its connectivity step removed redundant wire of a net, to be checked again in the next iteration. Every Recheck marker of these runs lay on clk.

.. list-table::
   :header-rows: 1

   * - Rows
     - Q off the columns (views built from 4568bfa)
     - Q in pockets (views of 50c9318)
     - Q on LOW (this drawing)
   * - 5
     - 2 (0)
     - 19 (6)
     - 0 (0)
   * - 6
     - 4 (0)
     - 15 (0)
     - 8 (7)
   * - 7
     - 2 (0)
     - 20 (0)
     - 11 (9)

Every run ended with no violation. The runs with Q on LOW reached none after at most two iterations and the others after four, and in them every Q connection took a Via1 on 8.88 or 9.36 at y = 0.63 um. With Q on LOW, the first iteration left no more design-rule violations (0, 1 and 2 for 5, 6 and 7 rows) than with Q off the columns (2, 4 and 2), but with the Recheck markers its count is higher at 6 and 7 rows. The same runs with the seed set to 2 and then 3 in a copy of the flow file gave 8, 6, 7 and 4, 6, 7 violations with the views of 4568bfa, and 9, 2, 2 and 1, 2, 0 with this drawing.
