# Random jitter over the plan, from the bias rails

## What happened

The random-jitter estimate (see the note on the estimate) gives 1.70 ps rms at typical, 1.57 ps at slow and 1.76 ps at fast, at the 500 MHz lock point of each committed fit with its loop gain and bias lag (make jitter, schematic). The specification's 2.5 ps holds at every corner. The 1.5 ps stretch figure and the plan's 1.1 ps are missed at every corner.

| Part at fast | Plan (ps) | Estimate (ps) |
|---|---|---|
| vbn and vbp | 0.5 | 1.51 |
| cells, thermal | 0.7 | 0.83 |
| pump and vctrl | 0.3 | 0.36 |
| cells, flicker above the loop bandwidth | 0.4 | 0.10 |
| tap7 buffer | 0.3 | 0.05 |

The first version of this note, on the dcell and rbias of commit e6dbe77, gave 2.37 ps at slow with 1.85 ps from the rails. The replica-biased cell and the faster rbias brought the rails' part down to 1.19 to 1.51 ps, but it is still three times the plan.

## Cause

The bias rails dominate. Every cell's current follows vbn and vbp, so noise on the rails moves all nine cells between the reference and tap7 together. With the present rbias, tap7 moves by -13.1, -5.8 and -22.1 ps per mV of vbn and by 3.8, 4.3 and 2.2 ps per mV of vbp at typical, slow and fast (make jitter). The rails pass their noise up to about 100 MHz, far above the loop bandwidth. The loop takes nothing off the band between the two, and with the bias lag it adds to it: the noise left at tap7 peaks at about twice its power near 26 to 55 MHz, which is where the phase noise peaks (doc/plots/phase_noise.png).

In a .noise of the earlier rbias (typical, band 1, vctrl 0.6 V, 10 to 250 MHz) the level-shift pair XM4 and XM5 gave 45 % of the rails' delay noise and the quarter-scale branch with its four-times mirror 81 %. That breakdown has not been repeated on the present rbias.

The cells' thermal noise is second, at 0.24 to 0.29 ps per cell and edge. Nine cells add in power, and the loop removes little of this noise because nearly all of it lies above its bandwidth.

## Fix

Not fixed. Both blocks belong to other work, and the estimate reruns on any new version unchanged because its decks use the blocks' ports only. A capacitor on the rails would narrow the noise band, but it moves the rail pole back toward the loop bandwidth, which caused the overshoot in the rbias settling note. The noise has to come down where it starts, in rbias, and a .noise breakdown of the present rbias is the next step. Best figure: 1.76 ps rms at fast, the worst of the three corners (make jitter). The estimates at 125 C at fast and typical process are in the note on the estimate.
