# Loop bench: the model's step response and the agreement window

## What happened

Two loop bench runs ended without their figures (schematic, model fitted in the run):
- At typical and 600 MHz the bench stopped with "band 3 is not in this reduced fit" before the transistor run (runs/loop1_typical_6e8).
- At typical and 500 MHz the whole transistor run finished, but the bench stopped with "three time constants need 66 cycles after the step, the data holds 36" and printed nothing (runs/loop1_typical_5e8).

In the CI run that followed, with the run past the step cut to exactly three of the model's time constants, five of nine points came one cycle short of the agreement window (for example 26 needed, 25 held at typical and 500 MHz).

## Cause

- The model's analog part always started in band 3, as after reset, and read that band's delay at once. The loop bench's reduced fit holds only the band that the search keeps.
- The agreement is taken over three time constants of the slower of the two reactions, and the transistors' reaction was slower than the model's, which set the run's length.

## Fix

- The analog part takes its starting band as an argument, and the step response starts in the lock point's band.
- A missing agreement window no longer voids the run. The bench prints every other figure and says why model_error_pct is left out, so the row fails on its own.
- The run past the step is three of the model's time constants and 30 percent more.
