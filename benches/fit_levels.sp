hilat fit: vmon trip levels over vctrl and the held clamp level

* SUPPLY
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* MONITOR
vsweep vctrl 0 0.5
Xmon vctrl vfast vslow vdd 0 vmon

* HELD CLAMP
* reset asserted, so start is high and the clamp alone sets vctrl against the idle pump (band 3 as after
* reset) and the bias
Xhold vhold 0 vdd 0 start vdd 0 clamp
Xholdlf vhold 0 lf
Xholdbias vhold hbn hbp vdd 0 rbias
Xholdcp 0 vdd 0 vdd vhold hbn vdd 0 vdd vdd cp
Xholdmon vhold hfast hslow vdd 0 vmon

.control
op
let clamp = v(vhold)
let start_level = v(start)
if start_level lt v(half)
  echo "start is low with reset asserted"
  quit 1
end
echo "clamp = $&clamp"

* COARSE SWEEP
* 20 mV steps find each trip, and a 1 mV sweep across the nearest 60 mV then places it
dc vsweep 0 1.14 20m
let fast_coarse = -1
let slow_coarse = -1
meas dc fast_coarse when v(vfast)=v(half) rise=1
meas dc slow_coarse when v(vslow)=v(half) fall=1
if fast_coarse lt 0 | slow_coarse lt 0
  echo "vmon trip levels not found in the coarse sweep"
  quit 1
end
let fast_start = max(floor(fast_coarse*50)/50 - 0.02, 0)
let fast_stop = min(fast_start + 0.06, 1.14)
let slow_start = max(floor(slow_coarse*50)/50 - 0.02, 0)
let slow_stop = min(slow_start + 0.06, 1.14)
set fast_start = "$&fast_start"
set fast_stop = "$&fast_stop"
set slow_start = "$&slow_start"
set slow_stop = "$&slow_stop"

* TRIPS
* vfast rises as vctrl passes the fast end, vslow falls as vctrl leaves the slow end
dc vsweep $fast_start $fast_stop 1m
let vfast_trip = -1
meas dc vfast_trip when v(vfast)=v(half) rise=1
set vfast_trip = "$&vfast_trip"
dc vsweep $slow_start $slow_stop 1m
let vslow_trip = -1
meas dc vslow_trip when v(vslow)=v(half) fall=1
if $vfast_trip lt 0 | vslow_trip lt 0
  echo "vmon trip levels not measured"
  quit 1
end
if vslow_trip gt $vfast_trip
  echo "vslow trips above vfast"
  quit 1
end
echo "vfast_trip = $vfast_trip"
echo "vslow_trip = $&vslow_trip"
.endc
.end
