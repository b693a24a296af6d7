# Random jitter over the plan, from the bias rails

## What happened

The random-jitter estimate (see the note on the estimate) gives 2.37 ps rms at slow, 2.02 ps at typical and 1.78 ps at fast, at 500 MHz and g = 0.16, on the dcell and rbias of commit e6dbe77 (schematic). The specification's 2.5 ps holds at every corner, with 0.13 ps to spare at slow. The 1.5 ps stretch figure and the plan's 1.1 ps are missed at every corner.

| Part at slow | Plan (ps) | Estimate (ps) |
|---|---|---|
| vbn and vbp | 0.5 | 1.85 |
| cells, thermal | 0.7 | 1.41 |
| pump and vctrl | 0.3 | 0.38 |
| cells, flicker above the loop bandwidth | 0.4 | 0.19 |
| tap7 buffer | 0.3 | 0.14 |

## Cause

The bias rails dominate. Every cell's load current is a copy of vbp, so noise on vbp moves all nine cells between the reference and tap7 together. tap7 moves by 6.7 ps per mV of vbp at slow and by -0.9 ps per mV of vbn. The noise reaches vbp from rbias's quarter-scale branch, which is mirrored up four times (XM6 into XM7). In a .noise of rbias at typical, band 1 and vctrl 0.6 V, integrated from 10 to 250 MHz, rbias gives 97 % of the rails' delay noise. The level-shift pair XM4 and XM5 gives 45 %, and the quarter-scale devices together (XM1 to XM6 and both resistors) 81 %. The rails pass this noise up to about 100 MHz, far above the loop bandwidth of about 11 MHz at g = 0.16. The loop takes nothing off the band between the two, where the phase noise peaks near 25 MHz.

The cells' thermal noise is second. Each cell adds 0.44 ps per edge at slow (0.31 ps at typical). Its outp sensitivity peaks at 7.3 ps/fC at slow (5.2 ps/fC at typical) over an event about 400 ps long. Nine cells add in power, and the loop removes little of this noise because nearly all of it lies above its bandwidth.

## Fix

Not fixed. Both blocks belong to other work, and the estimate reruns on any new version unchanged because its decks use the blocks' ports only. A capacitor on the rails would narrow the noise band, but it moves the rail pole back toward the loop bandwidth, which caused the overshoot in the rbias settling note. The noise has to come down where it starts, in the quarter-scale branch and its four-times mirror. Best figure: 2.37 ps rms at slow.
