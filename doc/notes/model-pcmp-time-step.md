# pcmp threshold moved with the time step

## What happened

fit_pcmp.sp bisects mon8's delay until pcmp turns from fast to slow. At typical and 500 MHz, with the racing flops as they stood then, it gave T - 14.0 ps at a maximum step of T/50, against T - 20.4 ps at both T/100 and T/200.

## Cause

The decision flop resolves a race inside its setup window, where the outcome turns on a few picoseconds of edge timing. At T/50 the solver's step across the mon8 and ref0 edges is coarse enough to move the simulated race by about 6 ps.

## Fix

The deck runs at T/100, where the result agrees with T/200. Each bisection transient now covers only 2.7 periods, from just before arm rises to just after the decision, so nine transients take about 32 s of CPU at typical.
