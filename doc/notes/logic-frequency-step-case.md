# Frequency-step case stepped to a reference the band still reached

## What happened

With the fits made after the comparator moved to cell9, both frequency-step cases of the logic bench failed with "no loss of lock after the step" (typical fit, `python3 tb/run.py`).

## Cause

The case stepped from 500 to 600 MHz and assumed the locked band could not follow, because its clamped delay (1.680 ns) was above 1.667 ns. The line's delay at vfast's trip is shorter than at the clamp level, so band 3 reached 600 MHz below the trip and the loop simply followed. The case checked the wrong end of the band.

## Fix

The case now steps to a reference 3 percent faster than the locked band's delay at vfast's trip, and checks that band 0 still reaches it, so the search has a band to relock in. Both cases pass (50 of 50 cases).
