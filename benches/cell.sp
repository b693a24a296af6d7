hilat latched cell beside the plain and the symmetric-load replica-bias cells
* The unlatched cell is the same cell without its two latches. It is kept here as a comparison and is not in the IP.
.subckt dcell_unlatched inp inn outp outn vbn vbp vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XM3 tail vbn vss vss sg13_lv_nmos w=80u l=0.8u ng=8
XM4 outp vbp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=4
XM5 outn vbp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=4
.ends dcell_unlatched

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
Xpa rxp rxn pap pan vbn vbp vdd 0 dcell_unlatched
Xpdut pap pan pop pon vbn vbp vdd 0 dcell_unlatched
Xpc pop pon pcp pcn vbn vbp vdd 0 dcell_unlatched
Xpla pap pan b0 b1 vdd 0 cell_load
Xplo pop pon b0 b1 vdd 0 cell_load
Xplc pcp pcn b0 b1 vdd 0 cell_load

* SYMMETRIC-LOAD CELL
* its tails sit on the latched cell's vbn and its own replica sets its vbp
Xsbias vbn sbp vdd 0 rbias_symmetric
Xsa rxp rxn sap san vbn sbp vdd 0 dcell_symmetric
Xsdut sap san sop son vbn sbp vdd 0 dcell_symmetric
Xsc sop son scp scn vbn sbp vdd 0 dcell_symmetric
Xsla sap san b0 b1 vdd 0 cell_load
Xslo sop son b0 b1 vdd 0 cell_load
Xslc scp scn b0 b1 vdd 0 cell_load

.csparam fclk={fref}
.csparam supply={vdd}
.save v(ap) v(an) v(op) v(on) v(cp) v(pap) v(pan) v(pop) v(pon) v(pcp) v(sap) v(san) v(sop) v(son) v(scp)
+ v(xlo.tap) v(xplo.tap) v(xslo.tap) v(sbp) v(xsbias.xr) v(xbias.xr) v(xbias.mid) v(xbias.l27) v(xbias.l11) v(xbias.l9)
+ @n.xdut.xm3.nsg13_lv_nmos[vds] @n.xdut.xm3.nsg13_lv_nmos[vdss]
.control
.include $ROOT/benches/cell_start.inc

* BIAS FIGURES
* running extremes like the cells' own, from the failing side
let bias_points = 0
let margin = -1
let replica = 1
let plain_replica = 1

* TIMING
let vsupply = supply
let period = 1/fclk
let stop = 4.2*period
let tstep = period/100

* CONTROL RANGE
* rbias holds the same range reference as vmon and the clamp: l27 is the clamp level, l11 the slow
* end and l9 the limiter, which holds vctrl at the bottom of the range that the loop can reach
let clamp = 0
let slow = 0
let limiter = 0
let level = 0
op
let const.clamp = v(xbias.l27)
let const.slow = v(xbias.l11)
let const.limiter = v(xbias.l9)
if const.clamp - const.slow < 0.3 | const.slow - const.limiter < 0.02
  echo "the control range was not read from rbias"
  quit 1
end
let span = const.clamp - const.slow
echo "clamp_level_v = $&const.clamp"
echo "limiter_level_v = $&const.limiter"
echo "range_v = $&span"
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
  foreach rung 27 11 9
    if $rung = 27
      let const.level = const.clamp
    end
    if $rung = 11
      let const.level = const.slow
    end
    if $rung = 9
      let const.level = const.limiter
    end
    alter vctrl dc = $&const.level
    tran $&const.tstep $&const.stop
    echo "point band $band vctrl $&const.level at l$rung"

    * CELLS
    foreach cell 0 1 2
      let const.cell = $cell
      if $cell = 0
        let prev_p = v(ap)
        let prev_n = v(an)
        let dut_p = v(op)
        let dut_n = v(on)
        let next_p = v(cp)
        let tap = v(xlo.tap)
      end
      if $cell = 1
        let prev_p = v(pap)
        let prev_n = v(pan)
        let dut_p = v(pop)
        let dut_n = v(pon)
        let next_p = v(pcp)
        let tap = v(xplo.tap)
      end
      if $cell = 2
        let prev_p = v(sap)
        let prev_n = v(san)
        let dut_p = v(sop)
        let dut_n = v(son)
        let next_p = v(scp)
        let tap = v(xslo.tap)
      end
.include $ROOT/benches/cell_measure.inc
    end

    * LATCHED TAIL AT THE OUTPUT CROSSING AND REPLICA ERRORS
    let tx = -1
    meas tran tx when v(op)=v(on) cross=last
    if tx < 0
      echo "the latched cell's output crossing was not measured"
      quit 1
    end
    let headroom = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss]
    let mx = -1e9
    meas tran mx find headroom at=$&tx
    if mx < -1e8
      echo "the latched cell's tail margin was not measured"
      quit 1
    end
    let offset = abs(v(xbias.xr)[0] - v(xbias.mid)[0])
    let plain_offset = abs(v(xsbias.xr)[0] - v(sbp)[0])
    echo "bias tail_margin $&mx replica_offset $&offset plain_replica_offset $&plain_offset"
    let first = const.bias_points eq 0
    if first | mx < const.margin
      let const.margin = mx
    end
    if first | offset > const.replica
      let const.replica = offset
    end
    if first | plain_offset > const.plain_replica
      let const.plain_replica = plain_offset
    end
    let const.bias_points = const.bias_points + 1
    destroy all
  end
end

.include $ROOT/benches/cell_report.inc
let tail_margin_mv = margin*1000
let replica_error_mv = replica*1000
let plain_replica_error_mv = plain_replica*1000
echo "tail_margin_mv = $&tail_margin_mv"
echo "replica_error_mv = $&replica_error_mv"
echo "plain_replica_error_mv = $&plain_replica_error_mv"
.endc
.end
