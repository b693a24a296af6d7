.subckt bandcap out b0 b1 vdd vss

* UNITS
* 1C and 2C, 1C near 8 fF; the current range covers most of each band, so the bands overlap widely and
* band 3 stays shallow enough for full levels at 600 MHz. The top plate sits on the cell output.
XC1 out bot1 cap_cmim w=2.2u l=2.2u
XC2a out bot2 cap_cmim w=2.2u l=2.2u
XC2b out bot2 cap_cmim w=2.2u l=2.2u

* SWITCHES
* the switch sits at the bottom plate near vss, so the capacitor follows the whole output swing
XS1 bot1 b0 vss vss sg13_lv_nmos w=1u l=0.13u
XS2 bot2 b1 vss vss sg13_lv_nmos w=2u l=0.13u

.ends bandcap
