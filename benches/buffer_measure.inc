.control
* Widths over four periods after seven settling cycles, from a rising edge of each tap to its next
* falling edge, so no window opens on a high level. The running extremes start on the failing side
* and take the first tap's duty as it comes.
let half = vsup/2
let t_settle = 7*period
let duty_min_pct = 0
let duty_max_pct = 100
let tap = 0
while tap < 8
  let high_sum = 0
  let edge = 1
  while edge <= 4
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(tap$&tap)=half rise=$&edge from=$&t_settle
    if t_rise < 0
      echo "tap$&tap rising edge $&edge not measured"
      quit 1
    end
    meas tran t_fall when v(tap$&tap)=half fall=1 from=$&t_rise
    if t_fall < 0
      echo "tap$&tap falling edge after rise $&edge not measured"
      quit 1
    end
    let high_sum = high_sum + t_fall - t_rise
    let edge = edge + 1
  end
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(tap$&tap)=half rise=1 from=$&t_settle
  meas tran t_last when v(tap$&tap)=half rise=5 from=$&t_settle
  if (t_first < 0) | (t_last <= t_first)
    echo "tap$&tap span not measured"
    quit 1
  end
  let duty_$&tap = 100*high_sum/(t_last - t_first)
  if tap = 0
    let duty_min_pct = duty_0
    let duty_max_pct = duty_0
  else
    let duty_min_pct = min(duty_min_pct, duty_$&tap)
    let duty_max_pct = max(duty_max_pct, duty_$&tap)
  end
  let tap = tap + 1
end
print duty_0 duty_1 duty_2 duty_3 duty_4 duty_5 duty_6 duty_7
print duty_min_pct duty_max_pct
.endc
