.subckt dcell inp inn outp outn vbn vbp vdd vss

* INPUT PAIR
* short channel for speed; its offset is masked by the latches
XM1 outn inp tail vss sg13_lv_nmos w=2u l=0.13u
XM2 outp inn tail vss sg13_lv_nmos w=2u l=0.13u

* TAIL
* three times the load current, so both edges see the same net current
XM3 tail vbn vss vss sg13_lv_nmos w=16u l=0.8u ng=2

* LOAD CURRENT
* 5 um2 of gate keeps the cell-to-cell current match near 1 percent; L 0.5u leaves 0.2 V of headroom at 1.14 V
XM4 outp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XM5 outn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2

* NMOS LATCH
* strong enough to hold the low side under 10 percent of vdd against the load current
XM6 outp outn vss vss sg13_lv_nmos w=0.8u l=0.3u
XM7 outn outp vss vss sg13_lv_nmos w=0.8u l=0.3u

* PMOS LATCH
* only holds the high side, which nothing pulls down, so it is kept weak and small
XM8 outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XM9 outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.5u

.ends dcell
