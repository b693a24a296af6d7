Hilat charge pump noise into vctrl at the lock point
.include ../circuits/vcdl.spice
.include ../circuits/wires.spice

* SUPPLY, CONTROL, BAND
Vdd vdd 0 {vdd}
Vb0 b0 0 {vdd*band0}
Vb1 b1 0 {vdd*band1}

* PUMP UNDER TEST
* vctrl is held at the lock level, so the current into Vhold is the pump's own noise current
Vhold vctrl 0 {vlock}
Hsense pump 0 Vhold 1
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xpump up upb dn dnb vctrl vbn vdd 0 b0 b1 cp

* BIAS AND ITS LOADS
Xbias vctrl vbn vbp vdd 0 rbias
Xwb vbn vbp 0 wire_bias
Xline vdd 0 o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n
+ vbn vbp b0 b1 vdd 0 vcdl

* DETECTOR AT ZERO PHASE ERROR
* both inputs come from one source, so up and dn last only as long as the reset path. A second
* pump on its own held node loads the detector outputs.
Vclock clock 0 pulse(0 {vdd} {0.25/fref} 50p 50p {0.5/fref-50p} {1/fref})
Rref clock ref 50
Rfb clock fb 50
Xpfd ref fb 0 pup pupb pdn pdnb vdd 0 pfd
Vload load 0 {vlock}
Xload pup pupb pdn pdnb load vbn vdd 0 b0 b1 cp

* noise input only, no path to the output
Vinput input 0 dc 0 ac 1

.csparam period={1/fref}
.csparam supply={vdd}
.control
set numdgt=8
* Every operating point here fails both kinds of gmin stepping before source stepping finds it,
* so source stepping is taken at once. That cuts the deck from about 70 s to 12 s at the slow corner.
option noopiter gminsteps=0

* PULSE WIDTH
let half = supply/2
let stop = 4.5*period
let tmax = period/100
tran $&tmax $&stop 0 $&tmax
* each width runs from the third rise to the next fall, because a start-up glitch can add a fall
meas tran up_rise when v(pup)=$&half rise=3
meas tran dn_rise when v(pdn)=$&half rise=3
meas tran up_fall when v(pup)=$&half fall=1 from=$&up_rise
meas tran dn_fall when v(pdn)=$&half fall=1 from=$&dn_rise
let pulse_up_ps = (up_fall-up_rise)*1e12
let pulse_dn_ps = (dn_fall-dn_rise)*1e12
print pulse_up_ps pulse_dn_ps

* PUMP CURRENT
alter Vup dc = $&supply
alter Vupb dc = 0
op
let icp_up_ua = i(Vhold)*1e6
print icp_up_ua
alter Vup dc = 0
alter Vupb dc = $&supply
alter Vdn dc = $&supply
alter Vdnb dc = 0
op
let icp_dn_ua = -i(Vhold)*1e6
print icp_dn_ua

* NOISE, BOTH SWITCHES ON
alter Vup dc = $&supply
alter Vupb dc = 0
noise v(pump) Vinput dec 10 1k 10g
setplot previous
wrdata noise_pump_on onoise_spectrum
setplot const

* NOISE, IDLE
alter Vup dc = 0
alter Vupb dc = $&supply
alter Vdn dc = 0
alter Vdnb dc = $&supply
noise v(pump) Vinput dec 10 1k 10g
setplot previous
wrdata noise_pump_idle onoise_spectrum
rusage time
.endc
.end
