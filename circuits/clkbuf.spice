.subckt clkbuf in out vdd vss

* INPUT INVERTER
* sized like a kit flop clock pin, so mon0 and the dummy on mon8 load their buffers alike
XM1 mid in vss vss sg13_lv_nmos w=0.6u l=0.13u
XM2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u

* DRIVER
XM3 out mid vss vss sg13_lv_nmos w=2.4u l=0.13u
XM4 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u

.ends clkbuf
