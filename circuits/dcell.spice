.subckt dcell inp inn outp outn vbn vbp vdd vss

* INPUT PAIR
* wide enough that the static low side sees under 100 ohm through the pair and the tail
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2

* TAIL
* L of 0.8 um for matching; the width keeps vdsat near 0.1 V at 600 uA, so the tail stays saturated
* at the output crossing and sinks the falling side's current down to the low level
XM3 tail vbn vss vss sg13_lv_nmos w=80u l=0.8u ng=8

* LOAD CURRENT
* half the tail current each, so rise and fall are alike at the crossing; L of 0.8 um for matching
XM4 outp vbp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=4
XM5 outn vbp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=4

* NMOS LATCH
* 1.23 um2 a device for 5 mV of pair offset sigma; W/L near 4 finishes the low level at 600 MHz at the
* slow corner, while a stronger pair holds the rising side too long and stops the line at the fast corner
XM6 outp outn vss vss sg13_lv_nmos w=2.2u l=0.56u
XM7 outn outp vss vss sg13_lv_nmos w=2.2u l=0.56u

* PMOS LATCH
* 0.39 um2 a device for 5 mV of pair offset sigma; finishes the high level once the other side is low
XM8 outp outn vdd vdd sg13_lv_pmos w=1.5u l=0.26u
XM9 outn outp vdd vdd sg13_lv_pmos w=1.5u l=0.26u

.ends dcell
