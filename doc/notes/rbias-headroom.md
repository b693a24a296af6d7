# Bias converter out of headroom at the fast end

## What happened

The first rbias converted vctrl to current in an NMOS that fed a PMOS diode directly. Its current stopped rising near vctrl 0.65 V at typical and 0.55 V at slow, so the line could not reach 600 MHz at the slow corner (257 ps a cell in band 0 at the clamp level).

## Cause

Two things pulled the converter's drain down. The diode carried the full load current, and single PMOS fingers of 30 and 60 um do not scale with width in the kit's model (a 30 um finger gave about a quarter of the current per um of a 6 um one), so the diode needed far more gate drive than its width suggested.

## Fix

The converter and its level shift run at a quarter of the load current, wide devices are split into fingers of 10 um or less with ng, and the load and tail bias come from full-scale diodes. The converter now stays saturated up to vctrl 0.9 V at every corner, and the line bench at slow reaches 1.57 ns (638 MHz) in band 0 with neither flag set.
