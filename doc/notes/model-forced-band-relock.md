# Forced band relocks without end next to vslow

## What happened

In the model's cold starts on tests/cases/fit_typical.json (`python3 -m hilat.model --fit tests/cases/fit_typical.json`, model), all ten starts with band 2 forced at 410 MHz ended neither locked nor with an error within 8 us. The same happened to band 1 forced at 450 MHz on the slow fit. The search itself locked in all 210 starts at each corner.

## Cause

Band 2 locks 410 MHz at vctrl 0.2914 V, 3 mV below vslow's trip at 0.2945 V. The loop gain there is about 0.02, so vctrl creeps toward its lock point for hundreds of cycles. The lock window (line delay between about 0.67 T and 1.33 T) holds long before that, and the sequence declared lock at vctrl 0.2973 V with e at -12 ps. vctrl then passed the trip, the lock pin fell with vslow, and since a flag after the first lock counted as a loss, relock restarted the sequence. The forced band passed pcmp's check again and the cycle repeated, with err 00 throughout.

## Fix

A forced band can't move, so a flag that holds for 4 cycles in a forced band now ends the sequence clamped with err 01 (vfast) or 10 (vslow), before or after lock. The RTL and the model's sequence carry the same rule.

| Run | Before | After |
|---|---|---|
| cold starts, typical fit, unsettled_starts | 20 | 0 |
| cold starts, typical fit, forced band 2 ending in err 10 | 10 of 210 | 20 of 210 |
| cold starts, slow and fast fits, unsettled_starts | not run | 0 and 0 |
| logic bench, forced_band_past_vslow (band 2, lock point 3 mV past the trip, 410.0 MHz) | 4 releases, err 00 | lock, then err 10 after one release |
| logic bench, forced_band_past_vfast (band 3 locked at 500 MHz, then 564.9 MHz) | err 11 from the relock's check | err 01 after one release |

The cold starts come from `python3 -m hilat.model --fit tests/cases/fit_CORNER.json` (model). The logic bench runs are the RTL and the model's sequence on the typical fit, from `python3 tb/run.py`. A searched band could cycle in the same way at the ends of the range, which has its own note (a searched band that locks and then creeps past vslow).
