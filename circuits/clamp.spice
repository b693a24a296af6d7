.subckt clamp vctrl clk start_req rst_n start vdd vss

* START SYNCHRONISER
* the flops carry start_n, so their reset (Q low) asserts start
XMreqp request_n start_req vdd vdd sg13_lv_pmos w=1u l=0.13u
XMreqn request_n start_req vss vss sg13_lv_nmos w=0.5u l=0.13u
XF1 stage1 stage1_n clk request_n rst_n vdd vss sg13g2_dfrbp_1
XF2 start_n start_q clk stage1 rst_n vdd vss sg13g2_dfrbp_1
XMoutp start start_n vdd vdd sg13_lv_pmos w=4u l=0.13u
XMoutn start start_n vss vss sg13_lv_nmos w=2u l=0.13u

* LEVELS
* 24 equal units, so ladder17 is the clamp level (0.85 V) and ladder5 the limiter onset (0.25 V) at 1.2 V.
* Both are fixed ratios of vdd for now and should later track the ends of the lock range by replicas.
XRL24 vdd ladder23 vss rppd w=0.5u l=10u b=0
XRL23 ladder23 ladder22 vss rppd w=0.5u l=10u b=0
XRL22 ladder22 ladder21 vss rppd w=0.5u l=10u b=0
XRL21 ladder21 ladder20 vss rppd w=0.5u l=10u b=0
XRL20 ladder20 ladder19 vss rppd w=0.5u l=10u b=0
XRL19 ladder19 ladder18 vss rppd w=0.5u l=10u b=0
XRL18 ladder18 ladder17 vss rppd w=0.5u l=10u b=0
XRL17 ladder17 ladder16 vss rppd w=0.5u l=10u b=0
XRL16 ladder16 ladder15 vss rppd w=0.5u l=10u b=0
XRL15 ladder15 ladder14 vss rppd w=0.5u l=10u b=0
XRL14 ladder14 ladder13 vss rppd w=0.5u l=10u b=0
XRL13 ladder13 ladder12 vss rppd w=0.5u l=10u b=0
XRL12 ladder12 ladder11 vss rppd w=0.5u l=10u b=0
XRL11 ladder11 ladder10 vss rppd w=0.5u l=10u b=0
XRL10 ladder10 ladder9 vss rppd w=0.5u l=10u b=0
XRL9 ladder9 ladder8 vss rppd w=0.5u l=10u b=0
XRL8 ladder8 ladder7 vss rppd w=0.5u l=10u b=0
XRL7 ladder7 ladder6 vss rppd w=0.5u l=10u b=0
XRL6 ladder6 ladder5 vss rppd w=0.5u l=10u b=0
XRL5 ladder5 ladder4 vss rppd w=0.5u l=10u b=0
XRL4 ladder4 ladder3 vss rppd w=0.5u l=10u b=0
XRL3 ladder3 ladder2 vss rppd w=0.5u l=10u b=0
XRL2 ladder2 ladder1 vss rppd w=0.5u l=10u b=0
XRL1 ladder1 vss vss rppd w=0.5u l=10u b=0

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
XMc1 ca ladder17 cs1 vss sg13_lv_nmos w=4u l=0.5u
XMc2 cb vctrl cs2 vss sg13_lv_nmos w=4u l=0.5u
XMca ca ca vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMcb cb cb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMcc cc cb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMcd cc cc vss vss sg13_lv_nmos w=4u l=1u ng=2
XMco1 vctrl ca vdd vdd sg13_lv_pmos w=32u l=1u ng=8
* seven fingers against eight on the pull-up, because this mirror sees about 0.35 V more drain voltage than its diode
XMco2 vctrl cc vss vss sg13_lv_nmos w=14u l=1u ng=7

* clamp off
XMcoffa ca start vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcoffb cb start vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMcoffc cc start_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* SLOW-END LIMITER
* the pull-up sees only the part of the vctrl-side current above half the tail, so it is fully off above ladder5
* the output is only eight times its diode to keep the lx pole above the loop crossing at full pump current
XMlt ltail pbias vdd vdd sg13_lv_pmos w=16u l=0.8u ng=4
XMl1 la vctrl ltail vdd sg13_lv_pmos w=8u l=0.5u
XMl2 vss ladder5 ltail vdd sg13_lv_pmos w=8u l=0.5u
XMla la la vss vss sg13_lv_nmos w=2u l=0.5u
XMlm lx la vss vss sg13_lv_nmos w=2u l=0.5u
XMlr lx pbias vdd vdd sg13_lv_pmos w=8u l=0.8u ng=2
XMld lx lx vdd vdd sg13_lv_pmos w=4u l=0.5u
XMlo vctrl lx vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8

.ends clamp
