RC low-pass driven by a pulse, wrdata sample for the measurement tests
vin in 0 pulse(0 1.2 0.1n 80p 80p 0.9n 2n)
r1 in out 1k
c1 out 0 100f

.control
tran 50p 4n
wrdata measure_rc_pulse.txt v(in) v(out)
.endc
.end
