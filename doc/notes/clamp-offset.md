# Clamp: level below its tap

## What happened
The first clamp held vctrl at 0.80 V at typical instead of the 0.85 V of ladder17.

## Cause
The pull-down path runs through two mirrors whose NMOS diode sits near 0.45 V, while the output sits at 0.85 V. With L 0.5 um and 5 kohm of source degeneration, that imbalance needed tens of millivolts at the input to cancel.

## Fix
The mirrors are L 1 um, the degeneration is 1 kohm, and the pull-down output has seven fingers against eight on the pull-up. The level is now 0.854, 0.815 and 0.893 V at typical, slow and fast, against taps of 0.850, 0.8075 and 0.8925 V.
