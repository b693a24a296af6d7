hilat fit: the pump's charge for a net pulse against its DC current

.include ../circuits/wires.spice

* SUPPLY AND BAND
vdd vdd 0 {vdd}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}

* DETECTOR INPUTS
* Both inputs rise together every 2 ns, except in the fourth cycle, where fb comes extra seconds
* late. The switch-over between the two copies of fb falls where both are low, and rst falls with
* both inputs high, so the first cycle shows no pulse.
vref ref 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vfba fba 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vfbb fbb 0 pulse(0 {vdd} {0.5n + extra} 50p 50p 0.95n 2n)
bfb fb 0 v = (time > 6n) && (time < 8n) ? v(fbb) : v(fba)
vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.88n 0)

* DETECTOR, PUMP AND THE WHOLE VCTRL NODE
* loop capacitor, bias, clamp released and vmon, as in the top and in the capacitance run of fit_pump.sp
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vbn vdd 0 b0 b1 cp
Xlf vctrl 0 lf
Xbias vctrl vbn vbp vdd 0 rbias
Xcl vctrl 0 0 vdd start vdd 0 clamp
Xvm vctrl vfast vslow vdd 0 vmon
.ic v(vctrl)={vcap} v(xcl.xf1.net5)={vdd} v(xcl.xf2.net5)={vdd}

.control
set numdgt=12
save v(vctrl) v(start)
tran 5p 8n
meas tran start_level max v(start) from=1n
if start_level > 0.5*v(vdd)[0]
  echo "the clamp was not released"
  quit 1
end

* CHANGE OF VCTRL IN THE LAST TWO CYCLES
* read a nanosecond after each rising edge, when its pulses have ended
meas tran v_a find v(vctrl) at=3.5n
meas tran v_b find v(vctrl) at=5.5n
meas tran v_c find v(vctrl) at=7.5n
let pulse_dv = (v_c - v_b) - (v_b - v_a)
let pulse_level = v_b
echo "pulse_dv = $&pulse_dv"
echo "pulse_level = $&pulse_level"
.endc
.end
