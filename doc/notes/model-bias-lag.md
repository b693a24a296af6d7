# Bias lag in the loop model

The cells do not see vctrl directly. rbias turns it into vbn and vbp through its converter, the feedforward from vbn to vbp and the slow replica trim loop, and each of these takes time. With the loop gain near 0.18 at typical and 500 MHz this lag shapes the whole reaction to a phase step, so the model carries it as an equation of its own.

## Equations

The lag is a linear system in seconds from vctrl (v) to the control that the cells see:

    tau x' = v - x
    tau u' = x - u                              converter, vbn and feedforward to vbp
    w'' = omega^2 (u - w) - 2 zeta omega w'     replica trim loop, omega = 2 pi / trim_period
    control = u + share (w - u)

The fast path is a double pole, because a step of vctrl barely moves the delay of the edge already in the line. The trim loop takes its share of every change and rings. In steady state the control equals vctrl, so the tuning curves still set the static delay.

The model samples the lag once a reference period:
- The lag state moves on by one period as each edge enters cell0, with vctrl as it stands then.
- Cell0 reads the control at that moment.
- The taps of an edge read the control half a period after its launch, with vctrl held, since the next pump pulse comes only as the edge leaves the line.

The same sampling gives the near-lock recurrence in delay units, with M the state's decay over a period, R over half a period and C the read-out:

    x[n]   = p[n-1] + M (x[n-1] - p[n-1])
    d[n]   = p[n] + C R (x[n] - p[n])
    e[n]   = d[n] + C (x[n] - x[n+1]) / 8
    p[n+1] = p[n] - g e[n]

Without a lag M and R vanish, and this is e[n+1] = e[n](1 - 7g/8) - e[n-1] g/8 as before. The closed loop follows from the same equations, so bandwidth_ratio, lock time (event model) and step_response (event model) all use the lag. The lag peaks the closed-loop response, so the model bench now takes the widest bandwidth over every lockable band and reference rather than the bandwidth at the highest gain.

## Fit

benches/fit_lag.sp holds rbias, the line, every IP load on the cell outputs as in the line deck and the idle pump on vbn. refclk comes from a 50 ohm source with 80 ps edges. The deck runs 24 reference cycles at the lock point that the logic's rule gives, steps vctrl by 40 mV toward the middle of the flag-free range a quarter period after a reference edge, and runs 16 more cycles.

- Edges are zero crossings of the nine cell output pairs, traced through every tap. The monitor buffers' edges scattered the delay difference between two runs by about 3 ps at T/50, while the pairs at T/50 agreed with T/100 within 0.5 ps.
- The first six edges after the operating point are left out, because the delay moves by about 6 percent once the line starts to switch.
- The trim loop still rings from the start of switching when the step comes. It is the same mode as the trim loop's part of the step response, so the fit takes both together, with a free held delay and ringing amplitude.
- The change that the tuning curve gives for the step only seeds the fit. The settled change is fitted.

The full fit measures the lag at 500 MHz. The reduced fit of the loop bench measures it at the bench's own reference, at its own lock point.

## Fit file

| Key | Unit | Content |
|---|---|---|
| lag_tau | s | each of the fast path's two poles |
| trim_period | s | 2 pi over the trim loop's natural frequency |
| trim_damping | | damping factor of the trim loop |
| trim_share | | share of a vctrl change that goes through the trim loop |

A fit without these keys does not load. The committed fits predate them and must be written again by make fits. A lag_tau of zero with a zero share is no lag.

## Results

All figures come from the model fitted to schematic blocks. The first column is the model bench (`python3 -m hilat.model --corner typical --dir runs/model2/typ`). The other two are the reduced fit of the loop bench, run alone (runs/model2/reduced_typ and runs/model2/reduced_slow_600).

| Figure | typical, 500 MHz, model bench | typical, 500 MHz, reduced fit | slow, 600 MHz, reduced fit |
|---|---|---|---|
| band, lock vctrl | 3, 0.5877 V | 3, 0.5761 V | 0, 0.5225 V |
| loop gain g | 0.1895 | 0.1771 | 0.0858 |
| lag_tau | 1.44 ns | 1.47 ns | 4.89 ns |
| trim_period, trim_damping | 23.7 ns, 0.193 | 23.8 ns, 0.185 | 38.2 ns, 0.472 |
| trim_share | 0.337 | 0.322 | -0.098 |
| vctrl step | -40 mV | -40 mV | +40 mV |
| settled change, tuning curve's change | 79.6 ps, 82.8 ps | 82.5 ps, 76.7 ps | -55.4 ps, -45.0 ps |
| rms residual of the fit | 1.22 ps | 1.23 ps | 0.33 ps |
| held delay minus the period | 10.2 ps | 32.4 ps | 56.1 ps |
| largest stable g with this lag | 0.408 | 0.408 | 0.489 |
| reaction time constant, with and without the lag | 8.9, 5.6 cycles | 9.1, 6.0 cycles | 21.0, 12.0 cycles |

At typical the first edge launched after the step moved by about a third of the settled change and the next by about two thirds. The trim loop then overshot by about 20 percent and rang with a period near 12 cycles. At slow and 600 MHz the fast path is three times slower and the trim loop barely overshoots.

On the model alone at g = 0.1771 (typical, reduced fit), the reaction to a T/8 step without the lag differs from the one with it by 95 percent of the peak reaction, in the measure of the model agreement row. The fast path alone still differs by 34 percent, so the trim loop is needed within the three time constants that the row looks at.

The model bench at typical printed bw_ratio = 0.0955 (band 2 at 400 MHz, g = 0.2139), lock_time_400_us = 1.179, lock_time_600_us = 0.833 and no harmonic lock in 1,050 cold starts. It took 12 min 54 s (13 min 3 s of CPU), of which the lag deck took 98 s.

## Open points

- The trim loop's damping near 0.19 at typical makes the reaction ring. It lifts bw_ratio close to its limit of 0.1 and caps the stable loop gain near 0.41. It belongs to rbias.
- The full fit keeps the lag in seconds from its 500 MHz lock point and uses it at 400 and 600 MHz as well. The slow corner shows that the lag moves with the bias point, so the widest bandwidth at 400 MHz rests on that assumption.
- The tuning curve is read on the third reference edge after the operating point, before the bias settles. The settled delay at the lock point is 10 to 56 ps longer than the curve, and the settled change for a 40 mV step differs from the curve's by -4 to +23 percent. The model's lock point and loop gain come from the curve.
- The loop bench sizes its run after the phase step from 1 - 7g/8. With the lag the reaction's time constant is 8.9 cycles at typical and 500 MHz and 21 cycles at slow and 600 MHz, so three of them no longer fit the 25 and 58 cycles that the bench leaves. `reaction_cycles(gain, lag)` gives the model's time constant.
- The random-jitter estimate shapes its sources with the loop without the lag.
