# Pump net charge across the lock range (not fixed)

## What happened

In the middle of the lock range the static phase error's parts sum to 0.30 ps at typical, 0.11 ps at
slow and 0.00 ps at fast (Pump charge at zero offset with the detector's own edges), but the sum falls
steeply with vctrl at the typical and slow corners. The detector's net pulse and the monitor path skew
stay within 0.2 ps everywhere, so the slope is the pump's.

| vctrl | typical | slow | fast |
|---|---|---|---|
| 0.25 V | +0.67 ps | +4.15 ps | -0.70 ps |
| 0.35 V | | +2.70 ps | |
| 0.45 V | | +1.42 ps | |
| middle | -0.30 ps | +0.11 ps | 0.00 ps |
| 0.60 V | | -0.58 ps | |
| 0.65 V | | -1.43 ps | |
| 0.75 V | -1.15 ps | -4.08 ps | |
| 0.85 V | -2.77 ps | | |
| vdd - 0.30 V | -4.32 ps | -8.87 ps | -0.71 ps |

The middle is (vdd - 0.05)/2, that is 0.575, 0.545 and 0.605 V. The rows at 0.25 V, the middle and vdd
- 0.30 V come from `python3 -m hilat.spice benches/spe.sp --corner CORNER`, the others from a
development deck of the same detector, pump, capacitor and bias at a single control voltage, driven
the same way (schematic). The sum stays within 1 ps from 0.25 to about 0.72 V at typical, from about
0.48 to 0.62 V at slow, and over the whole range at fast. The 500 MHz lock points in Line reach, band
overlap and drift after lock (0.589, 0.624 and 0.569 V) lie inside these windows at typical and fast,
and at the upper edge of the window at slow, where the sum is near -1 ps.

## Cause

Part of it is mismatch times overlap: the DC mismatch runs from +0.3 to -0.4 percent across the range
at slow (Pump current and matching after the bias change), which over 377 ps of overlap is +1.1 to
-1.5 ps. The rest comes from the switch nodes. The source and sink nodes follow vctrl, while both
switch pairs cross near mid-supply, so at low vctrl the NMOS pair passes its crossing with more
overdrive than the PMOS pair and at high vctrl the reverse. The charge that each node stores during a
transition then differs between the up and down sides, with a sign that follows vctrl.

## What was tried

- Output stages sized mirror-wise (PMOS pair crossing low, NMOS pair crossing high) flattened the
  typical slope to 0.3 ps between 0.3 and 0.85 V, but made the up and down on-times differ by 2.1 ps,
  against the 1 ps allowed for the detector alone.
- The same mirror-wise crossing made by inverters inside the pump left the detector symmetric, but
  gave -1.8 ps at the middle of the slow range.

## Next

Cascodes between the current sources and the switches would take most of the node capacitance out of
the transition, at the cost of headroom at both ends of the range. The window at slow has to be at
least as wide as the lock range that the line needs there.
