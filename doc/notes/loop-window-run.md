# Loop bench: a settling run at T/50 beside a window run at T/200

## What happened

With the preset start the nine loop points still came to about 150 minutes of one core in their transistor runs alone (99,200 time points planned from the committed fits), and the slow 500 MHz point was CI's longest job: its reduced fit and 114.5 cycles at T/200, 22,900 time points, 34 minutes of one core. CI took about 95 minutes on eight cores against 60.

## Cause

A 500 MHz point ran at T/200 from start to end, because a change of the time step moves the simulated line delay by a few ps and the loop would correct that inside the jitter window (see the note on the loop's run time). Only the static phase error, the deterministic jitter and the power are judged at 500 MHz, and only they need the fine step. Settling from the preset and the T/8 step's three time constants made up about two thirds of that run. Every point also held lock for 32 cycles, 16 of them for the interpolator's code change, which only the 500 MHz point's spacing figures use. At T/50 ngspice took about 87 time points a cycle at 500 MHz instead of 50, because its truncation-error control shortened the steps at every edge.

## What we tried first

A window run at T/200 preset at the vctrl that the settling run had locked at, after it, planned to settle from 8 ps (runs/loopab_typical_5e8, typical, 500 MHz, schematic). The start-up from any preset moves e by about 25 to 40 ps in the first five cycles, whatever the preset, because the bias and the replica loops move once the line starts to switch (the note on the preset start saw the same). The window began while e was still ringing by 0.7 ps, so dj read 0.73 ps against 0.22 ps from a whole T/200 run, and the two runs one after the other took 16,622 time points, no fewer than the one run before.

## Fix

- Every point makes a settling run at T/50: the preset start, a 16-cycle lock check (the plan's window), the T/8 phase step and three time constants of the reaction with 30 percent to spare. Its truncation tolerance is 14, twice ngspice's default. In the settling run at typical and 500 MHz that cut the time points from 6,749 to 4,827, and e inside the lock check went from a spread of 2.9 ps about -3.7 ps to a steady -4.7 ps, the value that the T/200 run gives (runs/loopab_typical_5e8 against runs/exp_trtol_typical_5e8, same deck and preset). The reaction to the T/8 step moved by up to 4 ps in single cycles, about the spread of the default run, against a peak of 30 ps.
- The 500 MHz points add a window run at T/200 from the same preset, started at the same time as the settling run, one ngspice thread each. It settles as the settling run does, holds a 16-cycle window at code 0, changes the code to 7, and holds 8 more cycles after 4 to settle. There is no step change inside either run. This is the plan's answer to the review's fault 12 (50 steps a cycle while settling, 200 in the jitter window), made as two runs.
- locked, flags_clear and taps_in_order must hold in every run of the point; periods and model_error_pct come from the settling run; spe, dj, power and the spacing figures from the window run at 500 MHz and from the settling run elsewhere. The bench prints each run's lock figures with the suffix _settling or _window, and a comment line that names the run of every judged figure.

## Results

| Point (schematic) | Before: cycles at T/200 or T/50, time points | Now: settling run | Now: window run | Run |
|---|---|---|---|---|
| typical, 500 MHz | 88.5 at T/200, 17,700 (planned) | 77.5 cycles, 4,827 points | 53.5 cycles (not run alone) | runs/exp_trtol_typical_5e8 |
| slow, 500 MHz | 114.5 at T/200, 22,900 (planned) | 99.5 cycles, 6,179 points | 63.5 cycles, 13,477 points | runs/loopab_slow_5e8 |

At slow and 500 MHz the point took 1,493 s from start to end, its reduced fit included, and 1,735 s of CPU in its two transistor runs. It locked in both runs with flags clear and taps in order; spe 2.69 ps, dj 0.39 ps, power 8.56 mW from the window run; model_error_pct 14.5 from the settling run. The lock check's e sat near -0.1 ps at T/50 and near -2.7 ps at T/200: the step size's own shift of the delay.

In the clean-clone CI run of this commit every point locked in every run with flags clear and taps in order. Under CI's load a 500 MHz point took 1,648 to 1,954 s of CPU in its two transistor runs and 1,779 to 2,106 s from start to end with its reduced fit; a 400 or 600 MHz point took 542 to 709 s of CPU and 1,201 to 1,634 s in all. The whole run still took over 60 minutes (signoff/pending, ci_time).

The truncation tolerance of 14 was compared with the default only at typical and 500 MHz. At fast and 600 MHz model_error_pct came out at 25.8 percent in CI, against 21.5 in a development run with the default tolerance and before the pulse gain (note on the model's step agreement), so part of that move may come from the tolerance; the two were not separated.

## Second fix: a start run, and both runs restarted from its state

The window run still spent about half its cycles settling from the preset at T/200 (34 of 63.5 cycles at slow and 500 MHz), and the ringing after any preset was why a window run started from a locked vctrl alone could not skip it. A restart from the voltage of every circuit node does not ring:

- At 500 MHz a start run now settles from the preset at T/50 and stops on a reference cycle's boundary, with refclk low. It saves every vector and writes them to a binary raw file, from which the bench takes the last point and then deletes the file (about 120 MB at slow: 6,991 vectors, 2,119 points).
- The settling run (lock check and T/8 step, T/50) and the window run (T/200) start from that state side by side, with an .ic on every circuit node and none on the devices' internal nodes, which the operating point solves. Refclk starts its next cycle at t = 0 and there is no release.
- The settling run plans its settling from 2 ps and the window run from 3 ps. In a trial at slow and 500 MHz (runs/proto, schematic, state from a 34-cycle start run) the T/50 restart read -1.1 ps at its first comparison and -0.1 ps from the second on, and the T/200 restart started at -2.2 ps and sat at -2.8 ps within five cycles: the step size's own shift of the delay, most of it at once.
- The 400 and 600 MHz points keep one settling run from the preset, because they have no window run.

The first restarts failed with "KLU mode cannot create a new element" followed by "doAnalyses: out of memory". The taps of the resistor ladders in rbias, the clamp and vmon (l1 to l31) join only the kit's r3_cmc resistors, and KLU holds no diagonal element for an .ic there (found by halving the .ic list at slow, runs/proto/klu2_*). Those nodes, and the nodes that a source drives, are left to the operating point. A restart that still meets the message fails with its own error.

| Slow, 500 MHz, schematic | Before (runs/loopab_slow_5e8) | Start run and restarts (runs/loop_snap_slow500) |
|---|---|---|
| Time points, start / settling / window | none / 6,179 / 13,477 | 2,119 / 4,505 / 8,601 |
| Cycles, start / settling / window | none / 99.5 / 63.5 | 34 / 72.5 / 40.5 |
| CPU of the transistor runs | 1,735 s | 1,190 s |
| Start to end, reduced fit included | 1,493 s | 1,001 s |
| spe, dj, power (window run) | 2.69 ps, 0.39 ps, 8.56 mW | 2.92 ps, 0.25 ps, 8.56 mW |
| model_error_pct (settling run) | 14.5 | 14.1 |

Both runs locked with flags clear and taps in order. The lock check's e drifted by 0.7 ps in the settling run and by 0.3 ps in the window run. dj is the larger of e's and tap7's peak-to-peak spread in the window, so that drift is part of it; the old run's 0.39 ps was not split into its parts. `make loop` draws the start run and the settling run end to end in the lock transient.

Since then the window run holds its 16-cycle window at code 0 alone, without the code change, and the 500 MHz settling run takes a second step (see the notes on the loop's run time and on the lock check's noise).
