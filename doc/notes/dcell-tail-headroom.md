# Cell tail headroom at the output crossing

## What happened

The cell bench prints the DUT tail's vds minus vdsat at its output crossing. With the replica bias the
tail holds positive margin at the typical and fast corners (about 130 to 250 mV at fast), but at the
slow corner it is about 105 mV into triode at the clamp level and near zero at the slow end, against
the plan's 100 mV of headroom. The old cell was 270 mV into triode at typical.

## Cause

At the crossing the tail node sits one input-device drop below the crossing level, and at 1.14 V and
125 C with 630 to 650 uA in the tail that drop leaves the tail node near its vdsat. The previous cell's output
is still rising at that moment, so the input device has less gate drive than at its settled level.

## Attempts

Cell bench at the slow corner and 600 MHz, band 3 at the clamp level, schematic:

| Change | Tail margin |
|---|---|
| 8u input pair, 80u tail (the design) | -79 mV |
| 12u input pair | -42 mV |
| 16u input pair | -15 mV |
| 16u input pair, 120u tail | +2 mV |

## Status

Not fixed. Wider input devices add gate load to the previous cell, which costs current at the fast end,
and even 16u with a 120u tail gives no more than 2 mV. The line's supply sensitivity at fixed vctrl,
which a tail in triode would raise, stays between -0.17 and 0.23 percent per percent at the three
corners, so the loss of headroom is not showing in the delay.

With the stacked range reference the cell bench gives -104.9 mV at slow, -5.0 mV at typical and
+98.3 mV at fast, against -104.7, -0.5 and +106.1 mV with the single-diode reference (the same bench
on the commit before the change, `signoff sim -j 2 signoff/hilat.toml cell --corner ...`, schematic,
worst of 400 and 600 MHz). The clamp-level current rose by about 2 to 3 percent at typical and fast,
which the slow corner at -40 C needs to reach 600 MHz.
