.subckt vcdl inp inn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n vbn vbp b0 b1 vdd vss

* CELLS
* cell0 makes ref0, cell1 to cell8 make tap0 to tap7
Xcell0 inp inn o0p o0n vbn vbp vdd vss dcell
Xcell1 o0p o0n o1p o1n vbn vbp vdd vss dcell
Xcell2 o1p o1n o2p o2n vbn vbp vdd vss dcell
Xcell3 o2p o2n o3p o3n vbn vbp vdd vss dcell
Xcell4 o3p o3n o4p o4n vbn vbp vdd vss dcell
Xcell5 o4p o4n o5p o5n vbn vbp vdd vss dcell
Xcell6 o5p o5n o6p o6n vbn vbp vdd vss dcell
Xcell7 o6p o6n o7p o7n vbn vbp vdd vss dcell
Xcell8 o7p o7n o8p o8n vbn vbp vdd vss dcell

* LAST CELL
* cell9 gives tap7 the same next stage as every other tap, and its output is the comparator's line edge
Xcell9 o8p o8n o9p o9n vbn vbp vdd vss dcell

* BAND CAPACITORS
Xbp0 o0p b0 b1 vdd vss bandcap
Xbn0 o0n b0 b1 vdd vss bandcap
Xbp1 o1p b0 b1 vdd vss bandcap
Xbn1 o1n b0 b1 vdd vss bandcap
Xbp2 o2p b0 b1 vdd vss bandcap
Xbn2 o2n b0 b1 vdd vss bandcap
Xbp3 o3p b0 b1 vdd vss bandcap
Xbn3 o3n b0 b1 vdd vss bandcap
Xbp4 o4p b0 b1 vdd vss bandcap
Xbn4 o4n b0 b1 vdd vss bandcap
Xbp5 o5p b0 b1 vdd vss bandcap
Xbn5 o5n b0 b1 vdd vss bandcap
Xbp6 o6p b0 b1 vdd vss bandcap
Xbn6 o6n b0 b1 vdd vss bandcap
Xbp7 o7p b0 b1 vdd vss bandcap
Xbn7 o7n b0 b1 vdd vss bandcap
Xbp8 o8p b0 b1 vdd vss bandcap
Xbn8 o8n b0 b1 vdd vss bandcap
Xbp9 o9p b0 b1 vdd vss bandcap
Xbn9 o9n b0 b1 vdd vss bandcap

.ends vcdl
