# Interpolator stops at slow process and -40 C (listed)

## What happened

`make temp-ends` runs the interpolator bench at slow process and -40 C. At 400 MHz it passes (steps of
17.6 to 44.9 ps). At 500 and 600 MHz the interpolated phase toggles for codes 0 and 1 and then stops:
from the third code window on, iphase has no rising edge after tap3's, so the bench's tphase measure
fails and interpolator_monotonic has no value.

## Cause

Not found yet. It does not come from the range reference: the same bench on the circuits of the
commit before the stacked reference fails in the same way at 500 and 600 MHz (`signoff sim -j 1
signoff/hilat.toml interp --corner slow --at temp=-40`, schematic). Note that the bench holds vctrl at a
level fitted at typical, so the tap interval at slow process and -40 C is not T/8 (287.6 ps at 400 MHz).

## Status

Listed. The interpolator's bench at the slow and cold crossing needs its own look, starting with the
interpolator's inputs and code switches at the failing code.
