# Line delays read before the bias settles to switching

## What happened

A development run of the line deck with vctrl held and then stepped (typical corner, band 2, 500 MHz,
schematic) showed the line delay rising from 1851 to 1947 ps over the first five reference cycles after
the operating point, with vctrl held still. The line bench took its delay from the second reference
edge, so its tuning curves sat up to 5 percent below the delays that the loop sees.

## Cause

Once the line switches, the tails' drains kick vbn through their gate-drain capacitance and the diode
rectifies it: vbn settles 5 mV lower than at the operating point, and the 0.4 feedforward to vbp
follows. The cells then carry about 2.5 percent less current than at DC.

## Fix

The line bench runs 4.2 cycles and takes the delay from the third reference edge, after about 4 ns of
switching, where the delay is within about 1 percent of its settled value (its own decks now stop at
3.8 cycles, once the slowest edge is through). This added about 40 percent
to the bench's run time (slow 311 s, fast 458 s of one core). The cell bench already reads its levels
from the fourth period on.
