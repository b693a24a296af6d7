hilat rbias replica tracking and amplifier headroom over vctrl

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.6
Xbias vctrl vbn vbp vdd 0 rbias

* MEASURED CELL DEVICES
* one tail and one load of a cell, their drains held where the replica holds its own: the load at the
* crossing level (vdd/2) and the tail at the replica's tail node, so the two currents should be in 2 to 1
XMtail tail vbn 0 0 sg13_lv_nmos w=80u l=0.8u ng=8
XMload load vbp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=4
Etail tail 0 xbias.rtail 0 1
Vload load 0 {vdd/2}

.control
set width=200
set height=1000
save all @n.xbias.xmout.nsg13_lv_pmos[vds] @n.xbias.xmout.nsg13_lv_pmos[vdss]
+ @n.xbias.xmnt.nsg13_lv_nmos[vds] @n.xbias.xmnt.nsg13_lv_nmos[vdss]
+ @n.xbias.xmpt.nsg13_lv_pmos[vds] @n.xbias.xmpt.nsg13_lv_pmos[vdss]
+ @n.xmtail.nsg13_lv_nmos[ids]
* the range ends live in the const plot, so the sweep's plot can reach them
let from_v = 0
let to_v = 0
op
let const.from_v = v(xbias.l11) - 0.0005
let const.to_v = v(xbias.l27) + 0.0005
if const.to_v - const.from_v < 0.3
  echo "the control range was not read from rbias"
  quit 1
end
echo "clamp_level_v = $&v(xbias.l27)"
echo "slow_end_v = $&v(xbias.l11)"
dc Vctrl 0.2 0.95 0.005

* PER POINT
let it_ua = @n.xmtail.nsg13_lv_nmos[ids]*1e6
let il_ua = i(vload)*1e6
let replica_pct = (it_ua/(2*il_ua) - 1)*100
let replica_mv = (v(xbias.xr) - v(xbias.mid))*1e3
let converter_margin_mv = (abs(@n.xbias.xmout.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmout.nsg13_lv_pmos[vdss]))*1e3
let ntail_margin_mv = (@n.xbias.xmnt.nsg13_lv_nmos[vds] - @n.xbias.xmnt.nsg13_lv_nmos[vdss])*1e3
let ptail_margin_mv = (abs(@n.xbias.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmpt.nsg13_lv_pmos[vdss]))*1e3
let follow_mv = (v(xbias.x) - v(vctrl))*1e3
let rbias_ma = (-i(vdd) - i(vload))*1e3
print v(vctrl) it_ua il_ua replica_pct replica_mv converter_margin_mv ntail_margin_mv ptail_margin_mv follow_mv rbias_ma

* OVER THE LOCK RANGE
* the input pairs overlap, so the amplifier keeps working wherever one of its two tails is saturated
let replica_magnitude = abs(replica_pct)
let follow_magnitude = abs(follow_mv)
let best_tail_mv = ntail_margin_mv*(ntail_margin_mv ge ptail_margin_mv) + ptail_margin_mv*(ptail_margin_mv gt ntail_margin_mv)
let replica_error_max_pct = -1
let converter_margin_min_mv = 1e9
let input_tail_margin_min_mv = 1e9
let follow_error_max_mv = -1
let rbias_supply_max_ma = -1
meas dc replica_error_max_pct max replica_magnitude from=$&const.from_v to=$&const.to_v
meas dc converter_margin_min_mv min converter_margin_mv from=$&const.from_v to=$&const.to_v
meas dc input_tail_margin_min_mv min best_tail_mv from=$&const.from_v to=$&const.to_v
meas dc follow_error_max_mv max follow_magnitude from=$&const.from_v to=$&const.to_v
meas dc rbias_supply_max_ma max rbias_ma from=$&const.from_v to=$&const.to_v
if replica_error_max_pct < 0 | converter_margin_min_mv > 1e8 | input_tail_margin_min_mv > 1e8 | follow_error_max_mv < 0 | rbias_supply_max_ma < 0
  echo "range summary not measured"
  quit 1
end
print replica_error_max_pct converter_margin_min_mv input_tail_margin_min_mv follow_error_max_mv rbias_supply_max_ma
.endc

.end
