buffer bench lock point taken from the committed fits
.temp 125
.param vdd=1.14
.param fref=6e8
.csparam period={1/fref}
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Rload vdd 0 1k

.include ../../benches/buffer_lock.inc

.control
op
print lock_band lock_vctrl
.endc
.end
