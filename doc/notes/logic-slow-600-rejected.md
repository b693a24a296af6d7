# 600 MHz rejected at the slow corner

## What happened

In the logic bench, on the slow corner's committed fit of the model, the 600 MHz case ends clamped with err 01 and lock low. The search reads every band as "slow", band 0 included, so the reference is treated as above the line's reach.

## Cause

The fit gives band 0 a clamped delay of 1.562 ns at slow, 105 ps below the 1.667 ns period. The fitted pcmp threshold sits 133.5 ps below T, so a band is kept only when its clamped delay is under 1.533 ns. The lean toward "slow" is larger than band 0's margin, and the sequence correctly rejects the reference. The plan puts pcmp's threshold within 40 ps of T at every corner, which would keep band 0 (1.562 ns against 1.627 ns).

## Fix

Not fixed in the logic, because accepting band 0 here would mean ignoring pcmp's reading, which is what keeps a release below T. The fix lies in the analog blocks: a pcmp threshold within 40 ps of T at slow, or a faster band 0 at slow. The case stays in the bench as a listed miss until the fit changes.

| Figure (slow fit, model) | Value |
|---|---|
| band 0 clamped delay | 1.562 ns |
| period at 600 MHz | 1.667 ns |
| pcmp threshold, T plus offset | 1.533 ns |

## Status

With the slow fit now committed in tests/cases, band 0 clamps at 1.417 ns, under the 1.533 ns threshold, and the search keeps it at 600 MHz. The case lock_slow_600mhz passes (`python3 tb/run.py`, RTL and model). pcmp's threshold still sits 133.5 ps below T at slow, outside the plan's 40 ps, so the margin that band 0 has here comes from the faster band, not from pcmp.
