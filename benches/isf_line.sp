* Hilat line under test for the sensitivity decks, included by isf_nominal.sp and isf_kicks.sp

.include ../circuits/vcdl.spice
.include ../circuits/wires.spice

* ONE CELL OUTPUT PAIR WITH EVERY IP LOAD
.subckt isf_taps p n tap vdd vss
Xtb p n tap vdd vss tapbuf
Xmb p n mon vdd vss monbuf
Xib p n ibp ibn vdd vss ibuf
Xw p n vss wire_pair
Ct tap vss 20f
Xwt tap vss wire_tap
.ends isf_taps

* RECEIVER, BIAS AND LINE
* o3, o4, o8, ref0, tap7 and the bias rails are brought out for the kicks and the noise bias points
.subckt isf_line refsrc vctrl b0 b1 o3p o3n o4p o4n o8p o8n ref0 tap7 vbn vbp vdd vss
Rref refsrc refclk 50
Xrx refclk rxp rxn vdd vss rx
Xbias vctrl vbn vbp vdd vss rbias
Xwb vbn vbp vss wire_bias
Xline rxp rxn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n
+ vbn vbp b0 b1 vdd vss vcdl
Xt0 o0p o0n ref0 vdd vss isf_taps
Xt1 o1p o1n tap0 vdd vss isf_taps
Xt2 o2p o2n tap1 vdd vss isf_taps
Xt3 o3p o3n tap2 vdd vss isf_taps
Xt4 o4p o4n tap3 vdd vss isf_taps
Xt5 o5p o5n tap4 vdd vss isf_taps
Xt6 o6p o6n tap5 vdd vss isf_taps
Xt7 o7p o7n tap6 vdd vss isf_taps
Xt8 o8p o8n tap7 vdd vss isf_taps
.ends isf_line
