* One cell at one point. The caller names the driver's outputs prev_p and prev_n, the cell's dut_p and
* dut_n, the next cell's next_p (which follows dut_p) and the output of the tap buffer on the cell, tap,
* and sets const.cell, const.period, const.stop and const.vsupply. Levels are shares of vdd in percent.

* WINDOW
* Levels and times come from the last whole period of the run. Edges are searched from half a period
* before it, so that one edge of each kind is always found, wherever it falls in the period.
let window_end = const.stop
let window_start = const.stop - const.period
let search = window_start - const.period/2
let percent = 100/const.vsupply

* LEVELS
let unset = 1e9
let top = unset
let bottom = unset
let next_top = unset
let next_bottom = unset
meas tran top max dut_p from=$&window_start to=$&window_end
meas tran bottom min dut_p from=$&window_start to=$&window_end
meas tran next_top max next_p from=$&window_start to=$&window_end
meas tran next_bottom min next_p from=$&window_start to=$&window_end
if top = unset | bottom = unset | next_top = unset | next_bottom = unset
  echo "cell $&const.cell: a level was not measured"
  quit 1
end
if top - bottom < 0.1*const.vsupply | next_top - next_bottom < 0.1*const.vsupply
  echo "cell $&const.cell: the output does not switch"
  quit 1
end

* TIME WITHIN 5 PERCENT OF EACH RAIL, TAP DUTY
* Exact for straight lines between the samples: each step's time beyond the threshold, clipped to
* the window. A boolean's average would be off by up to half a step at every crossing.
let time_now = time
let count = length(time_now)
let t0 = time_now[0,count-2]
let t1 = time_now[1,count-1]
let shares = vector(3)
let case = 0
while case < 3
  if case = 0
    let u0 = dut_p[0,count-2] - 0.95*const.vsupply
    let u1 = dut_p[1,count-1] - 0.95*const.vsupply
  end
  if case = 1
    let u0 = 0.05*const.vsupply - dut_p[0,count-2]
    let u1 = 0.05*const.vsupply - dut_p[1,count-1]
  end
  if case = 2
    let u0 = tap[0,count-2] - 0.5*const.vsupply
    let u1 = tap[1,count-1] - 0.5*const.vsupply
  end
  let beyond0 = u0 gt 0
  let beyond1 = u1 gt 0
  let equal = u0 eq u1
  let crossing = t0 + (t1 - t0)*u0/(u0 - u1 + equal)
  let start = beyond0*t0 + (1 - beyond0)*crossing
  let finish = beyond1*t1 + (1 - beyond1)*crossing
  let either = beyond0 + beyond1 - beyond0*beyond1
  let clip_start = (start + window_start + abs(start - window_start))/2
  let clip_finish = (finish + window_end - abs(finish - window_end))/2
  let inside = either*(clip_finish - clip_start + abs(clip_finish - clip_start))/2
  let shares[case] = mean(inside)*length(inside)/const.period*100
  let case = case + 1
end
let share_high = shares[0]
let share_low = shares[1]
let duty_error = abs(shares[2] - 50)
let tap_top = unset
let tap_bottom = unset
meas tran tap_top max tap from=$&window_start to=$&window_end
meas tran tap_bottom min tap from=$&window_start to=$&window_end
if tap_top = unset | tap_bottom = unset
  echo "cell $&const.cell: the tap buffer's levels were not measured"
  quit 1
end
let swing_tap = (tap_top - tap_bottom)*percent

* LEVELS WHEN THE NEXT CELL STARTS TO SWITCH
* when next_p has moved a tenth of its swing, the input going its way is read as the rising level and
* the other input as the falling level, on both edges
let tenth = 0.1*(next_top - next_bottom)
let up_level = next_bottom + tenth
let down_level = next_top - tenth
let t_up = unset
let t_down = unset
meas tran t_up when next_p=$&up_level rise=1 td=$&search
meas tran t_down when next_p=$&down_level fall=1 td=$&search
if t_up = unset | t_down = unset
  echo "cell $&const.cell: the next cell's edges were not found"
  quit 1
end
let rise_up = unset
let fall_up = unset
let rise_down = unset
let fall_down = unset
meas tran rise_up find dut_p at=$&t_up
meas tran fall_up find dut_n at=$&t_up
meas tran rise_down find dut_n at=$&t_down
meas tran fall_down find dut_p at=$&t_down
if rise_up = unset | fall_up = unset | rise_down = unset | fall_down = unset
  echo "cell $&const.cell: an input level was not read at the next cell's edge"
  quit 1
end
let switch_rise = (rise_up + rise_down - abs(rise_up - rise_down))/2*percent
let switch_fall = (fall_up + fall_down + abs(fall_up - fall_down))/2*percent

* CROSSING COMMON MODE
let cross_up = unset
let cross_down = unset
meas tran cross_up when dut_p=dut_n rise=1 td=$&search
meas tran cross_down when dut_p=dut_n fall=1 td=$&search
if cross_up = unset | cross_down = unset
  echo "cell $&const.cell: the output crossings were not found"
  quit 1
end
let mode_up = unset
let mode_down = unset
meas tran mode_up find dut_p at=$&cross_up
meas tran mode_down find dut_p at=$&cross_down
if mode_up = unset | mode_down = unset
  echo "cell $&const.cell: the crossing level was not read"
  quit 1
end
let mode_low = (mode_up + mode_down - abs(mode_up - mode_down))/2*percent
let mode_high = (mode_up + mode_down + abs(mode_up - mode_down))/2*percent

* DELAY
* from the driver's rising crossing within the period before the cell's own
let before = cross_up - const.period
let driven = unset
meas tran driven when prev_p=prev_n rise=1 td=$&before
if driven = unset | driven >= cross_up
  echo "cell $&const.cell: the driver's crossing was not found"
  quit 1
end
let delay = (cross_up - driven)*1e12

* POINT
let level_high = top*percent
let level_low = bottom*percent
echo "cell $&const.cell high $&level_high low $&level_low rail_high $&share_high rail_low $&share_low switch_rise $&switch_rise switch_fall $&switch_fall crossing $&mode_low $&mode_high delay_ps $&delay tap_duty_error $&duty_error tap_swing $&swing_tap"

* EXTREMES
let first = const.points[const.cell] eq 0
if first | level_high < const.high[const.cell]
  let const.high[const.cell] = level_high
end
if first | level_low > const.low[const.cell]
  let const.low[const.cell] = level_low
end
if first | share_high < const.rail_high[const.cell]
  let const.rail_high[const.cell] = share_high
end
if first | share_low < const.rail_low[const.cell]
  let const.rail_low[const.cell] = share_low
end
if first | switch_rise < const.switch_high[const.cell]
  let const.switch_high[const.cell] = switch_rise
end
if first | switch_fall > const.switch_low[const.cell]
  let const.switch_low[const.cell] = switch_fall
end
if first | mode_low < const.crossing_low[const.cell]
  let const.crossing_low[const.cell] = mode_low
end
if first | mode_high > const.crossing_high[const.cell]
  let const.crossing_high[const.cell] = mode_high
end
if first | delay < const.delay_fast[const.cell]
  let const.delay_fast[const.cell] = delay
end
if first | delay > const.delay_slow[const.cell]
  let const.delay_slow[const.cell] = delay
end
if first | duty_error > const.tap_duty[const.cell]
  let const.tap_duty[const.cell] = duty_error
end
if first | swing_tap < const.tap_swing[const.cell]
  let const.tap_swing[const.cell] = swing_tap
end
let const.points[const.cell] = const.points[const.cell] + 1
