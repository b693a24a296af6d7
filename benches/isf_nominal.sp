Hilat line at its lock point, nominal waveforms and bias sensitivity
.include isf_line.sp

* SUPPLY, REFERENCE, CONTROL
Vdd vdd 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} 0 80p 80p {0.5/fref-80p} {1/fref})
Vctrl vctrl 0 {vlock}
Vb0 b0 0 {vdd*band0}
Vb1 b1 0 {vdd*band1}

* THREE COPIES
* the second and third carry a small DC current into vbn or vbp from the operating point on,
* so their tap7 edges against the first give the delay per volt of each rail on one time grid
Xref refsrc vctrl b0 b1 r3p r3n r4p r4n r8p r8n rref0 rtap rbn rbp vdd 0 isf_line
Xbn refsrc vctrl b0 b1 n3p n3n n4p n4n n8p n8n nref0 ntap nbn nbp vdd 0 isf_line
Xbp refsrc vctrl b0 b1 p3p p3n p4p p4n p8p p8n pref0 ptap pbn pbp vdd 0 isf_line
Ibn 0 nbn {inject_bn}
Ibp 0 pbp {inject_bp}

.csparam period={1/fref}
.csparam cycles={cycles}
.csparam steps={steps}
.control
set numdgt=12
let tmax = period/steps
let stop = cycles*period
save v(refsrc) v(rref0) v(r3p) v(r3n) v(r4p) v(r4n) v(r8p) v(r8n) v(rtap) v(rbn) v(rbp) v(ntap) v(nbn) v(nbp) v(ptap) v(pbn) v(pbp)
tran $&tmax $&stop 0 $&tmax
wrdata isf_nominal v(refsrc) v(rref0) v(r3p) v(r3n) v(r4p) v(r4n) v(r8p) v(r8n) v(rtap) v(rbn) v(rbp) v(ntap) v(nbn) v(nbp) v(ptap) v(pbn) v(pbp)
rusage time
.endc
.end
