# Stopped reference on transistors

## What happens

The whole transistor top (the loop bench's deck) is locked from the loop bench's preset, then refclk stays low for 200 ns or for two cycles and comes back on its old grid. We ran this at the slow and typical corners, at 500 and 600 MHz, eight runs in all (`make stopped-reference`, doc/records/stopped_reference.txt, schematic). Every run was locked before the stop, and every run came back.

- **The line stops with the reference.** The last ref0 edge runs out through the line and no tap moves after it.
- **vctrl is not held.** That last edge reaches the detector at mon8 with no ref0 edge to pair with, so dn stays on and the pump sinks its full current from vctrl for the whole stop. vctrl falls by about 65 mV/ns (slow, 500 MHz). In two cycles it loses 0.25 to 0.30 V and ends at 0.28 to 0.29 V, near vslow's trip, but neither flag rises. In 200 ns it overshoots the limiter to 0.03 to 0.07 V for a few nanoseconds and settles on it at 0.16 to 0.20 V, and vslow rises. The dip is the one described in the note 'Clamp: limiter droop under full pump current'. The line is stopped then, so it does no harm.
- **The first comparison after the restart.** The first ref0 edge closes the comparison that was left open, and dn ends after the detector's reset. After the two-cycle stop vctrl falls by another 11 to 21 mV in that cycle. After the 200 ns stop it rises by 67 to 79 mV instead. We take that to be the limiter letting go of the current that it was sourcing against the pump, but its nodes were not saved.
- **Relock.** The line restarts slow. After the 200 ns stop it starts at 1.37 to 1.47 periods. After the two-cycle stop it starts within 10 percent of one period, but it still slows down for two to five cycles while vctrl climbs, because the bias follows vctrl with a lag. From then on the detector pairs ref0 edge n+1 with tap7's edge from ref0 edge n, and the loop pulls the line back to one period.

## Results

Recovery is the first cycle after the restart (the restart edge is cycle 1) from which every tap stays within 10 ps of its place before the stop, measured from ref0. Each run has 150 cycles after the restart and passes only if the last 8 of them are still within that 10 ps.

| Corner, MHz | Stop | vctrl before, at restart, lowest (V) | vslow in stop | Line at restart, slowest (ps) | Recovery (cycles) |
|---|---|---|---|---|---|
| slow, 500 | 200 ns | 0.526, 0.171, 0.047 | yes | 2748, 2748 | 34 |
| slow, 500 | 2 cycles | 0.526, 0.275, 0.275 | no | 2048, 2465 | 28 |
| slow, 600 | 200 ns | 0.546, 0.157, 0.032 | yes | 2310, 2310 | 43 |
| slow, 600 | 2 cycles | 0.546, 0.284, 0.284 | no | 1695, 2018 | 30 |
| typical, 500 | 200 ns | 0.563, 0.203, 0.066 | yes | 2881, 2881 | 22 |
| typical, 500 | 2 cycles | 0.563, 0.287, 0.287 | no | 2198, 2625 | 20 |
| typical, 600 | 200 ns | 0.597, 0.194, 0.043 | yes | 2449, 2449 | 23 |
| typical, 600 | 2 cycles | 0.597, 0.293, 0.293 | no | 1791, 2185 | 20 |

Every run ends locked, with e within 5 ps over its last 8 cycles and the line within 0.4 ps of its period before the stop. The record also lists the tap places, vctrl, the line period, e, both flags, the samplers and the lock window for every cycle after the restart.

## The samplers' window during the relock

The lock window (smp5 high, smp1 low, read as the loop bench reads it) fails only on the first one or two cycles after the restart. From then on it reads good while the taps are still 350 to 630 ps from their places, a fifth to a third of a period. The two-cycle stops raise no flag. By the logic's rule, a loss needs four consecutive failing clk_div cycles, and clk_div stops with the reference. So the lock pin would stay high through a relock of 20 to 30 cycles. After the 200 ns stop vslow drops the lock pin, but vslow clears 3 to 6 cycles after the restart. The pin needs only three window cycles on fresh samples after that, so it could rise again near cycle 16 to 19 while the taps are still 68 to 148 ps away. The lock pin itself is not in the transistor loop, so this follows from the samplers and flags in these runs and the rule, not from a co-simulation. It stands in signoff/pending as stopped_reference_lock_window.

## Correction of the wrong sign at slow and 600 MHz

After the 200 ns stop at slow and 600 MHz, vctrl falls by 23 and 16 mV over cycles 3 and 4 while the line is 598 and 584 ps slow, where the pump should raise it. ref0's next edge then comes 1.07 ns after tap7's, and the detector's blind time at slow is 1054 ps (note 'Detector blind after each comparison'). The detector most likely took that ref0 edge late or lost it. Its nodes were not saved, so this is an inference. The loop still recovered, in 43 cycles, the slowest of the eight. This is the case that the design review raised for the blind time. A slower restart, hotter or at a lower supply, would put more of those edges inside the blind time. The case stands in signoff/pending as stopped_reference_blind_time.

Smaller falls of 1 to 3 mV a cycle appear at slow while the line is still 20 to 150 ps slow (500 MHz after 200 ns, cycles 10 and 11, and 600 MHz after two cycles, cycles 14 to 17). The blind time does not explain them, and we have not found their cause.

## How the runs are made

- hilat/stopped.py picks the band and the preset from the committed fit as the loop bench does. A start run at T/50 settles the loop (33 cycles at slow and 500 MHz). Both stops then restart from its state side by side, one ngspice thread each, with 12 held cycles before the stop.
- The 200 ns stop is split into three runs, each restarted from the state at the end of the one before. The first holds the 12 cycles and the first 10 cycles of the stop at T/50. The second runs the rest of the stop at T/10, where nothing switches and vctrl sits on the limiter. The third runs the last cycle of the stop and 150 cycles after it at T/50. The stop's lowest vctrl falls inside the first run.
- The points took 676 to 758 s from start to end and 1,193 to 1,358 s of CPU each, four points at once on eight cores (`make -j4 stopped-reference`).
- The record was made again once the stopped runs took their own refclk and the committed fits carried the T/16 phase-step changes. Against the record before it, recovery at slow and 500 MHz came one cycle sooner (34 and 28 cycles), e and the tap places moved by 1.7 ps at most, and two sampler bits flipped next to an edge; no other figure of the table moved.

## Not run

- The fast corner, 400 MHz, the temperature ends and mismatch.
- A restart inside the limiter's dip (a stop of about 5 to 15 ns). There vctrl is lowest, and the line might not pass the reference in band 3, as the limiter note says of a running reference.
- The logic in the loop, so the lock pin, the relock sequence and the band search after a stop are not seen on transistors.
