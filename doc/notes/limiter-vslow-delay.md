# Limiter: vslow rises late under full pump current

## What happened

The limiter testbench releases the clamp from its level and lets the pump sink from vctrl without a break. vslow rose only when vctrl had fallen to between 0.07 and 0.09 V, far below its own trip near 0.29 V, and below the level where the limiter finally holds vctrl. The first version of the bench took its margin from that crossing, so margin_mv came out negative at typical and fast.

## Cause

Under the full pump current vctrl falls through the trip and on toward the limiter faster than vmon's slow comparator answers. The crossing therefore measures the comparator's delay, not where the flag trips.

## Fix

The bench now takes vslow's trip from a DC sweep of its own vmon and measures the limiter's onset (1 uA) on a separate clamp whose vctrl falls at 1 mV/ns. It prints the settled level's distance below the trip (margin_mv), the onset's distance below it (onset_margin_mv), the vctrl at which vslow actually rose (vslow_rise_v) and the lowest vctrl of the run (limit_min_v). The project row is unchanged: vslow_held must be 1.

`signoff sim signoff/hilat.toml limiter --corner C` (schematic):

| Corner | vslow trip | Onset | Settled level | Lowest vctrl | onset_margin_mv | margin_mv | vslow_held |
|---|---|---|---|---|---|---|---|
| typical | 0.2947 V | 0.2489 V | 0.2069 V | 0.0585 V | 45.8 | 87.8 | 1 |
| slow | 0.2963 V | 0.2649 V | 0.1865 V | 0.0522 V | 31.4 | 109.7 | 1 |
| fast | 0.2913 V | 0.2489 V | 0.2168 V | 0.0621 V | 42.3 | 74.5 | 1 |

## Status

vslow is set and stays set at every corner. The late rise is not fixed and does no harm in this case, because the flag holds for as long as the pump drives into the limiter.
