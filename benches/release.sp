hilat release of the clamp, whole transistor top
* hilat/release.py runs this deck. It puts the kit header and the leaf blocks after this line, and writes
* release_parameters.spice into the run folder: levels_only, supply, period, band, event times, step and stop.
.include ../circuits/vcdl.spice
.include ../circuits/wires.spice
.include ../circuits/hilat.spice
.include release_parameters.spice

* SOLVER
* KLU, because at the slow corner the default solver spent 107 of 168 s factoring the first 12 ns of the
* release run, against 1.3 of 32 s with KLU, for the same time points and figures
.options klu

* LEVELS ALONE
* The clamp level and vmon's trips come from these blocks by themselves, because a DC sweep of the whole
* top costs a second or more a point. The script runs them at the corner's supply before the release and
* at the top's own supply after it.
.if (levels_only == 1)

* HELD CLAMP
* reset asserted, so start is high and the clamp alone sets vctrl against the idle pump (band 3 as after
* reset) and the bias
vlevels vdd 0 {supply}
vhalf half 0 {supply/2}
vreset rst_n 0 0
Xclamp vctrl 0 vdd rst_n start vdd 0 clamp
Xbias vctrl vbn vbp vdd 0 rbias
Xpump 0 vdd 0 vdd vctrl vbn vdd 0 vdd vdd cp
Xfilter vctrl 0 lf

* TRIP LEVELS
vsweep trip 0 0.5
Xtrip trip tripfast tripslow vdd 0 vmon

.else

* SUPPLY THROUGH 1 OHM
vsup vsupply 0 {supply}
rsup vsupply vdd 1

* REFERENCE FROM 50 OHM
vref refsrc 0 pulse(0 {supply} 10p 80p 80p {period/2-80p} {period})
rref refsrc refclk 50

* LOGIC OUTPUTS
* reset first, then pcmp armed over one pair of ref0 edges, then start_req released for the clamp's flops
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+50p} {supply})
varm arm 0 pwl(0 0 {t_arm} 0 {t_arm+50p} {supply})
vreq start_req 0 pwl(0 {supply} {t_request} {supply} {t_request+50p} 0)
vb0 band0 0 {supply*band0}
vb1 band1 0 {supply*band1}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0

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

.endif

.control
set numdgt=12

if levels_only > 0.5

* CLAMP LEVEL
  op
  let start_level = v(start)
  if start_level < v(half)
    echo "start is low with reset asserted"
    quit 1
  end
  let clamp_level_v = v(vctrl)
  echo "clamp_level_v = $&clamp_level_v"

* VMON TRIPS
* a coarse sweep finds each trip and a fine one over 10 mV around it gives the level
  dc vsweep 0.1 1.14 5m
  let coarse_fast = -1
  let coarse_slow = -1
  meas dc coarse_fast when v(tripfast)=v(half) rise=1
  meas dc coarse_slow when v(tripslow)=v(half) fall=1
  if coarse_fast < 0 | coarse_slow < 0
    echo "vmon trips not found"
    quit 1
  end
  let bound = coarse_fast - 5m
  set fast_from = "$&bound"
  let bound = coarse_fast + 5m
  set fast_to = "$&bound"
  let bound = coarse_slow - 5m
  set slow_from = "$&bound"
  let bound = coarse_slow + 5m
  set slow_to = "$&bound"

  dc vsweep $fast_from $fast_to 0.2m
  let vfast_trip_v = -1
  meas dc vfast_trip_v when v(tripfast)=v(half) rise=1
  if vfast_trip_v < 0
    echo "vfast trip level not measured"
    quit 1
  end
  echo "vfast_trip_v = $&vfast_trip_v"

  dc vsweep $slow_from $slow_to 0.2m
  let vslow_trip_v = -1
  meas dc vslow_trip_v when v(tripslow)=v(half) fall=1
  if vslow_trip_v < 0
    echo "vslow trip level not measured"
    quit 1
  end
  echo "vslow_trip_v = $&vslow_trip_v"

else

* RELEASE
  save v(ref0) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(xtop.vctrl) v(vfast) v(vslow) v(start) v(slow) v(xtop.up) v(xtop.dn) v(vdd)
  tran $&tstep $&tstop 0 $&tstep
  wrdata release.dat v(ref0) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(xtop.vctrl) v(vfast) v(vslow) v(start) v(slow) v(xtop.up) v(xtop.dn) v(vdd)

end
.endc
.end
