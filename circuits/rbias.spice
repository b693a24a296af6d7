.subckt rbias vctrl vbn vbp vdd vss

* RANGE REFERENCE
* The lock range is set by two stacked diodes biased near their zero-temperature-coefficient point.
* A single diode at high current density rose by 60 mV from -40 to 125 C, which added to the cell's
* own speed-up when hot. The stack stays within about 2 percent over temperature and sits a few
* percent higher at slow process, against the rppd's lower current there. vmon and the clamp hold
* identical copies, and the clamp level, the slow-end limiter and both flag thresholds are taps of
* the same 32-unit ladder (about 29 mV a unit): l28 vfast trip, l27 clamp level, l11 slow end,
* l10 vslow trip, l9 limiter. Here l11 sets the floor current and l15 the trim pair's reference.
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

* AMPLIFIER BIAS
XRbias vdd nbias vss rppd w=0.5u l=100u b=0
XMbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u
XMpbn pbias nbias vss vss sg13_lv_nmos w=2u l=1u
XMpbp pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u

* CONVERTER
* forces vctrl across rc, so the cell current follows vctrl linearly; complementary input pairs,
* because vctrl spans 0.25 to 0.96 V and at 1.14 V neither pair alone covers it. The tails run at
* twice the bias mirror, so pconv with its 2 pF of gate follows vctrl within about a nanosecond.
XMn1 na vctrl ntail vss sg13_lv_nmos w=4u l=0.5u
XMn2 nb x ntail vss sg13_lv_nmos w=4u l=0.5u
XMnt ntail nbias vss vss sg13_lv_nmos w=8u l=1u
XMna na na vdd vdd sg13_lv_pmos w=2u l=0.5u
XMnb nb nb vdd vdd sg13_lv_pmos w=2u l=0.5u
XMnc nc na vdd vdd sg13_lv_pmos w=2u l=0.5u
XMnd nc nc vss vss sg13_lv_nmos w=1u l=0.5u
XMp1 pa vctrl ptail vdd sg13_lv_pmos w=8u l=0.5u
XMp2 pb x ptail vdd sg13_lv_pmos w=8u l=0.5u
XMpt ptail pbias vdd vdd sg13_lv_pmos w=16u l=1u
XMpa pa pa vss vss sg13_lv_nmos w=1u l=0.5u
XMpb pb pb vss vss sg13_lv_nmos w=1u l=0.5u
XMpc pd pa vss vss sg13_lv_nmos w=1u l=0.5u
XMpd pd pd vdd vdd sg13_lv_pmos w=2u l=0.5u
XMo1 pconv nb vdd vdd sg13_lv_pmos w=2u l=0.5u
XMo2 pconv nc vss vss sg13_lv_nmos w=1u l=0.5u
XMo3 pconv pb vss vss sg13_lv_nmos w=1u l=0.5u
XMo4 pconv pd vdd vdd sg13_lv_pmos w=2u l=0.5u
XCconv pconv vdd cap_cmim w=10u l=10u
* wide, so it stays saturated with x at vfast's trip and 1.14 V
XMout x pconv vdd vdd sg13_lv_pmos w=48u l=1u ng=6
XRc x vss vss rppd w=0.5u l=12.96u b=0

* FLOOR
* l11 across rf; with the converter this puts the slow end and the clamp level at about 420 and
* 655 uA of tail current at the slow corner, where band 3's slowest point is still 2.5 ns long and the
* cell still reaches full levels at 600 MHz
XMf1 pfloor l11 ftail vdd sg13_lv_pmos w=8u l=0.5u
XMf2 fb floor ftail vdd sg13_lv_pmos w=8u l=0.5u
XMft ftail pbias vdd vdd sg13_lv_pmos w=8u l=1u
XMfa pfloor fb vss vss sg13_lv_nmos w=1u l=0.5u
XMfb fb fb vss vss sg13_lv_nmos w=1u l=0.5u
XCfloor pfloor vdd cap_cmim w=10u l=10u
XMfo floor pfloor vdd vdd sg13_lv_pmos w=32u l=1u ng=4
XRf floor vss vss rppd w=0.5u l=8.91u b=0

* TAIL BIAS
* four times the converter and floor branches into a full cell tail, so vbn is a diode as strong as a
* cell and settles in under a nanosecond with every tail and the pump on it
XMcc vbn pconv vdd vdd sg13_lv_pmos w=192u l=1u ng=24
XMfc vbn pfloor vdd vdd sg13_lv_pmos w=128u l=1u ng=16
XMvbn vbn vbn vss vss sg13_lv_nmos w=80u l=0.8u ng=8

* LOAD BIAS
* The diode is two loads wide, so vbp's pole with every load gate on it sits near that of vbn.
* The feedforward from vbn gives a little more than the diode needs, and the trim takes part of it
* back through a pair fed from vbp itself. The trim is then a fraction of the load current rather than
* a fixed current, so a change of vctrl reaches vbp without waiting for the replica amplifier.
XMvbp vbp vbp vdd vdd sg13_lv_pmos w=48u l=0.8u ng=8
XMff vbp vbn vss vss sg13_lv_nmos w=96u l=0.8u ng=12
XMps psteer vbp vdd vdd sg13_lv_pmos w=20u l=0.8u ng=2
XMtrim vbp trim psteer vdd sg13_lv_pmos w=16u l=0.5u ng=2
* l15 (about 0.45 V) sits in the middle of the range that the amplifier's output can reach
XMdump vss l15 psteer vdd sg13_lv_pmos w=16u l=0.5u ng=2

* REPLICA
* a quarter-scale half cell with its input on and both loads, held at the crossing level (vdd/2):
* the loads then carry exactly the tail current between them, so rise and fall are alike and the tail
* keeps the headroom that it has at the crossing. The latch devices are present but off, as they are
* at the start of every edge.
XMrl1 xr vbp vdd vdd sg13_lv_pmos w=6u l=0.8u
XMrl2 xr vbp vdd vdd sg13_lv_pmos w=6u l=0.8u
XMrin xr vdd rtail vss sg13_lv_nmos w=2u l=0.13u
XMrt rtail vbn vss vss sg13_lv_nmos w=20u l=0.8u ng=2
XMrn xr vss vss vss sg13_lv_nmos w=0.55u l=0.56u
XMrp xr vdd vdd vdd sg13_lv_pmos w=0.4u l=0.26u
XRm1 vdd mid vss rppd w=0.5u l=20u b=0
XRm2 mid vss vss rppd w=0.5u l=20u b=0

* REPLICA AMPLIFIER
* a slow loop: 4 pF on trim and a 2u tail keep its crossing well below the vbp and xr poles, which it
* otherwise meets near 40 MHz and oscillates. It only corrects the ratio of load to tail current.
* About 2 kohm in series with the capacitor puts a zero near half the loop's natural frequency. Without
* it the loop rings for tens of nanoseconds after the line starts to switch.
XMa trim xr atail vss sg13_lv_nmos w=8u l=0.5u
XMb ab mid atail vss sg13_lv_nmos w=8u l=0.5u
XMat atail nbias vss vss sg13_lv_nmos w=2u l=1u
XMaa trim ab vdd vdd sg13_lv_pmos w=2u l=1u
XMab ab ab vdd vdd sg13_lv_pmos w=2u l=1u
XRz trim tz vss rppd w=0.5u l=4u b=0
XCtrim tz vss cap_cmim w=52u l=52u

.ends rbias
