hilat loop, behavioural reference
* Development reference: the transistor line and bias closed by behavioural receiver, monitor buffers,
* detector, pump, loop capacitor and clamp. It is kept to compare the transistor loop against and is
* not a sign-off bench.
.include ../circuits/vcdl.spice
.param icp=180u cloop=2p vclamp=0.85 band=1 trel=20n tstep=300n tstop=520n

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp refp 0 pulse(0 {vdd} 0 80p 80p {0.5/fref-80p} {1/fref})
vrefn refn 0 pulse({vdd} 0 0 80p 80p {0.5/fref-80p} {1/fref})
* the reference phase step of T/8 is a delayed copy switched in at tstep
vstep stp 0 pwl(0 0 {tstep} 0 {tstep+1p} 1)
brefp inp 0 v = v(stp) > 0.5 ? 0 : v(refp)
brefn inn 0 v = v(stp) > 0.5 ? 0 : v(refn)
vdlyp refdp 0 pulse(0 {vdd} {0.125/fref} 80p 80p {0.5/fref-80p} {1/fref})
vdlyn refdn 0 pulse({vdd} 0 {0.125/fref} 80p 80p {0.5/fref-80p} {1/fref})
bsp ip 0 v = v(stp) > 0.5 ? v(refdp) : v(refp)
bsn in 0 v = v(stp) > 0.5 ? v(refdn) : v(refn)

* LINE
vb0 b0 0 {(band - 2*floor(band/2))*vdd}
vb1 b1 0 {floor(band/2)*vdd}
xbias vctrl vbn vbp vdd 0 rbias
xline ip in o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n vbn vbp b0 b1 vdd 0 vcdl

* BUFFER LOADS
* 9.4 fF a node stands in for the tap, monitor and interpolator buffer inputs and the wire
cl0p o0p 0 9.4f
cl0n o0n 0 9.4f
cl1p o1p 0 9.4f
cl1n o1n 0 9.4f
cl2p o2p 0 9.4f
cl2n o2n 0 9.4f
cl3p o3p 0 9.4f
cl3n o3n 0 9.4f
cl4p o4p 0 9.4f
cl4n o4n 0 9.4f
cl5p o5p 0 9.4f
cl5n o5n 0 9.4f
cl6p o6p 0 9.4f
cl6n o6n 0 9.4f
cl7p o7p 0 9.4f
cl7n o7n 0 9.4f
cl8p o8p 0 9.4f
cl8n o8n 0 9.4f

* BEHAVIOURAL MONITOR BUFFERS
bmon0 mon0 0 v = vdd/2*(1 + tanh(20*(v(o0p) - v(o0n))))
bmon8 mon8 0 v = vdd/2*(1 + tanh(20*(v(o8p) - v(o8n))))

* BEHAVIOURAL DETECTOR AND START FLOPS
aadc [mon0 mon8 req] [dref dfb dreq] adcmodel
apu one pullup
apd zero pulldown
aup one dref zero drst dup dupn dffmodel
adn one dfb zero drst ddn ddnn dffmodel
aand [dup ddn] dboth andmodel
aor [dboth dstart] drst ormodel
as1 dreq dref zero zero dq1 dq1n dffmodel
as2 dq1 dref zero zero dstart dstartn dffmodel
adac [dup ddn dstart] [up dn start] dacmodel
.model adcmodel adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model dacmodel dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model dffmodel d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model andmodel d_and(rise_delay=30p fall_delay=30p)
.model ormodel d_or(rise_delay=1p fall_delay=1p)
.model pullup d_pullup
.model pulldown d_pulldown
vreq req 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)

* BEHAVIOURAL PUMP, CAPACITOR AND CLAMP
bpump 0 vctrl i = icp*(v(up) - v(dn))/vdd
cloop vctrl 0 {cloop}
bclamp 0 vctrl i = 1m*(vclamp - v(vctrl))*v(start)/vdd
.ic v(vctrl)={vclamp}

.tran {0.02/fref} {tstop}
.control
run
wrdata loop_behavioural.dat v(mon0) v(mon8) v(vctrl) v(start)
meas tran vlock avg v(vctrl) from=260n to=300n
meas tran vend avg v(vctrl) from=480n to=520n
.endc
.end
