Cell bench measurements on straight-line waveforms with known answers

* Two points each for cells 0 and 1, none for cell 2, one 2 ns period repeated. Shape A rises over
* 0.5 to 0.7 ns and falls over 1.5 to 1.9 ns, shape B rises over 0.5 to 0.9 ns and falls over
* 1.5 to 1.7 ns; each n output is the p output mirrored about the middle of its levels. Every tap
* buffer output rises through vdd/2 at 0.8 ns.

* NEXT CELL
vnext next 0 pwl(0 0 0.6n 0 0.8n 1.2 1.6n 1.2 1.8n 0 2n 0) r=0

* CELL 0, POINT 0: shape A from 0 to 1.2 V, driver crossing at 0.4 ns, tap high for 0.9 ns
vin00p in00p 0 pwl(0 0 0.3n 0 0.5n 1.2 1.3n 1.2 1.5n 0 2n 0) r=0
vin00n in00n 0 pwl(0 1.2 0.3n 1.2 0.5n 0 1.3n 0 1.5n 1.2 2n 1.2) r=0
vout00p out00p 0 pwl(0 0 0.5n 0 0.7n 1.2 1.5n 1.2 1.9n 0 2n 0) r=0
vout00n out00n 0 pwl(0 1.2 0.5n 1.2 0.7n 0 1.5n 0 1.9n 1.2 2n 1.2) r=0
vtap00 tap00 0 pwl(0 0 0.75n 0 0.85n 1.2 1.65n 1.2 1.75n 0 2n 0) r=0

* CELL 0, POINT 1: shape B from 0.03 to 1.11 V, driver crossing at 0.3 ns, tap from 0.1 to 1.1 V
* high for 1.04 ns
vin01p in01p 0 pwl(0 0 0.2n 0 0.4n 1.2 1.2n 1.2 1.4n 0 2n 0) r=0
vin01n in01n 0 pwl(0 1.2 0.2n 1.2 0.4n 0 1.2n 0 1.4n 1.2 2n 1.2) r=0
vout01p out01p 0 pwl(0 0.03 0.5n 0.03 0.9n 1.11 1.5n 1.11 1.7n 0.03 2n 0.03) r=0
vout01n out01n 0 pwl(0 1.11 0.5n 1.11 0.9n 0.03 1.5n 0.03 1.7n 1.11 2n 1.11) r=0
vtap01 tap01 0 pwl(0 0.1 0.75n 0.1 0.85n 1.1 1.79n 1.1 1.89n 0.1 2n 0.1) r=0

* CELL 1, POINT 0: shape B from -0.012 to 1.218 V, driver crossing at 0.2 ns, tap from 0.06 to
* 1.14 V high for 1.02 ns
vin10p in10p 0 pwl(0 0 0.1n 0 0.3n 1.2 1.1n 1.2 1.3n 0 2n 0) r=0
vin10n in10n 0 pwl(0 1.2 0.1n 1.2 0.3n 0 1.1n 0 1.3n 1.2 2n 1.2) r=0
vout10p out10p 0 pwl(0 -0.012 0.5n -0.012 0.9n 1.218 1.5n 1.218 1.7n -0.012 2n -0.012) r=0
vout10n out10n 0 pwl(0 1.218 0.5n 1.218 0.9n -0.012 1.5n -0.012 1.7n 1.218 2n 1.218) r=0
vtap10 tap10 0 pwl(0 0.06 0.75n 0.06 0.85n 1.14 1.77n 1.14 1.87n 0.06 2n 0.06) r=0

* CELL 1, POINT 1: shape A from -0.024 to 1.23 V, driver crossing at 0.45 ns, tap high for
* 0.94 ns
vin11p in11p 0 pwl(0 0 0.35n 0 0.55n 1.2 1.35n 1.2 1.55n 0 2n 0) r=0
vin11n in11n 0 pwl(0 1.2 0.35n 1.2 0.55n 0 1.35n 0 1.55n 1.2 2n 1.2) r=0
vout11p out11p 0 pwl(0 -0.024 0.5n -0.024 0.7n 1.23 1.5n 1.23 1.9n -0.024 2n -0.024) r=0
vout11n out11n 0 pwl(0 1.23 0.5n 1.23 0.7n -0.024 1.5n -0.024 1.9n 1.23 2n 1.23) r=0
vtap11 tap11 0 pwl(0 0 0.75n 0 0.85n 1.2 1.69n 1.2 1.79n 0 2n 0) r=0

.control
.include ../../benches/cell_start.inc
let vsupply = 1.2
let period = 2n
let stop = 4*period
let tstep = period/200
tran $&const.tstep $&const.stop 0 $&const.tstep

foreach point 0 1
  foreach cell 0 1
    let const.cell = $cell
    let prev_p = v(in{$cell}{$point}p)
    let prev_n = v(in{$cell}{$point}n)
    let dut_p = v(out{$cell}{$point}p)
    let dut_n = v(out{$cell}{$point}n)
    let next_p = v(next)
    let tap = v(tap{$cell}{$point})
.include ../../benches/cell_measure.inc
  end
end
.include ../../benches/cell_report.inc
.endc
.end
