.subckt pcmp arm ref0 mon4 line slow vdd vss

* MEASUREMENT SEQUENCE
Xstart started started_n ref0 arm arm vdd vss sg13g2_dfrbp_1
Xmidway midway midway_n mon4 started arm vdd vss sg13g2_dfrbp_1

* RACING FLOPS
* Same cell and the same pin loads on both, so the line edge and the next ref0
* edge leave with equal clock-to-Q delay. The line edge comes from cell9, one cell
* after tap7, which puts the lean toward slow at one ninth of the line delay.
Xline lineedge lineedge_n line midway arm vdd vss sg13g2_dfrbp_1
Xnextref refedge refedge_n ref0 started arm vdd vss sg13g2_dfrbp_1
Xlineload linespare linespare_n line vss arm vdd vss sg13g2_dfrbp_1

* LINE PATH
XMl1n lineb lineedge vss vss sg13_lv_nmos w=1u l=0.13u
XMl1p lineb lineedge vdd vdd sg13_lv_pmos w=2u l=0.13u
XMl2n linereq lineb vss vss sg13_lv_nmos w=1u l=0.13u
XMl2p linereq lineb vdd vdd sg13_lv_pmos w=2u l=0.13u

* REF PATH
XMr1n refb refedge vss vss sg13_lv_nmos w=1u l=0.13u
XMr1p refb refedge vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr2n refreq refb vss vss sg13_lv_nmos w=1u l=0.13u
XMr2p refreq refb vdd vdd sg13_lv_pmos w=2u l=0.13u

* ARBITER
* Cross-coupled NAND pair: the first request to rise pulls its own output low and
* holds it there after the second arrives. It has no setup time, so the threshold
* does not follow the flop's setup over the corners.
XMa1 lineon linereq vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMa2 lineon refon vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMa3 lineon refon linestack vss sg13_lv_nmos w=0.8u l=0.13u
XMa4 linestack linereq vss vss sg13_lv_nmos w=0.8u l=0.13u
XMb1 refon refreq vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb2 refon lineon vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb3 refon lineon refstack vss sg13_lv_nmos w=0.8u l=0.13u
XMb4 refstack refreq vss vss sg13_lv_nmos w=0.8u l=0.13u

* OUTPUT
* lineon stays high while arm is low and when the ref edge wins, so it is slow
XMo1n slowb lineon vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo1p slowb lineon vdd vdd sg13_lv_pmos w=1u l=0.13u
XMo2n slow slowb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo2p slow slowb vdd vdd sg13_lv_pmos w=1u l=0.13u
* dummy on refon
XMo3n fastb refon vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo3p fastb refon vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends pcmp
