rh_latp_x1 extracted, critical charge of the storage pair X0 and X2 struck together, stored 1, opaque, D = 1, tt 1.2 V 25 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/extracted/rh_latp_x1.spice
.temp 25
.option noinit

.param supply=1.2
.param ramp=50p
.param clock_edge=0.5n
.param strike=1.5n
* Q is judged 10 ns after the strike, well after a strike near the critical charge has settled at
* either corner, and must then lie within 10% of the supply of a rail
.param judge=10n
.param margin=0.1
.param rise=5p
.param fall=50p

.csparam supply={supply}
.csparam strike={strike}
.csparam stop={strike+judge}
.csparam band={margin*supply}
.csparam spread={fall-rise}

vvdd vdd 0 {supply}
vvss vss 0 0

* D = 1 written while CLK is high, then held opaque
vd d 0 {supply}
vclk clk 0 pwl(0 {supply} {clock_edge} {supply} {clock_edge+ramp} 0)

xcell d clk q vdd vss rh_latp_x1
cload q 0 4f

* strike currents
* vshape is exp(-t/fall) - exp(-t/rise) after the strike, so its area is fall - rise and a gain of
* Q / (fall - rise) injects Q. A positive gain pulls the net down, a negative one pulls it up.
vshape shape 0 exp(0 1 {strike} {rise} {strike} {fall})
gx0 xcell.x0 vss shape 0 0
gx2 xcell.x2 vss shape 0 0

.control
set num_threads=1

* search limits in fC
let low = 0.1
let high = 1000
let width = 0.005
let steps = 0
let steps_max = 12

* every vector is made before the first run, because one made during a run is lost with its plot
let sign_x0 = 0
let sign_x2 = 0
let stored = 0
let level_x0 = 0
let level_x2 = 0
let gain = 0
let charge = 0
let shape_area = 0
let decided = 1

* run without charge
alter gx0 gain = 0
alter gx2 gain = 0
tran 1p $&stop 0 1p
meas tran x0_before find v(xcell.x0) at=$&strike
meas tran x2_before find v(xcell.x2) at=$&strike
meas tran q_before find v(q) at=$&strike
meas tran q_after find v(q) at=$&stop
meas tran area integ v(shape) from=$&strike to=$&stop
let level_x0 = x0_before
let level_x2 = x2_before
let sign_x0 = 2 * (x0_before gt supply / 2) - 1
let sign_x2 = 2 * (x2_before gt supply / 2) - 1
let stored = q_before gt supply / 2
let shape_area = area / spread
let held = ((q_after gt supply / 2) eq stored) * ((q_after lt band) + (q_after gt supply - band))
set held = "$&held"
destroy all
print level_x0
print level_x2
print stored
print shape_area

if $held eq 0
  echo "error: the latch does not hold its value, or Q is off its rail, without a strike"
else

  * bracket ends, the upper must upset and the lower must not
  set bracketed = 1
  foreach end high low
    let charge = $end
    let gain = charge * 1e-15 / spread
    alter gx0 gain = sign_x0 * gain
    alter gx2 gain = sign_x2 * gain
    tran 1p $&stop 0 1p
    meas tran q_late find v(q) at=$&stop
    let upset = (q_late gt supply / 2) ne stored
    let loose = (q_late gt band) * (q_late lt supply - band)
    set upset = "$&upset"
    set loose = "$&loose"
    destroy all
    if $loose
      let decided = 0
      echo "error: Q is not within 10% of a rail at the judging time after $&charge fC"
    end
    if $end eq high
      if $upset eq 0
        set bracketed = 0
        echo "error: no upset at 1000 fC, pair_x0_x2_fc is above 1000"
      end
    else
      if $upset
        set bracketed = 0
        echo "error: upset at 0.1 fC, pair_x0_x2_fc is below 0.1"
      end
    end
  end

  * logarithmic bisection, stopped by a run whose Q has not settled
  if $bracketed
    while steps lt steps_max and high - low gt width * high and decided
      let steps = steps + 1
      let charge = sqrt(low * high)
      let gain = charge * 1e-15 / spread
      alter gx0 gain = sign_x0 * gain
      alter gx2 gain = sign_x2 * gain
      tran 1p $&stop 0 1p
      meas tran q_late find v(q) at=$&stop
      let upset = (q_late gt supply / 2) ne stored
      let loose = (q_late gt band) * (q_late lt supply - band)
      set upset = "$&upset"
      set loose = "$&loose"
      destroy all
      if $loose
        let decided = 0
        echo "error: Q is not within 10% of a rail at the judging time after $&charge fC"
      else
        if $upset
          let high = charge
        else
          let low = charge
        end
      end
    end

    if decided eq 0
      echo "error: an undecided run, no figure"
    else
      if high - low gt width * high
        echo "error: the interval is still wider than 0.5% after $&steps steps"
      else
        let pair_x0_x2_fc = high
        let pair_x0_x2_pass_fc = low
        print steps
        print pair_x0_x2_fc
        print pair_x0_x2_pass_fc
      end
    end
  end
end
.endc

.end
