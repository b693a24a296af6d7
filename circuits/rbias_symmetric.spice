* Comparison block for the cell bench, not part of the IP.
.subckt rbias_symmetric vbn vbp vdd vss

* REPLICA
* a quarter-scale half cell with its input on and its tail on dcell's vbn; when its node equals vbp,
* both loads carry half the tail current at vbp, which is where the cell's low side settles
XMrd xr xr vdd vdd sg13_lv_pmos w=11u l=0.68u
XMrb xr vbp vdd vdd sg13_lv_pmos w=11u l=0.68u
XMrin xr vdd rtail vss sg13_lv_nmos w=2u l=0.13u
XMrt rtail vbn vss vss sg13_lv_nmos w=20u l=0.8u ng=2

* AMPLIFIER BIAS
* 30 uA mirrored from vbn, so the amplifier's current follows the cell current
XMbn pb vbn vss vss sg13_lv_nmos w=4u l=0.8u
XMbp pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMat atail pb vdd vdd sg13_lv_pmos w=8u l=0.5u

* AMPLIFIER
* PMOS pair, because vbp stays below about 0.65 V. The output is vbp and drives the inverting input,
* the replica node the other, so vbp rises while the replica node sits above it.
XMa da xr atail vdd sg13_lv_pmos w=8u l=0.5u
XMb vbp vbp atail vdd sg13_lv_pmos w=8u l=0.5u
XMc da da vss vss sg13_lv_nmos w=2u l=0.5u
XMd vbp da vss vss sg13_lv_nmos w=2u l=0.5u
XCc vbp vdd cap_cmim w=20u l=20u

.ends rbias_symmetric
