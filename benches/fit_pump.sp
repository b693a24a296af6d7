hilat fit: pump currents over vctrl

* SUPPLY
vdd vdd 0 {vdd}

* PUMP IN THREE STATES
* one bias for all three, driven by the swept vctrl as in the top, with the band set from the control loop
vsweep vc 0 0.6
Xbias vc vbn vbp vdd 0 rbias
vidle vc cidle 0
vup vc cup 0
vdn vc cdn 0
Xidle 0 vdd 0 vdd cidle vbn vdd 0 b0 b1 cp
Xup vdd 0 0 vdd cup vbn vdd 0 b0 b1 cp
Xdn 0 vdd vdd 0 cdn vbn vdd 0 b0 b1 cp

* BAND BITS
vbit0 bit0 0 0
vbit1 bit1 0 0
bb0 b0 0 v=v(vdd)*v(bit0)
bb1 b1 0 v=v(vdd)*v(bit1)

.control
set numdgt=12

* CURRENTS BY BAND
* up sources into vctrl and down sinks from it, both net of the idle pump's current
foreach bit1 0 1
foreach bit0 0 1
alter vbit0 dc = $bit0
alter vbit1 dc = $bit1
let band = 2*$bit1 + $bit0
dc vsweep 0.1 1.1 0.01
let pump_up = i(vidle) - i(vup)
let pump_down = i(vdn) - i(vidle)
wrdata pump_currents_$&band pump_up pump_down
end
end
.endc
.end
