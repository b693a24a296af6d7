# Plain cell beside the latched cell

## What happened

The cell bench runs the plain cell (the same cell without its two latches) under the same replica bias,
to show where it distorts and the latched cell does not. With the present bias the plain cell does not
distort on this bench. Schematic, `signoff sim -j 1 signoff/hilat.toml cell --corner ...`, worst over
every band and the whole control range:

| Corner | Latched high, 400 / 600 MHz | Latched low | Plain high | Plain low |
|---|---|---|---|---|
| slow | 99.86 / 96.95 % | 7.57 / 9.68 % | 100 / 98.88 % | 9.90 / 9.91 % |
| typical | 99.99 / 97.95 % | 5.49 / 6.24 % | 100 / 99.57 % | 7.58 / 7.54 % |
| fast | 99.92 / 98.40 % | 4.41 / 4.34 % | 100 / 99.89 % | 6.44 / 6.26 % |

## Cause

The replica holds the tail at twice the load current, so the plain cell's low side is pulled down by
a saturated tail and its high side up by a load with nothing against it, and both levels come out full
at 400 and 600 MHz. The latches lower the low level by 1.3 to 2.3 percent of vdd and cost 1 to 2 percent
of the high level at 600 MHz, where they hold the rising side until the falling side has gone low.

## Status

Not fixed. The bench prints both cells, but on the present design it does not show the plain cell
distorting, which the specification's comparison asks for. The plain cell is not weakened to make it so.
