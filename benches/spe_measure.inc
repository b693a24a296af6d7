.control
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

* PUMP SETS
* The middle set always runs; the ends of the lock range run unless the deck leaves them out.
if ends > 0.5
  let sets = 3
else
  let sets = 1
end

* NO EDGE AFTER RESET WITH BOTH INPUTS HIGH
* a failed max would leave the vector undefined, which stops the run at the sum below
meas tran first_m_up max v(xsetm.up) from=0.1n to=2.3n
meas tran first_m_dn max v(xsetm.dn) from=0.1n to=2.3n
let false_edges = (first_m_up gt vhalf) + (first_m_dn gt vhalf)
if sets > 1
  meas tran first_l_up max v(xsetl.up) from=0.1n to=2.3n
  meas tran first_l_dn max v(xsetl.dn) from=0.1n to=2.3n
  meas tran first_h_up max v(xseth.up) from=0.1n to=2.3n
  meas tran first_h_dn max v(xseth.dn) from=0.1n to=2.3n
  let false_edges = false_edges + (first_l_up gt vhalf) + (first_l_dn gt vhalf)
  let false_edges = false_edges + (first_h_up gt vhalf) + (first_h_dn gt vhalf)
end

* CYCLES 3 TO 5
* The net charge is read from the loop capacitor between quiet instants, and divided by the charge
* that the extra 400 ps of up in cycle 5 adds, so neither the capacitor's corner value nor an ammeter
* in series with it enters.
let index = 0
while index < sets
  set pset = m
  if index = 1
    set pset = l
  end
  if index = 2
    set pset = h
  end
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
    meas tran vc_start find v(vc{$pset}) at=$&t_start
    meas tran vc_end find v(vc{$pset}) at=$&t_end
    meas tran up_on when v(xset{$pset}.up)=v(xset{$pset}.upb) rise=1 from=$&t_start
    meas tran up_off when v(xset{$pset}.up)=v(xset{$pset}.upb) fall=1 from=$&t_start
    meas tran dn_on when v(xset{$pset}.dn)=v(xset{$pset}.dnb) rise=1 from=$&t_start
    meas tran dn_off when v(xset{$pset}.dn)=v(xset{$pset}.dnb) fall=1 from=$&t_start
    if (vc_start < 0) | (vc_end < 0) | (up_on < 0) | (up_off < 0) | (dn_on < 0) | (dn_off < 0)
      echo "pump set $pset, cycle $&k not measured"
      quit 1
    end
    if (up_off > t_end) | (dn_off > t_end)
      echo "pump set $pset, cycle $&k: a pulse runs past the cycle"
      quit 1
    end
    let dv_{$pset}_$&k = vc_end - vc_start
    let net_{$pset}_$&k = ((up_off-up_on)-(dn_off-dn_on))*1e12
    let on_{$pset}_$&k = (dn_off-dn_on)*1e12
    let k = k + 1
  end
  let index = index + 1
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

* DETECTOR BLIND TIME
* Cycle 6 of the middle set: fb rises 1.3 ns after ref, when ref is already low. An edge of ref is
* lost until the reset is back below half and ref's arm is above 80 percent of vdd. Until resetb is
* high as well, an edge is taken a little late (ready_ps). Each time starts on the failing side, one
* second away.
let late_edge = -1
meas tran late_edge when v(fbm)=v(half) rise=1 from=13.5n
if late_edge < 0
  echo "late fb edge not measured"
  quit 1
end
let reset_on = -1
let reset_end = 1
let resetb_end = 1
let arm_back = 1
meas tran reset_on when v(xsetm.xpfd.reset)=v(half) rise=1 from=$&late_edge
if reset_on < 0
  echo "no reset after the late fb edge"
  quit 1
end
meas tran reset_end when v(xsetm.xpfd.reset)=v(half) fall=1 from=$&reset_on
meas tran resetb_end when v(xsetm.xpfd.resetb)=v(half) rise=1 from=$&reset_on
let arm_low = -1
meas tran arm_low min v(xsetm.xpfd.armu) from=$&late_edge to=15.6n
let arm_level = 0.8*vsup
if arm_low < arm_level
  meas tran arm_back when v(xsetm.xpfd.armu)=arm_level rise=1 from=$&late_edge
else
  let arm_back = late_edge
end
let blind_ps = (max(reset_end, arm_back) - late_edge)*1e12
let ready_ps = (max(resetb_end, arm_back) - late_edge)*1e12
let reset_end_ps = (reset_end - late_edge)*1e12
let arm_back_ps = (arm_back - late_edge)*1e12

* PUMP NET CHARGE OVER ITS CURRENT
let q_mid = dv_m_3*(net_m_5-net_m_3)/(dv_m_5-dv_m_3)
let pump_net_ps = q_mid - net_m_3

* FIGURES
let overlap_ps = on_m_3
let pfd_gain = (net_m_4-net_m_3)/5
let spe_sum_ps = pfd_net_ps + pump_net_ps + skew_ps
let spe_parts_ps = abs(spe_sum_ps)
print pfd_net_ps pump_net_ps skew_ps spe_sum_ps spe_parts_ps
print overlap_ps pfd_gain full_pulses false_edges
print blind_ps ready_ps reset_end_ps arm_back_ps

if sets > 1
  let q_low = dv_l_3*(net_l_5-net_l_3)/(dv_l_5-dv_l_3)
  let q_high = dv_h_3*(net_h_5-net_h_3)/(dv_h_5-dv_h_3)
  let pump_net_low_ps = q_low - net_l_3
  let pump_net_high_ps = q_high - net_h_3
  let spe_parts_low_ps = abs(pfd_net_ps + pump_net_low_ps + skew_ps)
  let spe_parts_high_ps = abs(pfd_net_ps + pump_net_high_ps + skew_ps)
  let spe_parts_range_ps = max(spe_parts_ps, max(spe_parts_low_ps, spe_parts_high_ps))
  print pump_net_low_ps pump_net_high_ps spe_parts_low_ps spe_parts_high_ps spe_parts_range_ps
end
.endc
