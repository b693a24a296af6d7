# Detector blind after each comparison (not fixed)

## What happened

The detector takes its reset from up and dn, so the reset runs through both output chains twice. At
the slow corner the reset ended 893 ps after the later edge and ref's arm was back at 80 percent of
vdd 1067 ps after it (600 MHz, runs/dev/pfd_blind.sp, three detectors with their pumps, schematic).
With fb 3T/4 late at 600 MHz the detector lost ref's next edge and settled on the wrong pairing: it
gave 365 ps pulses of up against 840 ps of dn, where 1.25 ns of up was due. The spe bench now prints
the blind time under the row pfd_blind_time (see Detector reset overlap for the figures).

## Cause

- The reset loop holds nine gate delays: eval, state, both output stages, the reset gate and its
  inverter, then the state, the output stages and the reset gate again. Each takes 60 to 80 ps at
  slow with the pump switches on the outputs.
- The reset pulls every arm low, so even an input that is already low has to wait for its arm to
  recover after the reset.

## What was tried

Every attempt kept the output stages and the pump, and changed the reset and the state.

- The reset as a NOR of the two evals, one stage after the later edge, which precharges both evals
  through resetb and ends as soon as they are high.
- The arm pulled low by the reset only while its own input is high, so an input that is already low
  keeps its arm. An input that is high during the reset still registers no edge when it drops.
- Eval precharged by the reset alone, so it holds the edge until the reset however far apart the
  edges are, with a weak pull-up from the idle state for a stopped reference.
- The state cleared by a copy of the reset, so the overlap no longer sets the blind time.

Each row below is a development copy of the spe bench with the range ends left out (band 0, middle
of the lock range, schematic, `python3 runs/dev/devrun.py runs/dev/spe_m.sp --corner C --block
pfd=FILE`), except the first, which is runs/dev/pfd_blind.sp. Blind is the reset's end after the
later edge, and the gain is the change of net on-time for 5 ps of offset over 5 ps (1.03 for the
detector as built).

| Attempt | Blind, typical / slow | Overlap | Pump net charge | Gain | Why it was left |
|---|---|---|---|---|---|
| 1. reset from the states, arm gated by its input | 485 to 630 ps at slow | 150 to 230 ps at slow | not run | not run | seven gate delays in the loop |
| 2. reset from the evals, state cleared when eval rises | 264 / 362 ps | 145 / 201 ps | -5.2 / -8.0 ps | 1.19 | pump net charge, overlap too short |
| 3. as 2, state cleared by the reset five inverters later | 202 / 281 ps | 240 / 334 ps | -5.4 / -4.3 ps | 1.16 | pump net charge |
| 4. reset from the evals through their own inverters | 331 / 461 ps | 204 / 283 ps | -3.3 / -3.0 ps | 1.21 | blind too long at slow |
| 5. state cleared from up and dn | 194 / 269 ps | 244 / 342 ps | -6.8 / -9.0 ps | 1.61 | gain |
| 6. as 3, the state a latch | 202 / 282 ps | 271 / 373 ps | -9.1 / -6.5 ps | 1.11 | pump net charge; 13 ps apart between corners for 0.8 um of the output inverter's PMOS |
| 7. as 6, with a restoring buffer ahead of the output stages and that PMOS at 1.19 um | 208 / 290 ps | 213 / 300 ps | -0.09 / +1.24 ps | 1.25 | see below |

With fb or ref 3T/4 late at 600 MHz at slow, attempt 2 gave steady 1.38 ns pulses on the early side
(runs/dev/pfd_blind.sp), so a reset taken from the evals does handle that error. Attempt 7 met the
blind time with margin at both corners. In the spe bench (`signoff sim -j 2 signoff/hilat.toml spe --corner slow --samples 10`,
schematic, with the monitor buffers' first stage at twice their width) it missed the rows that the
detector as built meets:

- spe_parts at slow is 0.80 ps in band 0 and 2.12 ps in band 3 (pump net charge +1.24 and +2.12 ps,
  detector net pulse -0.43 and -0.01 ps). The balance moves by 25 ps/um of the output inverter's
  PMOS at typical and 35 ps/um at slow, so no width meets band 3 at slow and band 0 at typical.
- The gain of 1.25 near zero comes from the output stages: the earlier output turns off 0.16 ps
  later for every ps that its pulse is longer (runs/dev/gain5.sp, typical). With the reset taken
  from up and dn, both pulses end a fixed time after the later output has switched, which hides it.
  It would raise the loop gain near lock by up to a quarter.
- Over six mismatch samples at slow the detector's net pulse spread by 12.3 ps sigma (3.8, 21.6, 3.7,
  -10.3, -12.6 and 2.4 ps), the sum of the parts by 17.0 ps.

So the detector as built stays, with the blind time unmet.

## Next

- Clear the states a fixed time after the later output has switched (a gate on up and dn feeding the
  delayed clear, not the reset), with the restoring buffer of attempt 7.
- Run the detector alone with mismatch to find which devices set its net pulse before the next cut.
- If a fast detector still misses, divide both detector inputs by two, as the frequency-division DLL
  does, which changes the comparison rate, the model and the logic.
