# CI time

## What happened

CI's run of `signoff run signoff/hilat.toml` takes longer than the 60 minutes that CI allows this project on eight cores, with 30 as the aim.

| Attempt | Change | .ci/run on a clean clone |
|---|---|---|
| 1 | loop points start from a preset vctrl, cheaper block fits in the model bench (the notes on the preset start and on the model bench's run time) | 95 minutes, before the change (CI run of the commit that damped the pump's matching loop); the rehearsal of the changed tree was cut off before its end |
| 2 | every loop point settles and takes the T/8 step at T/50, the 500 MHz window run at T/200 beside it (the note on the window run) | 79.5 minutes (clean-clone run of the commit that split the loop runs) |

## Where the time went in attempt 2

Minutes from the start of the spec check, read from the run folders' file times. signoff starts the benches in the order of the rows of the locked limits, eight at a time. The line and model rows come first, so six of the first eight jobs were line and model benches, and the loop points queued behind them.

| Jobs | Start | End | Each |
|---|---|---|---|
| line bench, three corners | 0 | 14.6 to 18.9 | 14.6 to 18.9 |
| model bench, three corners (four ngspice threads each at most) | 0 | 14.6 to 16.5 | 14.6 to 16.5 |
| loop, typical 400 and 500 MHz | 0 | 27.3, 35.1 | 27.3, 35.1 |
| loop, the seven other points | 14.6 to 27.3 | 36.2 to 48.6 | 20.1 to 31.5 (slow 500 MHz) |
| buffer (twelve samples), cell, interp, divider, logic | 35.1 to 47.0 | 37.0 to 47.9 | 0.1 to 2.6 |
| limiter, spe (six runs) | 47.0 to 50.4 | 50.4 to 53.3 | 2.6 to 5.3 |
| release, three corners | 50.4 to 50.6 | 55.2 to 57.9 | 4.8 to 7.3 |

The spec check took 58 minutes, with the machine loaded to between 9 and 13 runnable jobs for its first 45. The faults took 21 more: signoff reruns a fault's row at every corner two jobs at a time, and lf_units reruns the model bench, which took about ten minutes a corner (levels 15 s, clamp 30 s, the four bands of the line side by side 175 s, the pulse gains 52 s after them, then the lag deck beside the random-jitter estimate 280 s), in two rounds. cp_sink_finger (six spe runs) and logic_lock_window ended inside that time.

## What is left to try

- The model bench's own wall time, which sets the fault stage: start the pulse-gain decks as soon as the pump's currents are known, beside the line's bands, and start the random-jitter estimate's simulations once the line gives the 500 MHz lock point, since only its final shaping needs the loop gain. The jitter chain (nominal line, kicks, cell noise) is the longest part.
- The reduced fit of every loop point runs its decks one after another (levels, comparator, pump, clamped delays, three line levels, pulse gain, lag), about five minutes under load; the comparator, the pump and the clamped delays can run side by side.
- The release bench comes last, because its rows are the project's, and sets the end of the spec check.
