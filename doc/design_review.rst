Design review
=============

The plan was reviewed before any design work, by reading and hand calculation only. Fourteen faults were
found and the plan was corrected for each. A second reading of the plan against the specification added
five cases, listed after the first table. This page keeps both lists, the fix taken in the design, and the
test or run that covers each case today. A case whose part is not built yet says which part it waits for,
and stays on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, today
   * - 1
     - The wrap interval (tap7 to the next tap0) carries 7/8 of the static phase error, and ref0's buffer
       drove nine flop pins while tap7's drove 20 fF.
     - high
     - ref0 has its own tap buffer with a 20 fF dummy receiver. The detector, samplers and comparator hang
       on separate monitor buffers, and mon0 and mon8 carry equal loads (detector input, clock buffer or its
       dummy, one flop pin each, comparator pin).
     - The loop bench prints all eight intervals, the wrap interval included, at codes 0 and 7
       (spacing_c0_7_ps, spacing_c7_7_ps). The spacing bench with mismatch waits for its own script.
   * - 2
     - A model-agreement figure normalised to the step hides a wrong loop gain.
     - high
     - Compare only the reaction after the step's own cycle, normalised to the transistors' peak reaction,
       with a step of T/8.
     - Waits for the model. The loop bench already applies the T/8 step and records e[n].
   * - 3
     - The interpolator's load on cell4 and cell5 follows its code.
     - high
     - Fixed input buffers (ibuf) sit between the cells and the interpolator, every other cell drives an
       identical dummy, and the interpolator keeps both pairs of every unit biased.
     - The loop bench switches the code from 0 to 7 while locked and prints tap3_step_ps.
   * - 4
     - The lock range ends on the vmon thresholds, so a lockable reference reports an error.
     - high
     - vfast sits above the clamp level and vslow below the slow end, and the line bench counts range only
       where neither flag trips.
     - vmon is in the line bench and the loop deck. The loop bench prints flags_clear at every point.
   * - 5
     - Band retries have no end state.
     - high
     - A slower band is tried only after the comparator reads its clamped delay below T. A vslow followed
       by a vfast, or a third retry, ends clamped with err 11.
     - Waits for the logic and its bench.
   * - 6
     - A stopped reference parks vctrl at the rail for good.
     - high
     - The clamp block limits vctrl below the slow end, rbias keeps a floor current at any vctrl, and
       rst_n sets start through the flops' reset.
     - The limiter bench (vslow trips before the limiter holds). The stopped-reference transistor run is
       not built yet.
   * - 7
     - An out-of-range reference can lock with no flag.
     - high
     - The flags mark references outside the line's reach at that corner, and the logic is timed for the
       fastest clk_div any corner can lock.
     - Waits for the logic bench and the flow.
   * - 8
     - The latched cell cannot have both a full low level and a saturated tail.
     - high
     - The rail-tied latches set the levels and the current sources only the speed.
     - The cell bench prints the static levels of the latched and the plain cell and the tail's vds minus
       vdsat at the output crossing. At typical the tail is not saturated at the crossing (see the pending
       list).
   * - 9
     - Amplifier input ranges do not cover vctrl at 1.14 V.
     - high
     - vctrl sets a current in rbias (no amplifier on vctrl). The pump's dump follower and its replica
       amplifier have complementary input pairs.
     - make bias-sweep records the pump's dump error and follower tail margins, rbias's converter margin
       and the replica error at typical and slow.
   * - 10
     - Cell delay mismatch with current sources at twice minimum length.
     - high
     - The tail is at L 0.8 um and the loads have 6 um2 of gate each.
     - Waits for the spacing bench with mismatch.
   * - 11
     - The band overlap has no margin, and NMOS switches pass part of the swing.
     - high
     - The band switch sits at the capacitor's bottom plate, near vss, so the capacitor follows the whole
       swing. Each band tunes near 1.9 to 1 at typical.
     - The line bench prints each band's tuning and overlap at every corner (schematic).
   * - 12
     - The loop bench does not fit its time.
     - high
     - 50 steps a cycle while settling, 200 only in the jitter window, and the gain and pump current
       measured at the lock point only.
     - The loop bench prints time_points and cpu_s. Every point settles, holds lock and takes the T/8 step
       at T/50; at 500 MHz a start run settles from the preset, and the settling run and a window run at
       T/200 for the jitter rows go on side by side from its state (see the failure notes on the loop's
       run time and on the window run).
   * - 13
     - Duty cycle needs latches sized for offset.
     - medium
     - Not taken yet. The latch pairs are sized for level and speed, not for 5 mV of offset.
     - The buffer bench has no mismatch samples that pass yet (pending).
   * - 14
     - Band-search and lock-window decisions ride on falling edges and setup windows.
     - medium
     - pcmp races rising edges only, with matched paths from mon0 and mon8, and its threshold lies 16 to
       32 ps under T.
     - pcmp is in the loop deck. Its threshold was found by a development sweep. The logic bench and the
       ten-cycle run with tap7 moved 50 ps late wait for the logic.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Rule taken
     - State
   * - 1
     - With a 40 percent duty reference, smp[4] reads mon5 after it fell, so lock is never declared.
     - Lock is declared on smp[5] high and smp[1] low.
     - Fixed. rtl/lock_detect.sv reads that window, and the logic bench locks with a reference duty of 40
       and 60 percent on the model. The loop bench prints every sampler at the end of its lock check and
       counts the window in flags_clear. The transistor runs at 40 and 60 percent duty are listed in
       signoff/pending.
   * - 2
     - The band search keeps a band whose lock point sits next to vfast, so drift drops lock.
     - Keep a band only if its clamped delay is below T by the worst drift after lock.
     - Fixed in part. pcmp races the edge of cell9, one cell past tap7, against the next ref0 edge, so a
       band is kept only if its clamped delay is below 8T/9. The logic bench's band-edge cases, the
       model's search tests and the release and loop benches use that rule. The lean of 11 percent covers
       the line bench's drift over the supply range and 40 C at every corner, but not 50 C at the fast
       corner (listed).
   * - 3
     - A forced band can lock the line to two periods.
     - Run pcmp on a forced band before every release, and change the force bits only through a restart.
     - Fixed. A forced band that reads slow stays clamped with err 11, and the force bits are taken only
       at a restart. Covered by the logic bench's forced-band cases.
   * - 4
     - Deterministic jitter taken against ref0 hides jitter common to ref0 and tap7.
     - Measure tap7 against the ideal edges of the reference source as well.
     - Fixed. The loop bench prints dj_e_ps and dj_source_ps, and dj_ps is the larger.
   * - 5
     - The slow-end limiter can stop vctrl before vslow trips.
     - The limiter sits below vslow's threshold by more than both blocks' errors, and a raw flag drops lock
       at once.
     - Fixed. The limiter bench holds vslow set with the pump sinking into the limiter at every corner
       (project row limiter_after_vslow). After a stopped reference, lock returns only after three window
       cycles on samples taken since the flag, which the logic bench's stopped-reference cases check.

Review of the first loop and of the revised plan
------------------------------------------------

The first transistor loop was read as a whole (every block's netlist, the cell, line and loop benches,
and the corner runs at 400, 500 and 600 MHz), and the plan as changed by it was read once more. Fifteen
faults were found. The table keeps each case, the fix taken and the bench or row that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The static phase error (11 to 17 ps) alone puts the wrap interval past the 12 ps spacing limit at
       slow. upb led up by 15 ps and the reset overlap was 175 to 183 ps.
     - high
     - Up and down switches driven through identical paths, a shorter reset loop, and a pump matched over
       the whole lock range.
     - The spe bench prints the detector's net pulse, the pump's net charge and the mon0/mon8 skew at
       every corner, under a project row. The loop bench's static_phase_error row.
   * - 16
     - The loop gain spread from 0.079 to 0.33, and the slow corner at 600 MHz did not settle.
     - high
     - A vctrl-to-current converter that is linear over the lock range, and a pump on the cell tail's gate
       scaled by band (19, 17, 15 and 13 fingers for bands 0 to 3). The band kept at a high reference is
       the one with the low gain, so the scaling takes out most of the spread with frequency, and what is
       left is the process spread of the converter resistor and the loop capacitor.
     - The loop bench prints loop_gain, held by the project row loop_gain (0.1 to 0.3) at every corner and
       frequency. With the gain in range the loop still rang until the pump's matching loop got a zero
       and its dump follower a larger compensation capacitor. It now locks at every corner and
       frequency (lock_corners).
   * - 17
     - rbias had no replica half cell and no amplifier, and the tail sat 270 mV into triode.
     - high
     - A quarter-scale replica half cell held at the crossing level by an amplifier that trims the load
       bias, with vctrl converted to current by complementary input pairs. The load bias follows the tail
       through a feedforward, and the trim takes back a fraction of it, so a vctrl change reaches both
       rails without waiting for the replica loop, which is damped by a zero.
     - The cell bench prints the tail margin at the output crossing and the replica error at every corner.
       The line bench's bias step (hilat/line.py --step) prints how much of a vctrl step the first edges
       see. The loop bench at every corner.
   * - 18
     - The plain cell's levels were fuller than the latched cell's, and the latched cell reached only
       57.8 percent high at slow and 600 MHz.
     - high
     - Latch pairs sized for level and offset, and a control range that follows the cell current.
     - cell_high_level and cell_low_level at 400 and 600 MHz at every corner, with the plain cell printed
       beside them.
   * - 19
     - vctrl overshot vfast's trip for a cycle after the clamp's release.
     - medium
     - Fixed in the clamp's release.
     - The release bench prints vctrl's peak, vfast's margin and the flags at every corner, under project
       rows.
   * - 20
     - Flag and clamp thresholds were fixed fractions of vdd.
     - medium
     - vfast, vslow, the clamp level and the limiter are taps of one ladder on a replica reference that
       tracks the range's ends.
     - The line bench counts range only where neither flag trips, at every corner. The limiter bench.
   * - 21
     - A loop point took 27 minutes of one core.
     - high
     - The run starts in the band that the logic's rule picks, from a preset vctrl 15 ps of line delay
       off lock, and lasts only as long as the loop gain needs. The clamp's release has its own bench.
     - The loop bench prints time_points and cpu_s at every point.
   * - 22
     - The line's delay followed the supply through a tail in triode.
     - medium
     - The replica bias of fault 17.
     - The line bench prints the delay's supply and temperature sensitivity at the 500 MHz lock point.
   * - 23
     - The transistor loop held no logic, so the lock output was never shown on transistors.
     - medium
     - The lock detector is its own RTL module (rtl/lock_detect.sv), ready for d_cosim in the loop deck.
     - Not built yet (listed).
   * - 24
     - A module set another's globals, and decks lived as strings in Python.
     - low
     - Levels and bands are arguments, and the decks are plain files in benches/ that the scripts fill.
     - Reading of hilat/ and benches/.
   * - 25
     - The line reached 600 MHz at slow with 6 percent to spare, before extraction.
     - high
     - More current at the fast end of band 0.
     - range_high at every corner, and the line bench's f_high_mhz at slow.
   * - 26
     - No loop point fit 12 minutes at T/200.
     - high
     - Model agreement over three time constants of the slower response, KLU in the loop deck, and every
       point's settling run at T/50; only the 500 MHz window run, which carries the jitter rows, runs at
       T/200, beside the settling run and from the state at the end of the start run.
     - time_points and cpu_s of every loop point, and CI's total time (listed while over its limits).
   * - 27
     - The wrap interval's budget added up to 12.8 ps.
     - high
     - The static phase error held within 1 ps systematic and 1 ps sigma.
     - The spe bench's parts at every corner. The spacing bench waits for the drawn line.
   * - 28
     - The reach margin fit neither the bands nor the logic's clock.
     - high
     - 690 MHz at slow and 360 MHz at fast on the schematic, bands that span the fast corner's range, and
       the logic timed at 3.5 ns.
     - The line bench at every corner. The flow waits for its own part.
   * - 29
     - The band rule had no number, and the loop bench locked in another band than the logic would.
     - medium
     - The drift margin is built into pcmp as a lean toward slow, and the loop and release benches start
       from the band that the logic's rule picks.
     - The loop bench prints the band it ran. The logic bench's band-edge cases.
