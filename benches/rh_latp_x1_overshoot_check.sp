rh_latp_x1 extracted, peak of Q above VDD from each CLK edge to the next, Q loaded by four rh_inv_x1, tt 1.2 V 25 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/extracted/rh_latp_x1.spice
.include ../build/extracted/rh_inv_x1.spice
.temp 25
.option noinit

.param supply=1.2
.param ramp=50p
.param half=1n

.csparam supply={supply}

vvdd vdd 0 {supply}
vvss vss 0 0

* CLK high from 0.5, 2.5 and 4.5 ns for 1 ns each; D rises at 2 ns and falls at 4 ns,
* so Q holds 0, rises and falls in the three cycles
vclk clk 0 pulse(0 {supply} 0.5n {ramp} {ramp} {half-ramp} {2*half})
vd d 0 pwl(0 0 2n 0 2.05n {supply} 4n {supply} 4.05n 0)

xcell d clk q vdd vss rh_latp_x1
xload0 q y0 vdd vss rh_inv_x1
xload1 q y1 vdd vss rh_inv_x1
xload2 q y2 vdd vss rh_inv_x1
xload3 q y3 vdd vss rh_inv_x1

.control
set num_threads=1
tran 1p 6.5n 0 1p

* windows open at the start of a CLK ramp and close at the next CLK edge
meas tran q_rise_hold max v(q) from=0.5n to=1.5n
meas tran q_rise_up max v(q) from=2.5n to=3.5n
meas tran q_rise_down max v(q) from=4.5n to=5.5n
meas tran q_fall_down max v(q) from=5.5n to=6.5n
meas tran q_start find v(q) at=0.5n
meas tran q_up find v(q) at=3.5n
meas tran q_down find v(q) at=5.5n

let peak_rise_down_mv = (q_rise_down - supply) * 1000
let peak_rise_up_mv = (q_rise_up - supply) * 1000
let peak_rise_hold_mv = (q_rise_hold - supply) * 1000
let peak_fall_down_mv = (q_fall_down - supply) * 1000
print peak_rise_down_mv
print peak_rise_up_mv
print peak_rise_hold_mv
print peak_fall_down_mv
.endc

.end
