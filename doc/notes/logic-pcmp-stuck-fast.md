# A period comparator stuck at "fast" leaves a silent harmonic

## What happened

The first calibration case of the logic bench forced pcmp to read "fast" and set the reference between the clamped delays of bands 0 and 1, so that the retries were meant to run out and end with err 11. On the typical fit of the model (728.6 MHz) the run ended released in band 3 with err 00 and lock low, and the line settled at 2.000 periods with both vmon flags clear.

## Cause

With every trial reading "fast", the search keeps band 3, whose clamped delay was 744 ps above T. That is beyond the release delay, so the detector's first comparison pairs the wrong edges and the loop settles on the harmonic. A line delay of 2T lay inside band 3's range, so neither flag tripped, and the sequence had no rule for a release that never locks. The lock window stays closed at 2T, so no harmonic lock was declared either.

## Fix

We added a lock watchdog to the sequencer and to the model's copy of the sequence. Lock must be declared within 128 clk_div cycles of every release. If it is not, the sequence clamps, counts a retry and starts again from the band search (or from the forced band's pcmp check). The third retry since the last reset or restart ends clamped with err 11, as the flag retries already did.

The count comes from a one-off sweep of the model's sequence on the committed fits, with lockcnt set to 64. Over 2,970 starts (three corners, 400 to 600 MHz in 20 MHz steps, duty 40, 50 and 60 percent, vmon offsets of 0 and plus or minus 30 mV, the search and each forced band, two start phases), the longest wait from release to lock was 86 cycles and no start needed a second release. The longest search that went on to lock ended after 123 cycles (slow corner, 600 MHz, band 0). With 128 cycles on top, a lock that comes just before the watchdog still falls at 2.51 us at 400 MHz, inside the 3 us of the specification.

The model bench now counts a harmonic whenever a cold start is seen released beyond 1.5 periods, because the watchdog clamps such a loop before the run ends.

| Run | Result |
|---|---|
| pcmp_stuck_fast (typical fit), pcmp forced "fast", 913.9 MHz (band 3's 2T at mid range) | three releases of 128 cycles each, line at 2.000 periods, err 11 at 2.75 us, no lock |
| same case on the RTL before the watchdog | one release, err 00 and lock low at the end |
| lock declared at 400 MHz from reset, lockcnt 64 (lockcnt_64_CORNER_400mhz) | 1.49, 1.52 and 1.50 us at typical, slow and fast |
| lock declared at 400 MHz from reset, lockcnt 32 (lock_CORNER_400mhz) | 1.17, 1.20 and 1.18 us |
| harmonic_locks, `python3 -m hilat.model --fit tests/cases/fit_CORNER.json` (model) | 0 at every corner |

The bench figures come from `python3 tb/run.py`, which closes the RTL and the model's sequence around the phase-domain model on the committed fits.

## Again with the fits of the stacked range reference

With the fits made again after the range reference changed, the case runs at 972.6 MHz (948.6 before) and fails with one failure. The released line settles at 1.50 periods with both flags clear, lock is declared, and the watchdog never fires, so the sequence ends with err 00 after two releases (`LOGIC_CASES=pcmp_stuck_fast python3 tb/run.py`, RTL and model on the committed typical fit). Putting the old tuning curves alone back into the fit makes it pass again, while the old lag, levels, pump and capacitance do not.

The model shows a false equilibrium that the detector's blind time makes. At 1.5 periods tap7's edge falls half a period after each ref0 edge. The blind time of the typical fit (760 ps, 0.74 T at this frequency) is longer than T/2, so after each comparison the detector drops the next edge of the other input, and it pairs ref0 before tap7 and tap7 before ref0 in turn. The pulses are equal and opposite, so vctrl holds. The lock window opens there as well, because clk_delay (132 ps) is longer than T/8 (129 ps) at this frequency, so tap5's edge from the previous reference edge is sampled high.

The same pairing can hold wherever the blind time exceeds T/2, which is from 658 MHz at typical and from 474 MHz at slow (1,054 ps). Inside 400 to 600 MHz the window stays closed at 1.5 periods, because T/8 is longer than clk_delay there, so such a state would end through the watchdog. The case stays in the bench as it was written. It fails until the detector's blind time is shortened (see the note 'Detector blind after each comparison'), and the logic bench's row is listed as unmet with it.
