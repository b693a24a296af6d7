Hilat bias rail noise at the lock point, as delay of tap7
.include ../circuits/vcdl.spice
.include ../circuits/wires.spice

* SUPPLY, CONTROL, BAND
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vlock}
Vb0 b0 0 {vdd*band0}
Vb1 b1 0 {vdd*band1}

* BIAS AND ITS LOADS
* the line is held static, so its cells load vbn and vbp with their gates but switch nothing
Xbias vctrl vbn vbp vdd 0 rbias
Xwb vbn vbp 0 wire_bias
Xline vdd 0 o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n
+ vbn vbp b0 b1 vdd 0 vcdl
Xpump 0 vdd 0 vdd vctrl vbn vdd 0 b0 b1 cp

* DELAY OF TAP7
* the two gains are tap7's delay per volt on each rail from the line run, in ps/V, so the output
* noise is in ps/sqrt(Hz) and the correlation of the two rails is kept
Edelay delay 0 poly(2) vbn 0 vbp 0 0 {delay_per_vbn} {delay_per_vbp}
* noise input only, no path to the output
Vinput input 0 dc 0 ac 1

.control
set numdgt=8
noise v(delay) Vinput dec 10 1k 10g
setplot previous
wrdata noise_rbias onoise_spectrum
rusage time
.endc
.end
