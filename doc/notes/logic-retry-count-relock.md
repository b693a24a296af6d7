# Retry count kept across relocks

## What happened

The sequencer counts flag retries and watchdog restarts from the last reset or restart, and a relock after a loss of lock kept that count. A part that needed a retry in each of two earlier calibrations ended the next retry it needed with err 11, although the reference was well inside the line's reach and every lock before had held.

The logic bench case retries_cleared_after_lock shows it on the typical fit at 500 MHz. vfast is held set until the sequence retries from the searched band 3 into band 2, which then locks and holds for the watchdog time. The case does this three times, once from reset and twice after a relock. With the count kept, the third start ends clamped with err 11 instead of retrying (`make logic-mutants`, patch logic_retries_kept, "no retry to band 2 in start 3").

## Cause

Only a reset or a restart cleared the count. The count is there to end a sequence that hunts between bands (review fault 5), and a relock after a lock that held is a new calibration, not more of the same hunt.

## Fix

The sequencer clears the count once its synchronised lock pin has been high for 128 clk_div cycles in a row, the watchdog time. A shorter lock keeps the count, so a loop that locks and drops again during calibration still ends with err 11 at its third retry.

The model's sequence in hilat/sequence.py carries the same rule, so the logic bench and the model bench's cold starts use it alike.
