.subckt bandcap out b0 b1 vdd vss

* UNITS
* 1C and 2C with 1C near 0.28 of the cell's own load; the top plate sits on the cell output
XC1 out bot1 cap_cmim w=2.6u l=2.6u
XC2a out bot2 cap_cmim w=2.6u l=2.6u
XC2b out bot2 cap_cmim w=2.6u l=2.6u

* SWITCHES
* the switch sits at the bottom plate near vss, so the capacitor follows the whole output swing
XS1 bot1 b0 vss vss sg13_lv_nmos w=1u l=0.13u
XS2 bot2 b1 vss vss sg13_lv_nmos w=2u l=0.13u

.ends bandcap
