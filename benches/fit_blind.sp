hilat fit: the detector's blind time after a comparison

* SUPPLY AND BAND
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
varm armlevel 0 {0.8*vdd}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}

* DETECTOR INPUTS
* Two comparisons, each with the early input 600 ps ahead of the later one. In the first ref leads,
* in the second fb. The early input is high for 500 ps, so it is low again before the later edge,
* as it is when a new edge of that input can come soon after a comparison, and its arm recovers as
* soon as the reset lets it. rst falls with both inputs low and the first edges come after it.
vrefsrc refsrc 0 pwl(0 0 2.5n 0 2.58n {vdd} 3.0n {vdd} 3.08n 0 7.1n 0 7.18n {vdd} 7.6n {vdd} 7.68n 0)
vfbsrc fbsrc 0 pwl(0 0 3.1n 0 3.18n {vdd} 3.6n {vdd} 3.68n 0 6.5n 0 6.58n {vdd} 7.0n {vdd} 7.08n 0)
rref refsrc refin 50
rfb fbsrc fbin 50
vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.88n 0)

* EDGE DRIVER
* the monitor buffer's output stage, which drives both detector inputs in the top
.subckt edge_driver in out vdd vss
XM1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u
XM2 mid in vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM3 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u
XM4 out mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u
.ends edge_driver

Xer refin ref vdd 0 edge_driver
Xef fbin fb vdd 0 edge_driver
Cwr ref 0 4f
Cwf fb 0 4f

* DETECTOR WITH ITS PUMP, LOOP FILTER AND BIAS
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vbn vdd 0 b0 b1 cp
Xlf vctrl 0 lf
Xbias vctrl vbn vbp vdd 0 rbias
.ic v(vctrl)={vcap}

.control
set numdgt=12
save v(half) v(armlevel) v(ref) v(fb) v(up) v(dn) v(xpfd.reset) v(xpfd.armu) v(xpfd.armd)
tran 5p 9.6n
let vhalf = v(half)[0]
let vsup = 2*vhalf

* FIRST COMPARISON, REF EARLY
let later_a = -1
let reset_a = -1
let arm_a = -1
let armlow_a = vsup
let up_a = 0
meas tran later_a when v(fb)=v(half) rise=1 from=2.9n
meas tran up_a max v(up) from=2.5n to=3.6n
meas tran armlow_a min v(xpfd.armu) from=3.1n to=4.6n
meas tran reset_a when v(xpfd.reset)=v(half) fall=1 from=$&later_a
meas tran arm_a when v(xpfd.armu)=v(armlevel) rise=1 from=$&reset_a

* SECOND COMPARISON, FB EARLY
let later_b = -1
let reset_b = -1
let arm_b = -1
let armlow_b = vsup
let dn_b = 0
meas tran later_b when v(ref)=v(half) rise=1 from=6.9n
meas tran dn_b max v(dn) from=6.5n to=7.6n
meas tran armlow_b min v(xpfd.armd) from=7.1n to=8.6n
meas tran reset_b when v(xpfd.reset)=v(half) fall=1 from=$&later_b
meas tran arm_b when v(xpfd.armd)=v(armlevel) rise=1 from=$&reset_b

* CHECKS
* each comparison must open its pulse and pull the early input's arm down, or the times below
* would belong to no reset
if (later_a < 0) | (reset_a < 0) | (arm_a < 0) | (later_b < 0) | (reset_b < 0) | (arm_b < 0)
  echo "blind time edges not measured"
  quit 1
end
if (up_a < vhalf) | (dn_b < vhalf)
  echo "a comparison opened no pulse"
  quit 1
end
if (armlow_a > vhalf) | (armlow_b > vhalf)
  echo "the reset did not pull an arm down"
  quit 1
end

* FIGURES
* blind time: from the later edge until both the reset has ended and the early input's arm is back
let reset_end = max(reset_a - later_a, reset_b - later_b)
let arm_back = max(arm_a - later_a, arm_b - later_b)
let blind = max(reset_end, arm_back)
echo "reset_end = $&reset_end"
echo "arm_back = $&arm_back"
echo "blind = $&blind"
.endc
.end
