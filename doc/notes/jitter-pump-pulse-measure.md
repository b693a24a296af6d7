# Pump pulse width read across a start-up glitch

## What happened

The model bench failed in its random-jitter estimate at the slow and fast corners with "pump pulse -1621.5 ps" (slow) and "-1796.4 ps" (fast), after the pump was scaled by band and rbias was made faster (runs/model1_slow, runs/model1_fast, schematic). The typical corner gave 267 ps.

## Cause

benches/noise_pump.sp took each width from the third rise of the detector output to its third fall. At slow and fast the outputs fell once more in the first cycle, before any rise, so the third fall came before the third rise.

## Fix

Each width now runs from the third rise to the next fall after it. The same deck at slow, band 2 and 0.538 V gives 378 ps for both outputs at 189.6 uA (runs/pumptest_slow, schematic).
