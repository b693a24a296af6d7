# Phase-domain model

The model steps the analog part of the IP once per reference cycle and clocks a Python copy of the logic once per clk_div cycle. It takes every number from block simulations at the corner, so the lock time, the harmonic-lock count and the bandwidth ratio belong to that corner's circuits. hilat/analog.py holds the fit, the loop's equations and the analog part, hilat/sequence.py the logic's sequence with the band search and the cold starts, and hilat/model.py the bench with its fits.

## Loop near lock

Each reference cycle the detector pairs the tap7 edge from ref0 edge n with ref0 edge n+1, and the pump moves Icp times the pulse width onto the loop capacitance C. Icp is the current of the band in use, because the pump's finger count follows the band bits. With Kdl the line's delay gain at the lock point, the line delay moves by g e[n], where g = Icp Kdl / C.

The correction reaches the eight tap cells of edge n+1. It reaches cell0 only from edge n+2 on, because edge n+1 has already left cell0 when the pump pulse starts. ref0's period therefore shortens once by g e[n]/8 and returns to T a cycle later, which gives

    e[n+1] = e[n] (1 - 7g/8) - e[n-1] g/8

Without the bias lag, the first reaction to a reference phase step is 7g/8 of the step, as in Hilat architecture (Loop). The decay after it is set by the slower root of z^2 - (1 - 7g/8) z + g/8, which lies close to 1 - g rather than 1 - 7g/8. At g = 0.16 the time constant is 15 percent shorter than 1 - 7g/8 gives. The event model in hilat/analog.py gives this recurrence by itself, and tests/test_model.py checks it against the closed form. The bandwidth ratio uses the same recurrence. It is the -3 dB point of the share of a line-delay disturbance that the loop cancels, g w G / (1 - w + g w G) with w = exp(-j omega T) and G = (7 + w)/8.

The line follows vctrl only through rbias, whose converter, feedforward and replica trim loop lag by several cycles. The event model, the recurrence and the bandwidth all carry this lag, as the note on the bias lag in the loop model describes.

## Away from lock

Away from lock the model follows edges rather than the recurrence:
- Each band's line delay comes from its fitted curve. 1/delay follows the cell current and is close to linear in vctrl, so it is the interpolated quantity (PCHIP between measured levels).
- The detector works event by event. A ref0 edge closes a down pulse or opens an up pulse, a tap7 edge closes an up pulse or opens a down pulse. A release with the clamped delay above T therefore pairs the wrong edges and settles on a harmonic, as the transistors would.
- After each comparison the detector ignores every edge that arrives within its fitted blind time of the comparison's later edge, as the transistor detector does while its reset and arms recover (the note on the detector blind time in the model).
- An edge launched while an up pulse is open takes its line delay when that pulse closes (at most half a line delay later), so the pulse that it pairs with has already moved vctrl.
- Up and down currents are taken apart, each as a function of vctrl. vctrl stops at the limiter level and at the top of the pump sweep.
- While start is high the clamp pulls vctrl to its level with the fitted time constant, and the detector is held in reset. start follows start_req through two ref0 edges plus the clk and release delays.
- smp[k] is tap k sampled on clk, which lags ref0 by clk_delay. Tap k rises at (k+1)/8 of the line delay after its ref0 edge and stays high for the reference's high time.
- pcmp starts on the first ref0 edge after arm rises and decides on the next one. It reads slow when the tap7 edge lands later than pcmp_offset from that ref0 edge.

The Python copy of the logic follows rtl/ register for register: the two-flop reset synchroniser, the START cycle, settling and measurement counts, flags acted on only until the first lock, and loss of lock taken from the synchronised lock pin.

## Fit

hilat/fit.py runs six plain decks and the line bench's tuning curves, all through the corner's header and netlist.

| Deck | Analysis | Gives |
|---|---|---|
| fit_levels.sp | DC sweep of vctrl through vmon, operating point of the held clamp | vfast_trip, vslow_trip, clamp |
| fit_clamp.sp | 160 ns transient from 0.25 V (held) and under full pump drive in band 0 (released) | clamp_tau, limiter |
| fit_release.sp | clk through clkbuf with the top's clock loads, start_req falling | release_delay, clk_delay |
| fit_pcmp.sp | bisection of mon8's delay, nine transients at T/100 (seven in the reduced fit) | pcmp_offset at 500 MHz |
| fit_pump.sp, fit_cap.sp | DC sweep of the pump in three states for every band, and a charge step on the whole vctrl node | band_icp_up, band_icp_down, cap |
| line (hilat/line.py) | six vctrl levels from the limiter to 50 mV above vfast's trip, every band | line_delay |
| fit_lag.sp | 40 reference cycles at T/50 with a 40 mV vctrl step after the 24th, at the 500 MHz lock point | lag_tau, trim_period, trim_damping, trim_share |
| fit_blind.sp | two comparisons of the detector with its pump, each input 600 ps early once | pfd_blind |

The racing flops in pcmp need T/100 or finer (the note 'pcmp threshold moved with the time step'). The capacitance is taken with the pump idle and rbias on the node, at the middle of the flag-free range. It leaves out the clamp's and vmon's devices on vctrl.

The reduced fit for the loop bench runs at the bench's own fref. It simulates the clamped delay only of the bands that the search tries, then the chosen band at three levels spread from vslow's trip to the clamp level, and leaves out fit_clamp.sp and fit_release.sp. It has no limiter, clamp settling, release delay, clk delay or blind time, which a released loop near lock does not use. It does run fit_lag.sp, at the bench's own reference and lock point.

## Fit file

The fit is JSON in SI units, and every band holds at least two levels. Fit.load refuses a missing file, a missing or empty key, a value that is not a finite number, and arrays of unequal length, naming the file and the key.

| Key | Unit | Content |
|---|---|---|
| generated | | the command that wrote the file |
| corner, vdd | V | corner name and supply |
| line_vctrl, line_delay | V, s | per band, levels and ref0-to-tap7 delays |
| pump_vctrl, band_icp_up, band_icp_down | V, A | per band, pump currents into and out of vctrl |
| cap | F | capacitance on vctrl |
| clamp, clamp_tau | V, s | held level, settling time constant |
| limiter | V | slow-end limit of vctrl |
| vfast_trip, vslow_trip | V | vmon trip levels |
| pcmp_offset | s | clamped delay at which pcmp turns slow, minus T |
| release_delay | s | second clk edge to start falling |
| clk_delay | s | ref0 to clk |
| pfd_blind | s | from a comparison's later edge until the detector takes a new edge |
| lag_tau | s | each of the two poles of the bias's fast path |
| trim_period, trim_damping | s, | natural period and damping of the replica trim loop |
| trim_share | | share of a vctrl change that goes through the trim loop |

The committed fits are tests/cases/fit_typical.json, fit_slow.json and fit_fast.json. Each is written by `python3 -m hilat.model --fit-only --corner C --out tests/cases/fit_C.json` (make fits) and must be written again when a block changes. The model bench prints how far its fresh fit lies from the committed one (the fit_gap figures below), so a committed fit that the circuits have left behind fails its rows. A fit regenerated from the same circuits gives a gap of 0, because the decks and the fit are deterministic.

## Interface

`Analog(fit, fref, duty=0.5, vctrl=None, phase=0.0, **knobs)` is stepped by `cycle(band, start_req, arm)`, which returns smp, slow, vfast and vslow. It exposes vctrl, delay, error (e[n]), periods and start. phase delays the first reference edge by that fraction of a period, and vctrl=None starts at the clamp level.

| Knob | Effect |
|---|---|
| vmon_offset | volts added to both trip levels |
| gap=(band, seconds) | seconds added to the line delay of every band above that band |
| pcmp_force | None, or the value that slow reads once pcmp has decided |
| stopped | no reference edges while set, though each cycle call still advances one period |
| released | start low from the outset, detector live from the second ref0 edge |
| cell0_share | False holds cell0's delay, for checks against the plain first-order loop |

fref, vmon_offset, gap, pcmp_force and stopped can be changed between cycles. `step_phase(seconds)` delays every later reference edge, and `reset()` raises start at once as rst_n does.

`Sequence()` is clocked by `clock(sample)` at each clk_div edge and takes register writes through `write(address, data)`. It exposes band, start_req, arm, err, lock, icode and `lock_pin(vfast, vslow)`.

For the loop bench, `lock_point(workdir, header, netlist, vdd, fref)` runs the reduced fit and returns the band that the logic's rule picks with its lock vctrl, Kdl, Icp, C and g. `step_response(point, fref, first, count)` gives the model's e[n] around a T/8 reference phase step, and `agreement(e_transistor, e_model, step_index)` gives the model agreement figure.

`Fit.bias_lag` is the fit's bias lag. `per_cycle(period)` samples it once a reference period for `near_lock`, `closed_loop`, `bandwidth_ratio`, `stable` and `reaction_cycles`.

## Bench

`python3 -m hilat.model` (the model bench) fits the corner, prints the fitted numbers and then the figures below. It ends with the random-jitter estimate of hilat/jitter.py at the 500 MHz lock point, and it fails when that estimate cannot run. A figure that the model cannot give, such as a lock time where the search ends with an error, is left out with its reason, so that its row fails. By hand, `--fit FILE` runs the model on a stored fit with no simulation and no jitter, and says so in its first line.

| Figure | Meaning |
|---|---|
| lock_time_400_us, lock_time_600_us | worst over eight start phases, from reset release to the later of lock and \|e\| < 5 ps |
| harmonic_locks | starts that end released on a harmonic, or declare lock there |
| cold_starts | 21 references from 400 to 600 MHz, the search and each forced band, ten start phases and start vctrl each |
| bw_ratio | widest closed-loop bandwidth over fref, with the bias lag, over every band and reference that the band locks inside the flag-free range |
| gain_min, gain_max | the loop gain over the same points |
| gain_limit_500 | the largest loop gain that is still stable with the bias lag at 500 MHz |
| reaction_cycles_500 | time constant of the model's reaction to a phase step at the 500 MHz lock point, as the model agreement takes it |
| fit_gap_levels_mv | largest change of the clamp level, the limiter and the two vmon trips, fresh fit against committed |
| fit_gap_delay_ps | largest change of a band's clamped delay |
| fit_gap_pcmp_ps, fit_gap_blind_ps | change of pcmp's offset and of the detector's blind time |
| fit_gap_cap_pct | change of the capacitance on vctrl, in percent of the committed one |
| rj_ps and rj_PART_ps | the random-jitter estimate and its parts by source (the note on the estimate) |

## Results

All figures are from the model, fitted to the schematic blocks as they stood in the working tree when each run was made. These runs predate the bias lag and the pump scaled for the planned loop gain. The committed fits were written by the command above, at typical, slow and fast in turn. The figures in the second table come from `python3 -m hilat.model --fit tests/cases/fit_C.json` on those files.

| Fit | typical | slow | fast |
|---|---|---|---|
| fit CPU (s) | 347 | 269 | 345 |
| clamp level, vfast and vslow trips (V) | 0.790, 0.825, 0.295 | 0.794, 0.826, 0.297 | 0.782, 0.817, 0.292 |
| pcmp threshold minus T (ps) | -49.7 | -133.5 | -43.9 |
| C on vctrl (pF) | 2.22 | 2.54 | 1.99 |
| 500 MHz lock point: band, vctrl (V) | 3, 0.660 | 3, 0.597 | 3, 0.562 |
| Kdl (ns/V), Icp (uA), g | 1.50, 47.5, 0.032 | 1.38, 39.8, 0.022 | 2.02, 49.3, 0.050 |

| Figure (model) | typical | slow | fast | Limit |
|---|---|---|---|---|
| lock_time_400_us | 1.234 | 1.342 | 1.179 | 3 |
| lock_time_600_us | 0.839 | 1.224 | 0.779 | 3 |
| harmonic_locks of 1,050 cold starts | 0 | 0 | 0 | 0 |
| unsettled_starts | 20 | 10 | 0 | |
| gain_min, gain_max | 0.022, 0.033 | 0.016, 0.027 | 0.032, 0.062 | |
| bw_ratio | 0.0054 | 0.0043 | 0.0103 | 0.1 |

The loop gain lies far below the plan's 0.1 to 0.3 at every corner, because the pump, which copies the cell tail through vbn, gives about 40 to 50 uA at the lock points with the new rbias. The unsettled starts are forced bands whose lock point sits just beyond vslow's trip (the note 'Forced band relocks without end next to vslow').

The whole bench (`python3 -m hilat.model --corner typical`, seven line levels at the time) took 11 min 4 s of one core: 427 s of fit, 12 s of model and 223 s of random-jitter estimate, which gave rj_ps = 1.62 as an estimate. With six line levels the fit takes 270 to 350 s. At slow (`--corner slow`) the fit took 294 s and the model 12 s, and the bench then failed in the random-jitter estimate, which reported the line unsettled at the 500 MHz lock point, after 6 min 19 s in all.
