.subckt pcmp arm ref0 mon4 mon8 slow vdd vss

* MEASUREMENT SEQUENCE
Xstart started started_n ref0 arm arm vdd vss sg13g2_dfrbp_1
Xmidway midway midway_n mon4 started arm vdd vss sg13g2_dfrbp_1

* RACING FLOPS
* Same cell and the same pin loads on both, so the line edge (mon8) and the
* next ref0 edge reach the decision with equal clock-to-Q delay.
Xline lineedge lineedge_n mon8 midway arm vdd vss sg13g2_dfrbp_1
Xnextref refedge refedge_n ref0 started arm vdd vss sg13g2_dfrbp_1
Xmon8load mon8spare mon8spare_n mon8 vss arm vdd vss sg13g2_dfrbp_1

* SETUP COMPENSATION
* The decision flop needs its D input about 100 ps ahead of its clock.
* The ref side is delayed by a little less than that so the threshold sits
* just below one period and any residue reads slow.
XMN1 refdelayb refedge vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP1 refdelayb refedge vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN2 refdelay refdelayb vss vss sg13_lv_nmos w=0.8u l=0.13u
XMP2 refdelay refdelayb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN3 linedummy lineedge vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP3 linedummy lineedge vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xrefload refspare refspare_n vss refedge arm vdd vss sg13g2_dfrbp_1

* DECISION
Xdecide fast slow refdelay lineedge arm vdd vss sg13g2_dfrbp_1

.ends pcmp
