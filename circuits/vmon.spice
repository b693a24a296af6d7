.subckt vmon vctrl vfast vslow vdd vss

* RANGE REFERENCE
* An exact copy of the one in rbias, so both thresholds move with the cell current that rbias makes
* at the ends of the range: vfast trips at l28, one unit (about 30 mV) beyond the clamp level at l27,
* and vslow at l10, one unit beyond the slow end at l11. A trim moves a tap.
XRref vdd ref vss rppd w=0.5u l=20u b=0
XMref ref ref rmid vss sg13_lv_nmos w=5u l=2u
XMref2 rmid rmid vss vss sg13_lv_nmos w=5u l=2u
XRL32 ref l31 vss rppd w=0.5u l=14u b=0
XRL31 l31 l30 vss rppd w=0.5u l=14u b=0
XRL30 l30 l29 vss rppd w=0.5u l=14u b=0
XRL29 l29 l28 vss rppd w=0.5u l=14u b=0
XRL28 l28 l27 vss rppd w=0.5u l=14u b=0
XRL27 l27 l26 vss rppd w=0.5u l=14u b=0
XRL26 l26 l25 vss rppd w=0.5u l=14u b=0
XRL25 l25 l24 vss rppd w=0.5u l=14u b=0
XRL24 l24 l23 vss rppd w=0.5u l=14u b=0
XRL23 l23 l22 vss rppd w=0.5u l=14u b=0
XRL22 l22 l21 vss rppd w=0.5u l=14u b=0
XRL21 l21 l20 vss rppd w=0.5u l=14u b=0
XRL20 l20 l19 vss rppd w=0.5u l=14u b=0
XRL19 l19 l18 vss rppd w=0.5u l=14u b=0
XRL18 l18 l17 vss rppd w=0.5u l=14u b=0
XRL17 l17 l16 vss rppd w=0.5u l=14u b=0
XRL16 l16 l15 vss rppd w=0.5u l=14u b=0
XRL15 l15 l14 vss rppd w=0.5u l=14u b=0
XRL14 l14 l13 vss rppd w=0.5u l=14u b=0
XRL13 l13 l12 vss rppd w=0.5u l=14u b=0
XRL12 l12 l11 vss rppd w=0.5u l=14u b=0
XRL11 l11 l10 vss rppd w=0.5u l=14u b=0
XRL10 l10 l9 vss rppd w=0.5u l=14u b=0
XRL9 l9 l8 vss rppd w=0.5u l=14u b=0
XRL8 l8 l7 vss rppd w=0.5u l=14u b=0
XRL7 l7 l6 vss rppd w=0.5u l=14u b=0
XRL6 l6 l5 vss rppd w=0.5u l=14u b=0
XRL5 l5 l4 vss rppd w=0.5u l=14u b=0
XRL4 l4 l3 vss rppd w=0.5u l=14u b=0
XRL3 l3 l2 vss rppd w=0.5u l=14u b=0
XRL2 l2 l1 vss rppd w=0.5u l=14u b=0
XRL1 l1 vss vss rppd w=0.5u l=14u b=0

* BIAS
XRbias vdd nbias vss rppd w=0.5u l=60u b=0
XMbias nbias nbias vss vss sg13_lv_nmos w=2u l=0.8u
XMpbn pbias nbias vss vss sg13_lv_nmos w=2u l=0.8u
XMpbp pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.8u

* FAST COMPARATOR
* 4u/0.5u inputs keep the three-sigma offset near 12 mV, inside the 30 mV guard with the ripple
XMft ftail nbias vss vss sg13_lv_nmos w=2u l=0.8u
XMf1 fa vctrl ftail vss sg13_lv_nmos w=4u l=0.5u
XMf2 fb l28 ftail vss sg13_lv_nmos w=4u l=0.5u
XMfa fa fa vdd vdd sg13_lv_pmos w=2u l=0.5u
XMfb fb fa vdd vdd sg13_lv_pmos w=2u l=0.5u
XMfg fgain fb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMfl fgain nbias vss vss sg13_lv_nmos w=2u l=0.8u
XMfip vfast fgain vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfin vfast fgain vss vss sg13_lv_nmos w=0.5u l=0.13u

* SLOW COMPARATOR
XMst stail pbias vdd vdd sg13_lv_pmos w=4u l=0.8u
XMs1 sa vctrl stail vdd sg13_lv_pmos w=8u l=0.5u
XMs2 sb l10 stail vdd sg13_lv_pmos w=8u l=0.5u
XMsa sa sa vss vss sg13_lv_nmos w=1u l=0.5u
XMsb sb sa vss vss sg13_lv_nmos w=1u l=0.5u
XMsg sgain sb vss vss sg13_lv_nmos w=2u l=0.5u
XMsl sgain pbias vdd vdd sg13_lv_pmos w=4u l=0.8u
XMsip sbuf sgain vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsin sbuf sgain vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsop vslow sbuf vdd vdd sg13_lv_pmos w=1u l=0.13u
XMson vslow sbuf vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends vmon
