clock switch: clk_sel changes on coinciding edges of clk0 and clk1, behind rh_icg_x1

* clk0 falls and clk1 rises at 25 ns, the instant clk_sel changes, so the two edges are 0 ps apart
vclk0 clk0 0 pulse(0 {vdd} 0 20p 20p 4.98n 10n)
vclk1 clk1 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)
vsel sel 0 pwl(0 0 24.99n 0 25.01n {vdd})
vvdd vdd 0 {vdd}
vvss vss 0 0

* enable low, as the switching protocol asks
vlow en_low 0 0
xmux_low clk0 clk1 sel mclk_low vdd vss rh_ckmux2_x1
xicg_low mclk_low en_low gclk_low vdd vss rh_icg_x1
xload_low1 gclk_low nl1 vdd vss rh_inv_x1
xload_low2 gclk_low nl2 vdd vss rh_inv_x1
xload_low3 gclk_low nl3 vdd vss rh_inv_x1
xload_low4 gclk_low nl4 vdd vss rh_inv_x1

* enable high, the plain clock mux behaviour
vhigh en_high 0 {vdd}
xmux_high clk0 clk1 sel mclk_high vdd vss rh_ckmux2_x1
xicg_high mclk_high en_high gclk_high vdd vss rh_icg_x1
xload_high1 gclk_high nh1 vdd vss rh_inv_x1
xload_high2 gclk_high nh2 vdd vss rh_inv_x1
xload_high3 gclk_high nh3 vdd vss rh_inv_x1
xload_high4 gclk_high nh4 vdd vss rh_inv_x1

.tran 1p 40n
.meas tran gclk_low_max max v(gclk_low) from=15n to=35n
.meas tran gclk_low_meas_pct param='100 * gclk_low_max / vdd'

.control
set wr_vecnames
set wr_singlescale
run
linearize v(gclk_low) v(gclk_high)
wrdata gclk_low.txt v(gclk_low)
wrdata gclk_high.txt v(gclk_high)
* ngspice -b runs the analysis again after the control block unless it quits here, and the
* second run prints every measure twice and fails the param measure
quit
.endc

.end
