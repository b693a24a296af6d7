# Latched cell low level at the limiter, slow corner, 600 MHz

## What happened

The cell bench now runs vctrl down to the limiter (ladder tap l9) as well as the clamp level (l27) and
the slow end (l11). At the slow corner and 600 MHz, band 3 at the limiter (0.267 V) gives a low level
of 10.32 percent of vdd, against the 10 percent row; at the slow end of the same band it is 9.34
percent, where the bench used to stop. Every other corner, frequency and band meets the row
(`signoff sim -j 1 --out build/signoff/cell_slow signoff/hilat.toml cell --corner slow`, schematic).

| Band 3, slow, 600 MHz | vctrl | Delay a cell | High | Low | Within 5 % of vdd |
|---|---|---|---|---|---|
| clamp level (l27) | 0.801 V | 228 ps | 99.2 % | 7.9 % | 19.6 % of the period |
| slow end (l11) | 0.326 V | 316 ps | 96.9 % | 9.3 % | 8.6 % |
| limiter (l9) | 0.267 V | 333 ps | 96.1 % | 10.3 % | 6.5 % |

At the crossing of slow process with -40 C (`make cell-temperature`, doc/records/cell_temperature.txt,
schematic) the same point gives 12.32 percent, and band 3 at the slow end 9.89 percent, because the
latched cell is slower when cold (435 ps a cell at the limiter).

## Cause

It is the mechanism of the note on the 600 MHz low level: a cell that takes a third of a nanosecond
runs out of half period before its falling side settles, and the limiter is two ladder units deeper
than the slow end. The loop reaches the limiter at 600 MHz only when the detector's inputs are lost
(with the reference stopped, the pump pulls vctrl down) or in a forced band, since band 3 at 600 MHz is
too slow at any vctrl and the loop would drive vctrl up.

## Status

Not fixed. Both cases are listed on signoff/pending; the cold one is not judged in CI, which runs the
slow corner at 125 C. The cell and rbias are being reworked for the line's
temperature behaviour, and the bench follows whatever rbias gives, so the row is rerun as it stands.
The unlatched cell reaches 9.0 percent at the same point, because at the same current it is twice as
fast (181 ps).
