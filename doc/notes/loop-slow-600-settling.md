# Loop still settling at slow and 600 MHz

## What happened

At the slow corner and 600 MHz the loop bench printed locked = 0. The phase error rose from 7.3 to 16.8 ps over the 32 cycles of the lock check, while every other point of the slow and fast runs had settled within 1 ps.

## Cause

The loop bench picked band 0 with its lock point at vctrl 0.76 V, near the top of the band, where the line's delay gain falls to about 1.1 ns/V. With 156 uA of pump current into 2.15 pF the loop gain is about 0.08, at the bottom of the planned 0.08 to 0.3, so the error decays by only 7 percent a cycle and the 20 cycles allowed after the T/8 step are too few.

## Fix

Not made yet. Either the pump current should rise where the delay gain falls (a pump bias taken from vctrl's slope rather than from vbn alone), or the slow corner needs a band that reaches 600 MHz lower in its range. Lengthening the run would only hide the slow loop, and it already takes about 30 minutes of one core. The row stays on the pending list with this figure.
