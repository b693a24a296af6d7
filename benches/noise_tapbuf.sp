Hilat tap buffer output noise current across its rising edge

* BUFFER WITH EVERY PORT HELD
* the output is held at its transient level, so the current into the holding source is the
* buffer's noise current at that instant. At the crossing its DC value is the current that
* charges the tap.
.subckt held_buffer o vdd inp=0 inn=0 out=0
Vinp ip 0 {inp}
Vinn in 0 {inn}
Vout x 0 {out}
Xbuf ip in x vdd 0 tapbuf
Ho o 0 Vout 1
.ends held_buffer

Vdd vdd 0 {vdd}
* noise input only, no path to any output
Vinput input 0 dc 0 ac 1

* BIAS POINTS
* from 10 percent of the swing to the crossing, which is the last point
X1 t1 vdd held_buffer inp={buffer_inp1} inn={buffer_inn1} out={buffer_out1}
X2 t2 vdd held_buffer inp={buffer_inp2} inn={buffer_inn2} out={buffer_out2}
X3 t3 vdd held_buffer inp={buffer_inp3} inn={buffer_inn3} out={buffer_out3}
X4 t4 vdd held_buffer inp={buffer_inp4} inn={buffer_inn4} out={buffer_out4}
X5 t5 vdd held_buffer inp={buffer_inp5} inn={buffer_inn5} out={buffer_out5}
X6 t6 vdd held_buffer inp={buffer_inp6} inn={buffer_inn6} out={buffer_out6}

.control
set numdgt=8
op
let buffer_current_ua = v(t6)*1e6
print buffer_current_ua
foreach k 1 2 3 4 5 6
noise v(t$k) Vinput dec 10 1k 10g
setplot previous
wrdata noise_tapbuf_$k onoise_spectrum
setplot const
end
rusage time
.endc
.end
