# Line range at the ends of the temperature range

## What happened

The line reached 400 to 600 MHz at the three corners, but the corners pair slow process with heat and
fast process with cold, and the line is faster when hot. Run at each corner's process and passives at
the other end of the temperature range, the old design missed both range rows. Band 0's clamp level
and band 3's slow end, each at the vmon trips of that temperature and supply (development runs of the
line deck, schematic):

| Process | Temperature | Supply | Band 0 at the clamp level | Band 3 at the slow end |
|---|---|---|---|---|
| slow | -40 C | 1.14 V | 1.705 ns (587 MHz) | 3.530 ns |
| slow | 125 C | 1.14 V | 1.444 ns | 2.620 ns (382 MHz) |
| typical | -40 C | 1.20 V | 1.504 ns | 3.120 ns |
| typical | 125 C | 1.20 V | 1.228 ns | 2.241 ns (446 MHz) |
| fast | -40 C | 1.26 V | 1.320 ns | 2.712 ns (369 MHz) |
| fast | 125 C | 1.26 V | 1.057 ns | 1.874 ns (534 MHz) |

## Cause

The product of line delay and tail current hardly depends on process. At the slow end it is 1.40 to
1.42 pC at -40 C and 1.08 to 1.09 pC at 125 C at all three processes, and at the clamp level 1.08 to
1.10 pC and 0.94 to 0.96 pC. The latches weaken when hot, so at a fixed current band 3's slow end is
23 percent shorter at 125 C than at -40 C and band 0's clamp level 13 percent shorter.

The range ends are tail currents set by ladder taps over rppd. The old reference (one 0.5u/2u diode at
high current density) rose by 60 mV from -40 to 125 C, so the end currents rose by about 6 percent and
added to the cell's speed-up. Between processes the currents differ by the rppd corner (10 percent
either way) and the reference's supply dependence (about 7 percent over 1.14 to 1.26 V), so fast
process at 1.26 V carried 38 percent more current at the slow end than slow process at 1.14 V.

## Fix

The reference is now two stacked 5u/2u diodes, biased near the point where vgs does not move with
temperature, in rbias, vmon and the clamp alike. Over -40 to 125 C the ladder moves by 3 percent
instead of 7, and the stack sits a few percent higher at slow process, against the rppd's lower
current there. rc and rf were shortened by 3.5 percent, so the slow corner keeps its slow-end current
(and with it the cell's low level at 600 MHz). See the note on the line range when hot for what this
does not reach.

A first attempt put a share of rsil (3100 ppm/C) in series with rc and rf, so that the current fell
with temperature while the reference stayed as it was. Anchored at the slow corner, it gave slow
process at -40 C 611 MHz at the top, but fast process at -40 C and 1.26 V came down to 2.499 ns
(400.2 MHz), with no margin left on the fast corner's own 400 MHz row, because that attempt did
nothing about the spread between processes. The stack does both.

Figures of the design are in the note on line reach, band overlap and drift after lock.
