CI time budget
==============

``.ci/run`` must end within 60 minutes on a two-core machine. The table gives the time of each step as ``.ci/run`` printed it on a clean clone of commit 61b30ae, run as ``taskset -c 0,1 bash .ci/run`` with an empty HOME and nothing else running on those two cores, next to the plan's budget for the whole library on two cores.

.. list-table::
   :header-rows: 1

   * - Step
     - Work in this run
     - Measured (s)
     - Budget for the library, 2 cores (min)
   * - install
     - virtual environment and Python packages
     - 56
     - 8 (with layout, extraction and block)
   * - cells
     - lclayout and the post-pass for rh_inv_x1 and rh_buf_x4, klayout.db for the others, LEF, clearance and pin-access checks
     - 44
     - (in the line above)
   * - extract
     - ``signoff extract`` of every cell
     - 5
     - (in the first line)
   * - characterise
     - both corners, 2 workers, ten cells (four with sequential or clock-gate arcs and constraint searches)
     - 2836
     - 10 (tables) and 9 (constraints)
   * - models
     - Verilog with specify from the typical Liberty
     - 15
     - (not budgeted)
   * - block
     - OpenROAD place and route of the block with every row cell, KLayout stream
     - 8
     - (in the first line)
   * - rules and rules-block
     - the own deck on every cell, every abutted pair in three flips, and the routed block
     - 296
     - (not budgeted)
   * - datasheets
     - one page and picture per cell
     - 8
     - (not budgeted)
   * - upset
     - rh_latp_x1, rh_icg_x1 and rh_ckmux2_x1 at both corners, and sg13g2_dlhq_1 recomputed against its fixture
     - 1840
     - 12
   * - unit
     - the unit tests, among them the second simulations in ngspice
     - 338
     - 2
   * - signoff
     - ``signoff run``, whole, with three fault copies and the setup and hold benches
     - 576
     - 8
   * - total
     -
     - 6022
     - 49

The run took 6022 s, 100 minutes, against the 60 allowed, and the requirement is not met. The characterisation (47 minutes) and the upset study (31 minutes) take 78% of it. rh_latp_x1, rh_icg_x1 and rh_ckmux2_x1 cost 6 to 8.5 minutes per corner each in the characterisation: the latch and the clock gate because an enable deck holds six to eight edges per grid point and each constraint search takes 10 to 14 trials, each read back as a waveform, and the clock mux because it has 43 decks per corner. A cut of the characterisation and the upset study (fewer edges per enable deck, fewer delay-table points, fewer charge steps, decided and written down) is owed before more cells are added. The own deck runs on one core and grows with the square of the number of row cells, because it lays every abutted pair in three flips.
