# Lock back on stale samples after a stopped reference

## What happened

With the fits made after the pump was scaled by band, the logic bench failed both stopped-reference cases (relock set and clear). The reference stopped for 200 ns at lock, vctrl ran toward the limiter, vslow rose and the lock pin fell, as it should. When the reference came back, the lock pin rose on the first clk_div edge while the line still ran at 1.50 periods (typical fit, 500 MHz, `python3 tb/run.py`).

## Cause

The lock pin was the detector's locked flop gated by the raw flags. A stopped reference also stops clk_div, so nothing clocked could see the flag, and the locked flop and the window's synchronisers still held what they had before the stop. As soon as vctrl climbed back over vslow's trip, the gate opened on that old state. The older fits hid this, because vslow stayed set for longer after the restart.

## Fix

A raw flag now holds the window's synchronisers and a small count of fresh window cycles in reset (rtl/lock_detect.sv). The lock pin needs the locked flop and three window cycles on samples taken since the last flag. The model's sequence does the same, and the bench's own lock rule follows it, with a flag seen while the reference is stopped clearing the synchronisers as it does in the RTL.

After the fix the logic bench passes every case (50 of 50, reset_unknowns 0, typical, slow and fast fits made that day), and the planted lock-window fault is still caught.
