# Clamp: settling from the slow end

## What happened

When the clamp takes vctrl back from the slow end (a re-clamp after vslow), it reaches its level within 10 mV in 6 to 19 ns, but it overshoots and then takes 23 to 70 ns to stay within 2 mV. At fast the overshoot passes vfast's trip (0.8165 V) for a few nanoseconds.

Development deck: clamp held in reset from vctrl 0.25 V, with rbias, cp (idle), lf, vmon and the gates of eleven cell tails and twenty-two loads on vbn and vbp, schematic.

| Corner | Held level | Overshoot | Within 10 mV | Within 2 mV |
|---|---|---|---|---|
| typical | 0.7899 V | 27.5 mV | 7.3 ns | 22.6 ns |
| slow | 0.7933 V | 4.8 mV | 19.3 ns | 32.1 ns |
| fast | 0.7820 V | 48.9 mV | 5.6 ns | 70.1 ns |

## Cause

- The overshoot is the clamp's large-signal recovery. From the slow end its amplifier is driven fully to the pull-up side, and the mirror gates need a few nanoseconds to come back once vctrl arrives.
- The slow tail is the pump's replica node. It lags vctrl after the step and then rings with a period near 20 ns at fast (0.74 to 0.87 V), pulling vctrl by about 2 mV either way through the pump's 20 kohm.

## Status

Not fixed. The logic acts on the flags only after a release, and after a re-clamp it waits 8 clk_div cycles and takes 8 pcmp measurements before the next release, so the clamp has settled long before start falls again. A 2 mV error on the held level moves the clamped delay by about 4 ps, well inside pcmp's lean.
