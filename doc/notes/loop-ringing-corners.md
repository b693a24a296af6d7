# Transistor loop rang at every corner

## What happened

After the replica bias was made faster and the pump was scaled by band, we ran the loop bench at 400, 500 and 600 MHz at every corner (`python3 -m hilat.loop --corner C --fref F --dir runs/loop2_C_F`, and runs/loop1_slow_5e8 and runs/loop1_fast_5e8 for the 500 MHz points at slow and fast, schematic). The loop settles from the clamp's release to one period with both flags clear and the taps in order, but near lock e rings with a period of 12 to 17 reference cycles.

| Corner | MHz | Band | g (model) | locked | e in the lock check | dj | spe | power |
|---|---|---|---|---|---|---|---|---|
| typical | 400 | 3 | 0.200 | 0 | | 28.9 ps | 7.0 ps | 9.0 mW |
| typical | 500 | 3 | 0.161 | 0 | -12 to +8 ps | 22.4 ps | 7.5 ps | 10.7 mW |
| typical | 600 | 1 | 0.169 | 0 | -12.4 to -0.4 ps | 14.5 ps | 7.1 ps | 11.4 mW |
| slow | 400 | 3 | 0.138 | 0 | | 28.0 ps | 6.5 ps | 7.4 mW |
| slow | 500 | 2 | 0.121 | 0 | -12.1 to +5.5 ps | 20.3 ps | 2.0 ps | 8.6 mW |
| slow | 600 | 0 | 0.116 | 1 | -4.6 to +4.7 ps | 9.8 ps | 0.6 ps | 9.1 mW |
| fast | 400 | 3 | 0.275 | 0 | | 32.1 ps | 2.2 ps | 11.0 mW |
| fast | 500 | 3 | 0.232 | 0 | -22 to +15 ps | 16.0 ps | 6.7 ps | 13.0 mW |
| fast | 600 | 1 | 0.244 | 0 | | 12.1 ps | 6.0 ps | 13.9 mW |

## Cause

Two things are left, and neither is in the model.

- The bias still reaches the cells late. A 30 mV vctrl step shows up two thirds in the first edge only at fast; at slow the first edge sees 15 to 32 percent of it (see the note on the bias dynamics). A loop with a delay of two or three cycles and g near 0.15 rings.
- The charge per cycle does not follow e alone. Far from lock the pump gives exactly Icp e / C (at fast, 500 MHz, e = -305 ps moved vctrl by -33.8 mV in the pulse, against 33.7 mV from 213 uA and 1.93 pF). Near lock, a fit of the per-cycle change of vctrl over cycles 14 to 85 of the same run gives dv[k] = 0.08 mV/ps e[k] + 0.89 dv[k-1] + 0.34 mV. vctrl keeps most of the previous cycle's change, and the extra charge comes inside the pump pulses, not between them. Something in the pump or on vctrl integrates vctrl's own motion: the matching loop of the up current, the dump follower or the converter's input pair are the candidates.

## Fix

The charge that followed vctrl's own motion came from the pump: its matching loop rang with every move of vctrl, and the dump follower oscillated while sourcing the sink current (see the note on the pump's matching loop). With a zero in the matching loop and a stable follower, the CI run of that commit (`signoff run signoff/hilat.toml`, schematic) locked every point:

| Corner | 400 MHz dj | 500 MHz dj | 600 MHz dj | spe at 500 MHz | power at 500 MHz |
|---|---|---|---|---|---|
| typical | 5.23 ps | 0.39 ps | 1.17 ps | 5.1 ps | 10.7 mW |
| slow | 0.71 ps | 2.04 ps | 1.82 ps | 0.7 ps | 8.6 mW |
| fast | 6.46 ps | 0.17 ps | 1.37 ps | 2.8 ps | 13.0 mW |

The bias still reaches the cells a cycle or two late at slow, and the model carries that lag but not the pump's matching loop, so the model agreement row is still missed (53 to 94 percent where it was given).
