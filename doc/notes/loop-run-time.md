# Loop run time

## What happened

The first full transistor loop run at typical and 500 MHz took 47 minutes of one core (32,057 time points, 120,660 iterations) for 155 reference cycles.

## Cause

Up to the measurement windows the run took about 69 time points a cycle, near the 50 that the maximum step sets. Inside the windows a dummy source that forced the finer step alternated between 0 and 1 at every corner, and its own edges drove the truncation-error control to 200 to 900 points a cycle. Each time point costs about 90 ms because the top holds about 1,540 PSP transistors, 650 of them in kit flip-flops, at about five Newton iterations a point.

## Fix

The dummy source is now a straight ramp, so its corners add time points without truncation error. The loop settled within about 15 cycles of the clamp's release and 10 cycles of the T/8 step, so the timeline was cut to 121 cycles (25 to settle, 30 after the step, 32 for the lock check with the 16-cycle jitter window at its end, then the code change and a second window). A loop point still takes more than 15 minutes on one core. The split into a behavioural settling run and ten transistor cycles is not used, because a point stays under the 30-minute bound.
