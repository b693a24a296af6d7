# Loop run time and the step-size artefact

## What happened

The first full transistor loop run at typical and 500 MHz took 47 minutes of one core (32,057 time points) for 155 reference cycles. A later run with the ramp-driven window came out unlocked: inside the 16-cycle window e wandered from 6 to 14 ps, and the bench printed locked = 0 and 8 ps of deterministic jitter.

## Cause

Both came from forcing a finer step only inside the measurement windows. The first run used a dummy source whose corners alternated between 0 and 1, so its own edges drove the step control to 200 to 900 points a cycle. With a straight ramp instead, every corner still restarted the step small. The simulated line delay also depends on the time step by a few ps (e was near 11 ps at 69 points a cycle and near 14 ps at 900), so entering the window looked to the loop like a phase step of about 3 ps, which it corrected inside the window.

Each time point costs about 90 ms because the top holds about 1,540 PSP transistors, 650 of them in kit flip-flops, at about five Newton iterations a point.

## Fix

The run now uses one maximum step, T/200, from start to end, with no dummy source, and the timeline is cut to 106 cycles (20 to settle after the clamp's release, 20 after the T/8 step, 32 for the lock check with the 16-cycle jitter window at its end, then the code change, 8 cycles and a second window). A loop point takes more than 15 minutes on one core (see the loop bench's cpu_s and time_points).

Since then the settling and the T/8 step run at T/50 and only the 500 MHz window run at T/200; see the note on the window run.
