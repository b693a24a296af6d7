.subckt rx in outp outn vdd vss

* INPUT INVERTER
* P/N of 2.7 centres the trip point, so the 80 ps reference edges keep their duty cycle
XM1 a in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a in vdd vdd sg13_lv_pmos w=2.7u l=0.13u

* TRUE PATH
* the pass gate stands in for one inverter delay; its narrow NMOS evens the rising and falling skew
XM3 a vdd b vss sg13_lv_nmos w=0.7u l=0.13u
XM4 a vss b vdd sg13_lv_pmos w=1u l=0.13u
XM5 outp b vss vss sg13_lv_nmos w=1u l=0.13u
XM6 outp b vdd vdd sg13_lv_pmos w=2u l=0.13u

* COMPLEMENT PATH
XM7 c a vss vss sg13_lv_nmos w=0.7u l=0.13u
XM8 c a vdd vdd sg13_lv_pmos w=2u l=0.13u
XM9 outn c vss vss sg13_lv_nmos w=1u l=0.13u
XM10 outn c vdd vdd sg13_lv_pmos w=2u l=0.13u

* OUTPUT CROSS-COUPLED PAIR
* weak, so it pulls the two crossings together without slowing the edges
XM11 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u
XM12 outp outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM13 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM14 outn outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u

.ends rx
