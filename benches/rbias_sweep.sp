hilat rbias replica tracking and converter headroom over vctrl

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.6
Xbias vctrl vbn vbp vdd 0 rbias

* MEASURED CELL DEVICES
* One tail and one load are enough, because their gates draw no current in DC.
* Drains sit at the cell's mid-swing levels (tail 0.4 V, load 0.6 V).
XMtail tail vbn 0 0 sg13_lv_nmos w=24u l=0.8u ng=3
XMload load vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
Vtail tail 0 0.4
Vload load 0 0.6

.control
set width=200
set height=1000
save all @n.xbias.xm3.nsg13_lv_nmos[vds] @n.xbias.xm3.nsg13_lv_nmos[vdss]
dc Vctrl 0.25 0.95 0.01

* PER POINT
* the tail is sized for 4.5 load currents (24u against the 5.33u diode in rbias)
let tail_ratio = 4.5
let ip_ua = i(vload)*1e6
let it_ua = -i(vtail)*1e6
let replica_pct = (it_ua/(tail_ratio*ip_ua) - 1)*100
let margin_mv = (@n.xbias.xm3.nsg13_lv_nmos[vds] - @n.xbias.xm3.nsg13_lv_nmos[vdss])*1e3
print v(vctrl) ip_ua it_ua replica_pct margin_mv

* OVER THE LOCK RANGE
let replica_magnitude = abs(replica_pct)
let replica_error_max_pct = -1
let converter_margin_min_mv = 1e9
* the window is half a millivolt wider at each end, because the swept value at 0.85 V rounds just above it
meas dc replica_error_max_pct max replica_magnitude from=0.3495 to=0.8505
meas dc converter_margin_min_mv min margin_mv from=0.3495 to=0.8505
if replica_error_max_pct < 0 | converter_margin_min_mv > 1e8
  echo "range summary not measured"
  quit 1
end
print replica_error_max_pct converter_margin_min_mv
.endc

.end
