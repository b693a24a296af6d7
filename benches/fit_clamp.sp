hilat fit: clamp settling from the slow end and the limiter level

* SUPPLY
vdd vdd 0 {vdd}

* HELD CLAMP
* reset stays asserted, so start stays high and the clamp pulls vctrl up from the slow end, band 3 as
* after reset
Xhold vhold 0 vdd 0 start_hold vdd 0 clamp
Xholdlf vhold 0 lf
Xholdbias vhold hbn hbp vdd 0 rbias
Xholdcp 0 vdd 0 vdd vhold hbn vdd 0 vdd vdd cp
Xholdmon vhold hfast hslow vdd 0 vmon

* RELEASED CLAMP
* three clk edges after reset let start fall, then the pump sinks from vctrl without a break, in band 0
* with every finger on
vclk clk 0 pulse(0 {vdd} 3n 50p 50p 0.9n 2n 3)
vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
vdn dn 0 pwl(0 0 10n 0 10.05n {vdd})
vdnb dnb 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
Xlimit vlimit clk 0 rst_n start vdd 0 clamp
Xlimitlf vlimit 0 lf
Xlimitbias vlimit lbn lbp vdd 0 rbias
Xlimitcp 0 vdd dn dnb vlimit lbn vdd 0 0 0 cp
Xlimitmon vlimit lfast lslow vdd 0 vmon

.ic v(vhold)=0.25 v(vlimit)=0.6

.control
save v(vhold) v(vlimit) v(start)
tran 10p 160n 0 200p

* START RELEASED
let start_low = -1
meas tran start_low max v(start) from=10n to=160n
if start_low lt 0
  echo "start not measured"
  quit 1
end
if start_low gt 0.1
  echo "start did not fall, so the limiter is not under test"
  quit 1
end

* HELD LEVEL
let held = -1
let held_ripple = -1
meas tran held avg v(vhold) from=140n to=160n
meas tran held_ripple pp v(vhold) from=140n to=160n
if held lt 0 | held_ripple lt 0
  echo "held level not measured"
  quit 1
end
if held_ripple gt 2m
  echo "the held clamp has not settled"
  quit 1
end

* SETTLING FROM 0.25 V
let settle_band = abs(v(vhold) - held)
let clamp_settle = -1
meas tran clamp_settle when settle_band=0.01 fall=last
if clamp_settle lt 0
  echo "clamp settling not measured"
  quit 1
end

* LIMITER
let limiter = -1
let limiter_ripple = -1
meas tran limiter avg v(vlimit) from=140n to=160n
meas tran limiter_ripple pp v(vlimit) from=140n to=160n
if limiter lt 0 | limiter_ripple lt 0
  echo "limiter level not measured"
  quit 1
end
if limiter_ripple gt 2m
  echo "vctrl has not settled at the limiter"
  quit 1
end

echo "clamp_settle = $&clamp_settle"
echo "limiter = $&limiter"
.endc
.end
