.subckt cp up upb dn dnb vctrl vbn vdd vss b0 b1

* OUTPUT BRANCHES
* The pump current is made of unit fingers of 2.5 um at L 0.8 um on the cell tail's gate, 15 uA each
* at typical. The loop gain is set by the finger count alone, and the source and both switch pairs of
* every group carry the group's count so every finger sees the same currents and voltages.
* base group, thirteen fingers, always on
XMdn sink vbn vss vss sg13_lv_nmos w=32.5u l=0.8u ng=13
XMup source pgate vdd vdd sg13_lv_pmos w=39u l=0.3u ng=13
XSdn vctrl dn sink vss sg13_lv_nmos w=9.75u l=0.13u ng=13
XSdnb dump dnb sink vss sg13_lv_nmos w=9.75u l=0.13u ng=13
XSup vctrl upb source vdd sg13_lv_pmos w=9.75u l=0.13u ng=13
XSupb dump up source vdd sg13_lv_pmos w=9.75u l=0.13u ng=13

* BAND GROUPS
* Kdl grows about as the square of the period, and the search keeps band 3 for the low references and
* band 0 for the high ones, so b0 low adds two fingers and b1 low adds four. Bands 0 to 3 carry 19, 17,
* 15 and 13 fingers.
* A group is turned off at its gates. Its own switch pairs keep the base group's density, so an
* enabled finger matches the base fingers and the replica.
* Both sides of a group's switch pairs reach vctrl and dump through static transmission gates that
* open with the group. The switches of an idle group still toggle with every pulse, and without these
* gates they put about 1 ps of net charge on vctrl in band 3, directly and through dump.
* group 0, two fingers on while b0 is low
XMdn0 sink0 ngate0 vss vss sg13_lv_nmos w=5u l=0.8u ng=2
XMup0 source0 pgate0 vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2
XSdn0 vx0 dn sink0 vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XSdnb0 vd0 dnb sink0 vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XSup0 vx0 upb source0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
XSupb0 vd0 up source0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=2

* group 1, four fingers on while b1 is low
XMdn1 sink1 ngate1 vss vss sg13_lv_nmos w=10u l=0.8u ng=4
XMup1 source1 pgate1 vdd vdd sg13_lv_pmos w=12u l=0.3u ng=4
XSdn1 vx1 dn sink1 vss sg13_lv_nmos w=3u l=0.13u ng=4
XSdnb1 vd1 dnb sink1 vss sg13_lv_nmos w=3u l=0.13u ng=4
XSup1 vx1 upb source1 vdd sg13_lv_pmos w=3u l=0.13u ng=4
XSupb1 vd1 up source1 vdd sg13_lv_pmos w=3u l=0.13u ng=4

* GROUP GATES
* transmission gates from vbn and pgate, pull-offs to the rails while the bit is high, and the
* group's paths to vctrl and dump
XMinv0n on0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv0p on0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn0n ngate0 on0 vbn vss sg13_lv_nmos w=1u l=0.13u
XMtn0p ngate0 b0 vbn vdd sg13_lv_pmos w=2u l=0.13u
XMoff0n ngate0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtp0n pgate0 on0 pgate vss sg13_lv_nmos w=1u l=0.13u
XMtp0p pgate0 b0 pgate vdd sg13_lv_pmos w=2u l=0.13u
XMoff0p pgate0 on0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMvx0n vx0 on0 vctrl vss sg13_lv_nmos w=6u l=0.13u ng=2
XMvx0p vx0 b0 vctrl vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMvd0n vd0 on0 dump vss sg13_lv_nmos w=6u l=0.13u ng=2
XMvd0p vd0 b0 dump vdd sg13_lv_pmos w=12u l=0.13u ng=2

XMinv1n on1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv1p on1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn1n ngate1 on1 vbn vss sg13_lv_nmos w=1u l=0.13u
XMtn1p ngate1 b1 vbn vdd sg13_lv_pmos w=2u l=0.13u
XMoff1n ngate1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtp1n pgate1 on1 pgate vss sg13_lv_nmos w=1u l=0.13u
XMtp1p pgate1 b1 pgate vdd sg13_lv_pmos w=2u l=0.13u
XMoff1p pgate1 on1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMvx1n vx1 on1 vctrl vss sg13_lv_nmos w=12u l=0.13u ng=4
XMvx1p vx1 b1 vctrl vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMvd1n vd1 on1 dump vss sg13_lv_nmos w=12u l=0.13u ng=4
XMvd1p vd1 b1 dump vdd sg13_lv_pmos w=24u l=0.13u ng=4

* REPLICA BRANCH
* two fingers of each output device, switches held on
XMrdn rsink vbn vss vss sg13_lv_nmos w=5u l=0.8u ng=2
XMrup rsource pgate vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2
XSrdn replica vdd rsink vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XSrup replica vss rsource vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* 40 kohm to vctrl bounds the replica node so the loop stays stable when the sources leave
* saturation. An amplifier offset then costs its voltage over 40 kohm against two fingers' current.
XRload replica vctrl vss rppd w=0.5u l=76u b=0

* BIAS
* low current density, so every amplifier tail keeps its headroom over the whole of vctrl at 1.14 V
XMbn pbias vbn vss vss sg13_lv_nmos w=2u l=0.8u
XMbp pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.8u ng=2
XMbpn nbias pbias vdd vdd sg13_lv_pmos w=8u l=0.8u ng=2
XMbnn nbias nbias vss vss sg13_lv_nmos w=4u l=0.8u

* MATCHING AMPLIFIER
* complementary pairs like the dump follower, with the dominant pole on pgate
* NMOS mirrors are narrow so their diodes sit near pgate, because their drain voltage sets the amplifier offset
XMan1 ana replica atailn vss sg13_lv_nmos w=8u l=0.5u
XMan2 anb vctrl atailn vss sg13_lv_nmos w=8u l=0.5u
XMant atailn nbias vss vss sg13_lv_nmos w=4u l=0.8u
XMana ana ana vdd vdd sg13_lv_pmos w=8u l=2u
XManb anb anb vdd vdd sg13_lv_pmos w=8u l=2u
XManc anc anb vdd vdd sg13_lv_pmos w=8u l=2u
XMand anc anc vss vss sg13_lv_nmos w=1u l=2u
XMap1 apa replica atailp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMap2 apb vctrl atailp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMapt atailp pbias vdd vdd sg13_lv_pmos w=8u l=0.8u ng=2
XMapa apa apa vss vss sg13_lv_nmos w=1u l=2u
XMapb apb apb vss vss sg13_lv_nmos w=1u l=2u
XMapc apc apb vss vss sg13_lv_nmos w=1u l=2u
XMapd apc apc vdd vdd sg13_lv_pmos w=8u l=2u
XMao1 pgate ana vdd vdd sg13_lv_pmos w=8u l=2u
XMao2 pgate apc vdd vdd sg13_lv_pmos w=8u l=2u
XMao3 pgate anc vss vss sg13_lv_nmos w=1u l=2u
XMao4 pgate apa vss vss sg13_lv_nmos w=1u l=2u
* 2.4 pF stays on pgate, so the source current holds through every reset overlap. The 4.8 pF behind
* about 1 kohm put a zero under the mirror poles; without it the loop rang with every move of vctrl.
XCpgate0 pgate vdd cap_cmim w=40u l=40u
XRpgate pgate pgatez vss rppd w=1u l=3.8u b=0
XCpgate1 pgatez vdd cap_cmim w=40u l=40u
XCpgate2 pgatez vdd cap_cmim w=40u l=40u

* DUMP FOLLOWER, INPUT STAGE
* Two stages, so the mirrors that set the offset work at the fixed level of fx and not at vctrl.
* NMOS pair
XMfn1 fna vctrl ftailn vss sg13_lv_nmos w=8u l=0.5u
XMfn2 fnb dump ftailn vss sg13_lv_nmos w=8u l=0.5u
XMfnt ftailn nbias vss vss sg13_lv_nmos w=4u l=0.8u
* wide loads hold fna high enough that the pair stays saturated at the top of vctrl at 1.14 V
XMfna fna fna vdd vdd sg13_lv_pmos w=8u l=1u
XMfnb fnb fnb vdd vdd sg13_lv_pmos w=8u l=1u
XMfnc fnc fna vdd vdd sg13_lv_pmos w=8u l=1u
XMfnd fnc fnc vss vss sg13_lv_nmos w=2u l=2u

* PMOS pair
XMfp1 fpa vctrl ftailp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMfp2 fpb dump ftailp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMfpt ftailp pbias vdd vdd sg13_lv_pmos w=8u l=0.8u ng=2
XMfpa fpa fpa vss vss sg13_lv_nmos w=2u l=2u
XMfpb fpb fpb vss vss sg13_lv_nmos w=2u l=2u
XMfpc fpc fpa vss vss sg13_lv_nmos w=2u l=2u
XMfpd fpc fpc vdd vdd sg13_lv_pmos w=8u l=1u

* summing node
XMx1 fx fnb vdd vdd sg13_lv_pmos w=8u l=1u
XMx2 fx fpc vdd vdd sg13_lv_pmos w=8u l=1u
* 4 percent narrower than their diodes, which cancels the extra current that they draw with fx
* sitting well above the diodes' gate voltage
XMx3 fx fnc vss vss sg13_lv_nmos w=1.92u l=2u
XMx4 fx fpb vss vss sg13_lv_nmos w=1.92u l=2u

* DUMP FOLLOWER, OUTPUT STAGE
* the diodes' current density, so fx sits close to fnb and fpc
XMop dump fx vdd vdd sg13_lv_pmos w=48u l=1u ng=6
XMon dump nbias vss vss sg13_lv_nmos w=12u l=0.8u ng=2
XRz fx fz vss rppd w=0.5u l=5u b=0
* three times the first cut's, which oscillated while sourcing the sink current
XCc fz dump cap_cmim w=30u l=30u
XCdump dump vss cap_cmim w=26u l=26u

.ends cp
