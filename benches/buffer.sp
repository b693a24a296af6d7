Hilat tap buffer duty cycle

* SUPPLY AND REFERENCE
.csparam period={1/fref}
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Vref source 0 pulse(0 {vdd} 0 80p 80p {0.5/fref-80p} {1/fref})
Rref source refclk 50

* BIAS
* The bench runs open loop at the corner's lock point, which buffer_lock.inc takes from the committed
* fit: the band that the logic's search keeps and the vctrl at which its line delay is one period.
Vctrl vctrl 0 0.52
Xbias vctrl vbn vbp vdd 0 rbias

* LINE
Xrx refclk inp inn vdd 0 rx
Xcell0 inp inn c0p c0n vbn vbp vdd 0 dcell
Xcell1 c0p c0n c1p c1n vbn vbp vdd 0 dcell
Xcell2 c1p c1n c2p c2n vbn vbp vdd 0 dcell
Xcell3 c2p c2n c3p c3n vbn vbp vdd 0 dcell
Xcell4 c3p c3n c4p c4n vbn vbp vdd 0 dcell
Xcell5 c4p c4n c5p c5n vbn vbp vdd 0 dcell
Xcell6 c5p c5n c6p c6n vbn vbp vdd 0 dcell
Xcell7 c6p c6n c7p c7n vbn vbp vdd 0 dcell
Xcell8 c7p c7n c8p c8n vbn vbp vdd 0 dcell
Xcell9 c8p c8n c9p c9n vbn vbp vdd 0 dcell

* MONITOR BUFFERS
Xmon0 c0p c0n mon0 vdd 0 monbuf
Cmon0 mon0 0 10f
Xmon1 c1p c1n mon1 vdd 0 monbuf
Cmon1 mon1 0 10f
Xmon2 c2p c2n mon2 vdd 0 monbuf
Cmon2 mon2 0 10f
Xmon3 c3p c3n mon3 vdd 0 monbuf
Cmon3 mon3 0 10f
Xmon4 c4p c4n mon4 vdd 0 monbuf
Cmon4 mon4 0 10f
Xmon5 c5p c5n mon5 vdd 0 monbuf
Cmon5 mon5 0 10f
Xmon6 c6p c6n mon6 vdd 0 monbuf
Cmon6 mon6 0 10f
Xmon7 c7p c7n mon7 vdd 0 monbuf
Cmon7 mon7 0 10f
Xmon8 c8p c8n mon8 vdd 0 monbuf
Cmon8 mon8 0 10f

* INTERPOLATOR INPUT BUFFERS, BAND CAPACITORS AND WIRES
Vb0 b0 0 0
Vb1 b1 0 0
Xib0 c0p c0n ib0p ib0n vdd 0 ibuf
Xbp0 c0p b0 b1 vdd 0 bandcap
Xbn0 c0n b0 b1 vdd 0 bandcap
Cwp0 c0p 0 3f
Cwn0 c0n 0 3f
Xib1 c1p c1n ib1p ib1n vdd 0 ibuf
Xbp1 c1p b0 b1 vdd 0 bandcap
Xbn1 c1n b0 b1 vdd 0 bandcap
Cwp1 c1p 0 3f
Cwn1 c1n 0 3f
Xib2 c2p c2n ib2p ib2n vdd 0 ibuf
Xbp2 c2p b0 b1 vdd 0 bandcap
Xbn2 c2n b0 b1 vdd 0 bandcap
Cwp2 c2p 0 3f
Cwn2 c2n 0 3f
Xib3 c3p c3n ib3p ib3n vdd 0 ibuf
Xbp3 c3p b0 b1 vdd 0 bandcap
Xbn3 c3n b0 b1 vdd 0 bandcap
Cwp3 c3p 0 3f
Cwn3 c3n 0 3f
Xib4 c4p c4n ib4p ib4n vdd 0 ibuf
Xbp4 c4p b0 b1 vdd 0 bandcap
Xbn4 c4n b0 b1 vdd 0 bandcap
Cwp4 c4p 0 3f
Cwn4 c4n 0 3f
Xib5 c5p c5n ib5p ib5n vdd 0 ibuf
Xbp5 c5p b0 b1 vdd 0 bandcap
Xbn5 c5n b0 b1 vdd 0 bandcap
Cwp5 c5p 0 3f
Cwn5 c5n 0 3f
Xib6 c6p c6n ib6p ib6n vdd 0 ibuf
Xbp6 c6p b0 b1 vdd 0 bandcap
Xbn6 c6n b0 b1 vdd 0 bandcap
Cwp6 c6p 0 3f
Cwn6 c6n 0 3f
Xib7 c7p c7n ib7p ib7n vdd 0 ibuf
Xbp7 c7p b0 b1 vdd 0 bandcap
Xbn7 c7n b0 b1 vdd 0 bandcap
Cwp7 c7p 0 3f
Cwn7 c7n 0 3f
Xib8 c8p c8n ib8p ib8n vdd 0 ibuf
Xbp8 c8p b0 b1 vdd 0 bandcap
Xbn8 c8n b0 b1 vdd 0 bandcap
Cwp8 c8p 0 3f
Cwn8 c8n 0 3f
Xbp9 c9p b0 b1 vdd 0 bandcap
Xbn9 c9n b0 b1 vdd 0 bandcap

* TAP BUFFERS
Xref0 c0p c0n ref0 vdd 0 tapbuf
Cref0 ref0 0 20f
Xtap0 c1p c1n tap0 vdd 0 tapbuf
Ctap0 tap0 0 20f
Xtap1 c2p c2n tap1 vdd 0 tapbuf
Ctap1 tap1 0 20f
Xtap2 c3p c3n tap2 vdd 0 tapbuf
Ctap2 tap2 0 20f
Xtap3 c4p c4n tap3 vdd 0 tapbuf
Ctap3 tap3 0 20f
Xtap4 c5p c5n tap4 vdd 0 tapbuf
Ctap4 tap4 0 20f
Xtap5 c6p c6n tap5 vdd 0 tapbuf
Ctap5 tap5 0 20f
Xtap6 c7p c7n tap6 vdd 0 tapbuf
Ctap6 tap6 0 20f
Xtap7 c8p c8n tap7 vdd 0 tapbuf
Ctap7 tap7 0 20f

.include $ROOT/benches/buffer_lock.inc

.control
set width=200

* LOCK POINT
* buffer_lock.inc leaves lock_band at -1 where no committed fit holds this supply, temperature and
* frequency (the temperature ends of make temp-ends); the band and vctrl are then searched on these
* transistors as below.
if lock_band < 0
  let half = vsup/2
  let tstep = period/50
  let tstop = 4*period
  let t_edge = 2*period

  * The band is the one that the logic's search keeps: successive approximation over the band bits,
  * band b reading fast when its clamped delay (ref0 to tap7, vctrl at the clamp level) is below 8T/9 in
  * bands 1 to 3 and below T in band 0, since pcmp races cell9's edge there and tap7's own in band 0
  * against the next ref0 edge (its offsets are under 1 ps in every fit).
  * The clamp level is tap 27 of the range reference's ladder, 0.79 V within 10 mV at every corner.
  * vctrl is then bisected in that band until ref0 to tap7 is one period. Each step is a short run at
  * T/50, with the delay summed cell by cell so that no tap edge is taken from the wrong cycle.
  let clamp_level = 0.79
  let band = 2
  let fast_2 = -1
  let fast_1 = -1
  let searching = 1
  let vlow = 0.33
  let vhigh = clamp_level
  let vtry = clamp_level
  let bisections = 0
  while bisections < 6
    let b0_level = vsup*(band - 2*floor(band/2))
    let b1_level = vsup*floor(band/2)
    alter vctrl dc = $&vtry
    alter vb0 dc = $&b0_level
    alter vb1 dc = $&b1_level
    tran $&tstep $&tstop 0 $&tstep
    let t_from = -1
    meas tran t_from when v(ref0)=half rise=1 from=$&t_edge
    if t_from < 0
      echo "ref0 edge not found in the lock point search"
      quit 1
    end
    let delay = 0
    let tap = 0
    while tap < 8
      let t_next = -1
      meas tran t_next when v(tap$&tap)=half rise=1 from=$&t_from
      if t_next < 0
        echo "tap$&tap edge not found in the lock point search"
        quit 1
      end
      let delay = delay + t_next - t_from
      let t_from = t_next
      let tap = tap + 1
    end
    if searching > 0.5
      let raced = delay*9/8
      if band = 0
        let raced = delay
      end
      let fast = raced le period
      echo "band $&band clamped delay $&delay fast $&fast"
      if band = 2
        let fast_2 = fast
        if fast
          let band = 3
        else
          let band = 1
        end
      else
        if band = 3
          if fast = 0
            let band = 2
          end
          let searching = 0
        else
          if band = 1
            if fast
              let searching = 0
            else
              let band = 0
            end
          else
            if fast = 0
              echo "band 0 reads slow at the clamp level, so the search would end with err 01"
              quit 1
            end
            let searching = 0
          end
        end
      end
      if searching < 0.5
        let vtry = (vlow + vhigh)/2
      end
    else
      if delay > period
        let vlow = vtry
      else
        let vhigh = vtry
      end
      let vtry = (vlow + vhigh)/2
      let bisections = bisections + 1
    end
  end
  let lock_band = band
  let lock_vctrl = vtry
else
  echo "lock point of the committed fit, not searched on these transistors"
end
print lock_band lock_vctrl
let b0_level = vsup*(lock_band - 2*floor(lock_band/2))
let b1_level = vsup*floor(lock_band/2)
alter vctrl dc = $&lock_vctrl
alter vb0 dc = $&b0_level
alter vb1 dc = $&b1_level

* MEASURED RUN
let tstep = period/200
let tstop = 14*period
tran $&tstep $&tstop 0 $&tstep
.endc

* DUTY CYCLE
.include $ROOT/benches/buffer_measure.inc

.end
