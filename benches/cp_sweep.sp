Charge pump DC sweep with clamp and vmon levels

* SUPPLIES
Vdd vdd 0 {vdd}
Vcp vddcp 0 {vdd}
Ehalf half 0 vdd 0 0.5

* PUMP IN THREE STATES
Vsweep vc 0 0.6
Xbias vc vbn vbp vdd 0 rbias
Vidle vc cidle 0
Vup vc cup 0
Vdn vc cdn 0
Xidle 0 vdd 0 vdd cidle vbn vddcp 0 b0 b1 cp
Xup vdd 0 0 vdd cup vbn vdd 0 b0 b1 cp
Xdn 0 vdd vdd 0 cdn vbn vdd 0 b0 b1 cp

* BAND BITS
* set from the control loop, one sweep per band
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Bb0 b0 0 v=v(vdd)*v(bit0)
Bb1 b1 0 v=v(vdd)*v(bit1)

* MONITOR
Xmon vc vfast vslow vdd 0 vmon

* CLAMP FROM THE SLOW END
* held in reset, so start is high from the first point and the band is 3 as after reset
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
Xhold vhold clk vdd 0 start_hold vdd 0 clamp
Xholdlf vhold 0 lf
Xholdbias vhold hbn hbp vdd 0 rbias
Xholdcp 0 vdd 0 vdd vhold hbn vdd 0 vdd vdd cp

* LIMITER UNDER FULL PUMP DRIVE
* start is released after reset and the pump sinks from vctrl without a break, in band 0 with every finger on
Vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
Xlimit vlimit clk 0 rst_n start_limit vdd 0 clamp
Xlimitlf vlimit 0 lf
Xlimitbias vlimit lbn lbp vdd 0 rbias
Xlimitcp 0 vdd vdd 0 vlimit lbn vdd 0 0 0 cp

* LIMITER LEAKAGE AND ONSET
* vctrl sits at the slow end of the range, then falls through the onset at 5 mV/ns
Vleak vleak 0 pwl(0 0.35 20n 0.35 60n 0.15)
Vleakm vleak cleak 0
Xleak cleak clk 0 rst_n start_leak vdd 0 clamp

.ic v(vhold)=0.25 v(vlimit)=0.6

.control
set width=200
save all @n.xidle.xmfnt.nsg13_lv_nmos[vdss] @n.xidle.xmfpt.nsg13_lv_pmos[vdss]
foreach bit1 0 1
foreach bit0 0 1
alter vbit0 dc = $bit0
alter vbit1 dc = $bit1
let band = 2*$bit1 + $bit0
echo "band $&band"
dc Vsweep 0.2 1.0 0.005

* PER POINT
let iup_ua = -i(vup)*1e6
let idn_ua = i(vdn)*1e6
let mismatch_pct = 200*(iup_ua-idn_ua)/(iup_ua+idn_ua)
let dump_mv = (v(xidle.dump)-v(vc))*1e3
let tailn_mv = (v(xidle.ftailn)-@n.xidle.xmfnt.nsg13_lv_nmos[vdss])*1e3
let tailp_mv = (v(vdd)-v(xidle.ftailp)-abs(@n.xidle.xmfpt.nsg13_lv_pmos[vdss]))*1e3
print iup_ua idn_ua mismatch_pct dump_mv tailn_mv tailp_mv

* SUMMARY
* over the lock range, 0.25 V to vdd - 0.30 V
let range_top = v(vdd)[0] - 0.3
meas dc icp_up_ua_$&band find iup_ua at=0.6
meas dc icp_dn_ua_$&band find idn_ua at=0.6
meas dc pump_current find i(vcp) at=0.6
meas dc mismatch_max_pct_$&band max mismatch_pct from=0.25 to=$&range_top
meas dc mismatch_min_pct_$&band min mismatch_pct from=0.25 to=$&range_top
meas dc dump_max_mv_$&band max dump_mv from=0.25 to=$&range_top
meas dc dump_min_mv_$&band min dump_mv from=0.25 to=$&range_top

* MATCHED RANGE
* the run of points around 0.6 V where up and down stay within 1 percent
let sweep = v(vc)
let points = length(sweep)
let centre = 0
let i = 0
while i < points
  if sweep[i] < 0.6
    let centre = i
  end
  let i = i + 1
end
let i = centre
let low_index = centre
while i >= 0
  if abs(mismatch_pct[i]) > 1
    break
  end
  let low_index = i
  let i = i - 1
end
let i = centre
let high_index = centre
while i < points
  if abs(mismatch_pct[i]) > 1
    break
  end
  let high_index = i
  let i = i + 1
end
let matched_low_v_$&band = sweep[low_index]
let matched_high_v_$&band = sweep[high_index]
let pump_power_mw_$&band = -pump_current*v(vdd)[0]*1e3
print mismatch_max_pct_$&band mismatch_min_pct_$&band dump_max_mv_$&band dump_min_mv_$&band
print matched_low_v_$&band matched_high_v_$&band pump_power_mw_$&band
end
end

* MONITOR TRIPS
* the last sweep, band 3
meas dc vfast_trip when v(vfast)=v(half) cross=1
meas dc vslow_trip when v(vslow)=v(half) cross=1

* CLAMP AND LIMITER
tran 10p 60n
meas tran clamp_level find v(vhold) at=60n
let settle_band = abs(v(vhold)-clamp_level)
meas tran clamp_settle_ns when settle_band=0.01 fall=last
let clamp_settle_ns = clamp_settle_ns*1e9
print clamp_settle_ns
meas tran limit_level find v(vlimit) at=60n
let limit_ua = -i(vleakm)*1e6
meas tran leak_na find limit_ua at=20n
let leak_na = leak_na*1e3
meas tran limit_onset find v(vleak) when limit_ua=1 cross=1 td=20n
print leak_na limit_onset
.endc

.end
