.subckt ibuf inp inn outp outn vdd vss

* INPUT INVERTERS
* near-minimum gates keep each input under 3 fF, which is all a delay cell output may carry
XM1 midn inp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2 midn inp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM3 midp inn vss vss sg13_lv_nmos w=0.3u l=0.13u
XM4 midp inn vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT INVERTERS
* sized for the eight input-pair gates of the interpolator on each output
XM5 outp midn vss vss sg13_lv_nmos w=0.8u l=0.13u
XM6 outp midn vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XM7 outn midp vss vss sg13_lv_nmos w=0.8u l=0.13u
XM8 outn midp vdd vdd sg13_lv_pmos w=1.4u l=0.13u

.ends ibuf
