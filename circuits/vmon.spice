.subckt vmon vctrl vfast vslow vdd vss

* THRESHOLDS
* 30 units of 40 mV at 1.2 V, so ladder22 is 0.88 V (vfast) and ladder8 is 0.32 V (vslow), and a trim moves a tap.
* Both are fixed ratios of vdd for now and should later track the ends of the lock range by replicas.
XRL30 vdd ladder29 vss rppd w=0.5u l=8u b=0
XRL29 ladder29 ladder28 vss rppd w=0.5u l=8u b=0
XRL28 ladder28 ladder27 vss rppd w=0.5u l=8u b=0
XRL27 ladder27 ladder26 vss rppd w=0.5u l=8u b=0
XRL26 ladder26 ladder25 vss rppd w=0.5u l=8u b=0
XRL25 ladder25 ladder24 vss rppd w=0.5u l=8u b=0
XRL24 ladder24 ladder23 vss rppd w=0.5u l=8u b=0
XRL23 ladder23 ladder22 vss rppd w=0.5u l=8u b=0
XRL22 ladder22 ladder21 vss rppd w=0.5u l=8u b=0
XRL21 ladder21 ladder20 vss rppd w=0.5u l=8u b=0
XRL20 ladder20 ladder19 vss rppd w=0.5u l=8u b=0
XRL19 ladder19 ladder18 vss rppd w=0.5u l=8u b=0
XRL18 ladder18 ladder17 vss rppd w=0.5u l=8u b=0
XRL17 ladder17 ladder16 vss rppd w=0.5u l=8u b=0
XRL16 ladder16 ladder15 vss rppd w=0.5u l=8u b=0
XRL15 ladder15 ladder14 vss rppd w=0.5u l=8u b=0
XRL14 ladder14 ladder13 vss rppd w=0.5u l=8u b=0
XRL13 ladder13 ladder12 vss rppd w=0.5u l=8u b=0
XRL12 ladder12 ladder11 vss rppd w=0.5u l=8u b=0
XRL11 ladder11 ladder10 vss rppd w=0.5u l=8u b=0
XRL10 ladder10 ladder9 vss rppd w=0.5u l=8u b=0
XRL9 ladder9 ladder8 vss rppd w=0.5u l=8u b=0
XRL8 ladder8 ladder7 vss rppd w=0.5u l=8u b=0
XRL7 ladder7 ladder6 vss rppd w=0.5u l=8u b=0
XRL6 ladder6 ladder5 vss rppd w=0.5u l=8u b=0
XRL5 ladder5 ladder4 vss rppd w=0.5u l=8u b=0
XRL4 ladder4 ladder3 vss rppd w=0.5u l=8u b=0
XRL3 ladder3 ladder2 vss rppd w=0.5u l=8u b=0
XRL2 ladder2 ladder1 vss rppd w=0.5u l=8u b=0
XRL1 ladder1 vss vss rppd w=0.5u l=8u b=0

* BIAS
XRbias vdd nbias vss rppd w=0.5u l=120u b=0
XMbias nbias nbias vss vss sg13_lv_nmos w=1u l=0.8u
XMpbn pbias nbias vss vss sg13_lv_nmos w=1u l=0.8u
XMpbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.8u

* FAST COMPARATOR
XMft ftail nbias vss vss sg13_lv_nmos w=1u l=0.8u
XMf1 fa vctrl ftail vss sg13_lv_nmos w=2u l=0.5u
XMf2 fb ladder22 ftail vss sg13_lv_nmos w=2u l=0.5u
XMfa fa fa vdd vdd sg13_lv_pmos w=2u l=0.5u
XMfb fb fa vdd vdd sg13_lv_pmos w=2u l=0.5u
XMfg fgain fb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMfl fgain nbias vss vss sg13_lv_nmos w=1u l=0.8u
XMfip vfast fgain vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfin vfast fgain vss vss sg13_lv_nmos w=0.5u l=0.13u

* SLOW COMPARATOR
XMst stail pbias vdd vdd sg13_lv_pmos w=2u l=0.8u
XMs1 sa vctrl stail vdd sg13_lv_pmos w=4u l=0.5u
XMs2 sb ladder8 stail vdd sg13_lv_pmos w=4u l=0.5u
XMsa sa sa vss vss sg13_lv_nmos w=1u l=0.5u
XMsb sb sa vss vss sg13_lv_nmos w=1u l=0.5u
XMsg sgain sb vss vss sg13_lv_nmos w=2u l=0.5u
XMsl sgain pbias vdd vdd sg13_lv_pmos w=2u l=0.8u
XMsip sbuf sgain vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsin sbuf sgain vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsop vslow sbuf vdd vdd sg13_lv_pmos w=1u l=0.13u
XMson vslow sbuf vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends vmon
