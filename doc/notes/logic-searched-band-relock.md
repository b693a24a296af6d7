# A searched band that locks and then creeps past vslow

## What happened

After the forced-band rule went in, we ran the model's sequence with the search on references just below band 3's reach (lockcnt 32). On the typical fit at 375.5 MHz, where band 3's lock point sits 1 mV past vslow's trip, the sequence declared lock, lost it to vslow 7 cycles later and relocked, 22 times in 3,000 clk_div cycles with err 00. The slow fit did the same from 388.5 to 390.5 MHz. A reference below the line's reach must end with err 10.

## Cause

The search has no slower band to offer, so every relock returns to band 3. Lock is declared while vctrl is still creeping toward its lock point, and vslow rises 29 to 57 cycles after the release (lockcnt 16 and 32, typical and slow fits). A flag after the first lock counted as a loss of lock, which sent the sequence back to the search rather than to err 10.

## Fix

Flags now act as calibration flags until lock has been declared and 128 cycles (the watchdog time) have passed since the release. Inside that time a held vslow in band 3 ends with err 10, and in a lower band it moves to the next band after its pcmp check, exactly as before lock. After it, a flag in a searched band is still a loss of lock, so a stopped reference or a frequency step relocks (relock set) or leaves the loop running (relock clear). The bench cases that disturb a locked loop now wait out the 128 cycles first.

| Run | Before | After |
|---|---|---|
| model's sequence, typical fit, 375.5 MHz | 22 releases in 3,000 cycles, err 00 | one release, lock, then err 10 |
| model's sequence, slow fit, 388.5 to 390.5 MHz | one release per lock, err 00 | one release, lock, then err 10 |
| logic bench, below_reach_at_band_3_edge (typical fit, 375.5 MHz, RTL and model's sequence) | 3 releases in 4 us, err 00 | lock at cycle 118, err 10 at cycle 130, one release |

Note that the rule covers a creep that reaches the trip within 128 cycles of the release. A loop slow enough to pass it later is still taken as a loss of lock.
