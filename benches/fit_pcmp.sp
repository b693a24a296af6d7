hilat fit: pcmp threshold on cell9's edge in bands 1 to 3 (edge=9) or on cell8's in band 0 (edge=8)

.include ../circuits/wires.spice

* SUPPLY, PERIOD, BAND, EDGE, BRACKET AND HALVINGS
* the period, duty, raced edge, starting bracket and number of halvings are carried as voltages, so the
* control section can read them
vdd vdd 0 {vdd}
vperiod period 0 {1/fref}
vduty duty 0 {duty}
vrounds rounds 0 {rounds}
vfaststart fast_start 0 {fast_start}
vslowstart slow_start 0 {slow_start}
vedge edge 0 {edge}

* BAND BITS
* band 0 (both low) races cell8's edge, bands 1 to 3 cell9's
vbit0 b0 0 {vdd*bit0}
vbit1 b1 0 {vdd*bit1}

* CELL-LIKE DRIVE
* Complementary pulses with 100 ps edges stand in for a cell output pair ahead of each monitor buffer.
* The control section moves the sources of cell9, cell8 and cell4 to sweep the delay of the raced edge
* (cell9's or cell8's, as edge says), keeping cell9 at 9/edge, cell8 at 8/edge and cell4 at 4/edge of it.
vr0p r0p 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
vr0n r0n 0 pulse({vdd} 0 1n 100p 100p 0.9n 2n)
vr4p r4p 0 pulse(0 {vdd} 1.5n 100p 100p 0.9n 2n)
vr4n r4n 0 pulse({vdd} 0 1.5n 100p 100p 0.9n 2n)
vr8p r8p 0 pulse(0 {vdd} 2n 100p 100p 0.9n 2n)
vr8n r8n 0 pulse({vdd} 0 2n 100p 100p 0.9n 2n)
vr9p r9p 0 pulse(0 {vdd} 2n 100p 100p 0.9n 2n)
vr9n r9n 0 pulse({vdd} 0 2n 100p 100p 0.9n 2n)

* MONITOR BUFFERS
Xmb0 r0p r0n ref0 vdd 0 monbuf
Xmb4 r4p r4n mon4 vdd 0 monbuf
Xmb8 r8p r8n mon8 vdd 0 monbuf
Xmb9 r9p r9n mon9 vdd 0 monbuf
Xwm0 ref0 0 wire_mon
Xwm8 mon8 0 wire_mon
Xwm9 mon9 0 wire_mon

* LOADS AS IN THE TOP
* Detector held in reset, clock buffers on mon0 and mon8, sampler pins on mon4 and mon8, dummy pin on mon0.
* mon9 carries the same detector input, clock buffer and flop pin as mon0, all dummies. mon8 has one held
* flop clock pin here and pcmp's band 0 racing flop, against pcmp's two on ref0.
Xpfd ref0 mon8 vdd up upb dn dnb vdd 0 pfd
Xpfd9 mon9 0 vdd up9 upb9 dn9 dnb9 vdd 0 pfd
Xcb0 ref0 clk vdd 0 clkbuf
Xcb8 mon8 clk8 vdd 0 clkbuf
Xcb9 mon9 clk9 vdd 0 clkbuf
Xsd0 dum0 dum0n 0 ref0 vdd vdd 0 sg13g2_dfrbp_1
Xsd9 dum9 dum9n 0 mon9 vdd vdd 0 sg13g2_dfrbp_1
Xs3 smp3 smp3n 0 mon4 vdd vdd 0 sg13g2_dfrbp_1
Xs7 smp7 smp7n 0 mon8 vdd vdd 0 sg13g2_dfrbp_1
Xpd8a pd8a pd8an mon8 0 0 vdd 0 sg13g2_dfrbp_1

* COMPARATOR
* arm rises between ref0 edges 1 and 2, so edge 2 starts the race and edge 3 ends it
varm arm 0 pwl(0 0 1.5n 0 1.55n {vdd})
Xpc arm ref0 mon4 mon8 mon9 b0 b1 slow vdd 0 pcmp

.control

* DRIVE AT FREF
op
let supply = v(vdd)
let period = v(period)
let duty = v(duty)
let rounds = v(rounds)
let fast_start = v(fast_start)
let slow_start = v(slow_start)
let edge = v(edge)
set supply = "$&supply"
set period = "$&period"
set rounds = "$&rounds"
set fast_start = "$&fast_start"
set slow_start = "$&slow_start"
set edge = "$&edge"
* pcmp races cell8's edge in band 0 and cell9's in bands 1 to 3, so any other pairing sweeps an edge
* that pcmp does not race
let band_zero = (v(b0) lt supply/2) & (v(b1) lt supply/2)
if ((edge ne 8) & (edge ne 9)) | (band_zero & (edge ne 8)) | ((band_zero eq 0) & (edge ne 9))
  echo "edge must be 8 in band 0 (bit0 = bit1 = 0) and 9 in bands 1 to 3"
  quit 1
end
let width = $period*duty - 100e-12
let first = $period*0.3
let armed = first + $period*0.6
let armed_end = armed + 50e-12
* The run ends 0.9 T after the ref0 edge that closes the race. At the slow corner a clear decision reaches
* slow 440 ps after that edge and a near tie later still, and an unfinished fast answer reads as slow.
let stop = first + 2.9*$period
* the racing flops need T/100 or finer, because at T/50 the threshold moved by 6 ps
let step = $period/100
set width = "$&width"
set first = "$&first"
set stop = "$&stop"
set step = "$&step"
alter @varm[pwl] = [ 0 0 $&armed 0 $&armed_end $supply ]
alter @vr0p[pulse] = [ 0 $supply $first 100p 100p $width $period ]
alter @vr0n[pulse] = [ $supply 0 $first 100p 100p $width $period ]

* BISECTION ON THE LINE DELAY
* The raced edge's delay as an offset from T in ps, fast below and slow above. The sweep spans -200 to
* 100 ps, so 9 halvings leave 0.6 ps. The halving starts in the given bracket, and an end of it that the
* last bracket still touches is raced afterwards. Where that end gives the other answer, the halving
* goes on between it and the end of the sweep.
let resolution = 300
let halving = 0
while halving < $rounds
  let resolution = resolution/2
  let halving = halving + 1
end
set resolution = "$&resolution"
set fast_ps = $fast_start
set slow_ps = $slow_start
set fast_known = 0
set slow_known = 0
set points = 0
set races = 0
set open = 1
while $open
  let span = $slow_ps - $fast_ps
  set check = 0
  if span gt $resolution*1.001
    let middle = ($fast_ps + $slow_ps)/2
    set offset_ps = "$&middle"
  else
    if $fast_known eq 0
      set offset_ps = $fast_ps
      set check = 1
    else
      set offset_ps = $slow_ps
      set check = 2
    end
  end
  let raced = $period + $offset_ps*1e-12
  let start9 = $first + raced*9/$edge
  let start8 = $first + raced*8/$edge
  let start4 = $first + raced*4/$edge
  alter @vr9p[pulse] = [ 0 $supply $&start9 100p 100p $width $period ]
  alter @vr9n[pulse] = [ $supply 0 $&start9 100p 100p $width $period ]
  alter @vr8p[pulse] = [ 0 $supply $&start8 100p 100p $width $period ]
  alter @vr8n[pulse] = [ $supply 0 $&start8 100p 100p $width $period ]
  alter @vr4p[pulse] = [ 0 $supply $&start4 100p 100p $width $period ]
  alter @vr4n[pulse] = [ $supply 0 $&start4 100p 100p $width $period ]
  save v(slow)
  tran $step $stop 0 $step
  let count = $points + length(time)
  set points = "$&count"
  let answer = v(slow)[length(time)-1] gt $supply/2
  set answer = "$&answer"
  destroy all
  let next = $races + 1
  set races = "$&next"

  * ANSWER
  if $answer
    if $check eq 1
      set slow_ps = $fast_ps
      set fast_ps = -200
      set fast_known = 1
    else
      set slow_ps = $offset_ps
    end
    set slow_known = 1
  else
    if $check eq 2
      set fast_ps = $slow_ps
      set slow_ps = 100
      set slow_known = 1
    else
      set fast_ps = $offset_ps
    end
    set fast_known = 1
  end
  set open = 0
  let span = $slow_ps - $fast_ps
  if span gt $resolution*1.001
    set open = 1
  end
  if $fast_known eq 0
    set open = 1
  end
  if $slow_known eq 0
    set open = 1
  end
end

* RESULT
* a threshold left at either end of the sweep means pcmp never turned over inside it
let threshold_ps = ($fast_ps + $slow_ps)/2
if threshold_ps lt -199 | threshold_ps gt 99
  echo "pcmp did not turn over between T - 200 ps and T + 100 ps"
  quit 1
end
let pcmp_offset = threshold_ps*1e-12
echo "pcmp_offset = $&pcmp_offset"
echo "time_points = $points"
echo "races = $races"
.endc
.end
