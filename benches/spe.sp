Hilat static phase parts: detector, pump and monitor paths

* SUPPLY AND THRESHOLD
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* BAND
* band 0 has every pump finger on; in band 3 both switched groups sit idle, and their switches still toggle
.param band=0

* RANGE ENDS
* 1 runs the pump sets at the slow end and the clamp level beside the middle one
.param ends=1
.csparam ends={ends}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*floor(band/2)}

* IP LOADS ON A CELL OUTPUT PAIR
* the monitor buffers are placed with each cell below
.subckt cell_load p n b0 b1 vdd vss
Xbp p b0 b1 vdd vss bandcap
Xbn n b0 b1 vdd vss bandcap
Xtb p n tap vdd vss tapbuf
Xib p n ibp ibn vdd vss ibuf
* receiver and tap wire
Ct tap vss 26f
Cwp p vss 3f
Cwn n vss 3f
.ends cell_load

* EDGE DRIVER FOR THE PUMP SETS
* the monitor buffer's output stage, fed from a 50 ohm source
.subckt edge_driver in out vdd vss
XM1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u
XM2 mid in vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM3 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u
XM4 out mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u
.ends edge_driver

* DETECTOR AND PUMP AT ONE CONTROL VOLTAGE
.subckt pump_set ref fb rst vctrl b0 b1 vdd vss
Xpfd ref fb rst up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctrl vbn vdd vss b0 b1 cp
Xlf vctrl vss lf
Xbias vctrl vbn vbp vdd vss rbias
.ends pump_set

* MONITOR PATHS
* one cell output edge through two monitor buffers, loaded as mon0 and mon8 are in the top
Vref refsrc 0 pulse(0 {vdd} 0.3n 80p 80p 0.92n 2n)
Rref refsrc refclk 50
Xrx refclk rxp rxn vdd 0 rx
Xca rxp rxn ap an vbn vbp vdd 0 dcell
Xcx ap an xp xn vbn vbp vdd 0 dcell
Xcc xp xn cp cn vbn vbp vdd 0 dcell
Xla ap an b0 b1 vdd 0 cell_load
Xmba ap an mona vdd 0 monbuf
Cmona mona 0 10f
Xlx xp xn b0 b1 vdd 0 cell_load
Xlc cp cn b0 b1 vdd 0 cell_load
Xmbc cp cn monc vdd 0 monbuf
Cmonc monc 0 10f
Xmb0 xp xn mon0 vdd 0 monbuf
Xmb8 xp xn mon8 vdd 0 monbuf

* mon0: detector reference, clock buffer, the dummy sampler pin and two comparator clock pins
Cwm0 mon0 0 4f
Xcb0 mon0 clk vdd 0 clkbuf
Cwc clk 0 15f
Xsd0 dum0 dum0n clk mon0 vdd vdd 0 sg13g2_dfrbp_1
Xpstart pa1 pa1n mon0 0 0 vdd 0 sg13g2_dfrbp_1
Xpnext pa2 pa2n mon0 0 0 vdd 0 sg13g2_dfrbp_1

* mon8: detector feedback, the dummy clock buffer, its sampler pin, the comparator's band 0 clock pin
* and a held pin in place of its second one on mon0
Cwm8 mon8 0 4f
Xcb8 mon8 clk8 vdd 0 clkbuf
Cwc8 clk8 0 15f
Xs7 smp7 smp7n clk mon8 vdd vdd 0 sg13g2_dfrbp_1
Xpline pb1 pb1n mon8 0 0 vdd 0 sg13g2_dfrbp_1
Xpload pb2 pb2n mon8 0 0 vdd 0 sg13g2_dfrbp_1

* detector, pump and bias of the monitor paths, at the middle of the lock range
Vrsta rsta 0 pwl(0 {vdd} 2.2n {vdd} 2.28n 0)
Xpfda mon0 mon8 rsta upa upba dna dnba vdd 0 pfd
Xcpa upa upba dna dnba vca vbn vdd 0 b0 b1 cp
Xlfa vca 0 lf
Xbiasa vca vbn vbp vdd 0 rbias

* PUMP SETS
* Rising edges at 0.5 ns plus whole periods. rst falls at 0.8 ns with both inputs high, so the first
* cycle must show no pulse. Cycles 1 to 3 have no offset, cycle 4 has fb 5 ps late and cycle 5 has
* fb 400 ps late, which gives the pump current. In cycle 6 fb comes 1.3 ns late, after ref has fallen,
* which gives the detector's blind time.
Vpr prsrc 0 pwl(0 0 0.5n 0 0.58n {vdd} 1.5n {vdd} 1.58n 0
+ 2.5n 0 2.58n {vdd} 3.5n {vdd} 3.58n 0 4.5n 0 4.58n {vdd} 5.5n {vdd} 5.58n 0
+ 6.5n 0 6.58n {vdd} 7.5n {vdd} 7.58n 0 8.5n 0 8.58n {vdd} 9.5n {vdd} 9.58n 0
+ 10.5n 0 10.58n {vdd} 11.5n {vdd} 11.58n 0 12.5n 0 12.58n {vdd} 13.0n {vdd} 13.08n 0)
Vpf pfsrc 0 pwl(0 0 0.5n 0 0.58n {vdd} 1.5n {vdd} 1.58n 0
+ 2.5n 0 2.58n {vdd} 3.5n {vdd} 3.58n 0 4.5n 0 4.58n {vdd} 5.5n {vdd} 5.58n 0
+ 6.5n 0 6.58n {vdd} 7.5n {vdd} 7.58n 0 8.505n 0 8.585n {vdd} 9.5n {vdd} 9.58n 0
+ 10.9n 0 10.98n {vdd} 11.5n {vdd} 11.58n 0 13.8n 0 13.88n {vdd} 14.3n {vdd} 14.38n 0)
Rpr prsrc prin 50
Rpf pfsrc pfin 50
Vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.88n 0)

Xerm prin refm vdd 0 edge_driver
Xefm pfin fbm vdd 0 edge_driver
Xsetm refm fbm rst vcm b0 b1 vdd 0 pump_set

* the ends of the lock range, left out of the mismatch samples
.if (ends == 1)
Xerl prin refl vdd 0 edge_driver
Xefl pfin fbl vdd 0 edge_driver
Xsetl refl fbl rst vcl b0 b1 vdd 0 pump_set
Xerh prin refh vdd 0 edge_driver
Xefh pfin fbh vdd 0 edge_driver
Xseth refh fbh rst vch b0 b1 vdd 0 pump_set
.endif

* LOCK RANGE
* the slow end and the clamp level are taps 11 and 27 of the range reference's ladder, 0.33 and 0.79 V
* within 10 mV at every corner (vmon and rbias notes); the monitor paths sit in the middle
.ic v(vcm)={(vdd-0.05)/2} v(vca)={(vdd-0.05)/2}
.if (ends == 1)
.ic v(vcl)=0.33 v(vch)=0.79
.endif

.control
set width=200
save v(half) v(mon0) v(mon8) v(upa) v(upba) v(dna) v(dnba) v(vcm) v(fbm) v(xsetm.xpfd.reset) v(xsetm.xpfd.resetb) v(xsetm.xpfd.armu)
+ v(xsetm.up) v(xsetm.upb) v(xsetm.dn) v(xsetm.dnb)
if ends > 0.5
  save v(vcl) v(vch) v(xsetl.up) v(xsetl.upb) v(xsetl.dn) v(xsetl.dnb) v(xseth.up) v(xseth.upb) v(xseth.dn) v(xseth.dnb)
end
* Keep the 5 ps step. At 6 to 10 ps the spe parts move by up to 0.08 ps against it.
* The direct operating point never converges in this deck, so gmin stepping starts at once.
option klu noopiter
tran 5p 15.6n
.endc

* MEASUREMENTS
* kept in their own file, which the known-answer deck of the tests includes as well
.include $ROOT/benches/spe_measure.inc

.end
