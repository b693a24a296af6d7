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
* band 0, so every finger sinks
Xpump 0 vdd dn dnb vctrl vbn vdd 0 0 0 cp
Xfilter vctrl 0 lf
Xclamp vctrl clk 0 rst_n start vdd 0 clamp
Xmon vctrl vfast vslow vdd 0 vmon

* BIAS LINE LOADS
* gates of the eleven cell tails and twenty-two cell loads, so vbn lags vctrl as it does in the line
XMtails 0 vbn 0 0 sg13_lv_nmos w=880u l=0.8u ng=88
XMloads vdd vbp vdd vdd sg13_lv_pmos w=528u l=0.8u ng=88

* LIMITER ONSET
* a second clamp, released the same way, on a source that falls through the onset at 1 mV/ns
Vramp ramp 0 pwl(0 0.4 20n 0.4 320n 0.1)
Vsense ramp rampin 0
Xonset rampin clk 0 rst_n onset_start vdd 0 clamp

* VSLOW TRIP
* a second vmon, swept in DC, gives the static trip level
Vsweep trip 0 0.5
Xtrip trip tripfast tripslow vdd 0 vmon

.ic v(vctrl)=0.8

.control
set width=200

* STATIC TRIP
dc Vsweep 0.1 0.6 0.5m
let vslow_trip_v = -1
meas dc vslow_trip_v when v(tripslow)=v(half) fall=1
if vslow_trip_v < 0
  echo "vslow trip level not measured"
  quit 1
end
set trip = "$&vslow_trip_v"

save v(vctrl) v(vslow) v(half) v(start) v(ramp) i(Vsense)
tran 20p 400n

* RELEASE
let start_high = -1
meas tran start_high max v(start) from=10n to=400n
if start_high < 0
  echo "start not measured"
  quit 1
end
if start_high > 0.1
  echo "start did not fall, so the limiter is not under test"
  quit 1
end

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

* UNDERSHOOT
let limit_min_v = -1
meas tran limit_min_v min v(vctrl) from=8n to=400n
if limit_min_v < -0.5
  echo "vctrl minimum not measured"
  quit 1
end

* ONSET
* the level at which the released limiter sources 1 uA, and its current at the vslow trip
let limiter_ua = -i(Vsense)*1e6
let onset_v = -1
let onset_at_trip_ua = -1
meas tran onset_v find v(ramp) when limiter_ua=1 cross=1 td=20n
meas tran onset_at_trip_ua find limiter_ua when v(ramp)=$trip cross=1 td=20n
if onset_v < 0 | onset_at_trip_ua < -0.5
  echo "limiter onset not measured"
  quit 1
end

* VSLOW RISE
let vslow_rise_v = -1
meas tran vslow_rise_v find v(vctrl) when v(vslow)=v(half) rise=1
if vslow_rise_v < -0.5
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
let vslow_trip_v = $trip
let margin_mv = (vslow_trip_v - limit_v)*1000
let onset_margin_mv = (vslow_trip_v - onset_v)*1000
print vslow_trip_v limit_v limit_min_v margin_mv onset_v onset_margin_mv onset_at_trip_ua vslow_rise_v vslow_held
.endc

.end
