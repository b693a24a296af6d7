.subckt pcmp arm ref0 mon4 line8 line9 band0 band1 slow vdd vss

* MEASUREMENT SEQUENCE
Xstart started started_n ref0 arm arm vdd vss sg13g2_dfrbp_1
Xmidway midway midway_n mon4 started arm vdd vss sg13g2_dfrbp_1

* BAND SELECT
* near is high in band 0 (both bits low), far in bands 1 to 3. The bits stay put while arm is high,
* so these gates are minimum size.
XMs1n near band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs2n near band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs1p nearp band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2p near band1 nearp vdd sg13_lv_pmos w=1u l=0.13u
XMs3n far near vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs3p far near vdd vdd sg13_lv_pmos w=1u l=0.13u

* EDGE SELECT
* The racing flop of the unselected edge keeps D low and never rises. Each D is a NOR of midway_n and
* the other band select, which is midway AND this one's select in one gate. D settles at mon4's edge,
* about half a period before the racing edge, so these gates are minimum size too.
XMd8an d8 midway_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd8bn d8 far vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd8ap d8p midway_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd8bp d8 far d8p vdd sg13_lv_pmos w=1u l=0.13u
XMd9an d9 midway_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd9bn d9 near vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd9ap d9p midway_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd9bp d9 near d9p vdd sg13_lv_pmos w=1u l=0.13u

* RACING FLOPS
* Same cell and the same pin loads on all three, so the line edge and the next ref0 edge leave with
* equal clock-to-Q delay. In bands 1 to 3 the line edge comes from cell9, one cell after tap7, which
* puts the lean toward slow at one ninth of the line delay. Band 0 has no faster band to move to, so
* it races tap7's own cell (line8) with no lean. line9 keeps two clock pins, one of them a held
* spare; line8 has only its racing flop, and the top adds the other pin as a dummy.
Xline9 edge9 edge9_n line9 d9 arm vdd vss sg13g2_dfrbp_1
Xline8 edge8 edge8_n line8 d8 arm vdd vss sg13g2_dfrbp_1
Xnextref refedge refedge_n ref0 started arm vdd vss sg13g2_dfrbp_1
Xlineload linespare linespare_n line9 vss arm vdd vss sg13g2_dfrbp_1

* LINE PATH
* The first stage merges the two racing flops in a NOR. Its pull-up is two series legs in swapped
* order, so either input sees the same stack and the same internal node, and either edge reaches
* linereq with the same delay. Each input has 1u of nmos and 2u of pmos gate, as the inverter it
* replaces, so the flops' Q load is unchanged.
XMl1an lineb edge9 vss vss sg13_lv_nmos w=1u l=0.13u
XMl1bn lineb edge8 vss vss sg13_lv_nmos w=1u l=0.13u
XMl1ap linex edge9 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMl1bp lineb edge8 linex vdd sg13_lv_pmos w=1u l=0.13u
XMl1cp liney edge8 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMl1dp lineb edge9 liney vdd sg13_lv_pmos w=1u l=0.13u
XMl2n linereq lineb vss vss sg13_lv_nmos w=1u l=0.13u
XMl2p linereq lineb vdd vdd sg13_lv_pmos w=2u l=0.13u

* REF PATH
* the same NOR as the line path's first stage with its second input held low, so both paths match
XMr1an refb refedge vss vss sg13_lv_nmos w=1u l=0.13u
XMr1bn refb vss vss vss sg13_lv_nmos w=1u l=0.13u
XMr1ap refx refedge vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr1bp refb vss refx vdd sg13_lv_pmos w=1u l=0.13u
XMr1cp refy vss vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr1dp refb refedge refy vdd sg13_lv_pmos w=1u l=0.13u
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
