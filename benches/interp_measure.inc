* Delay per code, steps, tap interval and power of the interpolator bench. The caller names the
* nodes fref (the reference frequency as a voltage), vdd, tap3, tap4 and iphase, and the interpolator's
* and its input buffers' supplies Vdi and Vdb. Code j runs for three periods from five periods on.

* TIMING FROM THE BENCH SOURCES
let period = 1/v(fref)[0]
let half = v(vdd)[0]/2
let start = 5*period
let window = 3*period
let unset = 1e9

* DELAY PER CODE
* The first tap3 edge after one settling cycle is measured, so its iphase edge ends before the next
* code change. Every delay starts at zero, so a code that is not measured leaves a zero step, which fails.
let delay = vector(8)*0
let k = 0
while k < 8
  let tw = start + k*window + period
  let ttap = unset
  let tphase = unset
  meas tran ttap when v(tap3)=$&half rise=1 td=$&tw
  if ttap = unset
    echo "code $&k: the tap3 edge was not found"
    quit 1
  end
  meas tran tphase when v(iphase)=$&half rise=1 td=$&ttap
  if tphase > start + (k + 1)*window
    echo "code $&k: the iphase edge was not found within the code's window"
    quit 1
  end
  let delay[k] = (tphase - ttap)*1e12
  let k = k + 1
end

* STEPS
let steps = delay[1,7] - delay[0,6]
let step_min_ps = vecmin(steps)
let step_max_ps = vecmax(steps)
echo delay_ps $&delay
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"

* INTERVAL AND POWER
* both from the last code's window
let t0 = start + 7*window
let t1 = t0 + window
let tinterval = unset
let ttap4 = unset
meas tran tinterval when v(tap3)=$&half rise=1 td=$&t0
meas tran ttap4 when v(tap4)=$&half rise=1 td=$&tinterval
if tinterval = unset | ttap4 = unset
  echo "the tap3 and tap4 edges for the interval were not found"
  quit 1
end
let tap_interval_ps = (ttap4 - tinterval)*1e12
let iinterp = unset
let ibuffer = unset
meas tran iinterp avg i(Vdi) from=$&t0 to=$&t1
meas tran ibuffer avg i(Vdb) from=$&t0 to=$&t1
if iinterp = unset | ibuffer = unset
  echo "a supply current was not measured"
  quit 1
end
let interp_power_uw = -iinterp*v(vdd)[0]*1e6
let ibuf_pair_power_uw = -ibuffer*v(vdd)[0]*1e6
echo "tap_interval_ps = $&tap_interval_ps"
echo "interp_power_uw = $&interp_power_uw"
echo "ibuf_pair_power_uw = $&ibuf_pair_power_uw"
