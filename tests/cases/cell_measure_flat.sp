Cell bench measurements on a cell output that does not switch, which must fail

* the driver and the next cell switch, the cell between them sits near the middle with 20 mV of ripple
vnext next 0 pwl(0 0 0.6n 0 0.8n 1.2 1.6n 1.2 1.8n 0 2n 0) r=0
vinp inp 0 pwl(0 0 0.3n 0 0.5n 1.2 1.3n 1.2 1.5n 0 2n 0) r=0
vinn inn 0 pwl(0 1.2 0.3n 1.2 0.5n 0 1.3n 0 1.5n 1.2 2n 1.2) r=0
voutp outp 0 pwl(0 0.6 0.5n 0.6 0.7n 0.62 1.5n 0.62 1.9n 0.6 2n 0.6) r=0
vtap tap 0 pwl(0 0 0.75n 0 0.85n 1.2 1.65n 1.2 1.75n 0 2n 0) r=0
voutn outn 0 pwl(0 0.62 0.5n 0.62 0.7n 0.6 1.5n 0.6 1.9n 0.62 2n 0.62) r=0

.control
.include ../../benches/cell_start.inc
let vsupply = 1.2
let period = 2n
let stop = 4*period
let tstep = period/200
tran $&const.tstep $&const.stop 0 $&const.tstep
let const.cell = 0
let prev_p = v(inp)
let prev_n = v(inn)
let dut_p = v(outp)
let dut_n = v(outn)
let next_p = v(next)
let tap = v(tap)
.include ../../benches/cell_measure.inc
.include ../../benches/cell_report.inc
.endc
.end
