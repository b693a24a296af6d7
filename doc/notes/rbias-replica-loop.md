# Replica loop oscillating with the vbp pole

## What happened

The first replica amplifier (4u tail, 0.6 pF on its output) gave a clean DC sweep, but in the line's
transient the delay swung between 1.82 and 2.02 ns with a period near 8 ns and vctrl held still
(typical, 500 MHz, band 2, schematic, a development run of the line deck). vbp swung between 0.31 and 0.37 V.

## Cause

The trim loop crossed over near the vbp pole (a load-size diode against about 4 pF of load gates,
near 40 MHz), and the replica node adds a third pole of its own.

## Fix

The output now carries 4 pF (52u by 52u of MIM), so the loop crosses over far below both poles.
With that alone the cell bench at the slow corner showed the replica node up to 50 mV above vdd/2 at
the slow end: the amplifier's output cannot fall below its own tail node (about 0.33 V), and there a
16u trim device at 125 C still passed 56 uA, more than the loop wanted. The feedforward is now 0.375 of
the tail current, the trim device 8u, and the amplifier's tail 2u; the replica node stays within 9 mV
of vdd/2 at slow, 11 mV at typical and 18 mV at fast from vctrl 0.2 to 0.85 V (DC sweep of rbias,
schematic). The feedforward from vbn to vbp carries every fast change. A filter on the
replica's own vbp was tried to keep switching ripple out of the loop and was dropped, because it slowed
the trim loop until its tail showed in the step response.

With the final sizes a 50 mV step of vctrl (0.55 to 0.60 V, typical, band 2, 500 MHz, schematic, a
development run of the line deck with vctrl stepped) moved the line delay from 1943 to 1880 ps in the first cycle and to
1860 ps in the second, two thirds and nine tenths of the way, reached 1833 ps after five cycles and
then crept back to about 1855 ps over the next eight as the trim loop settled. Making the vbp diode
twice as strong (with twice the feedforward) did not speed the first cycles, so it was left at one load.
