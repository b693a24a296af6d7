.subckt hilat refclk rst_n start_req arm band0 band1 c0 c1 c2 c3 c4 c5 c6 c7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ref0 iphase clk_div
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 slow vfast vslow start vdd vss

* RECEIVER AND LINE
Xrx refclk rxp rxn vdd vss rx
Xline rxp rxn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n vbn vbp band0 band1 vdd vss vcdl
Xbias vctrl vbn vbp vdd vss rbias

* TAP BUFFERS
* ref0 and the spare on cell9 drive dummy receivers, so they match the taps' 20 fF loads
Xtb0 o0p o0n ref0 vdd vss tapbuf
Xtb1 o1p o1n tap0 vdd vss tapbuf
Xtb2 o2p o2n tap1 vdd vss tapbuf
Xtb3 o3p o3n tap2 vdd vss tapbuf
Xtb4 o4p o4n tap3 vdd vss tapbuf
Xtb5 o5p o5n tap4 vdd vss tapbuf
Xtb6 o6p o6n tap5 vdd vss tapbuf
Xtb7 o7p o7n tap6 vdd vss tapbuf
Xtb8 o8p o8n tap7 vdd vss tapbuf
Xtb9 o9p o9n tap9 vdd vss tapbuf
* MIM dummies, top plate on the output: 1.5 fF/um2 x 12.96 um2 + 0.04 fF/um x 14.4 um = 20.0 fF at typical;
* the kit's capacitor corners make them 22.0 fF at slow and 18.1 fF at fast
XCref0 ref0 vss cap_cmim w=3.6u l=3.6u
XCtap9 tap9 vss cap_cmim w=3.6u l=3.6u

* MONITOR BUFFERS
Xmb0 o0p o0n mon0 vdd vss monbuf
Xmb1 o1p o1n mon1 vdd vss monbuf
Xmb2 o2p o2n mon2 vdd vss monbuf
Xmb3 o3p o3n mon3 vdd vss monbuf
Xmb4 o4p o4n mon4 vdd vss monbuf
Xmb5 o5p o5n mon5 vdd vss monbuf
Xmb6 o6p o6n mon6 vdd vss monbuf
Xmb7 o7p o7n mon7 vdd vss monbuf
Xmb8 o8p o8n mon8 vdd vss monbuf
Xmb9 o9p o9n mon9 vdd vss monbuf

* INTERPOLATOR INPUT BUFFERS
* only cell4 and cell5 feed the interpolator; every other cell drives an identical dummy
Xib0 o0p o0n ib0p ib0n vdd vss ibuf
Xib1 o1p o1n ib1p ib1n vdd vss ibuf
Xib2 o2p o2n ib2p ib2n vdd vss ibuf
Xib3 o3p o3n ib3p ib3n vdd vss ibuf
Xib4 o4p o4n iap ian vdd vss ibuf
Xib5 o5p o5n ibp ibn vdd vss ibuf
Xib6 o6p o6n ib6p ib6n vdd vss ibuf
Xib7 o7p o7n ib7p ib7n vdd vss ibuf
Xib8 o8p o8n ib8p ib8n vdd vss ibuf
Xib9 o9p o9n ib9p ib9n vdd vss ibuf

* NEXT CELL INPUT
* Two gates of the dcell input pair, as MOS capacitors to vss, stand in for the cell that cell9 lacks.
* They hold cell9's delay within 0.5 percent of cell8's at every corner, at no current.
XMn9p vss o9p vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMn9n vss o9n vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* INTERPOLATOR
Xint iap ian ibp ibn c0 c1 c2 c3 c4 c5 c6 c7 iop ion vdd vss interp
Xtbi iop ion iphase vdd vss tapbuf

* DETECTOR AND PUMP
Xpfd mon0 mon8 start up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctrl vbn vdd vss band0 band1 cp
Xlf vctrl vss lf

* LOGIC CLOCK
* the dummy on mon8 keeps its load equal to mon0's, so the detector sees matched edges
Xcb0 mon0 clk vdd vss clkbuf
Xcb8 mon8 clk8 vdd vss clkbuf

* MON9 LOADS
* In bands 1 to 3 the comparator races mon9 against mon0, so mon9 carries mon0's detector input,
* clock buffer and flop pin as dummies. Without them mon9 leads and the threshold moved 45 ps toward
* fast at typical.
* The dummy detector is held in reset, as the real one is while the comparator runs.
Xpfd9 mon9 vss vdd up9 upb9 dn9 dnb9 vdd vss pfd
Xcb9 mon9 clk9 vdd vss clkbuf
Xsd9 dum9 dum9n clk9 mon9 rst_n vdd vss sg13g2_dfrbp_1

* SAMPLERS
* mon0 carries a dummy flop pin equal to mon8's sampler pin
Xs0 smp0 smp0n clk mon1 rst_n vdd vss sg13g2_dfrbp_1
Xs1 smp1 smp1n clk mon2 rst_n vdd vss sg13g2_dfrbp_1
Xs2 smp2 smp2n clk mon3 rst_n vdd vss sg13g2_dfrbp_1
Xs3 smp3 smp3n clk mon4 rst_n vdd vss sg13g2_dfrbp_1
Xs4 smp4 smp4n clk mon5 rst_n vdd vss sg13g2_dfrbp_1
Xs5 smp5 smp5n clk mon6 rst_n vdd vss sg13g2_dfrbp_1
Xs6 smp6 smp6n clk mon7 rst_n vdd vss sg13g2_dfrbp_1
Xs7 smp7 smp7n clk mon8 rst_n vdd vss sg13g2_dfrbp_1
Xsd0 dum0 dum0n clk mon0 rst_n vdd vss sg13g2_dfrbp_1

* COMPARATOR PINS ON MON8
* The comparator has two flop clock pins on mon0 and one on mon8, its band 0 racing flop. This held
* pin is the second, so the detector's inputs carry equal loads.
Xpd8a pd8a pd8an mon8 vss vss vdd vss sg13g2_dfrbp_1

* PERIOD COMPARATOR, CLAMP, MONITOR, DIVIDER
Xpc arm mon0 mon4 mon8 mon9 band0 band1 slow vdd vss pcmp
Xcl vctrl clk start_req rst_n start vdd vss clamp
Xvm vctrl vfast vslow vdd vss vmon
Xdiv clk clk_div vdd vss div4

* WIRE LOADS
Xw0 o0p o0n vss wire_pair
Xw1 o1p o1n vss wire_pair
Xw2 o2p o2n vss wire_pair
Xw3 o3p o3n vss wire_pair
Xw4 o4p o4n vss wire_pair
Xw5 o5p o5n vss wire_pair
Xw6 o6p o6n vss wire_pair
Xw7 o7p o7n vss wire_pair
Xw8 o8p o8n vss wire_pair
Xw9 o9p o9n vss wire_pair
Xwt0 tap0 vss wire_tap
Xwt1 tap1 vss wire_tap
Xwt2 tap2 vss wire_tap
Xwt3 tap3 vss wire_tap
Xwt4 tap4 vss wire_tap
Xwt5 tap5 vss wire_tap
Xwt6 tap6 vss wire_tap
Xwt7 tap7 vss wire_tap
Xwtr ref0 vss wire_tap
Xwti iphase vss wire_tap
Xwm0 mon0 vss wire_mon
Xwm8 mon8 vss wire_mon
Xwm9 mon9 vss wire_mon
Xwc clk vss wire_clk
Xwc8 clk8 vss wire_clk
Xwc9 clk9 vss wire_clk
Xwb vbn vbp vss wire_bias

* DECOUPLING
* about 15 pF of MIM across the supply holds the divider's and buffers' current steps under 1 ohm of feed
XCd1 vdd vss cap_cmim w=50u l=50u
XCd2 vdd vss cap_cmim w=50u l=50u
XCd3 vdd vss cap_cmim w=50u l=50u
XCd4 vdd vss cap_cmim w=50u l=50u

.ends hilat
