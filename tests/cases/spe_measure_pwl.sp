Known-answer deck for the spe bench's measurements, PWL sources only
.param vdd=1.2
.param ends=1
.csparam ends={ends}
Vhalf half 0 {vdd/2}

* MONITOR PATHS
* mon0 rises at 9.2000 ns and mon8 at 9.2035 ns, so the skew is 3.5 ps
Vmon0 mon0 0 pwl(0 0 9.18n 0 9.22n {vdd})
Vmon8 mon8 0 pwl(0 0 9.1835n 0 9.2235n {vdd})

* DETECTOR OF THE MONITOR PATHS
* up on from 9.500 to 9.900 ns and dn from 9.502 to 9.896 ns: 6 ps more up, so pfd_net_ps = 2.5
Vupa upa 0 pwl(0 0 9.48n 0 9.52n {vdd} 9.88n {vdd} 9.92n 0)
Vupba upba 0 pwl(0 {vdd} 9.48n {vdd} 9.52n 0 9.88n 0 9.92n {vdd})
Vdna dna 0 pwl(0 0 9.482n 0 9.522n {vdd} 9.876n {vdd} 9.916n 0)
Vdnba dnba 0 pwl(0 {vdd} 9.482n {vdd} 9.522n 0 9.876n 0 9.916n {vdd})

* PUMP SETS
* Pulses cross at 6.5, 8.5 and 10.5 ns for their widths (ps). The loop capacitor steps by dv (volts)
* in each cycle and is read at 6.3, 8.3, 10.3 and 12.3 ns.
.subckt pulse_pair p pb on=0 width=0
Vp p 0 pwl(0 0 {on-20p} 0 {on+20p} {vdd} {on+width-20p} {vdd} {on+width+20p} 0)
Vpb pb 0 pwl(0 {vdd} {on-20p} {vdd} {on+20p} 0 {on+width-20p} 0 {on+width+20p} {vdd})
.ends pulse_pair

.subckt pump_set vc u3=300 u4=300 u5=300 d3=300 d4=300 d5=300 vc0=0.5 dv3=0 dv4=0 dv5=0
Xup3 u3p u3pb pulse_pair on=6.5n width={u3*1p}
Xup4 u4p u4pb pulse_pair on=8.5n width={u4*1p}
Xup5 u5p u5pb pulse_pair on=10.5n width={u5*1p}
Xdn3 d3p d3pb pulse_pair on=6.5n width={d3*1p}
Xdn4 d4p d4pb pulse_pair on=8.5n width={d4*1p}
Xdn5 d5p d5pb pulse_pair on=10.5n width={d5*1p}
* the three cycles' pulses summed on one node each
Bup up 0 v = v(u3p) + v(u4p) + v(u5p)
Bupb upb 0 v = v(u3pb) + v(u4pb) + v(u5pb) - 2*vdd
Bdn dn 0 v = v(d3p) + v(d4p) + v(d5p)
Bdnb dnb 0 v = v(d3pb) + v(d4pb) + v(d5pb) - 2*vdd
Vvc vc 0 pwl(0 {vc0} 6.99n {vc0} 7.01n {vc0+dv3} 8.99n {vc0+dv3} 9.01n {vc0+dv3+dv4}
+ 10.99n {vc0+dv3+dv4} 11.01n {vc0+dv3+dv4+dv5})
.ends pump_set

* DETECTOR OF THE MIDDLE SET
* fb's late edge crosses at 13.85 ns; reset is high from 13.95 to 14.20 ns, resetb low from 13.97
* to 14.25 ns, and arm dips and is back at 80 percent of vdd at 14.30 ns
.subckt detector reset_on=13.95n reset_off=14.20n arm_min=0.6 arm_back=14.30n
Vreset reset 0 pwl(0 0 {reset_on-20p} 0 {reset_on+20p} {vdd} {reset_off-20p} {vdd} {reset_off+20p} 0)
Vresetb resetb 0 pwl(0 {vdd} 13.95n {vdd} 13.99n 0 14.23n 0 14.27n {vdd})
Varmu armu 0 pwl(0 {vdd} 13.98n {vdd} 14.0n {arm_min*vdd} {arm_back-50p} {arm_min*vdd} {arm_back+50p} {vdd})
.ends detector

.subckt middle_set vc
Xpump vc pump_set u3=301 u4=306 u5=700 d3=300 d4=300 d5=300 vc0=0.575 dv3=0.25m dv4=1m dv5=40.25m
Xpfd detector
Bup up 0 v = v(xpump.up)
Bupb upb 0 v = v(xpump.upb)
Bdn dn 0 v = v(xpump.dn)
Bdnb dnb 0 v = v(xpump.dnb)
.ends middle_set

Xsetm vcm middle_set
Vfbm fbm 0 pwl(0 0 13.83n 0 13.87n {vdd})
.if (ends == 1)
Xsetl vcl pump_set u3=300 u4=305 u5=700 d3=302 d4=302 d5=302 vc0=0.33 dv3=-0.1m dv4=1m dv5=39.9m
Xseth vch pump_set u3=300 u4=305 u5=700 d3=300 d4=300 d5=300 vc0=0.79 dv3=0.5m dv4=1m dv5=40.5m
.endif

.control
tran 2p 15.6n
.endc

.include ../../benches/spe_measure.inc

.end
