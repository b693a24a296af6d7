.subckt dcell inp inn outp outn vbn vbp vdd vss

* INPUT PAIR
* short channel for speed; its offset is masked by the latches
XM1 outn inp tail vss sg13_lv_nmos w=2u l=0.13u
XM2 outp inn tail vss sg13_lv_nmos w=2u l=0.13u

* TAIL
* sinks 4.5 load currents; the width keeps its triode resistance low, which holds the static
* low level under 10 percent at the highest current
XM3 tail vbn vss vss sg13_lv_nmos w=24u l=0.8u ng=3

* LOAD CURRENT
* 6 um2 of gate keeps the cell-to-cell current match near 1 percent; L 0.5u leaves 0.2 V of headroom at 1.14 V
XM4 outp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XM5 outn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2

* NMOS LATCH
* holds the low side against the load current
XM6 outp outn vss vss sg13_lv_nmos w=1u l=0.3u
XM7 outn outp vss vss sg13_lv_nmos w=1u l=0.3u

* PMOS LATCH
* finishes the rising edge at the slow end of band 3; a stronger pair fights the falling side and
* costs the slow corner its 600 MHz reach
XM8 outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.3u
XM9 outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.3u

.ends dcell
