# Interpolator steps bunched by a short mixing time constant

## What happened

The first interpolator had 10 kohm mixing loads and about 13 uA a unit. At typical and 500 MHz the code steps came out as 41, 60, 65, 36, 23, 17 and 13 ps against an even 31 ps. The output was monotonic, but the middle codes took most of the tap interval.

## Cause

The mixing node time constant was near 150 ps, well under the 250 ps tap interval. Each node had settled on the tap3 edge before the tap4 edge arrived, so the middle codes crossed on the flat part between the two edges. A step-response model of two delayed RC edges gives the same pattern.

## Fix

The loads were raised to about 26 kohm and the unit current lowered to about 5 uA, which keeps the swing near 0.75 V and puts the time constant above a tap interval. The steps now fall from 45 to 23 ps at typical and 500 MHz, and the interpolator takes less power. The cost is a longer own delay (about 520 ps at typical).
