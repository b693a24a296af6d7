hilat flag trips and tail current at one supply and temperature
* hilat/line.py runs this deck with the kit header and the leaf blocks after this line, and writes
* trips_parameters.spice into the run folder (supply and temperature). vmon and rbias hold no DC path
* to the line, so the trips and the tail diode's current are the same without it.
.include trips_parameters.spice

vdd vdd 0 {supply}
vctrl vctrl 0 0.6
Xbias vctrl vbn vbp vdd 0 rbias
Xvm vctrl vfast vslow vdd 0 vmon

.control
set numdgt=12
option temp=$&run_temp
let half = supply_cs/2
save v(vfast) v(vslow) @n.xbias.xmvbn.nsg13_lv_nmos[ids]
dc vctrl 0.1 1.1 0.002
let fast_trip_v = -1
let slow_trip_v = -1
meas dc fast_trip_v when v(vfast)=$&half rise=1
meas dc slow_trip_v when v(vslow)=$&half fall=1
if fast_trip_v < 0 | slow_trip_v < 0
  echo "a flag trip was not found"
  quit 1
end
print fast_trip_v slow_trip_v
wrdata tail_current @n.xbias.xmvbn.nsg13_lv_nmos[ids]
.endc
.end
