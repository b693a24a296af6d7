hilat closed loop, whole transistor top
* hilat/loop.py runs this deck. It puts the kit header and the leaf blocks after this line, and writes
* loop_stimulus.spice into the run folder: refclk with its phase step, the logic's outputs, the preset
* vctrl or a start run's state, and the run's parameters (tstep, tstop, snapshot).
.include ../circuits/vcdl.spice
.include ../circuits/wires.spice
.include ../circuits/hilat.spice
.include loop_stimulus.spice

* KLU, because the default solver spends most of a run refactoring this deck after the release
.options klu

* SUPPLY THROUGH 1 OHM
vsup vsupply 0 {vdd}
rsup vsupply vdd 1

* REFERENCE FROM 50 OHM
rref refsrc refclk 50

* TOP
xtop refclk rst_n start_req arm band0 band1 c0 c1 c2 c3 c4 c5 c6 c7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ref0 iphase clk_div
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 slow vfast vslow start vdd 0 hilat

* RECEIVER LOADS
ct0 tap0 0 20f
ct1 tap1 0 20f
ct2 tap2 0 20f
ct3 tap3 0 20f
ct4 tap4 0 20f
ct5 tap5 0 20f
ct6 tap6 0 20f
ct7 tap7 0 20f
ciph iphase 0 20f
cdiv clk_div 0 20f

.save v(ref0) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(xtop.vctrl)
+ v(vfast) v(vslow) v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7) v(clk_div)
+ v(iphase) v(start) i(vsup)

.control
set numdgt=12

* START RUN
* it keeps every node, and the runs that go on from its state read the last point
if snapshot > 0
  save all
end
tran $&tstep $&tstop 0 $&tstep
rusage everything
if snapshot > 0
  set filetype=binary
  write snapshot.raw
end
wrdata loop.dat v(ref0) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(xtop.vctrl) v(vfast) v(vslow) v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7) v(clk_div) v(iphase) v(start) i(vsup)
.endc
.end
