# Limiter: vslow trips below the settled limiter level

## What happened
The limiter testbench releases the clamp from its level and lets the pump sink from vctrl without a break. At typical and fast, vslow rose at a vctrl below the level where the limiter finally holds it, so margin_mv came out negative.

| Corner | vslow threshold | vslow delay | vctrl at trip | vctrl minimum | Settled level | margin_mv |
|---|---|---|---|---|---|---|
| typical | 0.320 V | 2.0 ns | 0.150 V | 0.114 V | 0.175 V | -25.0 |
| slow | 0.304 V | 2.8 ns | 0.170 V | 0.120 V | 0.156 V | +13.8 |
| fast | 0.336 V | 1.4 ns | 0.130 V | 0.110 V | 0.192 V | -62.5 |

The delay runs from vctrl passing the threshold tap to vslow crossing vdd/2.

## Cause
Two effects add up. The slow comparator in vmon answers 1.4 to 2.8 ns after vctrl passes its threshold, while vctrl falls there at 48 to 139 mV/ns under full pump current. The limiter then lets vctrl undershoot its settled level by 36 to 82 mV before pulling it back. vslow therefore rises while vctrl is still falling (0.8 to 3.5 ns before the minimum), so the limiter never stops vctrl first. The trip level still lies below the settled level that margin_mv is taken against.

## Status
Not fixed. vslow stays high over the settled part of the run at every corner (vslow_held = 1), so the flag is seen. A positive margin needs a faster slow comparator in vmon or a limiter with less undershoot.
