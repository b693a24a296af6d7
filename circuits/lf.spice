.subckt lf vctrl vss

* four equal units of about 0.5 pF
XC1 vctrl vss cap_cmim w=18u l=18u
XC2 vctrl vss cap_cmim w=18u l=18u
XC3 vctrl vss cap_cmim w=18u l=18u
XC4 vctrl vss cap_cmim w=18u l=18u

.ends lf
