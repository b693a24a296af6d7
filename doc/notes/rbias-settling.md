# Slow bias nodes overshoot the loop

## What happened

The behavioural loop reference, run on the transistor line, drove vctrl from the clamp level down to 0.11 V before it came back and locked. A step of vctrl moved the line delay with a time constant of about 10 ns, five reference cycles.

## Cause

vbn and vbp each carry about 1 pF of cell gates. The first rbias drove them from quarter-scale diodes, so their poles sat near 16 MHz, close to the loop's own bandwidth, and the loop kept pumping while the line lagged.

## Fix

vbp and vbn are driven by diodes at the full load current. The line now follows a vctrl step with a time constant of about 1.5 reference cycles, and the transistor loop settles from the clamp's release in about 15 cycles without overshoot.
