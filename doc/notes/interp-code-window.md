# Interpolator bench measured across a code change

## What happened

After the code window of the interpolator bench was cut from four to three reference cycles, the last code step at typical and 500 MHz fell to about 10 ps while the others stayed near 25 ps.

## Cause

The bench measured the third tap3 edge of each window. With three-cycle windows that edge can fall just before the next code change, so its iphase edge was formed while the code lines were moving. The measured delays were a mix of two codes.

## Fix

The bench now measures the first tap3 edge after one settling cycle. Its iphase edge then ends at least one cycle before the next code change at every corner and frequency, and the steps fall smoothly from the first code to the last.
