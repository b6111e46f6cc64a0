Specification
=============

The hardened latches of surhlatch (rh_latp_x1, rh_latn_x1, rh_latrn_x1 and the latch of rh_icg_x1) store their state in a dual interlocked storage cell of four nodes X0 to X3. The register of the block is built from rh_pdet_x1, a pulse-clocked split-output latch whose storage is dynamic. The rules below are the project's own and apply to these parts as they are built. The kit's DRC and LVS, and the checks of `signoff run`, are not repeated here.

Hardened storage
----------------

In the usual gate order, node Xi has its PMOS gate on X(i-1) and its NMOS gate on X(i+1), with indices taken modulo 4. X0 and X2 hold the same value, as do X1 and X3. A node at 0 is upset through a PMOS drain and a node at 1 through an NMOS drain. Every drain connected to a node counts, including those of the write path.

A single particle can flip the cell when it reaches the drains of both nodes of a same-value pair, or of two adjacent nodes that gate each other's restoring device. The cell file (cells/CELL/CELL.toml) lists these drains as storage pairs, and both the own rule deck and the upset study read them from there.

.. list-table::
   :header-rows: 1

   * - pair kind
     - nodes
     - drains paired
   * - same value
     - X0 and X2, X1 and X3
     - the PMOS drains of the two nodes, and the NMOS drains of the two nodes
   * - adjacent
     - X0 and X1, X1 and X2, X2 and X3, X3 and X0
     - the PMOS drain of each node with the NMOS drain of the node that drives its NMOS gate

In the usual gate order the adjacent pairs are the PMOS drain of Xi with the NMOS drain of X(i+1). A cell with the mirrored gate order pairs the NMOS drain of Xi with the PMOS drain of X(i+1). The other adjacent combinations leave the restoring device of each struck node on, so they are not listed.

Each half of the write path writes one storage node and has its own clock buffer from the CLK pin. In rh_latp_x1, half A writes D into X0 and half B writes D into X2. A clock or reset net inside the cell may open a path into one storage node only, because a net that opens writes into two nodes acts as a pair of those nodes in one of the two stored values. The drains on the clock nets of a half count as drains of the node that the half writes. Each of them is paired both as a PMOS drain and as an NMOS drain of that node, because the write it opens moves the node towards D in either stored value.

A floor plan that puts the two drains of every pair in different compartments places the NMOS of X0 and X1 and the PMOS of X1 and X2 in one compartment, and the NMOS of X2 and X3 and the PMOS of X3 and X0 in the other (usual gate order). The drains of a clock buffer pair with drains in both of these compartments, so each clock buffer has a compartment of its own.

Clock gate output
-----------------

The output of rh_icg_x1 must not move after a strike on any single node other than GCLK itself and the inner nodes cn and cp of the C-element while CLK is high, whether the gate is open or closed. cn and cp lie between the two devices of each stack of the C-element. A strike drives cn below VSS, turns on the upper NMOS of its stack and pulls GCLK down while CLK is high, and one on cp pulls GCLK up in the same way; the upset study gives the charges at which each moves GCLK. GCLK carries the drains of the C-element, so a strike there moves it like the output of any gate; the upset study strikes it as the output node and reports it against the output of sg13g2_lgcp_1. A single chain from the storage to GCLK (an output stage on X0 and X2, then a NAND with CLK and an inverter) cannot meet this, because every node of the chain after the output stage drives GCLK alone while CLK is high. The gate therefore ANDs CLK with each storage node of the pair separately and joins the two results only at the output. One NAND takes CLK and X0 (output gn_a), another takes CLK and X2 (output gn_b), and GCLK is driven by a C-element on gn_a and gn_b with a weak keeper, so that GCLK changes only when both NAND outputs agree. A strike on X0, on gn_a or on a clock node of half A moves one NAND output only, and the C-element holds GCLK.

gn_a and gn_b are struck as clock nodes. They form a same-value pair, and gn_a pairs with X2 and gn_b with X0 as adjacent pairs, because a strike on both nodes of such a pair moves both NAND outputs. Each NAND sits in the compartment of the clock driver of its half.

Own rule deck
-------------

The deck runs on every cell alone, on every abutted pair of row cells in both flips, and on the routed block. Source and drain regions are Activ not covered by GatPoly, and a gate therefore separates a drain from its source. Activ inside pSD is P+ and Activ outside pSD is N+. An NMOS has N+ source and drain outside NWell and a PMOS has P+ source and drain inside NWell. P+ outside NWell and N+ inside NWell are ring and tap diffusion. Connectivity runs through the source and drain regions, GatPoly, Cont, Metal1, Via1 and Metal2, and nets take their names from the labels. The limits are keys of template/rules.toml: `storage.pair_distance` (2.5 um), `ring.width` (0.30 um) and `ring.side_wall` (0.15 um).

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - rule
     - check
   * - RH.ring
     - Every NMOS lies inside a hole of one contiguous P+ ring tied to VSS. Every PMOS lies inside a hole of one contiguous N+ ring in NWell tied to VDD. Every ring segment is at least `ring.width` wide, except a side wall on the edge of a cell or a row, which is at least `ring.side_wall` wide. A cell without devices (fill, tap) still has its ring segments.
   * - RH.pair
     - For every storage pair of the cell file, the two drains are at least `storage.pair_distance` apart and share no diffusion. The two drains of a same-value pair must also lie in different closed holes of their ring, so a missing inner ring wall, or a gap in it, fails the rule even where the outer rings are closed.

Every limit has a test case in tests/cases/ that lies exactly at the limit and must pass, and one a grid step (0.005 um) past it that must fail. RH.pair has this pair of cases on a same-value pair and on an adjacent pair. RH.ring has it on a ring segment at `ring.width` and on a side wall at `ring.side_wall`. The cases below have no limit and must each fail their rule.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - rule
     - failing case
   * - RH.ring
     - rh_inv_x1 with a 0.21 um gap in its outer P+ ring, the same in its outer N+ ring, a P+ ring not tied to VSS, and an N+ ring not tied to VDD
   * - RH.pair
     - rh_latp_x1 with a 0.21 um gap in the inner wall of its P+ ring, and the same in the inner wall of its N+ ring

Upset study
-----------

A double-exponential current I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)) with tr = 5 ps and tf = 50 ps is injected into each struck node of the extracted netlist, at both corners. The time step is at most 1 ps from the strike until 200 ps after it.

The direction of the current follows the drains on the node, that is the drain and source terminals of the transistors connected to it, whose types are read from the extracted netlist. A struck NMOS drain pulls its node down and a struck PMOS drain pulls it up, also where the node already sits at that rail, because the strike then drives the node beyond the rail until the junction clamps it. This strengthens a transistor whose source is the node (cn in rh_icg_x1 is the source of the upper NMOS of the C-element stack). A node whose drains are all NMOS is therefore pulled down in every state, and a node whose drains are all PMOS is pulled up in every state, alone and in pairs. A node with drains of both types is pulled towards the rail opposite to its value just before the strike, as read from the simulation, where a level above VDD/2 is 1 and one below is 0. A node without drains is never struck, and the report lists it with that reason.

The charge is bisected on a logarithmic scale between 0.1 and 1000 fC, in at most 12 steps, until the interval is within 0.5% of its upper end. The upper end is reported. A node that upsets at 0.1 fC is reported as below 0.1 fC, and one that does not upset at 1000 fC as above 1000 fC. A run is judged once it has settled, that is once every storage node and the output have stayed within 10% of VDD of one rail, or beyond that rail, for 0.5 ns. Settling is checked every 0.5 ns from 1 ns after the strike, and the run is judged at the first check at which it has settled. A run that has not settled 20 ns after the strike is undecided and stops the study with an error. A latch is upset when its output settles on the wrong value. The clock gate, the clock mux and the pulse generator are upset when their output crosses VDD/2 between the strike and the check at which the run is judged, or settles on the wrong value.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - struck
     - conditions
   * - storage node
     - every stored value. In the opaque phase the node is struck once with D equal to the stored value and once with D opposite, and the lower charge is reported together with the value of D that gave it. In the transparent phase D equals the stored value, because with D opposite the latch follows D. D is clk_en in rh_icg_x1, and rh_pdet_x1 is opaque while P is low.
   * - clock node of a latch
     - every internal net driven from CLK, in the opaque phase, with each stored value and D opposite to it
   * - storage pair
     - both nets of every listed pair struck at the same instant with equal charge, in the opaque phase and with D as for a storage node. Each node of the pair is pulled in the direction set out above, and the pair is struck only in the states in which that direction belongs to the drain the pair lists (up for a PMOS drain, down for an NMOS drain). On a node with drains of both types a PMOS drain therefore acts when the node is at 0 and an NMOS drain when it is at 1, and on a node with drains of one type the listed drain of that type acts in every state. A clock buffer drain and a drain of an any-drain pair stand for either type. Any-drain pairs are struck in every state, not only in the opaque phase. The reported figure is the charge on each drain.
   * - node of rh_ckmux2_x1
     - every internal net, with clk_sel at each value and each clock held at each level
   * - node of rh_pgen_x1
     - every internal net, with CLK held at each level and the strike 2 ns after the last CLK edge

Before any charge is searched, the same state is run with zero charge and must hold until the run has settled. In a project cell, a state that does not hold is an error of the study. In a reference cell (so2001_lat_x1, so1989_lat_x1 and the kit cells) such a state is excluded from the comparison and printed on the list of excluded states. For example, so2001_lat_x1 storing 0 with CLK low and D = 1 does not hold, because its feedback PMOS passes a rising D.

Each critical charge is printed with the spacing measured on the layout by RH.pair. A pair shows its own distance, a node shows the least distance over the pairs that contain its drains, and a node in no pair shows none.

The study also records the overshoot of every cell it strikes, references included. The overshoot is the peak of the output above VDD from the start of each clock ramp to the next clock edge, with the output loaded by the inputs of four rh_inv_x1, at both corners. It has no limit.

Comparison with the references
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - hardened cell
     - references
     - nodes compared
   * - rh_latp_x1
     - so2001_lat_x1, so1989_lat_x1, sg13g2_dlhq_1
     - X0 to X3, and the clock nodes of both write halves
   * - rh_latn_x1
     - sg13g2_dllrq_1
     - X0 to X3, and the clock nodes of both write halves
   * - rh_latrn_x1
     - sg13g2_dlhrq_1
     - X0 to X3, and the clock nodes of both write halves
   * - rh_icg_x1
     - sg13g2_lgcp_1
     - X0 to X3 of its latch, and its internal clock nodes
   * - rh_pdet_x1
     - so2001_lat_x1, so1989_lat_x1
     - the two split nodes and the output node

The figure of a storage node X0 to X3 is the least of its own critical charge and the charge on each drain of every listed pair that contains one of its drains. A clock node is figured the same way, from its own critical charge and the pairs that contain its drains. A node of rh_pdet_x1 has its own critical charge only. The figure of a reference is its weakest storage node, the least critical charge over its storage nodes and the states that hold. The storage nodes of so2001_lat_x1 and so1989_lat_x1 are their split nodes and output node, and those of a kit cell are the nodes of its feedback loop.

Every compared node of a hardened cell must have a higher figure than each of its references, at both corners. A figure above 1000 fC is higher than any figure within the range, and a figure below 0.1 fC is lower. Where both figures are above 1000 fC, or both below 0.1 fC, the comparison is undecided and counts as a miss. A compared node without drains is never struck and has no figure, and that also counts as a miss. Every miss is printed on the miss list with the cell, reference, node, corner and both figures. rh_ckmux2_x1 holds no state and has no pass rule. Its figures are printed beside those of sg13g2_mux2_1.

Pulse clocking
--------------

rh_pdet_x1 is transparent while P is high and stores its value on a dynamic node while P is low. The rows below are measured on P at the latch pins of the routed block, with its wiring, except retention, which is measured on the extracted rh_pdet_x1 with the load of one block stage.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - row
     - figure
     - limit
   * - pulse_width_rise, pulse_width_fall
     - full width at VDD/2 of the pulse after each CLK edge, least and greatest over the four latch pins
     - recorded
   * - capture_margin
     - (least pulse width - minimum capture width of rh_pdet_x1) / minimum capture width
     - at least 20% at every corner
   * - race_margin
     - for each adjacent pair, P to QN of the launching latch (least over edges) plus wire delay, less the greatest pulse width at the capturing latch, the magnitude of the P skew between the two pins and the hold time
     - at least 0 ps at every corner
   * - retention
     - after a capture, P is held low and D is turned to the opposite value. The figure is the time until QN crosses VDD/2, least over both stored values, with a run length of 20 us.
     - recorded at 125 C, tt at 1.2 V and ss at 1.08 V

The minimum capture width is the least width of P at VDD/2 with which rh_pdet_x1 captures, searched to 1 ps at each corner and taken as the greater over both stored values. P has the 20% to 80% rise and fall times of the slowest rising and falling edges measured on P at the latch pins of the block at that corner. D turns to the opposite of the stored value 500 ps before P crosses VDD/2 on its rising edge, and the datasheet of rh_pdet_x1 states 500 ps as the setup time for which the width holds. A capture passes when QN is within 10% of VDD of its new rail 1 ns after P falls through VDD/2.

The capture before a retention run uses a pulse at least as wide as the minimum capture width, and QN must be within 10% of VDD of its rail before D turns, or the row fails. A latch that holds for the whole run is reported as above 20 us.

The library's corners are typ_1p20V_25C and slow_1p08V_125C, and ff, sf and fs come with the next release. At 125 C the off-current of an sg13_lv device at ff is up to 5.3 times that at tt, and 7 to 9% higher again at 1.32 V (leakage table in the Design review, section Review of the specification change). Until ff, sf and fs are measured, the least retention figure is therefore the lesser of the ss figure and the tt figure divided by 6. The gap that follows from it is provisional, is marked so in every datasheet and port table that states it, and stands only until ff, sf and fs have been measured at 125 C and 1.32 V. From then on the least figure is taken over all five corners at 125 C.

The longest permitted gap between pulses is half the least retention figure, and the datasheet of rh_pdet_x1 states it. Two consecutive edges at the CLK pin of rh_pgen_x1 must never be further apart than the gap, whatever clk0, clk1, clk_en and clk_sel do. Clocks have a duty cycle between 40% and 60%, so a clock of period T with m whole cycles gated off by clk_en leaves edges at most (m + 0.6) T apart, and (m + 0.6) T must not exceed the gap. The block port table gives the longest period of clk0 and clk1 (m = 0) and the duty-cycle range, and states the rule for clk_en. The datasheets of rh_icg_x1 and rh_ckmux2_x1 state it in the clk_sel protocol, where the gap runs from the last edge before a clk_sel change to the first edge after it. After a longer gap the register contents are undefined.
