Design review
=============

The plan of surhlatch was checked against the requirements before design work started. Each finding was worked as a concrete case that fails, and the plan was changed where the case held. A finding is closed by the test or run named in its row. Where that test arrives with a later part, the row names the part.

The library today contains the row template (template/rules.toml and surhlatch/template.py) and ten cells. rh_inv_x1 and rh_buf_x4 are drawn by lclayout with a klayout.db post-pass, and rh_latp_x1, rh_icg_x1, rh_ckmux2_x1, rh_tiehi, rh_tielo, rh_tap, rh_fill_x1 and rh_fill_x2 by klayout.db. rh_latp_x1 is a static positive latch with DICE storage, and rh_icg_x1 a clock gate whose latch is transparent while CLK is low. Each cell has its LEF, Liberty at both corners from the project's own characteriser, a Verilog model with specify blocks and a datasheet. The own rule deck runs on every cell, every abutted pair and the routed block, which holds every row cell. The upset study covers rh_latp_x1, rh_icg_x1 and rh_ckmux2_x1 against sg13g2_dlhq_1, sg13g2_lgcp_1 and sg13g2_mux2_1. The cells not built yet are named on the pending list.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 2001 split-output latch has its feedback PMOS (gate OUT) in parallel with the clocked NMOS. With 0 stored and the clock low, a rising D still reaches the output (full swing at tt, mid-rail at ss), and signoff's logic check fails on the six-device cell. rh_pdet_x1 would inherit the same path.
     - high
     - rh_pdet_x1 connects the feedback PMOS to VDD and has an input NMOS much stronger than it. so2001_lat_x1 keeps the thesis circuit and is judged by a bench of its own, with that reason written.
     - Comes with rh_pdet_x1 and so2001_lat_x1: the vector "0 stored, clock low, D rises" on both, and signoff logic on rh_pdet_x1 at both corners. The schematic run of S3 below already shows the behaviour of the 2001 latch at tt.
   * - R2
     - lclayout places its outer diffusion 0.33 um inside its outline, so a 0.15 um side wall leaves 0.18 um (Act.b, pSD.d and pSD.d1 fail) or merges with a drain. A P+ half wall alone gets a pSD arm narrower than pSD.a allows, and a half wall cannot hold a contact. lclayout also stops when its grid is put on the site centres.
     - high
     - The lclayout drawing is shifted by 0.24 um and its outline widened by one site. Device Activ stays 0.36 um from each side edge, pSD extends 0.13 um past each side edge, and walls carry no contacts.
     - `signoff run` drc on both cells alone and abutment in every flip. The unit test tests/test_clearance.py checks the wall-to-diffusion clearance of every cell.
   * - R3
     - The split-output delay stage passes a high only through an NMOS, so the pulse after a falling CLK is three to four times wider than after a rising one. The three-transistor XNOR reaches only VDD - Vtn after a rising CLK, which leaves no pulse at ss with kit-like sizes. A race margin measured from CLK includes the CLK to P delay and lets a racing register pass.
     - high
     - Pulse widths are measured per edge on P at the latch pins. capture_margin uses the least width and race_margin the greatest, per adjacent pair and with skew. A second generator with a balanced delay stage is drawn if no sizing of the thesis circuit works, and a lengthened-delay fault guards the upper side.
     - Comes with rh_pgen_x1 and the block: the spec rows pulse_width_rise, pulse_width_fall, capture_margin and race_margin at both corners, both delay faults, and unit tests with the two widths unequal in both orders.
   * - R4
     - A DICE output stage driven by one node of each pair (X0 with X1) sees inputs that always disagree, so Q keeps its power-up value.
     - high
     - The output stage is driven by the two nodes of one pair (X0 and X2).
     - ``signoff run`` logic passes on rh_latp_x1 and rh_icg_x1 at typ_1p20V_25C and slow_1p08V_125C. Their output stages take X0 and X2 (in rh_icg_x1 through one NAND each). ``make upset`` strikes the output of each. rh_latn_x1 and rh_latrn_x1 are covered the same way when they are built.
   * - R5
     - A pulse generator modelled with function "0" and CLK to P arcs fails the liberty check, and OpenSTA treats P as a constant, so nothing behind P is timed.
     - high
     - Pin P has no function and CLK to P is a non-unate arc. The Verilog model emits a pulse of the Liberty width, and P is a generated clock in the block constraints.
     - Comes with rh_pgen_x1: signoff liberty on the generator, and OpenSTA reporting the CLK to P path in the block. The Liberty writer and the Verilog generator that will carry the non-unate arc exist and pass signoff liberty on rh_inv_x1 and rh_tap.
   * - R6
     - Without a build step the lvs check reads the old, clean GDS. A full build stops in extraction on the swapped layout, and a build that fails is no catch. Four full rebuilds would also exceed the CI time.
     - high
     - Every step is a make target per cell, every fault rebuilds only its own cell, and the fault copies are counted in the CI budget.
     - Every step is a make target of its own (``make gds CELL=...``, ``make lef CELL=...``, ``make extract``, ``make characterise``, ``make block``), and every fault rebuilds only its cell with ``make gds CELL=...``. ``signoff run`` faults catches all three planted so far: guard_ring_gap (RH.ring through ``make rules``), storage_pair_too_close (RH.pair through ``make rules``) and d_clk_swapped (lvs). The two delay-stage faults come with the pulse generator.
   * - R7
     - A linear search that stops at 0.1 fC leaves an interval of 2 to 5% on a 1 to 3 fC node, the time step alone moved one figure by 1.2%, and clock nodes struck with D equal to the stored value show nothing.
     - medium
     - Logarithmic bisection to 0.5% of the upper end in at most 12 steps, with the upper end reported. The time step is 1 ps around the strike, and clock nodes are struck with D opposite to the stored value.
     - Comes with the upset study: unit tests with a node near 1 fC and a clock node with D opposite, and agreement with the independent bench. The design bench of rh_latp_x1 strikes fixed charges and does not search.
   * - R8
     - A clk_sel change 10 ps before an edge of the other clock leaves a 10 ps runt on GCLK and a pulse far below the capture width on all four latches.
     - medium
     - clk_en must be low for a full cycle of both clocks around a clk_sel change. The datasheets of rh_ckmux2_x1 and rh_icg_x1 state this protocol.
     - ``signoff run`` spec row gclk_glitch_enable_low: benches/clock_switch.sp changes clk_sel on coinciding edges of clk0 and clk1 behind rh_icg_x1 with the enable low, and GCLK stays below 10% of VDD at both corners. The same case with the enable high is the stretch row gclk_narrowest_enable_high. The check on P at the latch pins comes with the pulse generator and the block.
   * - R9
     - The first tables, grids and searches needed about 22,000 ngspice runs, about 160 minutes on two cores against the 60 allowed.
     - high
     - Loads are stepped with `alter` inside one process, constraints use a 2 by 2 grid with seeded searches, kit critical charges are a committed fixture with one kit cell recomputed, and every step has a measured budget.
     - The characteriser steps the seven loads with `alter` inside one ngspice process per arc and slew, and runs its decks in a pool of workers with one ngspice thread each. CI step times of a named run are in doc/budget.rst (92 s in all for two cells and the block on 8 cores). The constraint grid and the upset study come with rh_latp_x1 and the study, and the two-core total is measured when they exist.
   * - R10
     - Sixteen row cells give 528 abutment junctions in every flip, above the 500 that signoff lays, so 28 would never be checked.
     - medium
     - The two references are not row cells (`row = false`), which leaves 14 row cells and 406 junctions.
     - `signoff run` abutment lays every junction of the two row cells today. The count for 14 row cells is reached with the rest of the core.
   * - R11
     - Assuming that a struck node holds 1 pulled a node of sg13g2_lgcp_1 that was already low, and reported above 1000 fC where the node upsets at 35 fC.
     - medium
     - The node value is read from the simulation just before the strike, and the strike pulls the node towards the other rail.
     - The design bench of rh_latp_x1 reads every node from the simulation before each strike and pulls it towards the other rail. The unit test on a node holding each value, in both orders, comes with the upset study.

Cases of the second review
--------------------------

Four further cases were raised from the plan and the requirements alone. Each was run as the shortest schematic simulation that shows it (S1 to S3), or worked from the rule text (S4). All four held, and the plan was changed as below. The rules that the fixes add are given in the specification. Each case stood on the pending list under own:review:N (N = 1 to 4) until its part was built; S2 and the reference part of S3 still do.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 20 20

   * - id
     - case
     - severity
     - held
     - fix
     - covered by
   * - S1
     - In the usual DICE (Xi has its PMOS gate on X(i-1) and its NMOS gate on X(i+1)) storing 0101, one particle that raises X0 at its PMOS drain and lowers X1 at its NMOS drain turns off the device that restores each of them, and the cell settles at 1010. The plan puts X0 and X1 in one compartment, where the PMOS Activ starts 1.96 um above the top of the NMOS Activ, and RH.pair and the pair strikes check only X0/X2 and X1/X3.
     - high
     - Yes. A strike of 9.43 fC on each of X0 and X1 flips the cell, while either node struck alone, and the other adjacent pair (X1 down, X2 up), hold at 1000 fC.
     - The adjacent-node drain pairs whose restoring devices are gated by each other are storage pairs of RH.pair and of the pair strikes. The floor plan places them in different compartments.
     - tests/test_rules.py holds RH.pair cases at the limit and one grid step closer on an adjacent pair. rh_latp_x1 and rh_icg_x1 keep every adjacent pair in different holes at least 2.5 um apart (``make rules``), and ``make upset`` strikes every listed pair (doc/upset.rst).
   * - S2
     - rh_pdet_x1 has captured 1, P stays low (clk_en low) and D turns 0. The input PMOS pulls the upper split node high, the lower split node stays low and the feedback PMOS is off, so the output node floats. The plan's rows covered only pulse width and race, so a short shift test would pass.
     - high
     - Yes. At ss, 1.08 V, 125 C, QN turns wrong 4.30 us after D turns with 1 stored, and 9.32 us after with 0 stored.
     - The output node stays dynamic, as in the thesis circuit. A retention row is added, and its result sets the longest gap between pulses given in the datasheets, the block ports and the clk_sel protocol.
     - Comes with rh_pdet_x1 and the block: the retention row at every corner.
   * - S3
     - The plan leaves D undefined when storage nodes are struck. With D opposite, a reference that cannot hold its state is flipped by the smallest charge tried, so every hardened latch beats it. With D equal, the output node of rh_pdet_x1 storing 1 stays driven and the charge is reported far too high.
     - medium
     - Yes. At tt, so2001_lat_x1 storing 0 with CLK low and D = 1 changes state with no charge (Q rises to 1.195 V). The output node of rh_pdet_x1 storing 1 upsets at 3.10 fC with D opposite, and does not upset with D equal at 997.8 fC, the highest charge tried.
     - Storage nodes are struck with D at both values and the lower charge is reported. A zero-charge run must hold the state first, and reference states that cannot hold are excluded from the comparison and listed.
     - tests/test_upset.py picks the lower of the two D values with unequal charges in both orders, and treats a state that fails its zero-charge run as an error in a project cell and as an exclusion in a reference. The runs on so2001_lat_x1 and rh_pdet_x1 come with those cells.
   * - S4
     - A ring wall between the two storage compartments of rh_latp_x1 that is missing, or cut by a 0.21 um gap, leaves the outer P+ and N+ rings closed. Every device still lies in a hole of one contiguous ring, so RH.ring passes, and the drains keep their distance and share no diffusion, so RH.pair passes. The kit's DRC allows the gap and LVS sees no change. The planted ring gap is in rh_inv_x1, which has no inner wall.
     - medium
     - Yes, by the text of both rules. No deck exists yet to run.
     - RH.pair also requires that the two drains of every same-value pair lie in different closed ring holes.
     - tests/test_rules.py cuts a 0.21 um gap into the P+ and into the N+ part of an inner wall of the built rh_latp_x1, and the own deck fails both (RH.ring, open wall end). Its synthetic cases with a gap in an inner wall between the drains of a pair also fail RH.pair, whose drains then share one hole.

Runs
----

The three decks are in benches/review/. They are schematic netlists with kit-like sizes (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um, the feedback PMOS 0.15 um, drain areas as in the kit's cell netlists) and no wiring capacitance. Strikes are double-exponential currents with tr = 5 ps and tf = 50 ps, and charges are searched in 12 logarithmic bisection steps between 0.1 and 1000 fC. Each deck is run with ngspice 45 in batch mode with one thread, in a folder under build/review/ that holds a copy of the PDK's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2, for example:

.. code-block:: sh

   mkdir -p build/review/dice
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/dice/
   cd build/review/dice && PDK=ihp-sg13g2 ngspice -b ../../../benches/review/dice_adjacent_strike.sp

.. list-table::
   :header-rows: 1

   * - case
     - deck
     - corner
     - figures printed
   * - S1
     - dice_adjacent_strike.sp
     - tt, 1.2 V, 25 C
     - zero_charge_held = 1, pair_qcrit_fc = 9.432, pair_qpass_fc = 9.411, x0_only_held = 1 and x1_only_held = 1 at 9.43 fC and at 1000 fC, x1_x2_held = 1 at 9.43 fC and at 1000 fC
   * - S2
     - pdet_retention.sp
     - ss, 1.08 V, 125 C
     - stored1_held_10us = 0, stored1_retention_ns = 4295, stored0_held_10us = 0, stored0_retention_ns = 9320
   * - S3
     - storage_strike_d.sp
     - tt, 1.2 V, 25 C
     - so2001_held = 0, so2001_q_at_end = 1.195, pdet_d_equal_held = 1, pdet_d_opposite_held = 1, pdet_out_qcrit_d_equal_fc = 1000 (qpass 997.8), pdet_out_qcrit_d_opposite_fc = 3.099

In S2 both latches capture with 2 ns pulses, because a 300 ps pulse left the output of the latch capturing 0 near mid-rail at this corner with these sizes. Retention is counted from the D change. In S3 a search whose upper end stays at 1000 fC means that no charge in the range upsets the node.

Review of the specification change
----------------------------------

The specification as changed after the second review was checked against the requirements alone. Twelve findings were raised, three of them high. Each was accepted, and the specification was changed as below. Every row is closed by a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - rh_latp_x1 transparent, storing 0, with D = 1 follows D, so its zero-charge run cannot hold and the study stops with an error. The same happens on every project latch, the latch of rh_icg_x1 and rh_pdet_x1 with P high.
     - high
     - D opposite to the stored value is run in the opaque phase only. In the transparent phase D equals the stored value.
     - Comes with the upset study and rh_latp_x1: the zero-charge run of every struck state holds at both corners.
   * - C2
     - A strike on the one clock net that writes all four nodes of a generic DICE latch flipped it at 20 to 50 fC in both stored values. A clock net that writes two adjacent nodes flipped it at 20 to 50 fC in one of the two values. Neither RH.pair nor the pair strikes saw clock nets.
     - high
     - Each write half writes one node through its own clock buffer from CLK (half A into X0, half B into X2 in rh_latp_x1), and no internal clock or reset net opens a path into two nodes. Clock buffer drains pair as PMOS and as NMOS drains of the node they write, and each buffer has a compartment of its own.
     - Comes with rh_latp_x1, the own rule deck and the upset study: RH.pair on the buffer drain pairs, and clock-node and pair strikes that include them.
   * - C3
     - Retention was asked at every corner at 125 C, but the library has tt and ss only. At 125 C ff leaks 4.2 times tt through an NMOS and 5.3 times through a PMOS. A node of 2 fF that may lose 0.6 V through one 0.5 um off NMOS holds 1.5 us at tt (gap 0.76 us) and 0.36 us at ff, so the register loses data inside the gap.
     - high
     - Retention is run at 125 C with tt at 1.2 V and ss at 1.08 V. Until ff, sf and fs exist, the least figure is the lesser of the ss figure and the tt figure divided by 6, and the gap is marked provisional. Afterwards all five corners at 125 C count, with ff, sf and fs at 1.32 V.
     - Comes with rh_pdet_x1 and the block: the retention row at tt and ss. The five-corner figure comes with the next release's corners.
   * - C4
     - The lowest clock frequency and the longest clk_en low time were separate limits. At the lowest frequency (T/2 equal to the gap) one gated cycle leaves edges 1.5 T apart, three times the gap, and T/2 ignores the duty cycle.
     - medium
     - One rule on consecutive edges at the CLK pin of rh_pgen_x1. With the duty cycle held between 40% and 60%, (m + 0.6) T must not exceed the gap for m gated cycles.
     - Comes with the block: the port table and the clk_sel protocol in the datasheets of rh_icg_x1 and rh_ckmux2_x1, and unit tests of the rule at 40% and 60% duty.
   * - C5
     - Connectivity taken from Activ joins the NMOS drain of X0 to VSS under its gate, so no storage drain can be found. RH.ring cannot tell P+ from N+ without pSD and NWell.
     - medium
     - Source and drain are Activ not covered by GatPoly, and device and ring types follow from pSD and NWell.
     - Comes with the own rule deck and rh_latp_x1: the deck finds the drains of every storage pair in the cell file.
   * - C6
     - The requirements ask for the output overshoot above VDD at the clock edge and for node spacing beside each critical charge. The specification had neither.
     - medium
     - Overshoot is the highest output above VDD within 200 ps of each clock edge, with four rh_inv_x1 inputs as load, at both corners. The RH.pair distance is printed beside each pair and node.
     - Comes with the upset study and rh_latp_x1: the overshoot and spacing columns, each checked once against a second measurement.
   * - C7
     - The acceptance rule named no reference per hardened cell, no nodes and no figure, and a single DICE node does not upset below 1000 fC, so the comparison could not be evaluated.
     - medium
     - A table of references and nodes per hardened cell. Storage and clock nodes are figured by the least of their own and their pairs' charges, and references by their weakest storage node. Both figures above 1000 fC count as a miss.
     - Comes with the upset study and each hardened cell: unit tests with the two figures unequal in both orders and with both above 1000 fC.
   * - C8
     - The minimum capture width had no conditions. Measured with sharp P edges, it is narrower than the rounded pulses of the block need, which overstates capture_margin.
     - medium
     - P takes the slowest edges measured at the latch pins of the block, D turns 500 ps before P, and a capture passes with QN within 10% of VDD of its rail 1 ns after P falls.
     - Comes with rh_pdet_x1, rh_pgen_x1 and the block: capture_margin at both corners and the shortened-delay fault at ss.
   * - C9
     - With cases one grid step inside and one past a limit, a deck that checks "greater than" instead of "at least" passes both and wrongly fails a layout exactly at the limit.
     - low
     - The passing case lies exactly at the limit and the failing case one grid step past it.
     - Comes with the own rule deck: RH.pair at 2.500 um and 2.495 um on both pair kinds.
   * - C10
     - RH.ring had no limit, so a 0.15 um ring passed both the kit's DRC and the deck, and the one inner-wall gap case did not name its ring.
     - low
     - RH.ring checks `ring.width` and `ring.side_wall`, with cases at and one step under each. Further cases are a gap in each outer ring, each ring not tied to its rail, and a gap in the inner wall of each ring.
     - Comes with the own rule deck, rh_inv_x1 and rh_latp_x1: the listed cases.
   * - C11
     - A listed adjacent pair struck in its other stored value becomes an unlisted combination that no particle can cause (a PMOS drain cannot pull a node at 1 down), so its row reports a strike that cannot happen.
     - low
     - A pair is struck only in the stored values in which both drains can act.
     - Comes with the upset study: a unit test that strikes each adjacent pair in one stored value only.
   * - C12
     - No strike conditions covered rh_ckmux2_x1 or rh_pgen_x1, which has no D. A node upsetting at 0.1 fC would be reported as 0.1 fC as if measured. The retention supply was not stated.
     - low
     - Rows for both cells, "below 0.1 fC" for that case, and the supply in the retention row.
     - Comes with the upset study, rh_ckmux2_x1, rh_pgen_x1 and rh_pdet_x1: both rows, and a unit test with a node that upsets at 0.1 fC.

Two sets of decks were run for this review and are not in the repository: the off-current of one sg13_lv NMOS and one PMOS at each of the five corners at 27 C and 125 C, and a generic positive DICE latch (not a project cell) struck at tt and ss with the pulse and time step of the specification. The table gives the off-current from those decks at full Vds, for W = 1 um and L = 0.13 um. At 1.32 V each 125 C figure is 7 to 9% higher.

.. list-table::
   :header-rows: 1

   * - corner
     - NMOS, 27 C (nA)
     - NMOS, 125 C (nA)
     - PMOS, 27 C (nA)
     - PMOS, 125 C (nA)
   * - tt
     - 0.026
     - 1.587
     - 0.045
     - 2.610
   * - ss
     - 0.0015
     - 0.190
     - 0.0028
     - 0.429
   * - ff
     - 0.174
     - 6.672
     - 0.447
     - 13.87
   * - sf
     - 0.0065
     - 0.568
     - 0.146
     - 6.07
   * - fs
     - 0.068
     - 3.276
     - 0.012
     - 1.026

No fault was found in the pair list, the floor plan, the 5.88 um row height, the reach of the pair distance, the pulse shape, the length of the bisection or the race margin, once its P skew is taken as a magnitude (the specification now says so). In the generic DICE latch the listed pairs flipped the cell at 5 to 50 fC, while single strikes and the unlisted adjacent combinations held at 1000 fC at tt and ss, in a balanced and a skewed sizing.

Review of the clock gate output stage
-------------------------------------

The output stage of rh_icg_x1 (two NANDs of CLK with X0 and with X2, joined at GCLK by a C-element with a weak keeper) departs from the plan's single AND, so it was reviewed by itself against the requirements, the specification section "Clock gate output" and the schematic and cell file of the gate. The reviewer's decks (schematic netlists at tt, ss and ff, GCLK loaded with four sg13g2_inv_1 inputs and 5 fF) were not committed, and the charges below are theirs, searched in eight logarithmic steps (about 4%).

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - With one NAND output disturbed, GCLK is held by the keeper alone, so a second strike on a C-element stack node (cn, cp) or on the keeper node (gk) moves it. gn_a with cn, cp or gk, and gn_b with gk, upset at 27 to 51 fC at tt and 18 to 44 fC at ss, below the listed pair gn_a with gn_b (36.5 fC at tt). The cell file lists none of them.
     - high
     - The cell file lists gn_a with cn, cp and gk, and gn_b with gk, as any-drain pairs, which RH.pair measures (6.8 um and more). The study strikes a node whose drains are all of one type in their direction in every state (row U4 below). gn_a with cn upsets at 24.25 fC at tt and 17.31 fC at ss, gn_a with cp at 26.78 fC at tt, all above sg13g2_lgcp_1 (8.66 and 6.916 fC).
     - ``make upset`` (doc/upset.rst, rows gn_a, gn_b, cn, cp and gk of rh_icg_x1) and tests/test_upset.py (the pair of gn_a with cn of the built cell upsets in the drains' direction).
   * - G2
     - With CLK high a strike on a NAND stack node (gm_a) pulls its NAND output like a strike on the output itself. gm_a with gn_b or gm_b upsets at 52.3 fC at tt, as the listed pair gn_a with gn_b does in that state. The cell file calls gm_a and gm_b unstruck.
     - medium
     - gm_a and gm_b are struck downwards in every state and paired with gn_b, with each other and with gn_a. Alone they hold at 1000 fC, and their pairs upset at 49.8 fC at tt.
     - ``make upset`` (doc/upset.rst, rows gm_a and gm_b of rh_icg_x1).
   * - G3
     - GCLK carries the C-element's drains and upsets at 45 to 47 fC at tt and 32 to 33 fC at ss, while the specification claimed that no single strike moves the output.
     - medium
     - The specification now excludes GCLK's own drains from that claim, and the upset study strikes GCLK as the output node and reports it against the output of sg13g2_lgcp_1.
     - ``make upset`` (doc/upset.rst, the output row of rh_icg_x1).
   * - G4
     - A strike on cp with GCLK low lifts cp above VDD, turns its PMOS on and raises GCLK to 0.62 V (115 fC at tt). A strike on cn with GCLK high upsets at 221 fC at tt. The cell file's reasons for not striking them do not hold, though both charges lie above GCLK's own.
     - low
     - cn and cp are struck alone in their drains' direction. cn upsets at 113.4 fC and cp at 89.37 fC at tt, above the figure of GCLK.
     - ``make upset`` (doc/upset.rst, rows cn and cp of rh_icg_x1).
   * - G5
     - Powered up with CLK high and E low, the storage comes up holding 1, so GCLK starts high and falls at the first CLK fall. sg13g2_lgcp_1 starts with GCLK low.
     - low
     - The library document states that GCLK is undefined until the first phase with CLK low.
     - doc/library.rst.

The reviewer found no fault in these cases: gating with E changing while CLK is high or low at tt, ss and ff (GCLK of a closed gate peaked at 3.4 mV); the setup boundary stepped in 0.5 ps (no runt, X0 always equal to X2); single strikes of 1000 fC on X0 to X3, gn_a, gn_b, gm_a, gm_b, gk, the write clocks, eb, wn_a and wp_a in six states at tt (and on the key nodes at ss); the keeper holding GCLK for 2 us at 125 C within 1.9 mV; and start-up with CLK low. The gate is slower than sg13g2_lgcp_1 (141 / 127 ps against 125 / 106 ps at tt) but distorts the duty cycle less.

Repairs after a trial as a new user
-----------------------------------

The library was built as a new user would build it: a clean clone, an empty HOME, the distribution's Python 3.13 first on PATH and two cores. That run ended SIGNOFF FAIL, and independent benches and a larger routed block found the further cases below. Each was repaired, and the row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - Under Python 3.13, lclayout routed rh_buf_x4 differently from the committed views, so the rebuilt check failed (cell_rise at the first point 0.0678 against 0.0657 ns) and so did the LEF check. lclayout keys its transistors and routing nodes by tuples that hold None, and before Python 3.12 ``hash(None)`` is the address of None, so its sets iterated in an order that changed with the interpreter and, without ``setarch -R``, from run to run.
     - high
     - lclayout runs through ``python -m surhlatch.lclayout_run``, which replaces every ``set()`` of its modules by an insertion-ordered set. Address randomisation is no longer switched off. ``constraints.txt`` pins every package version, and ``.ci/run`` and the README install with it. The README states Python 3.11 to 3.13.
     - tests/test_lclayout_run.py draws rh_buf_x4 three times in fresh processes and compares the geometry (it failed with the ordered sets removed), and derives the LEF of a second rh_buf_x4 with its input inverter moved to the right end, which ``signoff run --only lef`` passes. rh_buf_x4 built under Python 3.11 and 3.13 gave the same LEF.
   * - U2
     - At slow_1p08V_125C, a charge just above the threshold of the adjacent pair X3:p with X0:n of rh_latp_x1 left Q crossing VDD/2 more than 2 ns after the strike. Judged at a fixed 2 ns, the pair read 6.671 fC, while the settled run gives 6.465 fC.
     - medium
     - A run is judged once every storage node and the output have stayed within 10% of VDD of one rail for 0.5 ns, checked every 0.5 ns from 1 ns after the strike. A run that has not settled 20 ns after the strike is undecided and stops the study.
     - The settling tests of tests/test_upset.py (1 mV inside and outside the margin at both rails, and a simulated run). ``make upset`` (the latest run settled 5.5 ns after the strike).
   * - U3
     - The overshoot of rh_latp_x1 read 23.1 mV, a sample on Q's rising flank at the end of a 200 ps window. Moving the window by 25 ps moved it by about 16 mV. The peak is 50.1 mV.
     - medium
     - The overshoot is the peak of the output above VDD from the start of each clock ramp to the next clock edge.
     - tests/test_overshoot_check.py runs benches/rh_latp_x1_overshoot_check.sp, whose own .meas gave 50.057 mV against the study's 50.06 mV (limit 2 mV).
   * - U4
     - The study pulled cn and cp of rh_icg_x1 towards the rail their drains cannot reach. gn_a with cn or cp read above 1000 fC, where a strike in the drains' own direction upsets at 24.3 and 26.8 fC at tt. A first repair struck such a node only while it held the level its drains pull away from, and cn (always near 0) and cp (always near VDD) were then never struck, although a strike drives each beyond its rail and opens the device above it.
     - high
     - The drain types are read from the extracted netlist. A node with drains of one type is pulled in their direction in every state, alone and in pairs, and a node with drains of both types is pulled towards the rail opposite its level. A node without drains is never struck and has no figure. A node beyond its rail counts as settled.
     - tests/test_upset.py (single-type nodes at either level and beyond the rail, pairs with a both-type node, the built rh_icg_x1 with gn_a and cn). ``make upset``: gn_a with cn 24.25 fC at tt and 17.31 fC at ss, and review row G1.
   * - U5
     - Two reported figures had no second measurement: the glitch peak of the clock switch bench, printed beside the deck's own .meas but compared by nothing, and the least storage-pair distance of RH.pair. The clock switch deck also lacked ``quit``, so ngspice ran it twice per corner.
     - medium
     - The deck quits after its one run. A test compares the two glitch peaks of one run, and a second tracing of the built GDS measures every storage pair of rh_latp_x1 without the deck's code.
     - tests/test_clock_switch_check.py (1.13986% against 1.13984% at typ_1p20V_25C, limit 1% or 1 mV). tests/test_pair_distance_check.py (both 2.500 um on X0:p with ck_b:pn, and the 28 pair figures within 0.0001 um).
   * - U6
     - In a routed block of 452 instances, Q of rh_latp_x1 was the only pin whose access point lay off the Metal2 column grid, because the cell's own Metal2 closed both columns over it. Ten more pins of the library reached only one column. A first repair gave Q two columns that a via could reach but no wire could leave, and a 62-cell stress block then routed with 15 first-iteration violations against 4.
     - medium
     - A pin-access check counts a column only where a Via1 lands within the kit's spacings and a Metal2 wire can leave along the column to the cell edge. Every signal pin needs two such columns. The qn wiring of rh_latp_x1 was reworked and Q now reaches x = 8.88 and 9.36 um with exits downwards. A post-pass widens pins that reach only one column, and E and GCLK of rh_icg_x1 and A0 of rh_ckmux2_x1 were redrawn.
     - ``python -m surhlatch.access`` in ``make cells``, tests/test_access.py and tests/test_flags.py. The stress block table in the library description, section Pin access.
   * - U7
     - The block flow sized its rows to the cells plus three spare sites, so a structural netlist of 224 row cells stopped in pack_rows (FLW-0002).
     - medium
     - ``BLOCK_UTILISATION`` (percent, above 0 and below 100) sizes the rows. The default keeps the test block as it was. Garbled or impossible settings stop the flow with a message.
     - tests/test_block.py places a generated netlist of 224 row cells at 70% (69.78% reached) and checks every placement, and its failing cases. The same netlist routed at 70% with 0 violations and passed ``signoff run --only routed`` once, outside CI.
   * - U8
     - The characteriser and the upset study started ``os.cpu_count()`` workers, so a run held to two cores started eight. The datasheet of rh_latp_x1 called it a logic cell with the function Q = IQ. The CI budget was scaled from an eight-core run.
     - low
     - Workers follow the CPU affinity. Datasheets name latches and clock gates with their enable level and the behaviour of the output in each phase, read from the cell file and the Liberty latch and clock gate groups. The budget is a measured two-core run.
     - tests/test_cores.py, tests/test_datasheet.py, and the run named in the CI time budget.
   * - U9
     - The Liberty's setup and hold of rh_latp_x1 and rh_icg_x1 were the capture boundary.
     - high
     - Searched with 10% push-out and 10% of VDD excursion, as the library description defines.
     - Spec rows latp_* and icg_* (``python3 -m surhlatch.setuphold``).
   * - U10
     - Strikes on cn and cp of rh_icg_x1 move GCLK; no document named the 1 fF load behind constraints and pulse widths.
     - medium
     - The specification and library description name both and advise buffering GCLK.
     - Upset study, rows cn and cp.
