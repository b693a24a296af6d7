hilat latched cell beside the plain replica-bias cell
* The plain cell is the same cell without its two latches. It is kept here as the comparison and is not in the IP.
.subckt dcell_plain inp inn outp outn vbn vbp vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XM3 tail vbn vss vss sg13_lv_nmos w=80u l=0.8u ng=8
XM4 outp vbp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=4
XM5 outn vbp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=4
.ends dcell_plain

* IP LOAD ON ONE CELL OUTPUT PAIR
.subckt cell_load p n b0 b1 vdd vss
Xbp p b0 b1 vdd vss bandcap
Xbn n b0 b1 vdd vss bandcap
Xtb p n tap vdd vss tapbuf
Xmb p n mon vdd vss monbuf
Xib p n ibp ibn vdd vss ibuf
Ct tap vss 20f
Cwp p vss 3f
Cwn n vss 3f
.ends cell_load

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 0 80p 80p {0.5/fref-80p} {1/fref})
rref refsrc refclk 50
vctrl vctrl 0 0.6
vb0 b0 0 0
vb1 b1 0 0
Xbias vctrl vbn vbp vdd 0 rbias
Xrx refclk rxp rxn vdd 0 rx

* LATCHED CELL: driver, cell under test, next stage
Xa rxp rxn ap an vbn vbp vdd 0 dcell
Xdut ap an op on vbn vbp vdd 0 dcell
Xc op on cp cn vbn vbp vdd 0 dcell
Xla ap an b0 b1 vdd 0 cell_load
Xlo op on b0 b1 vdd 0 cell_load
Xlc cp cn b0 b1 vdd 0 cell_load

* PLAIN CELL: same chain without latches
Xpa rxp rxn pap pan vbn vbp vdd 0 dcell_plain
Xpdut pap pan pop pon vbn vbp vdd 0 dcell_plain
Xpc pop pon pcp pcn vbn vbp vdd 0 dcell_plain
Xpla pap pan b0 b1 vdd 0 cell_load
Xplo pop pon b0 b1 vdd 0 cell_load
Xplc pcp pcn b0 b1 vdd 0 cell_load

.csparam fclk={fref}
.csparam vsupply={vdd}
.save v(op) v(on) v(pop) v(pon) v(xbias.xr) v(xbias.mid) v(xbias.l27) v(xbias.l11)
+ @n.xdut.xm3.nsg13_lv_nmos[vds] @n.xdut.xm3.nsg13_lv_nmos[vdss]
.control
* running extremes and the range live in the const plot, so every analysis's plot can reach them
let high = 100
let low = 0
let plain_high = 100
let plain_low = 0
let margin = 1
let replica = 0
let clamp = 0
let span = 0
let level = 0
let period = 1/fclk
let settle = 3*period
let stop = 4.2*period
let tstep = period/100

* CONTROL RANGE
* rbias holds the same range reference as vmon and the clamp: l27 is the clamp level and l11 the slow end
op
let const.clamp = v(xbias.l27)
let const.span = v(xbias.l27) - v(xbias.l11)
if const.span < 0.3
  echo "the control range was not read from rbias"
  quit 1
end
echo "clamp_level_v = $&const.clamp"
echo "range_v = $&const.span"
destroy all

foreach band 0 1 2 3
  if $band = 0
    alter vb0 dc = 0
    alter vb1 dc = 0
  end
  if $band = 1
    alter vb0 dc = $&const.vsupply
    alter vb1 dc = 0
  end
  if $band = 2
    alter vb0 dc = 0
    alter vb1 dc = $&const.vsupply
  end
  if $band = 3
    alter vb0 dc = $&const.vsupply
    alter vb1 dc = $&const.vsupply
  end
  foreach share 0 0.5 1
    let const.level = const.clamp - $share*const.span
    alter vctrl dc = $&const.level
    tran $&const.tstep $&const.stop
    let hi = -1
    let lo = -1
    let phi = -1
    let plo = -1
    let tx = -1
    let mx = -1
    meas tran hi max v(op) from=$&const.settle to=$&const.stop
    meas tran lo min v(op) from=$&const.settle to=$&const.stop
    meas tran phi max v(pop) from=$&const.settle to=$&const.stop
    meas tran plo min v(pop) from=$&const.settle to=$&const.stop
    meas tran tx when v(op)=v(on) cross=last
    if hi < 0 | lo < -0.5 | phi < 0 | plo < -0.5 | tx < 0
      echo "a level or the output crossing was not measured"
      quit 1
    end
    let headroom = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss]
    meas tran mx find headroom at=tx
    let offset = abs(v(xbias.xr)[0] - v(xbias.mid)[0])
    echo "point band $band vctrl $&const.level high $&hi low $&lo plain_high $&phi plain_low $&plo tail_margin $&mx replica_offset $&offset"
    if hi/const.vsupply*100 < const.high
      let const.high = hi/const.vsupply*100
    end
    if lo/const.vsupply*100 > const.low
      let const.low = lo/const.vsupply*100
    end
    if phi/const.vsupply*100 < const.plain_high
      let const.plain_high = phi/const.vsupply*100
    end
    if plo/const.vsupply*100 > const.plain_low
      let const.plain_low = plo/const.vsupply*100
    end
    if mx < const.margin
      let const.margin = mx
    end
    if offset > const.replica
      let const.replica = offset
    end
    destroy all
  end
end
setplot const
let tail_margin_mv = margin*1000
let replica_error_mv = replica*1000
echo "high_min_pct = $&high"
echo "low_max_pct = $&low"
echo "plain_high_min_pct = $&plain_high"
echo "plain_low_max_pct = $&plain_low"
echo "tail_margin_mv = $&tail_margin_mv"
echo "replica_error_mv = $&replica_error_mv"
.endc
.end
