hilat slow-end limiter against the vslow flag

* SUPPLY, CLOCK AND RESET
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vclk clksrc 0 pulse(0 {vdd} 1n 80p 80p 0.92n 2n)
Rclk clksrc clk 50
Vrst rst_n 0 pwl(0 0 4n 0 4.08n {vdd})

* PUMP DRIVE
* dn rises just after start falls and stays high, because the clamp only has to hold vctrl while the detector is in reset
Vdn dn 0 pwl(0 0 8n 0 8.08n {vdd})
Vdnb dnb 0 pwl(0 {vdd} 8n {vdd} 8.08n 0)

* CONTROL NODE
Xbias vctrl vbn vbp vdd 0 rbias
Xpump 0 vdd dn dnb vctrl vbn vdd 0 cp
Xfilter vctrl 0 lf
Xclamp vctrl clk 0 rst_n start vdd 0 clamp
Xmon vctrl vfast vslow vdd 0 vmon

* BIAS LINE LOADS
* gates of the eleven cell tails and twenty-two cell loads, so vbn lags vctrl as it does in the line
XMtails 0 vbn 0 0 sg13_lv_nmos w=264u l=0.8u ng=33
XMloads vdd vbp vdd vdd sg13_lv_pmos w=264u l=0.5u ng=44

.ic v(vctrl)=0.85

.control
set width=200
save v(vctrl) v(vslow) v(half) v(start)
tran 20p 400n

* SETTLED LEVEL
* the last 20 percent of the run must already be flat, to avoid quoting a level that is still moving
let limit_v = -1
let limit_ripple = -1
meas tran limit_v avg v(vctrl) from=320n to=400n
meas tran limit_ripple pp v(vctrl) from=320n to=400n
if limit_v < -0.5 | limit_ripple < -0.5
  echo "limiter level not measured"
  quit 1
end
if limit_ripple > 2m
  echo "vctrl has not settled at the limiter"
  quit 1
end

* VSLOW TRIP
let vslow_trip_v = -1
meas tran vslow_trip_v find v(vctrl) when v(vslow)=v(half) rise=1
if vslow_trip_v < -0.5
  echo "vslow never rose"
  quit 1
end

* VSLOW HOLD
let vslow_low = -1
meas tran vslow_low min v(vslow) from=320n to=400n
if vslow_low < -0.5
  echo "vslow level not measured"
  quit 1
end
let vslow_held = vslow_low gt v(half)[0]

* FIGURES
let margin_mv = (vslow_trip_v - limit_v)*1000
print limit_v vslow_trip_v margin_mv vslow_held
.endc

.end
