rh_latp_x1 extracted, setup and hold of D to the falling edge of CLK at D slew 0.0186 ns and CLK slew 0.0186 ns, 1 fF on Q, tt 1.2 V 25 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/extracted/rh_latp_x1.spice
.temp 25
.option noinit

.param supply=1.2
.param slew_d=0.0186n
.param slew_clk=0.0186n
.param clock_edge=2n
.param settle=3n
.param ramp_d={slew_d/0.6}
.param ramp_clk={slew_clk/0.6}

.csparam supply={supply}
.csparam ramp_d={ramp_d}
.csparam clock_edge={clock_edge}
.csparam early={(ramp_d+ramp_clk)/2+1n}
.csparam stop={clock_edge+1n+settle}

vvdd vdd 0 {supply}
vvss vss 0 0

* full-rail ramps, the 20% to 80% time is 0.6 of the ramp; every run below sets the D levels and delay
vd d 0 pulse(0 {supply} 1n {ramp_d} {ramp_d} 10n 20n)
vclk clk 0 pulse({supply} 0 {clock_edge-ramp_clk/2} {ramp_clk} {ramp_clk} 10n 20n)

xdut d clk q vdd vss rh_latp_x1
cload q 0 1f

.control
set num_threads=1
let half = supply / 2

* brackets and bisection count, 1 ns over 2^11 steps is 0.49 ps
set steps = 11

* setup: Q must pass half swing no later than 1.1 times the D-to-Q delay of early data, and stay within a
* tenth of the supply of its new level from 1.1 times the time that early data takes to bring it there
foreach final 1 0
  let start_level = (1 - $final) * supply
  let final_level = $final * supply
  let near_level = (0.1 + 0.8 * $final) * supply
  set start_level = $&start_level
  set final_level = $&final_level
  set near_level = $&near_level

  let centre = clock_edge - early
  let delay = centre - ramp_d / 2
  alter @vd[pulse] = [ $start_level $final_level $&delay $&ramp_d $&ramp_d 10n 20n ]
  tran 5p $&stop
  meas tran q_early when v(q)=$&half cross=1
  meas tran q_near when v(q)=$near_level cross=1
  let allowed = 1.1 * (q_early - centre)
  let allowed_near = 1.1 * (q_near - centre)
  set allowed = $&allowed
  set allowed_near = $&allowed_near
  destroy all

  set low = -0.25e-9
  set high = 0.75e-9
  set bracketed = 1
  let count = 0
  while count lt $steps + 2
    if count eq 0
      let setup = $low
    else
      if count eq 1
        let setup = $high
      else
        let setup = ($low + $high) / 2
      end
    end
    let centre = clock_edge - setup
    let delay = centre - ramp_d / 2
    alter @vd[pulse] = [ $start_level $final_level $&delay $&ramp_d $&ramp_d 10n 20n ]
    tran 5p $&stop
    let due = centre + $allowed
    let due_near = centre + $allowed_near
    meas tran q_due find v(q) at=$&due
    meas tran q_low min v(q) from=$&due_near to=$&stop
    meas tran q_high max v(q) from=$&due_near to=$&stop
    let passed = (abs(q_due - final_level) lt half) * (abs(q_low - final_level) le 0.1 * supply) * (abs(q_high - final_level) le 0.1 * supply)
    set passed = $&passed
    destroy all
    if count eq 0
      if $passed
        set bracketed = 0
      end
    else
      if count eq 1
        if $passed eq 0
          set bracketed = 0
        end
      else
        if $passed
          set high = $&setup
        else
          set low = $&setup
        end
      end
    end
    let count = count + 1
  end

  if $bracketed
    let setup_ps = $high * 1e12
    if $final
      let setup_rise_ps = setup_ps
      print setup_rise_ps
    else
      let setup_fall_ps = setup_ps
      print setup_fall_ps
    end
  else
    echo "error: setup bracket does not contain the boundary for D to $final_level V"
  end
end

* hold: Q may not leave its old level by more than a tenth of the supply
foreach final 1 0
  let start_level = (1 - $final) * supply
  let final_level = $final * supply
  set start_level = $&start_level
  set final_level = $&final_level

  set low = -0.5e-9
  set high = 0.5e-9
  set bracketed = 1
  let count = 0
  while count lt $steps + 2
    if count eq 0
      let hold = $low
    else
      if count eq 1
        let hold = $high
      else
        let hold = ($low + $high) / 2
      end
    end
    let delay = clock_edge + hold - ramp_d / 2
    alter @vd[pulse] = [ $start_level $final_level $&delay $&ramp_d $&ramp_d 10n 20n ]
    tran 5p $&stop
    meas tran q_high max v(q) from=0.5n to=$&stop
    meas tran q_low min v(q) from=0.5n to=$&stop
    let passed = (abs(q_high - start_level) lt 0.1 * supply) * (abs(q_low - start_level) lt 0.1 * supply)
    set passed = $&passed
    destroy all
    if count eq 0
      if $passed
        set bracketed = 0
      end
    else
      if count eq 1
        if $passed eq 0
          set bracketed = 0
        end
      else
        if $passed
          set high = $&hold
        else
          set low = $&hold
        end
      end
    end
    let count = count + 1
  end

  if $bracketed
    let hold_ps = $high * 1e12
    if $final
      let hold_rise_ps = hold_ps
      print hold_rise_ps
    else
      let hold_fall_ps = hold_ps
      print hold_fall_ps
    end
  else
    echo "error: hold bracket does not contain the boundary for D to $final_level V"
  end
end
.endc

.end
