# Register writes lost right after reset

## What happened

The first run of the logic bench failed its forced-band and lockcnt cases. That run closed the loop around a stand-in for the phase-domain model, since the model was not written yet. The bench wrote ctrl and lockcnt on the first clk_div edge after rst_n rose, and the logic took neither write, so the band search ran where a band was forced and lock came after 32 cycles whatever lockcnt said.

## Cause

The register block is reset by the synchronised reset, which rises on the second clk_div edge after rst_n. A write on either of the first two edges meets registers that are still held in reset.

## Fix

We kept one synchronised reset for the whole logic, so every flop leaves reset on the same edge, and made the rule explicit instead. Writes are taken from the third clk_div edge after rst_n rises (stated beside the reset synchroniser in the top). The bench holds its first write until that edge. A forced band after a reset still needs a restart written with the force bits, as the sequence already requires.
