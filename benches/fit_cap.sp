hilat fit: the loop capacitance on vctrl

* SUPPLY
vdd vdd 0 {vdd}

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

* CAPACITANCE
* the drift before the charge, from leakage and the clamp's own settling, is taken out
tran 5p 4n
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
