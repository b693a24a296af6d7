# Forced band too slow case expected err 11 where pcmp reads fast

## What happened

The logic bench case forced_band_too_slow ended with err 00 and lock declared, where it expected err 11 (`python3 tb/run.py`, RTL and model, typical fit).

## Cause

The case was wrong, not the logic. It forced the band above the search's band at 500 MHz, capped at band 3. On the committed typical fit the search already keeps band 3 at 500 MHz (clamped delay 1.829 ns against a pcmp threshold of 1.950 ns), so the case forced band 3, which pcmp correctly reads as fast. The logic released it and locked, as the sequence requires, and the model's sequence did the same.

## Fix

The case now forces band 3 at a reference chosen from the fit, with pcmp's threshold half way between the clamped delays of bands 2 and 3 (555.6 MHz on the typical fit). It first checks that the search would keep band 2 there, so band 3 reads slow. The sequence then ends clamped with err 11 after the pcmp check, with no release.
