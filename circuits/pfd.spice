.subckt pfd ref fb rst up upb dn dnb vdd vss

* UP FLIP-FLOP
* arm stays low after a reset until ref has been low, so releasing rst with
* both inputs high registers no edge
XMu1 armtopu reset vdd vdd sg13_lv_pmos w=1u l=0.13u
XMu2 armu ref armtopu vdd sg13_lv_pmos w=1u l=0.13u
XMu3 armu reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XMu4 evalu ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMu5 evalu armu vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMu6 evalu resetb vdd vdd sg13_lv_pmos w=2u l=0.13u
* resetb opens the stack while the reset pulls eval up, so the two never fight. The arm device sits
* at the foot, where the falling eval cannot drag the floating arm node down through its gate.
XMu7 evalu ref evalau vss sg13_lv_nmos w=4u l=0.13u
XMu8 evalau resetb evalbu vss sg13_lv_nmos w=2u l=0.13u
XMu9 evalbu armu vss vss sg13_lv_nmos w=4u l=0.13u
XMu10 stateu evalu vdd vdd sg13_lv_pmos w=3u l=0.13u
XMu11 stateu evalu statemidu vss sg13_lv_nmos w=2u l=0.13u
XMu12 statemidu ref vss vss sg13_lv_nmos w=2u l=0.13u
* clears a state whose input fell before the reset
XMu13 stateu reset vss vss sg13_lv_nmos w=1.5u l=0.13u

* DN FLIP-FLOP
XMd1 armtopd reset vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd2 armd fb armtopd vdd sg13_lv_pmos w=1u l=0.13u
XMd3 armd reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd4 evald fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd5 evald armd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd6 evald resetb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMd7 evald fb evalad vss sg13_lv_nmos w=4u l=0.13u
XMd8 evalad resetb evalbd vss sg13_lv_nmos w=2u l=0.13u
XMd9 evalbd armd vss vss sg13_lv_nmos w=4u l=0.13u
XMd10 stated evald vdd vdd sg13_lv_pmos w=3u l=0.13u
XMd11 stated evald statemidd vss sg13_lv_nmos w=2u l=0.13u
XMd12 statemidd fb vss vss sg13_lv_nmos w=2u l=0.13u
XMd13 stated reset vss vss sg13_lv_nmos w=1.5u l=0.13u

* UP OUTPUTS
* The inverter and the pass gate are balanced so up and upb cross at the same level on both edges.
* A skew that stays the same on both edges moves charge into vctrl at every comparison.
XMu14 spu stateu vss vss sg13_lv_nmos w=0.5u l=0.13u
XMu15 spu stateu vdd vdd sg13_lv_pmos w=1.21u l=0.13u
XMu16 snu vdd stateu vss sg13_lv_nmos w=0.4u l=0.13u
XMu17 snu vss stateu vdd sg13_lv_pmos w=0.8u l=0.13u
XMu18 up spu vss vss sg13_lv_nmos w=2.5u l=0.13u
XMu19 up spu vdd vdd sg13_lv_pmos w=5u l=0.13u
XMu20 upb snu vss vss sg13_lv_nmos w=2.5u l=0.13u
XMu21 upb snu vdd vdd sg13_lv_pmos w=5u l=0.13u
XMu22 up upb vss vss sg13_lv_nmos w=1.2u l=0.13u
XMu23 up upb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu24 upb up vss vss sg13_lv_nmos w=1.2u l=0.13u
XMu25 upb up vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* DN OUTPUTS
XMd14 spd stated vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd15 spd stated vdd vdd sg13_lv_pmos w=1.21u l=0.13u
XMd16 snd vdd stated vss sg13_lv_nmos w=0.4u l=0.13u
XMd17 snd vss stated vdd sg13_lv_pmos w=0.8u l=0.13u
XMd18 dn spd vss vss sg13_lv_nmos w=2.5u l=0.13u
XMd19 dn spd vdd vdd sg13_lv_pmos w=5u l=0.13u
XMd20 dnb snd vss vss sg13_lv_nmos w=2.5u l=0.13u
XMd21 dnb snd vdd vdd sg13_lv_pmos w=5u l=0.13u
XMd22 dn dnb vss vss sg13_lv_nmos w=1.2u l=0.13u
XMd23 dn dnb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMd24 dnb dn vss vss sg13_lv_nmos w=1.2u l=0.13u
XMd25 dnb dn vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* RESET
* Taken from up and dn, not from the states, so the reset cannot start before both pump gates have
* switched. A shorter loop left the gates short of the rail, and the pump then lost the difference.
* Each output drives the top of one stack and the foot of the other, so the delay does not depend
* on which input came last.
XMr1 resetb up resetmida vss sg13_lv_nmos w=1u l=0.13u
XMr2 resetmida dn vss vss sg13_lv_nmos w=1u l=0.13u
XMr3 resetb dn resetmidb vss sg13_lv_nmos w=1u l=0.13u
XMr4 resetmidb up vss vss sg13_lv_nmos w=1u l=0.13u
XMr5 resetb rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XMr6 resettop up vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr7 resettop dn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr8 resetb rst resettop vdd sg13_lv_pmos w=2u l=0.13u
XMr9 reset resetb vss vss sg13_lv_nmos w=1u l=0.13u
XMr10 reset resetb vdd vdd sg13_lv_pmos w=2u l=0.13u

* OUTPUT LOAD BALANCE
* the reset gate's load, repeated on upb and dnb
XMr11 vss upb vss vss sg13_lv_nmos w=2u l=0.13u
XMr12 vdd upb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr13 vss dnb vss vss sg13_lv_nmos w=2u l=0.13u
XMr14 vdd dnb vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends pfd
