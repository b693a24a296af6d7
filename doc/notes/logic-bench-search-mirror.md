# Logic bench that could not fail on the band search

## What happened

The logic bench judged the band search by the band and err at the end of each case and by the model's sequence, which mirrors the RTL register for register. Two deliberate test bugs, each copied into both the RTL and the model's sequence, passed every case:

- a band 0 trial that releases the clamp whatever pcmp reads, so err 01 comes from vfast after a release;
- a band 1 trial that keeps band 1 where band 0 is due, so band 0 comes later through a vfast retry and locks.

The RTL was compared with the model's sequence only on its lock edges and its final band and err, so an RTL that released one cycle early after a band change or armed pcmp seven times also passed. The case forced_band_too_slow checked its premise with the bench's own copy of the search rule, which still compared the clamped delay with T plus the offset after pcmp moved to cell9. At its 612.8 MHz the model's rule keeps band 0, not band 2 as the case claimed (typical fit).

## Cause

Every check of the search came from the same source as the logic under test, and the bench kept a second copy of the rule that went stale.

## Fix

- The release that ends each search (from reset, from a restart with the force bit clear, and from a relock or a watchdog restart) is checked against search_band on the analog model's clamped delays, with the case's band gap and pcmp knobs. Where band 0 reads slow the search must end with err 01 and no release.
- band, start_req, arm and err are compared with the model's sequence on every cycle.
- forced_band_too_slow takes its reference from the model's rule (544.7 MHz on the typical fit, where the search keeps band 2 and band 3 reads slow).
- `make logic-mutants` applies each deliberate test bug in tests/cases/logic_*.patch to a copy of rtl/, tb/ and hilat/, runs the cases that the patch names, and records in doc/records/logic_mutants.txt whether the named check caught it. The same cases on the clean copy must pass.

| Patch | Bug | Caught by |
|---|---|---|
| logic_band0_released | band 0 released whatever pcmp reads, RTL and model's sequence | no release where err 01 is due (above_reach_typical, above_reach_slow) |
| logic_band1_kept | band 1 kept where band 0 is due, RTL and model's sequence | released band against the search rule (lock_slow_600mhz) |
| logic_short_settle | a release without a measurement after 7 settle cycles, RTL only | start_req against the model's sequence every cycle |
| logic_seven_measurements | pcmp armed 7 times a decision, RTL only | arm against the model's sequence every cycle |
| logic_retries_kept | retry count kept after a held lock, RTL and the model's sequence | retries_cleared_after_lock |
| logic_restart_clears_relock | 0x01 also writes relock and the force bits, RTL and the model's sequence | restart_alone_keeps_relock and restart_alone_keeps_force |
| logic_status_err_swapped | status reads err with its bits swapped | register_read_back |

All seven were caught and the clean copy passed its ten cases (`make logic-mutants`, about 2 minutes on one core). The whole bench now runs 54 cases in about 50 s on one core (`python3 tb/run.py`).
