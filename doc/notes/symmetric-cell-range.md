# Symmetric-load cell short of the lock range at the same current

## What happened

The symmetric-load cell (dcell_symmetric) was sized so that band 0's fastest delay at the clamp level
equals the latched cell's at the same tail current (165.5 against 161.3 ps at typical and 400 MHz).
Down at band 3's limiter it reaches only 249 ps where the latched cell reaches 346 ps. Eight cell delays
give the range that a line of such cells could lock over (an estimate from the cell bench's three-cell
chain at 400 MHz, not a line bench):

| Corner | Latched cell | Symmetric-load cell |
|---|---|---|
| slow | 360 to 695 MHz | 427 to 605 MHz |
| typical | 361 to 776 MHz | 502 to 757 MHz |
| fast | 356 to 826 MHz | 604 to 894 MHz |

So the symmetric-load line misses 400 MHz at every corner, and at fast it misses 600 MHz too.

## Cause

Its swing is vdd minus vbp, a diode voltage at the tail current, so it shrinks as the current falls, and
the delay (near C times swing over current) moves by 1.5 to 1 over the range from the clamp level to the
limiter, against 2.1 to 1 for the latched cell, whose swing is the whole supply. The band capacitors
also weigh less, because the load diode's gate is a large part of each output node (band 3 over band 0
at the clamp level is 1.10 against 1.25). Without latches nothing offsets the faster devices at the fast
corner, so its range moves up by about 40 percent from slow to fast, where the latched cell's hardly
moves.

## Status

Not fixed. The cell is a comparison block, compared at the latched cell's tail current. Scaling the
measured delays, a size that met 400 MHz at band 3's limiter would put band 0's fastest point near 545
MHz at typical, so no one size of load covers 400 to 600 MHz with this current range and these band
units. It would need a wider current range or larger band units, and each moves it away from the
latched cell's operating point.
