* Known answer for the ideal-element check: four ideal elements among kit devices and instances.
.subckt known a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
* C1 a vss 1f  (a comment, not an element)
c2 a vss 1f
Rload
+ b vss 1k
XC3 a vss cap_cmim w=3u l=3u
Vsrc vdd vss 1.2
.ends known

.subckt other x vss
Gamp x vss x vss 1m
Xk x x x x known
.ends other
