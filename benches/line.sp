hilat delay line, one band at one drive frequency
* hilat/line.py runs this deck. It puts the kit header and the leaf blocks after this line, and writes
* line_parameters.spice into the run folder: supply, temperature, band bits, drive frequency, and the
* list of vctrl levels. vmon's trips come from line_trips.sp.
.include ../circuits/vcdl.spice
.include ../circuits/wires.spice
.include line_parameters.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {supply}
vref refsrc 0 pulse(0 {supply} 0 80p 80p {0.5/fref-80p} {1/fref})
rref refsrc refclk 50

* CONTROL AND BAND
vctrl vctrl 0 0.6
vb0 b0 0 {supply*bit0}
vb1 b1 0 {supply*bit1}

* LINE AND ITS BIAS
Xrx refclk rxp rxn vdd 0 rx
Xbias vctrl vbn vbp vdd 0 rbias
Xwb vbn vbp 0 wire_bias
Xline rxp rxn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n vbn vbp b0 b1 vdd 0 vcdl
Xvm vctrl vfast vslow vdd 0 vmon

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
option temp=$&run_temp
* the direct iteration never converges on this deck, so each operating point goes straight to gmin stepping
option noopiter

* ONE TRANSIENT A LEVEL
* each from its own operating point, so no bias settling enters the delay, and only the nodes that
* are written out are kept
save v(mon0) v(mon1) v(mon2) v(mon3) v(mon4) v(mon5) v(mon6) v(mon7) v(mon8) v(vfast) v(vslow)
foreach level $levels
  alter vctrl dc = $level
  tran $&tstep $&tstop
  wrdata b{$band}_{$level} v(mon0) v(mon1) v(mon2) v(mon3) v(mon4) v(mon5) v(mon6) v(mon7) v(mon8) v(vfast) v(vslow)
  destroy all
end
.endc
.end
