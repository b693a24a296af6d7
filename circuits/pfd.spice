.subckt pfd ref fb rst up upb dn dnb vdd vss

* UP FLIP-FLOP
* arm stays low after a reset until ref has been low, so releasing rst with
* both inputs high registers no edge.
XMP1 armtopu reset vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP2 armu ref armtopu vdd sg13_lv_pmos w=0.6u l=0.13u
XMN3 armu reset vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP4 evalu ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP5 evalu armu vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* wins against the eval stack until arm has discharged
XMP6 evalu resetb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN7 evalu armu evalmidu vss sg13_lv_nmos w=1.2u l=0.13u
XMN8 evalmidu ref vss vss sg13_lv_nmos w=1.2u l=0.13u
XMP9 stateu evalu vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN10 stateu evalu statemidu vss sg13_lv_nmos w=1u l=0.13u
XMN11 statemidu ref vss vss sg13_lv_nmos w=1u l=0.13u
* clears a state whose input fell before the reset
XMN12 stateu reset vss vss sg13_lv_nmos w=0.6u l=0.13u

* DN FLIP-FLOP
XMP13 armtopd reset vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP14 armd fb armtopd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN15 armd reset vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP16 evald fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP17 evald armd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* wins against the eval stack until arm has discharged
XMP18 evald resetb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN19 evald armd evalmidd vss sg13_lv_nmos w=1.2u l=0.13u
XMN20 evalmidd fb vss vss sg13_lv_nmos w=1.2u l=0.13u
XMP21 stated evald vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN22 stated evald statemidd vss sg13_lv_nmos w=1u l=0.13u
XMN23 statemidd fb vss vss sg13_lv_nmos w=1u l=0.13u
XMN24 stated reset vss vss sg13_lv_nmos w=0.6u l=0.13u

* RESET
XMN25 resetb stateu resetmid vss sg13_lv_nmos w=1.6u l=0.13u
XMN26 resetmid stated vss vss sg13_lv_nmos w=1.6u l=0.13u
XMN27 resetb rst vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP28 resettop stateu vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP29 resettop stated vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP30 resetb rst resettop vdd sg13_lv_pmos w=0.6u l=0.13u
XMN31 reset resetb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP32 reset resetb vdd vdd sg13_lv_pmos w=1u l=0.13u

* UP OUTPUTS
* two inverters for up, a pass gate and one inverter for upb, so both edges leave together
XMNup1 upmid stateu vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPup2 upmid stateu vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNup3 uppass vdd stateu vss sg13_lv_nmos w=0.6u l=0.13u
XMPup4 uppass vss stateu vdd sg13_lv_pmos w=1.2u l=0.13u
XMNup5 up upmid vss vss sg13_lv_nmos w=0.8u l=0.13u
XMPup6 up upmid vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMNup7 upb uppass vss vss sg13_lv_nmos w=0.8u l=0.13u
XMPup8 upb uppass vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* DN OUTPUTS
XMNdn1 dnmid stated vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPdn2 dnmid stated vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNdn3 dnpass vdd stated vss sg13_lv_nmos w=0.6u l=0.13u
XMPdn4 dnpass vss stated vdd sg13_lv_pmos w=1.2u l=0.13u
XMNdn5 dn dnmid vss vss sg13_lv_nmos w=0.8u l=0.13u
XMPdn6 dn dnmid vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMNdn7 dnb dnpass vss vss sg13_lv_nmos w=0.8u l=0.13u
XMPdn8 dnb dnpass vdd vdd sg13_lv_pmos w=1.6u l=0.13u

.ends pfd
