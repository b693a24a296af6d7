# Line tuning curves read during bias settling

## What happened

The first line bench stepped vctrl as a staircase in one transient and read the delay a few cycles after each step. A run took about 10 minutes for four bands, and the last band failed because the slowest point's edge had no tap7 edge before the run ended.

## Cause

The bias nodes need several cycles to settle after a step, so the delays mixed two levels, and a long staircase made every point pay for that settling.

## Fix

Each vctrl level is now its own short transient from its own operating point (an alter and tran loop inside one ngspice run), driven at 400 MHz so the slowest bands still pass the reference. A point where the edge does not reach tap7 is reported and left out of the range, as a point where a flag trips.
