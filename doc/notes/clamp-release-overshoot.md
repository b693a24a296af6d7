# vctrl overshoot at the clamp's release

## What happened

In the loop run at typical and 500 MHz, vctrl jumped from the clamp level of 0.85 V to about 0.89 V for about one cycle just after start fell, above vfast's 0.878 V trip, before the pump pulled it down.

## Cause

Not traced yet. The clamp's holding amplifier lets go of vctrl in the same cycle as the first pump pulses, and the pump's replica node, which lags vctrl, pulls on it through its resistor (see the clamp settling note).

## Fix

Not made yet. The logic filters vfast over four cycles, so a one-cycle excursion must not start a band change; this is on the pending list for the logic and for the clamp.
