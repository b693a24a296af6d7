# Latched cell low level at 600 MHz, slow corner, slow end of band 3

## What happened

With the replica-biased cell in place, the cell bench at the slow corner and 600 MHz gave a lowest
high level of 95.4 percent and a highest low level of 11.8 percent of vdd, against the 10 percent row.
The low level failed only in band 3 at the slow end of the control range (0.134 V at vctrl 0.326 V),
where the line was 2.77 ns long at 400 MHz, deeper than the 2.5 ns that the 400 MHz row needs. Every
band at the typical and fast corners, and bands 0 to 2 at slow, kept full levels.

## Cause

At that point a cell takes about 340 ps at 600 MHz, and its outputs never reach the rails: the edges
take most of a half period, so the waveform is nearly sinusoidal and the falling side turns round near
0.13 V. The latches cannot square it up. Stronger NMOS latches hold the rising side longer, which
delays the falling side's release and raised the low level (0.140 V with 2.6u/0.47u), and at the fast
corner a 3u/0.41u pair stopped the line altogether. Weaker latches, wider loads, a wider tail and
wider input devices left the slow-end low level between 0.123 and 0.139 V. What moves it is the delay
of the slowest point itself.

## Fix

The slowest point was made shallower at the slow corner while keeping the 400 MHz reach. Each attempt
below is the cell bench at the slow corner and 600 MHz, and the line bench at the slow corner, both
schematic.

| Attempt | Change | Band 3 slowest delay | f_low | Low level | High level |
|---|---|---|---|---|---|
| 1 | slow end at 415 uA of tail current, band units 2.6 um | 2.769 ns | 361 MHz | 11.76 % | 95.4 % |
| 2 | slow end at 454 uA (floor raised, converter slope lowered) | 2.570 ns | 389 MHz | 10.01 % | 96.4 % |
| 3 | band units 2.2 um, slow end at 425 uA | 2.491 ns | 401.5 MHz | 9.06 % | 97.0 % |
| 4 | as 3, slow end at 412 uA | 2.556 ns | 391.3 MHz | 9.40 % | 96.8 % |

At equal delay, smaller band units gave a lower low level (0.090 V at 288 ps a cell with 1.8 um units
against 0.102 V at 296 ps with 2.6 um), because band 3 then reaches its delay at a lower current, where
the fixed latch devices are relatively stronger. Attempt 4 is the design. After the replica amplifier was
corrected (the note on the replica loop), the sign-off runs gave 9.68 percent low and 96.95 percent high
at slow and 600 MHz (`signoff sim -j 1 signoff/hilat.toml cell --corner slow`) and 383.3 MHz at the
bottom (`signoff sim -j 1 signoff/hilat.toml line --corner slow`), so the margins are small on both
sides: 0.3 percent of vdd on the low level, and 4 percent of delay on the 400 MHz reach.
