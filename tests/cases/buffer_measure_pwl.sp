Known-answer deck for the buffer bench's duty measurement, PWL sources only
.param vdd=1.2 fref=6e8
.csparam period={1/fref}
.csparam vsup={vdd}

* TAPS
* Tap k repeats a 10 ps ramp up, its high time and a 10 ps ramp down every period from k/8 of a
* period on, so its duty is its high time over the period.
.param duty0=50
.param duty1=48
.param duty2=52.5
.param duty3=49
.param duty4=51
.param duty5=47.25
.param duty6=53
.param duty7=50.5
Vtap0 tap0 0 pwl(0 0 {0/(8*fref)} 0 {0/(8*fref)+10p} {vdd} {0/(8*fref)+duty0/(100*fref)} {vdd} {0/(8*fref)+duty0/(100*fref)+10p} 0 {0/(8*fref)+1/fref} 0) r={0/(8*fref)}
Vtap1 tap1 0 pwl(0 0 {1/(8*fref)} 0 {1/(8*fref)+10p} {vdd} {1/(8*fref)+duty1/(100*fref)} {vdd} {1/(8*fref)+duty1/(100*fref)+10p} 0 {1/(8*fref)+1/fref} 0) r={1/(8*fref)}
Vtap2 tap2 0 pwl(0 0 {2/(8*fref)} 0 {2/(8*fref)+10p} {vdd} {2/(8*fref)+duty2/(100*fref)} {vdd} {2/(8*fref)+duty2/(100*fref)+10p} 0 {2/(8*fref)+1/fref} 0) r={2/(8*fref)}
Vtap3 tap3 0 pwl(0 0 {3/(8*fref)} 0 {3/(8*fref)+10p} {vdd} {3/(8*fref)+duty3/(100*fref)} {vdd} {3/(8*fref)+duty3/(100*fref)+10p} 0 {3/(8*fref)+1/fref} 0) r={3/(8*fref)}
Vtap4 tap4 0 pwl(0 0 {4/(8*fref)} 0 {4/(8*fref)+10p} {vdd} {4/(8*fref)+duty4/(100*fref)} {vdd} {4/(8*fref)+duty4/(100*fref)+10p} 0 {4/(8*fref)+1/fref} 0) r={4/(8*fref)}
Vtap5 tap5 0 pwl(0 0 {5/(8*fref)} 0 {5/(8*fref)+10p} {vdd} {5/(8*fref)+duty5/(100*fref)} {vdd} {5/(8*fref)+duty5/(100*fref)+10p} 0 {5/(8*fref)+1/fref} 0) r={5/(8*fref)}
Vtap6 tap6 0 pwl(0 0 {6/(8*fref)} 0 {6/(8*fref)+10p} {vdd} {6/(8*fref)+duty6/(100*fref)} {vdd} {6/(8*fref)+duty6/(100*fref)+10p} 0 {6/(8*fref)+1/fref} 0) r={6/(8*fref)}
Vtap7 tap7 0 pwl(0 0 {7/(8*fref)} 0 {7/(8*fref)+10p} {vdd} {7/(8*fref)+duty7/(100*fref)} {vdd} {7/(8*fref)+duty7/(100*fref)+10p} 0 {7/(8*fref)+1/fref} 0) r={7/(8*fref)}

.control
tran 2p 23.3333n
.endc

.include ../../benches/buffer_measure.inc

.end
