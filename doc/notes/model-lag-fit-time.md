# Bias lag fit takes the reduced fit past two minutes

## What happened

With fit_lag.sp added, the reduced fit of the loop bench took 232 s of one core at typical and 500 MHz (runs/model2/reduced_typ) and 164 s at slow and 600 MHz (runs/model2/reduced_slow_600), on schematic blocks. Without it the typical fit took 80 to 110 s, depending on the load on the machine (runs/model2/reduced_base_typ and the same run). fit_lag.sp alone took about 120 s for 2,973 time points at typical. The budget for the reduced fit is 2 minutes.

## Cause

The replica trim loop in rbias rings for about 25 reference cycles once the line starts to switch, with a period near 12 cycles and a damping near 0.2. Steps of vctrl taken in that ringing gave responses that depended on their direction. In development runs of the deck at typical, band 3 and 500 MHz, a 50 mV step 3 cycles after the operating point overshot by 3 percent upward and by 17 percent downward, while 20 mV steps after 29 cycles overshot by about 19 percent in both directions. The deck therefore waits 24 cycles before its step and reads 16 after it.

A cycle costs about 75 time points, and the local truncation error rather than the T/50 limit sets most of the steps:
- At T/25 the same run took 26 percent fewer points.
- With trtol at 15 it took 14 percent fewer, with the delay changes within 0.6 ps of the default.

## Status

Not fixed. The best figures are 232 s at typical and 500 MHz and 164 s at slow and 600 MHz. The lag keeps the 24-cycle settling, because the cheaper variants move the model's reaction too far. The comparisons below are on the model alone at g = 0.177, in the measure of the model agreement row, against the lag from the 24-cycle run:

| Variant | Cycles saved | Reaction gap |
|---|---|---|
| 12 cycles of settling (runs/model2/dev_s12) | 12 | 12 percent |
| 14 cycles read after the step instead of 16 | 2 | 1.5 percent |
| 12 cycles read after the step | 4 | 3.8 percent |

A better-damped trim loop in rbias would shorten the settling and the loop's own ringing together.
