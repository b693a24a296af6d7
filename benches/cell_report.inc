* Figures of every cell from the running extremes, printed as name = number. The latched cell's
* names carry no prefix.
setplot const

* LATCHED
let figure = points[0]
echo "points = $&figure"
let figure = high[0]
echo "high_min_pct = $&figure"
let figure = low[0]
echo "low_max_pct = $&figure"
let figure = rail_high[0]
echo "rail_high_min_pct = $&figure"
let figure = rail_low[0]
echo "rail_low_min_pct = $&figure"
let figure = switch_high[0]
echo "switch_high_min_pct = $&figure"
let figure = switch_low[0]
echo "switch_low_max_pct = $&figure"
let figure = crossing_low[0]
echo "crossing_min_pct = $&figure"
let figure = crossing_high[0]
echo "crossing_max_pct = $&figure"
let figure = delay_fast[0]
echo "delay_min_ps = $&figure"
let figure = delay_slow[0]
echo "delay_max_ps = $&figure"
let figure = tap_swing[0]
echo "tap_swing_min_pct = $&figure"
let figure = tap_duty[0]
echo "tap_duty_error_max_pct = $&figure"

* UNLATCHED
let figure = points[1]
echo "unlatched_points = $&figure"
let figure = high[1]
echo "unlatched_high_min_pct = $&figure"
let figure = low[1]
echo "unlatched_low_max_pct = $&figure"
let figure = rail_high[1]
echo "unlatched_rail_high_min_pct = $&figure"
let figure = rail_low[1]
echo "unlatched_rail_low_min_pct = $&figure"
let figure = switch_high[1]
echo "unlatched_switch_high_min_pct = $&figure"
let figure = switch_low[1]
echo "unlatched_switch_low_max_pct = $&figure"
let figure = crossing_low[1]
echo "unlatched_crossing_min_pct = $&figure"
let figure = crossing_high[1]
echo "unlatched_crossing_max_pct = $&figure"
let figure = delay_fast[1]
echo "unlatched_delay_min_ps = $&figure"
let figure = delay_slow[1]
echo "unlatched_delay_max_ps = $&figure"
let figure = tap_swing[1]
echo "unlatched_tap_swing_min_pct = $&figure"
let figure = tap_duty[1]
echo "unlatched_tap_duty_error_max_pct = $&figure"

* SYMMETRIC LOAD, THE PLAIN REPLICA-BIAS CELL
let figure = points[2]
echo "plain_points = $&figure"
let figure = high[2]
echo "plain_high_min_pct = $&figure"
let figure = low[2]
echo "plain_low_max_pct = $&figure"
let figure = rail_high[2]
echo "plain_rail_high_min_pct = $&figure"
let figure = rail_low[2]
echo "plain_rail_low_min_pct = $&figure"
let figure = switch_high[2]
echo "plain_switch_high_min_pct = $&figure"
let figure = switch_low[2]
echo "plain_switch_low_max_pct = $&figure"
let figure = crossing_low[2]
echo "plain_crossing_min_pct = $&figure"
let figure = crossing_high[2]
echo "plain_crossing_max_pct = $&figure"
let figure = delay_fast[2]
echo "plain_delay_min_ps = $&figure"
let figure = delay_slow[2]
echo "plain_delay_max_ps = $&figure"
let figure = tap_swing[2]
echo "plain_tap_swing_min_pct = $&figure"
let figure = tap_duty[2]
echo "plain_tap_duty_error_max_pct = $&figure"
