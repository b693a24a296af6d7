# Jitter estimate refused at typical: line not settled

## What happened

With the range reference of two stacked diodes in rbias, the model bench stopped at typical in the random-jitter estimate: "the line has not settled: tap7's delay moves by 5.3 ps over the last 3 cycles at vctrl 0.5623 V" (runs/model_before_typical, schematic, band 3 at 500 MHz). The rj rows could not be judged at typical.

## Cause

isf_nominal.sp ran nine cycles and took its timing and the rails' delay per volt from the last three. The clean copy's tap7 delay by cycle was 2476.8, 2490.9, 2550.2, 2572.8, 2578.2, 2576.1, 2573.0 and 2570.8 ps, and vbp still fell by 0.2 to 0.5 mV a cycle at the end. The rails now take about eight cycles to settle after the line starts to switch, against about five before.

## Fix

The deck runs twelve cycles (NOMINAL_CYCLES in hilat/jitter.py). At typical the last three delays are 2569.6, 2569.2 and 2569.1 ps, 0.5 ps apart (runs/exp/jit12, the same lock point). The run costs 60 to 68 s of CPU instead of 48 s. The estimate was run at typical only. Slow and fast were not run with it here.

The kicks in isf_kicks.sp still start two cycles after the operating point, while the line is settling. In cycle 2 tap7's delay is about 19 ps short of its settled value, so the first kicks land a few ps early against the cell4 crossing that places them. This was left as it is.
