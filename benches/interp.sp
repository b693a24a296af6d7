Hilat interpolator bench

* STIMULUS TIMING
* band 1 with vc from a fit at typical puts one cell near T/8 from 400 to 600 MHz
.param tref={1/fref}
.param vc={min(0.85, max(0.35, 0.41 + 1.5e-9*(fref - 4e8)))}
.param tstart={5*tref}
.param tcode={3*tref}
.param tedge=100p

* SUPPLIES
* the interpolator and its two input buffers have their own feeds, so their power can be read apart
Vdd vdd 0 {vdd}
Vdi vddi 0 {vdd}
Vdb vddb 0 {vdd}

* FREQUENCY FOR THE CONTROL BLOCK
Vfref fref 0 {fref}

* REFERENCE
Vref refsrc 0 PULSE(0 {vdd} {tref/4} 80p 80p {tref/2-80p} {tref})
Rref refsrc refclk 50
Xrx refclk r0p r0n vdd 0 rx

* BIAS AND BAND
Vctrl vctrl 0 {vc}
Xbias vctrl vbn vbp vdd 0 rbias
Vb0 b0 0 {vdd}
Vb1 b1 0 0

* LINE
Xcell0 r0p r0n o0p o0n vbn vbp vdd 0 dcell
Xcell1 o0p o0n o1p o1n vbn vbp vdd 0 dcell
Xcell2 o1p o1n o2p o2n vbn vbp vdd 0 dcell
Xcell3 o2p o2n o3p o3n vbn vbp vdd 0 dcell
Xcell4 o3p o3n o4p o4n vbn vbp vdd 0 dcell
Xcell5 o4p o4n o5p o5n vbn vbp vdd 0 dcell
Xcell6 o5p o5n o6p o6n vbn vbp vdd 0 dcell

* BAND CAPACITORS
Xband0p o0p b0 b1 vdd 0 bandcap
Xband0n o0n b0 b1 vdd 0 bandcap
Xband1p o1p b0 b1 vdd 0 bandcap
Xband1n o1n b0 b1 vdd 0 bandcap
Xband2p o2p b0 b1 vdd 0 bandcap
Xband2n o2n b0 b1 vdd 0 bandcap
Xband3p o3p b0 b1 vdd 0 bandcap
Xband3n o3n b0 b1 vdd 0 bandcap
Xband4p o4p b0 b1 vdd 0 bandcap
Xband4n o4n b0 b1 vdd 0 bandcap
Xband5p o5p b0 b1 vdd 0 bandcap
Xband5n o5n b0 b1 vdd 0 bandcap
Xband6p o6p b0 b1 vdd 0 bandcap
Xband6n o6n b0 b1 vdd 0 bandcap

* TAP AND MONITOR BUFFERS
Xtap2 o3p o3n tap2 vdd 0 tapbuf
Xtap3 o4p o4n tap3 vdd 0 tapbuf
Xtap4 o5p o5n tap4 vdd 0 tapbuf
Ctap2 tap2 0 20f
Ctap3 tap3 0 20f
Ctap4 tap4 0 20f
Xmon3 o3p o3n mon3 vdd 0 monbuf
Xmon4 o4p o4n mon4 vdd 0 monbuf
Xmon5 o5p o5n mon5 vdd 0 monbuf

* INPUT BUFFERS
* cell4 (tap3) and cell5 (tap4) feed the interpolator, the rest are dummies
Xbuf0 o0p o0n d0p d0n vdd 0 ibuf
Xbuf1 o1p o1n d1p d1n vdd 0 ibuf
Xbuf2 o2p o2n d2p d2n vdd 0 ibuf
Xbuf3 o3p o3n d3p d3n vdd 0 ibuf
Xbuf4 o4p o4n ap an vddb 0 ibuf
Xbuf5 o5p o5n bp bn vddb 0 ibuf
Xbuf6 o6p o6n d6p d6n vdd 0 ibuf

* INTERPOLATOR
Xinterp ap an bp bn c0 c1 c2 c3 c4 c5 c6 c7 ip in vddi 0 interp
Xiphase ip in iphase vdd 0 tapbuf
Ciphase iphase 0 20f

* CODE
* c(j) rises at the start of the window for code j+1, so the code counts 0 to 7 once and c7 stays low
Vc0 c0 0 PWL(0 0 {tstart+1*tcode} 0 {tstart+1*tcode+tedge} {vdd})
Vc1 c1 0 PWL(0 0 {tstart+2*tcode} 0 {tstart+2*tcode+tedge} {vdd})
Vc2 c2 0 PWL(0 0 {tstart+3*tcode} 0 {tstart+3*tcode+tedge} {vdd})
Vc3 c3 0 PWL(0 0 {tstart+4*tcode} 0 {tstart+4*tcode+tedge} {vdd})
Vc4 c4 0 PWL(0 0 {tstart+5*tcode} 0 {tstart+5*tcode+tedge} {vdd})
Vc5 c5 0 PWL(0 0 {tstart+6*tcode} 0 {tstart+6*tcode+tedge} {vdd})
Vc6 c6 0 PWL(0 0 {tstart+7*tcode} 0 {tstart+7*tcode+tedge} {vdd})
Vc7 c7 0 0

.options method=trap
.tran {tref/80} {tstart+8*tcode+tref} 0 {tref/80}

.control
run
.include $ROOT/benches/interp_measure.inc
.endc

.end
