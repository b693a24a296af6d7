.subckt cp up upb dn dnb vctrl vbn vdd vss

* OUTPUT BRANCHES
* a copy of the cell tail, so the pump current follows the line over bands and corners
XMdn sink vbn vss vss sg13_lv_nmos w=8u l=0.8u ng=8
* every output device is eight fingers of its replica device, because the kit's model does not scale a single wide finger linearly
XMup source pgate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XSdn vctrl dn sink vss sg13_lv_nmos w=2u l=0.13u ng=8
XSdnb dump dnb sink vss sg13_lv_nmos w=2u l=0.13u ng=8
XSup vctrl upb source vdd sg13_lv_pmos w=4u l=0.13u ng=8
XSupb dump up source vdd sg13_lv_pmos w=4u l=0.13u ng=8

* REPLICA BRANCH
* one finger of each output device, switches held on
XMrdn rsink vbn vss vss sg13_lv_nmos w=1u l=0.8u
XMrup rsource pgate vdd vdd sg13_lv_pmos w=10u l=0.5u
XSrdn replica vdd rsink vss sg13_lv_nmos w=0.25u l=0.13u
XSrup replica vss rsource vdd sg13_lv_pmos w=0.5u l=0.13u
* 20 kohm to vctrl bounds the replica node impedance, so its pole stays far above the loop bandwidth whether the sources are saturated or not
XRload replica vctrl vss rppd w=0.5u l=38u b=0

* BIAS
* low current density, so every amplifier tail keeps its headroom over the whole of vctrl at 1.14 V
XMbn pbias vbn vss vss sg13_lv_nmos w=0.5u l=0.8u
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
XCpgate1 pgate vdd cap_cmim w=40u l=40u
XCpgate2 pgate vdd cap_cmim w=40u l=40u

* DUMP FOLLOWER
* NMOS pair
XMfn1 fna vctrl ftailn vss sg13_lv_nmos w=8u l=0.5u
XMfn2 fnb dump ftailn vss sg13_lv_nmos w=8u l=0.5u
XMfnt ftailn nbias vss vss sg13_lv_nmos w=4u l=0.8u
XMfna fna fna vdd vdd sg13_lv_pmos w=2u l=0.5u
XMfnb fnb fnb vdd vdd sg13_lv_pmos w=2u l=0.5u
XMfnc fnc fnb vdd vdd sg13_lv_pmos w=2u l=0.5u
XMfnd fnc fnc vss vss sg13_lv_nmos w=1u l=0.5u

* PMOS pair
XMfp1 fpa vctrl ftailp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMfp2 fpb dump ftailp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMfpt ftailp pbias vdd vdd sg13_lv_pmos w=8u l=0.8u ng=2
XMfpa fpa fpa vss vss sg13_lv_nmos w=1u l=0.5u
XMfpb fpb fpb vss vss sg13_lv_nmos w=1u l=0.5u
XMfpc fpc fpb vss vss sg13_lv_nmos w=1u l=0.5u
XMfpd fpc fpc vdd vdd sg13_lv_pmos w=2u l=0.5u

* output, eight times each branch
XMfo1 dump fna vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMfo2 dump fpc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMfo3 dump fnc vss vss sg13_lv_nmos w=8u l=0.5u ng=8
XMfo4 dump fpa vss vss sg13_lv_nmos w=8u l=0.5u ng=8
XCdump dump vss cap_cmim w=26u l=26u

.ends cp
