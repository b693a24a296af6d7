Hilat static phase parts: detector, pump and monitor paths

* SUPPLY AND THRESHOLD
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* BAND
* band 0 has every pump finger on; in band 3 both switched groups sit idle, and their switches still toggle
.param band=0
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*floor(band/2)}

* IP LOADS ON A CELL OUTPUT PAIR
* the monitor buffers are placed with each cell below
.subckt cell_load p n b0 b1 vdd vss
Xbp p b0 b1 vdd vss bandcap
Xbn n b0 b1 vdd vss bandcap
Xtb p n tap vdd vss tapbuf
Xib p n ibp ibn vdd vss ibuf
* receiver and tap wire
Ct tap vss 26f
Cwp p vss 3f
Cwn n vss 3f
.ends cell_load

* EDGE DRIVER FOR THE PUMP SETS
* the monitor buffer's output stage, fed from a 50 ohm source
.subckt edge_driver in out vdd vss
XM1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u
XM2 mid in vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM3 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u
XM4 out mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u
.ends edge_driver

* DETECTOR AND PUMP AT ONE CONTROL VOLTAGE
.subckt pump_set ref fb rst vctrl b0 b1 vdd vss
Xpfd ref fb rst up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctrl vbn vdd vss b0 b1 cp
Xlf vctrl vss lf
Xbias vctrl vbn vbp vdd vss rbias
.ends pump_set

* MONITOR PATHS
* one cell output edge through two monitor buffers, loaded as mon0 and mon8 are in the top
Vref refsrc 0 pulse(0 {vdd} 0.3n 80p 80p 0.92n 2n)
Rref refsrc refclk 50
Xrx refclk rxp rxn vdd 0 rx
Xca rxp rxn ap an vbn vbp vdd 0 dcell
Xcx ap an xp xn vbn vbp vdd 0 dcell
Xcc xp xn cp cn vbn vbp vdd 0 dcell
Xla ap an b0 b1 vdd 0 cell_load
Xmba ap an mona vdd 0 monbuf
Cmona mona 0 10f
Xlx xp xn b0 b1 vdd 0 cell_load
Xlc cp cn b0 b1 vdd 0 cell_load
Xmbc cp cn monc vdd 0 monbuf
Cmonc monc 0 10f
Xmb0 xp xn mon0 vdd 0 monbuf
Xmb8 xp xn mon8 vdd 0 monbuf

* mon0: detector reference, clock buffer, the dummy sampler pin and two comparator clock pins
Cwm0 mon0 0 4f
Xcb0 mon0 clk vdd 0 clkbuf
Cwc clk 0 15f
Xsd0 dum0 dum0n clk mon0 vdd vdd 0 sg13g2_dfrbp_1
Xpstart pa1 pa1n mon0 0 0 vdd 0 sg13g2_dfrbp_1
Xpnext pa2 pa2n mon0 0 0 vdd 0 sg13g2_dfrbp_1

* mon8: detector feedback, the dummy clock buffer, its sampler pin and two comparator clock pins
Cwm8 mon8 0 4f
Xcb8 mon8 clk8 vdd 0 clkbuf
Cwc8 clk8 0 15f
Xs7 smp7 smp7n clk mon8 vdd vdd 0 sg13g2_dfrbp_1
Xpline pb1 pb1n mon8 0 0 vdd 0 sg13g2_dfrbp_1
Xpload pb2 pb2n mon8 0 0 vdd 0 sg13g2_dfrbp_1

* detector, pump and bias of the monitor paths, at the middle of the lock range
Vrsta rsta 0 pwl(0 {vdd} 2.2n {vdd} 2.28n 0)
Xpfda mon0 mon8 rsta upa upba dna dnba vdd 0 pfd
Xcpa upa upba dna dnba vca vbn vdd 0 b0 b1 cp
Xlfa vca 0 lf
Xbiasa vca vbn vbp vdd 0 rbias

* PUMP SETS
* Rising edges at 0.5 ns plus whole periods. rst falls at 0.8 ns with both inputs high, so the first
* cycle must show no pulse. Cycles 1 to 3 have no offset, cycle 4 has fb 5 ps late and cycle 5 has
* fb 400 ps late, which gives the pump current.
Vpr prsrc 0 pwl(0 0 0.5n 0 0.58n {vdd} 1.5n {vdd} 1.58n 0
+ 2.5n 0 2.58n {vdd} 3.5n {vdd} 3.58n 0 4.5n 0 4.58n {vdd} 5.5n {vdd} 5.58n 0
+ 6.5n 0 6.58n {vdd} 7.5n {vdd} 7.58n 0 8.5n 0 8.58n {vdd} 9.5n {vdd} 9.58n 0
+ 10.5n 0 10.58n {vdd} 11.5n {vdd} 11.58n 0)
Vpf pfsrc 0 pwl(0 0 0.5n 0 0.58n {vdd} 1.5n {vdd} 1.58n 0
+ 2.5n 0 2.58n {vdd} 3.5n {vdd} 3.58n 0 4.5n 0 4.58n {vdd} 5.5n {vdd} 5.58n 0
+ 6.5n 0 6.58n {vdd} 7.5n {vdd} 7.58n 0 8.505n 0 8.585n {vdd} 9.5n {vdd} 9.58n 0
+ 10.9n 0 10.98n {vdd} 11.5n {vdd} 11.58n 0)
Rpr prsrc prin 50
Rpf pfsrc pfin 50
Vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.88n 0)

Xerl prin refl vdd 0 edge_driver
Xefl pfin fbl vdd 0 edge_driver
Xsetl refl fbl rst vcl b0 b1 vdd 0 pump_set
Xerm prin refm vdd 0 edge_driver
Xefm pfin fbm vdd 0 edge_driver
Xsetm refm fbm rst vcm b0 b1 vdd 0 pump_set
Xerh prin refh vdd 0 edge_driver
Xefh pfin fbh vdd 0 edge_driver
Xseth refh fbh rst vch b0 b1 vdd 0 pump_set

* LOCK RANGE
* the slow end and the clamp level are taps 11 and 27 of the range reference's ladder, 0.33 and 0.79 V
* within 10 mV at every corner (vmon and rbias notes); the monitor paths sit in the middle
.ic v(vcl)=0.33 v(vcm)={(vdd-0.05)/2} v(vch)=0.79 v(vca)={(vdd-0.05)/2}

.control
set width=200
save v(half) v(mon0) v(mon8) v(upa) v(upba) v(dna) v(dnba) v(vcl) v(vcm) v(vch)
+ v(xsetl.up) v(xsetl.upb) v(xsetl.dn) v(xsetl.dnb) v(xsetm.up) v(xsetm.upb) v(xsetm.dn) v(xsetm.dnb)
+ v(xseth.up) v(xseth.upb) v(xseth.dn) v(xseth.dnb)
tran 5p 12.4n

let vhalf = v(half)[0]
let vsup = 2*vhalf

* MONITOR PATH SKEW
* the fifth reference edge, so the cells and the detector have settled
let t_mon = 8.2e-9
let mon0_rise = -1
let mon8_rise = -1
let upa_on = -1
let upa_off = -1
let dna_on = -1
let dna_off = -1
meas tran mon0_rise when v(mon0)=v(half) rise=1 from=$&t_mon
let t_pair = mon0_rise - 100e-12
meas tran mon8_rise when v(mon8)=v(half) rise=1 from=$&t_pair
let skew_ps = (mon8_rise - mon0_rise)*1e12

* DETECTOR NET PULSE
* on-times between the crossings of each complementary pair, where the pump switches steer
meas tran upa_on when v(upa)=v(upba) rise=1 from=$&t_pair
meas tran upa_off when v(upa)=v(upba) fall=1 from=$&t_pair
meas tran dna_on when v(dna)=v(dnba) rise=1 from=$&t_pair
meas tran dna_off when v(dna)=v(dnba) fall=1 from=$&t_pair
if (mon0_rise < 0) | (mon8_rise < 0) | (upa_on < 0) | (upa_off < 0) | (dna_on < 0) | (dna_off < 0)
  echo "monitor path edges not measured"
  quit 1
end
let on_diff_ps = ((upa_off-upa_on)-(dna_off-dna_on))*1e12
let pfd_net_ps = on_diff_ps - skew_ps

* NO EDGE AFTER RESET WITH BOTH INPUTS HIGH
* a failed max would leave the vector undefined, which stops the run at the sum below
meas tran first_l_up max v(xsetl.up) from=0.1n to=2.3n
meas tran first_l_dn max v(xsetl.dn) from=0.1n to=2.3n
meas tran first_m_up max v(xsetm.up) from=0.1n to=2.3n
meas tran first_m_dn max v(xsetm.dn) from=0.1n to=2.3n
meas tran first_h_up max v(xseth.up) from=0.1n to=2.3n
meas tran first_h_dn max v(xseth.dn) from=0.1n to=2.3n
let false_edges = (first_l_up gt vhalf) + (first_l_dn gt vhalf) + (first_m_up gt vhalf)
let false_edges = false_edges + (first_m_dn gt vhalf) + (first_h_up gt vhalf) + (first_h_dn gt vhalf)

* PUMP SETS, CYCLES 3 TO 5
* The net charge is read from the loop capacitor between quiet instants, and divided by the charge
* that the extra 400 ps of up in cycle 5 adds, so neither the capacitor's corner value nor an ammeter
* in series with it enters.
foreach set l m h
  let k = 3
  while k <= 5
    let t_start = 0.3e-9 + k*2e-9
    let t_end = t_start + 2e-9
    let vc_start = -1
    let vc_end = -1
    let up_on = -1
    let up_off = -1
    let dn_on = -1
    let dn_off = -1
    meas tran vc_start find v(vc{$set}) at=$&t_start
    meas tran vc_end find v(vc{$set}) at=$&t_end
    meas tran up_on when v(xset{$set}.up)=v(xset{$set}.upb) rise=1 from=$&t_start
    meas tran up_off when v(xset{$set}.up)=v(xset{$set}.upb) fall=1 from=$&t_start
    meas tran dn_on when v(xset{$set}.dn)=v(xset{$set}.dnb) rise=1 from=$&t_start
    meas tran dn_off when v(xset{$set}.dn)=v(xset{$set}.dnb) fall=1 from=$&t_start
    if (vc_start < 0) | (vc_end < 0) | (up_on < 0) | (up_off < 0) | (dn_on < 0) | (dn_off < 0)
      echo "pump set $set, cycle $&k not measured"
      quit 1
    end
    let dv_{$set}_$&k = vc_end - vc_start
    let net_{$set}_$&k = ((up_off-up_on)-(dn_off-dn_on))*1e12
    let on_{$set}_$&k = (dn_off-dn_on)*1e12
    let k = k + 1
  end
end

* full pulses at 5 ps of offset, middle set
let pulse_up = -1
let pulse_dn = -1
let pulse_upb = 2*vsup
let pulse_dnb = 2*vsup
meas tran pulse_up max v(xsetm.up) from=8.3n to=10.3n
meas tran pulse_upb min v(xsetm.upb) from=8.3n to=10.3n
meas tran pulse_dn max v(xsetm.dn) from=8.3n to=10.3n
meas tran pulse_dnb min v(xsetm.dnb) from=8.3n to=10.3n
let full_pulses = (pulse_up gt 0.9*vsup) * (pulse_dn gt 0.9*vsup) * (pulse_upb lt 0.1*vsup) * (pulse_dnb lt 0.1*vsup)

* PUMP NET CHARGE OVER ITS CURRENT
let q_low = dv_l_3*(net_l_5-net_l_3)/(dv_l_5-dv_l_3)
let q_mid = dv_m_3*(net_m_5-net_m_3)/(dv_m_5-dv_m_3)
let q_high = dv_h_3*(net_h_5-net_h_3)/(dv_h_5-dv_h_3)
let pump_net_low_ps = q_low - net_l_3
let pump_net_ps = q_mid - net_m_3
let pump_net_high_ps = q_high - net_h_3

* FIGURES
let overlap_ps = on_m_3
let pfd_gain = (net_m_4-net_m_3)/5
let spe_parts_ps = abs(pfd_net_ps + pump_net_ps + skew_ps)
let spe_parts_low_ps = abs(pfd_net_ps + pump_net_low_ps + skew_ps)
let spe_parts_high_ps = abs(pfd_net_ps + pump_net_high_ps + skew_ps)
let spe_parts_range_ps = max(spe_parts_ps, max(spe_parts_low_ps, spe_parts_high_ps))
print pfd_net_ps pump_net_ps pump_net_low_ps pump_net_high_ps skew_ps
print spe_parts_ps spe_parts_low_ps spe_parts_high_ps spe_parts_range_ps
print overlap_ps pfd_gain full_pulses false_edges
.endc

.end
