divider ratio of div4
.param period={1/fref}

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk source 0 pulse(0 {vdd} {period/2} 80p 80p {period/2-80p} {period})
Rsource source clkpad 50

* DRIVER
* the clock buffer that feeds the divider in the top
Xclkbuf clkpad clk vdd 0 clkbuf

Xdivider clk clk_div vdd 0 div4
Cload clk_div 0 20f

.tran {period/50} {56*period}

.control
run
let half = 0.5*v(vdd)[0]
meas tran inrise1 when v(clk)=half rise=10
meas tran inrise2 when v(clk)=half rise=42
meas tran outrise1 when v(clk_div)=half rise=3
meas tran outrise2 when v(clk_div)=half rise=11
let ratio = ((outrise2 - outrise1)/8)/((inrise2 - inrise1)/32)
echo "ratio = $&ratio"
.endc
.end
