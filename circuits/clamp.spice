.subckt clamp vctrl clk start_req rst_n start vdd vss

* START SYNCHRONISER
* the flops carry start_n, so their reset (Q low) asserts start
XMreqp request_n start_req vdd vdd sg13_lv_pmos w=1u l=0.13u
XMreqn request_n start_req vss vss sg13_lv_nmos w=0.5u l=0.13u
XF1 stage1 stage1_n clk request_n rst_n vdd vss sg13g2_dfrbp_1
XF2 start_n start_q clk stage1 rst_n vdd vss sg13g2_dfrbp_1
XMoutp start start_n vdd vdd sg13_lv_pmos w=4u l=0.13u
XMoutn start start_n vss vss sg13_lv_nmos w=2u l=0.13u

* RANGE REFERENCE
* The same diode stack and 32-unit ladder as in rbias and vmon, so the clamp level (l27) sits one unit
* inside vfast's trip (l28) and the limiter (l9) one unit beyond vslow's trip (l10) at every corner.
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

* CLAMP AMPLIFIER
* 1 kohm of degeneration keeps the loop crossing on vctrl below the mirror poles
XMcs csw start vss vss sg13_lv_nmos w=8u l=0.13u
XMct1 cs1 nbias csw vss sg13_lv_nmos w=4u l=0.8u
XMct2 cs2 nbias csw vss sg13_lv_nmos w=4u l=0.8u
XRcd cs1 cs2 vss rppd w=0.5u l=1.9u b=0
XMc1 ca l27 cs1 vss sg13_lv_nmos w=4u l=0.5u
XMc2 cb vctrl cs2 vss sg13_lv_nmos w=4u l=0.5u
* L 0.5 um keeps the pull-up output saturated at the clamp level at 1.14 V
XMca ca ca vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMcb cb cb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMcc cc cb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* 3.7 um rather than 4 holds vctrl about 6 mV under l27, so the clamp stays 30 mV inside vfast's trip at slow
XMcd cc cc vss vss sg13_lv_nmos w=3.7u l=1u ng=2
XMco1 vctrl ca vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
* seven fingers against eight on the pull-up, because this mirror sees about 0.3 V more drain voltage than its diode
XMco2 vctrl cc vss vss sg13_lv_nmos w=14u l=1u ng=7

* CLAMP OFF
* The pull-up gate is lifted first and hard, from the flop's Q_N one gate ahead of start_n, because a
* mirror left on after the other one stops moves vctrl by its whole output current at the release.
XMcoffa ca start_q vdd vdd sg13_lv_pmos w=4u l=0.13u
XMcoffb cb start vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcoffc cc start_n vss vss sg13_lv_nmos w=1u l=0.13u

* SLOW-END LIMITER
* The pull-up sees only the part of the vctrl-side current above XMlr's share of the tail (9.5 of 16),
* so it stays off until vctrl is 2 to 13 mV under l9. The output is sixteen times its diode. Under the
* full pump current vctrl then settles 30 to 80 mV below the onset, where every cell still passes 600 MHz.
XMlt ltail pbias vdd vdd sg13_lv_pmos w=16u l=0.8u ng=4
XMl1 la vctrl ltail vdd sg13_lv_pmos w=32u l=0.5u ng=4
XMl2 vss l9 ltail vdd sg13_lv_pmos w=32u l=0.5u ng=4
XMla la la vss vss sg13_lv_nmos w=2u l=0.5u
XMlm lx la vss vss sg13_lv_nmos w=2u l=0.5u
XMlr lx pbias vdd vdd sg13_lv_pmos w=9.5u l=0.8u ng=2
XMld lx lx vdd vdd sg13_lv_pmos w=4u l=0.5u
XMlo vctrl lx vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16

.ends clamp
