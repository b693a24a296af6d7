Interpolator bench measurements on straight-line waveforms with known answers

* 2 ns period; tap3 crosses vdd/2 at 0.2 ns into every period and tap4 250 ps later. In the window of
* code k the one iphase edge crosses 100, 112, 127, 131, 150, 153, 171 and 200 ps after tap3.
Vdd vdd 0 1.2
Vfref fref 0 5e8
Vtap3 tap3 0 pwl(0 0 0.15n 0 0.25n 1.2 1.15n 1.2 1.25n 0 2n 0) r=0
Vtap4 tap4 0 pwl(0 0 0.4n 0 0.5n 1.2 1.4n 1.2 1.5n 0 2n 0) r=0
Viphase iphase 0 pwl(0 0
+ 12.25n 0 12.35n 1.2 12.8n 1.2 12.9n 0
+ 18.262n 0 18.362n 1.2 18.812n 1.2 18.912n 0
+ 24.277n 0 24.377n 1.2 24.827n 1.2 24.927n 0
+ 30.281n 0 30.381n 1.2 30.831n 1.2 30.931n 0
+ 36.3n 0 36.4n 1.2 36.85n 1.2 36.95n 0
+ 42.303n 0 42.403n 1.2 42.853n 1.2 42.953n 0
+ 48.321n 0 48.421n 1.2 48.871n 1.2 48.971n 0
+ 54.35n 0 54.45n 1.2 54.9n 1.2 55n 0)

* SUPPLIES
* 100 uA from the interpolator's feed and 200 uA from the buffers', so 120 and 240 uW at 1.2 V
Vdi vddi 0 1.2
Rdi vddi 0 12k
Vdb vddb 0 1.2
Rdb vddb 0 6k

.tran 10p 60n 0 10p

.control
run
.include ../../benches/interp_measure.inc
.endc

.end
