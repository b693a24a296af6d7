hilat fit: pump currents over vctrl and the loop capacitance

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

* LOOP CAPACITANCE
* The whole vctrl node of the top with the pump idle, the clamp released and vmon, at the middle of
* the range. 50 fC in 500 ps gives the capacitance from the change of vctrl, because an operating
* point for AC leaves the clamp's start flops undecided, and with the clamp left out the loop
* gain came out 5 to 10 percent high.
Xcaplf cnode 0 lf
Xcapbias cnode cbn cbp vdd 0 rbias
Xcapcp 0 vdd 0 vdd cnode cbn vdd 0 vdd vdd cp
Xcapcl cnode 0 0 vdd cstart vdd 0 clamp
Xcapvm cnode cfast cslow vdd 0 vmon
icharge 0 cnode pwl(0 0 2n 0 2.02n 100u 2.52n 100u 2.54n 0)
.ic v(cnode)={vcap} v(xcapcl.xf1.net5)={vdd} v(xcapcl.xf2.net5)={vdd}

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

* CAPACITANCE
* the drift before the charge, from leakage and the clamp's own settling, is taken out
tran 2p 4n
meas tran v_early find v(cnode) at=1n
meas tran v_before find v(cnode) at=1.95n
meas tran v_after find v(cnode) at=3.5n
meas tran start_level max v(cstart) from=1n to=4n
if start_level > 0.5*v(vdd)[0]
  echo "the clamp was not released in the capacitance run"
  quit 1
end
let drift = (v_before - v_early)/0.95e-9
let loop_cap = 50e-15/((v_after - v_before) - drift*1.55e-9)
let loop_drift = drift
echo "loop_cap = $&loop_cap"
echo "loop_drift = $&loop_drift"
.endc
.end
