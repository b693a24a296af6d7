.subckt tapbuf inp inn out vdd vss

* INPUT INVERTERS
* 1.2 um of gate on each input keeps the load on a cell output under 3 fF
XM1 xn inp vss vss sg13_lv_nmos w=0.4u l=0.13u
XM2 xn inp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM3 xp inn vss vss sg13_lv_nmos w=0.4u l=0.13u
XM4 xp inn vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* FIRST RESTORING PAIR
* the pair switches where its two inverters balance, so each edge follows the differential crossing
* and not one inverter's trip point
XM5 xn xp vss vss sg13_lv_nmos w=0.15u l=0.13u
XM6 xn xp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM7 xp xn vss vss sg13_lv_nmos w=0.15u l=0.13u
XM8 xp xn vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* SECOND STAGE
* stays differential to sharpen the edges ahead of the single-ended driver, where corner-dependent trip points cost duty cycle
XM9 mp xp vss vss sg13_lv_nmos w=0.4u l=0.13u
XM10 mp xp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM11 mn xn vss vss sg13_lv_nmos w=0.4u l=0.13u
XM12 mn xn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM13 mp mn vss vss sg13_lv_nmos w=0.15u l=0.13u
XM14 mp mn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM15 mn mp vss vss sg13_lv_nmos w=0.15u l=0.13u
XM16 mn mp vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* DRIVER
* P/N of 1.7 centres the tap duty cycle over the three corners at 600 MHz
XM17 out mp vss vss sg13_lv_nmos w=1.5u l=0.13u
XM18 out mp vdd vdd sg13_lv_pmos w=2.6u l=0.13u

* DUMMY
* balances the load on mn against mp
XM19 spare mn vss vss sg13_lv_nmos w=1.5u l=0.13u
XM20 spare mn vdd vdd sg13_lv_pmos w=2.6u l=0.13u

.ends tapbuf
