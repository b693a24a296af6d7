.subckt rbias vctrl vbn vbp vdd vss

* FLOOR CURRENT
* quarter scale, about 16 uA at vctrl 0, so the line tunes 1.7 to 1 over half a volt instead of from zero
XR1 vdd fref vss rppd w=0.5u l=19u b=0
XM1 fref fref vss vss sg13_lv_nmos w=4u l=0.8u
XM2 sum fref vss vss sg13_lv_nmos w=1u l=0.8u

* VOLTAGE TO CURRENT
* quarter scale, 9 kohm of degeneration for about 0.25 mA/V at full scale
XM3 sum vctrl src vss sg13_lv_nmos w=4u l=0.5u
XR2 src vss vss rppd w=0.5u l=18u b=0

* LEVEL SHIFT
* the wide diode at quarter current keeps sum high, so the converter stays saturated up to vctrl 0.9 V
XM4 sum sum vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4
XM5 quarter sum vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4
XM6 quarter quarter vss vss sg13_lv_nmos w=1.33u l=0.8u

* LOAD BIAS
* full-scale diodes drive the heavy vbp and vbn nodes, so both settle within a cycle
XM7 vbp quarter vss vss sg13_lv_nmos w=5.33u l=0.8u
XM8 vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2

* TAIL BIAS
* one load copy into 2/9 of the cell tail, so every tail can sink 4.5 load currents and a slow cell
* still pulls its falling side to the rail within half a 600 MHz period
XM9 vbn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XM10 vbn vbn vss vss sg13_lv_nmos w=5.33u l=0.8u

.ends rbias
