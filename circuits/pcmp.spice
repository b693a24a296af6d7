.subckt pcmp arm ref0 mon4 mon8 slow vdd vss

* MEASUREMENT SEQUENCE
Xstart started started_n ref0 arm arm vdd vss sg13g2_dfrbp_1
Xmidway midway midway_n mon4 started arm vdd vss sg13g2_dfrbp_1

* RACING FLOPS
* Same cell and the same pin loads on both, so the line edge (mon8) and the
* next ref0 edge leave with equal clock-to-Q delay.
Xline lineedge lineedge_n mon8 midway arm vdd vss sg13g2_dfrbp_1
Xnextref refedge refedge_n ref0 started arm vdd vss sg13g2_dfrbp_1
Xmon8load mon8spare mon8spare_n mon8 vss arm vdd vss sg13g2_dfrbp_1

* LINE PATH
* XRlean alone sets the lean toward slow. Its length moves the threshold by about
* 10 ps per um, and 6 um puts it 44 to 54 ps below T over the corners.
XMl1n lineb lineedge vss vss sg13_lv_nmos w=1u l=0.13u
XMl1p lineb lineedge vdd vdd sg13_lv_pmos w=2u l=0.13u
XRlean lineb linerc vss rppd w=0.5u l=6u b=0
XCline linerc vss cap_cmim w=3.6u l=3.6u
XMl2n linereq linerc vss vss sg13_lv_nmos w=1u l=0.13u
XMl2p linereq linerc vdd vdd sg13_lv_pmos w=2u l=0.13u

* REF PATH
* the same inverters and capacitor without the resistor
XMr1n refb refedge vss vss sg13_lv_nmos w=1u l=0.13u
XMr1p refb refedge vdd vdd sg13_lv_pmos w=2u l=0.13u
XCref refb vss cap_cmim w=3.6u l=3.6u
XMr2n refreq refb vss vss sg13_lv_nmos w=1u l=0.13u
XMr2p refreq refb vdd vdd sg13_lv_pmos w=2u l=0.13u

* ARBITER
* Cross-coupled NAND pair: the first request to rise pulls its own output low and
* holds it there after the second arrives. A symmetric arbiter has no setup time,
* so the threshold no longer follows the flop's setup over the corners.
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
