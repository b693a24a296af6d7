hilat fit: release delay after start_req falls and the sampler clock delay

.include ../circuits/wires.spice

* SUPPLY
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* REFERENCE PATH TO CLK
* a cell-like pair into a monitor buffer gives mon0 its real edge
vr0p r0p 0 pulse(0 {vdd} 1n 100p 100p {0.5/fref-100p} {1/fref})
vr0n r0n 0 pulse({vdd} 0 1n 100p 100p {0.5/fref-100p} {1/fref})
Xmb0 r0p r0n mon0 vdd 0 monbuf
Xwm0 mon0 0 wire_mon
Xcb0 mon0 clk vdd 0 clkbuf
Xwc clk 0 wire_clk

* CLOCK LOADS
* nine samplers and the divider as in the top, with the clamp's own two flops
Xs0 q0 q0n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xs1 q1 q1n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xs2 q2 q2n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xs3 q3 q3n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xs4 q4 q4n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xs5 q5 q5n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xs6 q6 q6n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xs7 q7 q7n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xsd q8 q8n clk 0 vdd vdd 0 sg13g2_dfrbp_1
Xdiv clk clk_div vdd 0 div4

* CLAMP
* reset is released at 2 ns and start_req falls at 5 ns, both away from clk edges
vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
vreq start_req 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Xclamp vctrl clk start_req rst_n start vdd 0 clamp
Xlf vctrl 0 lf
Xbias vctrl vbn vbp vdd 0 rbias
Xcp 0 vdd 0 vdd vctrl vbn vdd 0 vdd vdd cp
Xmon vctrl vfast vslow vdd 0 vmon

.ic v(vctrl)=0.85

.control
save v(start) v(clk) v(mon0) v(half)
tran 10p 12n 0 20p

* RELEASE
* start falls after the second clk edge that follows start_req's fall
let clock_edge = -1
let start_fall = -1
let mon0_edge = -1
meas tran clock_edge when v(clk)=v(half) rise=2 td=5.05n
meas tran start_fall when v(start)=v(half) fall=1
meas tran mon0_edge when v(mon0)=v(half) rise=2 td=5.05n
if clock_edge lt 0 | start_fall lt 0 | mon0_edge lt 0
  echo "release edges not measured"
  quit 1
end
let release_delay = start_fall - clock_edge
let clk_delay = clock_edge - mon0_edge
if release_delay lt 0 | clk_delay lt 0
  echo "start fell before the second clk edge, or clk led mon0"
  quit 1
end
echo "release_delay = $&release_delay"
echo "clk_delay = $&clk_delay"
.endc
.end
