* Comparison block for the cell bench, not part of the IP.
.subckt dcell_symmetric inp inn outp outn vbn vbp vdd vss

* INPUT PAIR AND TAIL
* as in dcell; the tail sits on dcell's vbn, so both cells carry the same current at any vctrl
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XM3 tail vbn vss vss sg13_lv_nmos w=80u l=0.8u ng=8

* SYMMETRIC LOADS
* A diode beside an equal device on vbp, so each output swings from vdd down to vbp. W/L near 65 puts
* vbp near 0.47 V at the clamp level's current (a 0.73 V swing at typical), and L of 0.68 um adds the
* diode's gate to the output until band 0's fastest delay equals the latched cell's at that current.
XM4 outp outp vdd vdd sg13_lv_pmos w=44u l=0.68u ng=4
XM5 outp vbp vdd vdd sg13_lv_pmos w=44u l=0.68u ng=4
XM6 outn outn vdd vdd sg13_lv_pmos w=44u l=0.68u ng=4
XM7 outn vbp vdd vdd sg13_lv_pmos w=44u l=0.68u ng=4

.ends dcell_symmetric
