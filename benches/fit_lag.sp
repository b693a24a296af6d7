hilat fit: line delay cycle by cycle after a small vctrl step and two phase steps of refclk

.include ../circuits/vcdl.spice
.include ../circuits/wires.spice

.csparam tstep={1/fref/50}
.csparam tstop={(settle + cycles + phase_gap + phase_cycles + 0.9)/fref}
.csparam step={step}

* SUPPLY AND REFERENCE
* Once the vctrl step has settled, refclk takes a phase step of T/8 with vctrl held, and phase_gap
* cycles later one of T/16 more. The switch-overs fall where every copy is low.
vdd vdd 0 {vdd}
vrefa refa 0 pulse(0 {vdd} 0 80p 80p {0.5/fref-80p} {1/fref})
vrefb refb 0 pulse(0 {vdd} {0.125/fref} 80p 80p {0.5/fref-80p} {1/fref})
vrefc refc 0 pulse(0 {vdd} {0.1875/fref} 80p 80p {0.5/fref-80p} {1/fref})
bref refsrc 0 v = time < {(settle + cycles - 0.1)/fref} ? v(refa) :
+ time < {(settle + cycles + phase_gap - 0.1)/fref} ? v(refb) : v(refc)
rref refsrc refclk 50

* CONTROL AND BAND
* The step comes a quarter period after a reference edge, near where mon0 crosses and a pump
* pulse ends in the loop. The replica trim loop rings for tens of cycles once the line starts to
* switch, so the step waits that long and the fit takes what is left of the ringing.
vbase vbase 0 {vbase}
vstep vctrl vbase pwl(0 0 {(settle + 0.25)/fref} 0 {(settle + 0.25)/fref + 20p} {step})
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}

* LINE AND ITS BIAS
* the idle pump loads vbn as in the top
Xrx refclk rxp rxn vdd 0 rx
Xbias vctrl vbn vbp vdd 0 rbias
Xwb vbn vbp 0 wire_bias
Xline rxp rxn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n vbn vbp b0 b1 vdd 0 vcdl
Xcp 0 vdd 0 vdd vctrl vbn vdd 0 b0 b1 cp

* IP LOADS ON EVERY CELL OUTPUT
Xtb0 o0p o0n tap0 vdd 0 tapbuf
Xmb0 o0p o0n mon0 vdd 0 monbuf
Xib0 o0p o0n ib0p ib0n vdd 0 ibuf
Xw0 o0p o0n 0 wire_pair
Ct0 tap0 0 20f
Xtb1 o1p o1n tap1 vdd 0 tapbuf
Xmb1 o1p o1n mon1 vdd 0 monbuf
Xib1 o1p o1n ib1p ib1n vdd 0 ibuf
Xw1 o1p o1n 0 wire_pair
Ct1 tap1 0 20f
Xtb2 o2p o2n tap2 vdd 0 tapbuf
Xmb2 o2p o2n mon2 vdd 0 monbuf
Xib2 o2p o2n ib2p ib2n vdd 0 ibuf
Xw2 o2p o2n 0 wire_pair
Ct2 tap2 0 20f
Xtb3 o3p o3n tap3 vdd 0 tapbuf
Xmb3 o3p o3n mon3 vdd 0 monbuf
Xib3 o3p o3n ib3p ib3n vdd 0 ibuf
Xw3 o3p o3n 0 wire_pair
Ct3 tap3 0 20f
Xtb4 o4p o4n tap4 vdd 0 tapbuf
Xmb4 o4p o4n mon4 vdd 0 monbuf
Xib4 o4p o4n ib4p ib4n vdd 0 ibuf
Xw4 o4p o4n 0 wire_pair
Ct4 tap4 0 20f
Xtb5 o5p o5n tap5 vdd 0 tapbuf
Xmb5 o5p o5n mon5 vdd 0 monbuf
Xib5 o5p o5n ib5p ib5n vdd 0 ibuf
Xw5 o5p o5n 0 wire_pair
Ct5 tap5 0 20f
Xtb6 o6p o6n tap6 vdd 0 tapbuf
Xmb6 o6p o6n mon6 vdd 0 monbuf
Xib6 o6p o6n ib6p ib6n vdd 0 ibuf
Xw6 o6p o6n 0 wire_pair
Ct6 tap6 0 20f
Xtb7 o7p o7n tap7 vdd 0 tapbuf
Xmb7 o7p o7n mon7 vdd 0 monbuf
Xib7 o7p o7n ib7p ib7n vdd 0 ibuf
Xw7 o7p o7n 0 wire_pair
Ct7 tap7 0 20f
Xtb8 o8p o8n tap8 vdd 0 tapbuf
Xmb8 o8p o8n mon8 vdd 0 monbuf
Xib8 o8p o8n ib8p ib8n vdd 0 ibuf
Xw8 o8p o8n 0 wire_pair
Ct8 tap8 0 20f

.control
set numdgt=12

* DELAYS
* Edges are read as zero crossings of the cell pairs. The monitor buffers' sharp edges at T/50
* scatter the delay by a few ps between runs, where the pairs agree with T/100 within 0.5 ps.
save v(vctrl) v(vbase) v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n) v(o6p) v(o6n) v(o7p) v(o7n) v(o8p) v(o8n)
tran $&tstep $&tstop
let stepped = v(vctrl)[length(time)-1] - v(vbase)[length(time)-1]
if abs(stepped - step) > 1e-6
  echo "vctrl did not step"
  quit 1
end
wrdata lag_pairs v(vctrl) v(o0p)-v(o0n) v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) v(o4p)-v(o4n) v(o5p)-v(o5n) v(o6p)-v(o6n) v(o7p)-v(o7n) v(o8p)-v(o8n)
let points = length(time)
echo "time_points = $&points"
.endc
.end
