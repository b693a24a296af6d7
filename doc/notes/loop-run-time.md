# Loop run time and the step-size artefact

## What happened

The first full transistor loop run at typical and 500 MHz took 47 minutes of one core (32,057 time points) for 155 reference cycles. A later run with the ramp-driven window came out unlocked: inside the 16-cycle window e wandered from 6 to 14 ps, and the bench printed locked = 0 and 8 ps of deterministic jitter.

## Cause

Both came from forcing a finer step only inside the measurement windows. The first run used a dummy source whose corners alternated between 0 and 1, so its own edges drove the step control to 200 to 900 points a cycle. With a straight ramp instead, every corner still restarted the step small. The simulated line delay also depends on the time step by a few ps (e was near 11 ps at 69 points a cycle and near 14 ps at 900), so entering the window looked to the loop like a phase step of about 3 ps, which it corrected inside the window.

Each time point costs about 90 ms because the top holds about 1,540 PSP transistors, 650 of them in kit flip-flops, at about five Newton iterations a point.

## Fix

The run now uses one maximum step, T/200, from start to end, with no dummy source, and the timeline is cut to 106 cycles (20 to settle after the clamp's release, 20 after the T/8 step, 32 for the lock check with the 16-cycle jitter window at its end, then the code change, 8 cycles and a second window). A loop point takes more than 15 minutes on one core (see the loop bench's cpu_s and time_points).

Since then the settling and the T/8 step run at T/50 and only the 500 MHz window run at T/200; see the note on the window run.

## Second step, noise and CPU

The second step at 500 MHz (the note on the lock check's noise) adds 32 cycles at T/50 to the settling run at typical, and the 400 MHz points now settle at T/100. To pay for them:

- The window run no longer changes the interpolator code to 7 and holds no second window. No row judges the loop bench's spacing at code 7; the spacing bench takes codes 0 and 7 on the drawn line. That was 13.5 of its 37.5 cycles at T/200.
- The window run stops half a cycle after its last comparison instead of one and a half. Its figures were the same with the last cycle cut off (runs/loopn1_typical_5e8).
- The settling run at 500 MHz holds an 8-cycle lock check instead of 16, because the window run holds the 16-cycle one from the same state. It starts the check once the restart has settled to 0.5 ps, so the run still comes to 3 cycles fewer before the step.

We also tried the committed fit in place of each point's reduced fit, on the transistors' e from runs/loopn0_typical_5e8. Its lock point sits at 0.596 V against the reduced fit's 0.554 V in the same band, because the committed line curves come from a 400 MHz drive across the whole range, and the agreement read 20.5 percent against 14.4. The fit_gap rows hold the clamped delays, the levels, pcmp, the blind time and the capacitance, but not the curve near the lock point, so the reduced fit stays.

Each figure below is one bench run alone on three cores of this machine, "before" with the bench as it was before these changes (`python3 -m hilat.loop --corner C --fref F --dir D`, schematic). cpu_s counts the transistor runs and the total adds the reduced fit (user time of the whole bench). The fit's own decks did not change, yet their CPU time came out between 176 and 268 s, so the machine's own spread is tens of seconds a run.

| Point | Before: time points, cpu_s, total | After: time points, cpu_s, total | Runs |
|---|---|---|---|
| typical, 500 MHz | start 1,570, settling 3,399, window 7,965; 492 s; 669 s | start 1,570, settling 5,197, window 5,203; 524 s; 710 s | runs/loopn0_typical_5e8, runs/loopn2_typical_5e8 |
| fast, 400 MHz | 4,838 at T/50; 258 s; 462 s | 6,284 at T/100; 295 s; 565 s | runs/loopn0_fast_4e8, runs/loopn2_fast_4e8 |
| typical, 400 MHz | 4,989 at T/50; 317 s; 523 s | 7,458 at T/100; 347 s; 566 s | runs/loopn0_typical_4e8, runs/loopn2_typical_4e8 |
| fast, 600 MHz | 4,084 at T/50; 225 s; 419 s | unchanged (T/50), not rerun | runs/loopn0_fast_6e8 |
| fast, 500 MHz | not run | start 1,413, settling 4,805, window 4,779; 551 s; 779 s | runs/loopn2_fast_5e8 |

At typical and 500 MHz the window run saved 76 s of analysis time and the second step cost 106 s. At 400 MHz T/100 took 30 to 50 percent more points than T/50 at less CPU a point (4.8 and 4.5 Newton iterations a point against 5.9 and 5.5), so the transistor run cost 37 s more at fast and 30 s more at typical. The loop bench's nine points therefore take more CPU than before, about 30 to 40 s of transistor runs a point at 400 and 500 MHz from these runs, 200 to 250 s in all, which the changes above do not pay for. The slow corner and typical 600 MHz were not run, and fast 500 MHz was run only after the change.
